* cascoded bias mirror; the bench sinks its reference current from vbp
.subckt lesvia_bias vbp vbpc vbn vbnc vdd vss

* pmos reference diode
* 250 nA at w=4 l=4 is weak to moderate inversion, so each tail copy keeps vdsat near 0.1 V
xmpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos reference stack for vbn
* the same four-device stack that each fold sink repeats nine times
xmpn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 vbn vbn n1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmn2 n1 vbn n2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmn3 n2 vbn n3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmn4 n3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08

* nmos cascode bias
* two reference copies in series give about 125 nA; the weak diode puts vbnc a sink vdsat plus margin above the cascode vgs
xmpnc1 vbnc vbp pnc vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpnc2 pnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc1 vbnc vbnc c1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnc2 c1 vbnc c2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnc3 c2 vbnc c3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnc4 c3 vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos cascode bias
* a sink stack of double length draws about 125 nA through a weak lvt diode, so vbpc sits below vdd
* by the cascode vsg plus the load vdsat
xmnpc1 vbpc vbn p1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmnpc2 p1 vbn p2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmnpc3 p2 vbn p3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmnpc4 p3 vbn p4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmnpc5 p4 vbn p5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmnpc6 p5 vbn p6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmnpc7 p6 vbn p7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmnpc8 p7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmppc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lesvia_bias
