kisbal function: whole circuit from power-up through wake-up to a 1 GHz tone

.include circuits/kisbal.spice
.include benches/board.spice

* supplies ramp with en low, because en low is the only reset
vdd vdd 0 pwl(0 0 200n {vdd})
vdrv vdrv 0 pwl(0 0 200n {vdd})

* 32 MHz clock; en rises 1 ns after the ninth clock edge
vclk clkin 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
ven enin 0 pwl(0 0 251n 0 251.5n {vdd})
xdclk clkin clk vdrv 0 board_driver
xden enin en vdrv 0 board_driver
.param code=-1
xcode trim2 trim1 trim0 vdrv 0 board_code code={code}

* -40 dBm available tone, starting after the 300 ns no-signal window that follows ready
.param tone_start=1160n
.csparam tone_start={tone_start}
vsrc src 0 dc 0 sin(0 6.325m 1e9 {tone_start})
rsrc src port 50
xinput port rf_in 0 board_input
.param dcr=19.6
xchoke rf_in 0 board_choke dcr={dcr}
xiref iref vdrv 0 board_iref
xdut rf_in iref clk en trim2 trim1 trim0 outp outn ready vdd 0 kisbal
xloadp outp 0 board_load
xloadn outn 0 board_load

* settled reference: the analog cells enabled from a dc operating point at the same
* corner and code, so the final drops on r1 and r2 come from a state that can't drift
vddref vddref 0 {vdd}
vsrcref srcref 0 0
rsrcref srcref portref 50
xref portref rfref outpref outnref vddref vddref 0 board_enabled code={code}
xchokeref rfref 0 board_choke dcr={dcr}

.control
set num_threads=1
save v(en) v(ready) v(vdd) i(vdd) v(xdut.xana.xcore.dp) v(xdut.xana.xcore.dn) v(vddref) v(xref.xdut.xcore.dp) v(xref.xdut.xcore.dn) v(outp) v(outn) v(rf_in)
tran 10p 1230n 0 0.2n

let vdd_level = v(vdd)[length(v(vdd)) - 1]
let window_start = tone_start - 300n
meas tran idd_window avg i(vdd) from=$&window_start to=$&tone_start
let power_mw = -idd_window*vdd_level*1000
echo "power_mw = $&power_mw"

let dropp = v(vdd) - v(xdut.xana.xcore.dp)
let dropn = v(vdd) - v(xdut.xana.xcore.dn)
let refp = v(vddref) - v(xref.xdut.xcore.dp)
let refn = v(vddref) - v(xref.xdut.xcore.dn)
let en = v(en)
let ready = v(ready)
let outp = v(outp)
let outn = v(outn)
let rfin = v(rf_in)
set wr_singlescale
set wr_vecnames
wrdata function.dat en ready vdd dropp dropn refp refn outp outn rfin
echo "vdd = $&vdd_level" > function.marks
echo "tone_start = $&tone_start" >> function.marks
echo "tone_settle = 20e-9" >> function.marks
echo "tone_stop = 1230e-9" >> function.marks
echo "tone_freq = 1e9" >> function.marks
.endc
.end
