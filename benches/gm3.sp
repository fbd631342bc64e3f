kisbal gm3: summed third-order transconductance of M2 and M3 against the M3 gate bias

.include circuits/kisbal.spice
.include benches/board.spice

.param code=4
.csparam run_code={code}

* operating point of the enabled cells
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src port 50
xbench port rf_in outp outn vdd vdrv 0 board_enabled code={code}
xchoke rf_in 0 board_choke

* common-source pair alone, on the copied bias
vddm vddm 0 {vdd}
vdelta delta 0 0
vg3 g3set 0 0.65
bg2 g2m 0 v=v(xbench.xdut.g2)+v(delta)
bg3 g3m 0 v=v(g3set)+v(delta)
ecas vcasm 0 xbench.xdut.vcas 0 1
xpair 0 0 g2m g3m vcasm 0 0 outpm outnm vddm 0 kisbal_core
rloadp outpm sensep 2k
rloadn outnm sensen 2k
vsensep sensep 0 0
vsensen sensen 0 0

.control
set num_threads=1
op
print v(xbench.xdut.g2) v(xbench.xdut.g3) v(xbench.xdut.vcas) v(xbench.xdut.xcore.cx) v(xpair.cx)
print v(xbench.xdut.lad) v(xbench.xdut.xtrim.t1) v(xbench.xdut.xtrim.t7)
print i(vddm) i(vsensep) i(vsensen)
dc vdelta -0.05 0.05 0.001 vg3 0.5 0.85 0.005
let ipair = -i(vddm) - i(vsensep) - i(vsensen)
set wr_singlescale
set wr_vecnames
wrdata gm3.dat v(g3set) ipair
.endc
.end
