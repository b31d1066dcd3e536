lesvia input step: inputs settled at 0.2 V, then test_short rises and pulls both pins toward vref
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
* about 20 ms, which the operating point's transient applies before the analyses
vse sed 0 {vdd}
cse sed sep 30n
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
* end of a 40 ms transient from power-up that applies the settle pulse and releases it
optran 0 0 0 50u 40m 0

op
if abs(v(xdut.vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end
if v(xdut.settle_buffered) > 0.1*v(vdd)
  echo "error: the settle pulse did not end before the operating point"
  quit 1
end

* only nets labelled in the drawn core; the supply current stands for the ota's tail
let supply_before = -1e6*i(vdd)
echo "supply_before_ua = $&supply_before"

save v(xdut.xp) v(xdut.xn) v(xdut.vo) v(vref) v(in_p) i(vdd)
tran 10u 100m 0 100u
let supply_ua = -1e6*i(vdd)
meas tran xp_after_v find v(xdut.xp) at=5m
meas tran supply_after_ua find supply_ua at=5m
meas tran vo_after_v find v(xdut.vo) at=5m
meas tran vo_end_v find v(xdut.vo) at=100m
meas tran xp_end_v find v(xdut.xp) at=100m
.endc
.end
