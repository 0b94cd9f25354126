cmfb_sense: balance of the CMFB's sense network (dh_cmfb) as drawn
* The sensed node cms must see the output common mode and not the differential signal. With the
* outputs driven differentially (1 V) and then in common mode (1 V), the ratio of the two responses of
* cms is the network's differential-to-common-mode conversion. Read in hold (s2: the sense caps alone)
* and in sample (s1: the refresh caps joined to them); the worse is printed. cms has no DC path in hold:
* a 1 GH inductor to vcmb gives it its operating point and nothing at 1 MHz.
.include ../cells/dh_cmfb.spice

Vdd  vdd  0 {vdd}
Vcm  vcm  0 {vdd/2}
Vcmb vcmb 0 0.44
Vop  op   0 DC {vdd/2} AC 0
Von  on   0 DC {vdd/2} AC 0
Vs1  s1   0 0
Vs1b s1b  0 {vdd}
Vs2  s2   0 {vdd}
Vs2b s2b  0 0
Xdut vdd 0 op on vcm vcmb cmc s1 s1b s2 s2b dh_cmfb
Lcms vcmb xdut.cms 1e9

.control
op
let vv = v(vdd)
set vv = "$&vv"
set worst = 0
foreach ph 2 1
  if $ph = 1
    alter vs1 dc = $vv
    alter vs1b dc = 0
    alter vs2 dc = 0
    alter vs2b dc = $vv
  end
  alter @vop[acmag] = 0.5
  alter @von[acmag] = 0.5
  alter @von[acphase] = 180
  ac lin 1 1e6 1e6
  let dm = abs(v(xdut.cms))
  set dm = "$&dm"
  alter @von[acphase] = 0
  alter @vop[acmag] = 1
  alter @von[acmag] = 1
  ac lin 1 1e6 1e6
  let cm = abs(v(xdut.cms))
  let r = 100 * $dm / cm
  echo "dm_to_cm_pct_ph$ph = $&r"
  echo "cm_gain_ph$ph = $&cm"
  if $&r > $worst
    set worst = "$&r"
  end
end
echo "dm_to_cm_pct = $worst"
.endc
.end
