module names(a, y);
  input a;
  output y;
  wire [1:0] count;
  wire count_1;
  wire \stage.out ;
  wire \Stage_out ;
  wire vdd;
  wire \0 ;
  sky130_fd_sc_hd__inv_1 \inv.a  (.A(a), .Y(count[1]));
  sky130_fd_sc_hd__inv_1 inv_a (.A(count[1]), .Y(count_1));
  sky130_fd_sc_hd__inv_1 _3_ (.A(count_1), .Y(count[0]));
  sky130_fd_sc_hd__inv_1 _4_ (.A(count[0]), .Y(\stage.out ));
  sky130_fd_sc_hd__inv_1 _5_ (.A(\stage.out ), .Y(\Stage_out ));
  sky130_fd_sc_hd__inv_1 _6_ (.A(\Stage_out ), .Y(vdd));
  sky130_fd_sc_hd__inv_1 _7_ (.A(vdd), .Y(\0 ));
  sky130_fd_sc_hd__inv_1 _8_ (.A(\0 ), .Y(y));
endmodule
