"""Datasheet plots from signoff's whole run (build/signoff/rgc_tia): small PNGs for doc/img."""
import argparse
import csv
import io
import json
import pathlib
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np
from PIL import Image

from dhara.eye import EyeError, fold, midline_and_phase, read_record
from dhara.noise import NoiseError, read_spectrum
from dhara.prbs import SETTLE
from dhara.wrdata import read_columns

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "k", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SIZE = (8, 5)                  # inches, 800 x 500 pixels at 100 dpi
PSRR_HZ = 100e6                # where the psrr bench measures its row
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class PlotError(Exception):
    pass


class Values(list):
    """Rows of values.csv, with the file's path for messages."""

    def __init__(self, rows, path):
        super().__init__(rows)
        self.path = path


# VALUES.CSV

def read_values(path):
    """signoff's spec/values.csv as a list of rows, each value a float."""
    try:
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames != VALUE_COLUMNS:
                raise PlotError(f"{path}: columns {reader.fieldnames}, expected {VALUE_COLUMNS}")
            rows = list(reader)
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e.strerror}")
    if not rows:
        raise PlotError(f"{path}: no values")
    for n, r in enumerate(rows, 2):
        try:
            r["value"] = float(r["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{n}: value {r['value']!r} is not a number")
        if not r["where"] or not r["netlist"]:
            raise PlotError(f"{path}:{n}: empty where or netlist")
    return Values(rows, path)


def netlist(values, corner):
    """The one netlist that values.csv gives for every row measured at this corner."""
    nets = {r["netlist"] for r in values if r["where"].split()[0] == corner}
    if len(nets) != 1:
        raise PlotError(f"{values.path}: no single netlist for corner {corner}: {sorted(nets)}")
    return nets.pop()


def figure(values, row, corner):
    """The row's nominal value at the corner (no mismatch sample)."""
    found = [r["value"] for r in values if r["row"] == row and r["where"] == corner]
    if len(found) != 1:
        raise PlotError(f"{values.path}: {len(found)} values of {row} at {corner}, expected 1")
    return found[0]


def worst_sample(values, row, corner, lowest=True):
    """Number and value of the row's worst mismatch sample at the corner, the lowest unless
    lowest is False."""
    found = [(int(r["where"].split()[-1]), r["value"]) for r in values
             if r["row"] == row and r["where"].startswith(f"{corner} sample ")]
    if not found:
        raise PlotError(f"{values.path}: no samples of {row} at {corner}")
    return (min if lowest else max)(found, key=lambda x: x[1])


def worst_corner(values, row, corners=CORNERS, lowest=True):
    """The corner where the row's nominal value is least (or greatest)."""
    pick = min if lowest else max
    return pick(corners, key=lambda c: figure(values, row, c))


def extracted(spec):
    """Cells that the run simulated from their extraction, read from the netlists that signoff
    wrote. values.csv calls a run "schematic" when any cell is, and the titles name these cells."""
    folder = pathlib.Path(spec).parent / "netlists"
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise PlotError(f"{folder}: no netlists")
    return [f.stem for f in files if not f.name.endswith(".schematic.spice")
            and "extracted" in f.read_text().split("\n", 1)[0]]


def _netlists(values, corners):
    words = sorted({netlist(values, c) for c in corners})
    cells = extracted(pathlib.Path(values.path).parent)
    return ", ".join(words) + "".join(f"; {cell} extracted" for cell in cells)


def _title(d, what):
    """Title with the corner and the netlist that signoff's values.csv gives for the run."""
    d = pathlib.Path(d)
    return f"{what}, corner {d.name} ({_netlists(read_values(d.parent.parent / 'values.csv'), [d.name])})"


def _corners_title(values, corners):
    return f"{', '.join(corners)} ({_netlists(values, corners)})"


def _named(path, error):
    """The error's message, led by the file's path where it does not name it."""
    text = str(error)
    return text if str(path) in text else f"{path}: {text}"


def _save(fig, out):
    """Save as a PNG of at most 256 colours, which keeps a plot of many curves under 100 kB."""
    buffer = io.BytesIO()
    fig.tight_layout()
    fig.savefig(buffer, format="png")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(out, optimize=True)


def _finish(fig, ax, out):
    ax.grid(True, which="both", lw=0.3)
    _save(fig, out)


def _curve(path, error=PlotError):
    """Frequency and the last column of a wrdata file of one real vector."""
    a = read_columns(path, error, min_rows=10)
    if a.shape[1] < 2:
        raise error(f"{path}: need frequency and value columns")
    if a[0, 0] <= 0 or np.any(np.diff(a[:, 0]) <= 0):
        raise error(f"{path}: frequency is not positive and increasing")
    return a[:, 0], a[:, -1]


# CURVES OVER THE CORNERS

def plot_zt_corners(spec, out, corners=CORNERS):
    spec = pathlib.Path(spec)
    values = read_values(spec / "values.csv")
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    for c in corners:
        f, zt = _curve(spec / "ac" / c / "zt.dat")
        label = (f"{c}: {figure(values, 'zt_10mhz', c):.1f} dBohm, "
                 f"{figure(values, 'fhp_low', c):.0f} kHz to {figure(values, 'bw_3db', c):.0f} MHz")
        ax.semilogx(f, zt, color=COLOURS[c], label=label)
    ax.set_xlabel("frequency (Hz)"); ax.set_ylabel("Zt, differential (dBohm)")
    top = ax.get_ylim()[1]
    ax.set_xlim(1e3, 5e9); ax.set_ylim(top - 35, top)
    ax.legend(loc="lower left", fontsize=9)
    ax.set_title(f"Transimpedance, ac bench\n{_corners_title(values, corners)}")
    _finish(fig, ax, out)


def plot_noise_corners(spec, out, corners=CORNERS):
    spec = pathlib.Path(spec)
    values = read_values(spec / "values.csv")
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    for c in corners:
        f, s = read_spectrum(spec / "noise" / c / "inoise.dat")
        label = f"{c}: {figure(values, 'noise_in', c):.3f} uA rms, 10 to 700 MHz"
        ax.loglog(f, s * 1e12, color=COLOURS[c], label=label)
    ax.set_xlabel("frequency (Hz)"); ax.set_ylabel("input-referred noise current (pA/rtHz)")
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    ax.legend(loc="upper left", fontsize=9)
    ax.set_title(f"Input-referred noise current, noise bench\n{_corners_title(values, corners)}")
    _finish(fig, ax, out)


def psrr_limit(limits):
    """The locked minimum of the supply-rejection row, dB."""
    try:
        with open(limits, "rb") as f:
            rows = tomllib.load(f).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise PlotError(f"cannot read {limits}: {e}")
    found = [r["min"] for r in rows if r.get("name") == "psrr_100mhz" and "min" in r]
    if len(found) != 1:
        raise PlotError(f"{limits}: no single psrr_100mhz row with a min")
    return float(found[0])


def psrr_runs(spec, corner):
    """Folder of the nominal psrr run at a corner (None when absent) and the folders of its
    mismatch samples, which signoff names CORNER and CORNER_sample_K. The nominal run exists only
    where a row without samples uses the bench."""
    bench = pathlib.Path(spec) / "psrr"
    nominal = bench / corner
    samples = sorted(bench.glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    return (nominal if nominal.is_dir() else None), samples


def plot_psrr_corners(spec, out, limits, corners=CORNERS):
    """Plot the nominal run at each corner that has one, or else the samples' median and the
    sample that values.csv names worst at 100 MHz. Returns what each corner shows, "nominal" or
    the number of samples and the worst sample's number."""
    spec = pathlib.Path(spec)
    values = read_values(spec / "values.csv")
    bar = psrr_limit(limits)
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    shown = {}
    for c in corners:
        nominal, samples = psrr_runs(spec, c)
        if nominal is not None:
            f, pr = _curve(nominal / "psrr.dat")
            ax.semilogx(f, pr, color=COLOURS[c], label=f"{c}, nominal")
            shown[c] = "nominal"
            continue
        if not samples:
            raise PlotError(f"{spec / 'psrr' / c}: no nominal run and no samples")

        # samples' median and worst
        worst = worst_sample(values, "psrr_100mhz", c)
        curves = [_curve(s / "psrr.dat") for s in samples]
        f = curves[0][0]
        if any(len(g) != len(f) or not np.allclose(g, f) for g, _ in curves):
            raise PlotError(f"{spec / 'psrr' / c}: the samples' frequencies differ")
        numbers = [int(s.name.rsplit("_", 1)[1]) for s in samples]
        if worst[0] not in numbers:
            raise PlotError(f"{spec / 'psrr' / c}_sample_{worst[0]}: missing, values.csv names it worst")

        # worst curve against values.csv
        at_bar = np.interp(np.log(PSRR_HZ), np.log(f), curves[numbers.index(worst[0])][1])
        if abs(at_bar - worst[1]) > 0.1:
            raise PlotError(f"{spec / 'psrr' / c}_sample_{worst[0]}/psrr.dat: {at_bar:.2f} dB at "
                            f"{PSRR_HZ/1e6:g} MHz, values.csv has {worst[1]:.2f}")
        ax.semilogx(f, np.median([p for _, p in curves], axis=0), color=COLOURS[c],
                    label=f"{c}, median of {len(samples)} samples")
        ax.semilogx(f, curves[numbers.index(worst[0])][1], color=COLOURS[c], ls="--", lw=0.8,
                    label=f"{c}, sample {worst[0]}: {worst[1]:.1f} dB")
        shown[c] = (len(samples), worst[0])

    # limit
    ax.plot([PSRR_HZ], [bar], "v", color="m", ms=9, label=f"limit: at least {bar:g} dB at {PSRR_HZ/1e6:g} MHz")
    ax.axvline(PSRR_HZ, color="m", lw=0.6, ls=":")
    ax.axhline(bar, color="m", lw=0.6, ls=":")
    ax.set_xlabel("frequency (Hz)"); ax.set_ylabel("vdd to outp - outn rejection (dB)")
    ax.legend(loc="lower left", fontsize=8, ncol=2)
    what = "nominal runs" if set(shown.values()) == {"nominal"} else "median and worst of the mismatch samples"
    ax.set_title(f"Supply rejection, psrr bench, {what}\n{_corners_title(values, corners)}")
    _finish(fig, ax, out)
    return shown


# EYES

def plot_eye(d, out, rate):
    path = pathlib.Path(d) / "eye.dat"
    try:
        ph, vv, m = fold(*read_record(path), rate)
    except EyeError as e:
        raise PlotError(_named(path, e))
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    ax.plot(ph * 1e12, vv * 1e3, ",", alpha=0.5)
    ax.axhline(m["midline_mv"], color="k", lw=0.5)
    ax.set_xlabel("time about eye centre (ps)"); ax.set_ylabel("outp - outn (mV)")
    ax.set_title(_title(d, f"Eye {rate/1e9:g} Gb/s PRBS-7: open {m['open_mv']:.3g} mV, "
                           f"jitter {m['jitter_ps']:.3g} ps\neye bench"))
    _save(fig, out)


def fold_any(t, v, rate, settle=SETTLE):
    """Fold a record of any pattern on two UI about its eye centre, found as in dhara.eye.
    Returns phase (s), value and figures without the opening, which the bench gives."""
    ui = 1.0 / rate
    keep = t >= settle
    t, v = t[keep], v[keep]
    if len(t) < 10 or t[-1] - t[0] < 100 * ui:
        raise PlotError(f"record after {settle*1e9:g} ns is shorter than 100 bits")
    mid, centre, jitter = midline_and_phase(t, v, ui)
    ph = (t - centre + ui) % (2 * ui) - ui
    return ph, v, {"midline_mv": mid * 1e3, "centre_ps": centre * 1e12, "jitter_ps": jitter * 1e12}


def plot_eye15(d, out, rate=1e9):
    """The model's PRBS-15 eye as folded traces, titled with signoff's figures."""
    d = pathlib.Path(d)
    values = read_values(d.parent.parent / "values.csv")
    open_mv = figure(values, "model_eye_open", d.name)
    jitter_ps = figure(values, "model_eye_jitter", d.name)
    path = d / "eye15.dat"
    try:
        ph, vv, m = fold_any(*read_record(path), rate)
    except (EyeError, PlotError) as e:
        raise PlotError(_named(path, e))
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    breaks = np.nonzero(np.diff(ph) < 0)[0] + 1
    ax.plot(np.insert(ph, breaks, np.nan) * 1e12, np.insert(vv, breaks, np.nan) * 1e3,
            lw=0.3, alpha=0.6, rasterized=True)
    ax.axhline(m["midline_mv"], color="k", lw=0.5)
    ax.set_xlabel("time about eye centre (ps)"); ax.set_ylabel("outp - outn (mV)")
    ax.set_title(f"Model eye {rate/1e9:g} Gb/s PRBS-15: open {open_mv:.3g} mV, jitter {jitter_ps:.3g} ps\n"
                 f"model bench, corner {d.name} (Verilog-A model)")
    _save(fig, out)
    return m


def plot_zt(d, out):
    f, zt = _curve(pathlib.Path(d) / "zt.dat")
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    ax.semilogx(f, zt)
    ax.set_xlabel("frequency (Hz)"); ax.set_ylabel("Zt (dBohm)"); ax.grid(True, which="both")
    ax.set_title(_title(d, "Transimpedance, ac bench"))
    _save(fig, out)


# WHOLE RUN

def whole_run(run):
    """Spec folder of a whole `signoff run`. A partial run or a sim is refused."""
    run = pathlib.Path(run)
    report = run / "report.json"
    try:
        verdict = json.loads(report.read_text()).get("verdict", "")
    except (OSError, ValueError) as e:
        raise PlotError(f"cannot read {report}: {e}")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise PlotError(f"{report}: verdict {verdict!r} is not that of a whole run")
    return run / "spec"


def datasheet(run, outdir, limits, rate=1e9):
    spec = whole_run(run)
    outdir = pathlib.Path(outdir)
    values = read_values(spec / "values.csv")

    # transistor curves and eyes
    plot_zt_corners(spec, outdir / "zt_corners.png")
    plot_noise_corners(spec, outdir / "inoise_corners.png")
    plot_psrr_corners(spec, outdir / "psrr_corners.png", limits)
    plot_eye(spec / "eye" / "tt", outdir / "eye_tt.png", rate)
    plot_eye(spec / "eye" / worst_corner(values, "eye_open"), outdir / "eye_worst.png", rate)

    # model eyes
    for c in CORNERS:
        if not (spec / "model" / c / "eye15.dat").is_file():
            raise PlotError(f"{spec / 'model' / c / 'eye15.dat'}: missing (the model bench has not run)")
    plot_eye15(spec / "model" / "tt", outdir / "eye15_tt.png", rate)
    plot_eye15(spec / "model" / worst_corner(values, "model_eye_open"), outdir / "eye15_worst.png", rate)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("kind", choices=["zt", "eye", "eye15", "datasheet"])
    ap.add_argument("dir", help="a run's folder (zt, eye, eye15), or the whole run's (datasheet)")
    ap.add_argument("-o", required=True, help="output PNG, or the folder for datasheet")
    ap.add_argument("--rate", type=float, default=1e9)
    ap.add_argument("--limits", default="signoff/rgc_tia.limits.toml")
    a = ap.parse_args(argv)
    try:
        if a.kind == "zt":
            plot_zt(a.dir, a.o)
        elif a.kind == "eye":
            plot_eye(a.dir, a.o, a.rate)
        elif a.kind == "eye15":
            plot_eye15(a.dir, a.o, a.rate)
        else:
            datasheet(a.dir, a.o, a.limits, a.rate)
    except (OSError, ValueError, EyeError, NoiseError, PlotError) as e:
        print(f"dhara.plots: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
