.subckt lesvia_cload vo vref settle settle_b vdd vss

* pfet gates in accumulation over their own n-well, which is tied to vss and kept apart from the vdd well.
* cap_var_lvt was not used because its knee lies at 0.33 to 0.45 V and it loses 45 % at vo = 0.4 V at ss.
* eight gates of 15 x 12 um for 11 pF at vo = 0.7 V
xc1 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc2 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc3 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc4 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58

* the other four follow vo through a switch, and sit at vref while settle is high
* Halving C_L in settle mode doubles the loop's unity-gain frequency there, which the settle-mode phase
* margin needs at fs_hot (one mismatch sample gave 19.1 deg with all eight on vo). Holding them at vref
* rather than letting them float leaves no step on vo when they return at release.
xc5 vss vl vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc6 vss vl vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc7 vss vl vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc8 vss vl vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58

* transmission gates
* w=4 l=0.5 keep each under about 5 kohm over vo's swing, a zero above 5 MHz with 5.5 pF
xsw_n vo settle_b vl vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsw_p vo settle vl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsr_n vref settle vl vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsr_p vref settle_b vl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29

.ends lesvia_cload
