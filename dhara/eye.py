import argparse
import sys
import warnings

import numpy as np

from dhara.prbs import POLYNOMIALS, SETTLE, sequence
from dhara.wrdata import read_columns


class EyeError(Exception):
    pass


def read_record(path):
    # Try numpy first because it is fast. A file that it refuses goes through the strict line
    # reader, which names the fault and its line.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            a = np.loadtxt(path, ndmin=2, comments=None)
    except (OSError, ValueError):
        a = read_columns(path, EyeError, min_rows=10)
    if len(a) < 10:
        raise EyeError(f"{path}: too few points ({len(a)})")
    if not np.all(np.isfinite(a)):
        raise EyeError(f"{path}: nan or inf in the data")
    if a.shape[1] < 2:
        raise EyeError(f"{path}: need two columns (time, value)")
    if np.any(np.diff(a[:, 0]) < 0):
        raise EyeError(f"{path}: time is not increasing")
    return a[:, 0], a[:, 1]


def latency(nbit, read, pat):
    """Latency in whole bits that aligns the bits read in slots nbit with the repeating pattern
    with the fewest errors. The first of several equal latencies is returned."""
    period = len(pat)
    score = np.bincount(nbit % period, weights=np.where(read, 1.0, -1.0), minlength=period)
    ref = np.where(pat, 1.0, -1.0)
    agree = np.fft.irfft(np.fft.rfft(score) * np.conj(np.fft.rfft(ref)), n=period)
    return int(np.argmax(np.rint(agree)))


def midline_and_phase(t, v, ui):
    """Midline, eye centre (s, within one UI) and peak-to-peak spread of the midline crossings.
    The midline lies halfway between the means of the samples above and below the record's mean."""
    avg = v.mean()
    hi, lo = v[v > avg], v[v <= avg]
    if len(hi) == 0 or len(lo) == 0:
        raise EyeError("no crossings: the record is flat")
    mid = 0.5 * (hi.mean() + lo.mean())

    # crossings, folded on the bit period
    d = v - mid
    idx = np.nonzero(np.signbit(d[:-1]) != np.signbit(d[1:]))[0]
    if len(idx) == 0:
        raise EyeError("no crossings of the midline")
    tc = t[idx] - d[idx] * (t[idx + 1] - t[idx]) / (d[idx + 1] - d[idx])

    # circular mean phase and spread
    ang = 2 * np.pi * (tc % ui) / ui
    mean_ph = (np.angle(np.mean(np.exp(1j * ang))) % (2 * np.pi)) * ui / (2 * np.pi)
    dev = (tc - mean_ph + ui / 2) % ui - ui / 2          # each crossing about the mean phase
    jitter = dev.max() - dev.min()
    centre = (mean_ph + ui / 2) % ui
    return mid, centre, jitter


def measure(t, v, rate, settle=SETTLE, pattern="prbs7"):
    """Eye figures of a record. A sample above the midline reads as 1, and the opening is the
    lowest "1" sample less the highest "0" sample, so it is negative when the eye is closed."""
    if pattern not in POLYNOMIALS:
        raise EyeError(f"unknown pattern {pattern!r}")
    ui = 1.0 / rate
    pat = np.array(sequence(pattern), dtype=bool)
    period = len(pat)
    keep = t >= settle
    t, v = t[keep], v[keep]
    if len(t) < 10 or t[-1] - t[0] < period * ui:
        label = pattern.upper().replace("PRBS", "PRBS-")
        raise EyeError(f"record after {settle*1e9:g} ns is shorter than one {label} period "
                       f"({period * ui * 1e9:g} ns)")
    mid, centre, jitter = midline_and_phase(t, v, ui)

    # sample at the eye centre
    k0 = int(np.ceil((t[0] - centre) / ui))
    k1 = int(np.floor((t[-1] - centre) / ui))
    ks = np.arange(k0, k1 + 1)
    ts = centre + ks * ui
    vs = np.interp(ts, t, v)
    nbit = np.floor(ts / ui + 1e-9).astype(int)           # absolute bit slot of each sample
    read = vs > mid

    # errors against the aligned pattern
    lat = latency(nbit, read, pat)
    exp = pat[(nbit - lat) % period]
    errors = int(np.count_nonzero(read != exp))
    if not exp.any() or exp.all():
        raise EyeError("pattern holds one level only")
    open_v = vs[exp].min() - vs[~exp].max()
    return {"open_mv": open_v * 1e3, "jitter_ps": jitter * 1e12, "bit_errors": errors,
            "latency_bits": lat, "midline_mv": mid * 1e3, "centre_ps": centre * 1e12}


def fold(t, v, rate, settle=SETTLE, pattern="prbs7"):
    """Record folded on two UI about the eye centre for plots, as phase (s), value and figures."""
    m = measure(t, v, rate, settle, pattern)
    ui = 1.0 / rate
    keep = t >= settle
    ph = (t[keep] - m["centre_ps"] * 1e-12 + ui) % (2 * ui) - ui
    return ph, v[keep], m


def main(argv=None):
    ap = argparse.ArgumentParser(description="Eye opening, jitter and bit errors of a PRBS record.")
    ap.add_argument("file")
    ap.add_argument("--rate", type=float, required=True, help="bit rate, b/s")
    ap.add_argument("--settle", type=float, default=SETTLE, help="time dropped at the start, s")
    ap.add_argument("--pattern", choices=sorted(POLYNOMIALS), default="prbs7", help="stimulus pattern")
    a = ap.parse_args(argv)
    try:
        m = measure(*read_record(a.file), a.rate, a.settle, a.pattern)
    except EyeError as e:
        print(f"dhara.eye: error: {e}", file=sys.stderr)
        return 1
    print(f"open_mv = {m['open_mv']:.4g}")
    print(f"jitter_ps = {m['jitter_ps']:.4g}")
    print(f"bit_errors = {m['bit_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
