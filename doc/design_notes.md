# Design notes

Each entry is a failure met while building the channel (what failed, its cause and the fix) or the record of a run outside CI. Figures name the bench, corner and run that gave them. The early entries are from the schematic; from the layout of the core on, the channel benches run on the extracted core.

## Bias reference on a separate port

The first bias block had its PMOS reference diode on the ibias node and a separate vbp port that nothing drove, so the tail saw no gate voltage and the OTA drew 1 uA. The reference diode now sits on vbp itself, and the core ties the ibias pin to vbp.

## PMOS mirror load without headroom

With the mirror load and its cascodes in pfet_01v8, whose threshold is above 1 V (1.05 V at tt, 1.18 V at sf_cold in the tables), the load needed a source-gate drop of 1.5 V for 0.3 uA, the left fold node collapsed to 0.06 V and the open-loop gain was 35 dB. The load and its cascodes are now pfet_01v8_lvt, and the open-loop gain is 79 to 81 dB (bench block_ota, all corners).

## Mirror ratios set by width

The tail (w=64 against a w=4 reference) and the fold sinks (w=11.5 against w=1.25) came out 12 % and 30 % off their ratio because the widths fall in different model bins, so the sinks and the pair no longer balanced and the gain fell to 48 dB. Every mirror now repeats the reference device or stack as separate instances: 16 tail devices, nine sink stacks on each side and two follower sources. The tail reads 3.99 uA and each sink 2.24 uA at tt (bench block_bias).

## Missing model bins

nfet_01v8 at w=0.42 l=20 stops ngspice at ss with a negative Pclm, and at ss and sf at 0 C it has no operating point. The cascode bias stack and the test-pin pull-downs use w=0.5. The kit has no bin longer than l=20.2 um, so the long devices are series stacks.

## Open-loop gain at fs_hot

With NMOS cascodes of l=2 the open-loop gain at 10 Hz was 76.2 dB at fs_hot, at the edge of the 76 dB needed for a 30 dB loop gain. The NMOS cascodes are now l=4, which gives 79.2 dB there.

## Mirror load in triode

The first load (w=1 l=20) ran in strong inversion with a Vdsat of 0.39 V and 8 mV of headroom at tt, and widening it alone pushed the PMOS cascode into triode at fs_hot (-190 mV). The load is now w=4 l=20 and the vbpc diode w=0.84, which leave at least 55 mV on every signal-path device at every corner (bench block_bias, worst at fast_hot).

## Operating point of the floating nodes

At 27 C and 70 C the operating point needs up to a few thousand Newton iterations, so every deck sets itl1 to 10000. At 0 C no setting tried (itl1 up to 1e5, gmin and source stepping, pivtol 1e-30, rshunt, KLU) finds an operating point with the kit's junction model below a gmin of 1e-14 S. There the pseudo-resistor conductance is near 1e-16 S, and a single pfet_01v8 with junction areas between two fixed nodes already fails; without junction areas it converges. When the Newton solve fails, ngspice falls back to a transient operating point without saying so in the figures, which gave a channel drawing 0.45 uA with vo at 0.43 V. The decks therefore use 1e-14 S at 0 C and 1e-21 S otherwise, print the value as gmin_s, and exit with an error when vo is more than 50 mV from vref after the operating point.

The decade check was run on the ac deck as `signoff sim` wrote it, with only the gmin value changed:

| corner | gmin (S) | gain (dB) | f_low (Hz) | f_high (Hz) |
|---|---|---|---|---|
| fs_hot | 1e-21 | 39.762 | 0.18910 | 4432.4 |
| fs_hot | 1e-22 | 39.762 | 0.18909 | 4432.4 |
| slow_cold | 1e-13 | 39.780 | 8.7e-3 | 4812.4 |
| slow_cold | 1e-14 | 39.780 | 9.0e-4 | 4815.5 |
| slow_cold | 1e-15 | no operating point | | |

At fs_hot a decade lower moves no figure. At slow_cold a decade lower could not be run, and the decade above moves f_low tenfold, so f_low at slow_cold and sf_cold is set by gmin and is an upper bound of the true corner. Gain and f_high do not move there. Gmin also shifts xp and xn by -34 mV at slow_cold (bench ac), against under 1 mV at the hot corners.

## Two channels in one noise deck

A noise deck with a second channel for the test_short run did not converge at tt and took 75 s. The deck now holds one channel and changes it with `alter` between the normal and the test_short run.

## Pseudo-resistor device

pfet_01v8_lvt was tried for the first-cut pseudo-resistor because it converges at 0 C, but with each gate on its pair's middle node a pair measures 1e9 ohm at 70 C, a thousand times too little, so the first cut used pfet_01v8 (5e12 ohm for four pairs at fs_hot). Once the gates moved to the settle line g, which sits at vdd in normal operation, the channels are off by 0.6 V or more and only the junctions conduct. The stacks are now pfet_01v8_lvt at l=0.5 with the same junction areas, which measure 2.7e13 ohm at fs_hot and fast_hot (bench block_pseudores, g at vdd).

## Output load

The kit's cap_var_lvt varactor loses 45 % of its capacitance at vo = 0.4 V at ss, because its knee lies at 0.33 to 0.45 V. lesvia_cload uses eight pfet_01v8 gates in accumulation over their own n-well tied to vss, which stay within -12 % and +7 % of 11 pF from 0.4 to 1.1 V at every corner (bench block_cload).

## Fold sink transconductance

The plan held the sinks' gm to a fifth of the pair's. At 2.25 uA that needs a Vdsat near 0.45 V, which leaves vo no room below vref at 1.62 V. The sinks run at a Vdsat near 0.25 V instead, with gm about 0.45 of the pair's (the l=20 table row at the same current per square), and contribute 1.9 uVrms of the 3.0 uVrms total (make noise-breakdown). The noise row still holds with 2 uVrms of margin.

## Noise the model does not show

The kit's BSIM4 junctions carry no shot noise, so `.noise` leaves out most of the pseudo-resistor noise at the hot corners, where the junctions carry the current. By hand, 4kT/R for two 5e12 ohm pseudo-resistors referred through Cin gave about 0.7 uVrms at fs_hot. The noise bench now adds it: a copy of each stack, at the operating point's end and gate levels, gives its admittance Y(f) from an .ac run, a current probe on xp and on xn gives the transimpedance Z(f) to out, and `scripts/lesvia_measure.py` integrates 4kT Re(Y) |Z|^2 from 1 Hz to 1 kHz and adds it to the .noise result. The stacks' internal nodes carry well and gate capacitance, so Re(Y) above a few hertz is several times the DC conductance; taking Y(f) rather than 4kT/R counts that.

