# Design failures

Each failure met while building donner-hold: what failed, its cause and its fix, with the run that showed
it. "Sign-off run" means `signoff run signoff/donner_hold.toml` on the schematics at the five corners;
"block run" means `signoff sim signoff/donner_hold.toml BENCH --corner C`; "scratch" means a copy of a
run's deck, changed by hand and run with ngspice outside the project. Attempts at a row that is still
missed are numbered under that row.

## Blocks

1. **Mi1 leaked 0.96 mA when open (ff_hot).** With its bulks tied to the input side, the wells of the
   open input switch forward-biased when the input moved to the next sample (up to 0.7 V from the held
   output on csbp); in hold that current flows through Mfa and puts about 80 mV on the output (scratch,
   switch network). Fix: Mi1, Mfa and the SAR switch have switched wells (`dh_tgbs`): tied to the
   low-impedance side while closed, to the rails while open. Leakage 0.48 nA (switch_ron, ff_hot).
2. **TG gate skew 88 ps at ss_cold.** A slow PMOS pull-up delayed only the true gate's rising edge. Fix:
   final driver stages at Wp = 2.25 to 3 Wn; skew 28 ps or less at every corner (switch_ron).
3. **The output common mode started 90 to 590 mV off vcm at every corner but tt** (sign-off run, steps
   and gain_dc withheld by the CM gate). The benches' initial charge on the CMFB and prediction nodes used
   tt's vcmb and vcmi. Fix: each transient deck first runs 1 ns, reads vcmb and vcmi at its corner and
   sets the initial charge from them; the outputs also start at vcm, so the sense caps hold the right
   charge (with cms alone forced, the outputs sat at the open-loop level at t = 0).
4. **Output common mode +37 mV off at ss_cold** (sign-off run, steps withheld). The CMFB's refresh
   switches on the vcm side were 2/0.15 um TGs with bulks at the rails: at ss, 1.62 V, -40 C they did not
   refresh Cr within ph2 (r1p still 50 mV from vcm at the end of ph2, scratch run). Fix: bulk-tied
   5/15 um TGs on the mid-rail side of the CMFB (s1 to the outputs, s2 to vcm). Worst CM error in the
   steps records since: about 23 mV (ff_hot, input CM vcm - 0.1 V).
5. **Start-up CM error 41 mV at ss_cold** (sign-off run, startup, limit 25 mV). The refresh caps were half
   the sense caps, so each cycle removed only a third of the CM charge error; from the rail, ten cycles
   left 16 to 40 mV. Fix: Cr = Cs = 0.2 pF (each cycle halves the error).
6. **A 1 Tohm DC helper did not hold its node** (opamp_ac, and the first frozen-phase decks): it is as
   weak as ngspice's gmin shunts, so the node settled between the helper's value and ground. Fix: the
   helpers are 10 GH inductors (a short at DC, 6e13 ohm at 1 kHz, resonance below 5 Hz).
7. **The vcmi follower rang** (bias_op, impedance peaking 2.4): its gate was fed from a 10 kohm diode,
   which made the output inductive. Fix: a 1.8 pF MIM bypass on the follower's gate; peaking 1.03 to 1.06,
   settling 9 to 17 ns instead of 22 to 25 ns.
8. **One mismatch sample of 30 put the output CM 31 mV off vcm** (offset at tt, sample 4, withheld by
   the CM gate). The vcmb sink was a 5/0.5 um NMOS in weak inversion mirrored from another such device,
   and the output CM follows its current error. Fix: its own 10 uA reference, both devices 20/2 um.
9. **Other small fixes in the amplifier core** (block runs): the vcmb replica chain sat at other vds
   than the real devices (output CM 45 mV low at tt; at ss its Mcn replica went into triode): now an
   Mcp/8 replica diode fed from a weakly inverted sink. The nulling device's source had 54 mV at ss_cold:
   Mr2 widened to 8 um and Rz to 48 um (80 mV left; Rz is 3.1/gm7 there, which raises the reading of
   GBW at ss_cold to 228 MHz while the phase margin stays 83 degrees).

10. **The bootstrap's bottom plate was pulled 0.45 V below vss on closing** (scratch, ss_cold): the
    capacitor's top plate fell as it charged the gate while the bottom plate was already released, which
    put 2.02 V on two small booster devices at vdd = 1.62 V. Fix: the plate is held at vss for about
    0.15 ns (`dh_bdly`), its pull-down widened to 8 um. The first plate-release gate was a NOR (released
    at once, re-grounded late); it is a NAND.
