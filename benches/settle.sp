lesvia settle: recovery from electrode steps with a settle pulse, four channels side by side (no step, 300 mV differential, 0.5 V common up and down)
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

* settle pulse length, stated in the datasheet
.param tpulse=20m
.csparam tpulse={tpulse}

* timeline: settled state, first release at 1 ms, electrode steps at 5 ms, held for 1 s, then the
* settle pulse from 1.005 s with 10 us edges, then 1 s with settle low
.param tstep=5m
.param tpulse_start=1.005
.param trelease={tpulse_start + tpulse}

vdd vdd 0 {vdd}
vref vref 0 0.7
vlow low 0 0

* settle pin, shared source, one 10 kohm feed a channel
vse sed 0 pwl(0 {vdd} 1m {vdd} 1.01m 0 {tpulse_start} 0 {tpulse_start + 10u} {vdd} {trelease} {vdd} {trelease + 10u} 0)

* no step
iba iba 0 250n
rspa vref inpa 10k
rsna vref inna 10k
rtsa low tsa 10k
rtia low tia 10k
rtna vref tina 10k
rsea sed sea 10k
xa vdd 0 inpa inna vref iba outa tsa tia tina sea lesvia_channel
cconva outa 0 1p

* 300 mV differential step, split about vref
ibb ibb 0 250n
vspb spb 0 pwl(0 0.7 {tstep} 0.7 {tstep + 10u} 0.85)
vsnb snb 0 pwl(0 0.7 {tstep} 0.7 {tstep + 10u} 0.55)
rspb spb inpb 10k
rsnb snb innb 10k
rtsb low tsb 10k
rtib low tib 10k
rtnb vref tinb 10k
rseb sed seb 10k
xb vdd 0 inpb innb vref ibb outb tsb tib tinb seb lesvia_channel
cconvb outb 0 1p

* 0.5 V common step up
ibc ibc 0 250n
vspc spc 0 pwl(0 0.7 {tstep} 0.7 {tstep + 10u} 1.2)
rspc spc inpc 10k
rsnc spc innc 10k
rtsc low tsc 10k
rtic low tic 10k
rtnc vref tinc 10k
rsec sed sec 10k
xc vdd 0 inpc innc vref ibc outc tsc tic tinc sec lesvia_channel
cconvc outc 0 1p

* 0.5 V common step down
ibd ibd 0 250n
vspd spd 0 pwl(0 0.7 {tstep} 0.7 {tstep + 10u} 0.2)
rspd spd inpd 10k
rsnd spd innd 10k
rtsd low tsd 10k
rtid low tid 10k
rtnd vref tind 10k
rsed sed sed_d 10k
xd vdd 0 inpd innd vref ibd outd tsd tid tind sed_d lesvia_channel
cconvd outd 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* solver settings
* the kit's junction model gives no newton solution below 1e-14 S at 0 C, where the
* pseudo-resistor conductance falls to 1e-16 S; the floating nodes need many iterations
if $temp < 10
  set gmin_value = 1e-14
else
  set gmin_value = 1e-21
end
option gmin=$gmin_value
option itl1=10000
* gear integration: in settle mode the loop's fast modes sit far below the 200 us step, and the
* trapezoidal rule leaves them undamped (out alternated by 6 mV from step to step at sf, 0 C,
* passives low, doc/design_notes.md)
option method=gear
echo "gmin_s = $gmin_value"

* settled state
* With settle high the stacks conduct and the operating point is well posed, so Newton's method
* is tried before a 40 ms transient from power-up; the transient below starts in settle mode and
* its first release at 1 ms leaves the settled state.
optran 1 1 1 50u 40m 0

