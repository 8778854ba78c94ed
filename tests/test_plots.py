import json
import subprocess
import sys

import numpy as np
import pytest

from dhara import plots, prbs

RATE = 1e9
LEVELS = {"tt": (0.14, 0.02), "ss_hot": (0.11, 0.01), "ss_cold": (0.12, 0.01), "ff_cold": (0.20, 0.03)}


def values_file(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{r},{w},{v},u,schematic" for r, w, v in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def prbs15(n):
    state, bits = 0x7FFF, []
    for _ in range(n):
        bits.append((state >> 14) & 1)
        state = ((state << 1) | (((state >> 14) ^ (state >> 13)) & 1)) & 0x7FFF
    return np.array(bits)


def record(bits, hi, lo, step=5e-12, edge=0.2):
    """Linear edges of `edge` UI starting 0.1 UI into each bit: crossings at 0.2 UI, centre at 0.7 UI."""
    ui = 1 / RATE
    t = np.arange(int(round(len(bits) * ui / step))) * step
    k = np.floor(t / ui + 1e-9).astype(int)
    ph = t / ui - k
    cur, prev = bits[k], bits[np.maximum(k - 1, 0)]
    w = np.clip((ph - 0.1) / edge, 0, 1)
    level = lambda b: np.where(b, hi, lo)
    return t, level(prev) + (level(cur) - level(prev)) * w


# VALUES.CSV

def test_worst_corner_both_orders(tmp_path):
    rows = [("eye_open", "tt", 120.0), ("eye_open", "ss_hot", 104.2), ("eye_open", "ss_cold", 110.0),
            ("eye_open", "ff_cold", 128.8), ("eye_open_mismatch", "ss_hot sample 1", 91.5)]
    values = plots.read_values(values_file(tmp_path / "a.csv", rows))
    assert plots.worst_corner(values, "eye_open") == "ss_hot"
    assert plots.worst_corner(values, "eye_open", lowest=False) == "ff_cold"
    swapped = [(r, {"ss_hot": "ff_cold", "ff_cold": "ss_hot"}.get(w, w), v) for r, w, v in rows[:4]]
    values = plots.read_values(values_file(tmp_path / "b.csv", swapped))
    assert plots.worst_corner(values, "eye_open") == "ff_cold"
    assert plots.worst_corner(values, "eye_open", lowest=False) == "ss_hot"


def test_figure_takes_the_nominal_run(tmp_path):
    rows = [("psrr_100mhz", "tt sample 1", 17.3), ("noise_in", "tt", 0.3985), ("noise_in", "ss_hot", 0.4776)]
    values = plots.read_values(values_file(tmp_path / "v.csv", rows))
    assert plots.figure(values, "noise_in", "ss_hot") == pytest.approx(0.4776)
    assert plots.netlist(values, "tt") == "schematic"
    with pytest.raises(plots.PlotError, match="0 values of psrr_100mhz at tt"):
        plots.figure(values, "psrr_100mhz", "tt")


def test_values_refused(tmp_path):
    bad = {"header": "row,where,value\nzt,tt,1\n", "value": "row,where,value,unit,netlist\nzt,tt,x,u,schematic\n",
           "empty": "row,where,value,unit,netlist\n", "where": "row,where,value,unit,netlist\nzt,,1,u,schematic\n"}
    for name, text in bad.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(plots.PlotError, match=name):
            plots.read_values(tmp_path / name)
    with pytest.raises(plots.PlotError, match="none.csv"):
        plots.read_values(tmp_path / "none.csv")
    rows = [("zt", "tt", 1)]
    values = plots.read_values(values_file(tmp_path / "two.csv", rows))
    values.append({"row": "bw", "where": "tt", "value": 2.0, "netlist": "configured"})
    with pytest.raises(plots.PlotError, match="no single netlist"):
        plots.netlist(values, "tt")


# SUPPLY REJECTION

def test_psrr_runs_and_limit(tmp_path):
    for k in (1, 2, 10, 11, 12, 3):
        (tmp_path / "psrr" / f"tt_sample_{k}").mkdir(parents=True)
    (tmp_path / "psrr" / "ss_hot_sample_1").mkdir()
    nominal, samples = plots.psrr_runs(tmp_path, "tt")
    assert nominal is None
    assert [p.name.rsplit("_", 1)[1] for p in samples] == ["1", "2", "3", "10", "11", "12"]
    (tmp_path / "psrr" / "tt").mkdir()
    assert plots.psrr_runs(tmp_path, "tt")[0].name == "tt"
    assert plots.psrr_limit("signoff/rgc_tia.limits.toml") == 30
    (tmp_path / "l.toml").write_text('[[spec]]\nname = "noise_in"\nmax = 0.5\n')
    with pytest.raises(plots.PlotError, match="l.toml"):
        plots.psrr_limit(tmp_path / "l.toml")


# MODEL EYE

def test_fold_any_prbs15():
    bits = prbs15(2000)
    t, v = record(bits, 0.15, -0.05)
    ph, vv, m = plots.fold_any(t, v, RATE)
    assert m["midline_mv"] == pytest.approx(50, abs=2)
    assert m["centre_ps"] == pytest.approx(700, abs=5)
    assert m["jitter_ps"] < 5
    assert ph.min() >= -1e-9 and ph.max() < 1e-9
    t2, v2 = record(bits, 0.15, -0.05, edge=0.4)       # slower edges cross at 0.3 UI
    assert plots.fold_any(t2, v2, RATE)[2]["centre_ps"] == pytest.approx(800, abs=5)
    late = t + 20e-12 * (np.floor(t * RATE).astype(int) % 2)
    assert plots.fold_any(late, v, RATE)[2]["jitter_ps"] == pytest.approx(20, abs=4)


def test_fold_any_refuses():
    t, v = record(prbs15(200), 0.15, -0.05)
    with pytest.raises(plots.PlotError, match="shorter"):
        plots.fold_any(t[t < 100e-9], v[t < 100e-9], RATE)
    with pytest.raises(plots.EyeError, match="flat"):
        plots.fold_any(t, np.zeros_like(t), RATE)


def model_run(spec, corners, bits=600):
    for c in corners:
        (spec / "model" / c).mkdir(parents=True)
        hi, lo = LEVELS[c]
        t, v = record(prbs15(bits), hi, lo, step=20e-12)
        np.savetxt(spec / "model" / c / "eye15.dat", np.column_stack([t, v]), fmt=" %.10e")
    return [("model_eye_open", c, (LEVELS[c][0] - LEVELS[c][1]) * 1e3) for c in corners] + \
           [("model_eye_jitter", c, 1.0) for c in corners]


def test_plot_eye15(tmp_path):
    spec = tmp_path / "spec"
    rows = model_run(spec, ["tt"])
    values_file(spec / "values.csv", rows)
    m = plots.plot_eye15(spec / "model" / "tt", tmp_path / "e.png")
    assert m["midline_mv"] == pytest.approx(80, abs=3)
    png = (tmp_path / "e.png").read_bytes()
    assert png[:4] == b"\x89PNG" and len(png) < 100e3
    assert int.from_bytes(png[16:20], "big") == 800 and int.from_bytes(png[20:24], "big") == 500
    with pytest.raises(plots.PlotError, match="values of model_eye_open at ss_hot"):
        plots.plot_eye15(spec / "model" / "ss_hot", tmp_path / "f.png")
    (spec / "model" / "tt" / "eye15.dat").write_text("0 1\n1 x\n")
    with pytest.raises(plots.PlotError, match="eye15.dat"):
        plots.plot_eye15(spec / "model" / "tt", tmp_path / "e.png")


# WHOLE RUN

def whole_run(tmp_path, verdict="OPEN"):
    run = tmp_path / "run"
    spec = run / "spec"
    spec.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": verdict}))
    (run / "netlists").mkdir()
    (run / "netlists" / "rgc_core.spice").write_text("* rgc_core, extracted by Magic\n")
    (run / "netlists" / "lshift.schematic.spice").write_text("* lshift\n")
    f = np.logspace(6, 10, 81)
    rows = []
    for c, (hi, lo) in LEVELS.items():
        z = 76 - 10 * np.log10(1 + (f / 7e8) ** 4)
        for bench, name, data in (("ac", "zt.dat", np.column_stack([f, z])),
                                  ("noise", "inoise.dat", np.column_stack([f, 3e-11 * (1 + f / 1e9)]))):
            (spec / bench / c).mkdir(parents=True, exist_ok=True)
            np.savetxt(spec / bench / c / name, data)
        for k in range(1, 4):
            (spec / "psrr" / f"{c}_sample_{k}").mkdir(parents=True)
            np.savetxt(spec / "psrr" / f"{c}_sample_{k}" / "psrr.dat", np.column_stack([f, 20 + k + 0 * f]))
            rows.append(("psrr_100mhz", f"{c} sample {k}", 20.0 + k))
        pattern = np.array(prbs.prbs7(127 * 3))
        t, v = record(pattern[: int(284e-9 * RATE)], hi, lo)
        (spec / "eye" / c).mkdir(parents=True)
        np.savetxt(spec / "eye" / c / "eye.dat", np.column_stack([t, v]), fmt=" %.10e")
        rows += [("zt_10mhz", c, 76.0), ("bw_3db", c, 700.0), ("fhp_low", c, 600.0), ("noise_in", c, 0.45),
                 ("eye_open", c, (hi - lo) * 1e3)]
    return run, spec, rows


def test_datasheet_whole_run(tmp_path):
    run, spec, rows = whole_run(tmp_path)
    rows += model_run(spec, list(LEVELS))
    values_file(spec / "values.csv", rows)
    out = tmp_path / "img"
    out.mkdir()
    plots.datasheet(run, out, "signoff/rgc_tia.limits.toml")
    names = sorted(p.name for p in out.iterdir())
    assert names == ["eye15_tt.png", "eye15_worst.png", "eye_tt.png", "eye_worst.png",
                     "inoise_corners.png", "psrr_corners.png", "zt_corners.png"]
    assert all(p.stat().st_size < 100e3 for p in out.iterdir())
    shown = plots.plot_psrr_corners(spec, out / "p.png", "signoff/rgc_tia.limits.toml")
    assert shown == {c: (3, 1) for c in LEVELS}
    bad = spec / "psrr" / "ss_cold_sample_1" / "psrr.dat"
    np.savetxt(bad, np.column_stack([np.logspace(6, 10, 81), np.full(81, 25.0)]))
    with pytest.raises(plots.PlotError, match="ss_cold_sample_1/psrr.dat: 25.00 dB"):
        plots.plot_psrr_corners(spec, out / "p.png", "signoff/rgc_tia.limits.toml")
    (spec / "psrr" / "tt").mkdir()
    np.savetxt(spec / "psrr" / "tt" / "psrr.dat", np.column_stack([np.logspace(6, 10, 81)] * 2))
    np.savetxt(bad, np.column_stack([np.logspace(6, 10, 81), np.full(81, 21.0)]))
    assert plots.plot_psrr_corners(spec, out / "p.png", "signoff/rgc_tia.limits.toml")["tt"] == "nominal"


def test_datasheet_fails_loudly(tmp_path):
    run, spec, rows = whole_run(tmp_path)
    values_file(spec / "values.csv", rows)
    out = tmp_path / "img"
    out.mkdir()
    cmd = [sys.executable, "-m", "dhara.plots", "datasheet", str(run), "-o", str(out)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 1
    assert r.stderr.count("\n") == 1 and "model/tt/eye15.dat: missing" in r.stderr
    assert (out / "eye_worst.png").is_file()

    (spec / "noise" / "ss_cold" / "inoise.dat").write_text("1e6 1e-11\n2e6 x\n")
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 1 and "noise/ss_cold/inoise.dat" in r.stderr and r.stderr.count("\n") == 1

    (run / "report.json").write_text(json.dumps({"verdict": "PARTIAL"}))
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 1 and "report.json" in r.stderr


def test_extracted_cells(tmp_path):
    run, spec, rows = whole_run(tmp_path)
    assert plots.extracted(spec) == ["rgc_core"]
    (run / "netlists" / "rgc_core.spice").write_text("* rgc_core\n")
    assert plots.extracted(spec) == []
    with pytest.raises(plots.PlotError, match="no netlists"):
        plots.extracted(tmp_path / "elsewhere" / "spec")