11. **The gate-discharge cascode saw 2.24 V steady at ss_cold**: its middle node floated low while the
    switch was closed. Fix: a PMOS holds that node at vdd while closed, the upper device 8 times the lower.
12. **switch_ron's DC sweep could not measure the boosted switches** (their gates have no DC charge), and
    **stab_hold read 19 degrees at ss_cold** for the same reason in the frozen-phase circuit. Fix:
    switch_ron closes them with their own phase pulse over a staircase of 17 levels; the frozen-phase
    circuit has DC helpers for the bootstrap capacitors (116.7 degrees at ss_cold in the block run).
    As 10 GH inductors (DC shorts) these helpers stopped the operating point at ff_cold and ff_hot and in
    the noise bench (sign-off run: stab_hold withheld, noise an hour-long transient fallback): while a
    switch is open its bootstrap nodes are driven, and a short to a slightly other value fought them.
    They are 1 Gohm noiseless resistors now (a thousand times gmin; the bootstrap capacitor is 30 times
    stronger at 10 kHz).

## The phase generator and its co-simulation

13. **vlnggen named the library ".so"** (it names its output after the first argument ending in ".v").
    Fix: the build renames it, and fails if no library appears.
14. **A comment beginning "// Verilator" stopped the build silently** (Verilator reads it as a pragma).
    Fix: reworded.
15. **The phases were wrong for the first 10 ns, then all 0 V at the operating point.** Verilator saw no
    reset edge with rst_n low from t = 0, and d_cosim holds its outputs at zero until the model first
    runs. Fix: `--x-initial-edge`, and ph1, ph1e, ph1a leave the wrapper inverted and are inverted back
    on the d_cosim line, so the operating point shows the reset state.
16. **A missing edge gave a plausible figure** in the check deck (a window without its edge returned its
    boundary). Fix: each window's end levels are checked and the figures withheld unless both error
    counts are 0. Also: `<` and `>` in a `.control` `let` are file redirection; the decks use lt/gt.

## The boosted switches' rating (design review R-1)

