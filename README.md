# Lesvia

Lesvia is a microwatt, low-noise biopotential input channel for ECG and EEG electrodes on SKY130, delivered as a hard block. Two 20 pF MIM input capacitors block the electrode offset, and a PMOS-input folded-cascode OTA with a 200 fF feedback capacitor gives a gain of 100 (40 dB). Stacked PMOS pseudo-resistors across the feedback capacitors set the lower corner, an 11 pF load at the OTA output sets the upper corner, and a PMOS source follower drives the 1 pF input of the converter that follows. Two static test pins let a production tester read the noise floor and the gain without electrodes, and a settle pin brings the channel back within milliseconds after an electrode event.

```
           Cin_p 100 u                     Cf_p 1 u || PR_p(g)
 in_p ──┬────||─────────────┬─ xp ─────────────||──────────────── vref
        Ssp(vref)           ├─ Ctd 1 u ─ vref
                            │      ┌─────┐
                            └──────┤+    │
                                   │ OTA ├── vo ──┬── SF ── out ── 1 pF (converter)
                            ┌──────┤-    │        ├── C_L
           Cin_n 100 u      │      └─────┘        │ (vo and vfb are joined in the channel)
 in_n ──┬────||─────────────┼─ xn ─────||─────────┴ vfb
        Ssn(vref)           │      Cf_n 1 u || PR_n(g)
 test_in ─ Sti ─┬─ Ct 1 u ──┘
 vref ──── Str ─┘
 test_short, test_inject, settle ─ lesvia_testctl ─ switch gates, lesvia_settle ─ g
 ibias ─ lesvia_bias ─ OTA, SF, settle driver
```

Every block is a hand-written SPICE subcircuit under `spice/` at transistor level on the kit's models, except `lesvia_caps.sp`, which `scripts/gen_caps.py` types out, and `lesvia_testctl.sp`, which `flow/type_netlist.py` types from the decoder's routed netlist (the RTL is `rtl/lesvia_testctl.sv`). Sizes come from the gm/ID, intrinsic gain and noise tables in `doc/tables/`, which `scripts/gmid_tables.py` derives from ngspice (`make tables`); the tables that set the input pair are plotted in `doc/gmid_input_pair.png`.

Every block is drawn. The core (`lesvia_core`: capacitor array, OTA, bias, both pseudo-resistors and the settle driver) is drawn by `layout/lesvia_core.py`, the load, the follower and the test switches each by a short script of their own, all with the device functions of `layout/devices.py`, and the decoder is the OpenROAD flow's routed GDS. `layout/lesvia_channel.py` places them in the hard block `lesvia_channel` (461.3 x 297.7 um, 0.137 mm2, `doc/lesvia_channel_layout.png`) with every port as a pin on its left edge, and Magic writes its LEF abstract, which obstructs the whole block from li1 through met5. GDS, LEF and extraction go to `build/` and are never committed.

Automatic restore, with which the channel finds its own overload and fires its own settle pulse, is built so far as three blocks on their schematics, each judged alone at every corner by a short bench: `lesvia_clamp` holds vo about 0.5 V from vref on each side so that an overload leaves the feedback charge alone, `lesvia_window` watches vo with four continuous-time comparators (edges 300 to 450 mV and 120 to 180 mV from vref) and the core's new port cs with a cut-off detector, and `lesvia_osc` is the gated clock of about 1 kHz that the logic will count. They are not in the channel yet, and neither are the restore logic and the pins auto_settle and overload; `signoff/pending` says why.

## Sign-off

`signoff`, the machine's sign-off command, is a tool this project needs: it judges every row of the specification from the project's benches and layout. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list `signoff/pending`, which CI prints and which holds every row and part not met or not built yet, with its reason.

- `signoff/lesvia_channel.toml` judges the whole block: DRC in KLayout and Magic, LVS against every block's file with the kit's standard-cell netlist for the decoder, capacitance extraction, the LEF check, and the locked upper-corner row at slow_cold on the whole extracted channel with its 1 pF load.
- `signoff/lesvia_core.toml`, `lesvia_cload.toml`, `lesvia_sf.toml` and `lesvia_testsw.toml` judge each drawn block alone: DRC, LVS, extraction and one row on the extracted block at every corner of its lock.
- `signoff/lesvia.toml` judges the whole channel at the lock's five corners. Every block in its benches is the extraction of its own layout (the decoder's from the flow's GDS), so the benches see each block's parasitics but not the wires between the blocks, which only `signoff/lesvia_channel.toml` sees.

