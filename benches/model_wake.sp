kisbal model_wake: analog cells from power-down through the sequencer's precharge to settled bias

.include circuits/kisbal.spice
.include benches/board.spice

.param code=-1
.param dcr=19.6

* pd falls and pre rises at the same gated clock edge, and pre lasts four 31.25 ns cycles
.param wake=50n
.param precharge=125n
.param stop=750n
.csparam wake={wake}
.csparam stop={stop}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vpd pdin 0 pwl(0 {vdd} {wake} {vdd} {wake+0.1n} 0)
vpdb pdbin 0 pwl(0 0 {wake} 0 {wake+0.1n} {vdd})
vpre prein 0 pwl(0 0 {wake} 0 {wake+0.1n} {vdd} {wake+precharge} {vdd} {wake+precharge+0.1n} 0)
xdpd pdin pd vdrv 0 board_driver
xdpdb pdbin pd_b vdrv 0 board_driver
xdpre prein pre vdrv 0 board_driver
xcode trim2 trim1 trim0 vdrv 0 board_code code={code}
xiref iref vdrv 0 board_iref
vsrc src 0 0
rsrc src port 50
xinput port rf_in 0 board_input
xchoke rf_in 0 board_choke dcr={dcr}
xdut rf_in iref trim2 trim1 trim0 pd pd_b pre outp outn vdd 0 kisbal_analog
xloadp outp 0 board_load
xloadn outn 0 board_load

.control
set num_threads=1
save v(vdd) v(xdut.xcore.dp) v(outp) v(outn)
tran 0.5n $&stop 0 0.5n
let drop = v(vdd) - v(xdut.xcore.dp)
set wr_singlescale
set wr_vecnames
wrdata model_wake.dat drop outp outn
echo "wake = $&wake" > model_wake.txt
.endc
.end