17. **The gate-discharge cascode MG1 saw 2.035 V at ss_cold** (switch_ron, +414 mV over vdd), and,
    counted over every terminal pair, its drain to bulk saw the boosted gate itself (+1120 mV, scratch
    stress run at nine levels): the gate was discharged from a + k vdd while MG1's lower node fell to vss,
    and MG1's bulk sat at vss. Fix: the bootstrap capacitor's bottom plate is pulled down first (a weak
    2 um MB2) while M8 still joins the gate to the capacitor's top, so the gate follows it down; only then
    (a delay line in the timing cell dh_bdly) MB0 holds the bottom plate, the discharge starts from about
    vdd and M8 turns off; MG1 in its own p-well at its source. Attempts (worst excess over vdd, scratch
    stress deck, ss_cold): (1) MG1's bulk at n1 and a delayed discharge: +161 mV (the gate lagged the
    capacitor's top through M8); (2) a larger M8 and MGP: +91 to +107 mV (n1 and p pushed over vdd);
    (3) M8 kept on until the bottom plate is down: +98 mV, then +80 to +87 mV (M8's channel charge
    kicked the gate when it turned off after the discharge began); (4) the discharge from NOR(ox, bde),
    small timing stages: +75 to +91 mV (ons pulled 85 mV below vss by its NAND's input coupling);
    (5) ons loaded by a 4 um inverter with slow (L = 1 um) inputs, M8 8 um, MPU 1 um: +44 mV at ss_cold,
    +45 mV at ff_cold (adopted). boost_stress: 38.4 to 43.3 mV at the five corners (limit 50).
18. **switch_ron with the boosters' cycle in it stopped with 'timestep too small'** at tt and ss_cold
    (trapezoidal, the first breakpoint after 130 ns), and with Gear integration ran past 30 minutes a
    corner. The cycle runs as its own bench, boost_stress (about 4 minutes a corner). Cause not found.

29. **boost_stress on the drawn dh_switches: 93.8 mV at tt** (limit 50; 40.5 mV on the schematic; block
    runs). Every pair over the limit held M8's gate p: p lagged the bottom plate bt through the 0.42 um
    MP1 as Cb lifted t (t - p 1.894 V), and was kicked to 1.865 V while the switch was open; the gate
    node's wiring also lowered the boost k from 0.943 to 0.881. Attempts (boost_over_vdd_mv, drawn leaf):
    (1) the timing cells sized for their wiring (design failure 26, vi): 73.1 mV at tt, 162 mV at ss_cold
    (sign-off run of the drawn leaves, interim); worst pairs p - ons and p - bt: the faster fall of gd lifts
    g through MG1 faster, and g's rise couples into p through M8, over a 1 um MPU; (2) MPU 2 um and gd's
    pull-downs back to 1 um: p's peak 1.877 to 1.842 V (a leaf probe, tt), but 87.3 mV at tt and 90.1 mV
    at ff_cold (block runs): the pair now over is bt - g (1.887 V) as MB2 pulls bt down on the sharper bd
    edge faster than g follows through M8, and n1 - gd (1.854 V); (3) the figure of the final sign-off
    run is in the review table (R-1). Missed: pending (boost_stress) with these attempts; what is left is
    to pace MB2 to g (MB2 on its own slower edge, or a wider M8), which moves the opening time that the
    gain error needs.

## The prediction path's tracking (design review R-9)

19. **sine_track at ss_cold: 57.7 dB SFDR**, the worst spur the 7th harmonic of the held error (0.78 mV;
    the 10/30 um TGs Mi2 and Mcf have a dead zone near 0.93 V, 3.6 kohm). Boosting Mi2 alone left
    0.72 mV, Mcf alone 0.53 mV (scratch runs). Fix: both gate-boosted (5 um, Cb 0.29 pF, each pair with
    its own timing cell): 91.4 dB at ss_cold, 89.6 dB at ss_hot (block runs).

## The drawn core

20. **The first MIM array (p and n routed alike, not mirrored) gave a sample error of 1.43 mV at tt**
    (steps, limit 0.3): its p and n wiring differed (cstn to xp 60 fF against cstp to xn 6 fF), turning
    common mode into differential error. Fix: the n half the mirror image of the p half: 0.090 mV.
21. **Fingered Mcp and Mcn in the CMFB put the output CM 36.9 mV off vcm** (steps tt, withheld): the
    kit's models are binned by finger width, and Mcp must track its replica in dh_bias and Mcn the
    op-amp's loads. Fix: the schematic's single fingers; every drawn device keeps its finger width in its
    schematic's bin.
22. **The CMFB sense line beside a clock line (3.7 fF) moved the output CM by 17 mV.** Fix: the sense
    line 2 um from the clock lines with cmc between: 3.9 mV.
23. **Output coupling into the auxiliary inputs in the drawn array: comp_gain 2.75** (stretch, at least
    8): top-plate tracks over other capacitors' bottom plates (ax to csb 0.45 fF: csb is the output in
    hold and ax floats on Ci). Attempts: (i) a met3 vss shield under each column's top tracks: 7.89
    (adopted); (ii) a met4 vss line beside the tracks: no change; (iii) a met3 vss band along each row
    channel: no change; (iv) bottom-plate lines 2.8 um over the row below: 8.33 (adopted). The shield
    is left out under the Cs tracks, where it loaded the main input (noise, design failure on noise,
    attempt 14).
24. **The MIM generator draws at most 30 um**: Cc (44.5 um) and Cd (37 um) came out 30 x 30 um and the
    match failed. Fix: Cc four 22.2 um units a side, each output capacitor two 26.1 um units, in the
    schematic too.
