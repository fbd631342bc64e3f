* kisbal_bias: mirrors from iref, gate bias of m1, m2 and mc, follower tail bias, ptat ladder sink

.subckt kisbal_bias iref rf_in vg1 g2 vcas vbf itop lad pre pd pd_b vdd vss

* reference diode with a footer switch; the footer opens on pd, so the pin rises to the
* source's rail instead of sinking 100 uA, and the foot is pulled to vdd so nothing floats
* two tail fingers at 100 uA, 2/21 of a follower tail, and as long as the tail
xmnref iref iref foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.65 m=2 mult=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
* 20 um: about 4 mV at 100 uA with vdd on the gate, also at 1.62 V
xmfoot foot pd_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=0.725 as=0.725 pd=5.29 ps=5.29
xupfoot foot pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail bias through a low-pass, so the reference noise is not multiplied into the tails; at
* 1.3 kohm the charge of vbf and the tail gates leaves the reference within a few cycles
xrvbf iref vbf vss sky130_fd_pr__res_high_po w=0.69 l=2.8
xcvbf vbf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* pmos mirror, 50 uA reference in 2 um fingers at 2.5 uA each, which keeps vsg near 1.1 V for
* headroom at 1.62 V
* the nmos side is one finger of the diode, at its length, and has a footer half the size of
* the diode's, so both drop the same
xmnp pref iref footp vss sky130_fd_pr__nfet_01v8 w=4 l=0.65 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfootp footp pd_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xupfootp footp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=20 mult=20 ad=0.29 as=0.29 pd=2.29 ps=2.29
* about 70 uA into the m1 replica and 67.5 uA into the m2 replica; each is one unit finger,
* and the ratios were set at tt against the replicas' lower vds and higher source-body bias
xmp1 g1r pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=28 mult=28 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmp2 vg2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=27 mult=27 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpc vcr pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=20 mult=20 ad=0.29 as=0.29 pd=2.29 ps=2.29
* the m2 replica's current plus the 50 uA that the ladder takes from the trim replica
xmpt itop pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=48 mult=48 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpw na pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.29 ps=2.29

* m1 replica referred to rf_in, so the choke's dc resistance drops out of m1's current
* one unit finger, 1/24 of m1, under one cascode finger; rx equals rf, so vg1 - rf_in equals
* the replica's vgs. The replica cascodes take vcr, ahead of the vcas filter, because vcas
* charges its 2 pF for tens of ns after power-down, and a starved replica would drive vg1 high.
xrx g1r x1 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xm1rc x1 vcr c1r vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1r c1r g1r s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 kohm: the rf_in shunt stays near 2 kohm with the replica's 1/gm
xrf s1 rf_in vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrvf x1 vg1 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
* bypass at the m1 gate
xcvg1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* m2 replica, 1/100 of m2 in m2's 2 um fingers, under a cascode of mc's fingers, so its vds matches
* the 0.45 V of m2 rather than its own vgs; then rb2 to the ac-coupled gate
xm2c vg2 vcr c2r vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xm2r c2r vg2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xrb2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.69 l=20.2
* precharge shorts rb2 while pre is high
xmpren vg2 pre g2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprep vg2 pre_b g2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmprei pre_b pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprej pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the gate above can't pass 0.86 V at 1.62 V, so while pre is high two replica fingers with
* their cascode also sit on g2 as a diode, fed twice the replica current; both switches
* are at the rails, where they see full gate drive
xmpsw psw pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 mult=4 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmpp g2 pref psw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=54 mult=54 ad=0.29 as=0.29 pd=2.29 ps=2.29
xm2pc g2 vcr c2p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xm2p c2p g2 s2p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xm2ps s2p pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xuppsw psw pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate: two fingers of mc at 50 uA over a resistor that sets cx near 0.45 V
xmcr vcr vcr scr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xrcas scr vss vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xrvcas vcr vcas vss sky130_fd_pr__res_high_po w=0.69 l=5
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ptat ladder current: widlar pair at 32:1 in width with 12.5 uA into ma, so that
* ib rw = nUT ln(32 x 12.5 uA / ib), near 100 mV at tt; mb's drain is the ladder bottom
xma na na vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb lad na sw vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=32 mult=32 ad=0.58 as=0.58 pd=4.29 ps=4.29
* rw is six 300 ohm ladder units, so one ladder step is a sixth of ib rw (about 17 mV at tt)
xrw1 sw sw1 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrw2 sw1 sw2 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrw3 sw2 sw3 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrw4 sw3 sw4 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrw5 sw4 sw5 vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrw6 sw5 vss vss sky130_fd_pr__res_high_po w=2.85 l=1.375

* power-down clamps on bias nodes; iref and vbf are pulled to vdd below, where the tails
* hold the outputs low while the drain switches are open
xkg1r g1r pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkvg1 vg1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkvg2 vg2 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkg2 g2 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkvcr vcr pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkvcas vcas pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkna na pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the replica's inner nodes lose their path to vss once g2 is clamped, so they are clamped too
xkc2p c2p pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xks2p s2p pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up on the pmos mirror gate
xupref pref pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up on iref, so iref and vbf sit at vdd in power-down also with the reference source off.
* vdd is the rail of the source's compliance, so a source left on drives no current through it.
* 1 um holds the pin against leakage alone, and leaks about 20 nA into the enabled reference at ff_hot
xupiref iref pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire-load estimates
cw_vg1 vg1 vss 20f
cw_g2 g2 vss 10f
cw_vcas vcas vss 10f
cw_vbf vbf vss 10f
* the bypass capacitors have their bottom plates on vss, so they need no plate estimate

.ends kisbal_bias
