* pmos-input folded cascode, single ended, output at vo
.subckt lesvia_ota inp inn vo vbp vbpc vbn vbnc tail vdd vss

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
* 600 um2 of gate each, twice the first cut, halves the pair's 1/f power and keeps the channel under 3 uVrms at the hot corners
* 2 uA at w=300 l=2 is 6.7 nA/um: gm/id 19.5 at 27 C and 18.2 at 70 C, so gm is 36 to 39 uS
xmp1 fa inp tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.6 ps=600.6
xmp2 fb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.6 ps=600.6

* fold sinks
* nine copies of the reference stack give 2.25 uA; a stack of four l=11 acts as one l=44 device
* at 8.8 uA per square, the l=20 row at 0.44 uA/um: gm/id 7.4 and vdsat 0.25 V, so gm is 0.45 of the pair's
xmsa1_1 fa vbn sa1_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa1_2 sa1_1 vbn sa1_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa1_3 sa1_2 vbn sa1_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa1_4 sa1_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_1 fa vbn sa2_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_2 sa2_1 vbn sa2_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_3 sa2_2 vbn sa2_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa2_4 sa2_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_1 fa vbn sa3_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_2 sa3_1 vbn sa3_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_3 sa3_2 vbn sa3_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa3_4 sa3_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_1 fa vbn sa4_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_2 sa4_1 vbn sa4_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_3 sa4_2 vbn sa4_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa4_4 sa4_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_1 fa vbn sa5_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_2 sa5_1 vbn sa5_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_3 sa5_2 vbn sa5_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa5_4 sa5_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_1 fa vbn sa6_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_2 sa6_1 vbn sa6_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_3 sa6_2 vbn sa6_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa6_4 sa6_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_1 fa vbn sa7_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_2 sa7_1 vbn sa7_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_3 sa7_2 vbn sa7_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa7_4 sa7_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_1 fa vbn sa8_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_2 sa8_1 vbn sa8_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_3 sa8_2 vbn sa8_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa8_4 sa8_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_1 fa vbn sa9_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_2 sa9_1 vbn sa9_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_3 sa9_2 vbn sa9_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsa9_4 sa9_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_1 fb vbn sb1_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_2 sb1_1 vbn sb1_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_3 sb1_2 vbn sb1_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb1_4 sb1_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_1 fb vbn sb2_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_2 sb2_1 vbn sb2_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_3 sb2_2 vbn sb2_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb2_4 sb2_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_1 fb vbn sb3_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_2 sb3_1 vbn sb3_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_3 sb3_2 vbn sb3_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb3_4 sb3_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_1 fb vbn sb4_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_2 sb4_1 vbn sb4_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_3 sb4_2 vbn sb4_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb4_4 sb4_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_1 fb vbn sb5_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_2 sb5_1 vbn sb5_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_3 sb5_2 vbn sb5_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb5_4 sb5_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_1 fb vbn sb6_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_2 sb6_1 vbn sb6_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_3 sb6_2 vbn sb6_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb6_4 sb6_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_1 fb vbn sb7_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_2 sb7_1 vbn sb7_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_3 sb7_2 vbn sb7_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb7_4 sb7_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_1 fb vbn sb8_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_2 sb8_1 vbn sb8_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_3 sb8_2 vbn sb8_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb8_4 sb8_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_1 fb vbn sb9_1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_2 sb9_1 vbn sb9_2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_3 sb9_2 vbn sb9_3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08
xmsb9_4 sb9_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=11 ad=0.362 as=0.362 pd=3.08 ps=3.08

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
