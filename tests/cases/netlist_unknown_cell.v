// Cell missing from the kit

module unknown(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_17 bad (.A(a), .Y(y));
endmodule
