// Two output ports on one net

module shorted(a, y, z);
  input a;
  output y;
  output z;
  sky130_fd_sc_hd__inv_1 one (.A(a), .Y(y));
  assign z = y;
endmodule
