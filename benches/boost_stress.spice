boost_stress: the gate-boosted switches of dh_switches (Mi1, Mi2, Mcf, Mfa) through the cycle
* One project row uses it: boost_stress (boost_over_vdd_mv; design review, R-1). Also Ron and boost of
* the four boosted switches over the swing (recorded, no row).
* One copy of dh_switches, X7, with the cycle's ph1 and ph2 (ph1e, ph1a low: Mc1 and Mc2 are measured
* in switch_ron); its nets step through nine levels (vcm - 0.4 V to vcm + 0.4 V by 0.1 V, one level a
* 200 ns cycle, changed while all boosted switches are open), so each switch closes and opens once at
* each level with its bootstrap capacitor refilled as in the running circuit. Ron is read 125 ns into
* each cycle for Mi1, Mi2, Mcf and at 190 ns for Mfa, from a 1 mV source across each (the n side has
* its plates tied). vcmi is a bench source at a plausible 0.3 V.
.include ../cells/dh_switches.spice

Vdd  vdd  0 {vdd}
Vss  vss  0 0
* ---- X7: the cycle's ph1 (5..135 ns) and ph2 (140..195 ns), 100 ps edges. Nets at m7 / l7, which step by 0.1 V from vcm - 0.4 V to vcm + 0.4 V at 137.5 ns of each cycle (both
*      boosted switches open): each switch closes and opens once at each level.
Vs7 s7 0 PWL(0 -0.4 137.5n -0.4 137.7n -0.3 337.5n -0.3 337.7n -0.2 537.5n -0.2 537.7n -0.1 737.5n -0.1
+ 737.7n 0 937.5n 0 937.7n 0.1 1137.5n 0.1 1137.7n 0.2 1337.5n 0.2 1337.7n 0.3 1537.5n 0.3 1537.7n 0.4)
Bm7 m7 0 V = {vdd/2} + v(s7)
Bl7 l7 0 V = 0.3 + v(s7)/4
Vp71  p71  0 PULSE(0 {vdd} 5n 0.1n 0.1n 129.9n 200n)
Vp72  p72  0 PULSE(0 {vdd} 140n 0.1n 0.1n 54.9n 200n)
X7 vdd vss m7 m7 m7 m7 csbp7 csbn7 cstp7 cstn7 cgbp7 cgbn7 l7 l7 cfop7 cfon7 axp7 axn7 m7 l7
+  p71 vss vss p72 s1_7 s1b_7 s2_7 s2b_7 dh_switches
* 1 mV across the switches under test: csbp7 (Mi1 in ph1, Mfa in ph2), cgbp7 (Mi2), cfop7 (Mcf)
Vt7p csbp7 m7 1m
Vt7n csbn7 m7 1m
Vt7_mi2 cgbp7 m7 1m
Vx_cgbn7 cgbn7 m7 0
Vt7_mcf cfop7 m7 1m
Vx_cfon7 cfon7 m7 0
Vx_cstp7 cstp7 l7 0
Vx_cstn7 cstn7 l7 0
Vx_axp7  axp7  l7 0
Vx_axn7  axn7  l7 0


.save v(x7.xmi1p.g) v(x7.xmi1p.t) v(x7.xmi1p.bt) v(x7.xmi1p.p) v(x7.xmi1p.n1) v(x7.xmi1p.nb)
.save v(x7.xmfap.g) v(x7.xmfap.t) v(x7.xmfap.bt) v(x7.xmfap.p) v(x7.xmfap.n1) v(x7.xmfap.nb)
.save v(x7.xmi2p.g) v(x7.xmi2p.t) v(x7.xmi2p.bt) v(x7.xmi2p.p) v(x7.xmi2p.n1) v(x7.xmi2p.nb)
.save v(x7.xmcfp.g) v(x7.xmcfp.t) v(x7.xmcfp.bt) v(x7.xmcfp.p) v(x7.xmcfp.n1) v(x7.xmcfp.nb)
.save v(x7.ons3) v(x7.gd3) v(x7.bd3) v(x7.bds3) v(x7.ons4) v(x7.gd4) v(x7.bd4) v(x7.bds4)
.save i(Vt7p) i(Vt7_mi2) i(Vt7_mcf)
.save v(x7.ons1) v(x7.gd1) v(x7.bd1) v(x7.bds1) v(x7.ons2) v(x7.gd2) v(x7.bd2) v(x7.bds2) v(csbp7) v(cgbp7) v(cfop7) v(m7) v(vdd)

