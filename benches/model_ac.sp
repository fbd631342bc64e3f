kisbal model_ac: operating point, gains over the band and input noise of the enabled analog cells

.include circuits/kisbal.spice
.include benches/board.spice

.param code=-1
.param dcr=19.6

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src port 50 noisy=0
xbench port rf_in outp outn vdd vdrv 0 board_enabled code={code}
xchoke rf_in 0 board_choke dcr={dcr}

.control
set num_threads=1
op
let code = v(xbench.xcode.c)
let outp_active = v(outp)
let outn_active = v(outn)
let vdd_level = v(vdd)
echo "code = $&code" > model_ac.txt
echo "outp_active = $&outp_active" >> model_ac.txt
echo "outn_active = $&outn_active" >> model_ac.txt
let drop_final = v(vdd) - v(xbench.xdut.xcore.dp)
echo "drop_final = $&drop_final" >> model_ac.txt

* 100 MHz steps put points on both band edges and on 1 GHz
ac lin 21 0.4e9 2.4e9
let src = v(src)
let rfin = v(rf_in)
set wr_singlescale
set wr_vecnames
wrdata model_ac.dat src rfin outp outn

* input-referred to the source emf; the source itself is noiseless
noise v(outp,outn) vsrc lin 1 1e9 1e9
setplot noise1
echo "source_noise = $&inoise_spectrum" >> model_ac.txt
.endc
.end
