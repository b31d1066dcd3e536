lesvia testmode: test_in to out gain in inject mode against the normal gain scaled by Ct/Cin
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
vtin tin vref dc 0 ac 0
rtin tin test_in 10k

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

* normal mode, 1 V differential
ac lin 1 100 100
let normal = mag(v(out))
set normal_gain = "$&normal"

* inject mode through the decoder, 1 V on test_in
alter vti dc=$vdd_level
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vtin[acmag] = 1
ac lin 1 100 100
let inject = mag(v(out))
* the ac run takes its own operating point, so the decoder is checked by the gain: with inject low
* Ct sits on vref and test_in meets only an open switch
if inject < 0.5
  echo "error: test_inject did not reach the switches, the gain from test_in is $&inject"
  quit 1
end

* Ct/Cin is exactly 1/100 by construction: one unit against a hundred
let designed_db = 20*log10($normal_gain/100)
let error_db = 20*log10(inject) - designed_db
let normal_db = 20*log10($normal_gain)
let inject_db = 20*log10(inject)
echo "normal_gain_db = $&normal_db"
echo "inject_gain_db = $&inject_db"
echo "gain_error_db = $&error_db"
.endc
.end
