kisbal gm3: summed third-order transconductance of M2 and M3 against the M3 gate bias

.include circuits/kisbal.spice
.include benches/board.spice

.param code=-1

* enabled cells for the bias
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src port 50
xbench port rf_in outp outn vdd vdrv 0 board_enabled code={code}
xchoke rf_in 0 board_choke

* common-source pair on the copied bias, with M1 and the follower tails off
* the follower load currents are taken out of the supply current, which leaves that of M2 and M3
vddm vddm 0 {vdd}
vdelta delta 0 0
vg2 g2set 0 0
vg3 g3set 0 0
vcas vcasm 0 0
eg2 g2m g2set delta 0 1
eg3 g3m g3set delta 0 1
xpair 0 0 g2m g3m vcasm 0 0 outpm outnm vddm 0 kisbal_core
rloadp outpm sensep 2k
rloadn outnm sensen 2k
vsensep sensep 0 0
vsensen sensen 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let code = v(xbench.xcode.c)
let g2 = v(xbench.xdut.g2)
let g3 = v(xbench.xdut.g3)
let cas = v(xbench.xdut.vcas)
let t0 = v(xbench.xdut.lad)
let t1 = v(xbench.xdut.xtrim.t1)
let t2 = v(xbench.xdut.xtrim.t2)
let t3 = v(xbench.xdut.xtrim.t3)
let t4 = v(xbench.xdut.xtrim.t4)
let t5 = v(xbench.xdut.xtrim.t5)
let t6 = v(xbench.xdut.xtrim.t6)
let t7 = v(xbench.xdut.xtrim.t7)
let low = t0 - 0.1
let high = t7 + 0.1
wrdata gm3_bias.dat code g2 g3 t0 t1 t2 t3 t4 t5 t6 t7

* coupling from rf_in to the gates
ac lin 1 1e9 1e9
let k2 = mag(v(xbench.xdut.g2) / v(rf_in))
let k3 = mag(v(xbench.xdut.g3) / v(rf_in))
let ratio = k3 / k2
wrdata gm3_k.dat k2 k3

* the M3 gate steps by k3/k2 of the M2 gate step, as it does from rf_in
alter eg3 gain = $&ratio
alter vg2 dc = $&op1.g2
alter vcas dc = $&op1.cas

* switch the enabled cells off for the sweep, as their bias is copied by now. Left on, they do
* not converge from the previous point at ff_cold and cost a gmin stepping at every point.
alter vdd dc = 0
alter vdrv dc = 0
dc vdelta -0.02 0.02 0.001 vg3 $&op1.low $&op1.high 0.005
let gate3 = v(g3set)
let ipair = -i(vddm) - i(vsensep) - i(vsensen)
wrdata gm3.dat gate3 ipair
.endc
.end
