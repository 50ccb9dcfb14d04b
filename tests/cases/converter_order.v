/* Converter case: Liberty pin order, a bus port and escaped names */
module order_case(clk, \d[0] , \d[1] , rst_n, q);
  input clk;
  wire clk;
  input \d[0] ;
  wire \d[0] ;
  input \d[1] ;
  wire \d[1] ;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(\d[0] ),
    .B(\d[1] ),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
