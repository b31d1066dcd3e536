.subckt lesvia_cload vo vss

* pfet gates in accumulation over their own n-well, which is tied to vss and kept apart from the vdd well.
* cap_var_lvt was not used because its knee lies at 0.33 to 0.45 V and it loses 45 % at vo = 0.4 V at ss.
* eight gates of 15 x 12 um for 11 pF at vo = 0.7 V
xc1 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc2 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc3 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc4 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc5 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc6 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc7 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
xc8 vss vo vss vss sky130_fd_pr__pfet_01v8 w=15 l=12 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends lesvia_cload
