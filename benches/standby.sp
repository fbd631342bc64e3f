kisbal standby: power-down current and node levels with the clock running

.include circuits/kisbal.spice
.include benches/board.spice

* supplies ramp with en low, and en stays low unless iref_on=0
vdd vdd 0 pwl(0 0 200n {vdd})
vdrv vdrv 0 pwl(0 0 200n {vdd})
vclk clkin 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)

* iref_on=0 wakes the macro once and switches the reference source off as en falls, which
* leaves an iref that nothing holds at its enabled level, away from the rails. en falls more
* than 100 ns after ready (about 845 ns), so power-down starts from a finished wake-up.
.param iref_on=1
.param sleep_at=1000n
ven enin 0 pwl(0 0 251n 0 251.5n {vdd*(1 - iref_on)} {sleep_at} {vdd*(1 - iref_on)} {sleep_at + 0.5n} 0)
xdclk clkin clk vdrv 0 board_driver
xden enin en vdrv 0 board_driver
.param code=-1
xcode trim2 trim1 trim0 vdrv 0 board_code code={code}

vsrc src 0 dc 0
rsrc src port 50
xinput port rf_in 0 board_input
.param dcr=19.6
xchoke rf_in 0 board_choke dcr={dcr}
* the reference current is measured too, since a macro that sinks it in power-down costs
* the radio the same as supply current
viref irefin iref 0
xiref irefin vdrv 0 board_iref off_at={iref_on ? 1 : sleep_at}
xdut rf_in iref clk en trim2 trim1 trim0 outp outn ready vdd 0 kisbal
xloadp outp 0 board_load
xloadn outn 0 board_load

.control
set num_threads=1
tran 10p 2.25u 0 0.2n
meas tran idd_avg avg i(vdd) from=1.75u to=2.25u
meas tran iref_avg avg i(viref) from=1.75u to=2.25u
let idd_ua = (-idd_avg + iref_avg)*1e6
echo "idd_ua = $&idd_ua"

* ready to sleep, wake-up run only; a ready that never rises fails the measure and prints no figure
let half = v(vdd)[length(time) - 1]/2
meas tran en_peak max v(en)
if en_peak > half
  meas tran ready_rise when v(ready)=$&half rise=last
  meas tran en_fall when v(en)=$&half fall=last
  let ready_to_sleep_ns = (en_fall - ready_rise)*1e9
  echo "ready_to_sleep_ns = $&ready_to_sleep_ns"
end

* the run is saved from 0 for the ready measure, so only the last 500 ns are written out
let cut-tstart = 1.75u
let cut-tstop = 2.25u
cutout
set wr_singlescale
set wr_vecnames
wrdata standby.dat all
.endc
.end
