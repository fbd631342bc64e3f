kisbal ac: gain, s11 and output balance, 0.3 to 3 GHz

.include circuits/kisbal_bias.spice
.include circuits/kisbal_trim.spice
.include circuits/kisbal.spice
.include benches/board.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src port 50
xbench port rf_in outp outn vdd vdrv 0 board_enabled
.param dcr=19.6
xchoke rf_in 0 board_choke dcr={dcr}

* klu solves the extracted core's resistor mesh about seven times faster than the default
.option klu

.control
set num_threads=1
op

* operating point of every mos
* altshow keeps each device's full name, which the default table cuts at 21 characters
set altshow
show m : vds vdsat > mos_op.txt

print v(rf_in) v(xbench.xdut.xcore.dp) v(xbench.xdut.xcore.dn) v(outp) v(outn) i(vdd) v(xbench.xdut.xcore.fdp) v(xbench.xdut.xcore.fdn) v(xbench.xdut.vbf) v(xbench.xdut.xcore.cx) v(xbench.xdut.vcas)

* output levels, enabled with no signal
let outp_dc_v = v(outp)
let outn_dc_v = v(outn)
let out_cm_v = (v(outp) + v(outn))/2
let out_offset_mv = 1000*(v(outp) - v(outn))
echo "outp_dc_v = $&outp_dc_v"
echo "outn_dc_v = $&outn_dc_v"
echo "out_cm_v = $&out_cm_v"
echo "out_offset_mv = $&out_offset_mv"

ac lin 55 0.3e9 3e9
let src = v(src)
let port = v(port)
let rfin = v(rf_in)
set wr_singlescale
set wr_vecnames
wrdata ac.dat src port rfin outp outn
.endc
.end
