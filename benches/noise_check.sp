kisbal noise check: a matched 3 dB pad at 290 K

vsrc src 0 dc 0 ac 1
rsrc src port 50 noisy=0
rpad1 port mid 8.5786
rpad2 mid 0 141.42
rpad3 mid out 8.5786
rload out 0 50 noisy=0

.control
set num_threads=1
* bring the pad to 290 K whatever the corner temperature
op
let offset = 16.85 - @rpad1[temp]
alter rpad1 dtemp = $&offset
alter rpad2 dtemp = $&offset
alter rpad3 dtemp = $&offset
noise v(out) vsrc lin 1 1e9 1e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf"
.endc
.end
