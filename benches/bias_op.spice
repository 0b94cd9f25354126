* bias_op: operating point of dh_bias with dh_opamp and dh_cmfb, at the hold CM extremes
* All four op-amp inputs at vcmi + dl, dl = -85 mV and +85 mV (the hold input CM range); outputs at vcm
* through the CMFB frozen in hold (s2 high) with its sense node's DC from a helper at the SC steady
* state (cms = vocm - vcm + vcmb, through 1 GH: DC only).
* Saturation margins in mV: vsd - vsd_sat (kit's vdsat) of the main pair (XM1, XM2), the auxiliary pair
* (XM3, XM4) and the two tails (XMT, XMTA), the smallest of each group.
* The vcmi buffer is an NMOS source follower (no feedback loop, so no phase margin to show); its settling
* is shown instead: a 0.5 pC charge (5 pF top plates moved 100 mV) dumped into vcmi in 1 ns, each sign,
* with 5 pF on vcmi, time to settle within 1 mV of its final value; and the peak of |Z(vcmi)| over
* frequency with 0 and 10 pF on vcmi against its value at 1 kHz (above 1: peaking).
.include ../cells/dh_opamp.spice
.include ../cells/dh_cmfb.spice
.include ../cells/dh_bias.spice
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib ibias 0 20u
Xbias vddb 0 ibias vcmb vcmi vrz dh_bias
Xamp vdda 0 mp mn ap an op on cmc ibias vrz dh_opamp
Xcmfb vddc 0 op on vcm vcmb cmc s2b s2 s2 s2b dh_cmfb
Vs2 s2 0 {vdd}
Vs2b s2b 0 0
Ecms hcms 0 vol='(v(op)+v(on))/2 - v(vcm) + v(vcmb)'
Lcms hcms xcmfb.cms 1e9
Vdl dl 0 -0.085
Emp mp 0 vol='v(vcmi) + v(dl)'
Emn mn 0 vol='v(vcmi) + v(dl)'
Eap ap 0 vol='v(vcmi) + v(dl)'
Ean an 0 vol='v(vcmi) + v(dl)'
Clp op 0 2.5p
Cln on 0 2.5p
* vcmi load and test current
Cvl vcmi 0 5p
Ik 0 vcmi dc 0 ac 0 pulse(0 0 0 100p 100p 1n 1)
.control
set noaskquit
option savecurrents
op
echo "vcmi = $&v(vcmi)"
echo "vbp = $&v(ibias)"
echo "vcmb = $&v(vcmb)"
echo "vrz = $&v(vrz)"
let rz_ohm = 1/@m.xamp.xmz1.msky130_fd_pr__nfet_01v8[gds]
let inv_gm7_ohm = 1/@m.xamp.xm7.msky130_fd_pr__nfet_01v8[gm]
echo "rz_ohm = $&rz_ohm"
echo "inv_gm7_ohm = $&inv_gm7_ohm"
let vsd_rzsrc_mv = 1e3*(v(vddb) - v(vrz))
echo "vsd_rzsrc_mv = $&vsd_rzsrc_mv"
let idd_bias_ma = -i(vddb)*1e3
let idd_cmfb_ma = -i(vddc)*1e3
echo "idd_bias_ma = $&idd_bias_ma"
echo "idd_cmfb_ma = $&idd_cmfb_ma"
let ocm_err_mv = 1e3*((v(op)+v(on))/2 - v(vcm))
echo "ocm_err_mv = $&ocm_err_mv"
let cg_main_ff = 1e15*@m.xamp.xm2.msky130_fd_pr__pfet_01v8[cgg]
echo "cg_main_ff = $&cg_main_ff"
alter vdl dc = -0.085
op
let m1 = 1e3*(v(xamp.sm) - v(xamp.x1p) - abs(@m.xamp.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let m2 = 1e3*(v(xamp.sm) - v(xamp.x1n) - abs(@m.xamp.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let m3 = 1e3*(v(xamp.sa) - v(xamp.x1p) - abs(@m.xamp.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let m4 = 1e3*(v(xamp.sa) - v(xamp.x1n) - abs(@m.xamp.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let mt = 1e3*(v(vdda) - v(xamp.sm) - abs(@m.xamp.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
let mta = 1e3*(v(vdda) - v(xamp.sa) - abs(@m.xamp.xmta.msky130_fd_pr__pfet_01v8[vdsat]))
let mm = m1
if m2 < m1
let mm = m2
end
let ma = m3
if m4 < m3
let ma = m4
end
let mtt = mt
if mta < mt
let mtt = mta
end
echo "sat_main_lo_mv = $&mm"
echo "sat_aux_lo_mv = $&ma"
echo "sat_tail_lo_mv = $&mtt"
alter vdl dc = 0.085
op
let m1 = 1e3*(v(xamp.sm) - v(xamp.x1p) - abs(@m.xamp.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let m2 = 1e3*(v(xamp.sm) - v(xamp.x1n) - abs(@m.xamp.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let m3 = 1e3*(v(xamp.sa) - v(xamp.x1p) - abs(@m.xamp.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let m4 = 1e3*(v(xamp.sa) - v(xamp.x1n) - abs(@m.xamp.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let mt = 1e3*(v(vdda) - v(xamp.sm) - abs(@m.xamp.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
let mta = 1e3*(v(vdda) - v(xamp.sa) - abs(@m.xamp.xmta.msky130_fd_pr__pfet_01v8[vdsat]))
let mm = m1
if m2 < m1
let mm = m2
end
let ma = m3
if m4 < m3
let ma = m4
end
let mtt = mt
if mta < mt
let mtt = mta
end
echo "sat_main_hi_mv = $&mm"
echo "sat_aux_hi_mv = $&ma"
echo "sat_tail_hi_mv = $&mtt"
alter vdl dc = 0
* vcmi output impedance, 10 pF and 0 pF on vcmi
alter ik ac = 1
alter cvl 10p
ac dec 20 1e3 1e10
let z = abs(v(vcmi))
let zpk10 = vecmax(z)/z[0]
echo "vcmi_zpeak_10p = $&zpk10"
alter cvl 1f
ac dec 20 1e3 1e10
let z = abs(v(vcmi))
let zpk0 = vecmax(z)/z[0]
let rout = z[0]
echo "vcmi_rout_ohm = $&rout"
echo "vcmi_zpeak_0p = $&zpk0"
* charge kicks, 5 pF on vcmi
alter ik ac = 0
alter cvl 5p
alter @ik[pulse] = [ 0 0.5m 1n 100p 100p 1n 1 ]
tran 20p 60n
let vv = v(vcmi)
let tt = time
let vf = vv[length(vv)-1]
let n = length(vv)
let i = n - 1
let ts = 0
while i > 0
if abs(vv[i] - vf) > 1e-3
let ts = tt[i] - 2e-9
let i = 0
end
let i = i - 1
end
let ts_ns = ts*1e9
echo "vcmi_settle_up_ns = $&ts_ns"
alter @ik[pulse] = [ 0 -0.5m 1n 100p 100p 1n 1 ]
tran 20p 60n
let vv = v(vcmi)
let tt = time
let vf = vv[length(vv)-1]
let n = length(vv)
let i = n - 1
let ts = 0
while i > 0
if abs(vv[i] - vf) > 1e-3
let ts = tt[i] - 2e-9
let i = 0
end
let i = i - 1
end
let ts_ns = ts*1e9
echo "vcmi_settle_dn_ns = $&ts_ns"
.endc
.end
