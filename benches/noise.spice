* noise: input-referred differential noise of the sample-and-hold, an ESTIMATE from .noise plus kT/C
* (architecture, section 4 note; design review DR-7, DR-9, R-3, R-7, R-8). Run at 125 C by its row.
* Two copies of the whole circuit, each frozen in one phase (benches/frozen.spice, with its DC helpers):
*   XH in hold (ph2, ph2s): .noise at the SAR array's top plates (sarp - sarn), 10 kHz to 10 GHz, with
*                           each device's integrated part; the SAR switch's own devices are the ADC's
*                           kT/C and are summed apart. Also the old reading at the op-amp outputs.
*                           AC runs give f (v(cst)/v(out) with a current driven into the outputs) and
*                           k/f (output over a series source at the auxiliary inputs; k = gm_aux/gm_main);
*   XS in sample (ph1):     .noise at the auxiliary inputs ax, 10 kHz to 10 GHz: what Ci freezes, Mc2's
*                           own kT/C included;
*   XC, a lone dh_caps:     Cs and Ci at the corner (AC current into one plate held at 0 V).
* benches/noise_sum.py adds three parts at the bench's temperature:
*   hold .noise at the array  +  2kT/(f Cs)  +  (k/f)^2 (ph1 .noise at ax)
* The operating point is checked first (main inputs within 20 mV of vcmi, outputs within 25 mV of vcm, in
* both copies); else no figure is printed. Solver: the default (SPARSE); KLU breaks .noise.
.include frozen.spice
.param acm=0 aca=0 acn=1 aci=0
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBH ibias_h 0 20u
IBS ibias_s 0 20u
VHI vdd_hi 0 {vdd}
VLO vdd_lo 0 0
* hold copy: input sources at vcm through 50 ohm (the input switches are open)
VINH inh vcm DC 0 AC {acn}
Rhp inp_h inh 50
Rhn inn_h inh 50
XH vdd 0 vcm ibias_h vdd_lo vdd_lo vdd_lo vdd_hi vdd_hi inp_h inn_h opo_h ono_h outp_h outn_h
+  mp_h mn_h cstp_h cstn_h ap_h an_h axp_h axn_h vcmi_h dh_frozen
* starting guesses for the bootstrapped switches' nodes (cells/dh_switches.spice, dh_bst), which the
* operating point otherwise may not find: closed (Mfa in hold, Mi1 in sample) at the tracked side plus
* 0.94 vdd on the capacitor's top and the gate, open at vdd and 0 (named as in frozen.spice, n_<switch>_<net>)
.nodeset v(xh.n_mfap_t)={(vdd/2+0.94*vdd) + 0*vdd} v(xh.n_mfap_g)={(vdd/2+0.94*vdd)} v(xh.n_mfap_bt)={vdd/2} v(xh.n_mfap_nb)={vdd/2}
.nodeset v(xh.n_mfan_t)={(vdd/2+0.94*vdd) + 0*vdd} v(xh.n_mfan_g)={(vdd/2+0.94*vdd)} v(xh.n_mfan_bt)={vdd/2} v(xh.n_mfan_nb)={vdd/2}
.nodeset v(xh.n_mi1p_t)={0*(vdd/2+0.94*vdd) + (1-0)*vdd} v(xh.n_mi1p_g)={0*(vdd/2+0.94*vdd)} v(xh.n_mi1p_bt)={0*vdd/2} v(xh.n_mi1p_nb)={0*vdd/2}
.nodeset v(xh.n_mi1n_t)={0*(vdd/2+0.94*vdd) + (1-0)*vdd} v(xh.n_mi1n_g)={0*(vdd/2+0.94*vdd)} v(xh.n_mi1n_bt)={0*vdd/2} v(xh.n_mi1n_nb)={0*vdd/2}
.nodeset v(xs.n_mfap_t)={0*(vdd/2+0.94*vdd) + (1-0)*vdd} v(xs.n_mfap_g)={0*(vdd/2+0.94*vdd)} v(xs.n_mfap_bt)={0*vdd/2} v(xs.n_mfap_nb)={0*vdd/2}
.nodeset v(xs.n_mfan_t)={0*(vdd/2+0.94*vdd) + (1-0)*vdd} v(xs.n_mfan_g)={0*(vdd/2+0.94*vdd)} v(xs.n_mfan_bt)={0*vdd/2} v(xs.n_mfan_nb)={0*vdd/2}
.nodeset v(xs.n_mi1p_t)={(1-0)*(vdd/2+0.94*vdd) + (1-(1-0))*vdd} v(xs.n_mi1p_g)={(1-0)*(vdd/2+0.94*vdd)} v(xs.n_mi1p_bt)={(1-0)*vdd/2} v(xs.n_mi1p_nb)={(1-0)*vdd/2}
.nodeset v(xs.n_mi1n_t)={(1-0)*(vdd/2+0.94*vdd) + (1-(1-0))*vdd} v(xs.n_mi1n_g)={(1-0)*(vdd/2+0.94*vdd)} v(xs.n_mi1n_bt)={(1-0)*vdd/2} v(xs.n_mi1n_nb)={(1-0)*vdd/2}
* the boosted Mi2 and Mcf get none: with the same guesses the operating point at ff_hot did not converge
Vohp outp_h opo_h 0
Vohn outn_h ono_h 0
* current into the outputs (AC only in the transfer run that reads f = v(cst) / v(out), the capacitive
* divider from the outputs to the main inputs through Cs)
Iihp 0 outp_h DC 0 AC {aci/2}
Iihn 0 outn_h DC 0 AC {-aci/2}
* series sources at the main and auxiliary inputs (0 V; AC only in the transfer runs)
Vsmp mp_h cstn_h DC 0 AC {acm/2}
Vsmn mn_h cstp_h DC 0 AC {-acm/2}
Vsap ap_h axp_h DC 0 AC {aca/2}
Vsan an_h axn_h DC 0 AC {-aca/2}
* sample copy: inputs at vcm through 50 ohm (tracked by the input switches)
VINS ins vcm DC 0 AC {acn}
Rsp inp_s ins 50
Rsn inn_s ins 50
XS vdd 0 vcm ibias_s vdd_hi vdd_hi vdd_hi vdd_lo vdd_lo inp_s inn_s opo_s ono_s outp_s outn_s
+  mp_s mn_s cstp_s cstn_s ap_s an_s axp_s axn_s vcmi_s dh_frozen
Vosp outp_s opo_s 0
Vosn outn_s ono_s 0
Vjmp mp_s cstn_s 0
Vjmn mn_s cstp_s 0
Vjap ap_s axp_s 0
Vjan an_s axn_s 0
* lone capacitor array: AC 1 V on the top plates cstp and axp; the current into the grounded bottom
* plates csbp and vcmi is that of Cs(p) and Ci(p) alone (parasitics go to vss, node 0)
VCT cstc 0 DC 0 AC 1
VCA axc 0 DC 0 AC 1
VCSB csbc 0 0
VCMI vcmic 0 0
XC cstc csbc 0 0 0 0 0 0 0 0 axc 0 vcmic 0 dh_caps
.control
set wr_vecnames
set wr_singlescale
shell rm -f noise_op.txt noise_parts.txt
op
let op_h_mp_mv = 1e3*(v(mp_h) - v(vcmi_h))
let op_h_mn_mv = 1e3*(v(mn_h) - v(vcmi_h))
let op_h_outp_mv = 1e3*(v(outp_h) - v(vcm))
let op_h_outn_mv = 1e3*(v(outn_h) - v(vcm))
let op_s_mp_mv = 1e3*(v(mp_s) - v(vcmi_s))
let op_s_mn_mv = 1e3*(v(mn_s) - v(vcmi_s))
let op_s_outp_mv = 1e3*(v(outp_s) - v(vcm))
let op_s_outn_mv = 1e3*(v(outn_s) - v(vcm))
wrdata noise_op.txt op_h_mp_mv op_h_mn_mv op_h_outp_mv op_h_outn_mv op_s_mp_mv op_s_mn_mv op_s_outp_mv op_s_outn_mv
* hold, at the SAR array's top plates, 10 kHz to 10 GHz, with each device's integrated part (last argument)
noise v(xh.xsar.sarp, xh.xsar.sarn) VINH dec 20 1e4 1e10 1
let tmp = onoise_total
set hold_sar = "$&tmp"
* the SAR switch's own devices (benches/sar_load.spice: the TG and its well switches, both sides)
let tmp = 0
let tmp = tmp + onoise_total.m.xh.xsar.xsnp.msky130_fd_pr__nfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xsnn.msky130_fd_pr__nfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xtnnp.msky130_fd_pr__nfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xtnnn.msky130_fd_pr__nfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xtpnp.msky130_fd_pr__nfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xtpnn.msky130_fd_pr__nfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xrnp.msky130_fd_pr__nfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xrnn.msky130_fd_pr__nfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xspp.msky130_fd_pr__pfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xspn.msky130_fd_pr__pfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xtnpp.msky130_fd_pr__pfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xtnpn.msky130_fd_pr__pfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xtppp.msky130_fd_pr__pfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xtppn.msky130_fd_pr__pfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xrpp.msky130_fd_pr__pfet_01v8^2
let tmp = tmp + onoise_total.m.xh.xsar.xrpn.msky130_fd_pr__pfet_01v8^2
let tmp = sqrt(tmp)
set hold_load = "$&tmp"
* hold, at the op-amp outputs (the first cut's reading, printed for comparison)
noise v(outp_h, outn_h) VINH dec 20 1e4 1e10
let tmp = onoise_total
set hold_out = "$&tmp"
* sample: noise at the auxiliary inputs, frozen on Ci when Mc2 opens
noise v(axp_s, axn_s) VINS dec 20 1e4 1e10
let tmp = onoise_total
set ph1_ax_noise = "$&tmp"
* transfers in hold at 1 kHz (above the helpers' 10 Hz): f from the Cs divider, k/f from the aux input;
* the lone array's capacitances in the same runs
alterparam acn=0
alterparam aci=1
reset
ac lin 1 1e3 1e3
let tmp = mag(v(cstp_h) - v(cstn_h)) / mag(v(outp_h) - v(outn_h))
set f_hold = "$&tmp"
let tmp = mag(i(vcsb)) / (2*pi*1e3)
set cs_f = "$&tmp"
let tmp = mag(i(vcmi)) / (2*pi*1e3)
set ci_f = "$&tmp"
alterparam aci=0
alterparam aca=1
reset
ac lin 1 1e3 1e3
* output over the voltage that reaches the auxiliary pins (the source also divides against Ci)
let tmp = mag(v(outp_h) - v(outn_h)) / mag(v(ap_h) - v(an_h))
set h_aux = "$&tmp"
let hold_sar_v = $hold_sar
let hold_load_v = $hold_load
let hold_out_v = $hold_out
let ph1_ax_noise_v = $ph1_ax_noise
let f_hold = $f_hold
let h_aux = $h_aux
let cs_f = $cs_f
let ci_f = $ci_f
wrdata noise_parts.txt hold_sar_v hold_load_v hold_out_v ph1_ax_noise_v f_hold h_aux cs_f ci_f
.endc
.end