op
let offsets = vector(8)
let offsets[0] = v(xa.vo) - v(vref)
let offsets[1] = v(xb.vo) - v(vref)
let offsets[2] = v(xc.vo) - v(vref)
let offsets[3] = v(xd.vo) - v(vref)
let offsets[4] = v(xa.xp) - v(vref)
let offsets[5] = v(xb.xp) - v(vref)
let offsets[6] = v(xc.xp) - v(vref)
let offsets[7] = v(xd.xp) - v(vref)
let op_vo_offset_mv = 1000*vecmax(abs(offsets[0,3]))
let op_xp_offset_mv = 1000*vecmax(abs(offsets[4,7]))
if op_vo_offset_mv > 50
  echo "error: no operating point, vo is not at vref"
  quit 1
end
if v(xa.settle_buffered) < 0.9*v(vdd) | v(xd.settle_buffered) < 0.9*v(vdd)
  echo "error: settle is not high in the operating point"
  quit 1
end
echo "op_vo_offset_mv = $&op_vo_offset_mv"
echo "op_xp_offset_mv = $&op_xp_offset_mv"

let t_release = 1.005 + tpulse
let t_before = t_release - 0.1m
let t_after = t_release + 1m
let t_10ms = t_release + 10m
let t_1s = t_release + 1
let t_end = t_1s + 1m
let pulse_ms = 1000*tpulse
echo "pulse_ms = $&pulse_ms"

* times as variables, because vectors stay behind in the operating point's plot
set t_release = "$&t_release"
set t_before = "$&t_before"
set t_after = "$&t_after"
set t_10ms = "$&t_10ms"
set t_1s = "$&t_1s"
set t_end = "$&t_end"

save v(outa) v(outb) v(outc) v(outd) v(vref) v(sed) v(xa.xp) v(xb.xp) v(xc.xp) v(xd.xp) v(xa.xn) v(xb.xn) v(xc.xn) v(xd.xn) v(xb.vo)
* steps of up to 1 ms through the quiet seconds; against 200 us they moved every figure by under 0.04 mV
tran 20u $t_end 0 1m
wrdata settle.txt v(sed) v(vref) v(outa) v(outb) v(outc) v(outd) v(xb.xp) v(xb.xn) v(xa.xn)

* a failed measure keeps the value set here
foreach case a b c d
  let before_{$case} = 1e9
  let after_{$case} = 1e9
  let at10_{$case} = 1e9
  let at1s_{$case} = 1e9
  let xp_max_{$case} = 1e9
  let xp_min_{$case} = 1e9
  let xp_release_{$case} = 1e9
  let xn_release_{$case} = 1e9
  meas tran before_{$case} find v(out{$case}) at=$t_before
  meas tran after_{$case} find v(out{$case}) at=$t_after
  meas tran at10_{$case} find v(out{$case}) at=$t_10ms
  meas tran at1s_{$case} find v(out{$case}) at=$t_1s
  let xp_offset = v(x{$case}.xp) - v(vref)
  meas tran xp_max_{$case} max xp_offset from=$t_after to=$t_1s
  meas tran xp_min_{$case} min xp_offset from=$t_after to=$t_1s
  meas tran xp_release_{$case} find xp_offset at=$t_release
  let xn_offset = v(x{$case}.xn) - v(xa.xn)
  meas tran xn_release_{$case} find xn_offset at=$t_release
end

let figures = vector(32)
let figures[0] = before_a
let figures[1] = after_a
let figures[2] = at10_a
let figures[3] = at1s_a
let figures[4] = before_b
let figures[5] = after_b
let figures[6] = at10_b
let figures[7] = at1s_b
let figures[8] = before_c
let figures[9] = after_c
let figures[10] = at10_c
let figures[11] = at1s_c
let figures[12] = before_d
let figures[13] = after_d
let figures[14] = at10_d
let figures[15] = at1s_d
let figures[16] = xp_max_a
let figures[17] = xp_min_a
let figures[18] = xp_max_b
let figures[19] = xp_min_b
let figures[20] = xp_max_c
let figures[21] = xp_min_c
let figures[22] = xp_max_d
let figures[23] = xp_min_d
let figures[24] = xp_release_a
let figures[25] = xp_release_b
let figures[26] = xp_release_c
let figures[27] = xp_release_d
let figures[28] = xn_release_a
let figures[29] = xn_release_b
let figures[30] = xn_release_c
let figures[31] = xn_release_d
if vecmax(abs(figures)) > 1e8
  echo "error: a settle measure failed"
  quit 1
