import subprocess
import sys
import time

import numpy as np
import pytest

from dhara import eye, prbs

RATE = 1e9
UI = 1 / RATE
STOP15 = prbs.prbs15_stop(RATE)


def synth(pattern="prbs7", hi=0.2, lo=-0.1, lat=3, n=3, step=5e-12, t0=0.0, t_end=None,
          rise_shift=0.0, odd_shift=0.0):
    """Record of the pattern delayed by lat bits, with edges from 0.1 to 0.3 UI, so the midline
    crossings fall at 0.2 UI. Rising edges come later by rise_shift, and every edge in an odd slot
    later by odd_shift. Time runs from t0 in steps of step."""
    pat = np.array(prbs.sequence(pattern), dtype=bool)
    period = len(pat)
    if t_end is None:
        t_end = 30e-9 + (n * period - lat) * UI
    t = np.arange(t0, t_end, step)
    slot = np.floor(t / UI).astype(int)
    k = slot - lat
    ph = t / UI - slot
    cur = pat[k % period]
    prev = pat[(k - 1) % period]
    start = 0.1 + np.where(cur & ~prev, rise_shift / UI, 0.0) + np.where(slot % 2, odd_shift / UI, 0.0)
    w = np.clip((ph - start) / 0.2, 0, 1)
    lv = lambda b: np.where(b, hi, lo)
    return t, lv(prev) + (lv(cur) - lv(prev)) * w


def nudge(t, v, pattern, lat, bit, delta, after):
    """v with delta added over the first whole bit slot after t = after that holds `bit` with the
    same bit on both sides, so no crossing moves."""
    pat = np.array(prbs.sequence(pattern), dtype=bool)
    bit_at = lambda k: pat[(k - lat) % len(pat)]
    k = int(after / UI)
    while not bit_at(k - 1) == bit_at(k) == bit_at(k + 1) == bit:
        k += 1
    slot = np.floor(t / UI).astype(int)
    v = v.copy()
    v[slot == k] += delta
    return v


# PRBS-7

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
    m0 = eye.measure(t, v, RATE)
    c = m0["centre_ps"] * 1e-12
    ts = [30e-9 + c + j * UI for j in range(1, 200)]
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
    tj = t + 20e-12 * (np.floor(t / UI).astype(int) % 2)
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


def test_latency_matches_search_over_the_period():
    pat = np.array(prbs.prbs7(), dtype=bool)
    rng = np.random.default_rng(7)
    nbit = np.arange(30, 30 + 400)
    for flips in (0, 20, 200):
        read = pat[(nbit - 11) % 127].copy()
        read[rng.choice(len(read), flips, replace=False)] ^= True
        errors = [np.count_nonzero(read != pat[(nbit - lat) % 127]) for lat in range(127)]
        assert eye.latency(nbit, read, pat) == int(np.argmin(errors))


# PRBS-15

def synth15(step=20e-12, **kw):
    # Put the time steps half a step off the bit grid. No sample then lands on an edge's midpoint,
    # where a run of samples equal to the record's mean would bias the midline by a millivolt.
    return synth("prbs15", step=step, t0=step / 2, t_end=STOP15, **kw)


def test_prbs15_known_levels_latency_and_edge():
    lat = 12345
    t, v = synth15(lat=lat, odd_shift=40e-12)
    v = nudge(t, v, "prbs15", lat, True, -0.04, 31e-6)
    v = nudge(t, v, "prbs15", lat, False, 0.03, 20e-6)
    m = eye.measure(t, v, RATE, pattern="prbs15")
    assert m["open_mv"] == pytest.approx(230, abs=0.5)
    assert m["jitter_ps"] == pytest.approx(40, abs=0.5)
    assert m["centre_ps"] == pytest.approx(720, abs=1)
    assert m["latency_bits"] == lat and m["bit_errors"] == 0


def test_prbs15_early_rising_edge():
    # Rising edges alone early by 50 ps widen every "1". That raises the midline by 0.9 mV and
    # narrows the spread of crossings by 1.2 ps, which the tolerance allows.
    t, v = synth15(lat=5, rise_shift=-50e-12)
    m = eye.measure(t, v, RATE, pattern="prbs15")
    assert m["open_mv"] == pytest.approx(300, abs=0.5)
    assert m["jitter_ps"] == pytest.approx(50, abs=2)
    assert m["centre_ps"] == pytest.approx(675, abs=1)


def test_prbs15_inverted():
    t, v = synth15(lat=77)
    m = eye.measure(t, -v, RATE, pattern="prbs15")
    assert m["bit_errors"] > 0.45 * prbs.PERIOD15 and m["open_mv"] < -250


def test_prbs15_short_record_fails():
    t, v = synth("prbs15", lat=0, step=20e-12, t_end=30e-9 + (prbs.PERIOD15 - 2) * UI)
    with pytest.raises(eye.EyeError, match="PRBS-15 period"):
        eye.measure(t, v, RATE, pattern="prbs15")
    with pytest.raises(eye.EyeError, match="unknown pattern"):
        eye.measure(t, v, RATE, pattern="prbs9")


def test_prbs15_command_and_file_faults(tmp_path):
    t, v = synth15(step=50e-12, lat=2, odd_shift=50e-12)
    good = tmp_path / "eye.dat"
    np.savetxt(good, np.column_stack([t, v]), fmt=" %.10e %.10e")
    cmd = [sys.executable, "-m", "dhara.eye", "--rate", "1e9", "--pattern", "prbs15"]
    r = subprocess.run(cmd + [str(good)], capture_output=True, text=True)
    assert r.returncode == 0
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert sorted(figures) == ["bit_errors", "jitter_ps", "open_mv"]
    assert float(figures["open_mv"]) == pytest.approx(300, abs=0.5)
    assert float(figures["jitter_ps"]) == pytest.approx(50, abs=0.5)
    assert figures["bit_errors"] == "0"

    lines = good.read_text().splitlines(keepends=True)
    faults = [(" 1.2e-05 0.1x\n", ":300001: garbled line"), (" 1.2e-05\n", ":300001: 1 columns"),
              (" 1.2e-05 nan\n", "nan or inf")]
    bad = tmp_path / "bad.dat"
    for line, message in faults:
        bad.write_text("".join(lines[:300000] + [line] + lines[300001:]))
        r = subprocess.run(cmd + [str(bad)], capture_output=True, text=True)
        assert r.returncode == 1 and r.stdout == "" and message in r.stderr

    r = subprocess.run(cmd + [str(tmp_path / "none.dat")], capture_output=True, text=True)
    assert r.returncode == 1 and "cannot read" in r.stderr
