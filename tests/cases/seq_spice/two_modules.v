module inner(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));
endmodule

module probe(a, y);
  input a;
  output y;
  inner u0 (.a(a), .y(y));
endmodule