end

* recovery against the no-step channel, release step, and xp with settle low, in mV
let recovery_10ms_diff_mv = 1000*(at10_b - at10_a)
let recovery_10ms_up_mv = 1000*(at10_c - at10_a)
let recovery_10ms_down_mv = 1000*(at10_d - at10_a)
let recovery_1s_diff_mv = 1000*(at1s_b - at1s_a)
let recovery_1s_up_mv = 1000*(at1s_c - at1s_a)
let recovery_1s_down_mv = 1000*(at1s_d - at1s_a)
let release_step_none_mv = 1000*(after_a - before_a)
let release_step_diff_mv = 1000*(after_b - before_b)
let release_step_up_mv = 1000*(after_c - before_c)
let release_step_down_mv = 1000*(after_d - before_d)
let xp_offset_none_mv = 1000*vecmax(abs(figures[16,17]))
let xp_offset_diff_mv = 1000*vecmax(abs(figures[18,19]))
let xp_offset_up_mv = 1000*vecmax(abs(figures[20,21]))
let xp_offset_down_mv = 1000*vecmax(abs(figures[22,23]))
let xp_release_uv = 1e6*vecmax(abs(figures[24,27]))
let xn_release_uv = 1e6*vecmax(abs(figures[29,31]))

echo "recovery_10ms_diff_mv = $&recovery_10ms_diff_mv"
echo "recovery_10ms_up_mv = $&recovery_10ms_up_mv"
echo "recovery_10ms_down_mv = $&recovery_10ms_down_mv"
echo "recovery_1s_diff_mv = $&recovery_1s_diff_mv"
echo "recovery_1s_up_mv = $&recovery_1s_up_mv"
echo "recovery_1s_down_mv = $&recovery_1s_down_mv"
echo "release_step_none_mv = $&release_step_none_mv"
echo "release_step_diff_mv = $&release_step_diff_mv"
echo "release_step_up_mv = $&release_step_up_mv"
echo "release_step_down_mv = $&release_step_down_mv"
echo "xp_offset_none_mv = $&xp_offset_none_mv"
echo "xp_offset_diff_mv = $&xp_offset_diff_mv"
echo "xp_offset_up_mv = $&xp_offset_up_mv"
echo "xp_offset_down_mv = $&xp_offset_down_mv"
echo "xp_release_uv = $&xp_release_uv"
echo "xn_release_uv = $&xn_release_uv"

* worst case of each row, sign kept
let recovery_10ms_mv = recovery_10ms_diff_mv
if abs(recovery_10ms_up_mv) > abs(recovery_10ms_mv)
  let recovery_10ms_mv = recovery_10ms_up_mv
end
if abs(recovery_10ms_down_mv) > abs(recovery_10ms_mv)
  let recovery_10ms_mv = recovery_10ms_down_mv
end
let recovery_1s_mv = recovery_1s_diff_mv
if abs(recovery_1s_up_mv) > abs(recovery_1s_mv)
  let recovery_1s_mv = recovery_1s_up_mv
end
if abs(recovery_1s_down_mv) > abs(recovery_1s_mv)
  let recovery_1s_mv = recovery_1s_down_mv
end
let release_step_mv = release_step_none_mv
if abs(release_step_diff_mv) > abs(release_step_mv)
  let release_step_mv = release_step_diff_mv
end
if abs(release_step_up_mv) > abs(release_step_mv)
  let release_step_mv = release_step_up_mv
end
if abs(release_step_down_mv) > abs(release_step_mv)
  let release_step_mv = release_step_down_mv
end
let xp_offset_mv = 1000*vecmax(abs(figures[16,23]))
echo "recovery_10ms_mv = $&recovery_10ms_mv"
echo "recovery_1s_mv = $&recovery_1s_mv"
echo "release_step_mv = $&release_step_mv"
echo "xp_offset_mv = $&xp_offset_mv"
.endc
.end
