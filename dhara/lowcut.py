import argparse
import sys

import numpy as np

from dhara import fit
from dhara.wrdata import read_columns


def read_sweep(path):
    """Frequency and |Zt| (ohm) from the ac bench's sweep of Zt in dB."""
    a = read_columns(path, fit.FitError, columns=2, min_rows=10)
    f = a[:, 0]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise fit.FitError(f"{path}: frequency is not positive and increasing")
    return f, 10 ** (a[:, 1] / 20)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Low cutoff of the transimpedance.")
    ap.add_argument("path", help="the ac bench's zt.dat")
    a = ap.parse_args(argv)
    try:
        fhp = fit.low_cutoff(*read_sweep(a.path))
    except fit.FitError as e:
        print(f"dhara.lowcut: error: {e}", file=sys.stderr)
        return 1
    print(f"fhp_khz = {fhp / 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
