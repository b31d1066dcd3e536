lesvia_testsw and lesvia_testctl block bench: switch resistance, leakage, pull-downs and decoding

.option gmin=1e-21

vdd vdd 0 {vdd}
vref vref 0 0.7

* the bench sinks the bias reference current from vbp
ibias vbp 0 250n
xbias vbp vbpc vbn vbnc vdd 0 lesvia_bias

* one copy for each state of the test pins, named by test_short and test_inject
* a low pin is left open, so only its pull-down holds it

* 00: normal operation, Str closed
xctl00 ts00 ti00 se00 short00 shortb00 inj00 injb00 settle00 settleb00 vdd 0 lesvia_testctl
xsw00 inp00 inn00 vref tin00 tpl00 short00 shortb00 inj00 injb00 ts00 ti00 se00 vbn vdd 0 lesvia_testsw
vsp00 sp00 0 1.0
rsp00 sp00 inp00 10k
vsn00 sn00 0 0.4
rsn00 sn00 inn00 10k
vst00 st00 0 1.0
rst00 st00 tin00 10k
vsl00 sl00 0 0.701
rsl00 sl00 tpl00 10k

* 10: inputs shorted, Ssp and Ssn closed, and the settle pin held high
vts10 ts10 0 {vdd}
vse10 se10 0 {vdd}
xctl10 ts10 ti10 se10 short10 shortb10 inj10 injb10 settle10 settleb10 vdd 0 lesvia_testctl
xsw10 inp10 inn10 vref tin10 tpl10 short10 shortb10 inj10 injb10 ts10 ti10 se10 vbn vdd 0 lesvia_testsw
vsp10 sp10 0 0.701
rsp10 sp10 inp10 10k
vsn10 sn10 0 0.701
rsn10 sn10 inn10 10k
vst10 st10 0 0.7
rst10 st10 tin10 10k

* 01: inject, Sti closed, with the plate held at vref
vti01 ti01 0 {vdd}
xctl01 ts01 ti01 se01 short01 shortb01 inj01 injb01 settle01 settleb01 vdd 0 lesvia_testctl
xsw01 inp01 inn01 vref tin01 tpl01 short01 shortb01 inj01 injb01 ts01 ti01 se01 vbn vdd 0 lesvia_testsw
vsp01 sp01 0 0.7
rsp01 sp01 inp01 10k
vsn01 sn01 0 0.7
rsn01 sn01 inn01 10k
vst01 st01 0 0.701
rst01 st01 tin01 10k
vpl01 tpl01 vref 0

* 11: inject with test_in at 1.0 V, Str open
vts11 ts11 0 {vdd}
vti11 ti11 0 {vdd}
xctl11 ts11 ti11 se11 short11 shortb11 inj11 injb11 settle11 settleb11 vdd 0 lesvia_testctl
xsw11 inp11 inn11 vref tin11 tpl11 short11 shortb11 inj11 injb11 ts11 ti11 se11 vbn vdd 0 lesvia_testsw
vsp11 sp11 0 0.7
rsp11 sp11 inp11 10k
vsn11 sn11 0 0.7
rsn11 sn11 inn11 10k
vst11 st11 0 1.0
rst11 st11 tin11 10k

.control
set num_threads=1
op

* a figure left at its starting value shows a failed operating point
let vbn_v = -1
let ron_ssp_ohm = -1
let ron_ssn_ohm = -1
let ron_sti_ohm = -1
let ron_str_ohm = -1
let leak_ssp_pa = -1
let leak_ssn_pa = -1
let leak_sti_pa = -1
let leak_str_pa = -1
let ipd_short_na = -1
let ipd_inject_na = -1
let ipd_settle_na = -1

let vbn_v = v(vbn)

* on-resistance at vref, from the drop across the switch and the current in its 10 kohm feed
let ron_ssp_ohm = (v(inp10) - v(vref)) / ((v(sp10) - v(inp10)) / 10k)
let ron_ssn_ohm = (v(inn10) - v(vref)) / ((v(sn10) - v(inn10)) / 10k)
let ron_sti_ohm = (v(tin01) - v(tpl01)) / ((v(st01) - v(tin01)) / 10k)
let ron_str_ohm = (v(tpl00) - v(vref)) / ((v(sl00) - v(tpl00)) / 10k)

* off-leakage into the open switch's pin, 0.3 V from vref
let leak_ssp_pa = abs(i(vsp00)) * 1e12
let leak_ssn_pa = abs(i(vsn00)) * 1e12
let leak_sti_pa = abs(i(vst00)) * 1e12
let leak_str_pa = abs(i(vst11)) * 1e12

* pull-down current with the pin at vdd
let ipd_short_na = -i(vts10) * 1e9
let ipd_inject_na = -i(vti01) * 1e9
let ipd_settle_na = -i(vse10) * 1e9

if vbn_v > 0 & ron_ssp_ohm > 0 & ron_ssn_ohm > 0 & ron_sti_ohm > 0 & ron_str_ohm > 0 & leak_ssp_pa >= 0 & leak_ssn_pa >= 0 & leak_sti_pa >= 0 & leak_str_pa >= 0 & ipd_short_na > 0 & ipd_inject_na > 0 & ipd_settle_na > 0
  echo "vbn_v = $&vbn_v"
  echo "ron_ssp_ohm = $&ron_ssp_ohm"
  echo "ron_ssn_ohm = $&ron_ssn_ohm"
  echo "ron_sti_ohm = $&ron_sti_ohm"
  echo "ron_str_ohm = $&ron_str_ohm"
  echo "leak_ssp_pa = $&leak_ssp_pa"
  echo "leak_ssn_pa = $&leak_ssn_pa"
  echo "leak_sti_pa = $&leak_sti_pa"
  echo "leak_str_pa = $&leak_str_pa"
  echo "ipd_short_na = $&ipd_short_na"
  echo "ipd_inject_na = $&ipd_inject_na"
  echo "ipd_settle_na = $&ipd_settle_na"
else
  echo "error: operating point failed"
  quit 1
end

* decoder outputs in each state
foreach state 00 10 01 11
  let short_v = -1
  let short_b_v = -1
  let inject_v = -1
  let inject_b_v = -1
  let settle_v = -1
  let settle_b_v = -1
  let short_v = v(short$state)
  let short_b_v = v(shortb$state)
  let inject_v = v(inj$state)
  let inject_b_v = v(injb$state)
  let settle_v = v(settle$state)
  let settle_b_v = v(settleb$state)
  if short_v > -0.1 & short_b_v > -0.1 & inject_v > -0.1 & inject_b_v > -0.1 & settle_v > -0.1 & settle_b_v > -0.1
    echo "short_{$state}_v = $&short_v"
    echo "short_b_{$state}_v = $&short_b_v"
    echo "inject_{$state}_v = $&inject_v"
    echo "inject_b_{$state}_v = $&inject_b_v"
    echo "settle_{$state}_v = $&settle_v"
    echo "settle_b_{$state}_v = $&settle_b_v"
  else
    echo "error: decoder outputs missing for state $state"
    quit 1
  end
end
.endc

.end
