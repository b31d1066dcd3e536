lesvia powerup: out after a 10 us supply ramp from zero and a settle pulse, every node starting at 0 V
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
* settle pulse of 20 ms after the supply ramp; high in the operating point that gives the final level
vse sed 0 dc {vdd} pwl(0 0 20u 0 30u {vdd} 20.03m {vdd} 20.04m 0)
rse sed settle 10k
rtin vref test_in 10k
xdut vdd 0 in_p in_n vref ibias out test_short test_inject test_in settle lesvia_channel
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

save v(out) v(xdut.vo) v(vref) v(xdut.xp) v(xdut.xn)
tran 1u 2 0 2m uic

* final level at the end of the run, after the settle pulse
let final_out_v = -1
let vo_end_v = -1
meas tran final_out_v find v(out) at=2
meas tran vo_end_v find v(xdut.vo) at=2
if final_out_v < 0 | abs(vo_end_v - 0.7) > 0.05
  echo "error: vo is not at vref at the end of the run"
  quit 1
end
let error = abs(v(out) - final_out_v)
meas tran settle_s when error=0.05 fall=last
.endc
.end
