kisbal noise_band: noise figure from 0.4 to 2.4 GHz

.include circuits/kisbal.spice
.include benches/board.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsrc src 0 dc 0 ac 1
* the source is noiseless and its 290 K noise is added below, as in the noise bench
rsrc src port 50 noisy=0
xbench port rf_in outp outn vdd vdrv 0 board_enabled
.param dcr=19.6
xchoke rf_in 0 board_choke dcr={dcr}

.control
set num_threads=1
noise v(outp,outn) vsrc lin 21 0.4e9 2.4e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf)
let nf_min = vecmin(nf)
echo "nf_max_db = $&nf_max"
echo "nf_min_db = $&nf_min"
set wr_singlescale
set wr_vecnames
wrdata noise_band.dat inoise_spectrum onoise_spectrum
.endc
.end
