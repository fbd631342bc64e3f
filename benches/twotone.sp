kisbal twotone: third-order intermodulation of the enabled analog macro, tones at 1.00 and 1.02 GHz

.include circuits/kisbal.spice
.include benches/board.spice

.param code=-1

* tones of equal available power from one 50 ohm source; the beat of 20 MHz gives 50 ns
* windows that hold whole periods of both tones and of the products at 0.98 and 1.04 GHz
.param freq1=1.00e9
.param freq2=1.02e9
* at -30 dBm IM3 is near 40 dB above a tone-locked numerical floor of about -143 dBV at the
* IM3 bins (ff_hot at code 0, the highest IIP3); at -20 dBm the slow corners are past the
* weakly nonlinear range, with IM3 rising 3.5 to 3.6 dB per dB from -30 dBm
.param level_low=-30
.param level_high=-25
.param level={level_low}
.param amplitude={2*sqrt(2*50*1e-3*pow(10, level/10))}
.param settle=300n
.param beats=1
* IIP3 at tt moves 0.04 dB from 4 to 2 ps steps and 0.02 dB from 2 to 1 ps
.param step=2p
.csparam freq1={freq1}
.csparam freq2={freq2}
.csparam level_low={level_low}
.csparam level_high={level_high}
.csparam settle={settle}
.csparam beats={beats}
.csparam step={step}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vtone1 src mid dc 0 sin(0 {amplitude} {freq1})
vtone2 mid 0 dc 0 sin(0 {amplitude} {freq2})
rsrc src port 50
xbench port rf_in outp outn vdd vdrv 0 board_enabled code={code}
xchoke rf_in 0 board_choke

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rf_in) v(outp) v(outn) v(xbench.xcode.c)

* the bias settles with a time constant near 85 ns after the tones start, and a gain still
* drifting in the window leaks the tones into the IM3 bins beside them; after 300 ns IIP3 is
* within 0.02 dB of its settled value at tt, ss_cold and ff_hot. The data start a few steps
* early so that the window is covered.
let stop = settle + beats/(freq2 - freq1)
let from = settle - 10*step
tran $&step $&stop $&from $&step
let code = v(xbench.xcode.c)[0]
echo "code = $&code" > twotone.marks
let src = v(src)
let rfin = v(rf_in)
let outd = v(outp) - v(outn)
wrdata twotone_low.dat src rfin outd

* the second level reuses the deck with the source amplitude reparsed
alterparam level=$&level_high
reset
tran $&step $&stop $&from $&step
let src = v(src)
let rfin = v(rf_in)
let outd = v(outp) - v(outn)
wrdata twotone_high.dat src rfin outd

echo "freq1 = $&freq1" >> twotone.marks
echo "freq2 = $&freq2" >> twotone.marks
echo "level_low = $&level_low" >> twotone.marks
echo "level_high = $&level_high" >> twotone.marks
echo "window_start = $&settle" >> twotone.marks
echo "window_stop = $&stop" >> twotone.marks
.endc
.end
