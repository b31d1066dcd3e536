# Lesvia biopotential input channel

Lesvia is one AC-coupled, low-noise input channel for ECG and EEG electrodes on SKY130, delivered as a hard block. It amplifies the difference of two electrode voltages by 40 dB over a band from below 1 Hz to above 2 kHz, with an input-referred noise near 2.6 uVrms over 1 Hz to 1 kHz on about 10 uW, and drives the 1 pF input of the converter that follows. Three static pins let a production tester read the noise floor and the gain without electrodes, and bring the channel back within milliseconds after an electrode event. There is no trim, and every figure below is untrimmed.

## Block diagram

```
           Cin_p 100 u                     Cf_p 1 u || PR_p(g)
 in_p ──┬────||─────────────┬─ xp ─────────────||──────────────── vref
        Ssp(vref)           ├─ Ctd 1 u ─ vref
                            │      ┌─────┐
                            └──────┤+    │
                                   │ OTA ├── vo ──┬── SF ── out ── 1 pF (converter)
                            ┌──────┤-    │        ├── C_L
           Cin_n 100 u      │      └─────┘        │
 in_n ──┬────||─────────────┼─ xn ─────||─────────┘
        Ssn(vref)           │      Cf_n 1 u || PR_n(g)
 test_in ─ Sti ─┬─ Ct 1 u ──┘
 vref ──── Str ─┘
 test_short, test_inject, settle ─ lesvia_testctl ─ switch gates, lesvia_settle ─ g
 ibias ─ lesvia_bias ─ OTA, SF, settle driver
```

Each input sees 100 MIM units of 200 fF (Cin, 20 pF), and the feedback capacitor Cf is one unit, so the midband gain is Cin/Cf = 100 (40 dB). The OTA is a folded cascode with a wide, long PMOS input pair in weak inversion and long NMOS fold sinks, which hold the thermal floor and the 1/f noise down. Stacked PMOS pseudo-resistors (PR) across each Cf set the lower corner far below 1 Hz, an 11 pF load C_L at the OTA output sets the upper corner near 4.5 kHz, and a PMOS source follower (SF) drives out. The pseudo-resistors' gates share one line g, which the settle driver holds at vdd in normal operation.

## Pins

| pin | type | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| in_p, in_n | analog input | electrodes, at any DC level between the rails |
| vref | analog input | common-mode reference, 0.7 V, from the system |
| ibias | analog input | 250 nA sunk from the block by the system |
| out | analog output | follower output, loaded by the 1 pF converter input |
| test_short | digital input | high: both inputs shorted to vref; weak pull-down |
| test_inject | digital input | high: inputs shorted and test_in reaches Ct; weak pull-down |
| test_in | analog input | the tester's step, held at vref outside the step test |
| settle | digital input | high: both pseudo-resistors conduct, the floating nodes return to vref and half of the output load moves to vref; weak pull-down |

The three digital pins are static. An open pin reads as low, because each carries a pull-down of about 10 nA while it is high.

## Operating modes

| test_short | test_inject | settle | mode |
|---|---|---|---|
| 0 | 0 | 0 | normal: out = vref + offset + 100 (in_p - in_n) in band |
| 1 | 0 | 0 | noise floor: inputs shorted to vref, out carries the channel's own noise |
| x | 1 | 0 | step test: inputs shorted, out moves by -Ct/Cf = -1 (0 dB) times the step on test_in |
| x | x | 1 | settle: the lower corner rises to kilohertz, every stored charge on Cf and the floating nodes drains, and half of the output load moves to vref |

The decoder gives short = test_short or test_inject, inject = test_inject, and buffers settle. In the step test the designed gain is the normal gain scaled by Ct/Cin = 1/100. The measured gain of a 20 mV step is -0.967 to -0.971 over the five corners (bench channel), 0.26 dB below 0 dB because the normal gain itself is 39.7 dB, and the test-mode gain matches the scaled normal gain within 0.008 dB (bench testmode).

## Electrical characteristics

