module probe(a, b, y);
  input a;
  input b;
  output y;
  order_probe u0 (.A(a), .B(b), .Y(y));
endmodule
