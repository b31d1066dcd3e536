lesvia powerup: out after a 10 us supply ramp from zero, every node starting at 0 V
.include $ROOT/spice/lesvia_core.sp
.include $ROOT/spice/lesvia_channel.sp

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref vref 0 dc 0.7 pwl(0 0 10u 0.7)
ib ibias 0 dc 250n pwl(0 0 10u 250n)
rsp vref in_p 10k
rsn vref in_n 10k
vts tsd 0 0
rts tsd test_short 10k
vti tid 0 0
rti tid test_inject 10k
rtin vref test_in 10k
xdut vdd 0 in_p in_n vref ibias out test_short test_inject test_in lesvia_channel
cconv out 0 1p

.control
set num_threads=1
if $temp < 10
  set gmin_value = 1e-14
else
  set gmin_value = 1e-21
end
option gmin=$gmin_value
option itl1=10000
echo "gmin_s = $gmin_value"

* final level from the operating point with the sources at their dc values
op
let final = v(out)
set final_level = "$&final"
if abs(v(xdut.vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end

save v(out) v(xdut.xcore.xp) v(xdut.xcore.xn)
tran 1u 2 0 2m uic
let error = abs(v(out) - $final_level)
meas tran settle_s when error=0.05 fall=last
meas tran out_end_v find v(out) at=2
echo "final_out_v = $final_level"
.endc
.end
