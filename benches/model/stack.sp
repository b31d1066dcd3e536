lesvia model bench: one pseudo-resistor off and on, and the MIM units, for the model's corners and capacitors
.include @header@
.include @root@/spice/lesvia_bias.sp
.include @root@/spice/lesvia_pseudores.sp
.include @root@/spice/lesvia_settle.sp

vdd vdd 0 {vdd}
vref vref 0 0.7

* gates at vdd, ends at vref, as in normal mode
vb_off b_off 0 dc 0.7 ac 1
xpr_off vref b_off vdd lesvia_pseudores

* gates at the replica level that the settle driver gives with settle high
ib ibias 0 250n
xbias ibias vbpc vbn vbnc vdd 0 lesvia_bias
vse settle 0 {vdd}
vseb settle_b 0 0
xsettle vbn vref settle settle_b g_on vdd 0 lesvia_settle
vb_on b_on 0 dc 0.7 ac 1
xpr_on vref b_on g_on lesvia_pseudores

* one MIM of each size in the core's netlist
@units@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
if $temp < 10
  set gmin_value = 1e-14
else
  set gmin_value = 1e-21
end
option gmin=$gmin_value
option itl1=10000

op
if abs(v(b_off) - v(vref)) > 1e-6 | v(g_on) > v(vdd) - 0.2
  echo "error: the stacks are not biased as in the channel"
  quit 1
end

* at 1 uHz the wells and junctions carry no current
ac lin 4 1e-6 4e-6
let y_off = -i(vb_off)
let y_on = -i(vb_on)
wrdata stack_admittance.txt y_off y_on
ac lin 4 1e3 4e3
wrdata mim_units.txt @unit_vectors@
echo "stack deck done"
.endc
.end
