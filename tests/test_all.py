import subprocess, sys
import numpy as np
import pytest
from dhara import eye, noise, prbs

RATE = 1e9


def test_prbs7():
    b = prbs.prbs7()
    assert len(b) == 127 and sum(b) == 64
    assert prbs.prbs7(254)[127:] == b
    s = "".join(map(str, b * 2))
    assert "0" * 8 not in s and "1" * 8 not in s


def synth(hi=0.2, lo=-0.1, lat=3, shift=0.0, n=3):
    pat = np.array(prbs.prbs7() * n)
    ui = 1 / RATE
    t = np.arange(0, 30e-9 + len(pat) * ui - lat * ui, 5e-12)
    k = np.floor(t / ui).astype(int) - lat
    ph = t / ui - np.floor(t / ui)
    cur = pat[k % 127]; prev = pat[(k - 1) % 127]
    lv = lambda b: np.where(b, hi, lo)
    w = np.clip((ph - 0.1) / 0.2, 0, 1)
    v = lv(prev) + (lv(cur) - lv(prev)) * w
    return t, v


def test_eye_known():
    m = eye.measure(*synth(), RATE)
    assert m["open_mv"] == pytest.approx(300, rel=0.03)
    assert m["bit_errors"] == 0 and m["jitter_ps"] < 1


def test_eye_inverted_and_latency():
    t, v = synth(lat=4)
    assert eye.measure(t, v, RATE)["bit_errors"] == 0
    assert eye.measure(t, -v, RATE)["bit_errors"] > 50


def test_eye_jitter_and_worst_both_orders():
    t, v = synth()
    for i in (np.nonzero(t > 31e-9)[0][:3], ):
        pass
    m0 = eye.measure(t, v, RATE)
    c = m0["centre_ps"] * 1e-12
    ui = 1 / RATE
    v2 = v.copy()
    ts = [30e-9 + c + j * ui for j in range(1, 200)]
    first = np.argmin(abs(t - ts[2])); last = np.argmin(abs(t - ts[-3]))
    for a, b in ((first, last), (last, first)):
        v3 = v.copy()
        if v3[a] > 0.05:
            v3[a] -= 0.05
        else:
            v3[a] += 0.05
        m = eye.measure(t, v3, RATE)
        assert m["open_mv"] == pytest.approx(250, rel=0.03)


def test_eye_jitter_shift():
    t, v = synth()
    ui = 1 / RATE
    tj = t + 20e-12 * (np.floor(t / ui).astype(int) % 2)
    m = eye.measure(np.sort(tj), v[np.argsort(tj)], RATE)
    assert m["jitter_ps"] == pytest.approx(20, abs=3)


def test_eye_failures(tmp_path):
    p = tmp_path / "e.dat"
    p.write_text("0 1\n1 x\n")
    for f in (str(p), str(tmp_path / "none.dat")):
        r = subprocess.run([sys.executable, "-m", "dhara.eye", f, "--rate", "1e9"])
        assert r.returncode != 0
    t, v = synth(n=1)
    with pytest.raises(eye.EyeError):
        eye.measure(t[t < 100e-9], v[t < 100e-9], RATE)
    with pytest.raises(eye.EyeError):
        eye.measure(t, np.zeros_like(t), RATE)


def test_noise_white_and_f2(tmp_path):
    f = np.logspace(6, 10, 401)
    assert noise.integrate(f, np.full_like(f, 1e-11), 10e6, 700e6) == pytest.approx(1e-11 * np.sqrt(690e6), rel=1e-6)
    s = 1e-12 * f / 1e8           # f shape: density^2 ~ f^2, integral a^2 (f2^3-f1^3)/3
    exact = np.sqrt(1e-24 / 1e16 * (700e6**3 - 10e6**3) / 3)
    assert noise.integrate(f, s, 10e6, 700e6) == pytest.approx(exact, rel=0.01)
    p = tmp_path / "n.dat"
    np.savetxt(p, np.column_stack([f, f, np.full_like(f, 1e-11)]))
    r = subprocess.run([sys.executable, "-m", "dhara.noise", str(p), "--f1", "10e6", "--f2", "700e6"],
                       capture_output=True, text=True)
    assert r.returncode == 0 and "in_rms_ua = 0.2627" in r.stdout


def test_noise_failures(tmp_path):
    f = np.logspace(6, 9, 10)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, f * 0 + 1e-11, 10e6, 2e9)
    for text in ("1 2\n1 x\n", "2e6 1e-11\n1e6 1e-11\n", "1e6 -1\n2e6 1\n", "1e6 nan\n2e6 1\n"):
        p = tmp_path / "n.dat"; p.write_text(text)
        with pytest.raises(noise.NoiseError):
            noise.read_spectrum(p)
