kisbal s11 check: matched and 100 ohm loads read at the port node

vsrc src 0 dc 0 ac 1
rsrcm src portm 50
rloadm portm 0 50
rsrcd src portd 50
rloadd portd 0 100

.control
set num_threads=1
ac lin 41 0.4e9 2.4e9
* a floor of 1e-12 keeps an exact match finite
let matched = 20*log10(abs(2*v(portm)/v(src) - 1) + 1e-12)
let double = 20*log10(abs(2*v(portd)/v(src) - 1) + 1e-12)
meas ac s11_matched_db max matched
meas ac s11_double_db max double
echo "s11_matched_db = $&s11_matched_db"
echo "s11_double_db = $&s11_double_db"
.endc
.end
