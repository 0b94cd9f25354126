# donner-hold

donner-hold is a fully differential 5 MS/s sample-and-hold on SKY130 that drives the 12-bit SAR ADC of a
microcontroller, from 1.62 to 1.98 V and -40 to 125 C. Its main figure is a gain error of at most 0.025 %.
It uses predictive finite-gain compensation (*Gain Compensated Sample and Hold*, MIT thesis, chapters 2 to
4) around an uncascoded two-stage op-amp. While the input is sampled on Cs, the op-amp, closed through Cg
and Cf as an inverting stage on its auxiliary inputs, settles to a prediction of the held output, and Ci
stores the input drive that output needs; in hold the flip-around stage uses that stored drive, so the
main inputs carry only the residual. The circuits are hand-written SPICE on nfet_01v8, pfet_01v8 and
cap_mim_m3_1; the phase generator is synthesisable SystemVerilog, simulated in the loop through ngspice's
d_cosim and Verilator.

```
                 ph1: Mi1              ph1e: Mc1
 inp -50R-+--[ ]-- csbp =Cs 2.5p= cstp --[ ]-- vcmi           cstp --- mn  (hold loop: outp -> Cs -> mn)
          |          +--[ ]-- outp   ph2: Mfa (flip-around)
          |  ph1: Mi2                          ph1a: Mc2
          +--[ ]-- cgbp =Cg 2p= xp -------------[ ]---- axp =Ci 3p= vcmi    axp --- ap
                              xp =Cf 2p= cfop --[ ]-- outn  ph1: Mcf  (predict loop: outn -> Cf -> ap)
   ph2 resets: cgbp -> vcm, xp -> vcmi, cfop -> vcm          (the inn side mirrors, p <-> n)

   +-----------------------------------------------+     op-amp law:
   | dh_opamp: PMOS main pair (mp, mn) and PMOS    |     v(op) - v(on) = A [v(mp) - v(mn)]
   | auxiliary pair (ap, an, k = 0.46) into shared |                   + k A [v(ap) - v(an)]
   | NMOS loads (cmc), NMOS second stage, Miller   |
   | Cc 4.0 pF with a triode nulling NMOS (vrz),   |---- outp, outn --> SAR switch (ph2s) --> 2 pF array
   | 8.2 pF across the outputs                     |
   +-----------------------------------------------+                                      + comparator
   dh_cmfb: switched-capacitor CMFB (sense caps, refresh caps to vcm / vcmb in ph2) -> cmc
   dh_bias: 20 uA drawn out of ibias (= vbp) -> vcmb, vrz, vcmi (replica of the auxiliary pair, follower)
   dh_switches: the nine switches a side and their drivers (Mi1, Mfa, Mi2, Mcf gate-boosted); dh_caps: MIM
   rtl/phase_gen.sv: clk 100 MHz, both edges -> ph1, ph1e, ph1a, ph2 (and ph2s for the SAR)
```

Phases of each 200 ns cycle: ph1 5 to 135 ns, ph1e and ph1a 5 to 130 ns (the sampling instant is the fall
of ph1e), ph2 140 to 195 ns, ph2s (the SAR's sampling switch) 140 to 190 ns. With comp_en = 0 (a
characterisation mode), ph1a also closes in ph2, so the auxiliary inputs sit at vcmi: the plain
flip-around sample-and-hold.

## Results

Every locked row of the specification from the sign-off run of this landing's circuit (`.ci/run` on a clean
clone, 2026-12-24, 20.8 minutes on 8 cores: `make test`, whose figures are in
`build/signoff/donner_hold/spec/table.md` and `values.csv`; it ended SIGNOFF OPEN, and the four leaves'
own configurations SIGNOFF PASS). Netlists: dh_caps, dh_cmfb,
dh_opamp and dh_switches on their extracted layouts (capacitance only); dh_bias (a schematic by the
architecture) on its schematic. signoff's table labels every row "on the schematic" because one leaf is a
schematic. Corners: tt 1.8 V 27 C; ss 1.62 V at -40 C (ss_cold) and 125 C (ss_hot); ff 1.98 V at -40 C
(ff_cold) and 125 C (ff_hot).

vcm is driven at vdd/2. Works, gain error and sample error hold with the input common mode within
vcm +- 0.1 V: their benches (steps, gain_dc) run at vcm and at vcm +- 0.1 V, and each figure is the worst of
the three. The other rows' benches hold the input common mode at vcm. With the input common mode at
vcm + 0.15 V, the gain error and the sample error at ss_hot fail the specification's limits.

