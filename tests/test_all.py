import subprocess, sys
import numpy as np
import pytest
from dhara import noise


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
