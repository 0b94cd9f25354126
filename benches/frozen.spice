* frozen.spice: the whole sample-and-hold frozen in one phase, for the small-signal benches
* (stab_sample, stab_hold, noise). It is donner_hold wired from its leaves, with three differences:
*  - the op-amp's pins are ports (opo/ono outputs, mp/mn and ap/an inputs), so a deck can break a loop
*    or add a series source there; a deck that breaks nothing joins them with 0 V sources;
*  - the SAR load (benches/sar_load.spice) is on the outputs, as in the transient benches;
*  - the switched-capacitor nodes that float in a frozen phase get their DC through helpers that act only
*    below 10 Hz: a 10 GH inductor from a source that states the node's charge balance (a short at DC,
*    over 6e13 ohm at 1 kHz; with the smallest capacitance on such a node, above 0.1 pF, it resonates
*    below 5 Hz; noiseless). A 1 Tohm resistor was tried first: it is as weak as ngspice's gmin shunts,
*    so the node's DC value came out between the two.
*    With the phases frozen, a floating node has no DC value of its own: the helper gives it the value
*    that its stored charge would, as a function of the nets around it, so that the DC operating point
*    is that of the running circuit and DC loop gains keep their sign (design review DR-7).
* Phases are DC levels at ports (0 or vdd): sample = ph1, ph1e, ph1a high; hold = ph2, ph2s high.
.include ../cells/donner_hold.spice
.include sar_load.spice

.subckt dh_frozen vdd vss vcm ibias ph1 ph1e ph1a ph2 ph2s inp inn opo ono outp outn mp mn
+ cstp cstn ap an axp axn vcmi
Xamp  vdd vss mp mn ap an opo ono cmc ibias vrz dh_opamp
Xcmfb vdd vss outp outn vcm vcmb cmc s1 s1b s2 s2b dh_cmfb
Xbias vdd vss ibias vcmb vcmi vrz dh_bias
Xsw   vdd vss inp inn outp outn csbp csbn cstp cstn cgbp cgbn xp xn cfop cfon axp axn vcm vcmi
+     ph1 ph1e ph1a ph2 s1 s1b s2 s2b dh_switches
Xcaps cstp csbp cstn csbn xp xn cgbp cgbn cfop cfon axp axn vcmi vss dh_caps
Xsar  vdd vss outp outn vcm ph2s sar_load

