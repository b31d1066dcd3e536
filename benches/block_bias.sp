lesvia block bias, on the schematic: branch currents and the headroom of every signal-path device, with the ota and the bias from their own files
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

* the ota follows vref, which puts xp, xn and vo where the settled channel holds them

vdd vdd 0 {vdd}
vref vref 0 0.7
ib ibias 0 250n
xbias ibias vbpc vbn vbnc vdd 0 lesvia_bias
xota vref vo vo ibias vbpc vbn vbnc tail vdd 0 lesvia_ota
* load in normal operation, settle low
xcload vo vref 0 vdd vdd 0 lesvia_cload
* the follower's three devices as spice/lesvia_sf.sp has them, not the block, because the configuration
* puts the drawn follower's extraction in place of the block and its devices lose their names there
xmsrc1 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc2 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfol 0 vo out out sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
cconv out 0 1p

.control
set num_threads=1

option gmin=1e-21
option itl1=10000

op
if abs(v(vo) - v(vref)) > 0.05
  echo "error: no operating point, vo is not at vref"
  quit 1
end

* branch currents in uA
let supply = -1e6*i(vdd)
let tail = 16e6*@m.xota.xmt1.msky130_fd_pr__pfet_01v8[id]
let sink = 9e6*@m.xota.xmsa1_1.msky130_fd_pr__nfet_01v8[id]
let branch = 1e6*@m.xota.xmca.msky130_fd_pr__nfet_01v8[id]
let follower = 2e6*@m.xmsrc1.msky130_fd_pr__pfet_01v8[id]
echo "i_supply_ua = $&supply"
echo "i_tail_ua = $&tail"
echo "i_sink_ua = $&sink"
echo "i_branch_ua = $&branch"
echo "i_follower_ua = $&follower"

* headroom table, one line a device: name, |vds|, |vdsat|
let vds = abs(@m.xota.xmt1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xota.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
echo "tail $&vds $&vdsat" > headroom.txt
let vds = abs(@m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pair_p $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pair_n $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xota.xmsa1_1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xota.xmsa1_1.msky130_fd_pr__nfet_01v8[vdsat])
echo "sink_a $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xota.xmsb1_1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xota.xmsb1_1.msky130_fd_pr__nfet_01v8[vdsat])
echo "sink_b $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xota.xmca.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xota.xmca.msky130_fd_pr__nfet_01v8[vdsat])
echo "ncasc_a $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xota.xmcb.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xota.xmcb.msky130_fd_pr__nfet_01v8[vdsat])
echo "ncasc_b $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xota.xmpca.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xota.xmpca.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pcasc_a $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xota.xmpcb.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xota.xmpcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pcasc_b $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xota.xmla.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xota.xmla.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "load_a $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xota.xmlb.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xota.xmlb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "load_b $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xmsrc1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xmsrc1.msky130_fd_pr__pfet_01v8[vdsat])
echo "sf_source $&vds $&vdsat" >> headroom.txt
let vds = abs(@m.xmfol.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xmfol.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "sf_follower $&vds $&vdsat" >> headroom.txt
.endc
.end
