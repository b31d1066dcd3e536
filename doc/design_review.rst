Design review
=============

The channel plan was reviewed against the specification before design work began, and again later by reading alone. Each finding below is a failing case that was worked through the plan, with its severity, the fix or the reason for none, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The pseudo-resistance rises to 1e14 ohm at tt and over 1e15 ohm when cold, so a sweep from 10 mHz finds no lower corner, and the default gmin of 1e-12 S would itself set f_low near 1 Hz.
     - blocker
     - The ac bench sweeps from 1e-12 Hz (from 1e-7 Hz until the extracted core moved its lower corner below that), fails when its first point is not 3 dB below the peak, runs at 1e-21 S (1e-14 S at 0 C, where ngspice finds no lower operating point) and prints xp, xn and vo against vref.
     - ac bench at every corner; the gmin decade runs in the design notes
   * - R2
     - Flicker noise integrated as ln 1000 instead of with the kit's exponents, and the fold sinks left out, put the noise at or over 5 uVrms at 70 C.
     - serious
     - Input pair of 300 um2 of gate each, sized from the noise tables, later doubled to 600 um2 for the stretch row; sinks as long series stacks. The sinks' gm is 0.45 of the pair's rather than a fifth, for output headroom.
     - noise bench at every corner (2.70 uVrms worst, clean-clone run of 2026-12-26); per-device breakdown at tt and fs_hot in the README
   * - R3
     - At 1.62 V and 0 C the lvt pair's sources sit near 1.4 V, so a cascoded tail and a follower above vref = 0.75 V run out of room.
     - serious
     - Pair well tied to its sources, vref = 0.7 V, a single-level tail, a wide lvt follower in weak inversion, pseudo-resistor in pfet_01v8.
     - headroom row (block_bias, 54.9 mV worst, clean-clone run of 2026-12-26) at every corner
   * - R4
     - A mode change leaves a step on Cf that decays only through the pseudo-resistor, for seconds at 70 C and hours when cold.
     - serious
     - The test sequence in the README; the channel bench leaves inject mode and prints the leftover offset; the power-up settling is recorded.
     - channel bench (offset_after_mv); make powerup, in the design notes
   * - R5
     - An open test pin floats, so the switch gates are undefined; a combinational decoder gives the flow no constrained path.
     - serious
     - A long NMOS pull-down on each pin, biased from vbn, about 10 nA with the pin high. The flow constrains the pin-to-output paths with a 10 ns virtual tester clock and 4 ns input and output delays, and fails when an endpoint is unconstrained or a slack is infinite. The RTL benches drive every pin combination and start from open pins with pull-downs.
     - pulldown rows (block_testsw) at every corner; logic_bench row (Icarus and the model co-simulation); logic_slack and logic_route rows (flow); planted fault inject_from_short
   * - R6
     - A 70 dB OTA leaves a loop gain of 29.5 dB, under the 30 dB row.
     - minor
     - OTA of at least 76 dB at 10 Hz at every corner.
     - ota_gain row (block_ota, 78.9 dB worst, clean-clone run of 2026-12-26); loop bench
   * - R7
     - A single voltage injection at vo reads the loop wrong, because the cascode output impedance is a hundred times that of C_L.
     - minor
     - Tian's double injection at vo.
     - loop bench; tests/test_lesvia_measure.py on a loop with a known phase margin
   * - R8
     - A flicker exponent of 1 in the model reads the 1/f power 36 % low.
     - minor
     - The model takes its exponent from a fit of the OTA's own .noise at the corner (0.864).
     - model_noise row (model bench) at every corner
   * - R9
     - The MIM mismatch was taken as 0.47 % per unit instead of 0.047 %.
     - minor
     - Figure corrected; no design change.
     - cmrr bench, 30 samples (87.1 dB worst, clean-clone run of 2026-12-26)
   * - R10
     - Corners, mismatch and the drawn core together are larger than one piece of work.
     - minor
     - All five corners run in CI from the first landing; the layout starts with the capacitor array.
     - this table, and signoff/pending
   * - S1
     - Settled at sf_cold with the inputs at 0.2 V, a 0.5 V common step after test_short rises takes xp and xn near 1.17 V, above the point where the pair's sources reach vdd, so the OTA is off and the tester reads a false noise floor until the pseudo-resistor recovers the node, for hours when cold. Electrodes connected in use do the same.
     - serious
     - A switch across Cf was planned first and dropped, because any device on xp or xn conducts more than the pseudo-resistor (C1). The settle pin makes both pseudo-resistors conduct (F1).
     - settle bench and its rows at every corner; input_step bench outside CI still shows the event without a pulse (vo 0.15 V at sf_cold)
   * - S2
     - If the input shorts never close, the noise bench still passes because it ties the inputs to vref itself, and the tester with open pins reads the OTA noise 16 times low.
     - serious
     - The noise bench runs a second time with test_short high and the input pins open, and fails unless the two input-referred figures agree within 15 %.
     - short_noise row (noise bench, 0.39 % worst, clean-clone run of 2026-12-26) at every corner
   * - S3
     - No configuration of kind analog holds the drawn core to DRC, LVS and an extracted f_high, so a core with an LVS mismatch or an extracted f_high under 2 kHz would pass the models table.
     - serious
     - signoff/lesvia_core.toml, of kind analog, with DRC in both decks, LVS, extraction and f_high at slow_cold on the extracted core inside the channel with its 1 pF load.
     - signoff run of signoff/lesvia_core.toml (4791 Hz, clean-clone run of 2026-12-26), and of signoff/lesvia_channel.toml on the whole extracted block (4761 Hz, same run); planted fault layout_centre_order (LVS)
   * - S4
     - After one electrode falls from vdd to vss, a 20 ms pulse leaves out at its low rail at 0 C and tt.
     - serious
     - Datasheet and README limit the pulse to the settle bench's 0.5 V steps.
     - design notes
   * - F1
     - A 300 mV differential electrode step leaves out at a rail for over 5 s at tt and fs_hot, because xp settles with R (Cin + Cf), and a 0.5 V common step turns the OTA off at sf_cold. Every row passed, because every bench started from the operating point.
     - blocker
     - A settle pin. Both stacks' gates go to a line g that lesvia_settle holds at vdd, and at a replica level g_on (about 10 nA) while settle is high, for a pulse of 20 ms.
     - settle bench and its rows (recovery at 10 ms and 1 s, release step, xp offset) at every corner; settle-mode phase margin row (loop bench); planted fault settle_polarity (f_low)
   * - F2
     - The kit's junctions carry no noise in ngspice, so the noise row left out the pseudo-resistors, which conduct through their junctions.
     - serious
     - The noise bench adds 4kT Re(Y) of each stack through the transimpedance from xp and xn to out, from .ac runs in the same deck, and prints the figure with and without it. The row is judged on the sum.
     - noise bench at every corner (the stacks add 0.07 uVrms at tt and 0.40 to 0.44 uVrms at fs_hot and fast_hot, clean-clone run of 2026-12-26); tests/test_lesvia_measure.py on an RC ladder with a known answer
   * - F3
     - The loop bench wrote out the core's children, and the block benches read device operating points inside the core, so the loop would never be measured on the extracted core and the probes would fail on renumbered devices.
     - serious
     - The core's ports split vo and vfb, the loop bench probes between them with the core as a block, block_bias instantiates the OTA and the bias from their own files on the schematic, input_step reads only labelled nets, and the noise breakdown runs with --schematic.
     - loop bench on the extracted core at every corner; block_bias (headroom row)
   * - C1
     - A T switch from xp to vref adds a junction to a floating node. At fs_hot it conducts an eighth as much as the whole pseudo-resistor, leaks more than the pseudo-resistor returns with its body on a rail, and sets f_low near 1.5 Hz with its body on its middle node.
     - blocker
     - No device is added to xp or xn. Settle acts through the stacks' own gates on g.
     - settle bench; ac bench (f_low) and pseudores_r row at every corner
   * - C2
     - A flat drawn core has no xp or xn to attach the noise injector or the offset prints to, so a noise figure could silently lose the stacks' noise.
     - serious
     - xp and xn are ports of the core, labelled in the layout. Benches on the drawn core read only labelled nets, and the noise bench fails when xp or xn cannot be reached.
     - LVS (14 ports); noise and ac benches on the extracted core
   * - C3
     - Each stack pair's n-well holds about 9 fF to the substrate. After a 0.5 V common step the wells keep charge that drains into xp and xn after release, and a reset across the stack's ends would not reach them.
     - serious
     - Settle turns on every channel of both stacks, so the internal nodes and wells are reset with them. The common step runs in both directions, held 1 s, at every corner.
     - settle bench at every corner
   * - C4
     - With their gates low, narrow pfet_01v8 stacks conduct too weakly with the source at vref (200 Mohm at tt, 2.4 Gohm at sf_cold), so no pulse of 20 ms settles xp.
     - blocker
     - Stacks in pfet_01v8_lvt at l=0.5 with the same junction areas, and g_on from a replica with about 10 nA, the same for both stacks. R_on is 2.0e7 to 6.4e7 ohm over the corners.
     - settle bench; settle-mode phase margin row (27.6 deg worst, fs_hot, clean-clone run of 2026-12-26); 30 mismatch samples at fs_hot, 25.0 deg worst (make settle-margin, 2026-12-26)
   * - C5
     - At release each gate pumps its channel and accumulation charge into the wells, which drains into xp and xn over seconds. The two sides cancel only as well as the stacks match, and the kit's mismatch varies neither junction nor gate area.
     - serious
     - Gate length 0.5 um, stacks drawn alike side by side, recovery judged at 10 ms and at 1 s, and the settle bench recorded once with the xn stack's junction areas 10 % larger.
     - settle rows at every corner; make crossings (lopsided case), in the design notes
   * - C6
     - The stacks' internal nodes carry well and gate capacitance, so Re(Y) at 10 Hz is several times the DC conductance, and a 4kT G injector undercounts the stacks' noise.
     - minor
     - The noise bench takes Y(f) of each stack from an .ac run at the same bias.
     - noise bench; RC ladder test of the integration
   * - H1
     - A 0.5 V common step up at the cold corners cuts the input pair off and leaves vo 250 to 400 mV below vref, inside an outer window whose edge may lie anywhere from 300 to 450 mV, so an automatic restore would never fire and xp would return only through the pseudo-resistor.
     - serious
     - A cut-off detector on the pair's common source, brought out of the core as cs, fires restore when cs stays within about 150 mV of vdd.
     - the core's port cs (LVS of the core); the cut-off level in block_window, row window_cut_level at every corner; the common-step rows in the channel not built yet (signoff/pending, auto_restore)
   * - H2
     - An offset between the linear range and the outer window, from a 2 to 3 mV electrode step or a restore released during an R wave, is never removed, because f_low lies far below a millihertz.
     - serious
     - An inner window at 120 to 180 mV from vref that fires after 400 to 600 ms beyond it, longer than a 2 mV peak sine at 1 Hz stays there.
     - the inner edges in block_window, rows window_inner_min and window_inner_max at every corner; the hold time and the 2.5 mV step in the channel not built yet (signoff/pending, auto_restore)
   * - H3
     - Enables that gate the restore one-shot's output rather than its start give a host that raises auto_settle during an overload only the remainder of a pulse, which leaves xp 7 to 40 mV off.
     - serious
     - The restore counters are held in reset while auto_settle is low or a test pin is high, so every automatic pulse runs its whole length.
     - not built yet (signoff/pending, auto_restore)
   * - H4
     - A one-shot timed by a nanoampere into a MOS capacitor and watched by a CMOS detector draws about 10 uA through the detector for a third of each ramp, so back-to-back restores with an electrode off take the channel to 17 uW.
     - serious
     - Timing by counting a gated oscillator near 1 kHz whose comparator runs on a tail of a few nanoamperes against a level from vref.
     - block_osc, rows osc_period, osc_run and osc_idle at every corner; the power row with restore repeating not built yet (signoff/pending, auto_restore)
   * - H5
     - The whole channel's DRC, LVS and extraction, the leaf configurations and the long transients would take CI past the specification's 30 minutes.
     - serious
     - The six configurations run side by side in ``make signoff``, one log each; the three-hour transient, the output bench and the mismatch run of the settle-mode margin are make targets outside CI.
     - the time that ``.ci/run`` prints at each landing, in the design notes
   * - H6
     - A restore that fires at once on a pacemaker pulse blanks the paced QRS that follows the spike on every beat.
     - serious
     - The outer and cut-off flags fire only after holding for 3 to 6 ms.
     - not built yet (signoff/pending, auto_restore)
   * - H7
     - An overload that drives vo to vdd leaves the xn stack's device at vo at zero gate-source voltage, and at fs_hot and fast_hot it discharges Cf_n within a 2 ms pulse, so out stays at its rail for over a second.
     - serious
     - A clamp holds vo about 0.5 V from vref on each side and draws nothing inside that range.
     - block_clamp, rows clamp_high, clamp_low, clamp_headroom and clamp_leakage at every corner; the pulse row in the channel not built yet (signoff/pending, auto_restore)

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project. The run must fail the check named beside it, and passes without it.

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - fault
     - slip
     - guards
     - fails
   * - settle_polarity
     - settle and its complement swapped at the core instance, so the stacks sit at the replica level in normal operation
     - F1, C1
     - f_low row (signoff/lesvia.toml)
   * - layout_centre_order
     - the four central units of the capacitor array ordered by name, so the top plates of the centre column join no strap
     - S3
     - LVS (signoff/lesvia_core.toml)
   * - cload_half_length
     - the load gates at half their length in the schematic and the drawing, which halves C_L and doubles the upper corner that the model carries
     - cload_low and cload_high rows, the model's upper corner
     - cload_low row (signoff/lesvia.toml)
   * - inject_from_short
     - the inject gate decoded from test_short instead of test_inject
     - R5
     - logic_bench row (signoff/lesvia.toml)
   * - sf_source_gate_to_vdd
     - the gate of one of the follower's two current-source devices tied to vdd instead of vbp, in the schematic and the drawing alike, so the follower runs on half its current
     - sf_pole row of the drawn follower
     - sf_pole row (signoff/lesvia_sf.toml)