25. **Layout rules met on the way** (DRC): a met1 bar across several gate contacts passed over drain
    stripes (each finger's gate contact now rises on its own met1); unit wells 0.5 um apart (the units'
    wells abut); stripes under 1 um wide were missed by their drops (met at the row's centre); deep
    n-well to n-well 4.5 um (each tapping well on the far side of its own deep n-well).
26. **dh_switches on its extracted netlist: gain_error 0.059 % and sample_error 0.41 mV at tt** (limits
    0.025 % and 0.3 mV; 0.0025 % on the schematic). Cause: the wiring of the boosters' timing nets
    (about 100 fF each on bd, bds, ons and gd, which the schematic did not have): with those capacitors
    and g1's and g2's removed from a copy of the extraction, 0.0019 %. Attempts: (i) shared lines only
    to the trunks they reach, no op/on bridge: sample error 0.55 mV; (ii) the high-impedance lines
    two tracks from the others: 0.066 %; (iii) the timed devices next to the centre: bd 75 fF;
    (iv) each timing cell in its own row over its switch pair: timing nets 25 to 36 fF, 0.030 %,
    0.51 mV; (v) the delay lines folded: 0.0308 %, 0.479 mV, only in the low input-CM record.
    Cause found (block runs at tt on the drawn leaves, records read at the summing nodes): the timing
    cells' 0.42 um stages drive 12 to 16 fF of drawn wiring on every inner net and 25 to 36 fF on ox and
    the timing nets, so a boosted gate fell 5.1 ns after ph1 (1.5 ns on the schematic) and rose 5.0 ns
    after its phase (a leaf bench of the edges). Mi1 was still closed when gain_dc's input stepped 2.5 ns
    after ph1 fell: the step reached the floating Cs top plate (cstp to -0.2 V), the open-loop op-amp
    ran its outputs down to 0.16 V in the gap, and the hold then spent 45 ns recovering a 0.37 V CM
    excursion: the last cycle of each group read 0.5 mV low. (vi) Fix, adopted: dh_bdly sized for its
    wiring (the stages of the opening path 1 / 2 um, its NAND and NOR 2 um, ons's NAND 2 um, the phase
    buffer of g1 4 / 8 um), ons taken from bds instead of the end of a second delay line (M8 turns off
    one stage before gd starts the discharge instead of holding g at t against MG1 for 2 ns), and a
    NAND(ox, d1d) in place of the last delay stage so that the delay line only delays the closing
    edge, four stages long: opening 1.8 ns and closing 2.5 ns at tt on the extracted leaf (2.6 and 3.7 ns
    at ss_cold and ss_hot). gain_dc 0.0018 % and steps 0.051 mV at tt on the drawn leaves.

27. **The planted fault cf_same_side was not caught** (CI run of this landing, first try): with
    dh_switches' layout it had moved to the top's wiring and aimed at ``works``, whose step record is then
    withheld; signoff counts a run that gives no value as an error, not as a caught fault. With the
    measurement scripts now exiting 1 on what they cannot judge, the same held for the stability bench
    when the frozen circuit latched. Fix: the prediction loop's DC loop gain is a project row
    (dr1_prediction_loop, at least 1), which the fault fails by value (-206 to -506 at the ss and ff
    corners), and loop_gain.py treats a latched frozen circuit as judged (no figure, exit 0).

28. **gain_error 0.0255 % at ss_hot with the input CM at vcm + 0.1 V on the drawn leaves** (0.0193 % on
    the schematics, 0.0008 % at mid CM; block runs of gain_dc). Compensation off it read 0.105 %, so the
    compensation removed only 4/5 there (37x at tt). Cause: in hold the main inputs sit f(vcm - vin_cm)
    = 70 mV under vcmi, where they sat in ph1; with x1 fixed by the second stage's vgs the main pair's
    vsd shrinks by as much and A fell 8 % (1478 to 1358, a DC scratch run of dh_opamp with dh_bias and
    dh_cmfb at ss_hot): the drive that Ci stored in ph1 then falls short in hold. Removing the switches'
    coupling or timing-net capacitors from copies of the extraction moved it by 0.001 % at most. Fix:
    M7/M8 60 um (were 40; Rz's replica in dh_bias with them), x1 about 35 mV lower: A 1723 and 6 %
    lower at -70 mV, A0 +1.8 dB (opamp_ac, ss_hot); gain_dc 0.0162 % at ss_hot and 0.0051 % at ss_cold
    on the drawn leaves. Raising vcmi instead would have taken the same headroom from the tails, which
    had 69 mV at ss_cold.

30. **The planted fault cf_same_side gave no value once dh_switches was simulated on its extraction**
    (interim sign-off run: the stability bench stopped, "no such vector"): the patch changed the
    schematic only, which the drawn leaf's extraction no longer follows. Fix: the patch draws the same
    slip in layout/core.tcl (Mcf's tracked sides swapped), so the leaf still matches and the slip reaches
    the simulated netlist.

## Rows still missed

### sample_error at ss_hot (met now)
- The prediction loop did not settle in ph1: 0.51 mV at ss_hot against 0.3 (sign-off run). Its residual
  is frozen on Ci and weighs k f_p / f in hold, not 1/A (second review of the plan, case 1).
- Attempt 1: ph1 lengthened from 90 to 130 ns (ph2 140 to 195 ns, ph2s 140 to 190 ns) in the phase
  generator: 0.077 mV at ss_hot, 0.27 mV at ss_cold (was 0.16 mV: the shorter hold), 0.044 mV at tt.
  Met at every corner.

### gain_error at ss_cold (0.025 % limit; met now)
- Failure: 0.0438 % at ss_cold (sign-off run), worst at input CM vcm - 0.1 V (0.044 %), 0.023 % at vcm,
  0.003 % at vcm + 0.1 V. The errors are proportional to the signal and symmetric.
- Attempt 1 (sign-off run after the phase change): ph1 130 ns instead of 90 ns: 0.0438 %, unchanged; so
  not the prediction's settling.
- Attempt 2 (scratch, ss_cold, input CM vcm - 0.1 V): Mi1 twice and Mfa three times as wide: the held
  error per 0.6 V went from 0.26 mV to 0.185 mV (0.031 %).
- Attempt 3 (scratch, same record): Mi1 and Mfa ten times as wide: 0.026 mV (0.0043 %); Mfa alone ten times
  as wide: 0.14 mV. So the cause is the mid-rail switches' resistance at ss, 1.62 V, -40 C (DR-8: about
  9 times their budgets there, worst near 0.93 V), not the op-amp's gain (the hold loop gain does not move
  with the input CM). Ten-fold switches are not a design (ten times the gate drive and the charge), so
  the fix left is gate boosting of Mi1 and Mfa (a bootstrapped input switch, and a boosted gate for the
  flip-around switch).
- Attempt 4 (block runs, then the sign-off run): Mi1 and Mfa gate-boosted: each one NMOS in its own
  p-well, with a bootstrap capacitor charged to vdd while open and placed between the tracked side and
  the gate while closed (Vgs about 0.92 vdd at any signal; `dh_bst` in the switch network). switch_ron:
  Mi1 35.5 to 102.5 ohm, Mfa 53.9 to 156.7 ohm over the five corners, flat within 1 % over vcm +- 0.4 V.
  gain_dc: 0.0101 % at ss_cold, worst 0.0164 % (ss_hot). Met at every corner.

### noise (140 uV limit at 125 C)
- Failure: 228 to 240 uV at every corner (sign-off run), of which the hold .noise part is about 204 uV at
  tt. Its spectrum (scratch, tt, 125 C) is flat near 9.7 nV/rtHz up to 100 MHz (as the op-amp in hold
  predicts: about 77 uV in the loop's bandwidth) and keeps 0.8 nV/rtHz at 10 GHz: 150 uV of the total lies
  above 300 MHz. That is the second stage's thermal noise at the outputs where Mfa and the SAR switch
  isolate them from Cs and the array; the bench integrates it to 10 GHz, as the architecture's estimate
  defines.
- Attempt 1: the bench's own fixes (1/f from a series source at the main inputs read 1.0, not 1/f: the
  source also drives the gate capacitance; f is now read from the Cs divider, 0.73 at tt). No design
  change: 228 uV at tt.
- Attempt 2 (scratch copy, tt, 125 C): a 2 pF MIM from each output to vss, to narrow the second stage's
  noise bandwidth: hold part 147 uV, total 183 uV; hold differential PM 85 to 73 degrees, hold loop
  crossover 106 to 79 MHz, sample CM PM 64.6 to 58.4 degrees. Not adopted: the row is still missed.
- Attempt 3 (scratch copy, tt, 125 C): as attempt 2 with Cc 3.07 to 4.5 pF: hold part 138 uV, total
  173 uV (hold crossover 61.5 MHz; steps still 0.02 mV at tt). Not adopted.
- Analysis: without the hold .noise part the other three already sum to about 109 uV at tt (Cs 78 uV
  with the measured f = 0.73 instead of the plan's 0.82, ph1 noise on Ci 56 to 64 uV, Ci 44 uV), which
  leaves 88 uV for the whole hold .noise part against 138 uV in attempt 3. Meeting the row needs f raised
  towards 0.82 (a smaller main-pair gate capacitance at the same gm), a lower first-stage noise (more
  gm1 for the same GBW) and the output's noise bandwidth limited, together: an op-amp redesign, left
  pending with its best figure: 243.5 uV at tt in the design as landed (the gate-boosted switches added
  about 15 uV to the hold part; 173 uV in attempt 3, before them).
- The estimate repaired (design review R-3, R-7, R-8: the hold part read at the SAR array's top plates
  without the SAR switch's own devices, Ci's kT/C no longer added a second time, Cs and Ci measured at
  the corner). Attempt 4, no design change: 186.4 uV at tt, 164.6 uV at ss (125 C), 201.4 uV at ff
  (125 C) (noise, block runs). Per device at ff_hot at the array: the second-stage NMOS 88 uV, the
  first-stage loads 77, the main pair 67, the second-stage loads 62, the nulling devices 60, the
  auxiliary pair 47, the SAR switch 45 (left out), Mfa 36.
- Attempts 5 to 9 (op-amp, scratch and block runs at ff_hot unless said; Cs in units of 0.5 pF):
  (5) Cs 8 units: 190.4 uV (Cs part 84.5 to 62.9 uV, f 0.70 to 0.79). (6) with Cc 4.6 pF: 177.7 uV.
  (7) with a differential capacitor across the outputs: 1.9 pF 161.7 uV, 3.9 pF and Cc 4.6 pF 136.6 uV,
  but the prediction no longer settled (steps at ss_hot: case 1 residual 2.68 mV, sample error
  0.369 mV): its crossover k f_p gm1 / Cc fell with Cc. (8) a 1.5 times stronger second stage: no change
  (202.9 against 202.4 uV): its noise at the array is set by the output capacitance, not by gm7.
  (9) the pair currents 1.43 times (tails 500 / 250 uA) with Cc 4.0 pF (the same GBW), loads at the
  CMFB diode's density, 3.9 pF across the outputs, Cs 8 units: 141.5 uV at ff, 132.1 at tt.
- Attempt 10 (block runs, five corners): as 9 with Cs 10 units, 5.5 pF across the outputs, the nulling
  devices narrowed to 30 um (their zero onto the lower second pole: hold PM 45.5 to 61.8 degrees at
  ff_hot) and the pairs 200 / 100 um (tail margin): 118.8 to 129.7 uV on the schematics, 123.9 to
  135.3 uV with dh_caps, dh_cmfb and dh_opamp drawn, every other row met. **Met, but Cs is then 5 pF a
  side, twice the specification's 2.5 pF bottom-plate capacitors**: not taken into the product, which
  keeps the specification's input (no departure from the specification's Cs is taken).
- Attempt 11 (block runs, ff_hot, 125 C, the op-amp of attempt 10 with Cs at 2.5 pF): 150.0 uV
  (f 0.677; tt 141.6 uV). Missed.
- Attempt 12: the main pair at the same W/L and half the gate area, 140/0.35 um: 141.5 uV (f 0.795).
  160/0.4 um gave 141.4 uV (f 0.755).
- Attempt 13: as 12 with Ci 3 pF (6 units): 138.7 uV at ff, 132.3 at tt, 124.8 at ss on the schematics
  (adopted). Ci 4 pF gave 137.3 uV but left the prediction 0.456 mV from settled at ss_hot (case 1,
  limit 0.5); an auxiliary pair widened back to k = 0.5 gave 139.3 uV and no other gain.
- Attempt 14, the drawn leaves (dh_caps, dh_cmfb, dh_opamp extracted): 145.2 uV at ff_hot (f 0.712,
  tt 137.7 uV). The array's top-plate wiring and the op-amp's input wiring add about 0.45 pF to the
  main input node against the schematic (cst carries about 120 fF of wiring besides its Cs). Without
  the vss shield under the Cs top-plate tracks: 144.5 uV (f 0.718); with the boosted Mi2 and Mcf of
  design review R-9: 144.4 uV. Missed: pending with this figure, by the specification's Cs; attempt
  10's Cs of 5 pF is the remedy found.
- Attempt 15, with dh_switches drawn too: the second stage 60 um (design failure 28) raised the hold
  part from 105.0 to 116.2 uV at tt (extracted; 146.1 uV in all): with 5.5 pF across the outputs the hold
  loop's crossover is gm7 / C, so a stronger second stage widened the noise band (hold GBW 65 to 82 MHz,
  opamp_ac, ss_hot). The output capacitors raised to 8.2 pF (six units) with it: 129.8 uV at tt on the
  schematics (hold part 96.8 uV; GBW 61.5 MHz at ss_hot); the sign-off run's figures are in the README.

