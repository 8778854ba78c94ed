import itertools
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from dhara import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEGREES = [("prbs7", 7, prbs.prbs7), ("prbs15", 15, prbs.prbs15)]


def runs(bits):
    """Counts of (bit, length) over one period, taken circularly."""
    start = next(i for i in range(len(bits)) if bits[i] != bits[i - 1])
    turned = bits[start:] + bits[:start]
    counts = {}
    for bit, group in itertools.groupby(turned):
        key = (bit, len(list(group)))
        counts[key] = counts.get(key, 0) + 1
    return counts


def read_pwl(path):
    """Header lines, subcircuit line and (time, current) corners of a stimulus file."""
    lines = pathlib.Path(path).read_text().splitlines()
    header = [x for x in lines if x.startswith("*")]
    subckt = next(x for x in lines if x.startswith(".subckt"))
    points = []
    for x in lines:
        if x.startswith("+ ") and x != "+ )":
            t, i = x[2:].split()
            assert t.endswith("p") and i.endswith("u")
            points.append((float(t[:-1]) * 1e-12, float(i[:-1]) * 1e-6))
    return header, subckt, np.array(points)


def check_pwl(points, pat, rate, nbits):
    """The average at t = 0, then levels, 80 ps edges centred on the bit boundaries, the bits at each
    centre, and the length."""
    ui = 1 / rate
    assert points[0, 0] == 0 and points[0, 1] == pytest.approx(prbs.average(pat), rel=1e-5)
    first = prbs.I1 if pat[0] else prbs.I0
    assert points[1, 0] == pytest.approx(80e-12, abs=0.05e-12) and points[1, 1] == pytest.approx(first)
    points = points[1:]
    t, i = points[:, 0], points[:, 1]
    assert set(np.round(i * 1e7) / 1e7) == {prbs.I0, prbs.I1}
    assert np.all(np.diff(t) >= 0)
    assert t[-1] == pytest.approx(nbits * ui, abs=0.05e-12)
    step = np.nonzero(np.diff(i))[0]
    assert len(step) > 0
    assert np.allclose(t[step + 1] - t[step], 80e-12, atol=0.11e-12)
    centre = (t[step] + t[step + 1]) / 2 / ui
    assert np.allclose(centre, np.round(centre), atol=0.1e-12 / ui)
    read = np.interp((np.arange(nbits) + 0.5) * ui, t, i) > (prbs.I0 + prbs.I1) / 2
    assert np.array_equal(read, np.resize(np.array(pat, dtype=bool), nbits))


# SEQUENCES

def test_average():
    assert prbs.average(prbs.prbs7()) == pytest.approx(2.5e-6 + 19e-6 * 64 / 127, rel=1e-12)
    assert prbs.average(prbs.prbs15()) == pytest.approx(2.5e-6 + 19e-6 * 16384 / 32767, rel=1e-12)
    assert prbs.average([1, 0, 0, 0]) == pytest.approx(prbs.I0 + (prbs.I1 - prbs.I0) / 4)
    assert prbs.average([0, 1, 1, 1]) == pytest.approx(prbs.I1 - (prbs.I1 - prbs.I0) / 4)


def test_prbs7():
    b = prbs.prbs7()
    assert len(b) == 127 and sum(b) == 64
    assert prbs.prbs7(254)[127:] == b
    s = "".join(map(str, b * 2))
    assert "0" * 8 not in s and "1" * 8 not in s


@pytest.mark.parametrize("name,degree,func", DEGREES)
def test_period_and_state_return(name, degree, func):
    period = 2 ** degree - 1
    seed = period
    states = [s for _, s in itertools.islice(prbs.lfsr(degree, degree - 1, seed), period)]
    assert states.index(seed) == period - 1
    assert len(set(states)) == period
    bits = func()
    assert len(bits) == period
    assert func(2 * period)[period:] == bits
    assert bits == prbs.sequence(name)


@pytest.mark.parametrize("name,degree,func", DEGREES)
def test_ones_zeros_and_runs(name, degree, func):
    bits = func()
    assert sum(bits) == 2 ** (degree - 1)
    assert len(bits) - sum(bits) == 2 ** (degree - 1) - 1
    want = {(bit, k): 2 ** (degree - 2 - k) for k in range(1, degree - 1) for bit in (0, 1)}
    want[(1, degree)] = 1
    want[(0, degree - 1)] = 1
    assert runs(bits) == want


def test_zero_seed_fails():
    for call in (lambda: prbs.prbs7(seed=0), lambda: prbs.prbs15(seed=0),
                 lambda: prbs.prbs15(seed=0x8000), lambda: next(prbs.lfsr(15, 14, 0))):
        with pytest.raises(ValueError):
            call()


def test_other_seed_is_a_rotation():
    bits = prbs.prbs15()
    other = prbs.prbs15(seed=0x1234)
    assert other != bits
    assert "".join(map(str, other)) in "".join(map(str, bits * 2))


# STIMULUS FILES

@pytest.mark.parametrize("name", sorted(prbs.RATES))
def test_prbs7_files_unchanged(name):
    rate = prbs.RATES[name]
    path = ROOT / "benches" / "lib" / f"{name}.sp"
    assert prbs.subckt_text(name, rate) == path.read_text()
    _, subckt, points = read_pwl(path)
    assert subckt == f".subckt {name} a b"
    check_pwl(points, prbs.prbs7(), rate, round((prbs.SETTLE + 2 * prbs.PERIOD / rate) * rate))


def test_prbs15_file(tmp_path):
    path = tmp_path / "prbs15_1g.sp"
    stop = prbs.write_prbs15(path)
    assert stop == pytest.approx(32.8e-6, abs=1e-15) and stop == prbs.prbs15_stop(1e9)
    header, subckt, points = read_pwl(path)
    assert subckt == ".subckt prbs15_1g a b"
    assert "GENERATED" in header[0] and "32800 bits" in "".join(header)
    nbits = prbs.prbs15_bits(1e9)
    assert nbits == 32800 and nbits >= 30 + prbs.PERIOD15 + 1
    check_pwl(points, prbs.prbs15(), 1e9, nbits)


def test_prbs15_command(tmp_path):
    path = tmp_path / "stim.sp"
    r = subprocess.run([sys.executable, "-m", "dhara.prbs", "--prbs15", str(path), "--rate", "1.25e9"],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0
    assert r.stdout == f"tstop = {prbs.prbs15_stop(1.25e9):.10g}\n"
    assert prbs.prbs15_bits(1.25e9) == 38 + prbs.PERIOD15 + prbs.TAIL15
    assert path.read_text() == prbs.prbs15_text(1.25e9)
    _, _, points = read_pwl(path)
    check_pwl(points, prbs.prbs15(), 1.25e9, prbs.prbs15_bits(1.25e9))
