switch_ron: on-resistance of each switch of dh_switches over its swing, gate skew, off-leakage
* One row uses it: ron_mc1 of signoff/dh_switches.toml; the rest is run at every corner and recorded
* (review table, DR-8). The boosted switches' Ron, boost and device voltages are in
* benches/boost_stress.spice.
* One copy of dh_switches, X, in four states one after the other (alterparam, reset):
*   state 1  ph1, ph1e, ph1a high: Mc1, Mc2 on (DC; Mi1, Mi2, Mcf too, their plates tied)
*   state 2  ph2 high:             the three resets on (DC; Mfa too, its plate tied)
*   state 3  every phase low:      off-leakage of the held nodes (DC)
*   state 4  phases pulsed:        gate skew, ph1e/ph1a lead, boosted gates' fall, driver supply charge
* (Four copies in one circuit, as before, evaluated all four in every analysis: 13.5 minutes at tt on the
* extracted netlist, most of it gmin stepping at each DC point, which the ph2 state needs, for the whole
* matrix. ngspice's .if would select copies, but with it the kit's parameter files no longer evaluate.)
* Ron: every mid-rail net is at m = vdd/2 + vs, every low net at l = vcmi + vs/4, vs swept -0.4..+0.4 V
* (so vcm +- 0.4 V and vcmi +- 0.1 V); the switch under test has 1 mV across it from its own source,
* whose current gives Ron = 1 mV / I. Both sides of every other switch sit at one level, so no other path
* adds to the current. Worst over the sweep is printed.
* Mi1, Mi2, Mcf and Mfa are gate-boosted: their gate is a capacitor's charge, which a DC sweep does not
* have; they are measured in boost_stress.
* vcmi comes from dh_bias in the circuit; here it is a bench source at a plausible 0.3 V.
.include ../cells/dh_switches.spice

* each state's levels: phases (DC level, or 0 before a pulse), sources in series with the tested plates
.param state=1
.param p1={state == 1 ? 1 : 0} p2={state == 2 ? 1 : 0} pul={state == 4 ? 1 : 0}
.param dcst={state == 1 ? 1e-3 : (state == 3 ? 0.085 : 0)} dax={state == 1 ? 1e-3 : (state == 3 ? 0.01 : 0)}
.param drst={state == 2 ? 1e-3 : 0} kop={state == 3 ? -0.75 : 1}

Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vs   s    0 0
Bm   m    0 V = {vdd/2} + v(s)
Bl   l    0 V = 0.3 + v(s)/4

* state 4: the phases of a cycle, compressed: ph1 1..11 ns, ph1e/ph1a 1..6 ns (5 ns lead, as 130/135 ns),
* ph2 16..26 ns (5 ns gaps, as 135/140 and 195/205 ns); 100 ps edges. In states 1 to 3 they sit at p1, p2.
Vph1  ph1  0 PULSE({p1*vdd} {(p1+pul)*vdd} 0.95n 0.1n 0.1n 9.9n 10u)
Vph1e ph1e 0 PULSE({p1*vdd} {(p1+pul)*vdd} 0.95n 0.1n 0.1n 4.9n 10u)
Vph1a ph1a 0 PULSE({p1*vdd} {(p1+pul)*vdd} 0.95n 0.1n 0.1n 4.9n 10u)
Vph2  ph2  0 PULSE({p2*vdd} {(p2+pul)*vdd} 15.95n 0.1n 0.1n 9.9n 10u)

X vdd vss m m op m csbp m cstp l cgbp m xp l cfop m axp l m l
+  ph1 ph1e ph1a ph2 s1 s1b s2 s2b dh_switches
* The n side's plates are tied to their level: in states 1 and 2 those left open before (csbn, cgbn, cfon,
* cstn, axn, xn) sat at that level through their own closed switch.
* Tests, p side:
*   state 1: Mc1 (cstp, 1 mV from l), Mc2 (axp, 1 mV from l); Mi1, Mi2, Mcf closed, plates at m
*   state 2: reset cgb (cgbp), reset cfo (cfop), reset x (xp), 1 mV each; Mfa closed, its plate at m
*   state 3: leakage into csbp: Mi1 off with inp and csbp up to 0.7 V apart (inp = vcm + vs, csbp = op =
*         vcm - 0.75 vs: vs = -0.4 V puts inp at vcm - 0.4 and the held output at vcm + 0.3, and the
*         reverse). In hold this current flows through Mfa into op (error I * Ron(Mfa)); the
*         printed figure is the charge it would take from Cs (2.5 pF) in 100 ns.
*         cstp: the Cs top plate, Mc1 off, 85 mV from vcmi (the largest hold offset of the main inputs).
*         axp: the Ci plate, Mc2 off, 10 mV from xp (held at vcmi by its reset in hold).
Bop  op   0 V = {vdd/2} + {kop}*v(s)
Vt_csb op csbp 0
Vt_cst cstp l {dcst}
Vt_ax  axp  l {dax}
Vt_cgb cgbp m {drst}
Vt_cfo cfop m {drst}
Vt_x   xp   l {drst}
* CMFB switch gates (estimate): 50 fF on each of s1, s1b, s2, s2b
Cs1  s1  0 50f
Cs1b s1b 0 50f
Cs2  s2  0 50f
Cs2b s2b 0 50f