The copies share no node with the channel, so at the cold corners their inner nodes came out of the settling transient away from equilibrium, where Re(Y) read negative and the measurement refused the table. Weak ties that let go 20 ms before the end of the transient hold the copies' inner nodes at their far end, and the bench checks that every inner node lies between the copy's two ends. That check first required each inner node to be within 1 mV of the far end, which failed at fs_hot in the input-short pass, where the ends still sit at the levels of the first pass's operating point and differ by more than 1 mV; it now allows the span of the ends plus 1 mV.

With the first-cut fold sinks the stacks add 0.07 uVrms at tt and 0.40 to 0.44 uVrms at fs_hot and fast_hot, where the sum is 3.08 uVrms against 3.05 uVrms from .noise alone (bench noise, extracted core of the first drawing, signoff sim at tt, fast_hot and fs_hot).

## Noise stretch row

The stretch row asks for 3 uVrms at every corner with the stacks counted, within the 12 uW row. With the first-cut fold sinks it was missed at fast_hot and fs_hot (3.08 uVrms, above). After the input pair, the fold sinks' flicker noise (1.9 uVrms at tt, make noise-breakdown) is the largest term.

Attempt 1: each fold sink became two reference stacks in series, 18 of those a side instead of nine single stacks. The current per square, gm/ID, Vdsat and the sinks' gm stayed as they were, and the gate area grew fourfold (to about 2000 um2 a side), so the sinks' flicker noise power fell fourfold. Two stacks in series carry 2 % under half the reference's current, so each output branch ran at 0.20 uA instead of 0.24 uA (bench block_bias, tt).

| corner | noise with the stacks (uVrms) | of which the stacks | gain (dB) | f_high (Hz) |
|---|---|---|---|---|
| tt | 2.54 | 0.07 | 39.76 | 4587 |
| slow_cold | 2.51 | 0.10 | 39.81 | 4694 |
| fast_hot | 2.64 | 0.44 | 39.76 | 4339 |
| sf_cold | 2.52 | 0.11 | 39.81 | 4683 |
| fs_hot | 2.62 | 0.40 | 39.74 | 4328 |

These come from benches noise and ac of a `signoff run` of signoff/lesvia.toml on the redrawn core, stopped before its other benches had run at every corner. The stretch row was met at every corner, and so were the rows that had run: power 10.14 uW, OTA gain 81.2 dB and headroom 92 mV at tt (benches power, block_ota, block_bias), and the drawn core passed signoff/lesvia_core.toml (f_high 4694 Hz extracted at slow_cold). It was not kept, for three reasons:

- the core grew from 459.8 x 216.5 um to 472.6 x 369.2 um, 75 % more area for a row that gates nothing;
- the settle-mode phase margin at fs_hot fell from 21.0 to 20.3 degrees (bench loop, signoff sim), 0.3 degrees above its row; the redrawn core carried 2.1 pF more wiring (5556 fF against 3467 fF in the extraction) and the output branches ran at less current, and which of the two moved the margin was not separated;
- the benches ran several times slower (noise at tt 797 s against 219 s for the first cut, block_ota 783 s against under 30 s, signoff sim runs that shared the machine with others), so the 30-sample CMRR run alone took over 20 minutes, the whole configuration was still running after 45 minutes with the loop, block and settle benches left, and the 300-sample mismatch run outside CI would have taken hours.

The OTA and bias of attempt 1 stay in the project's history (the commit that puts the fold sinks as two reference stacks in series). The fold sinks are the first cut's. By the per-device breakdown, 1.3 times the sinks' gate area would bring fs_hot from 3.08 to about 2.94 uVrms (an estimate, not simulated); it was not tried.

Attempt 2: the input pair went from w=150 to w=300 at l=2, 600 um2 of gate each, with its junction areas scaled by the same rule. The row holds twenty 15 um fingers a side in the same ABBA order and still fits beside the array, so the core stays 459.8 x 216.5 um, with 3718 fF of wiring in the extraction. At 6.7 nA/um the pair sits deeper in weak inversion and its gm rose by about 5 % (38.8 uS at tt and 36.3 uS at fs_hot, from operating-point decks that are not committed). Its flicker term fell from 2.14 to 1.58 uVrms at tt (make noise-breakdown), and the fold sinks are now the largest term (1.83 uVrms at tt, 1.90 uVrms at fs_hot).

| corner | noise with the stacks (uVrms) | of which the stacks |
|---|---|---|
| tt | 2.58 | 0.07 |
| slow_cold | 2.54 | 0.10 |
| fast_hot | 2.69 | 0.44 |
| sf_cold | 2.52 | 0.11 |
| fs_hot | 2.70 | 0.40 |

| figure | bench, corner | first cut | wider pair |
|---|---|---|---|
| settle-mode phase margin | loop, fs_hot | 21.02 deg | 20.88 deg |
| loop gain | loop, fs_hot | 41.58 dB | 40.42 dB |
| open-loop gain at 10 Hz | block_ota, fs_hot | 79.19 dB | 78.95 dB |
| gain, f_high | ac, fs_hot | 39.73 dB, 4389 Hz | 39.72 dB, 4418 Hz |
| headroom | block_bias, fast_hot | 54.6 mV | 54.9 mV |

These come from `signoff sim` of single benches on the extracted core, and the same command on the first-cut core gave the first-cut column. The drawn core passed signoff/lesvia_core.toml (f_high 4804 Hz extracted at slow_cold). The wider pair was kept, because it meets the stretch row with 0.3 uVrms of margin at no cost in area, for 0.14 degrees of settle-mode margin. The signoff run of the whole configuration afterwards gives the figures in the README and the datasheet.

Attempt 3: the pair at w=240 l=2, 1.6 times the first cut's gate area, an even count of 16 fingers a side, so the ABBA order stays common centroid. It gave 2.80 uVrms at fast_hot and fs_hot and 2.69 uVrms at tt (bench noise), a settle-mode margin of 20.97 deg, 40.83 dB of loop gain and 79.03 dB of open-loop gain at fs_hot, with the core size unchanged and the drawn core passing signoff/lesvia_core.toml (f_high 4783 Hz at slow_cold). It was not kept, because the pair of attempt 2 gives 0.1 uVrms more margin at the hot corners for 0.08 degrees less settle-mode margin.


## Settling after power-up

`make powerup` ramps vdd, vref and the bias current from zero in 10 us, with every node at 0 V, and measures when out last comes within 50 mV of its operating point: 88 us at tt and 85 us at fs_hot (bench powerup) with the first-cut input pair, and 89 us at tt and 136 us at fs_hot with the pair at twice its gate area (same bench, extracted core, 2026-12-25). Two seconds after the ramp out is still 12 mV above its operating point at tt, because xp and xn settle through the pseudo-resistors.

