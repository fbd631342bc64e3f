module probe(a, y, z);
  input a;
  output y;
  output z;
  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));
  assign z = 1'b0;
endmodule
