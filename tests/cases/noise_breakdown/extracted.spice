* two fingers of m2, one of r2's units and two wires of the mesh, as magic writes them
.subckt kisbal_core rf_in g2 dn vdd vss
X0 cx__a_3142_10412t264 g2__label2xt195 vss__label10xt342 vss__label10xt341 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X1 dn__a_1070_14312t174 vcas__label3xt33 cx__a_3142_10412t94 vss__label10xt54 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X2 vdd__label4xt1 dn__a_1070_14312t12 vss__label10xt2 sky130_fd_pr__res_high_po_2p85 l=5.6
Rw0 g2 g2__label2xt195 0.5
Rw1 vss vss__label10xt342 0.1
.ends kisbal_core