* DC helpers (below 10 Hz only; the inductors are the 'L' lines).
* Cs top plates: in hold Cs keeps the charge it sampled against vcmi with the input at vcm, so
* v(cst) = v(csb) - vcm + vcmi; in sample Mc1 holds them at vcmi and the helper is idle.
Bhcstp hcstp 0 V = v(csbp) - v(vcm) + v(vcmi)
Bhcstn hcstn 0 V = v(csbn) - v(vcm) + v(vcmi)
Lhcstp cstp hcstp 1e10
Lhcstn cstn hcstn 1e10
* prediction summing nodes x and the Ci plates ax (joined in sample): reset to vcmi with Cg and Cf at vcm,
* then charge balance: v(x) = vcmi + [Cg (v(cgb) - vcm) + Cf (v(cfo) - vcm)] / (Cg + Cf + Ci),
* Cg = Cf = 2 pF, Ci = 3 pF. In hold x is reset and ax keeps vcmi (no input: nothing predicted).
Bhxp hxp 0 V = v(vcmi) + (v(cgbp) - v(vcm) + v(cfop) - v(vcm)) * 2 / 7
Bhxn hxn 0 V = v(vcmi) + (v(cgbn) - v(vcm) + v(cfon) - v(vcm)) * 2 / 7
Lhxp  xp  hxp 1e10
Lhxn  xn  hxn 1e10
Lhaxp axp hxp 1e10
Lhaxn axn hxn 1e10
* SAR arrays: hold their last sample (vcm here) while their switch is open
Lhsarp xsar.sarp vcm 1e10
Lhsarn xsar.sarn vcm 1e10
* CMFB: the sense node keeps the charge that sets the output common mode to vcm (see dh_cmfb's notes)
* (cells/dh_cmfb.spice: in the running circuit the refresh caps, charged to vcm - vcmb in ph2 and put in
* parallel with the sense caps in ph1, leave the sense caps at vcm - vcmb, so cms = vcmb + (output CM - vcm))
Bhcms hcms 0 V = v(vcmb) + (v(outp) + v(outn)) / 2 - v(vcm)
Lhcms xcmfb.cms hcms 1e10
* bootstrap capacitors of the gate-boosted Mi1 and Mfa (cells/dh_switches.spice, dh_bst): charged to vdd
* while open; while closed they sit between the tracked side's bottom plate bt and the boosted gate node t,
* at about 0.94 vdd (the charge shared with the gate; switch_ron's boost_k 0.93 to 0.95):
* v(t) = v(bt) + 0.94 vdd. These helpers are 1 Gohm (noiseless), not inductors: while a switch is open
* its t and bt are driven (to vdd and vss) and a DC short to a slightly other value stopped the operating
* point at the ff corners and in the noise bench; 1 Gohm is a thousand times gmin, and at 10 kHz the
* 0.4 to 0.6 pF bootstrap capacitor is already 30 times stronger.
Bhtip htip 0 V = v(xsw.xmi1p.bt) + 0.94*v(vdd)
Bhtin htin 0 V = v(xsw.xmi1n.bt) + 0.94*v(vdd)
Bhtfp htfp 0 V = v(xsw.xmfap.bt) + 0.94*v(vdd)
Bhtfn htfn 0 V = v(xsw.xmfan.bt) + 0.94*v(vdd)
Rhtip xsw.xmi1p.t htip 1e9 noisy=0
Rhtin xsw.xmi1n.t htin 1e9 noisy=0
Rhtfp xsw.xmfap.t htfp 1e9 noisy=0
Rhtfn xsw.xmfan.t htfn 1e9 noisy=0
* the boosted Mi2 and Mcf (design review, R-9) alike
Bhtgp htgp 0 V = v(xsw.xmi2p.bt) + 0.94*v(vdd)
Bhtgn htgn 0 V = v(xsw.xmi2n.bt) + 0.94*v(vdd)
Bhtcp htcp 0 V = v(xsw.xmcfp.bt) + 0.94*v(vdd)
Bhtcn htcn 0 V = v(xsw.xmcfn.bt) + 0.94*v(vdd)
Rhtgp xsw.xmi2p.t htgp 1e9 noisy=0
Rhtgn xsw.xmi2n.t htgn 1e9 noisy=0
Rhtcp xsw.xmcfp.t htcp 1e9 noisy=0
Rhtcn xsw.xmcfn.t htcn 1e9 noisy=0
* Names for the decks' .nodeset lines on the boosted switches' inner nets: signoff maps an inner net on an
* element line to the extracted netlist's name (xsw.xmi1p.t -> xsw.xmi1p_t), but not on a .nodeset line, and
* ngspice stops at a .nodeset of a missing node whose value is an expression. Each 0 V source joins one
* inner net to a name of this level, n_<switch>_<net>, which exists in both netlists.
Vn_mi1p_t n_mi1p_t xsw.xmi1p.t 0
Vn_mi1p_g n_mi1p_g xsw.xmi1p.g 0
Vn_mi1p_bt n_mi1p_bt xsw.xmi1p.bt 0
Vn_mi1p_nb n_mi1p_nb xsw.xmi1p.nb 0
Vn_mi1n_t n_mi1n_t xsw.xmi1n.t 0
Vn_mi1n_g n_mi1n_g xsw.xmi1n.g 0
Vn_mi1n_bt n_mi1n_bt xsw.xmi1n.bt 0
Vn_mi1n_nb n_mi1n_nb xsw.xmi1n.nb 0
Vn_mfap_t n_mfap_t xsw.xmfap.t 0
Vn_mfap_g n_mfap_g xsw.xmfap.g 0
Vn_mfap_bt n_mfap_bt xsw.xmfap.bt 0
Vn_mfap_nb n_mfap_nb xsw.xmfap.nb 0
Vn_mfan_t n_mfan_t xsw.xmfan.t 0
Vn_mfan_g n_mfan_g xsw.xmfan.g 0
Vn_mfan_bt n_mfan_bt xsw.xmfan.bt 0
Vn_mfan_nb n_mfan_nb xsw.xmfan.nb 0
Vn_mi2p_t n_mi2p_t xsw.xmi2p.t 0
Vn_mi2p_g n_mi2p_g xsw.xmi2p.g 0
Vn_mi2p_bt n_mi2p_bt xsw.xmi2p.bt 0
Vn_mi2p_nb n_mi2p_nb xsw.xmi2p.nb 0
Vn_mi2n_t n_mi2n_t xsw.xmi2n.t 0
Vn_mi2n_g n_mi2n_g xsw.xmi2n.g 0
Vn_mi2n_bt n_mi2n_bt xsw.xmi2n.bt 0
Vn_mi2n_nb n_mi2n_nb xsw.xmi2n.nb 0
Vn_mcfp_t n_mcfp_t xsw.xmcfp.t 0
Vn_mcfp_g n_mcfp_g xsw.xmcfp.g 0
Vn_mcfp_bt n_mcfp_bt xsw.xmcfp.bt 0
Vn_mcfp_nb n_mcfp_nb xsw.xmcfp.nb 0
Vn_mcfn_t n_mcfn_t xsw.xmcfn.t 0
Vn_mcfn_g n_mcfn_g xsw.xmcfn.g 0
Vn_mcfn_bt n_mcfn_bt xsw.xmcfn.bt 0
Vn_mcfn_nb n_mcfn_nb xsw.xmcfn.nb 0
.ends dh_frozen