| row | limit | tt | worst corner: value | status |
|---|---|---|---|---|
| works (each held sample within 1 % of its input) | at most 6 mV | 0.066 mV | ss_hot: 0.248 mV | met |
| gain error, DC, 1.2 Vpp differential | at most 0.025 % | 0.0012 % | ss_hot: 0.0156 % | met |
| sample error, alternating +-0.6 V steps | at most 0.3 mV | 0.066 mV | ss_hot: 0.248 mV | met |
| output offset, mean +- 3 sigma, 30 mismatch samples | within +-3 mV | -0.018 to 0.061 mV | tt only | met |
| phase margin, differential, sample phase | at least 55 deg | 80.7 deg | ff_cold: 79.9 deg | met |
| phase margin, common mode, sample phase | at least 50 deg | 74.0 deg | ff_cold: 70.9 deg | met |
| phase margin, differential, hold phase | at least 55 deg | 70.9 deg | ff_hot: 66.9 deg | met |
| phase margin, common mode, hold phase | at least 50 deg | 77.9 deg | ff_hot: 72.3 deg | met |
| input-referred noise at 125 C (estimate from .noise plus kT/C) | at most 140 uV | 135.5 uV | ff: 141.6 uV | missed (pending) |
| power, tt, 1.8 V, 27 C | at most 4.4 mW | 3.07 mW | tt only | met |
| start-up: output CM error 2 us after release from the rail | at most 25 mV | 12.5 mV | ff_hot: 25.017 mV | missed (pending) |
| model against transistors, step pattern | within 0.1 mV | - | - | not built (pending) |
| SFDR at 2.4 MHz, on the model (stretch) | at least 74 dB | - | - | not built (pending) |
| gain error with the auxiliary pair grounded over the compensated one (stretch) | at least 8 | 119 | tt only | met |
| phase generator: bench, reset test, flow (7 rows) | 0 failures, 0 unknowns, 0 violations, slack at least 0 | - | - | not built (pending) |

The project's own rows, same run: the unsettled part of the prediction at the sampling instant (second
review, case 1, at most 0.5 mV): 0.10 mV at tt, 1.00 mV at ss_hot (missed, pending); the SAR switch's
lead on the flip-around switch at the gates (case 2, at least 2 ns): 5.01 ns or more; the largest voltage
between two terminals of any device of the gate-boosted switches over the corner's vdd (design review R-1,
at most 50 mV): 87.3 mV at tt, 53.0 (ff_hot) to 170.1 mV (ss_cold) on the drawn switch network (missed,
pending); the prediction loop's DC loop gain (design review DR-1, at least 1): 421 at tt, least 246 at
ss_hot. The drawn leaves' own configurations (signoff/dh_caps.toml, dh_cmfb.toml, dh_opamp.toml,
dh_switches.toml) each end SIGNOFF PASS: DRC, LVS, extraction and one row on the leaf alone (Mc1's
on-resistance 75.5 ohm at tt, 138.0 ohm at ss_hot, limit 200).

The planted DR-1 fault (cf_same_side) is not caught in this landing: with the switch network simulated
on its extraction the frozen stability bench does not converge under it and gives no value (pending).

