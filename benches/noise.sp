kisbal noise: noise figure at 1 GHz

.include circuits/kisbal_bias.spice
.include circuits/kisbal_trim.spice
.include circuits/kisbal.spice
.include benches/board.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsrc src 0 dc 0 ac 1
* the source is noiseless and its 290 K noise is added below, because an instance
* temperature on this resistor gives it the wrong noise temperature
rsrc src port 50 noisy=0
xbench port rf_in outp outn vdd vdrv 0 board_enabled
.param dcr=19.6
xchoke rf_in 0 board_choke dcr={dcr}

.control
set num_threads=1
noise v(outp,outn) vsrc lin 1 1e9 1e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf"
.endc
.end
