lesvia cmrr: differential against common-mode gain at 50 Hz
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

* electrodes through 10 kohm per side; the second run turns vsn in phase
vsp sp vref dc 0 ac 0.5
vsn sn vref dc 0 ac 0.5 180
rsp sp in_p 10k
rsn sn in_n 10k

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
* end of a 40 ms transient from power-up that applies the settle pulse and releases it; each ac
* run takes its own, so the bench runs no separate op and checks the point by the gain instead
optran 0 0 0 50u 40m 0

* differential, 1 V between the pins
ac lin 1 50 50
let differential = mag(v(out))
set differential_gain = "$&differential"
* with vo away from vref, or settle still high (a lower corner in kilohertz), the gain at 50 Hz
* falls far from the midband gain of 100
if differential < 80 | differential > 120
  echo "error: the differential gain at 50 Hz is $&differential, not near 100: no working operating point"
  quit 1
end

* common mode, 0.5 V on both pins; the 1 V differential run above is scaled to match
alter @vsn[acphase] = 0
ac lin 1 50 50
let common = mag(v(out))/0.5
if common <= 0
  echo "error: no common-mode output"
  quit 1
end
let cmrr = 20*log10($differential_gain/common)
echo "cmrr_db = $&cmrr"
.endc
.end
