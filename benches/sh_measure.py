#!/usr/bin/env python3
"""Measurements of the transient benches of donner-hold (steps, gain_dc, offset, comp_gain, startup).

Each deck runs ngspice and writes its records with `wrdata` (header on, one time column) into its run
folder ($SIGNOFF_DIR, or the current folder); this script reads them and prints `name = value` figures.

Record columns (the decks name them so):
  time
  g1 g1e g1a g2 g2s   phase gates at the switches: ph1 (Mi1's NMOS gate), ph1e (Mc1), ph1a (Mc2),
                      ph2 (Mfa's NMOS gate), ph2s (the SAR switch's NMOS gate)
  vop von             the op-amp outputs, v(outp) and v(outn)
  vin                 differential input at the source, v(inp_s) - v(inn_s)
  vsarp vsarn         the SAR array's sampling nodes
  vref                the output common-mode reference, v(vcm)
  idd                 current drawn from the IP's supply VDD (A, positive into the circuit)
  vsup                the supply, v(vdd)
  vcmi                the op-amp input common mode made by dh_bias (to show its buffer settles)
  trel                (startup only) the time at which the bench's output clamp is released

Judging (architecture, section 5, and design-review findings DR-3 and DR-6):
  * the sampling instant of a cycle is the measured fall of ph1e at Mc1's gate;
  * the held value of a cycle is v(outp) - v(outn) read 2 ns before the measured fall of ph2s, the
    edge at which the SAR array captures it (ph2s falls 5 ns before ph2, so this read is stricter than
    2 ns before the fall of ph2, and it is the value the SAR takes);
  * a judged cycle is valid only if, at its read, the output common mode is within 25 mV of vcm, and at
    the gates ph1e and ph1a fall at least 1 ns before ph1, ph2 rises at least 1 ns after ph1 falls,
    the next ph1 rises at least 1 ns after ph2 falls, and ph2s falls before ph2;
  * if any judged cycle is not valid, no figure is printed, only the reason: the row then fails.

Usage: sh_measure.py MODE   MODE in steps, gain_dc, offset, comp_gain, startup, sine.
"""
import math
import os
import sys

RUNIN = 2            # run-in cycles, never judged (DR-3)
CM_WINDOW = 25e-3    # output common mode within 25 mV of vcm at each judged read
MIN_GAP = 1e-9       # non-overlap and ph1e/ph1a lead at the gates
READ_BEFORE = 2e-9   # held value read this long before the measured fall of ph2s
SETTLE_BAND = 30e-6  # hold settling band at the read (architecture, section 4: 0.4 V to 30 uV)


class Withheld(Exception):
    """A record that cannot be judged: no figure may be printed."""


def load(path):
    if not os.path.exists(path):
        raise Withheld(f"record {path} is missing (the simulation did not finish)")
    with open(path) as fh:
        head = fh.readline().split()
        cols = {name: [] for name in head}
        for n, line in enumerate(fh, 2):
            parts = line.split()
            if len(parts) != len(head):
                raise Withheld(f"{path}:{n}: {len(parts)} columns, header has {len(head)}")
            for name, val in zip(head, parts):
                cols[name].append(float(val))
    if not cols.get("time") or len(cols["time"]) < 10:
        raise Withheld(f"{path}: no time points")
    for name, vals in cols.items():
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise Withheld(f"{path}: column {name} has a non-finite value")
    return cols


def crossings(t, y, level, rising):
    """Times where y crosses level, by linear interpolation."""
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - level, y[i] - level
        if rising and a < 0 <= b or (not rising) and a > 0 >= b:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (a / (a - b)) if a != b else t[i])
    return out


def at(t, y, tq):
    """y at time tq, by linear interpolation (binary search)."""
    if tq < t[0] or tq > t[-1]:
        raise Withheld(f"read at {tq * 1e9:.3f} ns lies outside the record")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tq:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (tq - t[lo]) / (t[hi] - t[lo])


def window(t, tq0, tq1):
    """Indices of the record's own time points from tq0 to tq1."""
    return [i for i in range(len(t)) if tq0 <= t[i] <= tq1]


def last_before(times, tq):
    cand = [x for x in times if x <= tq]
    return cand[-1] if cand else None


def first_after(times, tq):
    cand = [x for x in times if x >= tq]
    return cand[0] if cand else None


