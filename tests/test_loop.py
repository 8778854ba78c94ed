import subprocess
import sys

import numpy as np
import pytest

from dhara import loop

F = np.logspace(3, 10.5, 1501)


def write_break(stem, f, a, z_load, z_out):
    """Probe files of a loop whose forward path is -A from the loaded node, out through z_out."""
    i_v = -1 / (z_load * (1 + a) + z_out)
    v_load = i_v * z_load
    v_drive = 1 + v_load
    v_node = 1 / (1 / z_load + (1 + a) / z_out)
    i_drive = v_node * (1 + a) / z_out
    np.savetxt(f"{stem}_v.dat", np.column_stack([f, v_drive.real, v_drive.imag, f, v_load.real, v_load.imag]))
    np.savetxt(f"{stem}_i.dat", np.column_stack([f, (-i_drive).real, (-i_drive).imag]))
    return a * z_load / (z_load + z_out)


def one_pole(a0, p):
    return a0 / (1 + 1j * F / p)


def test_tian_recovers_loop_gain(tmp_path):
    s = 2j * np.pi * F
    z_load = 1 / (1 / 2e3 + s * 0.2e-12)
    exact = write_break(tmp_path / "x", F, one_pole(10, 1e8) / (1 + F * 1j / 2e9), z_load, 500.0)
    f, t = loop.loop_gain(tmp_path / "x")
    assert np.allclose(t, exact, rtol=1e-9)


def test_margin_known_answer():
    pm, fu = loop.phase_margin(F, one_pole(10, 1e8))
    assert fu == pytest.approx(1e8 * np.sqrt(99), rel=2e-3)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(99))), abs=0.1)
    pm2, _ = loop.phase_margin(F, one_pole(20, 1e8) / (1 + 1j * F / 1e9))
    pm1, _ = loop.phase_margin(F, one_pole(10, 1e8) / (1 + 1j * F / 1e9))
    assert pm1 - pm2 > 5                      # twice the gain costs margin


def test_positive_feedback_is_refused():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, -one_pole(10, 1e8))
    three_poles = one_pole(100, 1e7) / (1 + 1j * F / 1e8) ** 2
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, three_poles)


ALL = ("rf_p", "rf_n", "rgc_p", "rgc_n", "cm", "cm_both", "oc")


def run_dir(tmp_path, margins, gains=None):
    """Probe files of every break in margins (its second pole); gains may replace a break's loop."""
    s = 2j * np.pi * F
    gains = gains or {}
    exact = {}
    for stem, extra_pole in margins.items():
        t = gains.get(stem, one_pole(10, 1e8))
        exact[stem] = write_break(tmp_path / stem, F, t / (1 + 1j * F / extra_pole),
                                  1 / (1 / 5e3 + s * 0.1e-12), Z_OUT)
    r = subprocess.run([sys.executable, "-m", "dhara.loop", str(tmp_path)], capture_output=True, text=True)
    return r, dict(line.split(" = ") for line in r.stdout.splitlines()), exact


Z_OUT = 300.0
DIVIDER = 5e3 / (5e3 + Z_OUT)           # what the break's loaded side keeps of the forward gain


def test_worse_half_both_orders(tmp_path):
    poles = {"rf_p": 3e8, "rf_n": 3e9, "rgc_p": 3e9, "rgc_n": 3e8, "cm": 1e9, "cm_both": 1e9, "oc": 1e9}
    r, out, _ = run_dir(tmp_path, poles)
    assert r.returncode == 0
    assert float(out["pm_rf_deg"]) == pytest.approx(float(out["pm_rf_p_deg"]))
    assert float(out["pm_rgc_deg"]) == pytest.approx(float(out["pm_rgc_n_deg"]))
    assert float(out["pm_rf_p_deg"]) < float(out["pm_rf_n_deg"]) - 10


def test_common_mode_row_reads_its_own_break(tmp_path):
    # the judged row pm_cm_deg comes from the cm break, pm_cm_both_deg only from the both-R_f break
    for cm, both in ((3e8, 3e9), (3e9, 3e8)):
        poles = {"rf_p": 3e9, "rf_n": 3e9, "rgc_p": 3e9, "rgc_n": 3e9, "cm": cm, "cm_both": both, "oc": 3e9}
        r, out, exact = run_dir(tmp_path, poles)
        assert r.returncode == 0
        alone = loop.phase_margin(F, exact["cm"])[0]
        assert float(out["pm_cm_deg"]) == pytest.approx(alone, abs=0.5)
        assert abs(float(out["pm_cm_deg"]) - float(out["pm_cm_both_deg"])) > 10
        assert "pm_cm_p_deg" not in out and "fu_cm_mhz" in out and "fu_cm_both_mhz" in out


def test_offset_loop_known_answer(tmp_path):
    # DC gain 200 with its pole at 5 kHz, a second pole at 10 MHz: above 5 kHz |T| = 1 MHz DIVIDER / f
    # less the second pole, so f_u = 0.939 MHz and the margin 90 - atan(f_u / 10 MHz) = 84.6 deg
    slow = 200 / (1 + 1j * F / 5e3)
    poles = {k: 3e9 for k in ALL}
    poles["oc"] = 10e6
    r, out, _ = run_dir(tmp_path, poles, {"oc": slow})
    assert r.returncode == 0
    fu = 1e6 * DIVIDER
    for _ in range(5):
        fu = 1e6 * DIVIDER / np.sqrt(1 + (fu / 10e6) ** 2)
    assert float(out["fu_oc_mhz"]) * 1e6 == pytest.approx(fu, rel=0.005)
    assert float(out["pm_oc_deg"]) == pytest.approx(90 - np.degrees(np.arctan(fu / 10e6)), abs=0.3)


def test_swapped_sense_gives_no_offset_margin(tmp_path):
    # the planted fault turns the offset loop's feedback positive: no figure, and the error names it
    poles = {k: 3e9 for k in ALL}
    r, out, _ = run_dir(tmp_path, poles, {"oc": -200 / (1 + 1j * F / 5e3)})
    assert r.returncode != 0 and "oc:" in r.stderr and "pm_oc_deg" not in out


def test_missing_and_garbled(tmp_path):
    for gone in ("rgc_n", "oc"):
        (tmp_path / gone).mkdir()
        r, _, _ = run_dir(tmp_path / gone, {k: 3e9 for k in ALL if k != gone})
        assert r.returncode != 0 and gone in r.stderr
    (tmp_path / "rf_p_i.dat").write_text("1e6 0.1 x\n")
    with pytest.raises(loop.LoopError):
        loop.loop_gain(tmp_path / "rf_p")
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, one_pole(0.5, 1e8))
