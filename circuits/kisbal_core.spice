* kisbal_core: CG-CS balun with derivative-superposition auxiliary, cascode and output followers

.subckt kisbal_core rf_in vg1 g2 g3 vcas vbf pd outp outn vdd vss

* common-gate input
* 24 unit fingers of 4 um: gm1 + gmb1 near 23 mS at 2.0 mA sets Re Zin near 40 ohm
xm1 d1 vg1 rf_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=24 mult=24 ad=0.58 as=0.58 pd=4.29 ps=4.29
* cascode of the same size, so m1 sits at the drain voltage of its replica at every supply
xm1c dp vcas d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=24 mult=24 ad=0.58 as=0.58 pd=4.29 ps=4.29

* common-source pair on one cascode
* 400 um at 6.7 mA (tt): the noise of m2 is not cancelled, and 5.4 mA left the noise figure
* with wire resistance at 6.1 dB at ss, 105 c with low resistors. 2 um fingers: the gate
* resistance of 4 um fingers added about 0.14 dB to the noise figure
xm2 cx g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=200 mult=200 ad=0.29 as=0.29 pd=2.29 ps=2.29
* 52 unit fingers below threshold, biased by the trim: their positive gm3 works against the negative
* gm3 of M2, but at M2's 6.7 mA the summed static gm3 stays negative over the whole trim range, and
* M3 lowers the whole-circuit IIP3 at every code (two-tone with M3 off, make m3-off)
xm3 cx g3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=52 mult=52 ad=0.58 as=0.58 pd=4.29 ps=4.29
* 400 um with cx near 0.45 V: the cascode node moves little with the current, and a moving
* cx adds to the negative gm3 of M2. Fingers as M2's, since both share the rows
xmc dn vcas cx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=200 mult=200 ad=0.29 as=0.29 pd=2.29 ps=2.29

* ac coupling to the common-source gates
* 6 pF passes about 90% of the input to g2; bottom plates on the gate side
xcc2 rf_in g2 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xcc3 rf_in g3 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* loads from one 782 ohm res_high_po unit, interdigitated: r1 four units (196 ohm), r2 eleven
* (71 ohm), so that (gm1 + gmb1) r1 = gm2 k r2 at m2's 6.7 mA. The lower r2 moves the pole at dn
* above the one at dp, which costs about 8 degrees of phase balance at 2.4 GHz
xr1a vdd dp vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr1b vdd dp vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr1c vdd dp vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr1d vdd dp vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2a vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2b vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2c vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2d vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2e vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2f vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2g vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2h vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2i vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2j vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6
xr2k vdd dn vss sky130_fd_pr__res_high_po w=2.85 l=5.6

* output followers, body tied to source in an isolated p-well to save the body effect
* 72 fingers below threshold: 1/gm near 34 ohm at 1.9 mA (tt), and low noise against the tail
xmfp fdp dp outp outp sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=72 mult=72 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmfn fdn dn outn outn sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=72 mult=72 ad=0.58 as=0.58 pd=4.29 ps=4.29

* drain switches, open in power-down so the followers can't drive their clamps
* 48 um at 0.18 um: about 0.21 V drop at 1.7 mA at ss_cold; at 0.15 um the kit's pfet leaks
* about 5 uA here at ff_hot with vdd across it, at 0.18 um about 30 nA
xmsp fdp pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=12 mult=12 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmsn fdn pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=12 mult=12 ad=0.58 as=0.58 pd=4.29 ps=4.29

* follower tails, 10.5:1 from the reference diode on vbf (1.05 mA)
* 0.65 um long, where outn sits near 0.37 V at ss_hot; at 2 um they needed 0.46 V of vdsat there
* and left saturation. 21 fingers keep 0.1 V of margin at ss_hot under the larger drop on r2
xmtp outp vbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.65 m=21 mult=21 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmtn outn vbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.65 m=21 mult=21 ad=0.58 as=0.58 pd=4.29 ps=4.29

* power-down clamps
xmop outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcx cx pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1 d1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kisbal_core
