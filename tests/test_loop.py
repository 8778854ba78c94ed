import subprocess
import sys

import numpy as np
import pytest

from dhara import loop

F = np.logspace(6, 10.5, 901)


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


def run_dir(tmp_path, margins):
    s = 2j * np.pi * F
    for stem, extra_pole in margins.items():
        write_break(tmp_path / stem, F, one_pole(10, 1e8) / (1 + 1j * F / extra_pole),
                    1 / (1 / 5e3 + s * 0.1e-12), 300.0)
    r = subprocess.run([sys.executable, "-m", "dhara.loop", str(tmp_path)], capture_output=True, text=True)
    return r, dict(line.split(" = ") for line in r.stdout.splitlines())


def test_worse_half_both_orders(tmp_path):
    poles = {"rf_p": 3e8, "rf_n": 3e9, "cm_both": 1e9, "rgc_p": 3e9, "rgc_n": 3e8}
    r, out = run_dir(tmp_path, poles)
    assert r.returncode == 0
    assert float(out["pm_rf_deg"]) == pytest.approx(float(out["pm_rf_p_deg"]))
    assert float(out["pm_rgc_deg"]) == pytest.approx(float(out["pm_rgc_n_deg"]))
    assert float(out["pm_rf_p_deg"]) < float(out["pm_rf_n_deg"]) - 10
    assert float(out["pm_cm_deg"]) == pytest.approx(float(out["pm_cm_both_deg"]))


def test_missing_and_garbled(tmp_path):
    r, _ = run_dir(tmp_path, {"rf_p": 3e8, "rf_n": 3e9, "cm_both": 1e9, "rgc_p": 3e9})
    assert r.returncode != 0 and "rgc_n" in r.stderr
    (tmp_path / "rf_p_i.dat").write_text("1e6 0.1 x\n")
    with pytest.raises(loop.LoopError):
        loop.loop_gain(tmp_path / "rf_p")
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, one_pole(0.5, 1e8))