.control
tran 2p 1.8u 0 20p
* Booster devices' terminal voltages (design review, R-1): the largest voltage between any two terminals
* (gate, drain, source, bulk) of any device of dh_bst (MS, MTW, MRW, MB1, MB2, MB0, MT, M8, MPU, MP1,
* MG1, MG0, MGP, and Cb), over the whole run, for Mi1, Mi2, Mcf and Mfa (p side) in X7, on the
* simulator's own time points. Each d[] is one of the 35 node pairs that some device has.
let vd = v(vdd)
let mx = vector(4)
let n5 = 0
while n5 < 4
  if n5 eq 0
    let b_a = v(m7)
    let b_b = v(csbp7)
    let b_g = v(x7.xmi1p.g)
    let b_t = v(x7.xmi1p.t)
    let b_bt = v(x7.xmi1p.bt)
    let b_p = v(x7.xmi1p.p)
    let b_n1 = v(x7.xmi1p.n1)
    let b_nb = v(x7.xmi1p.nb)
    let b_ons = v(x7.ons1)
    let b_gd = v(x7.gd1)
    let b_bd = v(x7.bd1)
    let b_bds = v(x7.bds1)
  end
  if n5 eq 1
    let b_a = v(m7)
    let b_b = v(cgbp7)
    let b_g = v(x7.xmi2p.g)
    let b_t = v(x7.xmi2p.t)
    let b_bt = v(x7.xmi2p.bt)
    let b_p = v(x7.xmi2p.p)
    let b_n1 = v(x7.xmi2p.n1)
    let b_nb = v(x7.xmi2p.nb)
    let b_ons = v(x7.ons3)
    let b_gd = v(x7.gd3)
    let b_bd = v(x7.bd3)
    let b_bds = v(x7.bds3)
  end
  if n5 eq 2
    let b_a = v(m7)
    let b_b = v(cfop7)
    let b_g = v(x7.xmcfp.g)
    let b_t = v(x7.xmcfp.t)
    let b_bt = v(x7.xmcfp.bt)
    let b_p = v(x7.xmcfp.p)
    let b_n1 = v(x7.xmcfp.n1)
    let b_nb = v(x7.xmcfp.nb)
    let b_ons = v(x7.ons4)
    let b_gd = v(x7.gd4)
    let b_bd = v(x7.bd4)
    let b_bds = v(x7.bds4)
  end
  if n5 eq 3
    let b_a = v(m7)
    let b_b = v(csbp7)
    let b_g = v(x7.xmfap.g)
    let b_t = v(x7.xmfap.t)
    let b_bt = v(x7.xmfap.bt)
    let b_p = v(x7.xmfap.p)
    let b_n1 = v(x7.xmfap.n1)
    let b_nb = v(x7.xmfap.nb)
    let b_ons = v(x7.ons2)
    let b_gd = v(x7.gd2)
    let b_bd = v(x7.bd2)
    let b_bds = v(x7.bds2)
  end
  let d = vector(35)
  let d[0] = vecmax(abs(b_b - b_g))
  let d[1] = vecmax(abs(b_b - b_a))
  let d[2] = vecmax(abs(b_b - b_nb))
  let d[3] = vecmax(abs(b_g - b_a))
  let d[4] = vecmax(abs(b_g - b_nb))
  let d[5] = vecmax(abs(b_a - b_nb))
  let d[6] = vecmax(abs(b_nb - b_gd))
  let d[7] = vecmax(abs(b_nb))
  let d[8] = vecmax(abs(b_gd))
  let d[9] = vecmax(abs(b_bt - b_g))
  let d[10] = vecmax(abs(b_bt - b_a))
  let d[11] = vecmax(abs(b_bt - b_nb))
  let d[12] = vecmax(abs(b_bt - b_bd))
  let d[13] = vecmax(abs(b_bt))
  let d[14] = vecmax(abs(b_bd))
  let d[15] = vecmax(abs(b_bt - b_bds))
  let d[16] = vecmax(abs(b_bds))
  let d[17] = vecmax(abs(b_t - b_g))
  let d[18] = vecmax(abs(b_t - vd))
  let d[19] = vecmax(abs(b_g - vd))
  let d[20] = vecmax(abs(b_g - b_p))
  let d[21] = vecmax(abs(b_p - b_t))
  let d[22] = vecmax(abs(b_p - b_ons))
  let d[23] = vecmax(abs(b_p - vd))
  let d[24] = vecmax(abs(b_ons - vd))
  let d[25] = vecmax(abs(b_p - b_bt))
  let d[26] = vecmax(abs(b_p - b_nb))
  let d[27] = vecmax(abs(b_ons - b_bt))
  let d[28] = vecmax(abs(b_ons - b_nb))
  let d[29] = vecmax(abs(b_g - b_n1))
  let d[30] = vecmax(abs(b_n1 - vd))
  let d[31] = vecmax(abs(b_n1 - b_gd))
  let d[32] = vecmax(abs(b_n1))
  let d[33] = vecmax(abs(b_gd - vd))
  let d[34] = vecmax(abs(b_t - b_bt))
  let mx[n5] = vecmax(d)
  let n5 = n5 + 1
