switch_ron: on-resistance of each switch of dh_switches over its swing, gate skew, off-leakage
* No row uses this bench; it is run at every corner and recorded (docs/review.md, DR-8). The boosted
* switches' Ron, boost and device voltages are in benches/boost_stress.spice.
* Four copies of dh_switches:
*   X1  ph1, ph1e, ph1a high: Mc1, Mc2 on (DC; Mi1, Mi2, Mcf too, their plates tied)
*   X2  ph2 high:             the three resets on (DC; Mfa too, its plate tied)
*   X3  every phase low:      off-leakage of the held nodes (DC)
*   X4  phases pulsed:        gate skew, ph1e/ph1a lead, boosted gates' fall, driver supply charge
* Ron: every mid-rail net of X1/X2 is at m = vdd/2 + vs, every low net at l = vcmi + vs/4, vs swept
* -0.4..+0.4 V (so vcm +- 0.4 V and vcmi +- 0.1 V); the switch under test has 1 mV across it from its
* own source, whose current gives Ron = 1 mV / I. Both sides of every other switch sit at one level,
* so no other path adds to the current. Worst over the sweep is printed.
* Mi1, Mi2, Mcf and Mfa are gate-boosted: their gate is a capacitor's charge, which a DC sweep does not
* have; they are measured in boost_stress.
* vcmi comes from dh_bias in the circuit; here it is a bench source at a plausible 0.3 V.
.include ../cells/dh_switches.spice

Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vhi  hi   0 {vdd}
Vs   s    0 0
Bm   m    0 V = {vdd/2} + v(s)
Bl   l    0 V = 0.3 + v(s)/4

* ---- X1: ph1 group on. Tests: Mc1 (cstp1), Mc2 (axp1); Mi1, Mi2, Mcf in X5
X1 vdd vss m m m m csbp1 csbn1 cstp1 cstn1 cgbp1 cgbn1 l l cfop1 cfon1 axp1 axn1 m l
+  hi hi hi vss s1_1 s1b_1 s2_1 s2b_1 dh_switches
* Mi1, Mi2, Mcf are boosted (no DC state): their plates are tied here and they are measured in X5
Vx_csbp1 csbp1 m 0
Vx_cgbp1 cgbp1 m 0
Vx_cfop1 cfop1 m 0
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

* ---- X4: phases as in a cycle, compressed: ph1 1..11 ns, ph1e/ph1a 1..6 ns (5 ns lead, as 130/135 ns),
*      ph2 16..26 ns (5 ns gaps, as 135/140 and 195/205 ns); 100 ps edges; own supply for its charge.
Vdd4 vdd4 0 {vdd}
Vph1  ph1  0 PULSE(0 {vdd} 0.95n 0.1n 0.1n 9.9n 10u)
Vph1e ph1e 0 PULSE(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10u)
Vph1a ph1a 0 PULSE(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10u)
Vph2  ph2  0 PULSE(0 {vdd} 15.95n 0.1n 0.1n 9.9n 10u)
X4 vdd4 vss m m m m m m l l m m l l m m l l m l
+  ph1 ph1e ph1a ph2 s1 s1b s2 s2b dh_switches
* CMFB switch gates (estimate): 50 fF on each of s1, s1b, s2, s2b
Cs1  s1  0 50f
Cs1b s1b 0 50f
Cs2  s2  0 50f
Cs2b s2b 0 50f

.save v(x4.xmi1p.g) v(x4.xmfap.g)
.save i(Vt_mc1) i(Vt_mc2) i(Vt_rcgb) i(Vt_rcfo) i(Vt_rx)
.save i(Vlk_csb) i(Vlk_cst) i(Vlk_ax) i(Vdd4) v(vdd4)
.save v(x4.g1) v(x4.g2) v(x4.g2b) v(x4.g1e) v(x4.g1a) v(s1) v(s1b) v(s2) v(s2b)

