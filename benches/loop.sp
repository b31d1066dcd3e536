lesvia loop: loop gain of the channel broken at vo with Tian's double injection
* the core and channel are written out here with the break between the ota output (vo)
* and everything it drives (vo_load)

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

* core
xbias ibias vbpc vbn vbnc vdd 0 lesvia_bias
xota xp xn vo ibias vbpc vbn vbnc vdd 0 lesvia_ota
xprp xp vref lesvia_pseudores
xprn xn vo_load lesvia_pseudores
xcaps in_p in_n xp xn vref vo_load tplate lesvia_caps
cwxp xp 0 20f
cwxn xn 0 20f
cwvo vo_load 0 30f

* rest of the channel
xcload vo_load 0 lesvia_cload
xsf vo_load out ibias vdd 0 lesvia_sf
xtestsw in_p in_n vref test_in tplate short short_b inject inject_b test_short test_inject vbn vdd 0 lesvia_testsw
xtestctl test_short test_inject short short_b inject inject_b vdd 0 lesvia_testctl
cwout out 0 30f
cconv out 0 1p

* probe
vinj vo vo_load dc 0 ac 1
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

op
if abs(v(vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end

save v(vo) i(vinj)
ac dec 20 0.1 1e7
wrdata loop_voltage.txt v(vo) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 1e7
wrdata loop_current.txt v(vo) i(vinj)
.endc
.end