The last run of each, in the clean-clone run of `.ci/run` of 2026-12-26 (786 s on 8 cores), gave SIGNOFF PASS: the core and the three leaves with DRC, LVS, extraction and their rows (the core's upper corner 4791 Hz at slow_cold, and over the leaves' five corners a load of 9.85 to 11.87 pF, a follower pole of at least 1.25 MHz and pull-downs of 9.58 to 10.78 nA), the whole block with its LEF check and an upper corner of 4761 Hz at slow_cold on the whole extracted block, and `signoff/lesvia.toml` with all 46 of its rows, the 16 rows of automatic restore's blocks among them, both stretch rows and its three planted faults. The lock check was not applicable there, because that clone had no `../shared/lock` beside it; in the working tree it passes.

## Results

`doc/datasheet.md` gives every row with its minimum, typical and maximum over the corners, its condition and its source, with the linearity, supply rejection, output levels, sequences and the model's parameters. All figures below come from the run of `signoff run signoff/lesvia.toml` in the clean-clone run of `.ci/run` of 2026-12-26, with the worst value over the five corners of the lock (tt, slow_cold, fast_hot, sf_cold, fs_hot) unless a corner is named. Every block in its benches is the extraction of its own layout, except the rows marked schematic, whose benches instantiate blocks from their own files, and the rows marked leaf, whose benches hold one extracted block alone.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| midband gain | 39 to 41 dB | 39.72 dB | fs_hot | ac |
| input-referred noise, 1 Hz to 1 kHz, pseudo-resistors counted | at most 5 uVrms (stretch 3 uVrms) | 2.70 uVrms (2.67 without the pseudo-resistors) | fs_hot | noise |
| lower -3 dB corner | at most 1 Hz (stretch 0.5 Hz) | 0.0017 Hz shortly after a settle pulse, about 0.03 Hz at rest (one stack's 2.7e13 ohm with Cf) | fs_hot | ac, block_pseudores |
| upper -3 dB corner, 1 pF load | at least 2 kHz | 4.38 kHz | fs_hot | ac |
| CMRR at 50 Hz, 30 mismatch samples | at least 44 dB | 87.1 dB | tt, sample 27 | cmrr |
| supply power | at most 12 uW | 10.30 uW | tt | power |
| test-mode gain error | within 0.5 dB | -0.008 dB | fs_hot | testmode |
| whole-channel transient gain | 39 to 41 dB | 39.66 dB | fs_hot | channel |
| phase margin | at least 60 deg | 90.1 deg | fast_hot | loop |
| loop gain at 10 Hz | at least 30 dB | 40.4 dB | fs_hot | loop |
| phase margin with settle high | at least 20 deg | 27.6 deg | fs_hot | loop |
| OTA open-loop gain at 10 Hz (schematic) | at least 76 dB | 78.9 dB | fs_hot | block_ota |
| pseudo-resistance of one stack at vref, gates at vdd (schematic) | at least 2.5e12 ohm | 2.7e13 ohm | fs_hot | block_pseudores |
| smallest headroom, Vds less Vdsat (schematic) | at least 0 mV | 54.9 mV | fast_hot | block_bias |
| pull-down of test_short, test_inject and settle (leaf) | 5 to 20 nA | 9.58 to 10.78 nA | slow_cold, fast_hot | block_testsw |
| output load at vo = 0.4 V and 1.1 V (leaf) | 8.8 to 13.2 pF | 9.85 pF and 11.87 pF | fs_hot, sf_cold | block_cload |
| follower output pole with the 1 pF load (leaf) | at least 1 MHz | 1.25 MHz | fs_hot | block_sf |
| window edges, outer and inner, from vref (schematic) | 300 to 450 mV, 120 to 180 mV | 342.1 to 388.3 mV, 141.4 to 162.8 mV | fs_hot, sf_cold, slow_cold | block_window |
| clamp levels from vref at the OTA's overload current (schematic) | at least 450 mV | 453.5 mV | fs_hot | block_clamp |
| restore clock period (schematic) | 900 to 1100 us | 980.6 to 1022 us | fs_hot, fast_hot | block_osc |
| noise with test_short high against normal mode | within 15 % | 0.44 % | fs_hot | noise |
| out 10 ms after a settle pulse, against the no-step channel | within 10 mV | 0.07 mV | sf_cold | settle |
| the same 1 s after the pulse | within 10 mV | 0.06 mV | sf_cold | settle |
| step of out at release | within 20 mV | -0.95 mV | fast_hot | settle |
| xp against vref with settle low, after the pulse | at most 50 mV | 1.56 mV | sf_cold | settle |
| model's input-referred noise against the transistors | within 20 % | -4.7 % | fast_hot | model |
| failed checks of the decoder's benches (RTL, and around the model) | none | 0 | | logic |
| worst slack of the routed decoder, slow and fast with 5 % derate | at least 0 ns | 0.619 ns | slow | flow |
| routing violations of the decoder | none | 0 | | flow |

The whole block's own run (`signoff run signoff/lesvia_channel.toml`, same clean-clone run) gives SIGNOFF PASS, with an upper corner of 4.76 kHz at slow_cold on the whole extracted block with its 1 pF load, against 4.79 kHz on the extracted core with the other blocks on their schematics (`signoff/lesvia_core.toml`). The leaves' own runs give the same figures as the leaf rows above.

Both stretch rows are met: the noise is at most 2.70 uVrms against 3 uVrms, and the lower corner lies below 0.5 Hz after a settle pulse and at rest (table above). The noise row met its stretch figure once the input pair's gate area was doubled; `doc/design_notes.md` records the three attempts on it and why two were not kept.

The noise figure runs on the channel with the extracted core. ngspice gives the kit's junctions no noise, so the noise bench adds the pseudo-resistors' own noise: a copy of each stack (schematic) at the operating point's levels gives its admittance Y(f), a probe on xp and on xn gives the transimpedance Z(f) to out, and 4kT Re(Y) |Z|^2 over 1 Hz to 1 kHz is added to the .noise result. The bench prints the figure with and without it and fails when xp or xn cannot be reached; the row is judged on the sum.

At the cold corners ngspice finds no operating point with the kit's junction model below a gmin of 1e-14 S, so those corners run at 1e-14 S, where the pseudo-resistors are shunted and the reported lower corner is an upper bound. The other corners run at 1e-21 S.

### Noise by device

Input-referred noise over 1 Hz to 1 kHz from the `.noise` contributions of each device (`make noise-breakdown`, bench noise_breakdown, schematic core, 2026-12-25).

| devices | tt (uVrms) | fs_hot (uVrms) |
|---|---|---|
| fold sinks | 1.83 | 1.90 |
| input pair | 1.74 | 1.80 |
| PMOS mirror load | 0.26 | 0.27 |
| NMOS cascodes | 0.15 | 0.17 |
| bias | 0.09 | 0.09 |
| follower | 0.09 | 0.09 |
| PMOS cascodes | 0.02 | 0.02 |
| total, without the pseudo-resistors | 2.55 | 2.64 |

Flicker noise is 1.58 of the 1.74 uVrms of the pair and 1.73 of the 1.83 uVrms of the sinks at tt. Before the input pair's gate area was doubled, the pair gave 2.28 uVrms at tt and the total was 2.97 uVrms.

The kit's junctions carry no noise in ngspice, so the pseudo-resistors are missing from this table; the noise bench adds them (above).

## Use

Two commands do all the set-up on a fresh machine of this project's kind, from the root of a clone:

| command | what it does |
|---|---|
| `make run` | installs the Python packages, draws the blocks, routes the decoder and runs the whole channel at the typical corner (channel, ac, noise, power, testmode and loop benches), printing their figures |
| `make test` | installs the Python packages, runs the project's own tests (pytest), draws every block and the whole block with its LEF, and runs `signoff run` on the six configurations in `signoff/` side by side, printing each one's report in turn |

`.ci/run` calls `make test`. `make run CORNER=fs_hot` runs another corner. The machine must have ngspice, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default /opt/orfs/flow), the SKY130 kit under `$PDK_ROOT` and the `signoff` command.

