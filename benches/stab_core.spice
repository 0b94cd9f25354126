* stab_core.spice: the loop-gain bench shared by stab_sample and stab_hold (each deck sets the phases).
* The whole circuit frozen in one phase (benches/frozen.spice); the loop is broken at each op-amp output
* pin by a series voltage source and a shunt current source (two injections, evaluated by
* benches/loop_gain.py), driven as differential (+1, -1) and common mode (+1, +1) in four AC runs,
* 1 kHz to 10 GHz. It also writes the operating point, which must show the main inputs within 20 mV of
* vcmi and the outputs within 25 mV of vcm (else loop_gain.py prints no figure).
.include frozen.spice
.param vbp=0 vbn=0 ibp=0 ibn=0
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IB ibias 0 20u
* inputs at vcm through the bench's 50 ohm
Rsp inp vcm 50
Rsn inn vcm 50
XF vdd 0 vcm ibias ph1 ph1e ph1a ph2 ph2s inp inn opo ono outp outn mp mn cstp cstn ap an axp axn vcmi dh_frozen
* starting guesses for the bootstrapped switches' nodes (cells/dh_switches.spice, dh_bst), which the
* operating point otherwise may not find: closed (Mfa in hold, Mi1 in sample) at the tracked side plus
* 0.94 vdd on the capacitor's top and the gate, open at vdd and 0 (named as in frozen.spice, n_<switch>_<net>)
.nodeset v(xf.n_mfap_t)={hold*(vdd/2+0.94*vdd) + (1-hold)*vdd} v(xf.n_mfap_g)={hold*(vdd/2+0.94*vdd)} v(xf.n_mfap_bt)={hold*vdd/2} v(xf.n_mfap_nb)={hold*vdd/2}
.nodeset v(xf.n_mfan_t)={hold*(vdd/2+0.94*vdd) + (1-hold)*vdd} v(xf.n_mfan_g)={hold*(vdd/2+0.94*vdd)} v(xf.n_mfan_bt)={hold*vdd/2} v(xf.n_mfan_nb)={hold*vdd/2}
.nodeset v(xf.n_mi1p_t)={(1-hold)*(vdd/2+0.94*vdd) + (1-(1-hold))*vdd} v(xf.n_mi1p_g)={(1-hold)*(vdd/2+0.94*vdd)} v(xf.n_mi1p_bt)={(1-hold)*vdd/2} v(xf.n_mi1p_nb)={(1-hold)*vdd/2}
.nodeset v(xf.n_mi1n_t)={(1-hold)*(vdd/2+0.94*vdd) + (1-(1-hold))*vdd} v(xf.n_mi1n_g)={(1-hold)*(vdd/2+0.94*vdd)} v(xf.n_mi1n_bt)={(1-hold)*vdd/2} v(xf.n_mi1n_nb)={(1-hold)*vdd/2}
.nodeset v(xf.n_mi2p_t)={(1-hold)*(vdd/2+0.94*vdd) + (1-(1-hold))*vdd} v(xf.n_mi2p_g)={(1-hold)*(vdd/2+0.94*vdd)} v(xf.n_mi2p_bt)={(1-hold)*vdd/2} v(xf.n_mi2p_nb)={(1-hold)*vdd/2}
.nodeset v(xf.n_mi2n_t)={(1-hold)*(vdd/2+0.94*vdd) + (1-(1-hold))*vdd} v(xf.n_mi2n_g)={(1-hold)*(vdd/2+0.94*vdd)} v(xf.n_mi2n_bt)={(1-hold)*vdd/2} v(xf.n_mi2n_nb)={(1-hold)*vdd/2}
.nodeset v(xf.n_mcfp_t)={(1-hold)*(vdd/2+0.94*vdd) + (1-(1-hold))*vdd} v(xf.n_mcfp_g)={(1-hold)*(vdd/2+0.94*vdd)} v(xf.n_mcfp_bt)={(1-hold)*vdd/2} v(xf.n_mcfp_nb)={(1-hold)*vdd/2}
.nodeset v(xf.n_mcfn_t)={(1-hold)*(vdd/2+0.94*vdd) + (1-(1-hold))*vdd} v(xf.n_mcfn_g)={(1-hold)*(vdd/2+0.94*vdd)} v(xf.n_mcfn_bt)={(1-hold)*vdd/2} v(xf.n_mcfn_nb)={(1-hold)*vdd/2}
* op-amp inputs joined to their nets
Vjmp mp cstn 0
Vjmn mn cstp 0
Vjap ap axp 0
Vjan an axn 0
* the break: v(outp) - v(opo) = Vi, current Ii into the load side
Vbrp outp opo DC 0 AC {vbp}
Vbrn outn ono DC 0 AC {vbn}
Ibrp 0 outp DC 0 AC {ibp}
Ibrn 0 outn DC 0 AC {ibn}
.control
set wr_vecnames
set wr_singlescale
op
let op_mp_vcmi_mv = 1e3*(v(mp) - v(vcmi))
let op_mn_vcmi_mv = 1e3*(v(mn) - v(vcmi))
let op_outp_vcm_mv = 1e3*(v(outp) - v(vcm))
let op_outn_vcm_mv = 1e3*(v(outn) - v(vcm))
let op_vcmi_v = v(vcmi)
echo "op_mp_vcmi_mv = $&op_mp_vcmi_mv"
echo "op_mn_vcmi_mv = $&op_mn_vcmi_mv"
echo "op_outp_vcm_mv = $&op_outp_vcm_mv"
echo "op_outn_vcm_mv = $&op_outn_vcm_mv"
echo "op_vcmi_v = $&op_vcmi_v"
wrdata stab_op.txt op_mp_vcmi_mv op_mn_vcmi_mv op_outp_vcm_mv op_outn_vcm_mv
* differential voltage injection
alterparam vbp=1
alterparam vbn=-1
reset
ac dec 20 1e3 1e10
let vxp = v(outp)
let vxn = v(outn)
let iop = -i(vbrp)
let ion = -i(vbrn)
wrdata stab_dm_v.txt vxp vxn iop ion
* differential current injection
alterparam vbp=0
alterparam vbn=0
alterparam ibp=1
alterparam ibn=-1
reset
ac dec 20 1e3 1e10
let vxp = v(outp)
let vxn = v(outn)
let iop = -i(vbrp)
let ion = -i(vbrn)
wrdata stab_dm_i.txt vxp vxn iop ion
* common-mode voltage injection
alterparam ibp=0
alterparam ibn=0
alterparam vbp=1
alterparam vbn=1
reset
ac dec 20 1e3 1e10
let vxp = v(outp)
let vxn = v(outn)
let iop = -i(vbrp)
let ion = -i(vbrn)
wrdata stab_cm_v.txt vxp vxn iop ion
* common-mode current injection
alterparam vbp=0
alterparam vbn=0
alterparam ibp=1
alterparam ibn=1
reset
ac dec 20 1e3 1e10
let vxp = v(outp)
let vxn = v(outn)
let iop = -i(vbrp)
let ion = -i(vbrn)
wrdata stab_cm_i.txt vxp vxn iop ion
.endc
