/* Flop, gate and constants */

module toggle(clk, rst_n, data, q, flag);
  input clk;
  wire clk;
  input rst_n;
  input [1:0] data;
  output q;
  output flag;
  wire [1:0] data;
  wire _0_;
  wire \gated$clk ;
  wire tie;
  sky130_fd_sc_hd__and2_1 _1_ (
    .A(clk),
    .B(data[1]),
    .X(\gated$clk )
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .RESET_B(rst_n),
    .Q(q),
    .D(_0_),
    .CLK(\gated$clk )
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .B(1'b1),
    .A(data[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__or2_1 _4_ (
    .A(tie),
    .B(q),
    .X(flag)
  );
  assign tie = 1'b0;
endmodule
