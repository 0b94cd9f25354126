"""Short tests of benches/noise_sum.py: the noise estimate's sum on records with known answers."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import records as rc  # noqa: E402

K_B = 1.380649e-23

OP_OK = {"op_h_mp_mv": 1.0, "op_h_mn_mv": -1.0, "op_h_outp_mv": 3.0, "op_h_outn_mv": 3.0,
         "op_s_mp_mv": 0.5, "op_s_mn_mv": 0.5, "op_s_outp_mv": -2.0, "op_s_outn_mv": -2.0}
PARTS = {"hold_sar_v": 100e-6, "hold_load_v": 60e-6, "hold_out_v": 230e-6, "ph1_ax_noise_v": 100e-6,
         "f_hold": 0.8, "h_aux": 0.6, "cs_f": 2.5e-12, "ci_f": 2.0e-12}


def write(path, row):
    with open(path, "w") as fh:
        fh.write(" " + " ".join(row) + "\n " + " ".join(f"{v:.10e}" for v in row.values()) + "\n")


def run(folder, op=None, parts=None, temp="125"):
    if op is not False:
        write(os.path.join(folder, "noise_op.txt"), op or OP_OK)
    if parts is not False:
        write(os.path.join(folder, "noise_parts.txt"), parts or PARTS)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return rc.run_script(ROOT, "noise_sum.py", [], env)


def expected(parts, temp_c):
    kt = K_B * (273.15 + temp_c)
    hold = math.sqrt(parts["hold_sar_v"] ** 2 - parts["hold_load_v"] ** 2)
    cs = math.sqrt(2 * kt / (parts["f_hold"] * parts["cs_f"]))
    ph1 = parts["h_aux"] * parts["ph1_ax_noise_v"]
    return hold, cs, ph1, math.sqrt(hold ** 2 + cs ** 2 + ph1 ** 2)


def test_known_answer_at_125c(tmp_path):
    code, figs, out = run(tmp_path)
    assert code == 0, out
    hold, cs, ph1, total = expected(PARTS, 125)
    # the SAR switch's part is taken out in power: sqrt(100^2 - 60^2) = 80 uV
    assert figs["noise_hold_uv"] == pytest.approx(80.0, rel=1e-5)
    assert figs["noise_cs_uv"] == pytest.approx(cs * 1e6, rel=1e-5)
    assert figs["noise_ph1_uv"] == pytest.approx(60.0, rel=1e-5)
    assert figs["noise_uv"] == pytest.approx(total * 1e6, rel=1e-5)
    assert figs["noise_load_uv"] == pytest.approx(60.0, rel=1e-5)
    assert figs["noise_hold_at_outputs_uv"] == pytest.approx(230.0, rel=1e-5)
    # Ci's kT/C is printed as a check and not added a second time
    ci_ktc = 0.6 * math.sqrt(2 * K_B * 398.15 / 2e-12)
    assert figs["noise_ci_ktc_uv"] == pytest.approx(ci_ktc * 1e6, rel=1e-5)


def test_temperature_and_corner_capacitance_are_used(tmp_path):
    # at 27 C and a 12 % lower Cs the Cs part scales by sqrt(300.15/398.15 / 0.88)
    parts = dict(PARTS, cs_f=0.88 * 2.5e-12)
    code, figs, out = run(tmp_path, parts=parts, temp="27")
    assert code == 0, out
    _, cs, _, total = expected(parts, 27)
    assert figs["noise_cs_uv"] == pytest.approx(cs * 1e6, rel=1e-5)
    assert figs["noise_uv"] == pytest.approx(total * 1e6, rel=1e-5)


def test_feedback_factor_divides(tmp_path):
    lo = run(tmp_path, parts=dict(PARTS, f_hold=0.4))[1]["noise_cs_uv"]
    hi = run(tmp_path, parts=dict(PARTS, f_hold=0.8))[1]["noise_cs_uv"]
    assert lo / hi == pytest.approx(math.sqrt(2), rel=1e-5)


def test_load_larger_than_whole_fails(tmp_path):
    code, figs, out = run(tmp_path, parts=dict(PARTS, hold_sar_v=60e-6, hold_load_v=100e-6))
    assert code != 0 and "noise_uv" not in figs


def test_operating_point_off_fails(tmp_path):
    code, figs, out = run(tmp_path, op=dict(OP_OK, op_s_outn_mv=-30.0))
    assert code != 0 and not figs


@pytest.mark.parametrize("which", ["op", "parts"])
def test_missing_record_fails(tmp_path, which):
    code, figs, out = run(tmp_path, **{which: False})
    assert code != 0 and not figs


def test_garbled_record_fails(tmp_path):
    run(tmp_path)
    p = tmp_path / "noise_parts.txt"
    head, row = p.read_text().splitlines()[:2]
    p.write_text(head + "\n" + row.replace("e-04", "e-0x", 1) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="125")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "noise_sum.py")],
                       capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode != 0 and "noise_uv" not in r.stdout


def test_missing_column_fails(tmp_path):
    parts = dict(PARTS)
    del parts["cs_f"]
    code, figs, out = run(tmp_path, parts=parts)
    assert code != 0 and not figs


def test_unknown_temperature_fails(tmp_path):
    code, figs, out = run(tmp_path, temp=None)
    assert code != 0 and not figs
