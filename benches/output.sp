lesvia output: out's idle level, its clipping levels at 1.62 V, and the converter's acquisition time
.include $ROOT/spice/lesvia_core.sp
.include $ROOT/spice/lesvia_bias.sp
.include $ROOT/spice/lesvia_ota.sp
.include $ROOT/spice/lesvia_pseudores.sp
.include $ROOT/spice/lesvia_settle.sp
.include $ROOT/spice/lesvia_caps.sp
.include $ROOT/spice/lesvia_channel.sp
.include $ROOT/spice/lesvia_cload.sp
.include $ROOT/spice/lesvia_sf.sp
.include $ROOT/spice/lesvia_testsw.sp
.include $ROOT/spice/lesvia_testctl.sp

* converter's sampling switch closes at tsample onto its 1 pF, reset to 0 V until just before
.param tsample=2m
.csparam tsample={tsample}

vref vref 0 0.7
vlow low 0 0

* channel a at the corner's supply, idle, loaded by the converter's sampling capacitor
vdda vdda 0 {vdd}
iba iba 0 250n
rspa vref inpa 10k
rsna vref inna 10k
rtsa low tsa 10k
rtia low tia 10k
rtna vref tina 10k
vsea seda 0 {vdd}
csea seda sepa 30n
rsda sepa 0 1meg
rsea sepa sea 10k
xa vdda 0 inpa inna vref iba outa tsa tia tina sea lesvia_channel

* channel c, the same as channel a without the converter: the reference that out is read against,
* because at fs_hot vo still drifts by about 2 uV/ms after the operating point's settle pulse
ibc ibc 0 250n
rspc vref inpc 10k
rsnc vref innc 10k
rtsc low tsc 10k
rtic low tic 10k
rtnc vref tinc 10k
csec seda sepc 30n
rsdc sepc 0 1meg
rsec sepc sec 10k
xc vdda 0 inpc innc vref ibc outc tsc tic tinc sec lesvia_channel

* sampling switch and reset, kit devices driven with 10 ns edges
vphi phi 0 pwl(0 0 {tsample} 0 {tsample + 10n} {vdd})
vphib phib 0 pwl(0 {vdd} {tsample} {vdd} {tsample + 10n} 0)
vrst rst 0 pwl(0 {vdd} {tsample - 1u} {vdd} {tsample - 1u + 10n} 0)
xsn outa phi samp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp outa phib samp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrst samp rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
csamp samp 0 1p

* channel b at 1.62 V, overdriven both ways by a slow differential ramp of 10 mV each side
* The ramp goes down first, because holding vo at vdd discharges Cf_n through the xn stack at the hot
* corners and would move the level that the second ramp starts from.
vddb vddb 0 1.62
ibb ibb 0 250n
vdiff dp 0 pwl(0 0 5m 0 25m -10m 65m 10m 85m 0)
ep sp vref dp 0 0.5
en sn vref dp 0 -0.5
rspb sp inpb 10k
rsnb sn innb 10k
rtsb low tsb 10k
rtib low tib 10k
rtnb vref tinb 10k
vseb sedb 0 1.62
cseb sedb sepb 30n
rsdb sepb 0 1meg
rseb sepb seb 10k
xb vddb 0 inpb innb vref ibb outb tsb tib tinb seb lesvia_channel
cconvb outb 0 1p

.control
set num_threads=1
option numdgt=7

* solver settings as in the ac bench
if $temp < 10
  set gmin_value = 1e-14
else
  set gmin_value = 1e-21
end
option gmin=$gmin_value
option itl1=10000
option method=gear
echo "gmin_s = $gmin_value"

* settled state, with the settle pulse ended
optran 0 0 0 50u 40m 0
op
if abs(v(xa.vo) - v(vref)) > 0.05 | abs(v(xb.vo) - v(vref)) > 0.05 | abs(v(xc.vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end
if v(xa.settle_buffered) > 0.1*v(vdda) | v(xb.settle_buffered) > 0.1*v(vddb)
  echo "error: the settle pulse did not end before the operating point"
  quit 1
end
let out_idle_v = v(outa)
let out_idle_162_v = v(outb)
echo "out_idle_v = $&out_idle_v"
echo "out_idle_162_v = $&out_idle_162_v"

* levels as variables, because vectors stay behind in the operating point's plot
set out_idle_162 = "$&out_idle_162_v"

save v(outa) v(xa.vo) v(outc) v(xc.vo) v(samp) v(outb) v(vdda)
tran 1u 90m 0 20u

* acquisition: out back within half an lsb of a 12-bit converter over the supply, against channel c
let half_lsb = v(vdda)[0] / 8192
let error = abs(v(outa) - v(outc))
let kick = abs(v(xa.vo) - v(xc.vo))
let t_acq = -1
let vo_kick = -1
let out_dip = -1
meas tran t_acq when error=half_lsb cross=last from=$&tsample
meas tran vo_kick max kick from=$&tsample to=20m
meas tran out_dip max error from=$&tsample to=20m
if t_acq < 0 | vo_kick < 0 | out_dip < 0
  echo "error: an acquisition measure failed"
  quit 1
end
let acquisition_us = 1e6*(t_acq - tsample)
let vo_kick_mv = 1000*vo_kick
let out_dip_mv = 1000*out_dip
let half_lsb_uv = 1e6*half_lsb
echo "half_lsb_uv = $&half_lsb_uv"
echo "acquisition_us = $&acquisition_us"
echo "vo_kick_mv = $&vo_kick_mv"
echo "out_dip_mv = $&out_dip_mv"

* linear range and clipping levels of out at 1.62 V: the ramps move the input at 0.5 V/s, and the
* range ends where out's slope falls 10 % below its slope near idle, first on one side, then the other
let slope = abs(deriv(v(outb)))
let slope_idle = -1
meas tran slope_idle find slope at=7m
if slope_idle <= 0
  echo "error: no slope of out near idle"
  quit 1
end
let ratio = slope / slope_idle
let t_first = -1
let t_second = -1
let out_high = -1
let out_low = -1
meas tran t_first when ratio=0.9 fall=1 from=7m to=25m
meas tran t_second when ratio=0.9 fall=1 from=47m to=65m
meas tran out_high max v(outb) from=5m to=90m
meas tran out_low min v(outb) from=5m to=90m
if t_first < 0 | t_second < 0 | out_high < 0 | out_low < 0
  echo "error: a swing measure failed"
  quit 1
end
let out_first = -1
let out_second = -1
meas tran out_first find v(outb) at=$&t_first
meas tran out_second find v(outb) at=$&t_second
if out_first < 0 | out_second < 0
  echo "error: a swing measure failed"
  quit 1
end
let linear_high = out_first
let linear_low = out_second
if out_second > out_first
  let linear_high = out_second
  let linear_low = out_first
end
let swing_up_162_mv = 1000*(linear_high - $out_idle_162)
let swing_down_162_mv = 1000*($out_idle_162 - linear_low)
echo "out_clip_high_162_v = $&out_high"
echo "out_clip_low_162_v = $&out_low"
echo "swing_up_162_mv = $&swing_up_162_mv"
echo "swing_down_162_mv = $&swing_down_162_mv"
.endc
.end