`make test` also compiles the model (`make model`), takes the decoder through the flow (`make flow`) and retypes its routed netlist for the rebuilt check. `make layout` draws the core and the three leaves, and `make channel` the whole block and its LEF (`make layout-plot` renders the two layout plots in `doc/`). Other targets, outside CI: `make logic` runs the decoder's benches alone, `make model-records` records 100 s of the model's output noise and its spectrum at tt, `make model-plot` draws the noise density of the transistors and the model, `make linearity` and `make psrr` record distortion and supply rejection, `make output` records out's idle level, its swing at 1.62 V and the converter's acquisition time at every corner, `make longrun` records three hours of the idle channel after a settle pulse at tt, fs_hot and sf_cold, `make settle-margin` runs the loop bench over 30 mismatch samples at fs_hot, `make tables` regenerates the device tables and the plot, `make caps` retypes the capacitor array, `make powerup` records the output settling after a supply ramp at tt and fs_hot, `make noise-breakdown` prints the table above, and `make crossings` runs each block's shortest bench at the crossings of the ranges (ss and sf at 70 C, ff and fs at 0 C, the passives' high and low corners against the opposite transistor corner), 300 mismatch samples of the cmrr bench at tt, and the settle bench with the xn stack's junctions 10 % larger. `doc/design_notes.md` records their results.

