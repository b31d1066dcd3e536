* pmos source follower driving the converter input
.subckt lesvia_sf vo out vbp vdd vss

* current source
* two copies of the reference device give 0.5 uA; pfet_01v8 l=4 at 62.5 nA/um has vdsat 0.09 V
xmsrc1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc2 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower in its own well
* lvt l=1 at 25 nA/um: gm/id 17.9 and vsg 0.39 V, so vo keeps room to swing up and the pole with 1 pF lies above 1 MHz
xmfol vss vo out out sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends lesvia_sf
