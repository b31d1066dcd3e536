lesvia block ota: open-loop gain with the bias block, the output load and the follower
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
xbias ibias vbpc vbn vbnc vdd 0 lesvia_bias
xota inp inn vo ibias vbpc vbn vbnc tail vdd 0 lesvia_ota
* load in normal operation, settle low
xcload vo vref 0 vdd vdd 0 lesvia_cload
xsf vo out ibias vdd 0 lesvia_sf
cconv out 0 1p

* dc feedback through 1 Gohm and 1 F holds vo at vref and opens the loop above 1 nHz
vin inp vref dc 0 ac 1
rfb vo inn 1g
cfb inn vref 1

.control
set num_threads=1
option gmin=1e-21
option itl1=10000
op
if abs(v(vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end
ac dec 20 1 1e7
meas ac ota_gain_10hz_db find vdb(vo) at=10
meas ac ota_unity_hz when vdb(vo)=0
let phase = 180 + 180/pi*cph(vo)
meas ac ota_phase_margin_deg find phase at=ota_unity_hz
.endc
.end
