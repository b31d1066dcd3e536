lesvia linearity: a 100 Hz differential sine whose amplitude steps every 40 ms, for the distortion at each amplitude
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

* electrodes: 0.5, 1, 1.5, 2, 2.5 and 3 mV peak differential through 10 kohm per side
* the amplitude steps at zero crossings of the sine, so the input has no jump
bsp sp vref v = 0.5*pwl(time, 0, 0.0005, 0.04, 0.0005, 0.04001, 0.001, 0.08, 0.001, 0.08001, 0.0015, 0.12, 0.0015, 0.12001, 0.002, 0.16, 0.002, 0.16001, 0.0025, 0.2, 0.0025, 0.20001, 0.003, 0.24, 0.003)*sin(2*pi*100*time)
bsn sn vref v = -v(sp, vref)
rsp sp in_p 10k
rsn sn in_n 10k

* test pins low and test_in at vref, each through its own source resistance
vts tsd 0 0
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
echo "gmin_s = $gmin_value"

* settled state
* with g at vdd the floating nodes have no usable dc solution, so every operating point is the
* end of a 40 ms transient from power-up that applies the settle pulse and releases it
optran 0 0 0 50u 40m 0

op
let vdd_value = v(vdd)
set vdd_level = "$&vdd_value"
if abs(v(xdut.vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end
if v(xdut.settle_buffered) > 0.1*v(vdd)
  echo "error: the settle pulse did not end before the operating point"
  quit 1
end

save v(in_p) v(in_n) v(out)
tran 20u 240m 0 20u
wrdata linearity.txt v(in_p,in_n) v(out)
.endc
.end
