lesvia_cload block bench: load capacitance against output level, and with settle high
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

* one load for each output level in normal operation (settle low), driven through 10 kohm
vs04 s04 0 dc 0.4 ac 1
rs04 s04 vo04 10k
xload04 vo04 vref 0 vdd vdd 0 lesvia_cload

vs07 s07 0 dc 0.7 ac 1
rs07 s07 vo07 10k
xload07 vo07 vref 0 vdd vdd 0 lesvia_cload

vs11 s11 0 dc 1.1 ac 1
rs11 s11 vo11 10k
xload11 vo11 vref 0 vdd vdd 0 lesvia_cload

* and at vref with settle high, where half the load is held at vref
vsst sst 0 dc 0.7 ac 1
rsst sst vost 10k
xloadst vost vref vdd 0 vdd 0 lesvia_cload

.control
set num_threads=1
ac lin 3 5k 15k

* capacitance from the admittance at vo, in pF
let cap04 = imag((v(s04) - v(vo04)) / 10k / v(vo04)) / (2 * pi * frequency) * 1e12
let cap07 = imag((v(s07) - v(vo07)) / 10k / v(vo07)) / (2 * pi * frequency) * 1e12
let cap11 = imag((v(s11) - v(vo11)) / 10k / v(vo11)) / (2 * pi * frequency) * 1e12
let capst = imag((v(sst) - v(vost)) / 10k / v(vost)) / (2 * pi * frequency) * 1e12

let c_low = -1
let c_mid = -1
let c_high = -1
let c_settle = -1
meas ac c_low find cap04 at=10k
meas ac c_mid find cap07 at=10k
meas ac c_high find cap11 at=10k
meas ac c_settle find capst at=10k

* a failed measure keeps the -1 set above
if c_low > 0 & c_mid > 0 & c_high > 0 & c_settle > 0
  echo "c_0v4_pf = $&c_low"
  echo "c_0v7_pf = $&c_mid"
  echo "c_1v1_pf = $&c_high"
  echo "c_settle_pf = $&c_settle"
else
  echo "error: a capacitance measure failed"
  quit 1
end
.endc

.end
