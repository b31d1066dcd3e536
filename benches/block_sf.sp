lesvia_sf block bench: output pole with the converter load, output level at vref and output range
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

vdd vdd 0 {vdd}

* the bench sinks the bias reference current from vbp
ibias vbp 0 250n
xbias vbp vbpc vbn vbnc vdd 0 lesvia_bias

* follower fed from vref through 100 kohm, loaded by the converter input
vs s 0 dc 0.7 ac 1
rs s vo 100k
xsf vo out vbp vdd 0 lesvia_sf
cconv out 0 1p

.control
set num_threads=1

* a figure left at its starting value shows a failed measure
let out_level = -1
op
let out_level = v(out)
if out_level > 0.7
  echo "sf_out_v = $&out_level"
else
  echo "error: no operating point, out is not above vo"
  quit 1
end

* output pole, 3 dB below the low-frequency gain of out against vo
ac dec 50 1k 1g
let follow_db = db(v(out) / v(vo))
let pole = -1
let low_db = follow_db[0]
let corner_db = low_db - 3
meas ac pole when follow_db=$&corner_db
if pole > 0
  echo "sf_pole_hz = $&pole"
else
  echo "error: the output pole was not found"
  quit 1
end

* output range, the highest vo with a small-signal gain of at least 0.9
dc vs 0.2 2.0 1m
let gain = deriv(v(out))
let vo_max = -1
meas dc vo_max when gain=0.9 fall=last
if vo_max > 0.7
  echo "sf_vo_max_v = $&vo_max"
else
  echo "error: the gain stays under 0.9 at vref or never falls below it"
  quit 1
end
.endc

.end
