* kisbal_core: CG-CS balun with derivative-superposition auxiliary, cascode and output followers

.subckt kisbal_core rf_in vg1 g2 g3 vcas vbf pd outp outn vdd vss

* common-gate input
* 24 unit fingers of 4 um: gm1 + gmb1 near 25 mS at 2.5 mA sets Re Zin near 45 ohm
xm1 dp vg1 rf_in vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54

* common-source pair on one cascode
* 50 unit fingers: gm2 near 55 mS at 5.8 mA with gm3 still negative (gm/Id near 9)
xm2 cx g2 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=50 ad=29.0 as=30.16 pd=214.5 ps=223.08
* 40 unit fingers below threshold: its positive gm3 reaches the -165 mA/V3 of M2 near 0.66 V
xm3 cx g3 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
* 60 fingers: low Vgs at 6 mA keeps cx 0.3 V above the saturation of M2
xmc dn vcas cx vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=60 ad=34.8 as=35.96 pd=257.4 ps=265.98

* ac coupling to the common-source gates
* about 4 pF passes 85% of the input to g2; bottom plates on the gate side
xcc2 rf_in g2 sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcc3 rf_in g3 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* loads from one 628 ohm res_high_po unit, interdigitated: r1 four units (157 ohm), r2 seven (90 ohm)
* so that (gm1 + gmb1) r1 = gm2 k r2
xr1a vdd dp vss sky130_fd_pr__res_high_po w=2.85 l=4.25
xr1b vdd dp vss sky130_fd_pr__res_high_po w=2.85 l=4.25
xr1c vdd dp vss sky130_fd_pr__res_high_po w=2.85 l=4.25
xr1d vdd dp vss sky130_fd_pr__res_high_po w=2.85 l=4.25
xr2a vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=4.25
xr2b vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=4.25
xr2c vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=4.25
xr2d vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=4.25
xr2e vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=4.25
xr2f vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=4.25
xr2g vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=4.25

* output followers, body tied to source in an isolated p-well to save the body effect
* 48 fingers near gm/Id of 13: 1/gm near 60 ohm at 1.2 mA, and low noise against the tail
xmfp fdp dp outp outp sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=27.84 as=29.0 pd=205.92 ps=214.5
xmfn fdn dn outn outn sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=27.84 as=29.0 pd=205.92 ps=214.5

* drain switches, open in power-down so the followers can't drive their clamps
* 64 um: about 25 mV drop at 1.2 mA
xmsp fdp pd vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xmsn fdn pd vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* follower tails, 12:1 from the 8 um reference diode on vbf; long and narrow, so their noise
* current stays small against the follower gm
xmtp outp vbf vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xmtn outn vbf vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54

* power-down clamps
xmop outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcx cx pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire-load estimates until the core is drawn
cw_rf_in rf_in vss 40f
cw_dp dp vss 25f
cw_dn dn vss 25f
cw_cx cx vss 20f
cw_g2 g2 vss 10f
cw_g3 g3 vss 10f
cw_vg1 vg1 vss 15f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_fdp fdp vss 10f
cw_fdn fdn vss 10f
* mim bottom plates, 2% of each capacitor
cb_cc2 g2 vss 77f
cb_cc3 g3 vss 52f

.ends kisbal_core
