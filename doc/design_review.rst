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
     - The ac bench sweeps from 1e-7 Hz, fails when its first point is not 3 dB below the peak, runs at 1e-21 S (1e-14 S at 0 C, where ngspice finds no lower operating point) and prints xp, xn and vo against vref.
     - ac bench at every corner; the gmin decade runs in the design notes
   * - R2
     - Flicker noise integrated as ln 1000 instead of with the kit's exponents, and the fold sinks left out, put the noise at or over 5 uVrms at 70 C.
     - serious
     - Input pair of 300 um2 of gate each, sized from the noise tables; sinks as long series stacks. The sinks' gm is 0.45 of the pair's rather than a fifth, for output headroom.
     - noise bench at every corner (3.03 uVrms worst); per-device breakdown at tt and fs_hot in the README
   * - R3
     - At 1.62 V and 0 C the lvt pair's sources sit near 1.4 V, so a cascoded tail and a follower above vref = 0.75 V run out of room.
     - serious
     - Pair well tied to its sources, vref = 0.7 V, a single-level tail, a wide lvt follower in weak inversion, pseudo-resistor in pfet_01v8.
     - headroom row (block_bias, 55 mV worst) at every corner
   * - R4
     - A mode change leaves a step on Cf that decays only through the pseudo-resistor, for seconds at 70 C and hours when cold.
     - serious
     - The test sequence in the README; the channel bench leaves inject mode and prints the leftover offset; the power-up settling is recorded.
     - channel bench (offset_after_mv); make powerup, in the design notes
   * - R5
     - An open test pin floats, so the switch gates are undefined; a combinational decoder gives the flow no constrained path.
     - serious
     - A long NMOS pull-down on each pin, biased from vbn, about 10 nA with the pin high. The decoder's flow constraints come with its RTL.
     - pulldown rows (block_testsw) at every corner; logic and flow benches pending
   * - R6
     - A 70 dB OTA leaves a loop gain of 29.5 dB, under the 30 dB row.
     - minor
     - OTA of at least 76 dB at 10 Hz at every corner.
     - ota_gain row (block_ota, 79.2 dB worst); loop bench
   * - R7
     - A single voltage injection at vo reads the loop wrong, because the cascode output impedance is a hundred times that of C_L.
     - minor
     - Tian's double injection at vo.
     - loop bench; tests/test_lesvia_measure.py on a loop with a known phase margin
   * - R8
     - A flicker exponent of 1 in the model reads the 1/f power 36 % low.
     - minor
     - The model takes its exponent from the transistor noise.
     - model bench, pending
   * - R9
     - The MIM mismatch was taken as 0.47 % per unit instead of 0.047 %.
     - minor
     - Figure corrected; no design change.
     - cmrr bench, 30 samples (92 dB worst)
   * - R10
     - Corners, mismatch and the drawn core together are larger than one piece of work.
     - minor
     - All five corners run in CI from the first landing; the layout starts with the capacitor array.
     - this table, and signoff/pending
   * - S1
     - Settled at sf_cold with the inputs at 0.2 V, a 0.5 V common step after test_short rises takes xp and xn near 1.17 V, above the point where the pair's sources reach vdd, so the OTA is off and the tester reads a false noise floor until the pseudo-resistor recovers the node, for hours when cold. Electrodes connected in use do the same.
     - serious
     - A fast-settle switch across each Cf, usable with the inputs connected or shorted, with its off leakage budgeted against 2.5e12 ohm at 70 C, and a DC input step bench at the cold corners. Not built yet.
     - input_step bench, outside CI: at sf_cold xp reaches 1.10 V, the tail node 1.61 V of a 1.62 V supply and vo 0.18 V, still there 100 ms later; at tt the OTA keeps working. signoff/pending (fast_settle)
   * - S2
     - If the input shorts never close, the noise bench still passes because it ties the inputs to vref itself, and the tester with open pins reads the OTA noise 16 times low.
     - serious
     - The noise bench runs a second time with test_short high and the input pins open, and fails unless the two input-referred figures agree within 15 %.
     - short_noise row (noise bench, 0.3 % worst) at every corner
   * - S3
     - No configuration of kind analog holds the drawn core to DRC, LVS and an extracted f_high, so a core with an LVS mismatch or an extracted f_high under 2 kHz would pass the models table.
     - serious
     - A configuration of kind analog for lesvia_core, with f_high at slow_cold on the extracted core inside the channel with its 1 pF load, comes with the layout.
     - signoff/pending (core_layout, core_analog_config)
