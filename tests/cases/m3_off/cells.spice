* cells of a small two-tone run, written for the test of scripts/m3_off.py
.subckt kisbal_trim itop g3 vss
* a clamp with its drain on g3 and a device gated by a net named g3 outside the core stay as they are
xkg3 g3 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xother a g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends kisbal_trim
.subckt kisbal_core rf_in vg1 g2 g3 vcas vbf pd outp outn vdd vss
X1 dn vcas cx vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.29 ps=2.29 w=2 l=0.15 m=200 mult=200
X2 cx g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=200 mult=200
X16 cx g3 vss vss sky130_fd_pr__nfet_01v8
+ ad=0.58 as=0.58 pd=4.29 ps=4.29 w=4 l=0.15 m=50 mult=50
X17 cx g3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2
X224 rf_in g3 sky130_fd_pr__cap_mim_m3_1 l=20.785 w=20.785
Cw3 cx g3 4.54278e-15
.ends kisbal_core
