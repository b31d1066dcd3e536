* pull-down section, ten devices in series
.subckt lesvia_testsw_stack top bottom vbn vss
* w=0.5 because a w=0.42 l=20 device has no operating point in the kit's ss and sf models at 0 C
xm1 top vbn n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2 n1 vbn n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3 n2 vbn n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4 n3 vbn n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm5 n4 vbn n5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm6 n5 vbn n6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm7 n6 vbn n7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm8 n7 vbn n8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm9 n8 vbn n9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm10 n9 vbn bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lesvia_testsw_stack

.subckt lesvia_testsw in_p in_n vref test_in tplate short short_b inject inject_b test_short test_inject settle vbn vdd vss

* input shorts Ssp and Ssn
* w=8 keeps them under 2 kohm at vref at every corner. They close only onto vref, so their
* weakness above 0.85 V at 1.62 V (80 kohm at 0.9 V, ss cold) does not matter.
xssp_n in_p short vref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xssp_p in_p short_b vref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xssn_n in_n short vref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xssn_p in_n short_b vref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* test plate switches Sti and Str
* near-minimum, because the plate carries only the 200 fF of Ct. The tester's step near 0.9 V
* sees about 1 Mohm at 1.62 V when cold, which still settles Ct within a microsecond.
xsti_n test_in inject tplate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsti_p test_in inject_b tplate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstr_n vref inject_b tplate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstr_p vref inject tplate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pin pull-downs
* 20 in series at 0.5/20 have 1/23 of the w/l of the vbn reference in lesvia_bias (4 x 1.25/11),
* for about 10 nA with the pin high
xpds1 test_short pds1 vbn vss lesvia_testsw_stack
xpds2 pds1 vss vbn vss lesvia_testsw_stack
xpdi1 test_inject pdi1 vbn vss lesvia_testsw_stack
xpdi2 pdi1 vss vbn vss lesvia_testsw_stack
xpse1 settle pse1 vbn vss lesvia_testsw_stack
xpse2 pse1 vss vbn vss lesvia_testsw_stack

.ends lesvia_testsw
