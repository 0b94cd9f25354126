switch_ron: on-resistance of each switch of dh_switches over its swing, gate skew, off-leakage
* No row uses this bench; it is run at every corner and recorded (review table, DR-8).
* Six copies of dh_switches, each in one state:
*   X1  ph1, ph1e, ph1a high: Mc1, Mi2, Mc2, Mcf on (DC; Mi1 too, its plate tied)
*   X2  ph2 high:             the three resets on (DC; Mfa too, its plate tied)
*   X3  every phase low:      off-leakage of the held nodes (DC)
*   X4  phases pulsed:        gate skew, ph1e/ph1a lead, boosted gates' fall, driver supply charge
*   X5  ph1 group pulsed:     boosted Mi1 (transient), booster device voltages
*   X6  ph2 pulsed:           boosted Mfa (transient), booster device voltages
* Ron: every mid-rail net of X1/X2 is at m = vdd/2 + vs, every low net at l = vcmi + vs/4, vs swept
* -0.4..+0.4 V (so vcm +- 0.4 V and vcmi +- 0.1 V); the switch under test has 1 mV across it from its
* own source, whose current gives Ron = 1 mV / I. Both sides of every other switch sit at one level,
* so no other path adds to the current. Worst over the sweep is printed.
* Mi1 and Mfa are gate-boosted: their gate is a capacitor's charge, which a DC sweep does not have.
* X5 and X6 close them as in a cycle (phase low 5 ns from a precharged operating point, then high
* 130 ns) while their nets step through the same 17 levels of vs (-0.4 to 0.4 V by 50 mV, 7 ns a
* level); Ron is read at the end of each level (the steps' charging current has died by then).
* vcmi comes from dh_bias in the circuit; here it is a bench source at a plausible 0.3 V.
.include ../cells/dh_switches.spice

Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vhi  hi   0 {vdd}
Vs   s    0 0
Bm   m    0 V = {vdd/2} + v(s)
Bl   l    0 V = 0.3 + v(s)/4

* ---- X1: ph1 group on. Tests: Mi2 (cgbp1), Mcf (cfop1), Mc1 (cstp1), Mc2 (axp1); Mi1 in X5
X1 vdd vss m m m m csbp1 csbn1 cstp1 cstn1 cgbp1 cgbn1 l l cfop1 cfon1 axp1 axn1 m l
+  hi hi hi vss s1_1 s1b_1 s2_1 s2b_1 dh_switches
* Mi1 is boosted (no DC state): its plate is tied here and it is measured in X5
Vx_csbp1 csbp1 m 0
Vt_mi2 cgbp1 m 1m
Vt_mcf cfop1 m 1m
Vt_mc1 cstp1 l 1m
Vt_mc2 axp1  l 1m
* inn side of X1: csbn1, cgbn1, cfon1 follow m through their own switches; xp and xn are held at l

* ---- X2: ph2 group on. Tests: reset cgb (cgbp2), reset cfo (cfop2), reset x (xp2); Mfa in X6
X2 vdd vss m m m m csbp2 csbn2 cstp2 cstn2 cgbp2 cgbn2 xp2 xn2 cfop2 cfon2 axp2 axn2 m l
+  vss vss vss hi s1_2 s1b_2 s2_2 s2b_2 dh_switches
* Mfa is boosted (no DC state): its plate is tied here and it is measured in X6
Vx_csbp2 csbp2 m 0
Vt_rcgb cgbp2 m 1m
Vt_rcfo cfop2 m 1m
Vt_rx   xp2   l 1m
* held plates that are open in this state: tied to their level
Vx_cstp2 cstp2 l 0
Vx_cstn2 cstn2 l 0
Vx_axp2  axp2  l 0
Vx_axn2  axn2  l 0

* ---- X3: all open (hold, as seen by the held nodes). Leakage into:
*   csbp3: Mi1 off with inp3 and csbp3 up to 0.7 V apart (inp = vcm + vs, csbp = op = vcm - 0.75 vs:
*          vs = -0.4 V puts inp at vcm - 0.4 and the held output at vcm + 0.3, and the reverse).
*          In hold this current flows through Mfa into op (error I * Ron(Mfa)); the brief's figure
*          is the charge it would take from Cs (2.5 pF) in 100 ns.
*   cstp3: the Cs top plate, Mc1 off, 85 mV from vcmi (the largest hold offset of the main inputs).
*   axp3:  the Ci plate, Mc2 off, 10 mV from xp (held at vcmi by its reset in hold).
Binp3 inp3 0 V = {vdd/2} + v(s)
Bop3  op3  0 V = {vdd/2} - 0.75*v(s)
Vlk_csb op3 csbp3 0
Bcst3 ncst3 0 V = v(l) + 0.085
Vlk_cst ncst3 cstp3 0
Bax3  nax3  0 V = v(l) + 0.01
Vlk_ax nax3 axp3 0
X3 vdd vss inp3 m op3 m csbp3 m cstp3 l m m l l m m axp3 l m l
+  vss vss vss vss s1_3 s1b_3 s2_3 s2b_3 dh_switches

* ---- X5: boosted Mi1 closed by a ph1 pulse; X6: boosted Mfa closed by a ph2 pulse. Nets at m5 / l5.
Vs5  s5 0 PWL(0 -0.4 10n -0.4 10.2n -0.35 17n -0.35 17.2n -0.3 24n -0.3 24.2n -0.25 31n -0.25
+ 31.2n -0.2 38n -0.2 38.2n -0.15 45n -0.15 45.2n -0.1 52n -0.1 52.2n -0.05 59n -0.05 59.2n 0 66n 0
+ 66.2n 0.05 73n 0.05 73.2n 0.1 80n 0.1 80.2n 0.15 87n 0.15 87.2n 0.2 94n 0.2 94.2n 0.25 101n 0.25
+ 101.2n 0.3 108n 0.3 108.2n 0.35 115n 0.35 115.2n 0.4)
Bm5  m5 0 V = {vdd/2} + v(s5)
Bl5  l5 0 V = 0.3 + v(s5)/4
Vp5  p5 0 PULSE(0 {vdd} 5n 0.1n 0.1n 129.9n 200n)
X5 vdd vss m5 m5 m5 m5 csbp5 csbn5 cstp5 cstn5 cgbp5 cgbn5 l5 l5 cfop5 cfon5 axp5 axn5 m5 l5
+  p5 p5 p5 vss s1_5 s1b_5 s2_5 s2b_5 dh_switches
Vt5_mi1 csbp5 m5 1m
X6 vdd vss m5 m5 m5 m5 csbp6 csbn6 cstp6 cstn6 cgbp6 cgbn6 xp6 xn6 cfop6 cfon6 axp6 axn6 m5 l5
+  vss vss vss p5 s1_6 s1b_6 s2_6 s2b_6 dh_switches
Vt6_mfa csbp6 m5 1m
Vx_cstp6 cstp6 l5 0
Vx_cstn6 cstn6 l5 0
Vx_axp6  axp6  l5 0
Vx_axn6  axn6  l5 0

* ---- X4: phases as in a cycle, compressed: ph1 1..11 ns, ph1e/ph1a 1..6 ns (5 ns lead, as 130/135 ns),
*      ph2 16..26 ns (5 ns gaps, as 135/140 and 195/205 ns); 100 ps edges; own supply for its charge.
Vdd4 vdd4 0 {vdd}
Vph1  ph1  0 PULSE(0 {vdd} 0.95n 0.1n 0.1n 9.9n 200n)
Vph1e ph1e 0 PULSE(0 {vdd} 0.95n 0.1n 0.1n 4.9n 200n)
Vph1a ph1a 0 PULSE(0 {vdd} 0.95n 0.1n 0.1n 4.9n 200n)
Vph2  ph2  0 PULSE(0 {vdd} 15.95n 0.1n 0.1n 9.9n 200n)
X4 vdd4 vss m m m m m m l l m m l l m m l l m l
+  ph1 ph1e ph1a ph2 s1 s1b s2 s2b dh_switches
* CMFB switch gates (estimate): 50 fF on each of s1, s1b, s2, s2b
Cs1  s1  0 50f
Cs1b s1b 0 50f
Cs2  s2  0 50f
Cs2b s2b 0 50f

.save i(Vt5_mi1) i(Vt6_mfa) v(m5)
.save v(x5.xmi1p.g) v(x5.xmi1p.t) v(x5.xmi1p.bt) v(x5.xmi1p.p) v(x5.xmi1p.n1) v(x5.xmi1p.nb) v(x5.g1) v(x5.g1b) v(x5.bd1)
.save v(x6.xmfap.g) v(x6.xmfap.t) v(x6.xmfap.bt) v(x6.xmfap.p) v(x6.xmfap.n1) v(x6.xmfap.nb) v(x6.g2) v(x6.g2b) v(x6.bd2)
.save v(x4.xmi1p.g) v(x4.xmfap.g)
.save i(Vt_mi2) i(Vt_mcf) i(Vt_mc1) i(Vt_mc2) i(Vt_rcgb) i(Vt_rcfo) i(Vt_rx)
.save i(Vlk_csb) i(Vlk_cst) i(Vlk_ax) i(Vdd4) v(vdd4)
.save v(x4.g1) v(x4.g1b) v(x4.g2) v(x4.g2b) v(x4.g1e) v(x4.g1a) v(s1) v(s1b) v(s2) v(s2b)

.control
dc Vs -0.4 0.4 0.01
let ron_mc1 = vecmax(1m/abs(i(Vt_mc1)))
let ron_mi2 = vecmax(1m/abs(i(Vt_mi2)))
let ron_mc2 = vecmax(1m/abs(i(Vt_mc2)))
let ron_mcf = vecmax(1m/abs(i(Vt_mcf)))
let ron_rcgb = vecmax(1m/abs(i(Vt_rcgb)))
let ron_rx = vecmax(1m/abs(i(Vt_rx)))
let ron_rcfo = vecmax(1m/abs(i(Vt_rcfo)))
* the mid-rail resets end at vcm itself: their Ron there (vs = 0, point 40 of the sweep) as well
let r_rcgb = 1m/abs(i(Vt_rcgb))
let r_rcfo = 1m/abs(i(Vt_rcfo))
let ron_rvcm = max(r_rcgb[40], r_rcfo[40])
* leakage: the ends of the sweep are the 0.7 V cases for Mi1
let ilk_csb = vecmax(abs(i(Vlk_csb)))
let ilk_cst = vecmax(abs(i(Vlk_cst)))
let ilk_ax  = vecmax(abs(i(Vlk_ax)))
let mi1_leak_na = ilk_csb*1e9
let droop_cs_uv = ilk_csb*100n/2.5p*1e6
let droop_cst_uv = ilk_cst*100n/2.5p*1e6
let droop_ci_uv = ilk_ax*100n/2p*1e6

* (vectors belong to their plot: print the DC figures before the transient)
echo "ron_mc1_ohm = $&ron_mc1"
echo "ron_mi2_ohm = $&ron_mi2"
echo "ron_mc2_ohm = $&ron_mc2"
echo "ron_mcf_ohm = $&ron_mcf"
echo "ron_rst_cgb_ohm = $&ron_rcgb"
echo "ron_rst_x_ohm = $&ron_rx"
echo "ron_rst_cfo_ohm = $&ron_rcfo"
echo "ron_rst_at_vcm_ohm = $&ron_rvcm"
echo "mi1_leak_na = $&mi1_leak_na"
echo "droop_cs_uv = $&droop_cs_uv"
echo "droop_cst_uv = $&droop_cst_uv"
echo "droop_ci_uv = $&droop_ci_uv"

tran 2p 140n 0 10p
linearize
let dt = time[1] - time[0]
let n = length(time)
let vh = vecmax(v(vdd4))/2
* 50% crossing of a monotonic edge in a window [t0, t1]: t0 plus the time spent on the start side
* (a sum over the uniform grid; no measure that could fail and keep a stale value)
let w = (time ge 0.5n)*(time le 4n)
let t_g1_r  = 0.5n + mean(w*(v(x4.g1) lt vh))*n*dt
let t_g1b_f = 0.5n + mean(w*(v(x4.g1b) gt vh))*n*dt
let t_s1_r  = 0.5n + mean(w*(v(s1) lt vh))*n*dt
let t_s1b_f = 0.5n + mean(w*(v(s1b) gt vh))*n*dt
let w = (time ge 5.5n)*(time le 9n)
let t_g1e_f = 5.5n + mean(w*(v(x4.g1e) gt vh))*n*dt
let t_g1a_f = 5.5n + mean(w*(v(x4.g1a) gt vh))*n*dt
let w = (time ge 10.5n)*(time le 14n)
let t_g1_f  = 10.5n + mean(w*(v(x4.g1) gt vh))*n*dt
let t_g1b_r = 10.5n + mean(w*(v(x4.g1b) lt vh))*n*dt
let t_s1_f  = 10.5n + mean(w*(v(s1) gt vh))*n*dt
let t_s1b_r = 10.5n + mean(w*(v(s1b) lt vh))*n*dt
let w = (time ge 15.5n)*(time le 19n)
let t_g2_r  = 15.5n + mean(w*(v(x4.g2) lt vh))*n*dt
let t_g2b_f = 15.5n + mean(w*(v(x4.g2b) gt vh))*n*dt
let t_s2_r  = 15.5n + mean(w*(v(s2) lt vh))*n*dt
let t_s2b_f = 15.5n + mean(w*(v(s2b) gt vh))*n*dt
let w = (time ge 25.5n)*(time le 29n)
let t_g2_f  = 25.5n + mean(w*(v(x4.g2) gt vh))*n*dt
let t_g2b_r = 25.5n + mean(w*(v(x4.g2b) lt vh))*n*dt
let t_s2_f  = 25.5n + mean(w*(v(s2) gt vh))*n*dt
let t_s2b_r = 25.5n + mean(w*(v(s2b) lt vh))*n*dt
let sk = vector(8)
let sk[0] = abs(t_g1_r - t_g1b_f)
let sk[1] = abs(t_g1_f - t_g1b_r)
let sk[2] = abs(t_g2_r - t_g2b_f)
let sk[3] = abs(t_g2_f - t_g2b_r)
let sk[4] = abs(t_s1_r - t_s1b_f)
let sk[5] = abs(t_s1_f - t_s1b_r)
let sk[6] = abs(t_s2_r - t_s2b_f)
let sk[7] = abs(t_s2_f - t_s2b_r)
let gate_skew_ps = vecmax(sk)*1e12
let skew_g1_ps = vecmax(sk[0,1])*1e12
let skew_g2_ps = vecmax(sk[2,3])*1e12
let skew_s_ps = vecmax(sk[4,7])*1e12
* ph1e/ph1a lead ph1 by 5 ns at the phase inputs; at the gates:
let lead_1e_ns = (t_g1_f - t_g1e_f)*1e9
let lead_1a_ns = (t_g1_f - t_g1a_f)*1e9
* driver delay (ph1 input 50% at 1 ns)
let delay_g1_ps = (t_g1_r - 1n)*1e12
* supply charge of one cycle's edges (every phase rises and falls once), spread over the 200 ns cycle
let q = mean(-i(Vdd4))*n*dt
let drv_ua = q/200n*1e6

echo "gate_skew_ps = $&gate_skew_ps"
echo "skew_g1_ps = $&skew_g1_ps"
echo "skew_g2_ps = $&skew_g2_ps"
echo "skew_cmfb_ps = $&skew_s_ps"
echo "lead_1e_ns = $&lead_1e_ns"
echo "lead_1a_ns = $&lead_1a_ns"
echo "delay_g1_ps = $&delay_g1_ps"
echo "drivers_ua = $&drv_ua"

* boosted Mi1 (X5) and Mfa (X6): Ron at the end of each 7 ns level (levels start at 10 ns)
let r5 = vector(17)
let r6 = vector(17)
let k = 0
while k < 17
  let ix = floor((16.5n + 7n*k)/dt + 0.5)
  let r5[k] = 1m/abs(i(Vt5_mi1)[ix])
  let r6[k] = 1m/abs(i(Vt6_mfa)[ix])
  let k = k + 1
end
let ron_mi1 = vecmax(r5)
let ron_mfa = vecmax(r6)
let ron_mi1_min = vecmin(r5)
let ron_mfa_min = vecmin(r6)
let hold_err_mi1_uv = dc1.ilk_csb*ron_mfa*1e6
* boosted gate's overdrive k vdd (gate minus its source) at the last level, as a fraction of vdd
let kb_mi1 = v(x5.xmi1p.g)[ix] - v(m5)[ix]
let kb_mfa = v(x6.xmfap.g)[ix] - v(m5)[ix]
let boost_k = min(kb_mi1, kb_mfa)/vh/2
* largest |Vgs|, |Vgd|, |Vds| of any booster device (dh_bst) over the run, both switches: the closing
* edge at vcm - 0.4 V and the opening edge at vcm + 0.4 V. Each d[] is one terminal pair of the cell's
* devices (MS, MTW, MRW, MB1, MB0, MT, M8, MPU, MP1, MG1, MG0, MGP, Cb).
let mx = vector(2)
let n5 = 0
while n5 < 2
  if n5 eq 0
    let b_g = v(x5.xmi1p.g)
    let b_t = v(x5.xmi1p.t)
    let b_bt = v(x5.xmi1p.bt)
    let b_p = v(x5.xmi1p.p)
    let b_n1 = v(x5.xmi1p.n1)
    let b_nb = v(x5.xmi1p.nb)
    let b_on = v(x5.g1)
    let b_onb = v(x5.g1b)
    let b_bd = v(x5.bd1)
  else
    let b_g = v(x6.xmfap.g)
    let b_t = v(x6.xmfap.t)
    let b_bt = v(x6.xmfap.bt)
    let b_p = v(x6.xmfap.p)
    let b_n1 = v(x6.xmfap.n1)
    let b_nb = v(x6.xmfap.nb)
    let b_on = v(x6.g2)
    let b_onb = v(x6.g2b)
    let b_bd = v(x6.bd2)
  end
  let b_a = v(m5)
  let vd = v(vdd4)
  let d = vector(23)
  let d[0] = vecmax(abs(b_g - b_a))
  let d[1] = vecmax(abs(b_g - b_t))
  let d[2] = vecmax(abs(b_g - b_bt))
  let d[3] = vecmax(abs(b_g - vd))
  let d[4] = vecmax(abs(b_t - vd))
  let d[5] = vecmax(abs(b_p - b_t))
  let d[6] = vecmax(abs(b_p - b_g))
  let d[7] = vecmax(abs(b_g - b_n1))
  let d[8] = vecmax(abs(b_n1 - vd))
  let d[9] = vecmax(abs(b_bd - b_bt))
  let d[10] = vecmax(abs(b_on - b_bt))
  let d[11] = vecmax(abs(b_on - b_p))
  let d[12] = vecmax(abs(b_p - vd))
  let d[13] = vecmax(abs(b_a - b_bt))
  let d[14] = vecmax(abs(b_g - b_nb))
  let d[15] = vecmax(abs(b_nb - b_a))
  let d[16] = vecmax(abs(b_onb - b_nb))
  let d[17] = vecmax(abs(b_p - b_bt))
  let d[18] = vecmax(abs(b_bt))
  let d[19] = vecmax(abs(b_bd))
  let d[20] = vecmax(abs(b_n1))
  let d[21] = vecmax(abs(b_onb - b_n1))
  let d[22] = vecmax(abs(b_t - b_bt))
  let mx[n5] = vecmax(d)
  let n5 = n5 + 1
end
let boost_vmax = vecmax(mx)
let boost_vmax_over_vdd = boost_vmax - 2*vh
* boosted gates at the opening edge (X4): 90 % to 10 % of their closed level, and the delay from
* g1 / g2 crossing vdd/2 to the boosted gate crossing the middle of its swing
let w = (time ge 10.5n)*(time le 14n)
let gm = v(x4.xmi1p.g)
let ghi = gm[floor(10.5n/dt)]
let t90 = 10.5n + mean(w*(gm gt 0.9*ghi))*n*dt
let t10 = 10.5n + mean(w*(gm gt 0.1*ghi))*n*dt
let t50 = 10.5n + mean(w*(gm gt 0.5*ghi))*n*dt
let fall_mi1 = (t10 - t90)*1e12
let lag_mi1 = (t50 - t_g1_f)*1e12
let w = (time ge 25.5n)*(time le 29n)
let gm = v(x4.xmfap.g)
let ghi = gm[floor(25.5n/dt)]
let t90 = 25.5n + mean(w*(gm gt 0.9*ghi))*n*dt
let t10 = 25.5n + mean(w*(gm gt 0.1*ghi))*n*dt
let t50 = 25.5n + mean(w*(gm gt 0.5*ghi))*n*dt
let fall_mfa = (t10 - t90)*1e12
let lag_mfa = (t50 - t_g2_f)*1e12
let boost_fall_ps = max(fall_mi1, fall_mfa)
let boost_lag_ps = max(lag_mi1, lag_mfa)

echo "ron_mi1_ohm = $&ron_mi1"
echo "ron_mfa_ohm = $&ron_mfa"
echo "ron_mi1_min_ohm = $&ron_mi1_min"
echo "ron_mfa_min_ohm = $&ron_mfa_min"
echo "hold_err_mi1_uv = $&hold_err_mi1_uv"
echo "boost_k = $&boost_k"
echo "boost_vmax_v = $&boost_vmax"
echo "boost_vmax_over_vdd_v = $&boost_vmax_over_vdd"
echo "boost_fall_ps = $&boost_fall_ps"
echo "boost_lag_ps = $&boost_lag_ps"
.endc
.end