## Operating point with the gates at vdd

With the stacks' gates at vdd, the channel's operating point at tt failed Newton, gmin and source stepping, and ngspice's fallback left vo away from vref (bench ac, tt). An operating point with settle low taken after one with settle high converged to xp 0.735 V, xn 0.806 V and vo 0.473 V, with the stacks' internal nodes at 1.31 to 1.46 V, and an abstol of 1e-20 A gave the same point. With g at vdd the stacks carry femtoamperes and their wells float up, so that DC solution is a balance reached over minutes, not the state that a settle pulse leaves. Every bench therefore takes its operating point from ngspice's transient operating point (`optran 0 0 0 50u 40m 0`), a 40 ms transient from power-up in which a 30 nF coupling capacitor turns the settle source's step into a pulse of about 20 ms. Until the whole channel was drawn it was an 80 ms transient with 20 us steps and a 40 ms pulse (CI time, below). The benches check that the buffered settle line is low and that vo is at vref, and xp then sits within 0.1 mV of vref at every corner (bench ac).

The Newton operating point of the channel bench with settle high was correct in a plain ngspice run but converged to xp at -2.2e12 V at tt under the start-up file that signoff writes. The cause was not found, so the transient benches use the transient operating point as well.

## Replica current and settle pulse length

The replica sink of the settle driver is 20 devices of w=0.5 l=20 in series from vbn, about 10 nA. g_on and the on resistance of one stack come from one-off decks on the signoff headers (not committed), the margins from the loop bench with settle high.

| corner | g_on (V) | R_on of one stack (ohm) | settle-mode phase margin (deg) |
|---|---|---|---|
| tt | 0.448 | 5.1e7 | 32.9 |
| slow_cold | 0.278 | 5.8e7 | 37.4 |
| fast_hot | 0.629 | 3.1e7 | 25.0 |
| sf_cold | 0.212 | 6.4e7 | 38.9 |
| fs_hot | 0.671 | 2.0e7 | 21.4 |

A sink of thirty devices (6.7 nA) raised R_on only from 2.0e7 to 2.2e7 ohm at fs_hot, where the replica runs in its linear region with under 30 mV across it, while the cold corners slowed by about 45 % (9.4e7 ohm at sf_cold). The margin at fs_hot cannot be bought with less current, so 10 nA is kept.

The pulse is 20 ms. At fs_hot the channel after the 0.5 V common step down rings by up to 32 mV in the first millisecond of the pulse and is within 0.01 mV of the no-step channel 3 ms into it, and at sf_cold xp comes within 0.25 mV of vref 8 ms into the pulse and within 0.01 mV by 15 ms after the differential step (bench settle with gear integration on the extracted core, signoff run of signoff/lesvia.toml on 2026-12-25; `doc/settle_waveforms.png` at fs_hot).

## Common step down at the cold corners

After a 0.5 V common step down held for 1 s, a 20 ms pulse leaves xp and xn 1.89 mV below vref at sf_cold and 0.35 mV below at slow_cold. A stack whose far end is below vref draws only about the replica's current, so the input capacitors recharge slowly. Both sides carry the same residue, so out moves only 0.08 mV at 10 ms and 0.11 mV at 1 s, and every settle row holds (bench settle on the extracted core, signoff run of signoff/lesvia.toml on 2026-12-25).

## Large downward electrode steps

The datasheet and README told the user to apply a 20 ms settle pulse after any electrode event, though the settle bench's steps (300 mV differential, 0.5 V common) move xp by 0.5 V at most. On the whole extracted channel (vref through 1 kohm, ibias 250 nA, 1 pF on out, each pin through 1 kohm, settle high for 20 ms from 3 ms after the step, out read 10 ms after release; one-off transients outside the project's benches, not committed), in_p stepped from vdd to vss left out 561 mV below its settled level at sf_cold, at the OTA's low rail. It failed the same way at slow_cold, tt, tt at 1.62 V and 0 C, and ss at 1.98 V and 0 C, with xp still 130 to 1110 mV below vref, and also with both electrodes stepped and from a start with xp at vss and xn at vdd at slow_cold. The largest downward step on one electrode that 20 ms recovered was 0.6 V at sf_cold, 0.8 V at slow_cold, 1.0 V at tt at 1.62 V and 0 C and 1.2 V at tt. Every upward step recovered, and every step at fs_hot and fast_hot. A 30 ms pulse recovered the vdd-to-vss step at slow_cold, sf_cold and tt at 1.62 V and 0 C, and halving the time step left the failing figure as it was.

Cause: with settle high the p-side stack's gate sits at g_on. While xp is below vref that stack passes only about 1 nA into xp (0.8 to 1.1 nA at 0.6 V below vref at 0 C and 27 C, 3.4 nA at fs_hot), against 480 to 720 nA out of xp at 0.6 V above. With about 21 pF on xp it climbs at about 40 mV/ms, so an excursion of more than about 0.6 V below vref is not undone in 20 ms; at release the stacks turn off with xn above xp, and out stays at its low rail until the next pulse. The specification sets no recovery time and no electrode step, so the circuit is unchanged and the datasheet and README now state the 0.5 V step that the settle bench runs and the failing case.

## Lower corner at rest

The datasheet gave the ac bench's fs_hot figure, 0.0017 Hz, as the bound of the lower corner. The ac bench's operating point is what its 40 ms operating-point transient leaves, about 20 ms after the settle pulse, before the stacks come to rest. From a DC operating point the same extracted channel gives 0.033 Hz at fs_hot, with gmin from 1e-18 to 1e-21 S alike (one-off runs outside the project's benches, not committed), in line with one stack of the pseudo-resistance row at fs_hot (2.685e13 ohm) with Cf, 0.030 Hz. Both meet the 1 Hz row and the 0.5 Hz stretch row; the datasheet now names the row's condition and gives the figure at rest as the bound.

## Stacks after release

At release g swings to vdd and pushes the stacks' internal nodes and wells about 0.75 V above their ends (1.45 V at tt, in the bench ac operating point). The junctions are then reverse biased, and f_low falls to 1.2e-4 Hz at tt and fast_hot, against 0.010 Hz at fs_hot (bench ac). Whether the channel drifts over minutes toward the DC state found with settle low was not simulated; the settle bench covers 1 s after release.

The input_step bench has no settle pulse, and still shows the OTA off at sf_cold (vo 0.15 V) and low at slow_cold (0.29 V) after its common step. It holds no row; the settle bench covers the same event with a pulse.

## Layout of the core

The core is drawn by `layout/lesvia_core.py`, which reads every device from the core's spice files and writes `build/layout/lesvia_core.gds` (459.8 x 216.5 um). The capacitor array holds 17 x 12 units at a 13.5 um pitch inside a ring of 62 dummy units, whose plates are both tied to vss, so LVS drops them as shorted devices. Cin_p and Cin_n alternate by column, mirrored about the centre column, which holds four Cin_p units, then Cf_p, Ctd, Ct and Cf_n, then four Cin_n units. Because 204 units fill the grid exactly, the centroids of Cin_p and Cin_n sit 0.16 of a row either side of the centre. Top plates are reached by 1 um met4 straps along the columns, and each strap leaves through the gap beside its column, xp downwards and xn upwards, so no xp or xn wire passes over another net's plate. Bottom plates go down through via2 beside each capm to met2 straps.

The transistors stand in rows beside the array, which is centred on the input pair's row. Each row has its gate tracks below it, its source and drain tracks above it, and met3 spines between the array and the rows. The input pair is drawn ABBA with ten 15 um fingers a side (twenty since the pair's area was doubled, below) and a dummy at each end, its gate tied to its source in place, in one well tied to tail. The fold sinks alternate stack by stack between the two sides. The two pseudo-resistors are in identical rows of their own, each pair in its own well, with g in the channel between them and the settle driver above. Every port is labelled on its met3 spine.