Over the five corners of the table below unless a condition says otherwise, vref = 0.7 V, ibias = 250 nA, out loaded with 1 pF. Figures come from the signoff run of `signoff/lesvia.toml` in the clean-clone run of `.ci/run` of 2026-12-26. Every block in those benches is the extraction of its own layout (capacitance only): the core, the load, the follower and the test switches from their drawings and the decoder from the flow's GDS. The benches therefore see each block's own parasitics but not the wires between the blocks, which only the whole block's configuration sees (below). The rows marked schematic block hold one block from its own file, and those marked extracted block one extracted block alone. The clamp, window and oscillator rows are those of automatic restore's blocks, which are not in the channel yet (below). The table is typed by `scripts/datasheet_table.py` from that run's values.

| corner | process | vdd (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 | 27 | typical |
| slow_cold | ss | 1.62 | 0 | high |
| fast_hot | ff | 1.98 | 70 | low |
| sf_cold | sf | 1.62 | 0 | high |
| fs_hot | fs | 1.62 | 70 | low |

| parameter | condition | min | typ (tt) | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| midband gain | peak of the .ac response, in_p - in_n to out | 39.72 | 39.75 | 39.79 | dB | 39 to 41 | extracted blocks in the channel |
| lower -3 dB corner | settle low, about 20 ms after a settle pulse; cold corners at gmin 1e-14 S give an upper bound | 3.493e-08 | 3.493e-08 | 0.001721 | Hz | at most 1 | extracted blocks in the channel |
| upper -3 dB corner | 1 pF converter load | 4380 | 4656 | 4768 | Hz | at least 2000 | extracted blocks in the channel |
| input-referred noise, 1 Hz to 1 kHz | inputs at vref through 100 ohm, pseudo-resistors' noise counted | 2.516 | 2.576 | 2.696 | uVrms | at most 5 | extracted blocks in the channel |
| noise with test_short high against normal mode | input pins open | 0.09608 | 0.1447 | 0.4424 | % | -15 to 15 | extracted blocks in the channel |
| CMRR at 50 Hz | 30 fixed-seed mismatch samples at tt, MIM mismatch included | 87.06 | 91.89 (median) | 109.9 | dB | at least 44 | extracted blocks in the channel |
| supply power | vdd 1.8 V, reference current included | 10.3 | 10.3 | 10.3 | uW | at most 12 | extracted blocks in the channel |
| test-mode gain error | test_inject high, against the normal gain times Ct/Cin | -0.007632 | -0.00667 | -0.005946 | dB | -0.5 to 0.5 | extracted blocks in the channel |
| transient gain | 1 mV differential sine at 500 Hz with the test sequence | 39.66 | 39.7 | 39.7 | dB | 39 to 41 | extracted blocks in the channel |
| phase margin | loop broken between vo and vfb | 90.13 | 90.18 | 90.3 | deg | at least 60 | extracted blocks in the channel |
| loop gain at 10 Hz | loop broken between vo and vfb | 40.36 | 42.54 | 42.77 | dB | at least 30 | extracted blocks in the channel |
| phase margin with settle high | loop broken between vo and vfb | 27.64 | 43.54 | 51.18 | deg | at least 20 | extracted blocks in the channel |
| out 10 ms after a 20 ms settle pulse | worst of a 300 mV differential and 0.5 V common steps | -0.001 | -0.001 | 0.067 | mV | -10 to 10 | extracted blocks in the channel |
| out 1 s after the settle pulse | the same steps | -0.0099 | -0.004 | 0.063 | mV | -10 to 10 | extracted blocks in the channel |
| step of out at the release of settle | worst of four channels | -0.9524 | -0.888 | -0.7915 | mV | -20 to 20 | extracted blocks in the channel |
| xp against vref after the pulse | settle low, the second after release | 0.03655 | 0.03655 | 1.558 | mV | at most 50 | extracted blocks in the channel |
| OTA open-loop gain at 10 Hz | with its bias, load and follower | 78.95 | 80.49 | 80.67 | dB | at least 76 | schematic block |
| pseudo-resistance of one stack | ends at vref, gate at vdd | 2.685e+13 | 2.465e+15 | 2.465e+15 | ohm | at least 2.5e+12 | schematic block |
| smallest Vds less Vdsat | signal-path devices of the OTA and follower | 54.95 | 65.65 | 72.49 | mV | at least 0 | schematic block |
| outer window edge, nearest to vref | either side, either direction | 342.1 | 354.6 | 354.6 | mV | at least 300 | schematic block |
| outer window edge, farthest from vref | either side, either direction | 352.7 | 372.9 | 388.3 | mV | at most 450 | schematic block |
| inner window edge, nearest to vref | either side, either direction | 141.4 | 144.2 | 146.6 | mV | at least 120 | schematic block |
| inner window edge, farthest from vref | either side, either direction | 152.9 | 158.4 | 162.8 | mV | at most 180 | schematic block |
| cut-off detector level | vdd - cs where the flag rises | 147.8 | 155.9 | 161.5 | mV | 80 to 250 | schematic block |
| supply current of the window | vo at vref | 32.59 | 33.93 | 38.75 | nA | at most 60 | schematic block |
| upper clamp level above vref | at the OTA's overload current | 456 | 482.6 | 489.1 | mV | at least 450 | schematic block |
| lower clamp level below vref | at the OTA's overload current | 453.5 | 494.5 | 524.8 | mV | at least 450 | schematic block |
| vdd less vo at the upper clamp level |  | 439.4 | 617.4 | 790.9 | mV | at least 400 | schematic block |
| clamp leakage at vo | largest over vref +-250 mV | 0.01041 | 0.3782 | 40.12 | fA | at most 100 | schematic block |
| supply current of the clamp | vo inside its range | 40.97 | 42.67 | 48.82 | nA | at most 60 | schematic block |
| restore clock period |  | 980.6 | 1007 | 1022 | us | 900 to 1100 | schematic block |
| oscillator supply current, running |  | 15.9 | 19.01 | 29.86 | nA | at most 100 | schematic block |
| oscillator supply current, enable low |  | 1.18 | 4.99 | 44.93 | pA | at most 200 | schematic block |
| restore clock edge, 10 to 90 % | 100 fF load | 1.588 | 2.055 | 3.34 | ns | at most 30 | schematic block |
| shortest clock phase | a stop during the first pulse included | 481.8 | 495 | 501.4 | us | at least 200 | schematic block |
| pull-down current of a test pin | pin held at vdd (test_short, test_inject and settle alike) | 9.578 | 10.15 | 10.78 | nA | 5 to 20 | extracted block |
| output load at vo = 0.4 V |  | 9.852 | 10.36 | 10.59 | pF | 8.8 to 13.2 | extracted block |
| output load at vo = 1.1 V |  | 11.7 | 11.82 | 11.87 | pF | 8.8 to 13.2 | extracted block |
| follower output pole | 1 pF converter load, vo at vref | 1.248e+06 | 1.33e+06 | 1.386e+06 | Hz | at least 1e+06 | extracted block |
| model noise against the transistors | input-referred, 1 Hz to 1 kHz, same corner | -4.738 | -3.001 | -2.257 | % | -20 to 20 | model |

The upper corner at slow_cold with the 1 pF load on the whole extracted block, wires between the blocks included, is 4761 Hz, judged by `signoff/lesvia_channel.toml` with DRC, LVS, extraction and the LEF check of the whole block; on the extracted core with the other blocks on their schematics it is 4791 Hz (`signoff/lesvia_core.toml`). Both are from the same clean-clone run of 2026-12-26.

The noise row includes the pseudo-resistors' own noise, which ngspice leaves out because the kit's junctions are silent. The bench adds 4kT Re(Y) of each stack through the transimpedance from xp and xn to out. Without it the noise is 2.67 uVrms at its worst corner (fs_hot), and the stacks add 0.07 uVrms at tt and 0.40 to 0.44 uVrms at fs_hot and fast_hot.

At 0 C ngspice finds no operating point with the kit's junction model below a gmin of 1e-14 S, so slow_cold and sf_cold run at 1e-14 S, which shunts the pseudo-resistors. Their lower corner is therefore an upper bound.

The lower corner at tt (3.5e-8 Hz) and at the cold corners (8.5e-4 Hz) is set by the junction leakage that the kit's models carry and, when cold, by the simulator's gmin, far below anything that a die would show: no real pseudo-resistor is known to its leakage to that precision, and the figure is not a property that an application can rely on. The table's lower corner is taken about 20 ms after a settle pulse. At rest, one stack at fs_hot (2.685e13 ohm, pseudo-resistance row) with Cf gives about 0.03 Hz, which bounds it, more than a decade inside the 1 Hz row.

## Linearity and supply rejection

The output follows the input within 0.15 % THD up to 1 mV peak differential at every corner, and the gain of a 100 Hz sine falls by under 0.05 dB up to 1.5 mV. fs_hot distorts most and sets the linear range, which ends near 1.8 mV peak differential (out swinging about 180 mV) for 1 % THD. The figures come from one run of the linearity bench at each corner (`signoff sim`, the targets of `make linearity` and the other three corners, extracted core with the other blocks on their schematics, 2026-12-25), with the harmonics up to the fifth fitted over the last two periods of each 40 ms step.

| input, peak differential | THD at tt | THD at fs_hot | gain at fs_hot |
|---|---|---|---|
| 0.5 mV | 0.021 % | 0.052 % | 39.72 dB |
| 1 mV | 0.049 % | 0.14 % | 39.71 dB |
| 1.5 mV | 0.094 % | 0.42 % | 39.69 dB |
| 2 mV | 0.22 % | 1.50 % | 39.60 dB |
| 2.5 mV | 0.79 % | 3.51 % | 39.41 dB |
| 3 mV | 2.32 % | 5.57 % | 39.19 dB |

The other corners distort less than fs_hot at every amplitude (`doc/design_notes.md`, Distortion and supply rejection).

The supply rejection at 50 Hz, the differential gain over the gain from vdd to out, is 75.5 dB at fs_hot, 75.8 dB at fast_hot, 76.0 dB at sf_cold, 76.4 dB at tt and 76.4 dB at slow_cold (`make psrr`, bench psrr, extracted core with the other blocks on their schematics, 2026-12-25). vref and ibias are ideal in that bench, so their own noise and ripple are not counted.

## Output level, swing and acquisition

out idles at vref plus the follower's gate-source drop, so its DC level moves by about 0.42 V over the corners. The converter that follows must take it as it is or sample it against a level of its own; the table gives it at the corner's supply and at 1.62 V, and the swing that remains above and below it at 1.62 V before out's slope falls 10 % below its slope at idle. The acquisition time is how long out takes to come back within half an LSB of a 12-bit converter over the supply (vdd/8192) after the converter's 1 pF sampling capacitor, reset to 0 V, is switched onto it by a kit nfet and pfet of 2 and 4 um; the kick is how far that moves vo. All from the output bench at each corner (`make output`, `signoff sim signoff/lesvia.toml output`, 2026-12-26, extracted blocks), out read against an idle copy of the channel without the converter.

| corner | out idle (V) | out idle at 1.62 V (V) | swing above idle at 1.62 V (mV) | swing below idle at 1.62 V (mV) | acquisition to half an LSB (us) | kick on vo (mV) |
|---|---|---|---|---|---|---|
| tt | 1.074 | 1.073 | 446 | 219 | 5.7 | 7.5 |
| slow_cold | 1.212 | 1.212 | 313 | 231 | 6.3 | 9.5 |
| fast_hot | 0.907 | 0.907 | 548 | 191 | 4.9 | 5.9 |
| sf_cold | 1.266 | 1.266 | 260 | 261 | 6.3 | 9.9 |
| fs_hot | 0.848 | 0.848 | 546 | 158 | 4.8 | 6.1 |

The smallest swing is 158 mV below idle at fs_hot, 1.6 mV at the input, in line with the linear range above. Allow at least 7 us from the sampling switch closing to the end of acquisition. Over hours out's idle level wanders by up to 27 mV as the floating nodes drift with leakage (`doc/design_notes.md`, Three hours idle), so a converter that reads out against a fixed level should leave that much of the swing unused.

## Typical curves

![gain against frequency at the five corners](gain_corners.png)

![input-referred noise density, transistors and model, tt](model_noise_density.png)

![out around a settle pulse after electrode steps, fs_hot](settle_waveforms.png)

## Sequences

Power-up. Raise vdd, vref and ibias, then hold settle high for 20 ms and release it. Out comes within 50 mV of its operating point 89 us after a 10 us supply ramp at tt and 136 us at fs_hot (`make powerup`, extracted core with the other blocks on their schematics, 2026-12-25), but xp and xn start wherever the ramp leaves them and, without the pulse, return through the pseudo-resistors over minutes at 70 C, and over hours or longer at room temperature and below: each carries about 21 pF, which with one stack of the pseudo-resistance row gives a time constant of about 9 minutes at fs_hot and about 14 hours at tt.

Electrode events. After an electrode step of up to 0.5 V on the inputs (the settle bench's 300 mV differential and 0.5 V common steps) and after every change of the test pins, apply a settle pulse of 20 ms. Out is then within 0.1 mV of its settled level 10 ms after release, and the release itself steps out by under 1 mV (rows above). A larger downward step can leave out at its low rail after the pulse. One electrode moving from vdd to vss does so at 0 C and at tt, and the largest downward step on one electrode that 20 ms recovers at sf_cold is 0.6 V (`doc/design_notes.md`, Large downward electrode steps). While settle is high, half of the output load sits at vref instead of vo, which doubles the loop's bandwidth in that mode and holds its phase margin above 20 degrees over mismatch. vref therefore takes that half's charge when the pulse starts, about 5.5 pF times the distance of vo from vref.

Noise floor test. With the inputs idle, raise test_short, apply a settle pulse, and read out. The noise with the input pins open agrees with the normal-mode noise within 0.4 % at every corner (row above).

Step test. Hold test_in at vref, raise test_inject, apply a settle pulse, then step test_in. Out moves by -1 times the step in band. Return test_in to vref before test_inject falls, because a step left on Ct when the mode changes decays only through the pseudo-resistor, for seconds at 70 C and hours when cold.

## Behavioural model

`model/lesvia_channel.va` is a continuous-time Verilog-A model, compiled with OpenVAF, with the channel's pins (in_p, in_n, vref, test_in) and the decoder's outputs (short, inject, settle) as inputs. It carries the midband gain, both corners as first-order poles, the step-test gain, and the input-referred white and 1/f noise densities with the flicker exponent. The model bench takes every parameter from block simulations at the corner (the OTA alone for its noise and transconductance, one stack alone for its resistance, the capacitors from the extracted core) and compares the model's input-referred noise with the transistors'.

| parameter | meaning | tt value | taken from |
|---|---|---|---|
| gain | midband gain, out over in_p - in_n | 97.16 | Cin/Cf of the extracted core, times the closed-loop factor from the OTA's open-loop gain and beta, times the follower's gain |
| test_gain | gain magnitude from test_in in the step test | 0.971 | Ct/Cf with the same factors |
| f_low | lower corner, settle low | 3.1e-4 Hz | one stack's resistance (2.56e15 ohm) with Cf |
| f_low_settle | lower corner, settle high | 15.5 kHz | one stack's on resistance (5.1e7 ohm) with Cf |
| f_high | upper corner | 4828 Hz | where the OTA's open-loop gain into its load (C_L, the feedback network, the follower and 1 pF) falls to 1/beta |
| vn_white | input-referred white noise density | 9.52e-16 V2/Hz | OTA .noise, times the square of the noise gain 1.062 |
| vn_flicker | input-referred 1/f density at 1 Hz | 4.56e-13 V2/Hz | OTA .noise, times the square of the noise gain |
| af | flicker exponent | 0.859 | fit of the OTA's .noise over 1 Hz to 1 kHz |
| vout_offset | out less vref at rest | 0.374 V | the OTA and follower alone |
| vth | threshold of short, inject and settle | 0.9 V | fixed |

The model's input-referred noise is 2.2 to 4.7 % below the transistors' at the five corners (row model_noise above), its midband gain within 0.05 dB of the transistors' and its upper corner within 2.8 % (model bench, same run). The stacks' own noise, 0.1 % of the noise power at tt and 2.7 % at fast_hot, is not in the model. That explains part of the difference at the hot corners, and the rest was not separated. Its lower corner is the equilibrium figure of one stack and does not reproduce the channel's, which lies far lower at tt and is an upper bound when cold (`doc/design_notes.md`, Lower corner of the model). A 100 s record of the model's output noise matches its .noise within 0.2 % over 1 Hz to 1 kHz (`make model-records`, tt, 2026-12-25).

## Test logic

The decoder `lesvia_testctl` is written in SystemVerilog (`rtl/lesvia_testctl.sv`), synthesised and routed by the kit's stock OpenROAD flow (sky130hd), and the routed netlist is typed back into `spice/lesvia_testctl.sp`, so the transistor channel runs the routed logic.

The decoder is combinational and timed against a 10 ns virtual tester clock with 4 ns input and output delays, a buf_2 driver on each pin and 100 fF on each output. Over the flow's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate, the routed block has a worst slack of 0.619 ns and no routing violation (bench flow). Its testbench drives every pin combination from every other and a power-up with open pins and pull-downs, with no failure, and one ngspice run with the RTL in d_cosim drives the Verilog-A model through the four modes and checks the gain of each (bench logic). Both are from the clean-clone run of 2026-12-26.

## Hard block

The channel is delivered as the cell `lesvia_channel`, 461.3 x 297.7 um (0.137 mm2). The core (capacitor array, OTA, bias, pseudo-resistors and settle driver, 459.8 x 216.5 um) fills the lower part, with its common-centroid capacitor array on the left and the transistor rows on the right. The strip above it holds, from left to right, the decoder, the test switches, the follower and the output load, so that no digital wire crosses the capacitor array, the floating nodes xp and xn, or the pseudo-resistors' gate line g. vss alone ties the substrate.

Every port is a met2 pin on the left edge. vdd and vss are 2 um wide, the others 0.4 um.

| pin | y of its centre (um) | pin | y of its centre (um) |
|---|---|---|---|
| vss | 219.05 | ibias | 231.45 |
| vdd | 222.65 | test_in | 233.85 |
| in_n | 225.45 | out | 235.05 |
| in_p | 226.65 | test_short | 295.05 |
| vref | 227.85 | test_inject | 296.25 |
| | | settle | 297.45 |

The LEF abstract (`make channel`, written by Magic into `build/layout/lesvia_channel.lef`) is of CLASS BLOCK, with each pin on its own net's metal and obstructions over the whole block on li1 and met1 through met5. No wire of the chip may cross the channel: a 1.8 V edge coupled through 0.1 fF onto the 21 pF of xp moves it by 9 uV, which the channel amplifies like an input of 9 uV, three times its noise floor.

![the whole block with its leaves](lesvia_channel_layout.png)

![the drawn core](lesvia_core_layout.png)

## Automatic restore blocks

Automatic restore will let the channel find its own overload and fire its own settle pulse. Its three analog blocks are built as schematics and judged alone by their block benches, with the figures in the table above (clean-clone run of 2026-12-26). They are not in the channel yet, and neither are the restore logic and the pins auto_settle and overload, so the channel still restores only when the host drives settle.

| block | function | figures at the five corners |
|---|---|---|
| lesvia_clamp | holds vo beyond the outer window and off vdd, so that an overload leaves the feedback charge alone | 453.5 to 524.8 mV from vref at the OTA's overload current (0.55 uA), at least 439 mV below vdd, leakage at vo at most 40 fA, 41 to 49 nA |
| lesvia_window | four continuous-time comparators on vo and a cut-off detector on cs, with a few mV of hysteresis | outer edges 342 to 388 mV from vref, inner edges 141 to 163 mV, cut-off at 148 to 162 mV below vdd, 33 to 39 nA |
| lesvia_osc | the gated clock that the restore logic counts, its comparators on tails of a few nA | 980.6 to 1022 us, 16 to 30 nA running, at most 45 pA with its enable low |

The oscillator's timing capacitors are mostly lvt PMOS gate with an eighth of MIM, because the MIM alone spreads its period by a ratio of 1.32 over the lock's capacitor corners (`doc/design_notes.md`, Automatic restore blocks). Its period therefore moves 1.9 % from 1.62 to 1.98 V at tt, and its ramps follow most of any supply noise.

## Figures not met

Every row of the specification is met, and so are both stretch rows: the input-referred noise is at most 2.70 uVrms against the stretch row's 3 uVrms, and the lower corner at most about 0.03 Hz at rest (fs_hot, Electrical characteristics) against 0.5 Hz. The three design attempts on the noise stretch row are recorded in `doc/design_notes.md`.

At the cold corners the lower corner is an upper bound, because ngspice needs a gmin of 1e-14 S there. Every block of the channel is drawn, and the whole block passes DRC, LVS, extraction and its LEF check. Automatic restore is built only as its three blocks, and the chopped variant of the channel is not built yet; both stand in `signoff/pending` with their reasons.
