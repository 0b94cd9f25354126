* donner_hold: fully differential 5 MS/s predictive gain-compensated sample-and-hold (top).
* Wires the five leaves with the nets of the architecture, section 1:
*   hold loop     outp -> Cs(p) -> cstp = mn      outn -> Cs(n) -> cstn = mp
*   predict loop  outn -> Cf(p) -> xp -> axp = ap outp -> Cf(n) -> xn -> axn = an
* Op-amp law: v(outp) - v(outn) = A*(v(mp) - v(mn)) + k*A*(v(ap) - v(an)), so both loops are negative.
* Not listed in signoff: each leaf is judged on its own schematic (and later its layout).
.include dh_opamp.spice
.include dh_cmfb.spice
.include dh_bias.spice
.include dh_switches.spice
.include dh_caps.spice

.subckt donner_hold vdd vss inp inn outp outn vcm ibias ph1 ph1e ph1a ph2
* op-amp: main inputs on the Cs top plates (crossed: cstn -> mp, cstp -> mn), auxiliary inputs on Ci
Xamp  vdd vss cstn cstp axp axn outp outn cmc ibias vrz dh_opamp
* switched-capacitor common-mode feedback, refreshed in ph2, joined in ph1
Xcmfb vdd vss outp outn vcm vcmb cmc s1 s1b s2 s2b dh_cmfb
* bias from the 20 uA bench current; vcmi from a replica of the auxiliary pair, buffered
Xbias vdd vss ibias vcmb vcmi vrz dh_bias
* the nine switches a side and their drivers
Xsw   vdd vss inp inn outp outn csbp csbn cstp cstn cgbp cgbn xp xn cfop cfon axp axn vcm vcmi
+     ph1 ph1e ph1a ph2 s1 s1b s2 s2b dh_switches
* the MIM array: Cs, Cg, Cf, Ci per side
Xcaps cstp csbp cstn csbn xp xn cgbp cgbn cfop cfon axp axn vcmi vss dh_caps
.ends donner_hold
