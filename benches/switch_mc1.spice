switch_mc1: on-resistance of Mc1 over its swing, dh_switches alone
* The row of signoff/dh_switches.toml (architecture, switch table: Mc1 <= 200 ohm). The same DC sweep as
* switch_ron's X1 (its ron_mc1_ohm): ph1, ph1e, ph1a high; every mid-rail net at m = vdd/2 + vs, every low
* net at l = vcmi + vs/4, vs swept -0.4..+0.4 V; 1 mV across Mc1 (cstp - vcmi) from its own source, whose
* current gives Ron = 1 mV / I. Worst over the sweep. vcmi is a bench source at a plausible 0.3 V.
.include ../cells/dh_switches.spice

Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vhi  hi   0 {vdd}
Vs   s    0 0
Bm   m    0 V = {vdd/2} + v(s)
Bl   l    0 V = 0.3 + v(s)/4

X1 vdd vss m m m m csbp1 csbn1 cstp1 cstn1 cgbp1 cgbn1 l l cfop1 cfon1 axp1 axn1 m l
+  hi hi hi vss s1_1 s1b_1 s2_1 s2b_1 dh_switches
* boosted Mi1, Mi2, Mcf (no DC state): plates tied
Vx_csbp1 csbp1 m 0
Vx_cgbp1 cgbp1 m 0
Vx_cfop1 cfop1 m 0
Vt_mc1 cstp1 l 1m
Vx_axp1 axp1 l 0

.control
dc Vs -0.4 0.4 0.01
let ron_mc1 = vecmax(1m/abs(i(Vt_mc1)))
echo "ron_mc1_ohm = $&ron_mc1"
.endc
.end
