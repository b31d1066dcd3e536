lesvia model bench: the ota alone with its bias, load and follower, for its gain, bandwidth, input capacitance and noise
.include @header@
.include @netlist@
.include @root@/spice/lesvia_bias.sp
.include @root@/spice/lesvia_ota.sp

vdd vdd 0 {vdd}
vref vref 0 0.7
ib ibias 0 250n
xbias ibias vbpc vbn vbnc vdd 0 lesvia_bias
xota inp inn vo ibias vbpc vbn vbnc tail vdd 0 lesvia_ota
* load in normal operation, settle low
xcload vo vref 0 vdd vdd 0 lesvia_cload
xsf vo out ibias vdd 0 lesvia_sf
cconv out 0 1p

* the feedback network and the core's wiring at vo, as the channel loads it
cnetwork vo 0 @vo_load@

* dc feedback through 1 Tohm and 1 F holds vo at vref and opens the loop above 1e-13 Hz
vin inp vref dc 0 ac 1
rfb vo inn 1t
cfb inn vref 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option gmin=1e-21
option itl1=10000

op
if abs(v(vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end
let offset = v(out) - v(vo)
set offset_value = "$&offset"

ac dec 20 0.1 1e7
let current = -i(vin)
let vout_offset = 0*real(v(vo)) + $offset_value
wrdata ota_ac.txt v(vo) v(out) current vout_offset
noise v(vo) vin dec 20 0.5 2e3
setplot previous
wrdata ota_noise.txt inoise_spectrum
echo "ota deck done"
.endc
.end
