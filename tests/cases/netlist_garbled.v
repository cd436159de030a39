// Instance without its closing parenthesis

module garbled(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 cut (.A(a), .Y(y)
  sky130_fd_sc_hd__inv_1 next (.A(y), .Y(a));
endmodule
