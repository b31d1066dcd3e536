lesvia input step: inputs settled at 0.2 V, then test_short rises and pulls both pins toward vref
.include $ROOT/spice/lesvia_core.sp
.include $ROOT/spice/lesvia_channel.sp

vdd vdd 0 {vdd}
vref vref 0 0.7
ib ibias 0 250n

* electrodes resting at 0.2 V through 10 kohm per side
vsp sp 0 0.2
vsn sn 0 0.2
rsp sp in_p 10k
rsn sn in_n 10k

vts tsd 0 pwl(0 0 1m 0 1.001m {vdd})
rts tsd test_short 10k
vti tid 0 0
rti tid test_inject 10k
* settle pin: the source steps to vdd at power-up and the coupling capacitor makes a pulse of
* about 40 ms, which the operating point's transient applies before the analyses
vse sed 0 {vdd}
cse sed sep 60n
rsd sep 0 1meg
rse sep settle 10k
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

* settled state
* with g at vdd the floating nodes have no usable dc solution, so every operating point is the
* end of an 80 ms transient from power-up that applies the settle pulse and releases it
optran 0 0 0 20u 80m 0

op
if abs(v(xdut.vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end
if v(xdut.settle_buffered) > 0.1*v(vdd)
  echo "error: the settle pulse did not end before the operating point"
  quit 1
end
let tail_before = 16e6*@m.xdut.xcore.xota.xmt1.msky130_fd_pr__pfet_01v8[id]
echo "tail_before_ua = $&tail_before"

save v(xdut.xp) v(xdut.xn) v(xdut.vo) v(vref) v(in_p) v(xdut.xcore.xota.tail)
tran 10u 100m 0 100u
meas tran xp_after_v find v(xdut.xp) at=5m
meas tran tail_node_after_v find v(xdut.xcore.xota.tail) at=5m
meas tran vo_after_v find v(xdut.vo) at=5m
meas tran vo_end_v find v(xdut.vo) at=100m
meas tran xp_end_v find v(xdut.xp) at=100m
.endc
.end
