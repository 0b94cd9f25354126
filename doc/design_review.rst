Review table
============

Each finding of the design review of the plan (*donner-hold: design review of the architecture*, DR-1 to
DR-12), of the second review of the plan (cases 1 to 3) and of the review of the first landed circuit
(R-1 to R-9), with the test or run that covers it and what it showed. "The sign-off run" is the CI run of
this landing (``make test`` on a clean clone: ``signoff run`` on each configuration in signoff/, at the five
corners of the locked limits: tt; ss 1.62 V at -40 C and 125 C; ff 1.98 V at -40 C and 125 C), with
dh_caps, dh_cmfb, dh_opamp and dh_switches simulated on their extracted netlists and dh_bias on its
schematic; its figures are in ``build/signoff/donner_hold/spec/table.md``. "Block runs" are ``signoff sim
signoff/donner_hold.toml BENCH --corner C`` of one bench at one corner, run while the blocks were designed;
their figures are quoted as they were printed then. Rows DR-1 to DR-12 and cases 1 to 3 keep what the first
landing showed, with what changed since added at the end of a row.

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
     - sign-off run: DC loop gain of the prediction loop +347 (ss_hot) to +885 (ff_cold); the fault turns it to -642 at tt and stab_sample then prints no differential phase margin, so ``pm_dm_sample`` fails (faults check passed). Block runs: sign_main = sign_aux = +1 at all five corners, k = 0.5004 to 0.5008 This landing: the DC loop gain is a project row, ``dr1_prediction_loop`` (at least 1): 371 at tt (block run). The fault cf_same_side (Mcf's sides swapped in the switch network) gives -206 (ss_hot) to -506 (ff_cold), and at tt the frozen circuit latches (outputs 850 mV off vcm) and prints no figure (faults check, block run).
   * - DR-2
     - input common mode reaches the main pair in hold
     - gain_dc and steps at vin_cm = vcm and vcm +- 0.1 V; bias_op saturation margins at vcmi +- 85 mV
     - block runs (bias_op): smallest tail margin 69 mV (ss_cold, inputs at vcmi + 85 mV), pairs 180 mV or more. Before the gate-boosted switches, the sign-off run showed the gain error depending on the input CM at ss_cold (0.003 % high, 0.023 % mid, 0.044 % low); traced to the mid-rail switches there (DR-8), not to headroom: the hold loop gain does not move with the input CM (scratch stab_hold at ss_cold, main inputs 0.1 V up: 3015 to 3153). Sign-off run now: worst over the three input CMs 0.0164 % (ss_hot)
   * - DR-3
     - benches start with the CM loop unreferenced
     - every transient deck: ``.ic`` on the nodes that float in reset (x, ax, the CMFB's sense and refresh nodes, the SAR arrays, the outputs), at this corner's vcmi and vcmb (read from a 1 ns run first), two run-in cycles, and no figure unless the output CM is within 25 mV of vcm at every judged read
     - found two faults on the way (design failures 3 and 4): tt's bias values used at every corner left the CM 90 to 590 mV off; the CMFB's refresh switches did not refresh at ss_cold (+37 mV). Sign-off run: the gate held at every corner. Not read in CI: the held samples after power-up, since these decks start the CMFB at its working charge and startup judges only the output CM; the first valid sample then comes later (README, Results).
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
     - sign-off run: 243 to 255 uV against 140, unmet (pending). The hold .noise part dominates (about 217 uV at tt): second-stage thermal noise at the outputs above the loop's bandwidth, integrated to 10 GHz where the switches isolate the output from Cs and the array (design failure 9) This landing (estimate repaired, R-3, R-7, R-8): 129.2 uV (ss) and 137.7 uV (tt) met, 144.4 uV at ff missed (sign-off run; pending with fourteen recorded attempts in the design failures, noise). With Cs at 5 pF a side (a departure from the specification's 2.5 pF, not taken) the op-amp of attempt 10 met it at every corner, 135.3 uV at ff on the drawn leaves.
   * - DR-10
     - auxiliary pair had no headroom at 1.62 V, -40 C
     - bias_op (block runs): vcmi from a replica of the auxiliary pair (a PMOS diode at high density), buffered by an NMOS follower
     - vcmi 0.126 V (ss_cold) to 0.696 V (ff_hot); tail margin at least 69 mV at vcmi + 85 mV; floor 0.2 V at ff_hot held; bias 0.171 to 0.185 mA with the buffer, CMFB 0.075 to 0.077 mA (block runs after the last change to the bias and CMFB)
   * - DR-11
     - A0 and f could not both hold at 125 C
     - opamp_ac at every corner (block runs); noise prints the measured hold feedback factor f
     - A0 64.9 dB (ss_hot) to 74.7 dB (ff_cold), against 52 dB at every corner and 60 dB at tt (71.4 dB); open-loop PM with the hold load 78.7 to 91.0 degrees. f measured 0.70 to 0.73 (noise bench), below the plan's 0.82: the main pair's gate capacitance (about 0.42 pF) and the top-plate wiring. The gain error is met at every corner with it (worst 0.0164 %) This landing: main pair 140/0.35 um (half the gate area at the same W/L), f measured 0.72 (ff) to 0.75 (tt) on the drawn leaves (noise); A0 62.0 dB (ss, 125 C, res and cap low) to 71.3 dB at the crossings (make crossings); gain error worst 0.0206 % (ss_hot, interim sign-off run).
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


Review of the first landed circuit
----------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - finding
     - covered by
     - what it showed
   * - R-1
     - boosted switches overstress 1.8 V devices
     - boost_stress (the boosted switches through the cycle at nine levels of the swing, both edges; every pair of terminals of every device of dh_bst, and Cb): project row ``boost_stress``, boost_over_vdd_mv at most 50 mV at every corner
     - before: MG1 (the gate-discharge cascode) 2.035 V at ss_cold (+414 mV over vdd); counted over every terminal pair, its drain to bulk saw the boosted gate itself, +1120 mV (scratch stress run). Fixed in dh_bst: the bootstrap capacitor's bottom plate is pulled down first and the gate follows it through M8; the discharge starts from about vdd after a delay line; MG1 in its own p-well at its source. Block runs: +38.4 mV (ss_hot) to +43.3 mV (ff_cold); interim sign-off run on the same circuit: 38.4 to 43.3 mV. Departure from the specification's complementary sampling switches, with its evidence: at ss, 1.62 V, -40 C a 10/0.15 um TG near 0.93 V has almost no conductance; 26/78 um TGs for Mi1 and Mfa gave 0.044 % gain error and 0.27 mV sample error there; ten-fold TGs are estimated at about 64 dB SFDR at 2.4 MHz (R-5); 10/30 um TGs for Mi2 and Mcf gave 57.7 dB in sine_track at ss_cold (R-9). Mi1, Mfa, Mi2 and Mcf are gate-boosted NMOS This landing, dh_switches drawn (sign-off run, its extracted netlist): 87.3 mV at tt, 53.0 mV (ff_hot) to 170.1 mV (ss_cold): the drawn wiring and the booster edges sped up for it (design failure 26) push p, g, bt and n1 over; missed, pending with two recorded attempts (design failure 29)
   * - R-2
     - output common mode dips 188 to 332 mV at the start of hold
     - steps prints ``cm_excursion_hold_mv`` (worst excursion of the output CM from vcm between the ph2 rise and the read); scratch copies of steps at tt (the SAR switch held open; Mfa's booster fed from an ideal copy of the output)
     - cause: not a slip. The SAR array, holding the previous sample, kicks the outputs 0.3 V towards each other when ph2s closes; the second stage pulls an output down about five times faster (NMOS, about 380 V/us) than it raises the other (PMOS current, about 75 V/us), so the differential loop overdrives the fast side and the CM loop takes about 20 ns to return. SAR switch held open: 115 mV for under 1 ns. Mfa's booster draws about 92 fC from each output as it closes: about 22 mV of the dip. Block run at tt after the switch changes: 290 mV at +1.9 ns, unchanged. Left as it is; the hold still settles (hold_settle_margin_ns, R-6). A symmetric output slew in the op-amp is the remedy if the hold time is ever shortened
   * - R-3
     - the noise estimate counted noise that no sampler sees
     - noise: ``noise_hold_uv`` at the SAR array's top plates without the SAR switch's 16 devices (per-device totals), ``noise_load_uv`` (that part), ``noise_hold_at_outputs_uv`` (the first cut's reading)
     - on the landed circuit at tt: 156.9 uV at the array against 216.9 uV at the outputs (load 46.0 uV), total 186.4 uV against 243.5 uV with the old sum (block runs). This landing: see DR-9
   * - R-4
     - ``make typ`` fails on a fresh machine
     - ``make typ`` calls scripts/plot_python.sh first: Debian's python3-matplotlib as root, else a virtual environment from PyPI, else it stops with a message that says what to install
     - run on this machine, where Matplotlib was missing: it installed python3-matplotlib and went on. The virtual-environment branch was not run
   * - R-5
     - ten-fold complementary Mi1 would miss SFDR at ss_cold
     - kept the boosted Mi1 (R-1); sine_track at ss_cold and ss_hot
     - no TG is left in the sampling path: Mi1, Mfa, Mi2 and Mcf are boosted; sine_track 91.4 dB at ss_cold (R-9). The model's SFDR run is the third step
   * - R-6
     - the hold deadline is the read at 188 ns
     - steps prints ``gap_excursion_mv`` (the differential output's drift from the ph1e fall to the ph2 rise, loop open), ``hold_settle_margin_ns`` (from the last time the output was more than 30 uV from its held value to the read) and ``hold_residual_mv``; tests/test_measure.py checks these figures on records with known answers
     - block run at tt before the switch changes: gap excursion 55 to 59 mV, settling margin 12.1 ns or more. The sign-off run's figures are in steps' values (README)
   * - R-7
     - the noise sum added Ci's kT/C twice
     - noise prints ``noise_ci_ktc_uv`` = (k/f) sqrt(2kT/Ci) apart and ``noise_ph1_over_ci_ktc``; the sum is hold, Cs and the ph1 part
     - the ph1 part is 1.25 to 1.47 times Ci's kT/C at every corner. Finding: Mc2's own share of the ph1 noise at ax is about 0.57 of sqrt(2kT/Ci) (45 against 79 uV, ff_hot, scratch per-device run): ax is the input of a closed loop, which cancels Mc2's noise within its bandwidth; the sum is right not to add the kT/C again, but "already holds Mc2's kT/C" holds as "holds Mc2's noise as the loop filters it"
   * - R-8
     - the noise sum used drawn MIM values at the cap-low corners
     - noise measures Cs and Ci at the corner on a lone dh_caps in the deck (AC current into the bottom plates) and prints ``noise_cs_pf``, ``noise_ci_pf``
     - block runs: Cs 2.198 pF at ff (cap = low, 0.88 of drawn) on the schematic, 2.311 pF on the extracted array (its plate-to-plate wiring adds about 0.11 pF), 2.82 pF at ss
   * - R-9
     - the prediction path's tracking distortion reaches the sample
     - sine_track: 2.4 MHz = 12/25 fs, 1.2 Vpp, 25 coherent held samples after two run-in cycles; benches/spectrum.py prints ``hd3_err_mv`` (third harmonic of held minus input) and ``sfdr_db`` of the held samples; no row uses it
     - with 10/30 um TGs: ss_cold 0.171 mV and 57.7 dB, the worst spur the 7th harmonic (0.78 mV: a dead zone near 0.93 V). Mi2 and Mcf gate-boosted (5 um, Cb 0.29 pF, each pair with its own timing cell): ss_cold 0.0073 mV and 91.4 dB, ss_hot 0.0142 mV and 89.6 dB (block runs). gain_dc, steps and stab_sample stayed met. Not rerun on the drawn dh_switches

The drawn core
--------------

.. list-table::
   :header-rows: 1

   * - item
     - covered by
     - what it showed
   * - dh_caps drawn (architecture, section 7)
     - signoff/dh_caps.toml: DRC, LVS, extraction; rows cg_cf_ratio (30 mismatch samples) and cg_cf_ratio_nominal on benches/caps_ratio.spice; fault mim_unit_to_p
     - DRC and LVS pass; Cg/Cf within 0.054 % over 30 samples, 0.012 % nominal (runs made while the leaf was drawn, Cs 5 units); the planted layout fault is caught by LVS
   * - dh_cmfb drawn
     - signoff/dh_cmfb.toml: DRC, LVS, extraction; rows sense_dm_to_cm(_nominal) on benches/cmfb_sense.spice
     - 0.082 % of the differential signal reaches the sense node (30 samples), 0.063 % nominal
   * - dh_opamp drawn (common-centroid crosses with dummies, guard rings)
     - signoff/dh_opamp.toml: DRC, LVS, extraction; row a0_main (opamp_ac on the extracted netlist, at least 52 dB)
     - 64.4 dB at ss_hot with the 200/0.5 um pair (block run); DRC, LVS and extraction pass with the 140/0.35 um pair of this landing (make layout)
   * - dh_switches drawn (mirrored p/n, switched and bulk-tied p-wells in deep n-well, each bootstrap capacitor beside its switch)
     - signoff/dh_switches.toml: DRC, LVS, extraction; row ron_mc1 (switch_ron on the leaf alone, at most 200 ohm); every locked row simulates its extracted netlist
     - SIGNOFF PASS (block run of the configuration): Mc1 75.5 ohm at tt, 138.0 ohm at ss_hot. On its extraction the boosters' timing cells, sized for the schematic, opened a boosted gate 5.1 ns after ph1 and let gain_dc's input step reach the floating Cs top plate (0.0308 % at tt); sized for the drawn wiring: 0.0012 % at tt, worst 0.0156 % at ss_hot, sample error worst 0.248 mV (sign-off run; design failure 26). The ph2 driver's skew on the drawn wiring 108 ps, now 16 to 20 ps; the CMFB drivers' 112 ps at ss_cold, now 94 ps (switch_ron, block runs). boost_stress is missed on the drawn leaf: 53 to 170 mV (pending; design failure 29)

Crossings of the ranges
-----------------------

``make crossings`` (benches/crossings.toml, outside CI): each block's shortest bench at the crossings that
the locked corners leave out, on the schematics of this landing (opamp_ac and bias_op with the op-amp of
this landing; switch_ron with the switch network before R-1 and R-9, as it now takes over 15 minutes a
corner; gain_dc with this landing's circuit).

.. list-table::
   :header-rows: 1

   * - crossing
     - benches
     - what it showed
   * - ss, 1.62 V, -40 C
     - opamp_ac, bias_op, switch_ron
     - as the locked ss_cold: switch_ron (before R-9) Mi2 and Mcf 3564 ohm, resets 8250 ohm against 500 and 1000; bias_op tail margin 55 mV
   * - ff, 1.62 V, -40 C
     - opamp_ac, bias_op, gain_dc
     - A0 68.4 dB, PM 72.5 degrees; bias_op tail margin at the high hold CM 17 mV against the 50 mV budget; gain_dc withheld: the output CM leaves vcm by 448 mV at cycle 6. **The circuit stops working here**: pending (crossing_ff_lowv_cold). Mechanism since found (scratch runs): a CM rise in hold starves the main tail through Cs, a positive CM path that beats the CMFB once the tail leaves saturation; vcmi's replica loses 42 mV more vsg than the pairs from ss to ff. A candidate replica (6/2 um, 25 uA) mended it (0.0046 %, tail 53 mV) but left ss_cold's tail at 49 mV; not adopted, and the crossings were not rerun on this landing's circuit (design failures, findings)
   * - ff, 1.62 V, 125 C
     - opamp_ac, bias_op
     - A0 62.4 dB, GBW 89 MHz, PM 73.0 degrees; tail margin 65 mV
   * - ss with res and cap low, -40 C and 125 C
     - opamp_ac, bias_op, gain_dc
     - PM 68.9 degrees or more; A0 62.0 dB at 125 C; gain_dc 0.0057 % at -40 C
   * - ff with res and cap high, -40 C and 125 C
     - opamp_ac, bias_op, gain_dc
     - PM 73.0 degrees or more, A0 66.3 dB or more; gain_dc 0.0108 % at 125 C
