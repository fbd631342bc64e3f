* unit devices of the drawn core, each checked alone

.subckt unit_nfet d g vss
xm d g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
.ends unit_nfet

.subckt unit_tail d g vss
xm d g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.65 nf=2
.ends unit_tail

.subckt unit_input rf_in dp vg1 vcas pd vss
xm1 d1 vg1 rf_in vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24
xm1c dp vcas d1 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24
xmd1 d1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends unit_input

.subckt unit_cascode cx dn g2 vcas vss
xm2 cx g2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6
xmc dn vcas cx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
.ends unit_cascode

.subckt unit_clamp d g vss
xm d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends unit_clamp

.subckt unit_pfet d g vdd vss
xm d g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2
.ends unit_pfet

.subckt unit_follower d g s vdd vss
xm d g s s sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
.ends unit_follower

.subckt unit_resistor a b vss
xr a b vss sky130_fd_pr__res_high_po w=2.85 l=5.6
.ends unit_resistor

.subckt unit_mim t b
xc t b sky130_fd_pr__cap_mim_m3_1 w=29.395 l=29.395
.ends unit_mim
