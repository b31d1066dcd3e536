lesvia loop: loop gain of the channel broken between the core's vo and vfb with Tian's double injection, in normal and settle mode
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

rsp vref in_p 10k
rsn vref in_n 10k
vts tsd 0 0
rts tsd test_short 10k
vti tid 0 0
rti tid test_inject 10k
rtin vref test_in 10k

* settle pin: the coupling capacitor turns the step at power-up into a pulse of about 20 ms, which
* the operating point's transient applies; vsl at vdd holds the pin high for the settle-mode run
vse sed 0 {vdd}
cse sed sep 30n
rsd sep slo 1meg
vsl slo 0 0
rse sep settle 10k

* the core as one block; the probe sits between the ota output (vo) and everything it drives (vfb)
xcore in_p in_n vref ibias vo vfb xp xn cs tplate vbn settle_buffered settle_b vdd 0 lesvia_core

* rest of the channel, on the vfb side of the probe
xcload vfb vref settle_buffered settle_b vdd 0 lesvia_cload
xsf vfb out ibias vdd 0 lesvia_sf
xtestsw in_p in_n vref test_in tplate short short_b inject inject_b test_short test_inject settle vbn vdd 0 lesvia_testsw
xtestctl test_short test_inject settle short short_b inject inject_b settle_buffered settle_b vdd 0 lesvia_testctl
cconv out 0 1p

* probe
vinj vo vfb dc 0 ac 1
iinj 0 vo dc 0 ac 0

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

* normal mode
op
let vdd_value = v(vdd)
set vdd_level = "$&vdd_value"
if abs(v(vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end
if v(settle_buffered) > 0.1*v(vdd)
  echo "error: the settle pulse did not end before the operating point"
  quit 1
end

save v(vo) i(vinj) v(vref) v(vdd) v(settle_buffered)
ac dec 20 0.1 1e7
wrdata loop_voltage.txt v(vo) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 1e7
wrdata loop_current.txt v(vo) i(vinj)

* settle mode, pin held high
* the stacks conduct, so the operating point is well posed and Newton's method is tried first
alter vsl dc=$vdd_level
optran 1 1 1 50u 40m 0
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
op
if abs(v(vo) - v(vref)) > 0.05
  echo "error: no operating point in settle mode, vo is not at vref"
  quit 1
end
if v(settle_buffered) < 0.9*v(vdd)
  echo "error: settle is not high in the settle-mode run"
  quit 1
end
ac dec 20 0.1 1e7
wrdata loop_settle_voltage.txt v(vo) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 1e7
wrdata loop_settle_current.txt v(vo) i(vinj)
.endc
.end
