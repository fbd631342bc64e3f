module probe(clk, rst_n, d, q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  output q;
  wire q;
  output y;
  wire y;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .Q(q),
    .RESET_B(rst_n),
    .D(d),
    .CLK(clk)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .Y(y),
    .B(q),
    .A(d)
  );
endmodule