def cycles(rec, runin=RUNIN, check_cm=True, comp=True):
    """The judged cycles of a record: sampling instant, read instant, input, held value, SAR capture."""
    t = rec["time"]
    half = 0.5 * rec["vsup"][-1]
    edge = {}
    for g in ("g1", "g1e", "g1a", "g2", "g2s"):
        edge[g + "_r"] = crossings(t, rec[g], half, True)
        edge[g + "_f"] = crossings(t, rec[g], half, False)
    out = []
    for k, t2f in enumerate(edge["g2_f"]):
        if k < runin:
            continue
        t2r = last_before(edge["g2_r"], t2f)
        t1f = last_before(edge["g1_f"], t2r) if t2r is not None else None
        t1ef = last_before(edge["g1e_f"], t2r) if t2r is not None else None
        t1af = last_before(edge["g1a_f"], t2r) if t2r is not None else None
        t2sf = last_before(edge["g2s_f"], t2f)
        t1r_next = first_after(edge["g1_r"], t2f)
        if None in (t2r, t1f, t1ef, t2sf) or (comp and t1af is None):
            raise Withheld(f"cycle {k}: a phase edge is missing at the switch gates")
        if t2sf < t2r:
            raise Withheld(f"cycle {k}: no ph2s pulse inside ph2")
        if t1r_next is None:
            raise Withheld(f"cycle {k}: the record ends before the next ph1 rises")
        checks = [("ph1e lead", t1f - t1ef), ("ph1-ph2 gap", t2r - t1f),
                  ("ph2-ph1 gap", t1r_next - t2f), ("ph2s lead", t2f - t2sf)]
        if comp:
            checks.append(("ph1a lead", t1f - t1af))
        for name, val in checks:
            if val < MIN_GAP:
                raise Withheld(f"cycle {k}: {name} is {val * 1e9:.3f} ns at the gates (at least 1 ns)")
        tread = t2sf - READ_BEFORE
        outp, outn = at(t, rec["vop"], tread), at(t, rec["von"], tread)
        cm = 0.5 * (outp + outn)
        vcm = at(t, rec["vref"], tread)
        if check_cm and abs(cm - vcm) > CM_WINDOW:
            raise Withheld(f"cycle {k}: output common mode {cm:.4f} V is {1e3 * (cm - vcm):.1f} mV "
                           f"from vcm at the read (limit 25 mV)")
        tcap = t2sf + 3e-9
        vd = lambda i: rec["vop"][i] - rec["von"][i]
        held = outp - outn
        # open-loop gap (design review R-6): Mc1 and Mc2 open at the ph1e fall, Mfa closes at the ph2 rise
        v0 = at(t, rec["vop"], t1ef) - at(t, rec["von"], t1ef)
        gap = [abs(vd(i) - v0) for i in window(t, t1ef, t2r)]
        # hold, from the ph2 rise to the read: the last time the output was outside the settling band
        # around the held value, and the common mode's excursion from vcm (design review R-2)
        hold = window(t, t2r, tread)
        out_band = [t[i] for i in hold if abs(vd(i) - held) > SETTLE_BAND]
        cm_exc = [abs(0.5 * (rec["vop"][i] + rec["von"][i]) - rec["vref"][i]) for i in hold]
        if not gap or not hold:
            raise Withheld(f"cycle {k}: no record points in the open-loop gap or the hold")
        out.append(dict(k=k, tsamp=t1ef, tread=tread, vin=at(t, rec["vin"], t1ef),
                        gap_exc=max(gap), cm_exc_hold=max(cm_exc),
                        settle_margin_ns=(tread - (out_band[-1] if out_band else t2r)) * 1e9,
                        hold_res=tail_residual(t, rec, tread),
                        pred_res=pred_residual(t, rec, t1ef),
                        ph2s_lead_ns=(t2f - t2sf) * 1e9,
                        vcmi_samp=at(t, rec["vcmi"], t1ef), vcmi_read=at(t, rec["vcmi"], tread),
                        held=held, cm_err=cm - vcm,
                        sar=at(t, rec["vsarp"], tcap) - at(t, rec["vsarn"], tcap),
                        lead_ns=(t1f - t1ef) * 1e9, gap_ns=min(t2r - t1f, t1r_next - t2f) * 1e9))
    if not out:
        raise Withheld("no judged cycle in the record")
    return out


