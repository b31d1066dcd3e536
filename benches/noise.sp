lesvia noise: input-referred noise over 1 Hz to 1 kHz with the pseudo-resistors' own noise added, normal mode and test_short mode with the input pins open; the channel runs on whichever core netlist the configuration gives (the extracted core in signoff/lesvia.toml), the stack copies on the schematic stack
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
* the stack copies below use the schematic stack of lesvia_pseudores.sp, also when the core is extracted

vdd vdd 0 {vdd}
vref vref 0 0.7

* normal mode, inputs tied to vref through 100 ohm
ib ibias 0 250n
vsp sp vref dc 0 ac 0.5
vsn sn vref dc 0 ac 0.5 180
rsp sp in_p 100
rsn sn in_n 100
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
rtin vref test_in 10k
xdut vdd 0 in_p in_n vref ibias out test_short test_inject test_in settle lesvia_channel
cconv out 0 1p

* transimpedance probes on the floating nodes, reached as channel nets on the core's ports
ixp 0 xdut.xp dc 0 ac 0
ixn 0 xdut.xn dc 0 ac 0

* a copy of each stack for its admittance, its ends and gate at the levels of the operating point
vyp_near yp_near 0 dc 0.7 ac 0
vyp_far yp_far 0 dc 0.7
vyp_gate yp_gate 0 dc {vdd}
xcopy_p yp_near yp_far yp_gate lesvia_pseudores
vyn_near yn_near 0 dc 0.7 ac 0
vyn_far yn_far 0 dc 0.7
vyn_gate yn_gate 0 dc {vdd}
xcopy_n yn_near yn_far yn_gate lesvia_pseudores

* ties that hold the copies' wells and internal nodes at their far end for the first 30 ms of the
* settling transient, then let go; the gate's start-up charge would otherwise stay on those nodes
* below 70 C, away from equilibrium, where the real part of the admittance reads negative
* at 40 ms each tie conducts about 1e-23 S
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
* with g at vdd the floating nodes have no usable dc solution, so every operating point of the
* channel is the end of a 40 ms transient from power-up that applies the settle pulse and releases it
optran 0 0 0 50u 40m 0
set prefix = noise
set spectrum = noise_normal.txt
foreach mode 1 2
  if $mode = 2
    * tester mode: test_short high, input pins open
    alter vts dc=$vdd_level
    alter rsp resistance=1e15
    alter rsn resistance=1e15
    set prefix = noise_short
    set spectrum = noise_short.txt
  end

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
  if $mode = 2
    if v(xdut.short) < 0.9*v(vdd)
      echo "error: test_short did not reach the switches"
      quit 1
    end
  end

  * a probe on a node that the channel does not have would float at 0 V, so this check
  * also fails when xp or xn cannot be reached
  if abs(v(xdut.xp) - v(vref)) > 0.05
    echo "error: xp is not reached or not near vref"
    quit 1
  end
  if abs(v(xdut.xn) - v(vref)) > 0.05
    echo "error: xn is not reached or not near vref"
    quit 1
  end
  * each inner node of a copy must lie between the copy's two ends, within 1 mV; the ends differ
  * in the second mode, where they still sit at the levels that the first mode's operating point set
  let p_mid = (v(yp_near) + v(yp_far))/2
  let p_span = abs(v(yp_near) - v(yp_far))/2 + 1e-3
  let n_mid = (v(yn_near) + v(yn_far))/2
  let n_span = abs(v(yn_near) - v(yn_far))/2 + 1e-3
  foreach node m1 m2 m3 m4 k1 k2 k3
    if abs(v(xcopy_p.$node) - p_mid) > p_span | abs(v(xcopy_n.$node) - n_mid) > n_span
      let p_off = 1e3*(v(xcopy_p.$node) - p_mid)
      let n_off = 1e3*(v(xcopy_n.$node) - n_mid)
      echo "error: the stack copies are not in equilibrium at $node: $&p_off mV and $&n_off mV from the middle of their ends"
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

  if $mode = 1
    ac dec 20 0.1 1e5
    wrdata noise_gain.txt v(out)
  end
  noise v(out) vsp dec 20 1 1000
  setplot previous
  wrdata $spectrum onoise_spectrum

  * each stack: transimpedance from its node to out with every other ac source off, and the
  * admittance of its copy, which shares no node with the channel
  alter @vsp[acmag] = 0
  alter @vsn[acmag] = 0
  alter @ixp[acmag] = 1
  alter @vyp_near[acmag] = 1
  ac dec 20 1 1000
  let z = v(out)
  let y = -i(vyp_near)
  let temperature = 0*real(z) + $temp
  wrdata {$prefix}_stack_p.txt z y temperature
  alter @ixp[acmag] = 0
  alter @vyp_near[acmag] = 0
  alter @ixn[acmag] = 1
  alter @vyn_near[acmag] = 1
  ac dec 20 1 1000
  let z = v(out)
  let y = -i(vyn_near)
  let temperature = 0*real(z) + $temp
  wrdata {$prefix}_stack_n.txt z y temperature
  alter @ixn[acmag] = 0
  alter @vyn_near[acmag] = 0
  alter @vsp[acmag] = 0.5
  alter @vsn[acmag] = 0.5
end
.endc
.end
