* a small extracted core for the capacitor reader: two input units, one feedback unit split
* over a continuation line, one test unit and wiring capacitances
.subckt lesvia_other xn in_n
X0 xn in_n sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
.ends lesvia_other
.subckt lesvia_core in_p in_n vref ibias vo vfb xp xn tplate vbn settle settle_b vdd vss
X1 xn in_n sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 in_n xn sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X3 xn vfb sky130_fd_pr__cap_mim_m3_1
+ l=9.85 w=9.85
X4 xn tplate sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X6 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.3625 pd=3.08 as=0.3625 ps=3.08 w=1.25 l=11
Cw0 xn vss 3e-15
Cw1 vo xn 2f
Cw2 xn in_n 1.5e-15
Cw3 vo vss 4e-15
Cw4 g xn 0.5f
.ends lesvia_core
