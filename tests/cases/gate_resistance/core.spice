* two cells with devices of the same name
.subckt other a b vss
xm2 a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends other

.subckt core rf_in g2 cx vdd vss
xm1 d1 vg1 rf_in vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24
xm2 cx g2 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=100
cw g2 vss 10f
.ends core
