kisbal model_ac: operating point, gains at 1 GHz and input noise of the enabled analog cells

.include circuits/kisbal.spice
.include benches/board.spice

.param code=-1

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src port 50 noisy=0
xbench port rf_in outp outn vdd vdrv 0 board_enabled code={code}
xchoke rf_in 0 board_choke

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

ac lin 1 1e9 1e9
let gain_p = v(outp)/v(rf_in)
let gain_n = v(outn)/v(rf_in)
let input = v(rf_in)/v(src)
let gain_p_real = real(gain_p)
let gain_p_imag = imag(gain_p)
let gain_n_real = real(gain_n)
let gain_n_imag = imag(gain_n)
let input_real = real(input)
let input_imag = imag(input)
echo "gain_p_real = $&gain_p_real" >> model_ac.txt
echo "gain_p_imag = $&gain_p_imag" >> model_ac.txt
echo "gain_n_real = $&gain_n_real" >> model_ac.txt
echo "gain_n_imag = $&gain_n_imag" >> model_ac.txt
echo "input_real = $&input_real" >> model_ac.txt
echo "input_imag = $&input_imag" >> model_ac.txt

* input-referred to the source emf; the source itself is noiseless
noise v(outp,outn) vsrc lin 1 1e9 1e9
setplot noise1
echo "source_noise = $&inoise_spectrum" >> model_ac.txt
.endc
.end