The noise row is missed at the ff corners by 1.6 uV with the specification's 2.5 pF sampling capacitors
(the estimate's Cs part alone is 75 to 81 uV). The same op-amp with Cs of 5 pF a side met it at every
corner in an earlier landing; that departure from the specification is not taken (doc/design-failures.md,
noise, attempts 10 to 15).

Figures of the same run that no row judges (steps): the outputs' drift while the loop is open between the
ph1e fall and the ph2 rise, 22.2 mV (ss_hot) to 58.5 mV (ff_cold); the hold's margin from settling within
30 uV to the read, 6.1 ns (ss_cold) to 18.2 ns (ff_cold); the output common mode's worst excursion from vcm
in hold, 104 to 237 mV (design review R-2: the SAR array's kick with the second stage's unequal up and down
slew; it recovers before the read).

Compensation at tt (comp_gain, same run): gain error 119 times lower with compensation than with the
auxiliary pair held at vcmi (comp_en = 0): 0.00031 % against 0.037 %; with a compensated error this small
the ratio moves a lot with little (37 in the last landing), so it is read as "at least 8", not as a
measure of the compensation's accuracy. After a reset asserted during operation, the first valid sample
is the second cycle after the release. After power-up it is later, because the CMFB is not refreshed while
reset is held: the sample of the second cycle after the release fails the sample-error limit at tt and at
ss_cold, and at ff, 1.62 V, -40 C the third fails as well. Mi1, Mfa, Mi2 and Mcf are gate-boosted
(bootstrapped) NMOS switches: at 1.62 V and -40 C a transmission gate has no overdrive at mid-rail (the
departure from the specification's complementary switches and its evidence: the review table, R-1).

At the crossing ff, 1.62 V, -40 C, which no locked corner covers, the circuit stopped working on the
schematics before this landing (`make crossings`: the output common mode latches at vdd in hold); its
mechanism is now known, and it stays on the pending list (not rerun on this landing's circuit).

What is open, with its reason, is in `signoff/pending`, which CI prints. The design review and its test or
run for each finding: `doc/design_review.rst`. Design failures met on the way, and the attempts at the
rows still missed: `doc/design-failures.md`.

Plots: `make typ` (generated by `scripts/plot_typ.py` from the steps and sine_typ runs at tt, of the first
landing's circuit): `doc/plots/typ_steps.png`, `doc/plots/typ_sine.png`; the drawn leaves (generated by
`scripts/plot_layout.py` from `make layout`): `doc/plots/dh_caps_layout.png`, `dh_cmfb_layout.png`,
`dh_opamp_layout.png`, `dh_switches_layout.png`.

## Commands

    make typ      # step and sine records of the whole circuit at typical, and their plots
    make test     # the test: build, the measurement scripts' tests, the layout, then `signoff run`
                  # on each configuration in signoff/

Also: `make build` (the phase generator's co-simulation model, with Verilator through `ngspice vlnggen`),
`make layout` (layout/core.tcl in Magic: the drawn leaves into build/layout/, their match and extraction,
and DRC, LVS and extraction of each leaf through its own configuration), `make unit` (the measurement scripts' tests), `make corners VDD=1.62 TEMP=-40 PROCESS=ss`
(every bench at one corner; a value that is not a number, a supply outside 1.5 to 2.0 V, a temperature
outside -55 to 150 C or an unknown process is refused before anything runs), `make crossings` (the block
benches at the crossings of the ranges). `make phases` and `make sfdr` are not built yet and say so.

## Tools the project needs

- `signoff`, the sign-off command installed on the machine (`signoff help`). It is the project's
  sign-off: `make test` runs `signoff run` on each configuration in `signoff/`, and its last line decides:
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that fails is on the pending
  list; `make test` fails only on SIGNOFF FAIL or SIGNOFF ERROR.
- ngspice 45 with XSPICE d_cosim, Verilator, Magic, netgen, KLayout, the SKY130 kit under `PDK_ROOT`,
  GNU make, a C++ compiler, Python 3 with pytest (Debian's python3-pytest) for the measurement scripts'
  tests, and Matplotlib for `make typ`'s plots (set up by `make typ` itself). `.ci/run` installs the
  Debian packages it uses and checks for the rest.

## Layout of the repository

- `cells/`: one block a file (`dh_opamp`, `dh_cmfb`, `dh_bias`, `dh_switches`, `dh_caps`) and the top
  `donner_hold`, with the reason for each size beside the device.
- `rtl/phase_gen.sv`: the phase generator; `benches/cosim/`: its co-simulation wrapper and build.
- `benches/`: plain ngspice decks, one per bench (steps, gain_dc, offset, comp_gain, startup,
  stab_sample, stab_hold, noise, boost_stress; the block benches opamp_ac, bias_op, switch_ron,
  phasegen_check, caps_ratio, cmfb_sense; sine_track for the prediction path's tracking; sine_typ for
  `make typ`), the shared testbed and frozen-phase circuit, the SAR load, the crossings configuration, and
  the scripts that read their records (`sh_measure.py`, `loop_gain.py`, `noise_sum.py`, `spectrum.py`).
- `layout/core.tcl`: the one Magic script that draws the core leaf by leaf from the kit's device
  generators; `layout/run.sh` runs it and the match; `scripts/plot_layout.py` draws the leaves' plots.
- `signoff/`: the main configuration, the locked limits (an equal copy of the lock), the drawn leaves' own
  configurations (dh_caps, dh_cmfb, dh_opamp, dh_switches) and the pending list.
- `doc/`: the review table (`design_review.rst`), the design failures, and the plots.
- `tests/`: the measurement scripts' tests, their cases (`tests/cases/`: synthetic records with known
  answers), and planted faults (`tests/faults/`), each a patch that a [[fault]] applies to a copy of the
  project.
