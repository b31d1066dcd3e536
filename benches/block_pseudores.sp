lesvia block pseudores: small-signal resistance of one pseudo-resistor at vref with its gates at vdd
vdd vdd 0 {vdd}
vref vref 0 0.7
vb b 0 dc 0.7 ac 1
xpr vref b vdd lesvia_pseudores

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

* at 1 uHz the well and junction capacitances carry no current
ac lin 1 1e-6 1e-6
let conductance = real(-i(vb))
if conductance <= 0
  echo "error: no conduction through the pseudo-resistor"
  quit 1
end
let resistance = 1/conductance
echo "pr_r_ohm = $&resistance"
.endc
.end