## DRC on the first drawing

KLayout reported capm.5 in 62 places and Magic reported capm.5-via3.4 in 124 places, because the via3 that ties each dummy's top plate to its bottom plate sat 0.125 um from the capm. Magic also reported LU.2 in 140 places and LU.3 in 79 places, because each well had a tap only at its end. The via3 now sits 0.3 um from the capm, and a tap as tall as its row starts every well and is repeated wherever the next finger would end more than 13 um from the last one. The second drawing was clean in both decks.

## Top-plate metal in the extraction

With met4 covering the whole capm, the extraction gave 917 fF between in_n and xn beside the 100 MIM units, which is met4-to-met3 overlap that the capm shields in silicon. Cutting met4 down to a 1 um strap over the via3 columns lowered it to 236 fF.

## Symmetry of xp and xn in the drawing

Three choices of the drawing were changed to keep the two sides alike (extracted core, benches ac and settle at slow_cold, and the extraction's coupling capacitances):

| drawing | what was seen | change | after |
|---|---|---|---|
| both stacks in one row | xn and vfb tracks crossed the xp stack (4.2 fF to its nodes), out -6.46 mV after release at slow_cold against 0.08 mV on the schematic | each stack in its own row | -1.21 mV, f_high 4722 Hz |
| transistor block below the array | the xn spine ran the array's height, vss-xp 113.5 fF against vss-xn 137.3 fF | rows beside the array, centred on the pair | 118.7 and 120.8 fF |
| pair dummies' gates on a tail track beside xp | xp-tail 20.9 fF against xn-tail 14.1 fF | dummy gate tied to its source in place | 13.8 and 13.0 fF |

An earlier drawing had its rows flush left with long global tracks, where xn and vo ran side by side through the stack row's channel and added to Cf. slow_cold then gave 39.29 dB and 4938 Hz extracted against 39.78 dB and 4833 Hz on the schematic, and rows flush against the spines gave 39.95 dB and 4547 Hz. The drawn core now gives 39.80 dB and 4723 Hz at slow_cold (bench ac, extracted).

## Common-mode rejection of the drawn core

With no mismatch, CMRR at tt is 77.9 dB on the extracted core against 110.9 dB on the schematic (a copy of the cmrr bench in a scratch configuration). Small asymmetries of the drawing set it, mainly the different bottom plates of Ct and Ctd and the spine neighbours, which leave about 3 fF between the two sides. It was 82.0 dB before the pair dummies were tied in place. The 30-sample run gives 76.2 dB worst at tt (signoff run of signoff/lesvia.toml), far above the 44 dB row.

## Lower corner of the extracted core

At tt the stacks' wells and inner nodes come out of the settle transient at about 1.1 V on the extracted core, against 1.44 V on the schematic, because the extraction adds each well's capacitance to the substrate, which the kit's MOS model leaves out. f_low falls from 1.2e-4 Hz to 8.7e-9 Hz, below the first point of a sweep from 1e-7 Hz, so the ac bench failed its check that the response at the first point lies 3 dB below the peak. The sweep now starts at 1e-12 Hz, and the check holds at every corner.

## Trapezoidal ringing in the settle bench

The first crossings run (`make crossings`, 2026-12-25) missed both recovery rows at sf, 0 C, passives low: out 11.6 mV off 10 ms after release and 11.5 mV after 1 s, after the 300 mV differential step. The waveform showed out alternating by about 6 mV (xp by about 0.96 mV) from one time step to the next, at the bench's 200 us largest step, through the whole pulse, in the channel with the step only; release froze whatever phase it fell on. The trapezoidal rule leaves the settle-mode loop's fast modes, far shorter than the step, undamped. The settle bench now integrates with gear, and the same deck then gives 0.002 mV at 10 ms, 0.037 mV at 1 s and a release step of -1.07 mV in every channel alike (one ngspice run of the crossing's deck).

## Crossings of the ranges

`make crossings` runs each block's shortest bench once at the eight crossings that the ranges allow: ss and sf at 1.62 V and 70 C with the passives high, ff at 1.98 V and fs at 1.62 V at 0 C with the passives low, and the passives' low and high corners against the opposite transistor corner (ss and sf at 0 C with the passives low, ff at 1.98 V and fs at 70 C with the passives high). It also runs 300 mismatch samples of the cmrr bench at tt, and the settle bench at the lock's five corners with the xn stack's junction areas 10 % larger (schematic stacks).

Its first run, on the first-cut input pair, missed two settle rows at sf, 0 C, passives low (11.6 and 11.5 mV) through trapezoidal ringing (above), and every row held once the settle bench integrated with gear. After the input pair's area was doubled it was run again whole (`python3 scripts/crossings.py --jobs 3`, 2026-12-25, extracted core), and it reported no run or row missed.

| row | worst over the crossings | where |
|---|---|---|
| gain | 39.73 dB (39.73 to 39.80) | fs, 70 C, passives high |
| f_high | 4476 Hz | fs, 70 C, passives high |
| f_low | 0.0011 Hz | fs, 70 C, passives high |
| ota_gain | 78.95 dB | fs, 70 C, passives high |
| headroom | 54.9 mV | ff, 70 C, passives high |
| pseudores_r | 2.69e13 ohm | fs, 70 C, passives high |
| pull-downs | 9.53 to 10.78 nA | ss, 70 C and ff, 70 C |
| cload at 0.4 V and 1.1 V | 9.77 pF and 11.82 pF | fs, 70 C, passives high and sf, 0 C, passives low |
| settle recovery at 10 ms and 1 s | 0.004 mV and 0.047 mV | sf, 70 C |
| settle release step | -1.07 mV | sf, 0 C, passives low |
| settle xp offset | 0.20 mV | ff, 70 C, passives high |
| cmrr, 300 samples at tt | 84.37 dB (84.37 to 111.54, sigma 3.73 dB) | sample 243 |
| settle, xn stack junctions 10 % larger: recovery at 10 ms and 1 s | 0.067 mV and 0.079 mV | sf_cold |
| settle, xn stack junctions 10 % larger: release step, xp offset | 0.067 mV, 1.57 mV | sf_cold |

The lopsided stack moves the recovery by under 0.1 mV at every corner, so the stacks' junction mismatch is far inside the settle rows. The first-cut run gave 75.99 dB as the worst of the 300 CMRR samples.

## Port buffers of the decoder

The stock flow buffered every port of lesvia_testctl with the delay cell clkdlybuf4s15_1, which spent most of the 2 ns that the tester constraints leave the decoder. `flow/config.mk` names sky130_fd_sc_hd__buf_2 for the port buffers. A die smaller than the 27 um pitch of the met4 and met5 straps left the power grid without a strap over the core, so the die is 50 x 50 um. With both, `make flow` gives a worst slack of 0.621 ns (setup of short at the slow corner, ss 100 C 1.60 V, with the 5 % derate) and a worst hold slack of 1.258 ns, with no routing violation.

## Unknown outputs in Icarus

Icarus 13 returned 1 from `$isunknown` on a concatenation of variables whose bits were all known, so the reset test failed on a clean decoder. The reset test gathers the outputs on one wire first and tests that.

## Decoder in d_cosim

Three traps of d_cosim with Icarus were met in the co-simulation bench. At the operating point every output of the decoder reads 0, complements included, until Icarus's time-zero values arrive at the first time step, so an .ac run around the decoder would see wrong complements; the bench is a transient. When the file named in `sim_args` is missing, ngspice waits for ever, so `tb/run_logic.py` checks that iverilog wrote it before ngspice starts. When the Icarus bridge cannot be loaded, ngspice goes on with the gates at 0, so the wrapper prints a start-up line and the runner fails without it.

## Lower corner of the model

The model takes its lower corner from one stack alone at equilibrium, 1/(2 pi R Cf) with R = 2.56e15 ohm at tt, which gives 3.1e-4 Hz. The channel's own ac bench gives 4e-9 to 2e-8 Hz at tt, and two runs of the same deck gave 4.06e-9 and 2.16e-8 Hz (model bench, tt). The stacks' wells are not at equilibrium after the 80 ms settling transient that sets the operating point, which may explain it, but that was not confirmed. At the cold corners both figures are set by gmin and agree within 7 %. The model bench prints f_low_error_pct, and no row uses it. The noise, gain and upper corner agree (below).

## Model against the transistors

| corner | transistors (uVrms) | model (uVrms) | noise_error_pct | gain error (dB) | f_high error (%) |
|---|---|---|---|---|---|
| tt | 2.577 | 2.499 | -3.02 | +0.003 | +1.96 |
| slow_cold | 2.527 | 2.470 | -2.25 | -0.042 | +2.71 |
| fast_hot | 2.694 | 2.566 | -4.75 | +0.005 | +2.28 |
| sf_cold | 2.509 | 2.455 | -2.16 | -0.043 | +2.72 |
| fs_hot | 2.697 | 2.574 | -4.58 | +0.007 | +2.21 |

These come from the model bench in the signoff run of signoff/lesvia.toml (2026-12-25, extracted core with the wider input pair). The flicker exponent from the OTA's own .noise is 0.859 at every corner (an exponent of 1 would read the 1/f power about a third low). The stacks' noise (0.1 % of the noise power at tt, 2.7 % at fast_hot) is not in the model, which reads 2 to 5 % low. With the first-cut pair the model read 1 to 3 % low, in runs of the model bench alone at each corner.

`make model-records` (2026-12-25, tt) ran a 100 s record of the model's output at 50 kHz from seeded PWL noise sources sized from its .noise densities (seed 20261). Its rms over 1 Hz to 1 kHz is 243.22 uV against 242.74 uV from .noise (+0.20 %), 2.503 uVrms input-referred, and 380.8 uV over the whole band. The record's spectrum lies within 0.1 dB of .noise from 10 Hz to 1 kHz, -0.22 dB at 10 kHz, and +0.13, -0.93 and -2.24 dB at 0.01, 0.1 and 1 Hz, where few periodogram bins fall. The output density is 481 uV/rtHz at 0.01 Hz, 50.7 uV/rtHz at 1 Hz, 24.7 uV/rtHz at 10 Hz, 4.46 uV/rtHz at 1 kHz and 1.38 uV/rtHz at 10 kHz.

## Distortion and supply rejection

The linearity bench drives a 100 Hz differential sine whose amplitude steps every 40 ms, and the psrr bench a 50 Hz tone on vdd (`signoff sim` of each at the five corners, 2026-12-25, extracted core with the wider input pair; `make linearity` and `make psrr` run the same). fs_hot distorts most of the five corners and sf_cold least. Which device limits the swing at fs_hot was not separated.

| input, peak differential | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0.5 mV | 0.021 % | 0.014 % | 0.033 % | 0.009 % | 0.052 % |
| 1 mV | 0.049 % | 0.033 % | 0.079 % | 0.021 % | 0.14 % |
| 1.5 mV | 0.094 % | 0.062 % | 0.18 % | 0.037 % | 0.42 % |
| 2 mV | 0.22 % | 0.14 % | 0.53 % | 0.072 % | 1.50 % |
| 2.5 mV | 0.79 % | 0.51 % | 1.76 % | 0.21 % | 3.51 % |
| 3 mV | 2.32 % | 1.80 % | 3.64 % | 0.91 % | 5.57 % |

PSRR at 50 Hz is 76.4 dB at tt, 76.4 dB at slow_cold, 75.8 dB at fast_hot, 76.0 dB at sf_cold and 75.5 dB at fs_hot.

## The drawn leaves

The load, the follower and the test switches are each drawn by a short script of their own (`layout/lesvia_cload.py`, `lesvia_sf.py`, `lesvia_testsw.py`) with the device functions of `layout/devices.py`, which the core's script also uses. Each leaf uses li, met1 and met2 only and has its ports as met2 pins on its bottom edge, with the digital ones on its top edge, so the top cell reaches every pin with a straight met3 wire. Each leaf passes DRC in both decks, LVS and extraction in its own configuration, with one row on the extracted leaf at the five corners of its lock (signoff runs of 2026-12-26):

| leaf | size (um) | row | worst figure | limit |
|---|---|---|---|---|
| lesvia_cload | 69.0 x 35.9 | cload_low, cload_high | 9.85 pF at fs_hot, 11.87 pF at sf_cold | 8.8 to 13.2 pF |
| lesvia_sf | 17.2 x 24.7 | sf_pole | 1.25 MHz at fs_hot | at least 1 MHz |
| lesvia_testsw | 231.1 x 26.0 | pulldown_short | 9.58 nA at slow_cold | 5 to 20 nA |

The follower's row is its output pole with the 1 pF converter input, not its input range. The range, the highest vo at which the follower's gain is still 0.9, reaches 0.961 V at sf_cold on the schematic (bench block_sf), only 11 mV above vref plus the plan's 0.25 V of swing, so a row on it would hold by less than its own corner spread. The pole keeps about 25 % margin at every corner.

The pull-down stacks of the test switches share diffusion between neighbouring devices, so each internal node has half the junction area that the schematic gives it. Only the stacks' leakage depends on it, and the schematic was left as it was.

## The whole block

`layout/lesvia_channel.py` places the core where its own script draws it and the leaves in one strip above it, from left to right the decoder, the test switches, the follower and the load. The analog wires run on met2 tracks in a channel between the core and the strip, the digital ones in a channel above the strip, and every port leaves on the left edge as a met2 pin, vdd and vss 2 um wide. The core's ports leave upwards on their met3 spines, except settle and settle_b: every path up from their spines crosses g's top track, so the decoder's settle lines come down a lane right of the load and meet the right ends of the core's settle tracks, above the rows. No digital wire crosses the capacitor array, xp, xn or g. The analog spines that leave upwards pass under the xn bus on met4 (about 0.05 fF each). The decoder's rails join vdd and vss through met4 extensions of its own straps.

The block measures 461.3 x 297.7 um (0.137 mm2) and passes DRC, LVS, extraction and the LEF check in `signoff/lesvia_channel.toml`. Its upper corner at slow_cold, on the whole extracted channel with the 1 pF load, is 4761 Hz against 4804 Hz on the extracted core with the other blocks on their schematics (signoff run of signoff/lesvia_channel.toml, 2026-12-26). The extracted wiring of the whole block is 4.75 pF, against 4.72 pF before the load was split (below); the 0.9 % that the upper corner lost is the strip's wiring and the leaves' own extracted capacitance on vo. In the clean-clone run of 2026-12-26, after the load was split, the core's configuration (the extracted core, the other blocks on their schematics) gives 4792 Hz and the whole block 4761 Hz, 0.6 % lower.

The first drawing of the top cell took each core port's x from its label less 0.2 um, but the core labels its spines at their centres, so every spine extension stood 0.2 um from its left neighbour (66 met3.2 errors in Magic, 5 m3.2 in KLayout). The extensions now sit on the spines' centres, and both decks are clean.

## Abstract

Magic's `lef write -hide` obstructs only the layers that a cell draws and, on each, only the box of what is drawn, so the first abstract left met4 and met5 open over most of the block and li1 and met1 open along its edges. The LEF script now paints Magic's obstruction layers over the whole boundary, from li1 through met5, before writing; each of those layers is then obstructed over the whole 137330 um2, with the 11 ports as pins on met2.

## The decoder's layout

The flow now places the decoder's pins on its top edge only (`PLACE_PINS_ARGS` in `flow/config.mk`), where the digital channel runs; the typed netlist came out unchanged and the worst slack moved from 0.621 to 0.619 ns. The flow inserts tap and fill cells and no decap cells, and signoff's extraction of the routed GDS in the models configuration matches the typed netlist with the kit's cell netlists, so the decoder takes its layout key there. A typed netlist with one buffer removed was refused in the same check, so the match is not vacuous.

## Settle-mode margin over mismatch

The settle-mode phase margin ended 0.9 deg above its 20 deg row at fs_hot. The loop bench was run at fs_hot over mismatch samples once, outside CI (`make settle-margin`, `signoff sim signoff/lesvia.toml loop --corner fs_hot --samples 30`). With all eight load gates on vo, the first nine samples gave 19.06 to 22.96 deg, sample 1 under the row; the run was stopped there and the design changed.

The margin grows with the loop's unity-gain frequency in settle mode, which the load sets. Four of the eight gates of lesvia_cload now sit on a node vl, joined to vo by a transmission gate while settle is low and to vref while settle is high, so C_L halves in settle mode (5.47 to 5.66 pF against 9.85 to 11.87 pF, bench block_cload on the extracted leaf) and the switched half is at vref, where vo settles, when it returns at release. On the schematic at fs_hot the margin rose from 21.3 deg to 25.9 deg with three gates switched and 28.4 deg with four. Normal operation is unchanged, apart from each switch's resistance in series with its half of the load, a zero above 5 MHz.

With the switched half, the same run over 30 mismatch samples at fs_hot (`make settle-margin`, 2026-12-26, extracted blocks, every sample run to its end) gives a settle-mode margin of 25.02 to 32.31 deg, sigma 1.85 deg, the worst again sample 1 (19.06 deg before the change), so every sample holds the 20 deg row by at least 5 deg. The nominal die gives 27.63 deg. The settle-mode unity-gain frequency over the samples is 16.9 to 22.7 kHz, and in normal operation the margin stays at 89.99 to 90.46 deg and the loop gain at 10 Hz at 38.03 to 41.16 dB.

## Three hours idle

The longrun bench holds settle high through a 40 ms operating-point transient, releases it after its 20 ms pulse and runs the idle channel for three hours (10800 s, steps of up to 5 s, gear), with the inputs and test_in at vref through 10 kohm and the 1 pF converter load (`signoff sim signoff/lesvia.toml longrun` at each corner, the runs of `make longrun`, 2026-12-26, extracted blocks). Figures are in mV against vref, out as its change from its level 10 ms after release.

| corner | gmin (S) | out 10 ms after release | out change at 1 s, 100 s, 1000 s, 3 h | out range over the 3 h | xp at 1 s, 1000 s, 3 h | xn at 3 h |
|---|---|---|---|---|---|---|
| tt | 1e-21 | 373.42 | -0.04, -0.12, +8.21, -14.88 | -17.4 to +9.2 | 0.03, -0.58, -12.91 | -12.89 |
| fs_hot | 1e-21 | 147.90 | -0.47, +1.27, +1.06, +1.45 | -0.7 to +1.7 | 0.15, -1.39, -1.59 | -1.56 |
| sf_cold | 1e-14 | 565.44 | -0.57, +1.72, +11.76, +11.06 | -8.1 to +13.5 | 0.12, 2.47, 18.35 | 18.35 |

xp and xn move together, within 0.04 mV of each other at every corner and time, so the drift is common to both floating nodes: each drains through its pseudo-resistor towards the level that the junction leakage on it sets. At fs_hot, where R Cf is seconds, they reach it within about 1000 s and stay; at tt, where R Cf is about 15 hours (2.5e15 ohm with 21 pF on the node), they still fall at about 4.4 mV an hour in the last hour, and at sf_cold they rise at about 5.9 mV an hour, with the pseudo-resistors shunted by the 1e-14 S gmin, so that corner's drift is the simulator's more than the circuit's. out wanders over a range of up to 27 mV at tt and 22 mV at sf_cold, not in one direction: vo follows xn plus the drop that the leakage current makes across the pseudo-resistor of Cf_n, and that current changes as the nodes drift. Which junctions carry the current was not separated. A wander of 27 mV at out is 0.27 mV at the input and lies at DC, below the lower corner; it takes up to 17 mV of the swing below the idle level at 1.62 V (below).

## Output level, swing and acquisition

The output bench (`signoff sim signoff/lesvia.toml output` at each corner, the runs of `make output`, 2026-12-26, extracted blocks) holds three idle channels after a settle pulse. Channel a, at the corner's supply, meets the converter's sampling switch 2 ms into the transient: a kit nfet and pfet of 2 and 4 um close onto a 1 pF capacitor that was reset to 0 V until 1 us before. Channel c is channel a without the converter, and out of channel a is read against it. Channel b, at 1.62 V, is overdriven by a differential ramp of 0.5 V/s to 10 mV on each side, and its linear range ends where out's slope falls 10 % below its slope at idle.

| corner | out idle (V) | half LSB of 12 bits (uV) | acquisition (us) | vo kick (mV) | out idle at 1.62 V (V) | swing above, below (mV) | clip high, low at 1.62 V (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.0736 | 219.7 | 5.70 | 7.49 | 1.0734 | 446, 219 | 1.620, 0.608 |
| slow_cold | 1.2116 | 197.8 | 6.27 | 9.46 | 1.2116 | 313, 231 | 1.620, 0.735 |
| fast_hot | 0.9073 | 241.7 | 4.91 | 5.92 | 0.9071 | 548, 191 | 1.585, 0.462 |
| sf_cold | 1.2656 | 197.8 | 6.27 | 9.87 | 1.2656 | 260, 261 | 1.620, 0.781 |
| fs_hot | 0.8479 | 197.8 | 4.83 | 6.15 | 0.8479 | 546, 158 | 1.491, 0.413 |

out idles at vref plus the follower's gate-source drop, from 0.848 V at fs_hot to 1.266 V at sf_cold. The sample pulls out down by 0.79 to 1.17 V for a moment, the charge through the follower's and the switch's capacitance kicks vo by 6 to 10 mV, and out is back within half an LSB 4.8 to 6.3 us after the switch closes. The smallest swing is 158 mV below idle at fs_hot (1.6 mV at the input), and 260 mV above idle at sf_cold, where the range ends 95 mV below vdd. Which device ends the range on each side was not separated.

The first run read out against its own level at the operating point, and gave 87.5 ms at fs_hot: vo there still falls by about 2 uV/ms after the operating point's settle pulse (200 uV over the 90 ms), so out crossed the half LSB again long after the kick was gone. The kick itself was within 1 uV 50 us after the switch closed. Channel c takes that drift out of the figure.

## Automatic restore blocks

The clamp, the window and the oscillator were designed as schematics and are judged alone by their block benches at every corner. The figures are in the datasheet. What failed on the way:

| block | what failed | cause | fix |
|---|---|---|---|
| clamp, window | unit currents of about 5.8 nA from a stack of four w=0.5 l=20 PMOS on ibias, where the ratio of W/L predicts 1.56 nA | narrow-width effect | the stack feeds a four-unit NMOS diode and each unit copy carries about 1.45 nA |
| clamp, window | level shifts from pairs with one wider device moved 25 mV over the corners | narrow-width effect again | identical units only, repeated in parallel |
| clamp | the lower clamp oscillated at 1.3 V peak to peak | three w=2 l=4 shift stages with poles near 1e6 rad/s sat inside its loop | the stages moved into the static reference path, with small fast units in the loop |
| clamp | the upper clamp conducted at vo = 0.65 V at fs_hot | lvt PMOS mirrors at about 25 mV of Vsg leak about as much as they carry there | regular PMOS mirrors, with matched lvt followers lowering the pair's common mode for headroom |
| clamp | limit cycle at 20 nA with 130 fF, and vo to 1.75 V with 300 fF | a weak-inversion amplifier slews at about its bandwidth times 70 mV | 300 fF and a dead-zone boost of the tail for slewing |
| clamp | 347 fA at vo at 70 C | junction perimeter of a w=4 lower device | a minimum NMOS, and an lvt PMOS upper device whose junction leaks the other way (39 to 40 fA) |
| window | flag_cut glitched at fast_hot | a w=1 l=8 hysteresis unit switched at its source kicked the tail | a w=0.5 l=4 unit, and a chatter check in the bench |
| clamp, window | inner edges up to 189 mV and clamp levels over 442 to 513 mV over ten mismatch samples at tt | w=0.5 l=1 units | w=1 l=2 units and lvt followers of four times the area |
| oscillator | spurious and missing toggles of a divide-by-two flop after a single ramp | Newton's method settles a holding latch in its other state when one step spans fast edges | two ramps (C and C/2), so clk comes straight from a comparator |
| oscillator | trips 40 us late | w=2 l=2 comparator loads put about 240 fF on the latch node | minimum loads (w=0.42 l=1) |
| oscillator | 5 mV kicks on vbn at each trip, and 4 mV on ibias at each reset | an output sink biased from vbn, and ramp b's current stack driven into triode | a push-pull output copied from the loads with every bias from ibias, and ramp b's current sent to vss once its comparator has tripped |
| oscillator | period spread of 1.32 (867 to 1145 us) over the corners | the lock pairs the MIM's high and low corners with the cold and hot corners, which moves a MIM by +13.6 and -12.6 % | each timing unit is about 88 % lvt PMOS gate in strong inversion and 12 % MIM, for a spread of 1.04 (981 to 1022 us); the period then moves 1.9 % from 1.62 to 1.98 V at tt |
| oscillator | ramps jumped back after reset and clock pulses were lost | trapezoidal integration rang on the resets | gear |

The oscillator's period over ten mismatch samples at tt ran from 945 to 1042 us (about 3 % a sigma), and the window's edges over ten samples from 315 to 402 mV (outer) and 140 to 177 mV (inner); the clamp's upper level over six samples from 454 to 497 mV. These runs were made once, outside CI.

## The restore logic in the channel's benches

A first version of the decoder's restore logic (two-flop synchronisers, the three counts and the oscillator enable, 23 flops and 126 cells after the flow on a 60 um die) passed its Icarus cases and the flow's timing, and a channel with it and the three blocks was simulated, but neither is in the channel yet, because the channel's benches could not simulate it within CI's time:

| decoder in a single channel, 40 ms operating-point transient at tt | netlist expansion | analysis | iterations |
|---|---|---|---|
| the combinational decoder, no restore blocks | 2.8 s | 11.6 s | 13682 |
| the grown decoder extracted from its routed GDS (1537 transistors, 6381 capacitors), with the clamp | 47 s | 151 s | 11961 |
| the same with the window, or with all three blocks | 47 s | 215 s, 224 s | 15896, 15436 |
| the grown decoder typed from its gate netlist with the kit's cell netlists, with the clamp | 90 s | 88 s | 13032 |
| the grown decoder as XSPICE gates of its cells' Liberty functions, no restore blocks | 2.3 s | 44.7 s | 45371 |

Each run of every bench of the models configuration starts with such a transient, and there are about a hundred runs in CI, so the transistor-level decoder would take CI past an hour on 8 cores. With the XSPICE gates and the restore blocks, the power bench at tt ended with "Transient op failed, timestep too small" after 15 minutes; with the gates alone and the settle pin released by its coupling capacitor inside the transient, the power bench's operating point had not finished after 7 minutes, against 26 s with the combinational decoder. A plain transient from zero of one channel with the clamp and the gates covered the same 40 ms in 11 s, and the power bench with the gates and its settle pin held low through the operating-point transient finished in 10.7 s, while with the transient cut to 15 ms, so that settle stayed high to its end, it failed with "timestep too small" after 5.6 minutes. The stall therefore comes with settle high inside that transient through the gates' bridges; a band of 0.3 to 0.7 vdd on the input bridges, 100 ns output edges, or optran steps of 5 us or 500 ns in place of 50 us did not end it within 7 minutes (power bench at tt, `signoff sim` and plain ngspice runs of its deck, 2026-12-26). Why was not found. Until it is, the channel keeps the combinational decoder, and the restore blocks are judged on their own.

## CI time

The first clean-clone run of `.ci/run` with every block drawn took 3495 s, against 1193 s at the previous landing. Every analysis in the benches takes its own operating point from ngspice's transient operating point, so each `op`, `ac` or `noise` command ran the whole 80 ms power-up transient again (three times in each of the 30 cmrr samples, nine times in each noise run), the extracted leaves and decoder added 7 to 18 % to each run (cmrr at tt 290 s against 264 s with the leaves on their schematics, ac at tt 86 s against 73 s with the design before this work, runs alone or four side by side), and the settle bench, whose rows come last in the models configuration, started after 19 minutes and ran 11. Three changes brought it under the specification's 30 minutes:

| change | effect on one run | figures moved |
|---|---|---|
| operating-point transient of 40 ms with 50 us steps and a 20 ms power-up settle pulse (30 nF coupling capacitor), in place of 80 ms, 20 us and 40 ms | cmrr at tt 138 s to 88 s (50 us alone), ac at sf_cold 52 s | cmrr at tt 90.238 to 90.237 dB; ac at sf_cold gain 39.794 dB and f_high 4768 Hz as before, f_low 0.000853 to 0.000856 Hz |
| settle-mode operating points by Newton's method before the transient fallback (settle bench, and the loop bench's settle-mode run), since the conducting stacks make that point well posed | settle at fs_hot 669 s to 118 s, loop at fs_hot 243 s to 77 s | settle recovery within 0.08 mV, release step and xp offset unchanged to 0.01 mV; settle-mode margin 27.62 to 27.63 deg |
| settle transient with steps of up to 1 ms in place of 200 us | part of the above | under 0.04 mV on every settle figure |

The settle bench also moved ahead of the block benches in the configuration. The figures in the table are from `signoff sim` runs of the benches alone or a few side by side, 2026-12-26. The second clean-clone run, with the first change only, took 2134 s, and the CI of the landing with all three took 1845 s.

On 2026-12-26 a `make test` in a working tree of that same landing took 849 s on 8 cores, with one ngspice run of another bench beside it for its first three minutes and nothing after; why the landing's CI took more than twice as long was not found. In that run the benches of `signoff/lesvia.toml` took 4039 core-seconds (the sum of each ngspice run's time), cmrr 1386 of them, noise 837 and settle 745, and the five other configurations ended within 61 s of their start. cmrr ran an `op` for its checks and then two ac runs, each of which takes its own 40 ms operating-point transient again, so three transients a sample. It now checks the operating point by the differential gain at 50 Hz, which a vo far from vref or a settle pulse still running (a lower corner in kilohertz) moves far from 100, and runs two transients a sample; testmode's second `op`, which only checked that inject reached the switches, gave way to a check on the gain from test_in in the same way. Both give the same figures to the digit (cmrr samples 1 and 2 at tt 87.0883 and 91.2058 dB before and after, testmode's gain error at tt -0.00720624 dB), and cmrr's benches fell from 1386 to 820 core-seconds.

| run | time |
|---|---|
| `make test` in a working tree, the landing's code, one other ngspice run beside it for three minutes | 849 s |
| `.ci/run` in a clean clone with an empty HOME, cmrr and testmode with one transient fewer | 734 s (signoff/lesvia.toml spec 589 s) |
| the same on the commit that records these figures, nothing else running | 658 s (spec 520 s), every figure of every configuration the same as in the run above |
| `.ci/run` in a clean clone with an empty HOME, with automatic restore's three block benches and the core's port cs, nothing else running | 786 s (signoff/lesvia.toml spec 633 s) |
| the same with only the datasheet, README, design notes, review table and the datasheet table's condition text changed, nothing else running | 1434 s (spec 1199 s), every row of the datasheet table the same as in the run above |

The core's port cs adds a spine to its drawing, and the re-extracted core moved f_high at fs_hot from 4388 to 4380 Hz, f_low at fs_hot from 0.0018 to 0.0017 Hz, the worst CMRR sample from 86.5 to 87.1 dB and the core's own upper corner at slow_cold from 4792 to 4791 Hz (both clean-clone runs of 2026-12-26).

The run of 1434 s simulated the same netlists as the run of 786 s and gave the same figures; why it took 1.8 times as long on the same 8 cores was not found.
