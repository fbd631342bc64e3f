* board and bench parts around kisbal

* 50 ohm port, dc block and pad; the source and its resistor stay in the deck so s11 can
* be taken at the port node
.subckt board_input port rf_in vss
cblock port rf_in 100p
cpad rf_in vss 150f
.ends board_input

* choke of 25 nH with a q of 8 at 1 GHz (19.6 ohm of loss there); dcr sets how much of it is
* dc resistance, and the rest sits across the inductor
.subckt board_choke rf_in vss dcr=19.6
lchoke rf_in mid 25n
rdc mid vss {dcr}
* (2 pi 1 GHz x 25 nH)^2 = 24674 ohm^2
rac rf_in mid {dcr < 19.5 ? 24674/(19.63 - dcr) : 1e12}
.ends board_choke

* mixer input
.subckt board_load out vss
rload out vss 2k
cload out vss 200f
.ends board_load

* reference current with real compliance: a pmos mirror on the driver supply, fed by 100 uA
* until off_at, when a duty-cycled radio may switch it off (the default is past every run)
.subckt board_iref iref vdrv vss off_at=1
iset bias vss pwl(0 100u {off_at} 100u {off_at + 1n} 0)
xref bias bias vdrv vdrv sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=6.96 pd=41.16 ps=50.16
xout iref bias vdrv vdrv sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=6.96 pd=41.16 ps=50.16
.ends board_iref

* digital pin driver on the driver supply
.subckt board_driver in out vdrv vss
xbuf in vss vss vdrv vdrv out sky130_fd_sc_hd__buf_2
.ends board_driver

* datasheet trim code, a function of the supply and the temperature so that a corner can get its own;
* the transistor two-tone sweep put the highest IIP3 at code 0 at all five corners
.func datasheet_code(celsius, supply) {0}

* static trim pins; a negative code takes the datasheet code
.subckt board_code trim2 trim1 trim0 vdrv vss code=-1
bcode c vss v = {code} < 0 ? datasheet_code(temper, {vdd}) : {code}
bcode2 c2 vss v = {vdd}*floor(v(c)/4 + 0.01)
bcode1 c1 vss v = {vdd}*(floor(v(c)/2 + 0.01) - 2*floor(v(c)/4 + 0.01))
bcode0 c0 vss v = {vdd}*(v(c) - 2*floor(v(c)/2 + 0.01))
xdt2 c2 trim2 vdrv vss board_driver
xdt1 c1 trim1 vdrv vss board_driver
xdt0 c0 trim0 vdrv vss board_driver
.ends board_code

* the analog cells held enabled by static drivers, with their input network, reference and
* loads; the choke is placed by the deck so its model can be swapped
.subckt board_enabled port rf_in outp outn vdd vdrv vss code=-1
xinput port rf_in vss board_input
xiref iref vdrv vss board_iref
xcode trim2 trim1 trim0 vdrv vss board_code code={code}
xdpd vss pd vdrv vss board_driver
xdpdb vdrv pd_b vdrv vss board_driver
xdpre vss pre vdrv vss board_driver
xdut rf_in iref trim2 trim1 trim0 pd pd_b pre outp outn vdd vss kisbal_analog
xloadp outp vss board_load
xloadn outn vss board_load
.ends board_enabled
