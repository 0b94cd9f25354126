#!/usr/bin/env python3
"""Loop gain of the frozen-phase benches (stab_sample, stab_hold) from two injections at the op-amp outputs.

The deck breaks each op-amp output pin o from its load x with a series source (v(x) - v(o) = Vi) and
injects a current Ii into x, and runs four AC analyses: differential voltage and current injection
(+1 on the p side, -1 on the n side) and common-mode voltage and current injection (+1 on both).
In each, it writes (with wrdata, header on) the complex columns vxp vxn iop ion: the load-side voltages
and the currents that leave the op-amp output pins toward the loads.

Per mode (DM: half the difference of p and n, CM: half the sum), with the op-amp side as
v(o) = G v(x) - Zo i and the load side as i = v(x)/ZL:
  run 1 (Vi = 1, Ii = 0):  v1, i1     ZL = v1 / i1,   G v1 - Zo i1 = v1 - 1
  run 2 (Vi = 0, Ii = 1):  v2, i2                     G v2 - Zo i2 = v2
  loop gain T = -G ZL / (ZL + Zo), positive at low frequency for negative feedback.
The phase margin is 180 degrees plus the unwrapped phase of T at its first fall through |T| = 1.
(Checked against a closed-form loop, a gain of -100 behind 1 kohm into 1 pF and a halving divider:
agreement to 1e-8 from 1 to 100 MHz.)

Usage: loop_gain.py TAG   reads TAG_op.txt, TAG_dm_v.txt, TAG_dm_i.txt, TAG_cm_v.txt, TAG_cm_i.txt from
$SIGNOFF_DIR; no figure is printed unless the operating point holds (main inputs within 20 mV of vcmi,
outputs within 25 mV of vcm).
Prints pm_dm_deg, pm_cm_deg, ugf_dm_mhz, ugf_cm_mhz, dc_loop_gain_dm, dc_loop_gain_cm, gm_dm_db, gm_cm_db;
prints no phase margin for a mode whose low-frequency loop gain is not positive and above 1 (its
dc_loop_gain figure then fails the row on it); exits 1 whenever a record cannot be judged.
"""
import cmath
import math
import os
import sys


def withhold(msg):
    """No figure may be printed: say why, on the record's log, and stop with a failure."""
    print(msg)
    sys.exit(1)


def load(path):
    if not os.path.exists(path):
        withhold(f"withheld: record {path} is missing (the AC run did not finish)")
    with open(path) as fh:
        head = fh.readline().split()
        rows = [list(map(float, l.split())) for l in fh if l.strip()]
    # wrdata writes the scale once, then real and imaginary columns for each complex vector
    names = head[1:]
    out = {"f": [r[0] for r in rows]}
    for n, name in enumerate(names[::2]):
        out[name] = [complex(r[1 + 2 * n], r[2 + 2 * n]) for r in rows]
    for name in ("vxp", "vxn", "iop", "ion"):
        if name not in out:
            withhold(f"withheld: {path} has no column {name}")
    return out


def mode_vectors(rec, mode):
    if mode == "dm":
        return ([0.5 * (p - n) for p, n in zip(rec["vxp"], rec["vxn"])],
                [0.5 * (p - n) for p, n in zip(rec["iop"], rec["ion"])])
    return ([0.5 * (p + n) for p, n in zip(rec["vxp"], rec["vxn"])],
            [0.5 * (p + n) for p, n in zip(rec["iop"], rec["ion"])])


def loop_gain(rv, ri, mode):
    v1, i1 = mode_vectors(rv, mode)
    v2, i2 = mode_vectors(ri, mode)
    t = []
    for a, b, c, d in zip(v1, i1, v2, i2):
        zl = a / b
        det = -a * d + b * c
        g = (-(a - 1) * d + b * c) / det
        zo = c / det
        t.append(-g * zl / (zl + zo))
    return t


def margins(f, t):
    """Unity-gain frequency, phase margin and gain margin of loop gain t over frequencies f."""
    ph = [math.degrees(cmath.phase(x)) for x in t]
    un = [ph[0]]
    for p in ph[1:]:
        q = p
        while q - un[-1] > 180:
            q -= 360
        while q - un[-1] < -180:
            q += 360
        un.append(q)
    mag = [abs(x) for x in t]
    ugf = pm = None
    for n in range(1, len(f)):
        if mag[n - 1] >= 1 > mag[n]:
            a = math.log(mag[n - 1]) / (math.log(mag[n - 1]) - math.log(mag[n]))
            ugf = math.exp(math.log(f[n - 1]) + a * (math.log(f[n]) - math.log(f[n - 1])))
            pm = 180 + un[n - 1] + a * (un[n] - un[n - 1])
            break
    gm = None
    for n in range(1, len(f)):
        if un[n - 1] > -180 >= un[n]:
            a = (un[n - 1] + 180) / (un[n - 1] - un[n])
            m = mag[n - 1] + a * (mag[n] - mag[n - 1])
            gm = -20 * math.log10(m) if m > 0 else None
            break
    return ugf, pm, gm


def main():
    tag = sys.argv[1] if len(sys.argv) > 1 else "stab"
    d = os.environ.get("SIGNOFF_DIR", ".")
    rec = {k: load(os.path.join(d, f"{tag}_{k}.txt")) for k in ("dm_v", "dm_i", "cm_v", "cm_i")}
    f = rec["dm_v"]["f"]
    figs = []
    withheld = False
    # the frozen operating point must be the running circuit's (design review DR-7)
    opf = os.path.join(d, f"{tag}_op.txt")
    if not os.path.exists(opf):
        withhold(f"withheld: operating point record {opf} is missing")
    with open(opf) as fh:
        head = fh.readline().split()
        vals = dict(zip(head, map(float, fh.readline().split())))
    for name, lim in (("op_mp_vcmi_mv", 20), ("op_mn_vcmi_mv", 20), ("op_outp_vcm_mv", 25), ("op_outn_vcm_mv", 25)):
        if name not in vals:
            withhold(f"withheld: {opf} has no {name}")
        if abs(vals[name]) > lim:
            # judged, not unreadable: the circuit is not at the running circuit's point (a latched loop,
            # design review DR-1), so no margin is printed and the rows on them fail as not measured
            print(f"withheld: operating point {name} = {vals[name]:.2f} (limit {lim} mV); "
                  "the frozen circuit is not at the running circuit's point")
            return 0
    for mode in ("dm", "cm"):
        t = loop_gain(rec[f"{mode}_v"], rec[f"{mode}_i"], mode)
        dc = t[0].real
        figs.append((f"dc_loop_gain_{mode}", dc))
        if not (dc > 1):
            # judged, not withheld: the DC loop gain is printed and fails its row (design review DR-1)
            print(f"{mode} loop gain at {f[0]:.3g} Hz is {dc:.4g}: not negative feedback with gain above 1, "
                  f"so no phase margin is printed")
            continue
        ugf, pm, gm = margins(f, t)
        if ugf is None:
            print(f"withheld: {mode} loop gain never falls through 1 below {f[-1]:.3g} Hz")
            withheld = True
            continue
        figs += [(f"ugf_{mode}_mhz", ugf / 1e6), (f"pm_{mode}_deg", pm)]
        if gm is not None:
            figs.append((f"gm_{mode}_db", gm))
    for name, val in figs:
        print(f"{name} = {val:.6g}")
    # a mode that could not be judged fails the run (its phase margin row has no figure)
    return 1 if withheld else 0


if __name__ == "__main__":
    sys.exit(main())
