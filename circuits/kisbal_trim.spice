* kisbal_trim: m3 gate bias from a ptat ladder under an m2 replica, picked by trim[2:0]

.subckt kisbal_trim trim2 trim1 trim0 itop lad vcas g3 pre pd vdd vss

* m2 replica with its cascode, as in the bias cell; itop brings 50 uA more for the ladder
xm2tc itop vcas c2t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xm2t c2t itop vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.29 ps=2.29

* ladder of 300 ohm res_high_po units: six for the offset to tap 7, one per step below;
* the offset put the gm3 null of tt near code 4 in the first circuit; with M2 at 6.7 mA the summed
* gm3 has no null in the range, and code 0, the lowest bias of M3, gives the most IIP3
xro1 itop ro1 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xro2 ro1 ro2 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xro3 ro2 ro3 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xro4 ro3 ro4 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xro5 ro4 ro5 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xro6 ro5 t7 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrs7 t7 t6 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrs6 t6 t5 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrs5 t5 t4 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrs4 t4 t3 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrs3 t3 t2 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrs2 t2 t1 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrs1 t1 lad vss sky130_fd_pr__res_high_po w=2.85 l=1.375

* trim inverters
xit0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xit1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xit2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch tree, tap index equals the code; the nmos carries the 0.45 to 0.75 V taps
xa0l lad trim0_b a0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa0lp lad trim0 a0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa0h t1 trim0 a0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa0hp t1 trim0_b a0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1l t2 trim0_b a1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1lp t2 trim0 a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1h t3 trim0 a1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1hp t3 trim0_b a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2l t4 trim0_b a2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2lp t4 trim0 a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2h t5 trim0 a2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2hp t5 trim0_b a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3l t6 trim0_b a3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3lp t6 trim0 a3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3h t7 trim0 a3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3hp t7 trim0_b a3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0l a0 trim1_b b0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0lp a0 trim1 b0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0h a1 trim1 b0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0hp a1 trim1_b b0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1l a2 trim1_b b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1lp a2 trim1 b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1h a3 trim1 b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1hp a3 trim1_b b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl b0 trim2_b vg3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclp b0 trim2 vg3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch b1 trim2 vg3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchp b1 trim2_b vg3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rb3 to the ac-coupled gate, shorted while pre is high
xrb3 vg3 g3 vss sky130_fd_pr__res_high_po w=0.69 l=20.2
xmpren vg3 pre g3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprep vg3 pre_b g3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmprei pre_b pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprej pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
xktop itop pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the replica's inner node loses its path to vss once itop is clamped, so it is clamped too
xkc2t c2t pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkg3 g3 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire-load estimates
cw_vg3 vg3 vss 10f
cw_g3 g3 vss 10f

.ends kisbal_trim
