* holds vo within about 0.48 V of vref on each side, levels taken from vref
.subckt lesvia_clamp vo vref ibias vdd vss

* local bias
* A w=0.5 l=20 pfet carries about four times its share of the ibias diode (narrow-width effect), so four
* in series give about 6 nA. That feeds four nmos units in parallel, and each unit copy sinks about 1.5 nA.
* Its bias comes from ibias alone: a copy of the vbn stack at this current would need some 150 devices in series.
xpbias1 pbias1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias2 pbias2 ibias pbias1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias3 pbias3 ibias pbias2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias4 nb ibias pbias3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbias1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbias2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbias3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbias4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one unit into a pmos diode of the same size gives the pmos unit sources
xnpb pb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* upper reference, three stages up from vref
* Each stage is an lvt follower and a regular diode on one source node, so it shifts by the two
* thresholds' difference, 115 to 140 mV rising with the level. Units of w=1 l=2 halve the level's mismatch
* spread against w=0.5 l=1 (six samples at tt, 454 to 497 mV against 442 to 513 mV).
xfu1 vdd vref su1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdu1 u1 u1 su1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu1 u1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu1a su1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu1b su1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfu2 vdd u1 su2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdu2 u2 u2 su2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu2 u2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu2a su2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu2b su2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfu3 vdd u2 su3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdu3 u3 u3 su3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3 u3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu3a su3 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu3b su3 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* matched lvt followers of vo and u3
* They bring the pair's inputs down by the same amount, so regular pmos loads fit at 1.62 V. An lvt
* pmos mirror would leak about as much as it carries at fs_hot.
xfvo vdd vo vod vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnvo vod nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfu3d vdd u3 u3d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3d u3d nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* upper amplifier, current-mirror ota
* Regular inputs on vod against an lvt input on u3d add one more threshold difference, less about
* 24 mV for the two regular units, which puts the level 455 to 490 mV above vref.
xhia1 hda vod ht vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhia2 hda vod ht vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhib hdb u3d ht vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhta ht nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhtb ht nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* loads and mirrors, small so that their poles sit far above the loop's crossover
xhla hda hda vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhlb hdb hdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhup1 xh hdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhup2 xh hdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhpm1 hnd hda vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhpm2 hnd hda vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhnd hnd hnd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhdn1 xh hnd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhdn2 xh hnd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one unit bled from the nmos diode, so that leakage into it never pulls xh down at idle
xhbl hnd nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* upper slew boost
* vo arrives at 50 mV/us in overload, far faster than the tail alone slews xh. A copy of hda less one
* unit drives a second tail, so the tail grows only once the pair is nearly all on the vo side. At
* 0.55 uA it cuts vo's time above 1.25 V from 23 to 42 us down to 13 or 14 us.
xhbm hbd hda vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhbd hbd hbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhbb hbd nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhbt ht hbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* upper compensation, the loop's dominant pole
* 300 fF keeps the loop free of ringing from 20 nA to 2 uA through the clamp; 130 fF rang at 20 nA
* because the follower's pole falls with its current
xhc xh vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* upper clamp device, a follower from vo with its gate at vdd while idle
* lvt so that xh has room at 2 uA (it falls to about 0.4 V at sf_cold). Its well on vdd keeps it off by
* 0.67 V or more across vo's range. Its junction leaks into vo, against the lower device's leak out of it.
xhcl vss xh vo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lower followers of vo and vref
* lvt in their own wells, so the two match and their corner spread cancels. Their density keeps vsg near
* 0.13 V at fs_hot, enough for the stages below, and w=0.84 l=16 keeps their mismatch small.
xfpv vss vo pv pv sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.244 as=0.244 pd=2.26 ps=2.26
xppv pv pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfpr vss vref pr pr sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.244 as=0.244 pd=2.26 ps=2.26
xppr pr pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lower signal path, one stage up from pv
xfq1 vdd pv sq1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdq1 q1 q1 sq1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq1 q1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnq1a sq1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnq1b sq1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lower reference, two stages down from pr
* A regular follower and an lvt diode shift down by the same difference. The stages sit in the static
* path, so the loop itself passes only one follower and one stage.
xfr1 vdd pr sr1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr1 r1 r1 sr1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr1 r1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr1a sr1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr1b sr1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfr2 vdd r1 sr2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr2 r2 r2 sr2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 r2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr2a sr2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr2b sr2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lower amplifier
* A regular input on r2 against two lvt units on q1. The level follows pr's corner spread through the
* shifts' body effect, so it is set higher than the upper one, 450 to 525 mV below vref.
xlia lda r2 lt vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlib1 ldb q1 lt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlib2 ldb q1 lt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlta lt nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xltb lt nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlla lda lda vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xllb ldb ldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlup1 xl lda vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlup2 xl lda vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlpm1 lnd ldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlpm2 lnd ldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlnd lnd lnd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xldn1 xl lnd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xldn2 xl lnd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbl lnd nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lower slew boost, as above from a copy of lda
xlbm lbd lda vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbd lbd lbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbb lbd nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbt lt lbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lower compensation
xlc xl vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* lower clamp device, a follower into vo with its gate at vss while idle
* Minimum size, because xl rises to 0.9 V and more and the device still carries microamperes. Its source
* junction is the clamp's largest leak at vo.
xlcl vdd xl vo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads until the block is drawn
cwu1 u1 vss 2f
cwu2 u2 vss 2f
cwu3 u3 vss 2f
cwvod vod vss 2f
cwu3d u3d vss 2f
cwhda hda vss 2f
cwhdb hdb vss 2f
cwhnd hnd vss 2f
cwxh xh vss 2f
cwpv pv vss 2f
cwpr pr vss 2f
cwq1 q1 vss 2f
cwr1 r1 vss 2f
cwr2 r2 vss 2f
cwlda lda vss 2f
cwldb ldb vss 2f
cwlnd lnd vss 2f
cwxl xl vss 2f
.ends lesvia_clamp
