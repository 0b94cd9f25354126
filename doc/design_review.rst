Review table
============

Each finding of the design review of the plan (*donner-hold: design review of the architecture*, DR-1 to
DR-12) and of the second review of the plan (cases 1 to 3), with the test or run that covers it and what it
showed. "The sign-off run" is ``signoff run signoff/donner_hold.toml`` on the schematic netlists at the five
corners of the locked limits (tt; ss 1.62 V at -40 C and 125 C; ff 1.98 V at -40 C and 125 C), as made
for this landing; its figures are in ``build/signoff/donner_hold/report.json`` after ``make test``. "Block
runs" are ``signoff sim signoff/donner_hold.toml BENCH --corner C`` of the block benches that no row uses
(opamp_ac, bias_op, switch_ron, phasegen_check), run once per corner while the blocks were designed; their
figures are quoted as they were printed then, for the block sizes of this landing unless said otherwise.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - finding
     - covered by
     - what it showed
   * - DR-1
     - predictive loop could be wired as positive feedback
     - stab_sample prints ``dc_loop_gain_dm`` (must be positive); planted fault ``cf_same_side`` (Cf returned to its own side's output); opamp_ac prints ``sign_main``, ``sign_aux``; ``works``
     - sign-off run: DC loop gain of the prediction loop +347 (ss_hot) to +885 (ff_cold); the fault turns it to -642 at tt and stab_sample then prints no differential phase margin, so ``pm_dm_sample`` fails (faults check passed). Block runs: sign_main = sign_aux = +1 at all five corners, k = 0.5004 to 0.5008
   * - DR-2
     - input common mode reaches the main pair in hold
     - gain_dc and steps at vin_cm = vcm and vcm +- 0.1 V; bias_op saturation margins at vcmi +- 85 mV
     - block runs (bias_op): smallest tail margin 69 mV (ss_cold, inputs at vcmi + 85 mV), pairs 180 mV or more. Before the gate-boosted switches, the sign-off run showed the gain error depending on the input CM at ss_cold (0.003 % high, 0.023 % mid, 0.044 % low); traced to the mid-rail switches there (DR-8), not to headroom: the hold loop gain does not move with the input CM (scratch stab_hold at ss_cold, main inputs 0.1 V up: 3015 to 3153). Sign-off run now: worst over the three input CMs 0.0164 % (ss_hot)
   * - DR-3
     - benches start with the CM loop unreferenced
     - every transient deck: ``.ic`` on the nodes that float in reset (x, ax, the CMFB's sense and refresh nodes, the SAR arrays, the outputs), at this corner's vcmi and vcmb (read from a 1 ns run first), two run-in cycles, and no figure unless the output CM is within 25 mV of vcm at every judged read
     - found two faults on the way (design failures 3 and 4): tt's bias values used at every corner left the CM 90 to 590 mV off; the CMFB's refresh switches did not refresh at ss_cold (+37 mV). Sign-off run: the gate held at every corner
   * - DR-4
     - SAR load cannot stay on the outputs in ph1
     - ``benches/sar_load.spice`` (switch closed in ph2s only, 2 pF array that keeps its sample, comparator input); steps alternate +-0.6 V, so every hold starts with the array at the other sample; stab_hold with ph2s high
     - sign-off run: ``works`` and ``sample_error`` include that kick at every corner; stab_hold's PM includes the array. Scratch check of the load: the array keeps its sample within 8 uV through ph1 (hot corners)
   * - DR-5
     - start-up bench could not create the locked state
     - startup: supply ramps from 0 in 0.5 us with a bench switch clamping both outputs to vdd, released after the supply is up once in ph1 and once in ph2
     - sign-off run: ``cm_error_mv`` 2.6 mV (ff_hot) to 9.9 mV (ss_cold); it failed at ss_cold (41 mV) with Cr = 0.1 pF, before the fix of design failure 5
   * - DR-6
     - phase levels and edges were assumed; comp_en could change mid-hold
     - bridges at 0/{vdd} with 100 ps edges and explicit delays (``benches/phasegen.spice``); every transient deck measures the edges at the switch gates and withholds its figures if ph1e/ph1a do not lead ph1, or a gap is under 1 ns; reads 2 ns before the measured fall of ph2s; phasegen_check (comp_en changed mid-ph2)
     - sign-off run: smallest gate gap and ph1e lead 4.97 ns or more at every corner (steps prints them). Block run phasegen_check at tt: levels 1.8 V, leads 4.998 ns, gaps 4.998 / 9.998 ns, phase_errors 0, edge_errors 0, comp_en taken at the next cycle start
   * - DR-7
     - noise bench had floating held nodes
     - noise (and the stab benches) freeze the circuit with DC helpers on every floating node (``benches/frozen.spice``: 10 GH inductors from sources that state each node's charge balance) and check their own operating point
     - the bench withholds its figure unless the main inputs are within 20 mV of vcmi and the outputs within 25 mV of vcm; it held at every corner in the sign-off run. A 1 Tohm helper was too weak against ngspice's gmin (design failure 6); the bootstrap capacitors of the boosted switches need their own helpers and starting guesses (design failure 12)
   * - DR-8
     - complementary switches have no overdrive at mid-rail at ss, 1.62 V, -40 C
     - switch_ron at every corner (block runs); bulk-tied TGs for Mi2, Mcf and the resets; Mi1 and Mfa gate-boosted (bootstrapped NMOS, ``dh_bst``)
     - with transmission gates the mid-rail switches missed their budgets at ss_cold by about 9x (Mi1 1365 ohm against 150, Mfa 2222 against 300), which put the gain error at 0.0438 % there (design failures, gain_error attempts 1 to 3). Boosted: Mi1 35.5 to 102.5 ohm, Mfa 53.9 to 156.7 ohm at the five corners, flat within 1 % over vcm +- 0.4 V, gate fall 110 to 238 ps, drivers and boosters 10.7 uA at tt; gain error at ss_cold 0.0101 %. Mi2, Mcf and the resets still miss their budgets at ss_cold by about 9x (3564 and up to 8250 ohm); no row fails from them
   * - DR-9
     - noise estimate was incomplete
     - noise prints its four parts (hold .noise, Cs and Ci kT/C, ph1 noise frozen on Ci) with f and k/f measured in the bench; Cc = 3.07 pF
     - sign-off run: 243 to 255 uV against 140, unmet (pending). The hold .noise part dominates (about 217 uV at tt): second-stage thermal noise at the outputs above the loop's bandwidth, integrated to 10 GHz where the switches isolate the output from Cs and the array (design failure 9)
   * - DR-10
     - auxiliary pair had no headroom at 1.62 V, -40 C
     - bias_op (block runs): vcmi from a replica of the auxiliary pair (a PMOS diode at high density), buffered by an NMOS follower
     - vcmi 0.126 V (ss_cold) to 0.696 V (ff_hot); tail margin at least 69 mV at vcmi + 85 mV; floor 0.2 V at ff_hot held; bias 0.171 to 0.185 mA with the buffer, CMFB 0.075 to 0.077 mA (block runs after the last change to the bias and CMFB)
   * - DR-11
     - A0 and f could not both hold at 125 C
     - opamp_ac at every corner (block runs); noise prints the measured hold feedback factor f
     - A0 64.9 dB (ss_hot) to 74.7 dB (ff_cold), against 52 dB at every corner and 60 dB at tt (71.4 dB); open-loop PM with the hold load 78.7 to 91.0 degrees. f measured 0.70 to 0.73 (noise bench), below the plan's 0.82: the main pair's gate capacitance (about 0.42 pF) and the top-plate wiring. The gain error is met at every corner with it (worst 0.0164 %)
   * - DR-12
     - ph1 slew and prediction time had no margin
     - steps at ss_hot and ss_cold
     - the first sign-off runs showed sample error 0.51 mV at ss_hot: the prediction loop (12.9 MHz crossover there) did not settle in 85 ns. With ph1 lengthened to 130 ns (second review, case 1) it is 0.086 mV at ss_hot


Second review of the plan (cases found by reading)
--------------------------------------------------

.. list-table::
   :header-rows: 1

   * - case
     - finding
     - resolution
     - covered by
   * - 1
     - unsettled prediction is frozen on Ci at full weight
     - held: at ss_hot steps gave 0.51 mV against 0.3 (the prediction's residual times k f_p / f). Fixed in the logic: ph1 now 5 to 135 ns, ph1e and ph1a 5 to 130 ns, ph2 140 to 195 ns, ph2s 140 to 190 ns (the hold needs about 40 ns; it settles within the 50 ns to the SAR's capture). ss_hot: 0.086 mV. Kept as the project's row ``case1_prediction_residual`` (steps.pred_residual_mv, the unsettled part of the prediction at the sampling instant after a 1.2 V step, estimated from its last 10 ns; at most 0.5 mV): 0.0005 mV (ff_cold) to 0.185 mV (ss_hot)
     - steps at every corner (rows sample_error and case1_prediction_residual); phasegen_check (0 phase-table errors with the new table; a planted 10 ns-early ph1e fall gave 24 phase and 12 edge errors in a scratch run)
   * - 2
     - SAR switch and flip-around switch open on the same edge
     - held for the plan; built differently from the start: the phase generator has a separate ph2s for the SAR switch, falling 5 ns before ph2; the held value is read 2 ns before the measured fall of ph2s; steps also prints the sample left on the array (``sar_capture_error_mv``: 0.48 mV at tt, up to 2.8 mV at ff_hot: the SAR switch's own charge, a property of the bench's load, not judged). Kept as the project's row ``case2_sar_capture_lead`` (steps.min_ph2s_lead_ns, at least 2 ns at the gates): 5.0 ns at every corner
     - steps (row case2_sar_capture_lead); phasegen_check (ph2s_lead_ns 4.998 ns)
   * - 3
     - no bench shows the vcmi buffer's stability
     - does not hold for this design: the vcmi buffer is an NMOS source follower with no feedback loop, so there is no loop to break. Its ringing was a real fault (impedance peaking 2.4, design failure 7) and was fixed with a gate bypass; bias_op prints the peaking (1.03 to 1.06 with 0 and 10 pF) and the settling of a 0.5 pC kick (9 to 17 ns to 1 mV); steps prints vcmi's spread over the judged cycles at the sampling instants (up to 0.49 mV, common mode) and at the reads (below 15 uV)
     - bias_op (block runs); steps