def mean_power(rec, t0, t1):
    """Average supply power between t0 and t1 (trapezoid over the record's own time points)."""
    t, i, v = rec["time"], rec["idd"], rec["vsup"]
    e = 0.0
    for n in range(1, len(t)):
        a, b = max(t[n - 1], t0), min(t[n], t1)
        if b <= a:
            continue
        pa = at(t, i, a) * at(t, v, a)
        pb = at(t, i, b) * at(t, v, b)
        e += 0.5 * (pa + pb) * (b - a)
    return e / (t1 - t0)


def gain_error(cyc, per_group):
    """Gain error (%) from two groups of DC cycles; the first cycle of each group carries the step and
    is left out (no prediction step at DC)."""
    if len(cyc) < 2 * per_group:
        raise Withheld(f"{len(cyc)} judged cycles, {2 * per_group} needed")
    a = cyc[1:per_group]
    b = cyc[per_group + 1:2 * per_group]
    dout = sum(c["held"] for c in a) / len(a) - sum(c["held"] for c in b) / len(b)
    din = sum(c["vin"] for c in a) / len(a) - sum(c["vin"] for c in b) / len(b)
    if abs(din) < 0.1:
        raise Withheld(f"input step {din:.4f} V is not the bench's 1.2 V")
    return 100.0 * abs(1.0 - dout / din), dout, din


def spread(cyc, key):
    vals = [c[key] for c in cyc]
    return max(vals) - min(vals)


def tail_residual(t, rec, tq):
    """Unsettled part of the differential output at tq, from reads 15, 10 and 5 ns before it (as
    pred_residual below, which reads before the sampling instant)."""
    return pred_residual(t, rec, tq)


def pred_residual(t, rec, tsamp):
    """Estimated unsettled part of the prediction (differential output in ph1) at the sampling instant.
    Read at 15, 10 and 5 ns before the measured fall of ph1e (clear of that edge's own charge), the
    last two 5 ns changes give the tail's ratio r; a single-pole tail then has residual
    d2 r / (1 - r) left at 5 ns before the edge, and less at the edge. A tail that does not decay
    (ringing, or changes at the simulator's floor) is bounded by the sum of the two changes' sizes."""
    p = [at(t, rec["vop"], tsamp - x) - at(t, rec["von"], tsamp - x) for x in (15e-9, 10e-9, 5e-9)]
    d1, d2 = p[1] - p[0], p[2] - p[1]
    if d1 != 0 and d2 / d1 > 0 and abs(d2) < abs(d1):
        r = d2 / d1
        return abs(d2) * r / (1 - r)
    return abs(d1) + abs(d2)


def fmt(x):
    return f"{x:.6g}"


