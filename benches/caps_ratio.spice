caps_ratio: capacitor ratios of the MIM array (dh_caps) as drawn
* Each ratio is read from the currents into its top plates, held at AC ground by 0 V sources, with two
* bottom plates driven at once, one in phase and one in quadrature: I(top) = jw(C1 + j C2), so C1 is
* Im(I)/w and C2 is -Re(I)/w. Each capacitor thus counts all that couples its bottom net to its top net
* (MIM units and wiring). Cg/Cf sets the prediction's weight (architecture, section 1); Cs(p)/Cs(n) the
* differential gain of the flip-around hold.
.include ../cells/dh_caps.spice


Xdut cstp csbp cstn csbn xp xn cgbp cgbn cfop cfon axp axn vcmi 0 dh_caps
* top plates at AC ground near vcmi, bottom plates at mid-rail (the input and output levels)
Vcstp cstp 0 DC 0.4
Vcstn cstn 0 DC 0.4
Vxp   xp   0 DC 0.4
Vxn   xn   0 DC 0.4
Vaxp  axp  0 DC 0.4
Vaxn  axn  0 DC 0.4
* bottom plates: one pair driven at a time, one in phase and one in quadrature
Vcsbp csbp 0 DC {vdd/2} AC 0
Vcsbn csbn 0 DC {vdd/2} AC 0
Vcgbp cgbp 0 DC {vdd/2} AC 0
Vcfop cfop 0 DC {vdd/2} AC 0
Vcgbn cgbn 0 DC {vdd/2} AC 0
Vcfon cfon 0 DC {vdd/2} AC 0
Vvcmi vcmi 0 DC 0.3

.control
* top plates read by the current of their source (sign so that each C comes out positive)
alter @vcgbp[acmag] = 1
alter @vcfop[acmag] = 1
alter @vcfop[acphase] = 90
ac lin 1 1e6 1e6
let w = 2 * pi * 1e6
let cgp = imag(i(vxp)) / w
let cfp = real(-i(vxp)) / w
set cgp = "$&cgp"
set cfp = "$&cfp"
alter @vcgbp[acmag] = 0
alter @vcfop[acmag] = 0
alter @vcgbn[acmag] = 1
alter @vcfon[acmag] = 1
alter @vcfon[acphase] = 90
ac lin 1 1e6 1e6
let w = 2 * pi * 1e6
let cgn = imag(i(vxn)) / w
let cfn = real(-i(vxn)) / w
set cgn = "$&cgn"
set cfn = "$&cfn"
alter @vcgbn[acmag] = 0
alter @vcfon[acmag] = 0
alter @vcsbp[acmag] = 1
alter @vcsbn[acmag] = 1
alter @vcsbn[acphase] = 90
ac lin 1 1e6 1e6
let w = 2 * pi * 1e6
let csp = imag(i(vcstp)) / w
let csn = real(-i(vcstn)) / w
let cgp = $cgp
let cfp = $cfp
let cgn = $cgn
let cfn = $cfn
let cgcf_p = 100 * (cgp / cfp - 1)
let cgcf_n = 100 * (cgn / cfn - 1)
let cspn = 100 * (csp / csn - 1)
let worst = abs(cgcf_p)
if abs(cgcf_n) > worst
  let worst = abs(cgcf_n)
end
let cs_p_pf = csp * 1e12
let cg_p_pf = cgp * 1e12
let cf_p_pf = cfp * 1e12
echo "cs_p_pf = $&cs_p_pf"
echo "cg_p_pf = $&cg_p_pf"
echo "cf_p_pf = $&cf_p_pf"
echo "cgcf_p_err_pct = $&cgcf_p"
echo "cgcf_n_err_pct = $&cgcf_n"
echo "cs_pn_err_pct = $&cspn"
echo "cgcf_err_pct = $&worst"
.endc
.end
