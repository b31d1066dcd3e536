* pmos source follower driving the converter input
.subckt lesvia_sf vo out vbp vdd vss

* current source
* two copies of the reference device give 0.5 uA and keep vdsat near 0.1 V at the top of the swing
xmsrc1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc2 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower in its own well
* lvt at 0.5 uA over 40 squares is deep weak inversion, so vsg stays small and vo keeps room to swing up
xmfol vss vo out out sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends lesvia_sf
