* stacked pmos pseudo-resistor, four back-to-back pairs with each pair's well on its middle node
.subckt lesvia_pseudores a b

* pfet_01v8 rather than lvt for its 37 mV threshold spread over the corners
* l=2 conducts 7e-14 A/um at vgs = 0 and 70 C (sweep table), near 1e12 ohm at w=0.42, and the p+ to well
* junction of minimum area sets about the same, so a pair measures 1.2e12 ohm at 70 C
* four pairs keep R above 2.5e12 ohm at fs_hot, so f_low stays under 0.5 Hz with Cf
xm1a a m1 m1 m1 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1b k1 m1 m1 m1 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2a k1 m2 m2 m2 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2b k2 m2 m2 m2 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3a k2 m3 m3 m3 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3b k3 m3 m3 m3 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4a k3 m4 m4 m4 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4b b m4 m4 m4 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lesvia_pseudores
