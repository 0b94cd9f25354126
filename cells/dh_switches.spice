* dh_switches: the sampling network of donner-hold (architecture, sections 1 and 3) and its gate drivers.
* Nine switches a side; the inn side mirrors the inp side (p <-> n, op <-> on), same devices, same drivers.
*
*  switch    kind                 phase  nets (p side)     budget   size n/p (um, L = 0.15)
*  Mi1       NMOS, gate-boosted   ph1    inp  - csbp       150 ohm  12      (Cb 0.6 pF)
*  Mc1       NMOS, bulk vss       ph1e   cstp - vcmi       200 ohm  14
*  Mfa       NMOS, gate-boosted   ph2    csbp - op         300 ohm   8      (Cb 0.4 pF)
*  Mi2       NMOS, gate-boosted   ph1    inp  - cgbp       500 ohm   5      (Cb 0.29 pF)
*  Mc2       NMOS, bulk vss       ph1a   xp   - axp        500 ohm   6
*  Mcf       NMOS, gate-boosted   ph1    cfop - on         500 ohm   5      (Cb 0.29 pF; Cf(p) returns to on: DR-1)
*  Rcgb      TG, bulk at vcm      ph2    cgbp - vcm        1 kohm    5 / 15
*  Rx        NMOS, bulk vss       ph2    xp   - vcmi       1 kohm    3
*  Rcfo      TG, bulk at vcm      ph2    cfop - vcm        1 kohm    5 / 15
*
* Why the sizes:
*  - Mid-rail TGs. vdd can be 1.62 V, so at mid-rail Vtn + |Vtp| leaves almost no overdrive. Each TG's
*    bulks follow its low-impedance side (NMOS in deep n-well with its own p-well, PMOS in its own
*    n-well; DR-8): no body effect. Wp = 3 Wn gives the lowest worst-case Ron per total width over
*    vcm +- 0.4 V at tt and ss_hot (1:2 and 1:4 measured 1 to 5% worse per um; ss_cold prefers wider
*    PMOS but stays out of reach). A bulk-tied 10/30 TG measured 275 ohm (tt) and 347 ohm (ss_hot)
*    worst over the swing; the sizes above scale that to each budget at ss_hot with about 10% margin.
*    At ss_cold (1.62 V, -40 C) the same TG is 3.6 kohm near 0.93 V, ten times the other corners:
*    those budgets are missed there (switch_ron prints the figures). Mi1 and Mfa, which set the gain
*    error (26/78 and 16/48 um TGs measured 1365 and 2222 ohm at ss_cold, gain error 0.044 %), are
*    gate-boosted instead (below), and so are Mi2 and Mcf, which carry the prediction: with 10/30 TGs
*    Cg's and Cf's tracking delay moved with the signal at ss_cold and the held samples of a 2.4 MHz
*    input carried 0.17 mV of third harmonic and a 0.78 mV seventh, SFDR 57.7 dB (sine_track, ss_cold;
*    design review, R-9); boosted at 5 um, 7 uV and 91.4 dB. Boosting only one of the two left 0.53
*    (Mcf) and 0.72 mV (Mi2) of seventh harmonic.
*  - Boosted Mi1 and Mfa (dh_bst). A bootstrap capacitor Cb is charged to vdd while the switch is open
*    and put between the low-impedance side (inp for Mi1, op for Mfa) and the gate while it is closed:
*    Vgs = k vdd, k = Cb / (Cb + gate-node parasitics) = 0.91 to 0.94 (switch_ron: boost_k), whatever
*    the signal. The switch NMOS sits in its own p-well tied to that same side while closed (to vss
*    while open), so Vt, Ron and the channel charge do not move with the signal: Ron varies less than
*    1 % over vcm +- 0.4 V, and the charge injected at turn-off is the same at every level. Ron*W,
*    worst over the swing (switch_ron): 1230 to 1250 ohm*um at ss_hot (the worst corner), 790 to 800
*    at tt and ss_cold, 430 at ff_cold, 960 at ff_hot. Mi1 12 um: 103 ohm at ss_hot, 66 ohm at
*    ss_cold; Mfa 8 um: 157 and 101 ohm. Both stay at 2/3 of their budgets or less on purpose: these two set
*    the gain error (gain_dc at ss_cold: 0.044 % with the TGs, 0.010 % boosted; at tt 0.0078 % and
*    0.0044 %), and the compensated gain error is what comp_gain divides by (9.5 at tt, was 6.3).
*    Cb is sized for k of about 0.93: 0.6 pF for Mi1's 12 um, 0.4 pF for Mfa's 8 um (larger buys
*    little). Mi2 and Mcf 5 um (about 250 ohm at ss_hot by the Ron*W above, half their budget), Cb
*    0.29 pF: what they must do is track without a signal-dependent delay (sine_track). A boosted NMOS alone is kept over boosted NMOS + PMOS: the PMOS adds almost nothing at
*    mid-rail at ss_cold, would bring back signal-dependent Ron and charge, and its gate was 2/3 of the
*    complement lines' load.
*  - Mc1, Mc2, Rx sit at vcmi (0.2 to 0.4 V): plain NMOS, bulk at vss, 2.46 kohm*um worst (ss_hot,
*    vcmi + 0.1 V). Mc1 and Mc2 open first (bottom-plate sampling) and their channel charge lands on
*    Cs and Ci, so they are the smallest widths that meet their budgets (thesis 4.2); their source sits
*    at vcmi in every cycle, so that charge is signal-independent and cancels between the sides.
*  - Bulk switching on Mi1 and Mfa. A bulk tied to one side forward-biases its junction when the other
*    side moves more than ~0.5 V away while the switch is off. Mi1 in hold: inp moves to the next
*    sample (up to vcm +- 0.4 V) while csbp sits at the held output (vcm -+ 0.3 V): 0.7 V apart. A
*    bulk-tied 26/78 TG then leaked 0.9 mA (ff_hot), which flows through Mfa into op: volts of error.
*    Mfa in early ph1: op holds the last sample while csbp tracks the new input, again 0.7 V. So these
*    two have their p-wells switched: to the low-impedance side while on, to vss while off (then every
*    n+ junction in that well is reverse-biased by at least 0.4 V). The other TGs see at most 0.4 V
*    across when off (their other side is reset to vcm or follows the output), and that side is driven.
*
* Drivers (dh_drv): each phase gives a true gate (NMOS) and a complement gate (PMOS) by paths of
* matched delay: true = inverter, inverter; complement = always-on pass gate, inverter. The final
* inverters are scaled to their loads (the PMOS gates are 3x the NMOS gates). ph1e and ph1a drive NMOS
* only (two-inverter buffers). s1/s1b and s2/s2b for the CMFB have their own drivers, so the CMFB's
* load does not move the switch edges.
* ph1 has only boosted switches: its driver is a two-inverter buffer (g1, no complement) into the
* boosters' timing cells.
* Gate nets (probe as v(x<inst>.g1) etc.): g1 (ph1: the timing cells of Mi1, Mi2 and Mcf), g1e (ph1e:
* Mc1), g1a (ph1a: Mc2), g2/g2b (ph2: Rcgb, Rx, Rcfo, and Mfa's timing cell). The boosted gates are
* x<inst>.xmi1p.g, .xmi2p.g, .xmcfp.g, .xmfap.g and their n-side mirrors; their p-wells .nb; the
* timing nets ons<i>, gd<i>, bd<i>, bds<i> (i = 1 Mi1, 2 Mfa, 3 Mi2, 4 Mcf).

* ---- helpers ----------------------------------------------------------------------------------------

* Inverter, minimum length; sized by the caller.
.subckt dh_inv in out vdd vss wn=1 wp=2 l=0.15
XMN out in vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dh_inv

* Phase driver: in (0/vdd) -> t (true, to NMOS gates) and c (complement, to PMOS gates), skew-matched.
*   true path:       in -> inverter A -> na -> inverter T -> t
*   complement path: in -> pass gate D (always on; its delay stands for inverter A's) -> nd -> inverter C -> c
.subckt dh_drv in t c vdd vss wna=1 wpa=2 wnd=1 wpd=2 wnt=2 wpt=4 wnc=6 wpc=12
XA  in na vdd vss dh_inv wn={wna} wp={wpa}
XDN in vdd nd vss sky130_fd_pr__nfet_01v8 W={wnd} L=0.15 nf=1 ad={wnd*0.29} as={wnd*0.29} pd={2*(wnd+0.29)} ps={2*(wnd+0.29)}
XDP in vss nd vdd sky130_fd_pr__pfet_01v8 W={wpd} L=0.15 nf=1 ad={wpd*0.29} as={wpd*0.29} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
XT  na t vdd vss dh_inv wn={wnt} wp={wpt}
XC  nd c vdd vss dh_inv wn={wnc} wp={wpc}
.ends dh_drv

* Two-inverter buffer for the NMOS-only phases.
.subckt dh_buf in t vdd vss wna=1 wpa=2 wnt=2 wpt=4
XA in na vdd vss dh_inv wn={wna} wp={wpa}
XT na t  vdd vss dh_inv wn={wnt} wp={wpt}
.ends dh_buf

* TG with its bulks tied to side a (the low-impedance side): NMOS in deep n-well, PMOS in its own n-well.
.subckt dh_tg a b g gb wn=10 wp=30
XMN b g  a a sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP b gb a a sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dh_tg

* Gate-boosted NMOS switch (bootstrap), a = low-impedance side (tracked), b = the other. Timing
* signals from dh_bdly: ons (M8 on), gd (gate discharge, well release), bd (bottom plate, weak), bds
* (bottom plate, strong).
*   open: Cb (t - bt) charged to vdd by MT (t) and MB2/MB0 (bt); g at vss through MG1/MG0 and n1;
*     the p-well nb at vss (MRW); p at vdd (MPU), so M8 is off.
*   closing: gd falls first: MGP lifts n1 to vdd (g rises with it to about vdd - Vt through MG1).
*     Then ons rises: MP1 pulls p to bt, M8 connects t to g. Then bd and bds fall: bt is released and
*     MB1 lifts it to a, so Cb lifts g to a + k vdd. MTW ties the p-well to a (no body effect; Vt
*     and channel charge independent of the signal).
*   opening: bd rises at once: MB2 pulls bt down while M8 is still on, so t and g fall with it and g
*     stays within Cb's voltage (about k vdd) of bt; MS and MB1 turn off on the way. About 0.3 to
*     0.8 ns later (bds, gd, ons: after bd has passed through a delay line) MB0 holds bt, gd starts
*     the discharge of g from about vdd and releases the well, and ons turns M8 off; MT refills Cb.
*     Discharging g only once it has come down to Cb's voltage is what keeps MG1 within the rating:
*     with g discharged from a + k vdd (up to 3.2 V) the cascode MG1 saw 2.035 V at ss_cold
*     (vdd + 0.41 V), and its bulk at vss saw g itself (design review, R-1).
* Stress (switch_ron: boost_over_vdd_mv, the largest voltage between any two terminals of any device
* here, both switches, both edges, nine levels over the swing, minus the corner's vdd): 38 to 45 mV
* at the five corners (quick runs, three levels). Steady state, t - bt, g - t, p - bt and n1 - vss
* sit at exactly vdd while the switch is open, so the 50 mV is what the edges may add; what is left
* comes from channel charge and gate-drain coupling of the timing nodes' own drivers (bd, bds, p, n1).
* Wells: MS, MTW, MB1, MP1 in the switched p-well nb, and MG1 in a p-well tied to n1, both in deep
* n-well at vdd; MT and M8 in an n-well tied to t (t is the highest node of both); MPU, MGP in wells at
* vdd; MRW, MB0, MB2, MG0 in the substrate.
* Sizes: MS sets Ron (wn). MB1 1 um: charges only bt (the g rise it paces couples into n1 and p).
* MB2 2 um, twice MB1: bt falls in about 0.3 ns at the opening edge, against MB1 until g is low, slowly
* enough that g follows it through M8 (8 um) within about 50 mV. MB0 8 um: holds bt within ~50 mV
* of vss while t drops at the closing edge. MP1 0.42 um: the least channel charge into p. MPU 2 um
* holds p at vdd while g rises through MG1 (1 um let it reach vdd + 77 mV on the drawn wiring, where
* gd now falls faster: boost_stress probe, tt). MT 2 um: refills
* Cb (a few 100 mV) in the 65 to 145 ns the switch is open. MG1 6 / MG0 1 um: g falls in about
* 0.3 ns; MGP 4 um holds n1 at vdd against the coupling of g's rise through MG1's drain junction.
* Cb: MIM, top plate (the lower parasitic) on t.
.subckt dh_bst a b ons gd bd bds vdd vss wn=10 wcb=15.66
XMS  b  g   a   nb  sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMTW nb g   a   nb  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRW nb gd  vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 bt g   a   nb  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 bt bd  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0 bt bds vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT  t  g   vdd t   sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8  g  p   t   t   sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPU p  ons vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 p  ons bt  nb  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG1 g  vdd n1  n1  sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMG0 n1 gd  vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP n1 gd  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB  t  bt  sky130_fd_pr__cap_mim_m3_1 W={wcb} L={wcb} MF=1
.ends dh_bst

* Timing of the boosters, one per phase, shared by the p and n switches (on = g1 or g2):
*   ox    on through two inverters (the big driver's edge reaches no booster node directly)
*   bd    NAND(ox, d3): rises at once when ox falls; falls after ons has risen (d3 = ons + 2 stages)
*   bds   bd through four inverters: MB0 holds bt only after MB2 has brought it down
*   gd    NOR(ox, bde): falls at once when ox rises; rises 5 stages after bd (bt down)
*   ob3   NAND(ox, d1d): falls 5 stages after ox rises, rises at once when ox falls
*   ons   NAND(ob3, bds): rises 6 stages after ox (n1 and g's lift through MG1 done first); falls with
*         bds, once bt is down and g has followed it, one stage before gd starts the discharge (M8 on
*         then would hold g at t against MG1)
* Sizes are for the drawn wiring (extracted: 12 to 16 fF on each inner net, 25 to 36 fF on ox and the
* timing nets): with 0.42 um stages throughout, a boosted gate opened 5.1 ns and closed 5.0 ns after
* its phase (3.6x the schematic's), and the input step 2.5 ns after ph1 reached the floating summing
* node. The opening path (I0, IX, the bd chain, the NAND of bd, P3/P4 of gd) is 1 to 2 um; gd's
* pull-downs N3/N4 stay 1 um, as a sharper fall lifts g, and through M8 p, faster at the closing edge.
* The delay line d1..d1d keeps 0.42 um stages: it is the closing delay.
.subckt dh_bdly on bd bds ons gd vdd vss
XI0  on   d0   vdd vss dh_inv wn=1 wp=2
XIX  d0   ox   vdd vss dh_inv wn=1 wp=2
XI1  ox   d1   vdd vss dh_inv wn=0.42 wp=0.84
XI1B d1   d1b  vdd vss dh_inv wn=0.42 wp=0.84
XI1C d1b  d1c  vdd vss dh_inv wn=0.42 wp=0.84
XI1D d1c  d1d  vdd vss dh_inv wn=0.42 wp=0.84
XI4  ons  d2b  vdd vss dh_inv wn=1 wp=2
XI5  d2b  d3   vdd vss dh_inv wn=1 wp=2
XI6  bd   bdb  vdd vss dh_inv wn=1 wp=2
XI7  bdb  bdd  vdd vss dh_inv wn=1 wp=2
XI8  bdd  bdc  vdd vss dh_inv wn=1 wp=2
XI9  bdc  bds  vdd vss dh_inv wn=2 wp=4
XI10 bds  bde  vdd vss dh_inv wn=1 wp=2
XN7  ob3  ox   w   vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8  w    d1d  vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP7  ob3  ox   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8  ob3  d1d  vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1  bd   ox   x   vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2  x    d3   vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1  bd   ox   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2  bd   d3   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5  ons  ob3  z   vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN6  z    bds  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5  ons  ob3  vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6  ons  bds  vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3  gd   ox   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4  gd   bde  vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3  y    bde  vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4  gd   ox   y   vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dh_bdly

* ---- the cell -----------------------------------------------------------------------------------------
.subckt dh_switches vdd vss inp inn op on csbp csbn cstp cstn cgbp cgbn xp xn cfop cfon axp axn vcm vcmi
+ ph1 ph1e ph1a ph2 s1 s1b s2 s2b

* -- drivers. Loads (gate width at L = 0.15): g1 9 um (three timing cells); g2 32 um, g2b 66 um; g1e
*    28 um, g1a 12 um; and 70 to 110 fF of drawn wiring on each. Final stages at Wp = 2.25 to 3 Wn so
*    rise and fall match at ss_cold (with Wp = 2 Wn the true gate rose 40 to 90 ps after its complement
*    fell there). XD2's true path (two inverters) is twice as strong as its complement path (pass gate,
*    inverter) needs on the schematic: with the drawn wiring g2 came 108 ps (tt) to 142 ps (ss_cold)
*    after g2b at the first sizes, 16 to 20 ps now (switch_ron: gate_skew_ps, extracted).
XD1  ph1  g1  vdd vss dh_buf wna=2 wpa=4 wnt=4 wpt=8
XD2  ph2  g2  g2b vdd vss dh_drv wna=2 wpa=6 wnd=1.5 wpd=3 wnt=8 wpt=18 wnc=6 wpc=18
XD1E ph1e g1e vdd vss dh_buf wna=1 wpa=2 wnt=2 wpt=4
XD1A ph1a g1a vdd vss dh_buf wna=1 wpa=2 wnt=1 wpt=2
* booster timing (dh_bdly), one for each pair of like switches (p and n), so every timing cell drives
* the load it was verified with
XBD1 g1 bd1 bds1 ons1 gd1 vdd vss dh_bdly
XBD3 g1 bd3 bds3 ons3 gd3 vdd vss dh_bdly
XBD4 g1 bd4 bds4 ons4 gd4 vdd vss dh_bdly
XBD2 g2 bd2 bds2 ons2 gd2 vdd vss dh_bdly
* CMFB phases (s1 = ph1, s2 = ph2 with complements); load unknown here, assumed <= 100 fF
XDS1 ph1  s1  s1b vdd vss dh_drv wna=2 wpa=4 wnd=1 wpd=2 wnt=4 wpt=9 wnc=1.5 wpc=4.5
XDS2 ph2  s2  s2b vdd vss dh_drv wna=2 wpa=4 wnd=1 wpd=2 wnt=4 wpt=9 wnc=1.5 wpc=4.5

* -- inp side
XMI1P inp  csbp ons1 gd1 bd1 bds1 vdd vss dh_bst wn=12 wcb=17.2
XMC1P cstp g1e  vcmi vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMFAP op   csbp ons2 gd2 bd2 bds2 vdd vss dh_bst wn=8 wcb=14
XMI2P inp  cgbp ons3 gd3 bd3 bds3 vdd vss dh_bst wn=5 wcb=12
XMC2P axp  g1a  xp   vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCFP on   cfop ons4 gd4 bd4 bds4 vdd vss dh_bst wn=5 wcb=12
XRCGP vcm  cgbp g2 g2b dh_tg wn=5 wp=15
XRXP  xp   g2   vcmi vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRCFP vcm  cfop g2 g2b dh_tg wn=5 wp=15

* -- inn side (mirror)
XMI1N inn  csbn ons1 gd1 bd1 bds1 vdd vss dh_bst wn=12 wcb=17.2
XMC1N cstn g1e  vcmi vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMFAN on   csbn ons2 gd2 bd2 bds2 vdd vss dh_bst wn=8 wcb=14
XMI2N inn  cgbn ons3 gd3 bd3 bds3 vdd vss dh_bst wn=5 wcb=12
XMC2N axn  g1a  xn   vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCFN op   cfon ons4 gd4 bd4 bds4 vdd vss dh_bst wn=5 wcb=12
XRCGN vcm  cgbn g2 g2b dh_tg wn=5 wp=15
XRXN  xn   g2   vcmi vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRCFN vcm  cfon g2 g2b dh_tg wn=5 wp=15

.ends dh_switches
