"""Short tests of the benches' measurement code against records with known answers (tests/cases/)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import records as rc  # noqa: E402


def run(script, args, folder, env_extra=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.update(env_extra or {})
    return rc.run_script(ROOT, script, args, env)


def steps_records(folder, errors, n=10, **kw):
    """The three records of steps, with held = input + errors[k] at cycle k."""
    vin = rc.alternating(n)
    for tag in ("mid", "low", "high"):
        rc.transient(os.path.join(folder, f"steps_{tag}.txt"), vin,
                     [v + e for v, e in zip(vin, errors)], **kw)


# -- sh_measure.py ----------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_sample_error_picks_the_worst_in_either_order(tmp_path, order):
    errs = [0.0, 0.0] + [0.1e-3, -0.25e-3, 0.05e-3, 0.2e-3, 0.0, 0.0, 0.0, 0.0][::order]
    steps_records(tmp_path, errs, idd=1e-3)
    code, figs, out = run("sh_measure.py", ["steps"], tmp_path)
    assert code == 0, out
    assert figs["sample_error_mv"] == pytest.approx(0.25, abs=1e-6)
    # 1 mA from 1.8 V
    assert figs["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figs["min_ph2s_lead_ns"] == pytest.approx(5.0, abs=0.01)


def test_run_in_cycles_are_not_judged(tmp_path):
    steps_records(tmp_path, [5e-3, 5e-3] + [0.0] * 8)
    code, figs, out = run("sh_measure.py", ["steps"], tmp_path)
    assert code == 0, out
    assert figs["sample_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_gap_and_hold_figures(tmp_path):
    # the output sits at 0 V in ph1 and jumps to the held value at the ph2 rise: the gap (ph1e fall to
    # ph2 rise) sees no change, the hold is settled from its first point
    steps_records(tmp_path, [0.0] * 10)
    code, figs, out = run("sh_measure.py", ["steps"], tmp_path)
    assert code == 0, out
    assert figs["gap_excursion_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figs["cm_excursion_hold_mv"] == pytest.approx(0.0, abs=1e-6)
    # read 2 ns before the ph2s fall at 190 ns, settled since the ph2 rise at 140 ns: 48 ns
    assert figs["hold_settle_margin_ns"] == pytest.approx(48.0, abs=0.6)


def test_cm_excursion_sign_and_size(tmp_path):
    # 10 mV below vcm: within the 25 mV gate, and printed as an excursion of 10 mV
    steps_records(tmp_path, [0.0] * 10, cm_err=-10e-3)
    code, figs, out = run("sh_measure.py", ["steps"], tmp_path)
    assert code == 0, out
    assert figs["cm_excursion_hold_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figs["worst_cm_error_mid_mv"] == pytest.approx(10.0, abs=1e-3)


def test_cm_outside_the_gate_withholds_and_fails(tmp_path):
    steps_records(tmp_path, [0.0] * 10, cm_err=30e-3)
    code, figs, out = run("sh_measure.py", ["steps"], tmp_path)
    assert code != 0 and "sample_error_mv" not in figs
    assert "common mode" in out


def test_swapped_edge_withholds_and_fails(tmp_path):
    # ph1e falling 2 ns after ph1 instead of 5 ns before it: the bottom-plate order is lost
    steps_records(tmp_path, [0.0] * 10, phases={"g1e": (5e-9, 137e-9)})
    code, figs, out = run("sh_measure.py", ["steps"], tmp_path)
    assert code != 0 and not figs
    assert "ph1e lead" in out


def test_missing_record_fails(tmp_path):
    steps_records(tmp_path, [0.0] * 10)
    os.remove(tmp_path / "steps_high.txt")
    code, figs, out = run("sh_measure.py", ["steps"], tmp_path)
    assert code != 0 and not figs


def test_garbled_record_fails(tmp_path):
    steps_records(tmp_path, [0.0] * 10)
    p = tmp_path / "steps_low.txt"
    lines = p.read_text().splitlines()
    lines[500] = lines[500][:40]
    p.write_text("\n".join(lines) + "\n")
    code, figs, out = run("sh_measure.py", ["steps"], tmp_path)
    assert code != 0 and not figs


def gain_records(folder, name, gain, n_per=4, runin=2, offset=0.0):
    vin = [0.6] * runin + [0.6] * n_per + [-0.6] * n_per
    rc.transient(os.path.join(folder, name), vin, [gain * v + offset for v in vin])


def test_gain_error_known_answer(tmp_path):
    for tag in ("mid", "low", "high"):
        gain_records(tmp_path, f"gain_{tag}.txt", 1 - 1e-4, offset=0.3e-3)
    code, figs, out = run("sh_measure.py", ["gain_dc"], tmp_path)
    assert code == 0, out
    # 0.01 %, whatever the offset (a factor of 2 or a lost sign would show)
    assert figs["gain_error_pct"] == pytest.approx(0.01, rel=1e-3)
    assert figs["dvout_mid_v"] == pytest.approx(1.2 * (1 - 1e-4), rel=1e-7)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_error_worst_of_three_in_either_order(tmp_path, order):
    gains = [1 - 1e-4, 1 + 3e-4, 1 - 2e-4][::order]
    for tag, g in zip(("mid", "low", "high"), gains):
        gain_records(tmp_path, f"gain_{tag}.txt", g)
    code, figs, out = run("sh_measure.py", ["gain_dc"], tmp_path)
    assert code == 0, out
    assert figs["gain_error_pct"] == pytest.approx(0.03, rel=1e-3)


def test_comp_gain_ratio_not_inverted(tmp_path):
    gain_records(tmp_path, "comp_on.txt", 1 - 1e-4)
    gain_records(tmp_path, "comp_off.txt", 1 - 1e-3)
    code, figs, out = run("sh_measure.py", ["comp_gain"], tmp_path)
    assert code == 0, out
    assert figs["improvement"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("off", [0.5e-3, -0.7e-3])
def test_offset_keeps_its_sign(tmp_path, off):
    rc.transient(str(tmp_path / "offset.txt"), [0.0] * 6, [off] * 6)
    code, figs, out = run("sh_measure.py", ["offset"], tmp_path)
    assert code == 0, out
    assert figs["offset_mv"] == pytest.approx(off * 1e3, abs=1e-6)


def test_startup_reads_2us_after_release(tmp_path):
    trel = 300e-9
    # the common mode is 40 mV high until 2 us after the release, then 3 mV (ph1 run) or 7 mV (ph2 run)
    for tag, late in (("ph1", 3e-3), ("ph2", 7e-3)):
        rc.transient(str(tmp_path / f"startup_{tag}.txt"), [0.0] * 14, [0.0] * 14, trel=trel,
                     cm_at=lambda t, late=late: 40e-3 if t < trel + 1.9e-6 else late)
    code, figs, out = run("sh_measure.py", ["startup"], tmp_path)
    assert code == 0, out
    assert figs["cm_error_ph1_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figs["cm_error_mv"] == pytest.approx(7.0, abs=1e-6)


# -- loop_gain.py -----------------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_phase_margins_known_answer_both_modes(tmp_path, swap):
    t52 = rc.two_pole(1000, 1e5, 100e6)     # about 52 degrees
    t76 = rc.two_pole(300, 1e5, 100e6)      # about 76 degrees
    t_dm, t_cm = (t76, t52) if swap else (t52, t76)
    rc.stab(str(tmp_path), "stab", t_dm, t_cm)
    code, figs, out = run("loop_gain.py", ["stab"], tmp_path)
    assert code == 0, out
    assert figs["pm_dm_deg"] == pytest.approx(rc.pm_exact(t_dm), abs=0.2)
    assert figs["pm_cm_deg"] == pytest.approx(rc.pm_exact(t_cm), abs=0.2)
    assert figs["dc_loop_gain_dm"] == pytest.approx(t_dm(100).real, rel=1e-3)


def test_positive_feedback_prints_its_loop_gain_and_no_margin(tmp_path):
    t = rc.two_pole(1000, 1e5, 100e6)
    rc.stab(str(tmp_path), "stab", lambda f: -t(f), t)
    code, figs, out = run("loop_gain.py", ["stab"], tmp_path)
    # judged: the negative DC loop gain is the figure that fails its row; no phase margin
    assert code == 0, out
    assert "pm_dm_deg" not in figs and figs["dc_loop_gain_dm"] == pytest.approx(-1000, rel=1e-3)
    assert figs["pm_cm_deg"] == pytest.approx(rc.pm_exact(t), abs=0.2)


def test_loop_that_never_crosses_unity_fails(tmp_path):
    t = rc.two_pole(1e6, 1e9, 1e10)     # |T| > 1 up to the record's 10 GHz
    rc.stab(str(tmp_path), "stab", t, rc.two_pole(1000, 1e5, 100e6))
    code, figs, out = run("loop_gain.py", ["stab"], tmp_path)
    assert code != 0 and "pm_dm_deg" not in figs


def test_operating_point_off_prints_no_figure(tmp_path):
    # a latched loop (the frozen circuit away from the running circuit's point) is judged: no figure,
    # so every row on this bench fails as not measured
    t = rc.two_pole(1000, 1e5, 100e6)
    rc.stab(str(tmp_path), "stab", t, t, op={"op_mp_vcmi_mv": 35.0, "op_mn_vcmi_mv": 0.0,
                                            "op_outp_vcm_mv": 0.0, "op_outn_vcm_mv": 0.0})
    code, figs, out = run("loop_gain.py", ["stab"], tmp_path)
    assert not figs and "op_mp_vcmi_mv" in out


def test_missing_ac_record_fails(tmp_path):
    t = rc.two_pole(1000, 1e5, 100e6)
    rc.stab(str(tmp_path), "stab", t, t)
    os.remove(tmp_path / "stab_cm_i.txt")
    code, figs, out = run("loop_gain.py", ["stab"], tmp_path)
    assert code != 0 and not figs


def test_garbled_ac_record_fails(tmp_path):
    t = rc.two_pole(1000, 1e5, 100e6)
    rc.stab(str(tmp_path), "stab", t, t)
    p = tmp_path / "stab_dm_v.txt"
    lines = p.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    code, figs, out = run("loop_gain.py", ["stab"], tmp_path)
    assert code != 0 and not figs
