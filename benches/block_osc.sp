lesvia_osc block bench: period, duty cycle, start, stop, supply current and clk edges
.include $ROOT/spice/lesvia_bias.sp
.include $ROOT/spice/lesvia_osc.sp

* Gear integration, because the trapezoidal rule rang on the resets of the timing capacitors and lost clk pulses.
* The tight truncation tolerances resolve the ns clk edges between steps of 0.5 us.
.option gmin=1e-21 method=gear reltol=1e-4 trtol=1

vdd vdd 0 {vdd}
vref vref 0 0.7

* the bench sinks the bias reference current from ibias
ib ibias 0 250n
xbias ibias vbpc vbn vbnc vdd 0 lesvia_bias

* oscillator enabled after 0.2 ms idle, on its own supply source
vsup vdd vdd_osc 0
ven en 0 pwl(0 0 0.2m 0 0.200001m {vdd})
xosc en clk vref ibias vdd_osc 0 lesvia_osc

* a second one, with its own bias, for the stop: en falls during its first clk pulse at every corner
ibs ibias_stop 0 250n
xbias_stop ibias_stop vbpc_stop vbn_stop vbnc_stop vdd 0 lesvia_bias
ven_stop en_stop 0 pwl(0 0 0.2m 0 0.200001m {vdd} 0.9m {vdd} 0.900001m 0)
xosc_stop en_stop clk_stop vref ibias_stop vdd 0 lesvia_osc

* clock pins of the restore logic's flops and their wire
cclk clk 0 100f
cclk_stop clk_stop 0 100f

.control
set num_threads=1
save v(clk) v(en) v(clk_stop) v(en_stop) v(vdd) i(vsup)
tran 10n 5.3m 0 0.5u

let half = v(vdd)[0] / 2
let low10 = v(vdd)[0] * 0.1
let high90 = v(vdd)[0] * 0.9

* a figure left at its starting value shows a failed measure
let en_rise = -1
let r1 = -1
let r2 = -1
let r3 = -1
let r4 = -1
let r5 = -1
let f1 = -1
let f2 = -1
let f3 = -1
let f4 = -1
let stop_fall = -1
let stop_r1 = -1
let stop_f1 = -1
let stop_after = 1e3
let run_avg = -1
let idle_avg = -1
let tr2 = -1
let tr3 = -1
let tr4 = -1
let tf2 = -1
let tf3 = -1
let tf4 = -1

* clk crossings at half the supply
meas tran en_rise when v(en)=$&half rise=1
meas tran r1 when v(clk)=$&half rise=1
meas tran r2 when v(clk)=$&half rise=2
meas tran r3 when v(clk)=$&half rise=3
meas tran r4 when v(clk)=$&half rise=4
meas tran r5 when v(clk)=$&half rise=5
meas tran f1 when v(clk)=$&half fall=1
meas tran f2 when v(clk)=$&half fall=2
meas tran f3 when v(clk)=$&half fall=3
meas tran f4 when v(clk)=$&half fall=4

* the stopped copy must finish its first pulse and then stay low
meas tran stop_fall when v(en_stop)=$&half fall=1
meas tran stop_r1 when v(clk_stop)=$&half rise=1
meas tran stop_f1 when v(clk_stop)=$&half fall=1
let stop_check = stop_f1 + 1e-6
meas tran stop_after max v(clk_stop) from=$&stop_check to=5.3m

if en_rise > 0 & r1 > en_rise & f1 > r1 & r2 > f1 & f2 > r2 & r3 > f2 & f3 > r3 & r4 > f3 & f4 > r4 & r5 > f4 & stop_r1 > 0 & stop_fall > stop_r1 & stop_f1 > stop_fall & stop_after < low10

  * supply current over three whole periods, and with en low before the start
  meas tran run_avg avg i(vsup) from=$&r2 to=$&r5
  meas tran idle_avg avg i(vsup) from=50u to=200u

  * 10 to 90 % edges of three pulses after the first
  meas tran tr2 trig v(clk) val=$&low10 rise=2 targ v(clk) val=$&high90 rise=2
  meas tran tr3 trig v(clk) val=$&low10 rise=3 targ v(clk) val=$&high90 rise=3
  meas tran tr4 trig v(clk) val=$&low10 rise=4 targ v(clk) val=$&high90 rise=4
  meas tran tf2 trig v(clk) val=$&high90 fall=2 targ v(clk) val=$&low10 fall=2
  meas tran tf3 trig v(clk) val=$&high90 fall=3 targ v(clk) val=$&low10 fall=3
  meas tran tf4 trig v(clk) val=$&high90 fall=4 targ v(clk) val=$&low10 fall=4

  if run_avg > 0 & idle_avg > -1e-9 & tr2 > 0 & tr3 > 0 & tr4 > 0 & tf2 > 0 & tf3 > 0 & tf4 > 0
    let osc_period_us = (r5 - r2) / 3 * 1e6
    let osc_duty_pct = ((f2 - r2) + (f3 - r3) + (f4 - r4)) / (r5 - r2) * 100
    let osc_first_edge_us = (r1 - en_rise) * 1e6
    let osc_run_na = run_avg * 1e9
    let osc_idle_pa = idle_avg * 1e12
    compose edges values $&tr2 $&tr3 $&tr4 $&tf2 $&tf3 $&tf4
    let osc_edge_ns = vecmax(edges) * 1e9

    * shortest clk phase, the stopped copy's last pulse included
    let high1 = f1 - r1
    let low1 = r2 - f1
    let high2 = f2 - r2
    let low2 = r3 - f2
    let high3 = f3 - r3
    let low3 = r4 - f3
    let high4 = f4 - r4
    let low4 = r5 - f4
    let high_stop = stop_f1 - stop_r1
    compose phases values $&high1 $&low1 $&high2 $&low2 $&high3 $&low3 $&high4 $&low4 $&high_stop
    let osc_min_pulse_us = vecmin(phases) * 1e6

    echo "osc_period_us = $&osc_period_us"
    echo "osc_duty_pct = $&osc_duty_pct"
    echo "osc_first_edge_us = $&osc_first_edge_us"
    echo "osc_run_na = $&osc_run_na"
    echo "osc_idle_pa = $&osc_idle_pa"
    echo "osc_edge_ns = $&osc_edge_ns"
    echo "osc_min_pulse_us = $&osc_min_pulse_us"
  else
    echo "error: supply current or clk edges not measured"
    quit 1
  end
else
  echo "error: clk did not give five pulses, or the stopped copy did not finish its pulse and stay low"
  quit 1
end
.endc

.end