### comp_gain (stretch, at least 8; met now)
- 6.35 at tt (sign-off run): compensated 0.0079 %, uncompensated 0.037 %.
- Attempt 1: the gate-boosted Mi1 and Mfa above: 9.53 at tt (compensated 0.0029 %, uncompensated
  0.028 %, block run).
- Fell to 7.31 (schematics) and 5.03 (extracted) when the array's wire loads went (design review of the
  drawn array). Causes: Mc2's channel charge split between Ci and the x side through the signal-dependent
  TGs Mi2 and Mcf (Ci kept 8.4 % more than the prediction: a scratch probe of comp_gain at tt), and, as
  drawn, the array's coupling from cgb and cfo (reset in hold) to the floating Ci plates. Fixes: the
  boosted Mi2 and Mcf (design review R-9), and the array's met3 vss shield under the top-plate tracks with
  its bottom-plate lines 2.8 um over the row below: 37.1 at tt (block run, schematic switch network).

## Findings not yet explained

- **The gain was slightly above 1 at the cold corners** (first landing; with the boosted Mi2 and Mcf and the
  new timing gain_dc at ff_cold read 0.0015 %, block run) since the boosted Mi1 (gain_dc: +0.010 % at
  ss_cold, +0.013 % at ff_cold; the transmission gates gave -0.0104 % at ff_cold). With only Mfa back to
  a TG it still reads +0.013 %, so it comes with the boosted Mi1; the uncompensated error at tt also fell
  (0.0376 to 0.028 %), so the compensation may now overcorrect slightly. Not measured yet.
