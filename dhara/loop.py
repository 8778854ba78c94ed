import argparse
import pathlib
import sys

import numpy as np

from dhara.wrdata import read_columns

# A loop of two halves prints each half and is judged on the worse one.
BREAKS = {"rf": ("rf_p", "rf_n"), "rgc": ("rgc_p", "rgc_n"), "cm": ("cm",), "cm_both": ("cm_both",),
          "oc": ("oc",)}


class LoopError(Exception):
    pass


def read_complex(path, count):
    """Frequency and `count` complex vectors from an ngspice wrdata file."""
    a = read_columns(path, LoopError, columns=3 * count, min_rows=10)
    f = a[:, 0]
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise LoopError(f"{path}: frequency is not positive and increasing")
    return f, [a[:, 3 * k + 1] + 1j * a[:, 3 * k + 2] for k in range(count)]


def tian(t_v, t_i):
    """Loop gain from Middlebrook's voltage and current ratios, by Tian's result."""
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def loop_gain(stem):
    # A differential break writes half the differences of its two sides, which then read like the
    # files of a single-ended break.
    f, (v_drive, v_load) = read_complex(f"{stem}_v.dat", 2)
    f_i, (i_probe,) = read_complex(f"{stem}_i.dat", 1)
    if len(f) != len(f_i) or not np.allclose(f, f_i):
        raise LoopError(f"{stem}: the two runs have different frequencies")

    # Middlebrook's two ratios
    t_v = -v_drive / v_load
    i_drive = -i_probe                 # the probe current flows from the driving side
    i_load = 1 - i_drive
    return f, tian(t_v, i_drive / i_load)


def phase_margin(f, t):
    """Phase margin (degrees) and unity-gain frequency (Hz) at the last falling 0 dB crossing of T."""
    mag = np.abs(t)
    above = mag > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise LoopError(f"no falling 0 dB crossing in the band (largest |T| {mag.max():.3g})")

    # Nyquist check
    ret = 1 + t
    turn = np.unwrap(np.angle(ret))
    if ret[0].real <= 0 or abs(turn[-1] - turn[0]) > np.pi / 2:
        raise LoopError("1 + T encircles the origin: the closed loop is unstable")

    # Read the margin as the angle between T and -1 at the crossing, 180 - |arg T|. The RGC loop is
    # AC-coupled and the R_f loops are nested in the common-mode loop, so a phase unwrapped from DC
    # is no reference.
    k = falls[-1]
    x = np.log(mag[k]) / (np.log(mag[k]) - np.log(mag[k + 1]))
    fu = float(np.exp(np.log(f[k]) + x * (np.log(f[k + 1]) - np.log(f[k]))))
    t_u = np.exp(np.log(t[k]) + x * (np.log(t[k + 1]) - np.log(t[k])))
    return 180.0 - abs(float(np.degrees(np.angle(t_u)))), fu


def main(argv=None):
    ap = argparse.ArgumentParser(description="Phase margins from the loop bench's probe runs.")
    ap.add_argument("dir", help="run folder with the *_v.dat and *_i.dat files")
    a = ap.parse_args(argv)
    out = []
    try:
        for loop, stems in BREAKS.items():
            margins = []
            for stem in stems:
                try:
                    pm, fu = phase_margin(*loop_gain(pathlib.Path(a.dir) / stem))
                except LoopError as e:
                    raise LoopError(f"{stem}: {e}")
                if len(stems) > 1:
                    out.append(f"pm_{stem}_deg = {pm:.4g}")
                out.append(f"fu_{stem}_mhz = {fu / 1e6:.4g}")
                margins.append(pm)
            out.append(f"pm_{loop}_deg = {min(margins):.4g}")
    except LoopError as e:
        print(f"dhara.loop: error: {e}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
