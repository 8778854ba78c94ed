import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from dhara import fit

ROOT = pathlib.Path(__file__).resolve().parents[1]
F = np.logspace(np.log10(5e6), np.log10(4e9), 161)


def two_poles_and_zero(f, k=-2200.0, fz=3e9, fp1=600e6, fp2=2e9):
    s = 2j * np.pi * f
    return k * (1 + s / (2 * np.pi * fz)) / ((1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)))


def check(r, k=-2200.0, poles=(600e6, 2e9), zero=3e9):
    """Gain, real poles (lowest first) and zero of a fit, each within 2 %."""
    assert r.gain == pytest.approx(k, rel=0.02)
    p = r.poles_hz()
    assert np.allclose(p.imag, 0, atol=1e3)
    assert list(sorted(-p.real)) == pytest.approx(list(poles), rel=0.02)
    assert -r.zeros_hz()[0].real == pytest.approx(zero, rel=0.02)


def test_block_recovers_gain_poles_and_zero():
    r, err = fit.fit_block(F, two_poles_and_zero(F))
    assert err < 1e-3
    check(r)


def test_check_tells_pole_order_and_gain():
    """A response with pole and zero swapped, or twice the gain, fails the check above."""
    swapped, _ = fit.fit_block(F, two_poles_and_zero(F, fz=600e6, fp1=3e9))
    with pytest.raises(AssertionError):
        check(swapped)
    doubled, _ = fit.fit_block(F, two_poles_and_zero(F, k=-4400))
    with pytest.raises(AssertionError):
        check(doubled)
    check(doubled, k=-4400)


def test_block_complex_poles():
    s = 2j * np.pi * F
    w0, q = 2 * np.pi * 1.2e9, 0.75
    h = 0.95 / (1 + s / (w0 * q) + (s / w0) ** 2) / (1 + s / (2 * np.pi * 3e9))
    r, err = fit.fit_block(F, h)
    assert err < 1e-3
    p = r.poles_hz()
    pair = p[np.abs(p.imag) > 1e6]
    assert len(pair) == 2
    assert np.abs(pair[0]) == pytest.approx(1.2e9, rel=0.02)


def test_params_match_the_response():
    r, _ = fit.fit_block(F, two_poles_and_zero(F))
    p = r.params("core")
    x = 2j * np.pi * 1e9 * fit.T0
    h = p["core_k"] * (1 + p["core_b1"] * x + p["core_b2"] * x ** 2) / (
        1 + p["core_a1"] * x + p["core_a2"] * x ** 2 + p["core_a3"] * x ** 3)
    assert h == pytest.approx(two_poles_and_zero(np.array([1e9]))[0], rel=1e-3)


def test_input_impedance():
    truth = {"c_in": 0.3e-12, "r_hf": 130.0, "r_b": 110.0, "l_b": 70e-9}
    f = np.logspace(np.log10(50e6), np.log10(5e9), 101)
    p, err = fit.fit_input(f, fit.input_impedance(truth, f))
    assert err < 1e-3
    for k, v in truth.items():
        assert p[k] == pytest.approx(v, rel=0.02), k
    # r_hf and r_b swapped is another impedance, and must read back swapped
    q, _ = fit.fit_input(f, fit.input_impedance(dict(truth, r_hf=110.0, r_b=130.0), f))
    assert q["r_hf"] == pytest.approx(110, rel=0.02)