.control
dc Vs -0.4 0.4 0.01
let ron_mc1 = vecmax(1m/abs(i(Vt_mc1)))
let ron_mc2 = vecmax(1m/abs(i(Vt_mc2)))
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
echo "ron_mc2_ohm = $&ron_mc2"
echo "ron_rst_cgb_ohm = $&ron_rcgb"
echo "ron_rst_x_ohm = $&ron_rx"
echo "ron_rst_cfo_ohm = $&ron_rcfo"
echo "ron_rst_at_vcm_ohm = $&ron_rvcm"
echo "mi1_leak_na = $&mi1_leak_na"
echo "droop_cs_uv = $&droop_cs_uv"
echo "droop_cst_uv = $&droop_cst_uv"
echo "droop_ci_uv = $&droop_ci_uv"

tran 2p 140n 0 10p
linearize v(x4.g1) v(x4.g2) v(x4.g2b) v(x4.g1e) v(x4.g1a) v(s1) v(s1b) v(s2) v(s2b) v(vdd4) i(Vdd4) v(x4.xmi1p.g) v(x4.xmfap.g)
let dt = time[1] - time[0]
let n = length(time)
let vh = vecmax(v(vdd4))/2
* 50% crossing of a monotonic edge in a window [t0, t1]: t0 plus the time spent on the start side
* (a sum over the uniform grid; no measure that could fail and keep a stale value)
let w = (time ge 0.5n)*(time le 4n)
let t_g1_r  = 0.5n + mean(w*(v(x4.g1) lt vh))*n*dt
let t_s1_r  = 0.5n + mean(w*(v(s1) lt vh))*n*dt
let t_s1b_f = 0.5n + mean(w*(v(s1b) gt vh))*n*dt
let w = (time ge 5.5n)*(time le 9n)
let t_g1e_f = 5.5n + mean(w*(v(x4.g1e) gt vh))*n*dt
let t_g1a_f = 5.5n + mean(w*(v(x4.g1a) gt vh))*n*dt
let w = (time ge 10.5n)*(time le 14n)
let t_g1_f  = 10.5n + mean(w*(v(x4.g1) gt vh))*n*dt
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
* (ph1 has no complement gate: its switches are all boosted NMOS)
let sk = vector(6)
let sk[0] = abs(t_g2_r - t_g2b_f)
let sk[1] = abs(t_g2_f - t_g2b_r)
let sk[2] = abs(t_s1_r - t_s1b_f)
let sk[3] = abs(t_s1_f - t_s1b_r)
let sk[4] = abs(t_s2_r - t_s2b_f)
let sk[5] = abs(t_s2_f - t_s2b_r)
let gate_skew_ps = vecmax(sk)*1e12
let skew_g2_ps = vecmax(sk[0,1])*1e12
let skew_s_ps = vecmax(sk[2,5])*1e12
* ph1e/ph1a lead ph1 by 5 ns at the phase inputs; at the gates:
let lead_1e_ns = (t_g1_f - t_g1e_f)*1e9
let lead_1a_ns = (t_g1_f - t_g1a_f)*1e9
* driver delay (ph1 input 50% at 1 ns)
let delay_g1_ps = (t_g1_r - 1n)*1e12
* supply charge of one cycle's edges (every phase rises and falls once), spread over the 200 ns cycle
let q = mean(-i(Vdd4)*(time lt 200n))*n*dt
let drv_ua = q/200n*1e6

echo "gate_skew_ps = $&gate_skew_ps"
echo "skew_g2_ps = $&skew_g2_ps"
echo "skew_cmfb_ps = $&skew_s_ps"
echo "lead_1e_ns = $&lead_1e_ns"
echo "lead_1a_ns = $&lead_1a_ns"
echo "delay_g1_ps = $&delay_g1_ps"
echo "drivers_ua = $&drv_ua"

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

echo "boost_fall_ps = $&boost_fall_ps"
echo "boost_lag_ps = $&boost_lag_ps"
.endc
.end
