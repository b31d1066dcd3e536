lesvia block bias: branch currents and the headroom of every signal-path device at the operating point
.include $ROOT/spice/lesvia_core.sp
.include $ROOT/spice/lesvia_channel.sp

vdd vdd 0 {vdd}
vref vref 0 0.7
ib ibias 0 250n
rsp vref in_p 10k
rsn vref in_n 10k
vts tsd 0 0
rts tsd test_short 10k
vti tid 0 0
rti tid test_inject 10k
* settle pin: the source steps to vdd at power-up and the coupling capacitor makes a pulse of
* about 40 ms, which the operating point's transient applies before the analyses
vse sed 0 {vdd}
cse sed sep 60n
rsd sep 0 1meg
rse sep settle 10k
rtin vref test_in 10k
xdut vdd 0 in_p in_n vref ibias out test_short test_inject test_in settle lesvia_channel
cconv out 0 1p

.control
set num_threads=1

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
* with g at vdd the floating nodes have no usable dc solution, so every operating point is the
* end of an 80 ms transient from power-up that applies the settle pulse and releases it
optran 0 0 0 20u 80m 0

op
if abs(v(xdut.vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end
if v(xdut.settle_buffered) > 0.1*v(vdd)
  echo "error: the settle pulse did not end before the operating point"
  quit 1
end

* branch currents in uA
let supply = -1e6*i(vdd)
let tail = 16e6*@m.xdut.xcore.xota.xmt1.msky130_fd_pr__pfet_01v8[id]
let sink = 18e6*@m.xdut.xcore.xota.xmsa1_1.msky130_fd_pr__nfet_01v8[id]
let branch = 1e6*@m.xdut.xcore.xota.xmca.msky130_fd_pr__nfet_01v8[id]
let follower = 2e6*@m.xdut.xsf.xmsrc1.msky130_fd_pr__pfet_01v8[id]
echo "i_supply_ua = $&supply"
echo "i_tail_ua = $&tail"
echo "i_sink_ua = $&sink"
echo "i_branch_ua = $&branch"
echo "i_follower_ua = $&follower"

* headroom table, one line a device: name, |vds|, |vdsat|
let vds = abs(@m.xdut.xcore.xota.xmt1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
echo "tail $&vds $&vdsat" > headroom.txt
let vds = abs(@m.xdut.xcore.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pair_p $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xcore.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pair_n $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xcore.xota.xmsa1_1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmsa1_1.msky130_fd_pr__nfet_01v8[vdsat])
echo "sink_a $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xcore.xota.xmsb1_1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmsb1_1.msky130_fd_pr__nfet_01v8[vdsat])
echo "sink_b $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xcore.xota.xmca.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmca.msky130_fd_pr__nfet_01v8[vdsat])
echo "ncasc_a $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xcore.xota.xmcb.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmcb.msky130_fd_pr__nfet_01v8[vdsat])
echo "ncasc_b $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xcore.xota.xmpca.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmpca.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pcasc_a $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xcore.xota.xmpcb.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmpcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pcasc_b $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xcore.xota.xmla.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmla.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "load_a $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xcore.xota.xmlb.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcore.xota.xmlb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "load_b $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xsf.xmsrc1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xsf.xmsrc1.msky130_fd_pr__pfet_01v8[vdsat])
echo "sf_source $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xdut.xsf.xmfol.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xsf.xmfol.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "sf_follower $&vds $&vdsat" >> headroom.txt
.endc
.end
