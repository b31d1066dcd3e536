# Lesvia

Lesvia is a microwatt, low-noise biopotential input channel for ECG and EEG electrodes on SKY130, delivered as a hard block. Two 20 pF MIM input capacitors block the electrode offset, and a PMOS-input folded-cascode OTA with a 200 fF feedback capacitor gives a gain of 100 (40 dB). Stacked PMOS pseudo-resistors across the feedback capacitors set the lower corner, an 11 pF load at the OTA output sets the upper corner, and a PMOS source follower drives the 1 pF input of the converter that follows. Two static test pins let a production tester read the noise floor and the gain without electrodes.

```
           Cin_p 100 u                     Cf_p 1 u || PR_p
 in_p ──┬────||─────────────┬─ xp ─────────────||──────── vref
        Ssp(vref)           ├─ Ctd 1 u ─ vref
                            │      ┌─────┐
                            └──────┤+    │
                                   │ OTA ├── vo ──┬── SF ── out ── 1 pF (converter)
                            ┌──────┤-    │        ├── C_L
           Cin_n 100 u      │      └─────┘        │
 in_n ──┬────||─────────────┼─ xn ─────||─────────┘
        Ssn(vref)           │      Cf_n 1 u || PR_n
 test_in ─ Sti ─┬─ Ct 1 u ──┘
 vref ──── Str ─┘
 test_short, test_inject ─ lesvia_testctl ─ switch gates      ibias ─ lesvia_bias ─ OTA, SF
```

Every block is a hand-written SPICE subcircuit under `spice/` at transistor level on the kit's models, except `lesvia_caps.sp`, which `scripts/gen_caps.py` types out. Sizes come from the gm/ID, intrinsic gain and noise tables in `doc/tables/`, which `scripts/gmid_tables.py` derives from ngspice (`make tables`); the tables that set the input pair are plotted in `doc/gmid_input_pair.png`.

## Results

All figures below come from one run of `signoff run signoff/lesvia.toml` on the schematic netlists (no layout is drawn yet), with the worst value over the five corners of the lock (tt, slow_cold, fast_hot, sf_cold, fs_hot) unless a corner is named.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| midband gain | 39 to 41 dB | 39.76 dB | fs_hot | ac |
| input-referred noise, 1 Hz to 1 kHz | at most 5 uVrms | 3.03 uVrms | fast_hot | noise |
| lower -3 dB corner | at most 1 Hz | 0.19 Hz | fs_hot | ac |
| upper -3 dB corner, 1 pF load | at least 2 kHz | 4.43 kHz | fs_hot | ac |
| CMRR at 50 Hz, 30 mismatch samples | at least 44 dB | 92.0 dB | tt, sample 12 | cmrr |
| supply power | at most 12 uW | 10.30 uW | tt | power |
| test-mode gain error | within 0.5 dB | 0.001 dB | tt | testmode |
| whole-channel transient gain | 39 to 41 dB | 39.70 dB | fs_hot | channel |
| phase margin | at least 60 deg | 90.2 deg | fast_hot | loop |
| loop gain at 10 Hz | at least 30 dB | 41.3 dB | fs_hot | loop |
| OTA open-loop gain at 10 Hz | at least 76 dB | 79.2 dB | fs_hot | block_ota |
| smallest headroom (Vds less Vdsat) | at least 0 mV | 55 mV | fast_hot | block_bias |

The stretch noise row (3 uVrms) is missed at fast_hot and fs_hot by 0.03 uVrms, and the stretch lower-corner row (0.5 Hz) is met. The model, logic and flow rows have no bench yet and stand in `signoff/pending`, which lists every open item with its reason.

At the cold corners ngspice finds no operating point with the kit's junction model below a gmin of 1e-14 S, so those corners run at 1e-14 S, where the pseudo-resistors are shunted and the reported lower corner is an upper bound. The other corners run at 1e-21 S. `doc/design_notes.md` records the runs behind this.

### Noise by device

Input-referred noise over 1 Hz to 1 kHz from the `.noise` contributions of each device (`make noise-breakdown`, bench noise_breakdown, schematic).

| devices | tt (uVrms) | fs_hot (uVrms) |
|---|---|---|
| input pair | 2.28 | 2.30 |
| fold sinks | 1.88 | 1.93 |
| PMOS mirror load | 0.26 | 0.27 |
| NMOS cascodes | 0.14 | 0.15 |
| bias | 0.09 | 0.09 |
| follower | 0.09 | 0.09 |
| total | 2.97 | 3.03 |

Flicker noise is 2.15 of the 2.28 uVrms of the pair and 1.77 of the 1.88 uVrms of the sinks at tt. The kit's BSIM4 junctions carry no shot noise, so the pseudo-resistors, which conduct mainly through their junctions, are missing from this table. Their 4kT/R noise adds about 0.7 uVrms at fs_hot by hand (both sides, R of 5e12 ohm), which takes the total to about 3.1 uVrms.

## Use

Two commands do all the set-up on a fresh machine of this project's kind, from the root of a clone:

| command | what it does |
|---|---|
| `make run` | installs the Python packages and runs the whole channel at the typical corner (channel, ac, noise, power, testmode and loop benches), printing their figures |
| `make test` | installs the Python packages, runs the project's own tests (pytest) and then `signoff run signoff/lesvia.toml` over all five corners |

`.ci/run` calls `make test`; its run on a clean clone with an empty HOME took 145 s on 8 cores (2026-12-25), against an aim of 30 minutes.

`make run CORNER=fs_hot` runs another corner. The machine must have ngspice, the SKY130 kit under `$PDK_ROOT` and the `signoff` command, the project's sign-off tool. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets, outside CI: `make tables` regenerates the device tables and the plot, `make caps` retypes the capacitor array, `make powerup` records the output settling after a supply ramp at tt and fs_hot, and `make noise-breakdown` prints the table above.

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

test_in must sit at vref whenever test_inject changes, and the inputs must be idle when test_short rises, because a step left on Cf decays only through the pseudo-resistor.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file |
| `benches/` | ngspice decks, named as the lock names them, and block benches |
| `scripts/` | table generator, capacitor generator, bench measurements, noise breakdown |
| `signoff/` | configuration, the copy of the locked limits, and `pending` |
| `doc/` | design notes, design review table, device tables and plot |
| `tests/` | pytest, with the project's own inputs in `tests/cases/` |
