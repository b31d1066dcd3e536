* one comparator: y rises when a exceeds b by one threshold difference plus about 38 mV
.subckt lesvia_window_cmp a b y yb nb pb vdd vss

* input pair
* A regular unit on a against three lvt units on b, whose threshold difference holds within a few mV
* at every corner. The three units add about 38 mV. w=1 l=2 rather than w=0.5 l=1 keeps the inner edges
* inside 120 to 180 mV over ten mismatch samples at tt.
xpa da a t vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 db b t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 db b t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb3 db b t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail t nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hysteresis
* A small lvt unit joins b while y is low, so y falls again a few mV below where it rose. It is kept
* small because its source node floats while the switch is open and kicks the tail when it closes. At
* four times this area flag_cut glitched at fast_hot.
xph db b th vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh th yb t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* loads and mirrors
* lvt for headroom with inputs up to 1.3 V at 1.62 V. l=20 keeps vsg near 0.2 V at fs_hot, where a
* less dense lvt device conducts about as much at zero vsg as it should carry.
xla da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup x db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm nd da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn x nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* starved inverters, one unit each way, so that x and y may pass mid-rail slowly
xyp yp pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xys y x yp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xyn y x yn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xyl yn nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp ybp pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbs yb y ybp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn yb y ybn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbl ybn nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads until the block is drawn
cwda da vss 2f
cwdb db vss 2f
cwnd nd vss 2f
cwx x vss 2f
cwy y vss 2f
cwyb yb vss 2f
.ends lesvia_window_cmp

* current-limited nor, 0.1 to 0.2 uA each way from the bias references
.subckt lesvia_window_nor a b out ibias vbn vdd vss
xlp lp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpa pm a lp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb out b pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna out a ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb out b ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xln ln vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lesvia_window_nor

* current-limited inverter
.subckt lesvia_window_inv a out ibias vbn vdd vss
xlp lp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp out a lp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn out a ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xln ln vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lesvia_window_inv

* outer and inner windows on vo about vref, and the cut-off detector on cs
.subckt lesvia_window vo cs vref ibias vbn flag_out flag_in flag_cut vdd vss

* local bias as in lesvia_clamp, about 6 nA into four nmos units, so each unit copy carries about 1.5 nA
xpbias1 pbias1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias2 pbias2 ibias pbias1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias3 pbias3 ibias pbias2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias4 nb ibias pbias3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbias1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbias2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbias3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbias4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnpb pb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* upper reference, two stages up from vref
* An lvt follower and a regular diode on one source node shift by the threshold difference.
* The diode's second unit takes about 24 mV off each stage, so the outer high edge lands near 360 mV.
xfu1 vdd vref su1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdu1a u1 u1 su1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdu1b u1 u1 su1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpu1 u1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu1a su1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu1b su1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfu2 vdd u1 su2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdu2a u2 u2 su2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdu2b u2 u2 su2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpu2 u2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu2a su2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu2b su2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* matched lvt pmos followers of vo and vref, in their own wells
* The lower comparisons need inputs well above vss, and the followers' corner spread cancels. Their
* density keeps vsg near 0.13 V at fs_hot, and w=0.84 l=16 keeps their mismatch off the inner low edge.
xfpv vss vo pv pv sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.244 as=0.244 pd=2.26 ps=2.26
xppv pv pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfpr vss vref pr pr sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.244 as=0.244 pd=2.26 ps=2.26
xppr pr pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lower references, one stage up from pv and one down from pr
* the down stage's second follower unit takes about 24 mV off it
xfq1 vdd pv sq1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdq1 q1 q1 sq1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpq1 q1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnq1a sq1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnq1b sq1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfr1a vdd pr sr1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfr1b vdd pr sr1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdr1 r1 r1 sr1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1 r1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr1a sr1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr1b sr1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lvt followers of cs and vdd, which bring the cut-off comparison into the pair's range
* the vdd follower's second unit takes about 24 mV off the pair's offset
xfcs vdd cs csd vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xncs csd nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvda vdd vdd vddd vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvdb vdd vdd vddd vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnvd vddd nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* comparators
* outer high, vo above u2 by a pair's offset, about 360 mV above vref
xoh vo u2 yoh yohb nb pb vdd vss lesvia_window_cmp
* inner high, vo above vref by a pair's offset, about 150 mV
xih vo vref yih yihb nb pb vdd vss lesvia_window_cmp
* outer low, r1 above q1 by a pair's offset, vo about 370 mV below vref
xol r1 q1 yol yolb nb pb vdd vss lesvia_window_cmp
* inner low, pr above pv by a pair's offset, vo about 150 mV below vref
xil pr pv yil yilb nb pb vdd vss lesvia_window_cmp
* cut-off, ycut stays high while vdd is more than about 150 mV above cs
xcut vddd csd ycut ycutb nb pb vdd vss lesvia_window_cmp

* flags
xnorout yoh yol nout ibias vbn vdd vss lesvia_window_nor
xinvout nout flag_out ibias vbn vdd vss lesvia_window_inv
xnorin yih yil nin ibias vbn vdd vss lesvia_window_nor
xinvin nin flag_in ibias vbn vdd vss lesvia_window_inv
xinvcut ycut flag_cut ibias vbn vdd vss lesvia_window_inv

* estimated wire loads until the block is drawn
cwu1 u1 vss 2f
cwu2 u2 vss 2f
cwpv pv vss 2f
cwpr pr vss 2f
cwq1 q1 vss 2f
cwr1 r1 vss 2f
cwcsd csd vss 2f
cwvddd vddd vss 2f
cwnout nout vss 2f
cwnin nin vss 2f
cwout flag_out vss 5f
cwin flag_in vss 5f
cwcut flag_cut vss 5f
.ends lesvia_window
