lesvia_clamp block bench: clamp levels at the ota's overload current, onset, leakage at vo and supply current
.include $ROOT/spice/lesvia_bias.sp
.include $ROOT/spice/lesvia_clamp.sp

.option gmin=1e-21

* the ota's overload current into a held vo, the largest over the corners (541 nA at sf_cold) with its
* inputs 0.3 V apart about vref and vo held 0.5 V from vref
.param iov=0.55u

vdd vdd 0 {vdd}
vref vref 0 0.7

* the bench sinks the bias reference current from ibias
ib ibias 0 250n
xbias ibias vbpc vbn vbnc vdd 0 lesvia_bias

* copies held by the overload current and by 1 nA, on a supply of their own
vdh vddh 0 {vdd}
ihi 0 vhi {iov}
xhi vhi vref ibias vddh 0 lesvia_clamp
ilo vlo 0 {iov}
xlo vlo vref ibias vddh 0 lesvia_clamp
ionh 0 vonh 1n
xonh vonh vref ibias vddh 0 lesvia_clamp
ionl vonl 0 1n
xonl vonl vref ibias vddh 0 lesvia_clamp

* vo held at vref, for the leakage and the clamp's own supply current
vdc vddc 0 {vdd}
vleak vleak 0 0.7
xleak vleak vref ibias vddc 0 lesvia_clamp

.control
set num_threads=1

* a figure left at its starting value shows a failed measure
let clamp_high_mv = -1
let clamp_low_mv = -1
let clamp_high_onset_mv = -1
let clamp_low_onset_mv = -1
let clamp_headroom_mv = -1

save v(vhi) v(vlo) v(vonh) v(vonl) v(vdd) i(vleak) i(vdc)
op
let clamp_high_mv = 1000*(v(vhi) - 0.7)
let clamp_low_mv = 1000*(0.7 - v(vlo))
let clamp_high_onset_mv = 1000*(v(vonh) - 0.7)
let clamp_low_onset_mv = 1000*(0.7 - v(vonl))
let clamp_headroom_mv = 1000*(v(vdd) - v(vhi))
let clamp_leak_fa = -1e15*i(vleak)
if clamp_high_mv > 0 & clamp_low_mv > 0 & clamp_high_onset_mv > 0 & clamp_low_onset_mv > 0 & clamp_headroom_mv > 0 & v(vhi) < v(vdd) & v(vlo) > 0
  echo "clamp_high_mv = $&clamp_high_mv"
  echo "clamp_low_mv = $&clamp_low_mv"
  echo "clamp_high_onset_mv = $&clamp_high_onset_mv"
  echo "clamp_low_onset_mv = $&clamp_low_onset_mv"
  echo "clamp_headroom_mv = $&clamp_headroom_mv"
  echo "clamp_leak_fa = $&clamp_leak_fa"
else
  echo "error: the clamp does not hold vo in the operating point"
  quit 1
end

* leakage over vo's signal range
dc vleak 0.45 0.95 5m
let leak_fa = -1e15*i(vleak)
let clamp_leak_swing_fa = vecmax(abs(leak_fa))
if length(leak_fa) = 101
  echo "clamp_leak_swing_fa = $&clamp_leak_swing_fa"
else
  echo "error: the leakage sweep stopped early"
  quit 1
end

* supply current with vo at vref, averaged after the operating point has settled
tran 10u 2m
let clamp_supply_na = -1
meas tran supply_a avg i(vdc) from=1m to=2m
let clamp_supply_na = -1e9*supply_a
if clamp_supply_na > 0
  echo "clamp_supply_na = $&clamp_supply_na"
else
  echo "error: no supply current measured"
  quit 1
end
.endc

.end
