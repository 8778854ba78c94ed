import argparse
import pathlib
import sys

import numpy as np

from dhara import fit
from dhara.wrdata import read_columns

NODES = ("d1p", "d1n", "x2p", "x2n", "outp", "outn")
TOL = 5e-3                  # V
DRIFT = 1e-3                # V, across the settled window
WINDOW = (2.5e-6, 2.95e-6)  # settled, before the step

# Lines of the deck's expected.txt and their counts of numbers
#   step_v    DC step of outp - outn from 12 to 21.5 uA with the offset loop held (V)
#   floor     share of step_v that the closed loop keeps at DC
#   compress  chain gain at the "1" level over that at 12 uA, which scales the loop's cutoff
#   step      start and end of the photocurrent ramp (s)
#   judge     window in which the step is judged (s)
EXPECTED = {"step_v": 1, "floor": 1, "compress": 1, "step": 2, "judge": 2}


class StartupError(Exception):
    pass


def read_record(path, end):
    a = read_columns(path, StartupError, columns=2 * (len(NODES) + 1), min_rows=100)
    t = a[:, 0]
    if np.any(np.diff(t) < 0):
        raise StartupError(f"{path}: time is not increasing")
    if t[-1] < end:
        raise StartupError(f"{path}: the record ends at {t[-1] * 1e9:.0f} ns, before {end * 1e9:.0f} ns")
    nodes = {name: a[:, 2 * k + 1] for k, name in enumerate(NODES)}
    return t, nodes, a[:, -1]


def read_expected(path):
    """Lines of expected.txt, a key of EXPECTED and its numbers on each, with every key once."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError:
        raise StartupError(f"{path}: missing")
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0] not in EXPECTED or words[0] in found or len(words) != 1 + EXPECTED[words[0]]:
            raise StartupError(f"{path}: unexpected line {line!r}")
        try:
            values = [float(w) for w in words[1:]]
        except ValueError:
            raise StartupError(f"{path}: garbled line {line!r}")
        if not all(np.isfinite(values)):
            raise StartupError(f"{path}: garbled line {line!r}")
        found[words[0]] = values if len(values) > 1 else values[0]
    missing = [k for k in EXPECTED if k not in found]
    if missing:
        raise StartupError(f"{path}: no {', '.join(missing)} line")
    e = found
    if not (0 <= e["floor"] < 1 and 0 < e["compress"] <= 1.5 and WINDOW[1] <= e["step"][0] < e["step"][1]
            <= e["judge"][0] < e["judge"][1]):
        raise StartupError(f"{path}: inconsistent values {e}")
    return e


def low_cutoff(path):
    """The loop's low cutoff (Hz) from the deck's sweep of the transimpedance."""
    try:
        f, (zt,) = fit.read_complex(path, 1)
        return fit.low_cutoff(f, zt)
    except fit.FitError as e:
        raise StartupError(f"{path}: {e}")


def droop(t, fhp, floor, ramp):
    """Response of 1 / (1 + T) at times t after a unit ramp from ramp[0] to ramp[1], taken as the
    loop's floor plus a first-order high-pass of corner fhp."""
    tau = 1 / (2 * np.pi * fhp)
    width = ramp[1] - ramp[0]
    high = tau / width * (1 - np.exp(-width / tau)) * np.exp(-(np.asarray(t) - ramp[1]) / tau)
    return floor + (1 - floor) * high


def window_mean(t, v, window):
    keep = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(keep) < 5:
        raise StartupError("too few points in a window")
    return float(v[keep].mean())


def measure(t, nodes, supply, expected):
    """Start-up time (counted from the supply ramp at t = 0), supply power and the size of the
    photocurrent step."""
    # Take each node's settled value as its mean over WINDOW, before the photocurrent step.
    # Start-up ends at the last time before the step that any node lies outside TOL of it.
    step_at = expected["step"][0]
    last = 0.0
    for name, v in nodes.items():
        final = window_mean(t, v, WINDOW)
        drift = abs(np.interp(WINDOW[1], t, v) - np.interp(WINDOW[0], t, v))
        if drift > DRIFT:
            raise StartupError(f"{name} still drifts by {drift * 1e3:.1f} mV across the settled window")
        before = t < step_at
        out = np.nonzero(before & (np.abs(v - final) > TOL))[0]
        if len(out):
            last = max(last, t[min(out[-1] + 1, len(t) - 1)])
    if last >= WINDOW[0]:
        raise StartupError(f"the outputs have not settled by {WINDOW[0] * 1e9:.0f} ns")

    # Expect step_v times the high-pass's response to the ramp, averaged over the judged window.
    # The cutoff is scaled by compress because the chain sits at the "1" level just after the step.
    diff = nodes["outp"] - nodes["outn"]
    judge = expected["judge"]
    step = window_mean(t, diff, judge) - window_mean(t, diff, WINDOW)
    fhp = expected["fhp_hz"] * expected["compress"]
    kept = window_mean(t, droop(t, fhp, expected["floor"], expected["step"]), judge)
    want = expected["step_v"] * kept
    if not (want > 0 and 0.9 * want <= step <= 1.1 * want):
        raise StartupError(f"the photocurrent step moved the output by {step * 1e3:.1f} mV, "
                           f"not {want * 1e3:.1f} mV")
    return {"startup_ns": last * 1e9, "power_mw": window_mean(t, supply, WINDOW) * 1e3,
            "step_mv": step * 1e3, "step_expected_mv": want * 1e3}


def main(argv=None):
    ap = argparse.ArgumentParser(description="Start-up time and supply power from the power bench.")
    ap.add_argument("dir")
    a = ap.parse_args(argv)
    d = pathlib.Path(a.dir)
    try:
        expected = read_expected(d / "expected.txt")
        expected["fhp_hz"] = low_cutoff(d / "lowcut.dat")
        t, nodes, supply = read_record(d / "startup.dat", expected["judge"][1])
        m = measure(t, nodes, supply, expected)
    except StartupError as e:
        print(f"dhara.startup: error: {e}", file=sys.stderr)
        return 1
    print(f"power_mw = {m['power_mw']:.4g}")
    print(f"startup_ns = {m['startup_ns']:.4g}")
    print(f"step_mv = {m['step_mv']:.4g}")
    print(f"step_expected_mv = {m['step_expected_mv']:.4g}")
    print(f"fhp_khz = {expected['fhp_hz'] / 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
