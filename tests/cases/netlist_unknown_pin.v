// Pin missing from the kit cell

module unknown(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 bad (.A(a), .Z(y));
endmodule