def main():
    if len(sys.argv) < 2:
        print("usage: sh_measure.py MODE", file=sys.stderr)
        return 2
    mode = sys.argv[1]
    d = os.environ.get("SIGNOFF_DIR", ".")
    rec = lambda name: load(os.path.join(d, name))
    figs = []
    try:
        if mode == "steps":
            worst, worst_sar, min_lead, worst_pred = 0.0, 0.0, float("inf"), 0.0
            gap_exc, cm_exc, settle = 0.0, 0.0, float("inf")
            for tag in ("mid", "low", "high"):
                r = rec(f"steps_{tag}.txt")
                cyc = cycles(r)
                e = max(abs(c["held"] - c["vin"]) for c in cyc)
                s = max(abs(c["sar"] - c["vin"]) for c in cyc)
                figs += [(f"sample_error_{tag}_mv", e * 1e3), (f"sar_capture_error_{tag}_mv", s * 1e3),
                         (f"min_gate_gap_{tag}_ns", min(c["gap_ns"] for c in cyc)),
                         (f"min_ph1e_lead_{tag}_ns", min(c["lead_ns"] for c in cyc)),
                         (f"worst_cm_error_{tag}_mv", max(abs(c["cm_err"]) for c in cyc) * 1e3),
                         # vcmi at the sampling instants and at the reads, spread over the judged cycles:
                         # a ringing or unsettled vcmi buffer shows here (second review, case 3)
                         (f"vcmi_spread_samp_{tag}_mv", spread(cyc, "vcmi_samp") * 1e3),
                         (f"vcmi_spread_read_{tag}_mv", spread(cyc, "vcmi_read") * 1e3),
                         (f"gap_excursion_{tag}_mv", max(c["gap_exc"] for c in cyc) * 1e3),
                         (f"cm_excursion_hold_{tag}_mv", max(c["cm_exc_hold"] for c in cyc) * 1e3),
                         (f"hold_settle_margin_{tag}_ns", min(c["settle_margin_ns"] for c in cyc)),
                         (f"hold_residual_{tag}_mv", max(c["hold_res"] for c in cyc) * 1e3)]
                gap_exc = max(gap_exc, max(c["gap_exc"] for c in cyc))
                cm_exc = max(cm_exc, max(c["cm_exc_hold"] for c in cyc))
                settle = min(settle, min(c["settle_margin_ns"] for c in cyc))
                worst, worst_sar = max(worst, e), max(worst_sar, s)
                min_lead = min(min_lead, min(c["ph2s_lead_ns"] for c in cyc))
                worst_pred = max(worst_pred, max(c["pred_res"] for c in cyc))
                if tag == "mid":
                    # whole judged cycles: from the ph2 fall before the first judged cycle's
                    # sampling to the last judged ph2 fall
                    t0 = cyc[0]["tread"] - 200e-9
                    t1 = cyc[-1]["tread"]
                    figs.append(("power_mw", mean_power(r, t0, t1) * 1e3))
            figs.append(("sample_error_mv", worst * 1e3))
            figs.append(("sar_capture_error_mv", worst_sar * 1e3))
            # second review of the plan, case 2: the SAR switch opens before the flip-around switch
            figs.append(("min_ph2s_lead_ns", min_lead))
            # second review of the plan, case 1: the prediction's unsettled part is frozen on Ci
            figs.append(("pred_residual_mv", worst_pred * 1e3))
            # design review R-6 and R-2 (figures, no rows): the outputs' drift while the loop is open
            # (130 to 140 ns), the hold's settling margin to the read within 30 uV, and the output
            # common mode's worst excursion from vcm in hold
            figs += [("gap_excursion_mv", gap_exc * 1e3), ("hold_settle_margin_ns", settle),
                     ("cm_excursion_hold_mv", cm_exc * 1e3)]
        elif mode == "gain_dc":
            worst = 0.0
            for tag in ("mid", "low", "high"):
                cyc = cycles(rec(f"gain_{tag}.txt"))
                g, dout, din = gain_error(cyc, 4)
                figs += [(f"gain_error_{tag}_pct", g), (f"dvout_{tag}_v", dout)]
                worst = max(worst, g)
            figs.append(("gain_error_pct", worst))
        elif mode == "comp_gain":
            g_on, _, _ = gain_error(cycles(rec("comp_on.txt")), 4)
            g_off, _, _ = gain_error(cycles(rec("comp_off.txt"), comp=False), 4)
            figs += [("gain_error_on_pct", g_on), ("gain_error_off_pct", g_off)]
            if g_on <= 0:
                raise Withheld("compensated gain error reads exactly zero")
            figs.append(("improvement", g_off / g_on))
        elif mode == "offset":
            cyc = cycles(rec("offset.txt"))
            figs.append(("offset_mv", 1e3 * sum(c["held"] for c in cyc) / len(cyc)))
            figs.append(("offset_spread_mv", 1e3 * (max(c["held"] for c in cyc) - min(c["held"] for c in cyc))))
        elif mode == "sine":
            cyc = cycles(rec("sine.txt"))
            figs.append(("sample_error_mv", 1e3 * max(abs(c["held"] - c["vin"]) for c in cyc)))
        elif mode == "startup":
            worst = 0.0
            for tag in ("ph1", "ph2"):
                r = rec(f"startup_{tag}.txt")
                trel = r["trel"][-1]
                tq = trel + 2e-6
                cm = 0.5 * (at(r["time"], r["vop"], tq) + at(r["time"], r["von"], tq))
                err = abs(cm - at(r["time"], r["vref"], tq))
                # the phases must still run in order after the release (no CM gate here: the
                # outputs start at the rail on purpose)
                cyc = [c for c in cycles(r, runin=0, check_cm=False) if c["tsamp"] > trel]
                if not cyc:
                    raise Withheld(f"startup_{tag}: no whole cycle after the release")
                figs.append((f"cm_error_{tag}_mv", err * 1e3))
                worst = max(worst, err)
            figs.append(("cm_error_mv", worst * 1e3))
        else:
            print(f"sh_measure: unknown mode {mode}", file=sys.stderr)
            return 2
    except Withheld as why:
        print(f"withheld: {why}; no figure of {mode} is printed")
        return 1
    for name, val in figs:
        print(f"{name} = {fmt(val)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
