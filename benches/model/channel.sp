lesvia model bench: transistor channel in normal mode, .ac for gain and corners, .noise with the pseudo-resistors' own noise
.include @header@
.include @netlist@
.include @root@/spice/lesvia_channel.sp
.include @root@/spice/lesvia_pseudores.sp

vdd vdd 0 {vdd}
vref vref 0 0.7

* inputs tied to vref through 100 ohm, test pins low
ib ibias 0 250n
vsp sp vref dc 0 ac 0.5
vsn sn vref dc 0 ac 0.5 180
rsp sp in_p 100
rsn sn in_n 100
vts tsd 0 0
rts tsd test_short 10k
vti tid 0 0
rti tid test_inject 10k
* settle pulse of about 20 ms from power-up, which the operating point's transient applies
vse sed 0 {vdd}
cse sed sep 30n
rsd sep 0 1meg
rse sep settle 10k
rtin vref test_in 10k
xdut vdd 0 in_p in_n vref ibias out test_short test_inject test_in settle lesvia_channel
cconv out 0 1p

* transimpedance probes on the floating nodes
ixp 0 xdut.xp dc 0 ac 0
ixn 0 xdut.xn dc 0 ac 0

* stack copies for their admittance, set to the operating point's levels below
vyp_near yp_near 0 dc 0.7 ac 0
vyp_far yp_far 0 dc 0.7
vyp_gate yp_gate 0 dc {vdd}
xcopy_p yp_near yp_far yp_gate lesvia_pseudores
vyn_near yn_near 0 dc 0.7 ac 0
vyn_far yn_far 0 dc 0.7
vyn_gate yn_gate 0 dc {vdd}
xcopy_n yn_near yn_far yn_gate lesvia_pseudores

* the copies' inner nodes are tied to their far end for the first 30 ms of the transient, so that the
* gates' start-up charge leaves them; below 70 C it would stay and turn Re(Y) negative
vhold hold_source 0 dc 1
chold hold_source hold 0.5u
rhold hold 0 20k
.subckt stack_tie node end hold
btie node end i = 1e-9*(v(node)-v(end))*0.5*(1+tanh((v(hold)-0.05)/0.002))
.ends stack_tie
xtie_p1 xcopy_p.m1 yp_far hold stack_tie
xtie_p2 xcopy_p.m2 yp_far hold stack_tie
xtie_p3 xcopy_p.m3 yp_far hold stack_tie
xtie_p4 xcopy_p.m4 yp_far hold stack_tie
xtie_p5 xcopy_p.k1 yp_far hold stack_tie
xtie_p6 xcopy_p.k2 yp_far hold stack_tie
xtie_p7 xcopy_p.k3 yp_far hold stack_tie
xtie_n1 xcopy_n.m1 yn_far hold stack_tie
xtie_n2 xcopy_n.m2 yn_far hold stack_tie
xtie_n3 xcopy_n.m3 yn_far hold stack_tie
xtie_n4 xcopy_n.m4 yn_far hold stack_tie
xtie_n5 xcopy_n.k1 yn_far hold stack_tie
xtie_n6 xcopy_n.k2 yn_far hold stack_tie
xtie_n7 xcopy_n.k3 yn_far hold stack_tie

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* solver settings
* no newton solution below 1e-14 S at 0 C with the kit's junction model
if $temp < 10
  set gmin_value = 1e-14
else
  set gmin_value = 1e-21
end
option gmin=$gmin_value
option itl1=10000

* settled state after the settle pulse
optran 0 0 0 50u 40m 0
op
if abs(v(xdut.vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end
if v(xdut.settle_buffered) > 0.1*v(vdd)
  echo "error: the settle pulse did not end before the operating point"
  quit 1
end
if abs(v(xdut.xp) - v(vref)) > 0.05 | abs(v(xdut.xn) - v(vref)) > 0.05
  echo "error: xp or xn is not reached or not near vref"
  quit 1
end
foreach node m1 m2 m3 m4 k1 k2 k3
  if abs(v(xcopy_p.$node) - v(yp_far)) > 1e-3 | abs(v(xcopy_n.$node) - v(yn_far)) > 1e-3
    echo "error: the stack copies are not in equilibrium at $node"
    quit 1
  end
end
let level = v(xdut.xp)
alter vyp_near dc = $&level
let level = v(vref)
alter vyp_far dc = $&level
let level = v(xdut.xn)
alter vyn_near dc = $&level
let level = v(xdut.vo)
alter vyn_far dc = $&level
let level = v(xdut.xcore.g)
alter vyp_gate dc = $&level
alter vyn_gate dc = $&level

ac dec 20 1e-12 1e6
wrdata channel_ac.txt v(out)
noise v(out) vsp dec 20 1 1000
setplot previous
wrdata channel_noise.txt onoise_spectrum

* each stack: transimpedance from its node to out, and the admittance of its copy
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @ixp[acmag] = 1
alter @vyp_near[acmag] = 1
ac dec 20 1 1000
let z = v(out)
let y = -i(vyp_near)
let temperature = 0*real(z) + $temp
wrdata channel_stack_p.txt z y temperature
alter @ixp[acmag] = 0
alter @vyp_near[acmag] = 0
alter @ixn[acmag] = 1
alter @vyn_near[acmag] = 1
ac dec 20 1 1000
let z = v(out)
let y = -i(vyn_near)
let temperature = 0*real(z) + $temp
wrdata channel_stack_n.txt z y temperature
echo "channel deck done"
.endc
.end
