* pin orders typed in from the sky130_fd_sc_hd cell netlist, bodies left empty

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends

.SUBCKT sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ENDS

.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB
+ VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends

* made-up cell with outputs first, to show the order comes from this file
.subckt order_probe Y VPWR B VGND A VNB VPB params: w=1
.ends