- **The boosted switches' devices saw up to 2.06 V** (first landing): repaired, design failure 17.
- **The sine record's held samples lag the source by about 1.3 ns** (`make typ`, sine_typ at tt: error
  against the source at the measured ph1e fall, +-5.0 mV at 1.016 MHz and 1.2 Vpp, in phase with the
  input's slope: 5.0 mV over 3.83 mV/ns; +-4.7 mV with the transmission gates before gate boosting). The input path's RC (50 ohm and Mi1 into Cs and Cg) accounts for
  about 0.4 ns; the rest (where Mc1 turns off on its gate's edge, the Cg branch's load on the 50 ohm) is
  not yet measured. A fixed delay is no error for the ADC, but its spread with signal would be; the
  tracking linearity (architecture, switch budgets) is to be measured with the model's SFDR run.
- **At ff, 1.62 V, -40 C (a crossing, make crossings) the output CM latched at vdd** (gain_dc withheld:
  +448 mV at cycle 6 with vin_cm = vcm - 0.1 V; bias_op: auxiliary tail margin 17 mV, main 41 mV; schematics
  before this landing's changes). Mechanism (scratch copies of the run deck): in hold a CM rise lifts the
  main inputs through Cs and starves the main tail; once the kick at the start of the hold pushed the tail
  into triode, that positive CM path beat the CMFB and the outputs stayed at vdd until ph1. The tail starts
  too close to the edge there because vcmi's replica (0.42/0.5 um, 0.45 V overdrive) loses 42 mV more vsg
  than the pairs from ss to ff, and its 15 - 5 uA current falls 16 % at 1.62 V; the locked ff corners
  (1.98 V) hide it. A 6/2 um replica on a 25 uA sink mended the crossing (0.0046 %, tail 53 mV) but left
  ss_cold's tail at 49 mV and was tried before the second stage and the booster timing changed; it is
  not adopted, and the crossing stays on the pending list (crossing_ff_lowv_cold). The first hold after
  reset latches the same way at several corners on the schematics (a run-in cycle, which no figure
  judges).
- **The frozen benches' loop gain above 30 MHz depends on how ngspice reaches the operating point**
  (stab_hold at tt, schematics): any added element let direct Newton converge where the deck needed gmin
  stepping, and pm_dm moved from 74.51 to 73.92 degrees with operating points 0.19 mV apart; `.option
  noopiter` restores the old figure. Some node is only weakly set at DC (the 10 GH and 1 Gohm helpers).
