import subprocess
import sys

import numpy as np
import pytest

from dhara import startup

T = np.arange(0, 3.5e-6, 1e-9)
STEP = (3.0e-6, 3.08e-6)
JUDGE = (3.10e-6, 3.14e-6)
FHP, FLOOR, COMPRESS = 600e3, 0.02, 0.9


def expected_text(step_v=0.05, floor=FLOOR, compress=COMPRESS, step=STEP, judge=JUDGE):
    return (f"step_v {step_v}\nfloor {floor}\ncompress {compress}\n"
            f"step {step[0]} {step[1]}\njudge {judge[0]} {judge[1]}\n")


def write_lowcut(path, fhp):
    """A one-pole high-pass of corner fhp on 6 kOhm, as the deck's wrdata writes it."""
    f = np.logspace(3, 8, 201)
    z = 6000 * (1j * f / fhp) / (1 + 1j * f / fhp)
    np.savetxt(path, np.column_stack([f, z.real, z.imag]))


def record(tmp_path, settle_ns, step_v=0.05, supply=0.012, fhp=FHP):
    """Nodes that relax exponentially toward their levels with the given 5 mV settling times; the
    outputs then take a photocurrent step through the offset loop's high-pass."""
    cols = []
    after = T >= STEP[1]
    ramp = np.clip((T - STEP[0]) / (STEP[1] - STEP[0]), 0, 1)
    response = np.where(after, startup.droop(np.maximum(T, STEP[1]), fhp * COMPRESS, FLOOR, STEP), ramp)
    for name, level in zip(startup.NODES, (0.6, 0.6, 0.58, 0.6, 0.8, 0.75)):
        tau = settle_ns.get(name, 100) * 1e-9 / np.log(0.5 / startup.TOL)
        v = level - 0.5 * np.exp(-T / tau)
        if name in ("outp", "outn"):
            v = v + (0.5 if name == "outp" else -0.5) * step_v * response
        cols += [T, v]
    cols += [T, np.full_like(T, supply)]
    np.savetxt(tmp_path / "startup.dat", np.column_stack(cols))
    (tmp_path / "expected.txt").write_text(expected_text())
    write_lowcut(tmp_path / "lowcut.dat", fhp)
    return tmp_path


def run(d):
    r = subprocess.run([sys.executable, "-m", "dhara.startup", str(d)], capture_output=True, text=True)
    return r, dict(line.split(" = ") for line in r.stdout.splitlines())


def test_droop_known_answer():
    """The ramp response of 1 / (1 + T) against a direct convolution with the step response."""
    tau = 1 / (2 * np.pi * FHP)
    dt = 0.05e-9
    t = np.arange(0, 1.5e-6, dt)
    ramp = (2.0e-7, 3.6e-7)
    slope = ((t >= ramp[0]) & (t < ramp[1])) / (ramp[1] - ramp[0])
    step_response = FLOOR + (1 - FLOOR) * np.exp(-t / tau)
    direct = np.convolve(slope, step_response)[:len(t)] * dt
    later = t > ramp[1] + 1e-9
    assert np.allclose(startup.droop(t[later], FHP, FLOOR, ramp), direct[later], atol=2e-3)
    # at one time constant after the ramp, with no floor
    one = startup.droop(ramp[1] + tau, FHP, 0.0, ramp)
    assert one == pytest.approx(tau / 1.6e-7 * (1 - np.exp(-1.6e-7 / tau)) * np.exp(-1), rel=1e-9)
    assert startup.droop(ramp[1] + 1e-3, FHP, 0.25, ramp) == pytest.approx(0.25)


def test_known_answer(tmp_path):
    r, out = run(record(tmp_path, {"x2p": 700}))
    assert r.returncode == 0, r.stderr
    assert float(out["startup_ns"]) == pytest.approx(700, abs=3)
    assert float(out["power_mw"]) == pytest.approx(12, rel=1e-6)
    kept = startup.droop(np.array([3.12e-6]), FHP * COMPRESS, FLOOR, STEP)[0]
    assert 0.6 < kept < 0.9
    assert float(out["step_mv"]) == pytest.approx(50 * kept, rel=0.01)
    assert float(out["step_expected_mv"]) == pytest.approx(50 * kept, rel=0.01)
    assert float(out["fhp_khz"]) == pytest.approx(600, rel=0.01)


def test_slowest_node_in_both_orders(tmp_path):
    for slow in ({"d1p": 900, "outn": 300}, {"d1p": 300, "outn": 900}):
        r, out = run(record(tmp_path, slow))
        assert float(out["startup_ns"]) == pytest.approx(900, abs=3)


def test_no_figure_when_not_settled_or_wrong_step(tmp_path):
    r, out = run(record(tmp_path, {"x2n": 2800}))
    assert r.returncode != 0 and "startup_ns" not in out
    r, out = run(record(tmp_path, {}, step_v=0.025))
    assert r.returncode != 0 and "step" in r.stderr
    r, out = run(record(tmp_path, {}, step_v=-0.05))
    assert r.returncode != 0
    # a step that drooped at a quarter of the loop's cutoff, or at twice it, is not the expected one
    for fhp in (FHP / 4, 2 * FHP):
        record(tmp_path, {}, fhp=fhp)
        write_lowcut(tmp_path / "lowcut.dat", FHP)
        r, out = run(tmp_path)
        assert r.returncode != 0 and "step" in r.stderr


def test_missing_and_garbled(tmp_path):
    r, _ = run(tmp_path)
    assert r.returncode != 0
    record(tmp_path, {})
    for text in ("zt 5\n", expected_text().replace("floor 0.02\n", ""),
                 expected_text().replace("floor 0.02", "floor x"),
                 expected_text(judge=(3.05e-6, 3.14e-6)), expected_text() + "step_v 0.05\n",
                 expected_text(floor=float("nan")), expected_text(compress=0),
                 expected_text().replace("compress 0.9\n", "")):
        (tmp_path / "expected.txt").write_text(text)
        r, _ = run(tmp_path)
        assert r.returncode != 0, text
    record(tmp_path, {})
    (tmp_path / "lowcut.dat").unlink()
    assert run(tmp_path)[0].returncode != 0
    f = np.logspace(3, 8, 201)
    np.savetxt(tmp_path / "lowcut.dat", np.column_stack([f, 6000 + 0 * f, 0 * f]))
    r, _ = run(tmp_path)
    assert r.returncode != 0 and "lowcut" in r.stderr
    record(tmp_path, {})
    with open(tmp_path / "startup.dat", "a") as f:
        f.write("1e-6 0.5 x\n")
    assert run(tmp_path)[0].returncode != 0
