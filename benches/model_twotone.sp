kisbal model_twotone: third-order term of the enabled analog cells from one two-tone level

.include circuits/kisbal.spice
.include benches/board.spice

.param code=-1
.param dcr=19.6

* tones of equal available power 20 MHz apart, so one 50 ns window holds whole periods of
* the tones and of the products at 0.98 and 1.04 GHz
.param freq1=1.00e9
.param freq2=1.02e9
.param level=-30
.param amplitude={2*sqrt(2*50*1e-3*pow(10, level/10))}
* the bias moves for some 100 ns after the tones start; IIP3 at tt after 100, 120 and 150 ns
* is within 0.12 dB of its value after 300 ns, and 4 ps steps keep 240 points in a period
.param settle=100n
.param step=4p
.csparam freq1={freq1}
.csparam freq2={freq2}
.csparam level={level}
.csparam settle={settle}
.csparam step={step}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vtone1 src mid dc 0 sin(0 {amplitude} {freq1})
vtone2 mid 0 dc 0 sin(0 {amplitude} {freq2})
rsrc src port 50
xbench port rf_in outp outn vdd vdrv 0 board_enabled code={code}
xchoke rf_in 0 board_choke dcr={dcr}

.control
set num_threads=1
save v(src) v(rf_in) v(outp) v(outn)
let stop = settle + 1/(freq2 - freq1)
let from = settle - 10*step
tran $&step $&stop $&from $&step
let rfin = v(rf_in)
let outd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_twotone.dat src rfin outd
echo "freq1 = $&freq1" > model_twotone.txt
echo "freq2 = $&freq2" >> model_twotone.txt
echo "level = $&level" >> model_twotone.txt
echo "window_start = $&settle" >> model_twotone.txt
echo "window_stop = $&stop" >> model_twotone.txt
.endc
.end