## Ports

| port | kind | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_p, in_n | analog in | electrodes, any DC level between the rails |
| vref | analog in | common-mode reference, 0.7 V |
| ibias | analog in | 250 nA sunk by the bench from the block |
| out | analog out | follower output to a 1 pF converter input |
| test_short | digital in | high: both inputs shorted to vref; weak pull-down |
| test_inject | digital in | high: inputs shorted and test_in reaches Ct; weak pull-down |
| test_in | analog in | the tester's step, gain -Ct/Cf = -1 to out |
| settle | digital in | high: both pseudo-resistors conduct, xp and xn return to vref and half of the output load moves to vref; weak pull-down |

The core's own ports add vo (OTA output) and vfb (feedback end), which the channel joins, xp and xn (the floating nodes, for the noise bench), cs (the input pair's common source, for the restore's cut-off detector), g (the pseudo-resistors' gate line), and the bias lines.

## Sequences

- Power-up: raise vdd, vref and ibias, then hold settle high for 20 ms and release it. Without the pulse xp and xn start wherever the supply ramp leaves them and return through the pseudo-resistors over minutes at 70 C, and over hours or longer at room temperature and below.
- After an electrode step of up to 0.5 V on the inputs (the settle bench's 300 mV differential and 0.5 V common steps) and after every mode change of the test pins: a settle pulse of 20 ms. The output is then within 10 mV of its settled level 10 ms after release (bench settle). A larger downward step can leave out at its low rail after the pulse; one electrode moving from vdd to vss does so at 0 C and at tt (`doc/design_notes.md`, Large downward electrode steps).
- test_in must sit at vref whenever test_inject changes, and the inputs must be idle when test_short rises.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file |
| `benches/` | ngspice decks, named as the lock names them, and block benches |
| `scripts/` | table generator, capacitor generator, bench measurements, noise breakdown, crossings, model bench and records, datasheet table and plots |
| `model/` | the Verilog-A model of the channel |
| `rtl/`, `tb/`, `flow/` | the decoder's RTL, its benches, and its OpenROAD flow with the netlist typer |
| `layout/` | the device-drawing module, one gdstk script for each drawn block and one for the whole block, the Magic script of its LEF, and the plot scripts |
| `signoff/` | configurations, the copies of the locked limits, and `pending` |
| `doc/` | datasheet, design notes, design review table, device tables and plots |
| `tests/` | pytest, with the project's own inputs in `tests/cases/` and planted-bug patches in `tests/faults/` |
