#!/usr/bin/env python3
"""Sum of the noise bench's parts (architecture, section 4 note): an estimate, labelled so.

Reads noise_op.txt and noise_parts.txt from $SIGNOFF_DIR (written by benches/noise.spice) and the bench's
temperature from SIGNOFF_TEMP. Input-referred differential rms noise of the sample the SAR takes:
  hold   .noise of the hold configuration at the SAR array's top plates, 10 kHz to 10 GHz, without the
         SAR switch's own devices (printed apart as noise_load_uv; gain to the input: 1)
  cs     sqrt(2 kT / (f Cs))             charge frozen on the two sampling capacitors
  ph1    (k/f) * (.noise at ax in sample, 10 kHz to 10 GHz), frozen on Ci when Mc2 opens; it holds
         Mc2's own kT/C on Ci, (k/f) sqrt(2 kT / Ci), printed as noise_ci_ktc_uv and not added again
f, k/f, Cs and Ci are the corner's own, from the bench's AC runs. Any record it cannot judge: no figure,
the reason, and exit status 1.
"""
import math
import os
import sys

K_B = 1.380649e-23


def withhold(reason):
    print(f"withheld: {reason}")
    sys.exit(1)


def table(path):
    if not os.path.exists(path):
        withhold(f"record {path} is missing")
    with open(path) as fh:
        head = fh.readline().split()
        row = fh.readline().split()
    if not head or len(row) != len(head):
        withhold(f"{path} is incomplete")
    try:
        values = [float(v) for v in row]
    except ValueError:
        withhold(f"{path} holds a value that is not a number")
    if not all(math.isfinite(v) for v in values):
        withhold(f"{path} holds a value that is not finite")
    return dict(zip(head, values))


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        withhold("SIGNOFF_TEMP is not set: the bench's temperature is unknown")
    op = table(os.path.join(d, "noise_op.txt"))
    need_op = [f"op_{c}_{n}_mv" for c in "hs" for n in ("mp", "mn", "outp", "outn")]
    missing = [n for n in need_op if n not in op]
    if missing:
        withhold(f"noise_op.txt lacks {', '.join(missing)}")
    for name, val in op.items():
        lim = 20 if name.endswith(("mp_mv", "mn_mv")) else 25
        if abs(val) > lim:
            withhold(f"operating point {name} = {val:.2f} mV (limit {lim} mV)")
    p = table(os.path.join(d, "noise_parts.txt"))
    need = ["hold_sar_v", "hold_load_v", "hold_out_v", "ph1_ax_noise_v", "f_hold", "h_aux", "cs_f", "ci_f"]
    missing = [n for n in need if n not in p]
    if missing:
        withhold(f"noise_parts.txt lacks {', '.join(missing)}")
    f, k_over_f, cs, ci = p["f_hold"], p["h_aux"], p["cs_f"], p["ci_f"]
    if not 0.3 < f < 1:
        withhold(f"feedback factor f = {f:.4g} is not a hold configuration's")
    if not 0 < k_over_f < 2:
        withhold(f"k/f = {k_over_f:.4g} is out of range")
    if not (1e-12 < cs < 10e-12 and 1e-12 < ci < 10e-12):
        withhold(f"Cs = {cs:.4g} F, Ci = {ci:.4g} F: not the array's capacitors")
    if not 0 < p["hold_load_v"] < p["hold_sar_v"]:
        withhold("the SAR switch's part is not between 0 and the whole noise at the array")
    kt = K_B * (273.15 + float(temp))
    parts = {
        "noise_hold_uv": math.sqrt(p["hold_sar_v"] ** 2 - p["hold_load_v"] ** 2),
        "noise_cs_uv": math.sqrt(2 * kt / (f * cs)),
        "noise_ph1_uv": k_over_f * p["ph1_ax_noise_v"],
    }
    ci_ktc = k_over_f * math.sqrt(2 * kt / ci)
    total = math.sqrt(sum(v * v for v in parts.values()))
    for name, val in parts.items():
        print(f"{name} = {val * 1e6:.6g}")
    print(f"noise_load_uv = {p['hold_load_v'] * 1e6:.6g}")
    print(f"noise_hold_at_outputs_uv = {p['hold_out_v'] * 1e6:.6g}")
    print(f"noise_ci_ktc_uv = {ci_ktc * 1e6:.6g}")
    print(f"noise_ph1_over_ci_ktc = {parts['noise_ph1_uv'] / ci_ktc:.4g}")
    if parts["noise_ph1_uv"] < ci_ktc:
        print("note: the ph1 part is below Ci's kT/C, which it should hold: a finding to explain")
    print(f"noise_f = {f:.6g}")
    print(f"noise_k_over_f = {k_over_f:.6g}")
    print(f"noise_cs_pf = {cs * 1e12:.6g}")
    print(f"noise_ci_pf = {ci * 1e12:.6g}")
    print(f"noise_uv = {total * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
