lesvia_window block bench: window edges in both directions, cut-off level and supply current
.include $ROOT/spice/lesvia_bias.sp
.include $ROOT/spice/lesvia_window.sp

.option gmin=1e-21

vdd vdd 0 {vdd}
vref vref 0 0.7

* the bench sinks the bias reference current from ibias
ib ibias 0 250n
xbias ibias vbpc vbn vbnc vdd 0 lesvia_bias

* vo at 11 mV/ms through every edge in both directions: up to vref + 550 mV, down to vref - 550 mV, back to vref
vsweep vo 0 pwl(0 0.7 2m 0.7 52m 1.25 152m 0.15 202m 0.7)
vcsn csn 0 {vdd - 0.6}
vdw vddw 0 {vdd}
xsweep vo csn vref ibias vbn fout fin fcut vddw 0 lesvia_window

* cs at 4 mV/ms from 400 mV below vdd to 10 mV below it and back
vcsr csr 0 pwl(0 {vdd - 0.4} 2m {vdd - 0.4} 99.5m {vdd - 0.01} 197m {vdd - 0.4})
xcut vref csr vref ibias vbn cout cin ccut vdd 0 lesvia_window

* vo at vref and cs in its normal range, for the idle supply current
vdi vddi 0 {vdd}
xidle vref csn vref ibias vbn iout iin icut vddi 0 lesvia_window

.control
set num_threads=1
save v(vo) v(fout) v(fin) v(csr) v(ccut) v(vdd) i(vdw) i(vdi)
tran 20u 202m 0 100u

* a figure left at its starting value shows a failed measure
let half = v(vdd)[0]/2
let outer_high_up_mv = -1e3
let outer_high_down_mv = -1e3
let outer_low_down_mv = 1e3
let outer_low_up_mv = 1e3
let inner_high_up_mv = -1e3
let inner_high_down_mv = -1e3
let inner_low_down_mv = 1e3
let inner_low_up_mv = 1e3
let cut_level_mv = -1
let cut_release_mv = -1
let window_supply_na = -1
let window_peak_na = -1

* vo where each flag changes, in the order that the sweep crosses the edges
meas tran vo_oh_up find v(vo) when v(fout)=$&half rise=1
meas tran vo_oh_dn find v(vo) when v(fout)=$&half fall=1
meas tran vo_ol_dn find v(vo) when v(fout)=$&half rise=2
meas tran vo_ol_up find v(vo) when v(fout)=$&half fall=2
meas tran vo_ih_up find v(vo) when v(fin)=$&half rise=1
meas tran vo_ih_dn find v(vo) when v(fin)=$&half fall=1
meas tran vo_il_dn find v(vo) when v(fin)=$&half rise=2
meas tran vo_il_up find v(vo) when v(fin)=$&half fall=2
let outer_high_up_mv = 1000*(vo_oh_up - 0.7)
let outer_high_down_mv = 1000*(vo_oh_dn - 0.7)
let outer_low_down_mv = 1000*(vo_ol_dn - 0.7)
let outer_low_up_mv = 1000*(vo_ol_up - 0.7)
let inner_high_up_mv = 1000*(vo_ih_up - 0.7)
let inner_high_down_mv = 1000*(vo_ih_dn - 0.7)
let inner_low_down_mv = 1000*(vo_il_dn - 0.7)
let inner_low_up_mv = 1000*(vo_il_up - 0.7)

* cs where flag_cut rises and falls, as a distance below vdd
meas tran cs_up find v(csr) when v(ccut)=$&half rise=1
meas tran cs_dn find v(csr) when v(ccut)=$&half fall=1
let cut_level_mv = 1000*(v(vdd)[0] - cs_up)
let cut_release_mv = 1000*(v(vdd)[0] - cs_dn)

* supply current: the idle copy's average, and the swept copy's peak while it crosses the edges
meas tran supply_a avg i(vdi) from=10m to=200m
meas tran peak_a min i(vdw) from=3m to=201m
let window_supply_na = -1e9*supply_a
let window_peak_na = -1e9*peak_a

let outer = vector(4)
let outer[0] = abs(outer_high_up_mv)
let outer[1] = abs(outer_high_down_mv)
let outer[2] = abs(outer_low_down_mv)
let outer[3] = abs(outer_low_up_mv)
let inner = vector(4)
let inner[0] = abs(inner_high_up_mv)
let inner[1] = abs(inner_high_down_mv)
let inner[2] = abs(inner_low_down_mv)
let inner[3] = abs(inner_low_up_mv)
* each flag must change exactly as often as the sweeps cross its edges: four times for flag_out and
* flag_in, twice for flag_cut
let last = length(v(fout)) - 1
let before_last = last - 1
let high_out = v(fout) gt half
let high_in = v(fin) gt half
let high_cut = v(ccut) gt half
let changes_out = $&last*mean(abs(high_out[1,$&last] - high_out[0,$&before_last]))
let changes_in = $&last*mean(abs(high_in[1,$&last] - high_in[0,$&before_last]))
let changes_cut = $&last*mean(abs(high_cut[1,$&last] - high_cut[0,$&before_last]))
let chatter = (abs(changes_out - 4) gt 0.5) or (abs(changes_in - 4) gt 0.5) or (abs(changes_cut - 2) gt 0.5)

let outer_min_mv = vecmin(outer)
let outer_max_mv = vecmax(outer)
let inner_min_mv = vecmin(inner)
let inner_max_mv = vecmax(inner)

* every high edge above vref and every low edge below it, the inner ones inside the outer ones
if chatter > 0
  echo "error: a flag changed more often than the sweep crosses its edges"
  quit 1
end
if outer_high_up_mv > inner_high_up_mv & outer_high_down_mv > inner_high_down_mv & inner_high_down_mv > 0 & outer_low_down_mv < inner_low_down_mv & outer_low_up_mv < inner_low_up_mv & inner_low_up_mv < 0 & outer_max_mv < 600 & cut_level_mv > 0 & cut_release_mv > 0 & window_supply_na > 0 & window_peak_na > 0
  echo "outer_high_up_mv = $&outer_high_up_mv"
  echo "outer_high_down_mv = $&outer_high_down_mv"
  echo "outer_low_down_mv = $&outer_low_down_mv"
  echo "outer_low_up_mv = $&outer_low_up_mv"
  echo "inner_high_up_mv = $&inner_high_up_mv"
  echo "inner_high_down_mv = $&inner_high_down_mv"
  echo "inner_low_down_mv = $&inner_low_down_mv"
  echo "inner_low_up_mv = $&inner_low_up_mv"
  echo "outer_min_mv = $&outer_min_mv"
  echo "outer_max_mv = $&outer_max_mv"
  echo "inner_min_mv = $&inner_min_mv"
  echo "inner_max_mv = $&inner_max_mv"
  echo "cut_level_mv = $&cut_level_mv"
  echo "cut_release_mv = $&cut_release_mv"
  echo "window_supply_na = $&window_supply_na"
  echo "window_peak_na = $&window_peak_na"
else
  echo "error: an edge, the cut-off level or the supply current was not measured"
  quit 1
end
.endc

.end
