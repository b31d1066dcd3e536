* pmos-input folded cascode, single ended, output at vo
.subckt lesvia_ota inp inn vo vbp vbpc vbn vbnc vdd vss

* tail
* 16 copies of the reference device give 4.0 uA; one level because a cascode does not fit at sf_cold
* pfet_01v8 l=4 at 62.5 nA/um: gm/id 15, vdsat 0.09 V (27 C table)
xmt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt10 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt11 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt12 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt13 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt14 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt15 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt16 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, well tied to the sources
* 300 um2 of gate each for the 1/f floor, from k*w*l of 5.7e-11 V2um2 and ef 0.88
* 2 uA at w=150 l=2 is 13 nA/um: gm/id 18.5 at 27 C and 17.5 at 70 C, so gm is 35 to 37 uS
xmp1 fa inp tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
xmp2 fb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6

* fold sinks
* each sink is two reference stacks in series (eight l=11) and 18 of them sit on each side, at the first
* cut's 8.8 uA per square: gm/id 7.4, vdsat 0.25 V and gm 0.45 of the pair's as before, with four times
* the gate area, so the sinks' 1/f noise power falls fourfold
* a series pair carries 2 % under half the reference's 250 nA, so each output branch runs at 0.19 to
* 0.21 uA instead of 0.24 uA
xmsa1_1 fa vbn sa1_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa1_2 sa1_1 vbn sa1_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa1_3 sa1_2 vbn sa1_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa1_4 sa1_3 vbn sa1_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa1_5 sa1_4 vbn sa1_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa1_6 sa1_5 vbn sa1_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa1_7 sa1_6 vbn sa1_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa1_8 sa1_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_1 fa vbn sa2_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_2 sa2_1 vbn sa2_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_3 sa2_2 vbn sa2_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_4 sa2_3 vbn sa2_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_5 sa2_4 vbn sa2_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_6 sa2_5 vbn sa2_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_7 sa2_6 vbn sa2_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_8 sa2_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_1 fa vbn sa3_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_2 sa3_1 vbn sa3_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_3 sa3_2 vbn sa3_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_4 sa3_3 vbn sa3_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_5 sa3_4 vbn sa3_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_6 sa3_5 vbn sa3_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_7 sa3_6 vbn sa3_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_8 sa3_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_1 fa vbn sa4_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_2 sa4_1 vbn sa4_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_3 sa4_2 vbn sa4_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_4 sa4_3 vbn sa4_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_5 sa4_4 vbn sa4_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_6 sa4_5 vbn sa4_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_7 sa4_6 vbn sa4_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_8 sa4_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_1 fa vbn sa5_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_2 sa5_1 vbn sa5_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_3 sa5_2 vbn sa5_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_4 sa5_3 vbn sa5_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_5 sa5_4 vbn sa5_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_6 sa5_5 vbn sa5_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_7 sa5_6 vbn sa5_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_8 sa5_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_1 fa vbn sa6_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_2 sa6_1 vbn sa6_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_3 sa6_2 vbn sa6_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_4 sa6_3 vbn sa6_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_5 sa6_4 vbn sa6_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_6 sa6_5 vbn sa6_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_7 sa6_6 vbn sa6_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_8 sa6_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_1 fa vbn sa7_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_2 sa7_1 vbn sa7_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_3 sa7_2 vbn sa7_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_4 sa7_3 vbn sa7_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_5 sa7_4 vbn sa7_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_6 sa7_5 vbn sa7_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_7 sa7_6 vbn sa7_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_8 sa7_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_1 fa vbn sa8_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_2 sa8_1 vbn sa8_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_3 sa8_2 vbn sa8_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_4 sa8_3 vbn sa8_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_5 sa8_4 vbn sa8_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_6 sa8_5 vbn sa8_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_7 sa8_6 vbn sa8_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_8 sa8_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_1 fa vbn sa9_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_2 sa9_1 vbn sa9_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_3 sa9_2 vbn sa9_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_4 sa9_3 vbn sa9_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_5 sa9_4 vbn sa9_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_6 sa9_5 vbn sa9_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_7 sa9_6 vbn sa9_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_8 sa9_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa10_1 fa vbn sa10_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa10_2 sa10_1 vbn sa10_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa10_3 sa10_2 vbn sa10_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa10_4 sa10_3 vbn sa10_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa10_5 sa10_4 vbn sa10_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa10_6 sa10_5 vbn sa10_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa10_7 sa10_6 vbn sa10_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa10_8 sa10_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa11_1 fa vbn sa11_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa11_2 sa11_1 vbn sa11_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa11_3 sa11_2 vbn sa11_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa11_4 sa11_3 vbn sa11_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa11_5 sa11_4 vbn sa11_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa11_6 sa11_5 vbn sa11_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa11_7 sa11_6 vbn sa11_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa11_8 sa11_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa12_1 fa vbn sa12_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa12_2 sa12_1 vbn sa12_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa12_3 sa12_2 vbn sa12_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa12_4 sa12_3 vbn sa12_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa12_5 sa12_4 vbn sa12_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa12_6 sa12_5 vbn sa12_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa12_7 sa12_6 vbn sa12_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa12_8 sa12_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa13_1 fa vbn sa13_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa13_2 sa13_1 vbn sa13_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa13_3 sa13_2 vbn sa13_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa13_4 sa13_3 vbn sa13_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa13_5 sa13_4 vbn sa13_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa13_6 sa13_5 vbn sa13_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa13_7 sa13_6 vbn sa13_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa13_8 sa13_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa14_1 fa vbn sa14_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa14_2 sa14_1 vbn sa14_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa14_3 sa14_2 vbn sa14_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa14_4 sa14_3 vbn sa14_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa14_5 sa14_4 vbn sa14_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa14_6 sa14_5 vbn sa14_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa14_7 sa14_6 vbn sa14_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa14_8 sa14_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa15_1 fa vbn sa15_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa15_2 sa15_1 vbn sa15_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa15_3 sa15_2 vbn sa15_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa15_4 sa15_3 vbn sa15_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa15_5 sa15_4 vbn sa15_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa15_6 sa15_5 vbn sa15_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa15_7 sa15_6 vbn sa15_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa15_8 sa15_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa16_1 fa vbn sa16_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa16_2 sa16_1 vbn sa16_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa16_3 sa16_2 vbn sa16_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa16_4 sa16_3 vbn sa16_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa16_5 sa16_4 vbn sa16_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa16_6 sa16_5 vbn sa16_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa16_7 sa16_6 vbn sa16_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa16_8 sa16_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa17_1 fa vbn sa17_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa17_2 sa17_1 vbn sa17_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa17_3 sa17_2 vbn sa17_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa17_4 sa17_3 vbn sa17_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa17_5 sa17_4 vbn sa17_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa17_6 sa17_5 vbn sa17_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa17_7 sa17_6 vbn sa17_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa17_8 sa17_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa18_1 fa vbn sa18_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa18_2 sa18_1 vbn sa18_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa18_3 sa18_2 vbn sa18_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa18_4 sa18_3 vbn sa18_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa18_5 sa18_4 vbn sa18_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa18_6 sa18_5 vbn sa18_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa18_7 sa18_6 vbn sa18_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa18_8 sa18_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_1 fb vbn sb1_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_2 sb1_1 vbn sb1_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_3 sb1_2 vbn sb1_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_4 sb1_3 vbn sb1_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_5 sb1_4 vbn sb1_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_6 sb1_5 vbn sb1_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_7 sb1_6 vbn sb1_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_8 sb1_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_1 fb vbn sb2_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_2 sb2_1 vbn sb2_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_3 sb2_2 vbn sb2_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_4 sb2_3 vbn sb2_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_5 sb2_4 vbn sb2_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_6 sb2_5 vbn sb2_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_7 sb2_6 vbn sb2_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_8 sb2_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_1 fb vbn sb3_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_2 sb3_1 vbn sb3_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_3 sb3_2 vbn sb3_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_4 sb3_3 vbn sb3_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_5 sb3_4 vbn sb3_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_6 sb3_5 vbn sb3_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_7 sb3_6 vbn sb3_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_8 sb3_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_1 fb vbn sb4_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_2 sb4_1 vbn sb4_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_3 sb4_2 vbn sb4_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_4 sb4_3 vbn sb4_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_5 sb4_4 vbn sb4_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_6 sb4_5 vbn sb4_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_7 sb4_6 vbn sb4_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_8 sb4_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_1 fb vbn sb5_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_2 sb5_1 vbn sb5_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_3 sb5_2 vbn sb5_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_4 sb5_3 vbn sb5_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_5 sb5_4 vbn sb5_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_6 sb5_5 vbn sb5_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_7 sb5_6 vbn sb5_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_8 sb5_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_1 fb vbn sb6_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_2 sb6_1 vbn sb6_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_3 sb6_2 vbn sb6_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_4 sb6_3 vbn sb6_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_5 sb6_4 vbn sb6_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_6 sb6_5 vbn sb6_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_7 sb6_6 vbn sb6_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_8 sb6_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_1 fb vbn sb7_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_2 sb7_1 vbn sb7_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_3 sb7_2 vbn sb7_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_4 sb7_3 vbn sb7_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_5 sb7_4 vbn sb7_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_6 sb7_5 vbn sb7_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_7 sb7_6 vbn sb7_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_8 sb7_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_1 fb vbn sb8_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_2 sb8_1 vbn sb8_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_3 sb8_2 vbn sb8_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_4 sb8_3 vbn sb8_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_5 sb8_4 vbn sb8_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_6 sb8_5 vbn sb8_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_7 sb8_6 vbn sb8_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_8 sb8_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_1 fb vbn sb9_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_2 sb9_1 vbn sb9_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_3 sb9_2 vbn sb9_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_4 sb9_3 vbn sb9_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_5 sb9_4 vbn sb9_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_6 sb9_5 vbn sb9_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_7 sb9_6 vbn sb9_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_8 sb9_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb10_1 fb vbn sb10_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb10_2 sb10_1 vbn sb10_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb10_3 sb10_2 vbn sb10_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb10_4 sb10_3 vbn sb10_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb10_5 sb10_4 vbn sb10_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb10_6 sb10_5 vbn sb10_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb10_7 sb10_6 vbn sb10_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb10_8 sb10_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb11_1 fb vbn sb11_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb11_2 sb11_1 vbn sb11_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb11_3 sb11_2 vbn sb11_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb11_4 sb11_3 vbn sb11_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb11_5 sb11_4 vbn sb11_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb11_6 sb11_5 vbn sb11_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb11_7 sb11_6 vbn sb11_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb11_8 sb11_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb12_1 fb vbn sb12_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb12_2 sb12_1 vbn sb12_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb12_3 sb12_2 vbn sb12_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb12_4 sb12_3 vbn sb12_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb12_5 sb12_4 vbn sb12_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb12_6 sb12_5 vbn sb12_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb12_7 sb12_6 vbn sb12_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb12_8 sb12_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb13_1 fb vbn sb13_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb13_2 sb13_1 vbn sb13_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb13_3 sb13_2 vbn sb13_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb13_4 sb13_3 vbn sb13_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb13_5 sb13_4 vbn sb13_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb13_6 sb13_5 vbn sb13_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb13_7 sb13_6 vbn sb13_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb13_8 sb13_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb14_1 fb vbn sb14_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb14_2 sb14_1 vbn sb14_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb14_3 sb14_2 vbn sb14_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb14_4 sb14_3 vbn sb14_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb14_5 sb14_4 vbn sb14_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb14_6 sb14_5 vbn sb14_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb14_7 sb14_6 vbn sb14_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb14_8 sb14_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb15_1 fb vbn sb15_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb15_2 sb15_1 vbn sb15_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb15_3 sb15_2 vbn sb15_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb15_4 sb15_3 vbn sb15_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb15_5 sb15_4 vbn sb15_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb15_6 sb15_5 vbn sb15_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb15_7 sb15_6 vbn sb15_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb15_8 sb15_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb16_1 fb vbn sb16_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb16_2 sb16_1 vbn sb16_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb16_3 sb16_2 vbn sb16_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb16_4 sb16_3 vbn sb16_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb16_5 sb16_4 vbn sb16_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb16_6 sb16_5 vbn sb16_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb16_7 sb16_6 vbn sb16_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb16_8 sb16_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb17_1 fb vbn sb17_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb17_2 sb17_1 vbn sb17_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb17_3 sb17_2 vbn sb17_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb17_4 sb17_3 vbn sb17_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb17_5 sb17_4 vbn sb17_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb17_6 sb17_5 vbn sb17_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb17_7 sb17_6 vbn sb17_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb17_8 sb17_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb18_1 fb vbn sb18_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb18_2 sb18_1 vbn sb18_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb18_3 sb18_2 vbn sb18_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb18_4 sb18_3 vbn sb18_4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb18_5 sb18_4 vbn sb18_5 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb18_6 sb18_5 vbn sb18_6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb18_7 sb18_6 vbn sb18_7 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb18_8 sb18_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08

* nmos cascodes
* 0.25 uA in w=10 l=4 is 25 nA/um: gm/id 23 and vdsat 0.05 V, so vo can swing low
xmca mir vbnc fa vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcb vo vbnc fb vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* pmos cascodes
* lvt because the pfet_01v8 threshold of over 1 V leaves no room for the mirror at 1.62 V
* lvt l=2 at 62.5 nA/um: gm/id 15.6, vdsat 0.09 V
xmpca mir vbpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcb vo vbpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror load
* lvt l=20 at 62.5 nA/um: gm/id 8.1 and vdsat 0.21 V, so gm is 2 uS and its 1/f noise stays small against the pair
xmla pa mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlb pb mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lesvia_ota
