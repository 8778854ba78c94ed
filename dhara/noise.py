import argparse
import sys

import numpy as np

from dhara.wrdata import read_columns


class NoiseError(Exception):
    pass


def read_spectrum(path):
    # Take the density from the last column, because wrdata writes a frequency column before
    # every vector.
    a = read_columns(path, NoiseError)
    if a.shape[1] < 2:
        raise NoiseError(f"{path}: need frequency and density columns")
    f, s = a[:, 0], a[:, -1]
    if np.any(s < 0):
        raise NoiseError(f"{path}: negative noise density")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"{path}: frequency is not positive and increasing")
    return f, s


def _loglog(f, s, x):
    i = int(np.clip(np.searchsorted(f, x) - 1, 0, len(f) - 2))
    if s[i] <= 0 or s[i + 1] <= 0:
        return float(np.interp(x, f, s))
    k = np.log(s[i + 1] / s[i]) / np.log(f[i + 1] / f[i])
    return float(s[i] * (x / f[i]) ** k)


def integrate(f, s, f1, f2):
    """rms current (A) of density s (A/rtHz) from f1 to f2, by the trapezoid rule on s squared.
    The band's ends are interpolated in log-log between their neighbouring points."""
    if not f1 < f2:
        raise NoiseError(f"empty band {f1:g}..{f2:g} Hz")
    if f1 < f[0] * (1 - 1e-9) or f2 > f[-1] * (1 + 1e-9):
        raise NoiseError(f"band {f1:g}..{f2:g} Hz lies outside the data {f[0]:g}..{f[-1]:g} Hz")
    inner = (f > f1) & (f < f2)
    ff = np.concatenate(([f1], f[inner], [f2]))
    ss = np.concatenate(([_loglog(f, s, f1)], s[inner], [_loglog(f, s, f2)]))
    p = ss ** 2
    return float(np.sqrt(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(ff))))


def main(argv=None):
    ap = argparse.ArgumentParser(description="Integrated input-referred noise current.")
    ap.add_argument("file")
    ap.add_argument("--f1", type=float, required=True, help="band start, Hz")
    ap.add_argument("--f2", type=float, required=True, help="band end, Hz")
    a = ap.parse_args(argv)
    try:
        irms = integrate(*read_spectrum(a.file), a.f1, a.f2)
    except NoiseError as e:
        print(f"dhara.noise: error: {e}", file=sys.stderr)
        return 1
    print(f"in_rms_ua = {irms * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
