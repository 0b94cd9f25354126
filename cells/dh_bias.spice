* dh_bias: bias chain of donner-hold, from a 20 uA bench current drawn out of ibias.
* ibias is also vbp, the gate line of every PMOS tail and load: the diode PMOS (W/L = 20/1) that the
*   bench current is drawn out of (1 uA per unit W/L).
* vcmb: an Mcp replica diode (1/8) carrying 1/8 of Mcn's balanced current: the level cms must take when the
*   output CM = vcm.
* vrz: Mr1 (replica of the second-stage NMOS, same density, vgs ~ v(x1)) under Mr2 (diode, bulk at its
*   source): vrz - v(x1) = vgs(Mr2), so Rz = 1/(k'(W/L)z Vov2) tracks 1/gm7 = 1/sqrt(2 k' (W/L)7 I7).
* vcmi: vdd - vsg of a PMOS diode of the auxiliary-pair type (L = 0.5, bulk at source) run at a much
*   higher density than the pair: vsg(aux) + about 0.3 V, which leaves the tails vsd_sat + 135 mV with
*   the inputs 85 mV above vcmi at 1.62 V, -40 C, and tracks vdd and the PMOS threshold. Buffered by an NMOS
*   source follower (100 uA) whose vgs is cancelled by a matched NMOS diode (level shift): no feedback loop.
* Currents at tt: 20 (diode) + 10 (NMOS mirror ref) + 10 (vcmb ref) + 10 (vcmb) + 10 (vrz) + 10 + 5 (vcmi)
*   + 100 (follower) = 175 uA.
.subckt dh_bias vdd vss ibias vcmb vcmi vrz
* reference diode: 20 uA
XMB1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NMOS mirror reference: 10 uA into a diode (nb) for the current sinks
XMB2 nb ibias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB3 nb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vcmb: in balance each first-stage load carries the tail share (350 + 175)/2 = 262.5 uA (KCL at x1), and
* Mcn (7.314/2 against the loads' 24/2) carries 0.305 of that, 80 uA, all from Mcp. So a 10 uA copy of
* that current (the nb mirror, 1/8) drawn from an Mcp replica diode (W/L = 5/2 = Mcp/8) gives the cms level
* the loop needs. The sink is a weakly inverted NMOS (saturated down to about 0.1 V), so vcmb may sit
* low (about 0.2 V at ss, 1.62 V, -40 C); a load replica (strong inversion, vdsat 0.3 V) went into triode there.
* The vcmb sink has its own 10 uA reference (nv) and both are 20/2 um: the output CM follows any error of
* this current (about 0.1 V of vcmb per 100 %), and with 5/0.5 um devices in weak inversion one mismatch
* sample of 30 (offset, tt) put the output CM 31 mV off vcm; 40 um^2 each cuts that sigma by four.
XMB2V nv ibias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB3V nv nv vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB6 vcmb nv vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* W = 5 = Mcp/8. The running circuit's output CM sits 5 to 20 mV above this DC estimate (the CMFB switches'
* charge), so the replica is not trimmed to centre bias_op's ocm_err_mv but the transient benches' CM.
XMB7 vcmb vcmb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vrz: 10 uA; Mr1 = M7/35 (x1 replica), Mr2 sets the nulling device's overdrive
XMB8 vrz ibias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB9 vrz vrz n1 n1 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB10 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=1.714 L=0.5 nf=1 ad=0.4971 as=0.4971 pd=4.008 ps=4.008
* vcmi: PMOS diode (aux type, high density) -> h = vdd - vsg; sink 15 uA (10 from it, 5 from the shift)
XMB11 h h vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB12 h nb vss vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* level shift: 5 uA into the NMOS diode gf -> h, the follower's match (same density, same source level)
XMB13 gf ibias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB14 gf gf h vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* gate bypass: keeps the follower's output resistive (1/gm) at high frequency instead of rising towards
* the 10 kohm of the gf diode (an inductive output would ring with the switched top plates)
XCGF gf vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
* follower: vcmi = v(gf) - vgs = v(h); 100 uA sink (2 uA/um at L = 0.5: saturated down to about 0.1 V)
XMB15 vdd gf vcmi vss sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB16 vcmi nb vss vss sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends dh_bias
