/* Netlist converter case: escaped names, buses, constants and port feeds */
module tm_ctrl_convert_case(\in[0] , bus, clk, q, one, zero, echo, rst_n);
  input \in[0] ;
  input [1:0] bus;
  input clk;
  output [2:0] q;
  output one;
  output zero;
  output echo;
  input rst_n;
  wire \a/b.c ;
  wire [3:0] vec;
  (* keep *)
  wire _x_;
  assign vec = {bus, 2'b01};
  assign one = 1'h1;
  assign zero = 1'b0;
  assign echo = clk;
  assign q[2] = \a/b.c ;
  sky130_fd_sc_hd__nand2_1 \g$1  (.A(\in[0] ), .B(vec[0]), .Y(\a/b.c ));
  sky130_fd_sc_hd__nand2_1 g2 (.A(vec[1]), .B(bus[1]), .Y(q[0]));
  sky130_fd_sc_hd__dfrtp_1 g3 (.CLK(clk), .D(vec[3]), .Q(q[1]), .RESET_B(1'b1));
endmodule
