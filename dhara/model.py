import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from dhara import eye, fit, noise, prbs

RATE = 1e9


def compile_model(work, root):
    """Compile the model into the run folder, because corners that run together must not share
    one file."""
    out = pathlib.Path(work) / "rgc_tia.osdi"
    source = pathlib.Path(root) / "model" / "rgc_tia.va"
    r = subprocess.run(["openvaf", str(source), "-o", str(out)], capture_output=True, text=True)
    if r.returncode != 0 or not out.is_file():
        raise fit.FitError(f"openvaf failed on {source}: {(r.stdout + r.stderr).strip()[-300:]}")
    return out


def eye_deck_stop(root):
    """Stop time (s) of the tran line in benches/model/model_eye.sp."""
    deck = pathlib.Path(root) / "benches" / "model" / "model_eye.sp"
    m = re.search(r"^tran\s+\S+\s+([\d.]+)n\b", deck.read_text(), re.M)
    if not m:
        raise fit.FitError(f"{deck}: no tran line with a stop time in ns")
    return float(m.group(1)) * 1e-9


def run(work, root):
    work = pathlib.Path(work)

    # FIT AT THE CORNER
    params, report = fit.fit_corner(work, root)
    fit.write_model(work, params, report)
    fit.write_spiceinit(work, root, extra_osdi=[compile_model(work, root)])
    figures = {}

    # AC AND NOISE
    fit.run_deck(work, root, "model_ac")
    f, (zt,) = fit.read_complex(work / "model_zt.dat", 1)
    bw_model = fit.bandwidth(f, zt)
    bw_transistor = report["transistor_bw_hz"]
    figures["bw_model_mhz"] = bw_model / 1e6
    figures["bw_transistor_mhz"] = bw_transistor / 1e6
    figures["bw_error_pct"] = 100 * abs(bw_model - bw_transistor) / bw_transistor
    figures["zt_model_dbohm"] = 20 * np.log10(np.interp(fit.F_REF, f, np.abs(zt)))
    figures["fhp_model_khz"] = fit.low_cutoff(f, zt) / 1e3
    figures["fhp_transistor_khz"] = report["transistor_fhp_hz"] / 1e3
    figures["zt_transistor_dbohm"] = report["transistor_zt_dbohm"]

    # integrated noise, model and transistors
    for name, path in (("model", "model_noise.dat"), ("transistor", "core_noise.dat")):
        try:
            fn, density = noise.read_spectrum(work / path)
            figures[f"noise_{name}_ua"] = 1e6 * noise.integrate(fn, density, 10e6, 700e6)
        except noise.NoiseError as e:
            raise fit.FitError(str(e))

    # PRBS-15 EYE
    stop = prbs.write_prbs15(work / "prbs15_1g.sp", RATE)
    deck_stop = eye_deck_stop(root)
    if abs(deck_stop - stop) > 1e-12:
        raise fit.FitError(f"model_eye.sp stops at {deck_stop * 1e9:g} ns, the stimulus at {stop * 1e9:g} ns")

    fit.run_deck(work, root, "model_eye")
    try:
        t, v = eye.read_record(work / "eye15.dat")
        m = eye.measure(t, v, RATE, pattern="prbs15")
    except eye.EyeError as e:
        raise fit.FitError(f"eye15.dat: {e}")
    figures["open_mv"] = m["open_mv"]
    figures["jitter_ps"] = m["jitter_ps"]
    figures["bit_errors"] = m["bit_errors"]
    for k, v in sorted(report["fit_error_pct"].items()):
        figures[f"fit_{k}_pct"] = v
    return figures


def main(argv=None):
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("dhara.model: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = run(work, ".")
    except fit.FitError as e:
        print(f"dhara.model: error: {e}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