def test_noise_white_and_f2():
    f = np.logspace(6, 10, 201)
    p, err = fit.fit_noise(f, np.sqrt(1.8e-22 + 5e-40 * f ** 2))
    assert err < 1e-6
    assert p["s_white"] == pytest.approx(1.8e-22, rel=0.02)
    assert p["s_f2"] == pytest.approx(5e-40, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.fit_noise(f[f < 2e9], np.sqrt(1e-21 - 2e-40 * f[f < 2e9] ** 2))


def test_limit():
    x = np.linspace(-0.6, 0.6, 241)
    p, err = fit.fit_limit(x, 0.23 * np.tanh(0.95 * x / 0.23))
    assert err < 1e-3
    assert p["v_lim"] == pytest.approx(0.23, rel=0.02)
    assert p["slope"] == pytest.approx(0.95, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.fit_limit(x[x > 0], x[x > 0])


def test_bandwidth():
    f = np.logspace(6, 10, 401)
    one_pole = 1 / (1 + 1j * f / 700e6)
    assert fit.bandwidth(f, 5000 * one_pole) == pytest.approx(700e6, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.bandwidth(f, np.ones_like(f))


def loop_response(f, k=6000.0, t0=60.0, tz=20e-6, fp=700e6):
    """A chain of gain k and one pole, closed by a lossy integrator of gain t0 and pole 1/tz."""
    s = 2j * np.pi * f
    return k / (1 + s / (2 * np.pi * fp)) * (1 + s * tz) / (1 + t0 + s * tz)


def test_highpass_recovers_loop_gain_and_pole():
    f = np.logspace(3, 9, 301)
    p, err = fit.fit_highpass(f, loop_response(f))
    assert err < 0.01
    assert p["k"] == pytest.approx(6000, rel=0.01)
    assert p["t0"] == pytest.approx(60, rel=0.02)
    assert p["tz"] == pytest.approx(20e-6, rel=0.02)
    # a loop of twice the gain, or its pole and the closed-loop pole swapped, reads back so
    q, _ = fit.fit_highpass(f, loop_response(f, t0=120))
    assert q["t0"] == pytest.approx(120, rel=0.02)
    with pytest.raises(fit.FitError, match="no high-pass"):
        fit.fit_highpass(f, 6000 * (1 + 0.61j * f / 1e3) / (1 + 1j * f / 1e3) / (1 + 1j * f / 700e6))
    with pytest.raises(fit.FitError, match="no high-pass"):
        fit.fit_highpass(f, 6000 / (1 + 1j * f / 700e6))


def test_low_cutoff():
    f = np.logspace(3, 10, 701)
    h = loop_response(f)
    fhp = 61 / (2 * np.pi * 20e-6)            # (1 + T0) / (2 pi tz)
    assert fit.low_cutoff(f, h) == pytest.approx(fhp, rel=0.01)
    assert fit.low_cutoff(f, loop_response(f, t0=120)) == pytest.approx(121 / 61 * fhp, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.low_cutoff(f, 6000 / (1 + 1j * f / 700e6))


def test_lowcut_command(tmp_path):
    f = np.logspace(3, 10, 351)
    path = tmp_path / "zt.dat"
    np.savetxt(path, np.column_stack([f, 20 * np.log10(np.abs(loop_response(f)))]))
    r = subprocess.run([sys.executable, "-m", "dhara.lowcut", str(path)], capture_output=True, text=True)
    assert r.returncode == 0
    assert float(r.stdout.split(" = ")[1]) == pytest.approx(61 / (2 * np.pi * 20e-6) / 1e3, rel=0.01)
    flat = 20 * np.log10(np.abs(6000 / (1 + 1j * f / 700e6)))
    for text in ("", "1e3 70\n2e3 x\n", "\n".join(f"{x:g} {y:g}" for x, y in zip(f[::-1], flat))):
        path.write_text(text)
        r = subprocess.run([sys.executable, "-m", "dhara.lowcut", str(path)], capture_output=True, text=True)
        assert r.returncode != 0 and "fhp_khz" not in r.stdout
    np.savetxt(path, np.column_stack([f, flat]))
    r = subprocess.run([sys.executable, "-m", "dhara.lowcut", str(path)], capture_output=True, text=True)
    assert r.returncode != 0 and "never rises" in r.stderr


def test_bad_outputs(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_complex(tmp_path / "none.dat", 1)
    rows = "\n".join(f"{f:g} 1 0" for f in np.logspace(6, 9, 10))
    for text in (rows + "\n1e10 1 x\n", rows.replace(" 1 0", " 1"), rows + "\n1e10 nan 0\n",
                 "\n".join(reversed(rows.splitlines()))):
        p = tmp_path / "ac.dat"
        p.write_text(text)
        with pytest.raises(fit.FitError):
            fit.read_complex(p, 1)
    log = tmp_path / "core.log"
    log.write_text("vinp = 0.33\nvinn = 0.3x\n")
    with pytest.raises(fit.FitError):
        fit.read_figures(log, ["vinp", "vinn"])
    log.write_text("vinp = 0.33\n")
    with pytest.raises(fit.FitError, match="vinn"):
        fit.read_figures(log, ["vinp", "vinn"])
    with pytest.raises(fit.FitError, match="missing"):
        fit.fit_corner(tmp_path, ROOT)


@pytest.mark.parametrize("t0", [0.0, 40.0])
def test_model_reads_like_its_equations(tmp_path, t0):
    """The compiled model's AC from an ideal current into inp is the product of its blocks, closed by
    the offset loop where it has one."""
    tz = 10e-6
    params = {"v_in0": 0.3, "c_in": 0.3e-12, "r_hf": 130, "r_b": 110, "l_b": 70e-9,
              "v_lim": 0.25, "r_l": 80, "i_t": 0.01, "r_term": 100, "s_white": 1e-22, "s_f2": 0,
              "oc_tz": tz}
    blocks = {}
    for name, h in (("core", two_poles_and_zero(F)), ("ls", -3.4 / (1 + 1j * F / 2e9)),
                    ("buf", 0.95 * (1 + 1j * F / 600e6) / (1 + 1j * F / 700e6) / (1 + 1j * F / 3e9))):
        blocks[name], _ = fit.fit_block(F, h)
        params.update(blocks[name].params(name))
    params["oc_g"] = t0 / (blocks["core"].gain * blocks["ls"].gain * blocks["buf"].gain)
    (tmp_path / "model.spice").write_text(fit.model_card(params))
    r = subprocess.run(["openvaf", str(ROOT / "model/rgc_tia.va"), "-o", str(tmp_path / "m.osdi")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    (tmp_path / "t.sp").write_text(f"""* model equations
.include model.spice
Ndut inp inn outp outn iref vdd 0 rgc_fit
Iin 0 inp dc 0 ac 1
Iref vdd iref dc 50u
Rref vdd iref 1meg
Rt outp outn 100
Vdd vdd 0 1.2
.control
pre_osdi {tmp_path / 'm.osdi'}
ac dec 20 1e3 3e9
wrdata out.dat v(outp)-v(outn)
.endc
.end
""")
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:]
    f, (out,) = fit.read_complex(tmp_path / "out.dat", 1)
    expect = blocks["core"](f) * blocks["ls"](f) * blocks["buf"](f)
    expect = expect * fit.highpass({"t0": t0, "tz": tz}, f)
    assert np.max(np.abs(out / expect - 1)) < 0.005


def test_failed_simulation_stops_the_bench(tmp_path):
    root = tmp_path / "root"
    (root / "benches" / "model").mkdir(parents=True)
    (root / "benches" / "model" / "bad.sp").write_text("* bad\nR1 a 0 1k\n.control\nop\nquit 1\n.endc\n.end\n")
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.run_deck(work, root, "bad")
    r = subprocess.run([sys.executable, "-m", "dhara.model"], cwd=ROOT, capture_output=True, text=True,
                       env={**os.environ, "SIGNOFF_DIR": str(work)})
    assert r.returncode == 1 and "header.spice is missing" in r.stderr


def test_eye_deck_runs_the_whole_stimulus():
    from dhara import model, prbs
    assert model.eye_deck_stop(ROOT) == pytest.approx(prbs.prbs15_stop(model.RATE), abs=1e-12)
