// Assigned nets and a bus

module alias(a, y);
  input a;
  output [1:0] y;
  wire [1:0] y;
  wire [1:0] inner;
  wire n;
  sky130_fd_sc_hd__inv_1 first (.A(a), .Y(n));
  sky130_fd_sc_hd__inv_1 second (.A(n), .Y(inner[0]));
  sky130_fd_sc_hd__inv_1 third (.A(inner[0]), .Y(inner[1]));
  assign y = inner;
endmodule
