* opamp_ac: dh_opamp open loop with dh_bias and dh_cmfb, AC at the hold and sample loads
* The CMFB is the real cell with its phases frozen: hold = s2 high (refresh caps on vcm/vcmb, sense caps
* alone), sample = s1 high (refresh caps joined). Its floating sense node cms gets its DC from a helper
* that acts only below about 1 Hz: 1 GH from a source at the SC steady state, cms = vocm - vcm + vcmb.
* A DC servo (through 1 MH, shorted for AC by 1 F) sets the main differential input so that the outputs
* sit at vcm +- 0.3 V (the A0 condition); the main and auxiliary inputs sit at vcmi (from dh_bias).
* Gains: A = d(v(op) - v(on))/d(v(mp) - v(mn)), A_aux = d(v(op) - v(on))/d(v(ap) - v(an)).
* GBW and phase margin: open-loop DM gain A at its unity crossing (f = 1, the worst case), loads per
* output: hold 2.5 pF, sample 1.5 pF (the CMFB caps come on top, from the cell).
.include ../cells/dh_opamp.spice
.include ../cells/dh_cmfb.spice
.include ../cells/dh_bias.spice
.param vod=0.6
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib ibias 0 20u
Xbias vddb 0 ibias vcmb vcmi vrz dh_bias
Xamp vdda 0 mp mn ap an op on cmc ibias vrz dh_opamp
Xcmfb vddc 0 op on vcm vcmb cmc s1 s1b s2 s2b dh_cmfb
* frozen phase: vph = 0 hold (s2 high), vph = 1 sample (s1 high)
Vph ph 0 0
Es1 s1 0 vol='{vdd}*v(ph)'
Es1b s1b 0 vol='{vdd}*(1-v(ph))'
Es2 s2 0 vol='{vdd}*(1-v(ph))'
Es2b s2b 0 vol='{vdd}*v(ph)'
* cms DC helper
Ecms hcms 0 vol='(v(op)+v(on))/2 - v(vcm) + v(vcmb)'
Lcms hcms xcmfb.cms 1e9
* DC servo for the output DM level
Eerr err 0 vol='1000*({vod} - (v(op)-v(on)))'
Lsv err ctl 1e6
Csv ctl 0 1
* AC sources: main (vam) and auxiliary (vaa)
Vam am 0 dc 0 ac 1
Vaa aa 0 dc 0 ac 0
Emp mp 0 vol='v(vcmi) + 0.5*(v(ctl) + v(am))'
Emn mn 0 vol='v(vcmi) - 0.5*(v(ctl) + v(am))'
Eap ap 0 vol='v(vcmi) + 0.5*v(aa)'
Ean an 0 vol='v(vcmi) - 0.5*v(aa)'
* loads
Clp op 0 2.5p
Cln on 0 2.5p
.control
set noaskquit
op
let idd_ma = -i(vdda)*1e3
echo "idd_ma = $&idd_ma"
echo "dc: op = $&v(op) on = $&v(on) x1p = $&v(xamp.x1p) cmc = $&v(cmc) cms = $&v(xcmfb.cms) vcmb = $&v(vcmb) vcmi = $&v(vcmi) servo = $&v(ctl)"
* main gain, hold load; unity crossing by log interpolation, phase unwrapped (cph)
ac dec 40 10 2e9
let g = v(op) - v(on)
let mag = abs(g)
let ph = cph(g)*180/pi
let fr = real(frequency)
let a0_db = 20*log10(mag[0])
let sign_main = real(g[0])/abs(real(g[0]))
let am0v = mag[0]
set am0 = "$&am0v"
let n = length(mag)
let i = 1
let fu = 0
let pu = -180
while i < n
  if (mag[i-1] >= 1) & (mag[i] < 1)
    let t = (log10(mag[i-1]))/(log10(mag[i-1]) - log10(mag[i]))
    let fu = 10^(log10(fr[i-1]) + t*(log10(fr[i]) - log10(fr[i-1])))
    let pu = ph[i-1] + t*(ph[i] - ph[i-1])
    let i = n
  end
  let i = i + 1
end
let gbw_hold_mhz = fu/1e6
let pm_hold_deg = 180 + pu
echo "a0_db = $&a0_db"
echo "sign_main = $&sign_main"
echo "gbw_hold_mhz = $&gbw_hold_mhz"
echo "pm_hold_deg = $&pm_hold_deg"
* auxiliary gain, hold load
alter vam ac = 0
alter vaa ac = 1
ac dec 40 10 2e9
let ga = v(op) - v(on)
let a0_aux_db = 20*log10(abs(ga[0]))
let sign_aux = real(ga[0])/abs(real(ga[0]))
let k_ratio = abs(ga[0])/$am0
echo "a0_aux_db = $&a0_aux_db"
echo "sign_aux = $&sign_aux"
echo "k_ratio = $&k_ratio"
* main gain, sample load (s1 high)
alter vam ac = 1
alter vaa ac = 0
alter clp 1.5p
alter cln 1.5p
alter vph dc = 1
ac dec 40 10 2e9
let g = v(op) - v(on)
let mag = abs(g)
let ph = cph(g)*180/pi
let fr = real(frequency)
let n = length(mag)
let i = 1
let fu = 0
let pu = -180
while i < n
  if (mag[i-1] >= 1) & (mag[i] < 1)
    let t = (log10(mag[i-1]))/(log10(mag[i-1]) - log10(mag[i]))
    let fu = 10^(log10(fr[i-1]) + t*(log10(fr[i]) - log10(fr[i-1])))
    let pu = ph[i-1] + t*(ph[i] - ph[i-1])
    let i = n
  end
  let i = i + 1
end
let gbw_sample_mhz = fu/1e6
let pm_sample_deg = 180 + pu
echo "gbw_sample_mhz = $&gbw_sample_mhz"
echo "pm_sample_deg = $&pm_sample_deg"
.endc
.end
