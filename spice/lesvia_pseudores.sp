* stacked pmos pseudo-resistor, four back-to-back pairs with each pair's well on its middle node
.subckt lesvia_pseudores a b g

* lvt at l=0.5 and minimum width: with g at vdd the channels are off by 0.6 V or more and the
* junctions set R, five times less leaky than pfet_01v8; with g at the replica level the
* channels conduct and the stack settles its ends, internal nodes and wells
xm1a a g m1 m1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1b k1 g m1 m1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2a k1 g m2 m2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2b k2 g m2 m2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3a k2 g m3 m3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3b k3 g m3 m3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4a k3 g m4 m4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4b b g m4 m4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lesvia_pseudores
