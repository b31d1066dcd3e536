lesvia longrun: three hours of the idle channel after a settle pulse, out, xp and xn against vref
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
vlow low 0 0

* settle pin high in the operating point, released after the 20 ms pulse with a 10 us edge
vse sed 0 pwl(0 {vdd} 20m {vdd} 20.01m 0)
rse sed settle 10k

* idle inputs and test pins through their source resistances
rsp vref in_p 10k
rsn vref in_n 10k
rts low test_short 10k
rti low test_inject 10k
rtin vref test_in 10k
xdut vdd 0 in_p in_n vref ibias out test_short test_inject test_in settle lesvia_channel
cconv out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* solver settings as in the settle bench
if $temp < 10
  set gmin_value = 1e-14
else
  set gmin_value = 1e-21
end
option gmin=$gmin_value
option itl1=10000
option method=gear
echo "gmin_s = $gmin_value"

* settled state with settle high, as the settle bench leaves it
optran 0 0 0 50u 40m 0
op
if v(xdut.settle_buffered) < 0.9*v(vdd)
  echo "error: settle is not high in the operating point"
  quit 1
end

save v(out) v(vref) v(xdut.xp) v(xdut.xn) v(xdut.vo)
tran 1m 10800 0 5
let out_mv = 1000*(v(out) - v(vref))
let xp_mv = 1000*(v(xdut.xp) - v(vref))
let xn_mv = 1000*(v(xdut.xn) - v(vref))
let vo_mv = 1000*(v(xdut.vo) - v(vref))
wrdata longrun.txt out_mv xp_mv xn_mv vo_mv

* out against its level 10 ms after release, and the floating nodes, at each decade
let base = -1e9
meas tran base find out_mv at=30m
if base < -1e8
  echo "error: the longrun measure failed"
  quit 1
end
foreach at 1 10 100 1000 10800
  let out_at = -1e9
  let xp_at = -1e9
  let xn_at = -1e9
  meas tran out_at find out_mv at=$at
  meas tran xp_at find xp_mv at=$at
  meas tran xn_at find xn_mv at=$at
  if out_at < -1e8 | xp_at < -1e8 | xn_at < -1e8
    echo "error: the longrun measure failed at $at s"
    quit 1
  end
  let drift = out_at - base
  echo "out_drift_{$at}s_mv = $&drift"
  echo "xp_{$at}s_mv = $&xp_at"
  echo "xn_{$at}s_mv = $&xn_at"
end
.endc
.end