end
let boost_vmax = vecmax(mx)
let boost_over_vdd_mv = (boost_vmax - vecmax(vd))*1e3
echo "boost_vmax_v = $&boost_vmax"
echo "boost_over_vdd_mv = $&boost_over_vdd_mv"
linearize i(Vt7p) i(Vt7_mi2) i(Vt7_mcf) v(m7) v(vdd) v(x7.xmi1p.g) v(x7.xmfap.g) v(x7.xmi2p.g) v(x7.xmcfp.g)
let dt = time[1] - time[0]
let vh = vecmax(v(vdd))/2
* boosted Mi1, Mi2, Mcf (125 ns into each cycle) and Mfa (190 ns), X7, nine levels
let r5 = vector(9)
let r5b = vector(9)
let r5c = vector(9)
let r6 = vector(9)
let k = 0
while k < 9
  let ix = floor((125n + 200n*k)/dt + 0.5)
  let iy = floor((190n + 200n*k)/dt + 0.5)
  let r5[k] = 1m/abs(i(Vt7p)[ix])
  let r5b[k] = 1m/abs(i(Vt7_mi2)[ix])
  let r5c[k] = 1m/abs(i(Vt7_mcf)[ix])
  let r6[k] = 1m/abs(i(Vt7p)[iy])
  let k = k + 1
end
let ron_mi1 = vecmax(r5)
let ron_mi2 = vecmax(r5b)
let ron_mcf = vecmax(r5c)
let ron_mfa = vecmax(r6)
let ron_mi1_min = vecmin(r5)
let ron_mfa_min = vecmin(r6)
* boosted gate's overdrive k vdd (gate minus its source) at the last level, as a fraction of vdd
let kb_mi1 = v(x7.xmi1p.g)[ix] - v(m7)[ix]
let kb_mi2 = v(x7.xmi2p.g)[ix] - v(m7)[ix]
let kb_mcf = v(x7.xmcfp.g)[ix] - v(m7)[ix]
let kb_mfa = v(x7.xmfap.g)[iy] - v(m7)[iy]
let boost_k = min(min(kb_mi1, kb_mfa), min(kb_mi2, kb_mcf))/vh/2
echo "ron_mi1_ohm = $&ron_mi1"
echo "ron_mfa_ohm = $&ron_mfa"
echo "ron_mi2_ohm = $&ron_mi2"
echo "ron_mcf_ohm = $&ron_mcf"
echo "ron_mi1_min_ohm = $&ron_mi1_min"
echo "ron_mfa_min_ohm = $&ron_mfa_min"
echo "boost_k = $&boost_k"
.endc
.end
