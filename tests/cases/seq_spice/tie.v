module tie(high, low);
  output high;
  output low;
  sky130_fd_sc_hd__conb_1 _0_ (
    .LO(low),
    .HI(high)
  );
endmodule
