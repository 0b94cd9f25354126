"""Synthetic records with known answers for the measurement scripts' tests (tests/test_measure.py).

Each builder writes, into a folder, files in the form that the benches' `wrdata` writes (a header of
column names, then one row a time point), with phases on the 200 ns cycle of the phase table and
outputs whose held values are set by the case. Nothing here is simulated.
"""
import cmath
import math
import os
import subprocess
import sys

CYCLE = 200e-9
T0 = 50e-9                # first cycle start (as in the testbed)
VDD = 1.8
VCM = 0.9
# phase table: (rise, fall) within a cycle, in seconds
PH = {"g1": (5e-9, 135e-9), "g1e": (5e-9, 130e-9), "g1a": (5e-9, 130e-9),
      "g2": (140e-9, 195e-9), "g2s": (140e-9, 190e-9)}
STEP = 0.5e-9
EDGE = 0.1e-9


def level(t, rise, fall):
    """0..VDD with EDGE-long ramps, for a phase high from rise to fall in each cycle (low before T0,
    where the phase generator is in reset with ph1 high: not needed by the scripts)."""
    if t < T0:
        return 0.0
    x = (t - T0) % CYCLE
    if x < rise or x > fall + EDGE:
        return 0.0
    if x < rise + EDGE:
        return VDD * (x - rise) / EDGE
    if x <= fall:
        return VDD
    return VDD * (1 - (x - fall) / EDGE)


def write(path, cols):
    names = list(cols)
    n = len(cols["time"])
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{c:<17}" for c in names) + "\n")
        for i in range(n):
            fh.write(" " + " ".join(f"{cols[c][i]: .10e}" for c in names) + "\n")


def transient(path, vin, held, ncyc=None, cm_err=0.0, idd=1e-3, phases=None, trel=None, cm_at=None):
    """A transient record: vin(k) is cycle k's input (held through the cycle), held(k) the differential
    output that the hold settles to (from the ph2 rise to the end of the cycle); in ph1 the output
    sits at 0 V differential (the jump comes when the ph2 gate is fully up). The common mode is vcm + cm_err. phases overrides PH entries.
    cm_at(t), if given, sets the output common mode over time (startup)."""
    ph = dict(PH, **(phases or {}))
    ncyc = ncyc if ncyc is not None else len(vin)
    tend = T0 + ncyc * CYCLE + 20e-9
    t, cols = 0.0, {k: [] for k in ("time", "g1", "g1e", "g1a", "g2", "g2s", "vop", "von", "vin",
                                      "vsarp", "vsarn", "vref", "idd", "vsup", "vcmi")}
    if trel is not None:
        cols["trel"] = []
    while t <= tend:
        k = max(0, min(ncyc - 1, int((t - T0) // CYCLE)))
        x = (t - T0) % CYCLE if t >= T0 else 0.0
        vd = held[k] if (t >= T0 and x >= ph["g2"][0] + EDGE) else 0.0
        cm = VCM + (cm_at(t) if cm_at else cm_err)
        cols["time"].append(t)
        for g in ("g1", "g1e", "g1a", "g2", "g2s"):
            cols[g].append(level(t, *ph[g]))
        cols["vop"].append(cm + vd / 2)
        cols["von"].append(cm - vd / 2)
        # the input changes at 137.5 ns into the cycle (after the sampling instant), as in the decks
        kin = k if x < 137.5e-9 or k + 1 >= len(vin) else k + 1
        cols["vin"].append(vin[kin])
        cols["vsarp"].append(VCM + vd / 2)
        cols["vsarn"].append(VCM - vd / 2)
        cols["vref"].append(VCM)
        cols["idd"].append(idd)
        cols["vsup"].append(VDD)
        cols["vcmi"].append(0.37)
        if trel is not None:
            cols["trel"].append(trel)
        t += STEP
    write(path, cols)


def alternating(n, amp=0.6):
    return [(-amp if k % 2 == 0 else amp) for k in range(n)]


# -- AC records of the stab benches (loop_gain.py) ------------------------------------------------

def two_pole(a0, f1, f2):
    return lambda f: a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def pm_exact(tf):
    """Phase margin of loop gain tf by bisection on |T| = 1 (log frequency)."""
    lo, hi = 1.0, 1e11
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(tf(mid)) > 1:
            lo = mid
        else:
            hi = mid
    return 180 + math.degrees(cmath.phase(tf(lo)))


def stab(folder, tag, t_dm, t_cm, zo=50.0, cl=2e-12, op=None, freqs=None):
    """The five records of a stab bench for loop gains t_dm and t_cm: the op-amp side is
    v(o) = G v(x) - Zo i, the load ZL = 1/(j w cl); G is chosen so that T = -G ZL / (ZL + Zo)."""
    freqs = freqs or [10 ** (2 + n / 50) for n in range(8 * 50 + 1)]   # 100 Hz to 10 GHz
    op = op or {"op_mp_vcmi_mv": 1.0, "op_mn_vcmi_mv": -1.0, "op_outp_vcm_mv": 2.0, "op_outn_vcm_mv": 2.0}
    with open(os.path.join(folder, f"{tag}_op.txt"), "w") as fh:
        fh.write(" ".join(op) + "\n" + " ".join(f"{v:.6e}" for v in op.values()) + "\n")
    for mode, tf in (("dm", t_dm), ("cm", t_cm)):
        sign = -1 if mode == "dm" else 1
        for run in ("v", "i"):
            rows = []
            for f in freqs:
                zl = 1 / (2j * math.pi * f * cl)
                g = -tf(f) * (zl + zo) / zl
                den = 1 - g + zo / zl
                v = (1 / den) if run == "v" else (zo / den)
                i = v / zl if run == "v" else v / zl - 1
                rows.append((f, v, sign * v, i, sign * i))
            with open(os.path.join(folder, f"{tag}_{mode}_{run}.txt"), "w") as fh:
                fh.write(" frequency vxp vxp vxn vxn iop iop ion ion\n")
                for f, a, b, c, d in rows:
                    fh.write(f" {f:.10e} " + " ".join(f"{z.real:.10e} {z.imag:.10e}" for z in (a, b, c, d))
                             + "\n")


def run_script(root, script, args, env):
    """Runs benches/SCRIPT with env; returns its exit code, the figures it printed and its output."""
    p = subprocess.run([sys.executable, os.path.join(root, "benches", script), *args],
                       capture_output=True, text=True, env=env, cwd=root)
    figs = {}
    for line in p.stdout.splitlines():
        if " = " in line and not line.startswith("withheld"):
            name, val = line.split(" = ", 1)
            figs[name.strip()] = float(val)
    return p.returncode, figs, p.stdout + p.stderr