* (vectors belong to their plot: each state's figures are printed before the next reset)
.control
save i(Vt_cst) i(Vt_ax)
dc Vs -0.4 0.4 0.01
let ron_mc1 = vecmax(1m/abs(i(Vt_cst)))
let ron_mc2 = vecmax(1m/abs(i(Vt_ax)))
echo "ron_mc1_ohm = $&ron_mc1"
echo "ron_mc2_ohm = $&ron_mc2"

alterparam state=2
reset
save i(Vt_cgb) i(Vt_cfo) i(Vt_x)
dc Vs -0.4 0.4 0.01
let ron_rcgb = vecmax(1m/abs(i(Vt_cgb)))
let ron_rx = vecmax(1m/abs(i(Vt_x)))
let ron_rcfo = vecmax(1m/abs(i(Vt_cfo)))
* the mid-rail resets end at vcm itself: their Ron there (vs = 0, point 40 of the sweep) as well
let r_rcgb = 1m/abs(i(Vt_cgb))
let r_rcfo = 1m/abs(i(Vt_cfo))
let ron_rvcm = max(r_rcgb[40], r_rcfo[40])
echo "ron_rst_cgb_ohm = $&ron_rcgb"
echo "ron_rst_x_ohm = $&ron_rx"
echo "ron_rst_cfo_ohm = $&ron_rcfo"
echo "ron_rst_at_vcm_ohm = $&ron_rvcm"

alterparam state=3
reset
save i(Vt_csb) i(Vt_cst) i(Vt_ax)
dc Vs -0.4 0.4 0.01
* leakage: the ends of the sweep are the 0.7 V cases for Mi1
let ilk_csb = vecmax(abs(i(Vt_csb)))
let ilk_cst = vecmax(abs(i(Vt_cst)))
let ilk_ax  = vecmax(abs(i(Vt_ax)))
let mi1_leak_na = ilk_csb*1e9
let droop_cs_uv = ilk_csb*100n/2.5p*1e6
let droop_cst_uv = ilk_cst*100n/2.5p*1e6
let droop_ci_uv = ilk_ax*100n/2p*1e6
echo "mi1_leak_na = $&mi1_leak_na"
echo "droop_cs_uv = $&droop_cs_uv"
echo "droop_cst_uv = $&droop_cst_uv"
echo "droop_ci_uv = $&droop_ci_uv"

alterparam state=4
reset
save v(x.xmi1p.g) v(x.xmfap.g) i(Vdd) v(vdd)
save v(x.g1) v(x.g2) v(x.g2b) v(x.g1e) v(x.g1a) v(s1) v(s1b) v(s2) v(s2b)
tran 2p 140n 0 10p
linearize v(x.g1) v(x.g2) v(x.g2b) v(x.g1e) v(x.g1a) v(s1) v(s1b) v(s2) v(s2b) v(vdd) i(Vdd) v(x.xmi1p.g) v(x.xmfap.g)
let dt = time[1] - time[0]
let n = length(time)
let vh = vecmax(v(vdd))/2
* 50% crossing of a monotonic edge in a window [t0, t1]: t0 plus the time spent on the start side
* (a sum over the uniform grid; no measure that could fail and keep a stale value)
let w = (time ge 0.5n)*(time le 4n)
let t_g1_r  = 0.5n + mean(w*(v(x.g1) lt vh))*n*dt
let t_s1_r  = 0.5n + mean(w*(v(s1) lt vh))*n*dt
let t_s1b_f = 0.5n + mean(w*(v(s1b) gt vh))*n*dt
let w = (time ge 5.5n)*(time le 9n)
let t_g1e_f = 5.5n + mean(w*(v(x.g1e) gt vh))*n*dt
let t_g1a_f = 5.5n + mean(w*(v(x.g1a) gt vh))*n*dt
let w = (time ge 10.5n)*(time le 14n)
let t_g1_f  = 10.5n + mean(w*(v(x.g1) gt vh))*n*dt
let t_s1_f  = 10.5n + mean(w*(v(s1) gt vh))*n*dt
let t_s1b_r = 10.5n + mean(w*(v(s1b) lt vh))*n*dt
let w = (time ge 15.5n)*(time le 19n)
let t_g2_r  = 15.5n + mean(w*(v(x.g2) lt vh))*n*dt
let t_g2b_f = 15.5n + mean(w*(v(x.g2b) gt vh))*n*dt
let t_s2_r  = 15.5n + mean(w*(v(s2) lt vh))*n*dt
let t_s2b_f = 15.5n + mean(w*(v(s2b) gt vh))*n*dt
let w = (time ge 25.5n)*(time le 29n)
let t_g2_f  = 25.5n + mean(w*(v(x.g2) gt vh))*n*dt
let t_g2b_r = 25.5n + mean(w*(v(x.g2b) lt vh))*n*dt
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
let q = mean(-i(Vdd)*(time lt 200n))*n*dt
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
let gm = v(x.xmi1p.g)
let ghi = gm[floor(10.5n/dt)]
let t90 = 10.5n + mean(w*(gm gt 0.9*ghi))*n*dt
let t10 = 10.5n + mean(w*(gm gt 0.1*ghi))*n*dt
let t50 = 10.5n + mean(w*(gm gt 0.5*ghi))*n*dt
let fall_mi1 = (t10 - t90)*1e12
let lag_mi1 = (t50 - t_g1_f)*1e12
let w = (time ge 25.5n)*(time le 29n)
let gm = v(x.xmfap.g)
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
