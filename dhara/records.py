import argparse
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

from dhara import eye
from dhara.wrdata import read_columns

NODES = ("x2", "lop", "out")
STAGES = (("RGC input and gain2", "x2", None), ("lshift", "lop", "x2"), ("cml_buf", "out", "lop"))
ZERO, MEAN, ONE = 2.5e-6, 12e-6, 21.5e-6      # photocurrent of the "0", the average and the "1"
COMPRESSION_DB = 1.0
SATURATED = 0.1             # end gain under this share of the balance gain marks a switched stage
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])")


class RecordError(Exception):
    pass


# TRANSFER

def read_transfer(path):
    a = read_columns(path, RecordError, columns=2 * len(NODES), min_rows=20)
    current = a[:, 0]
    for k in range(1, len(NODES)):
        if not np.array_equal(a[:, 2 * k], current):
            raise RecordError(f"{path}: the sweep columns differ")
    if np.any(np.diff(current) <= 0):
        raise RecordError(f"{path}: the photocurrent is not increasing")
    return current, {name: a[:, 2 * k + 1] for k, name in enumerate(NODES)}


def edge(current, ratio, start, step):
    """Photocurrent where ratio falls through the 1 dB line, walking from index start by step."""
    line = 10 ** (-COMPRESSION_DB / 20)
    k = start
    while 0 <= k + step < len(current):
        if ratio[k + step] < line:
            r0, r1 = ratio[k], ratio[k + step]
            return current[k] + (line - r0) / (r1 - r0) * (current[k + step] - current[k])
        k += step
    return None


def node_transfer(current, v):
    """Balance point, gains, levels and 1 dB window of one node's transfer v(current). The balance
    point is the photocurrent at which the node reads zero, which is the offset referred to the
    input up to that node. The 1 dB window is the photocurrent range about it over which the swing
    stays within 1 dB of the balance gain times the current."""
    crossings = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    if len(crossings) != 1:
        raise RecordError(f"the node crosses zero {len(crossings)} times over the sweep, not once")
    k = crossings[0]
    zero = current[k] - v[k] * (current[k + 1] - current[k]) / (v[k + 1] - v[k])
    gain = np.gradient(v, current)
    balance_gain = np.interp(zero, current, gain)
    if balance_gain == 0:
        raise RecordError("no gain at the balance point")

    # gain compression about balance
    distance = current - zero
    near = np.abs(distance) < 1e-3 * (current[-1] - current[0])
    ratio = np.where(near, 1.0, v / (balance_gain * np.where(near, 1.0, distance)))
    low = edge(current, ratio, k, -1)
    high = edge(current, ratio, k + 1, 1)

    at = lambda i: float(np.interp(i, current, v))
    end_gain = max(abs(gain[0]), abs(gain[-1])) / abs(balance_gain)
    return {
        "zero_ua": zero * 1e6,
        "gain_kohm": balance_gain * 1e-3,
        "mean_gain_kohm": float(np.interp(MEAN, current, gain)) * 1e-3,
        "offset_mv": at(0.0) * 1e3,
        "photo_mv": (at(MEAN) - at(0.0)) * 1e3,
        "zero_level_mv": at(ZERO) * 1e3,
        "one_level_mv": at(ONE) * 1e3,
        "low_ua": None if low is None else low * 1e6,
        "high_ua": None if high is None else high * 1e6,
        "low_mv": None if low is None else at(low) * 1e3,
        "high_mv": None if high is None else at(high) * 1e3,
        "full_mv": 0.5 * (v.max() - v.min()) * 1e3 if end_gain < SATURATED else None,
    }


def margin_ua(node, current):
    """Distance (uA) by which the "0" and "1" photocurrents lie inside the node's 1 dB window,
    negative outside. An edge past the sweep counts at the sweep's end, which makes the margin a
    lower bound."""
    low = node["low_ua"] if node["low_ua"] is not None else current[0] * 1e6
    high = node["high_ua"] if node["high_ua"] is not None else current[-1] * 1e6
    return min(ZERO * 1e6 - low, high - ONE * 1e6)


def transfer_figures(current, nodes):
    figures = {}
    for name in NODES:
        try:
            node = node_transfer(current, nodes[name])
        except RecordError as e:
            raise RecordError(f"{name}: {e}")
        for key, value in node.items():
            if value is not None:
                figures[f"{name}_{key}"] = value
        figures[f"{name}_margin_ua"] = margin_ua(node, current)
    return figures


# RUN FOLDERS

def read_figures(folder):
    """Figures that a run printed as `name = number` lines, from the deck's log and then the
    post's, the later line winning."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = pathlib.Path(folder) / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                m = FIGURE.match(line)
                if m:
                    figures[m.group(1)] = float(m.group(2))
    return figures


def run_folders(outs, bench, corner):
    """Folders of the nominal run and of each sample, keyed "nominal", "1", "2" and so on. Where
    several signoff sim folders in outs hold a run, the first wins."""
    runs = {}
    for out in reversed(outs):
        base = pathlib.Path(out) / "spec" / bench
        if (base / corner).is_dir():
            runs["nominal"] = base / corner
        samples = sorted((int(f.name.rsplit("_", 1)[1]), f) for f in base.glob(f"{corner}_sample_*"))
        runs.update((str(n), f) for n, f in samples)
    if not runs:
        raise RecordError(f"no run of {bench} at {corner} in {', '.join(map(str, outs))}")
    return dict(sorted(runs.items(), key=lambda item: -1 if item[0] == "nominal" else int(item[0])))


def eye_figures(folder):
    """The eye of one run from its record, midline included, checked against the bench's post."""
    t, v = eye.read_record(pathlib.Path(folder) / "eye.dat")
    m = eye.measure(t, v, 1e9)
    printed = read_figures(folder)
    for key in ("open_mv", "jitter_ps", "bit_errors"):
        if key not in printed:
            raise RecordError(f"{folder}: the bench printed no {key}")
        if not math.isclose(printed[key], m[key], rel_tol=2e-3, abs_tol=0.05):
            raise RecordError(f"{folder}: {key} is {m[key]:.4g} here and {printed[key]:.4g} in the bench")
    return m


def seed(folder):
    m = re.search(r"\bseed=(\d+)", (pathlib.Path(folder) / "run.sp").read_text())
    if not m:
        raise RecordError(f"{folder}: the deck sets no seed")
    return int(m.group(1))


def limits(path):
    with open(path, "rb") as f:
        return {row["name"]: row for row in tomllib.load(f)["spec"]}


def missed(row, value):
    if value is None:
        return True
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


# TABLES

def fmt(value, digits=1):
    if value is None:
        return "none"
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def own_offset(figures, node, before):
    """A stage's own offset referred to the input, its balance point less that of the stage before."""
    if f"{node}_zero_ua" not in figures:
        return None
    return figures[f"{node}_zero_ua"] - (figures.get(f"{before}_zero_ua", 0.0) if before else 0.0)


def window(figures, node):
    low, high = (figures.get(f"{node}_{side}_ua") for side in ("low", "high"))
    edge_text = lambda value: "past the sweep" if value is None else fmt(value)
    return f"{edge_text(low)} to {edge_text(high)}"


def mismatch_tables(outs, corners, rows):
    eyes, offsets, budget = [], [], []
    for corner in corners:
        # eye of every run
        ac = run_folders(outs, "ac", corner)
        transfer = run_folders(outs, "transfer", corner)
        samples = {}
        for label, folder in run_folders(outs, "eye", corner).items():
            m = eye_figures(folder)
            misses = [name for name, value in (("eye_open", m["open_mv"]), ("eye_jitter", m["jitter_ps"]),
                                               ("function", m["bit_errors"])) if missed(rows[name], value)]
            zt = read_figures(ac[label]).get("zt_dbohm") if label in ac else None
            run = "nominal" if label == "nominal" else f"{label} (seed {seed(folder)})"
            eyes.append([corner, run, fmt(m["open_mv"]), fmt(m["jitter_ps"]), str(m["bit_errors"]),
                         fmt(m["midline_mv"]), fmt(zt, 2), "miss: " + ", ".join(misses) if misses else "holds"])
            if label in transfer:
                samples[label] = read_figures(transfer[label])

        # offsets of every transfer run
        for label, f in samples.items():
            offsets.append([corner, label, fmt(f.get("out_zero_ua"))]
                           + [fmt(own_offset(f, node, before)) for _, node, before in STAGES]
                           + [fmt(f.get(f"{node}_offset_mv")) for node in NODES]
                           + [f"{fmt(f.get('out_zero_level_mv'))} / {fmt(f.get('out_one_level_mv'))}",
                              window(f, "out"), fmt(f.get("lop_margin_ua")), fmt(f.get("out_margin_ua"))])

        # offset budget of each stage
        drawn = [f for label, f in samples.items() if label != "nominal"]
        nominal = samples.get("nominal", {})
        rms = lambda xs: math.sqrt(sum(x * x for x in xs) / len(xs)) if xs else None
        for stage, node, before in STAGES:
            own = [x for x in (own_offset(f, node, before) for f in drawn) if x is not None]
            at_node = [f[f"{node}_offset_mv"] for f in drawn if f"{node}_offset_mv" in f]
            margins = [f[f"{node}_margin_ua"] for f in drawn if f"{node}_margin_ua" in f]
            inside = f"{node}_low_ua" in nominal and f"{node}_high_ua" in nominal
            bound = "" if inside else ">= "
            full = [f[f"{node}_full_mv"] for f in drawn if f"{node}_full_mv" in f]
            budget.append([corner, f"{stage} ({node})", fmt(rms(own), 2),
                           fmt(max(own, key=abs) if own else None, 2), fmt(rms(at_node)),
                           fmt(nominal.get(f"{node}_photo_mv")),
                           f"{fmt(nominal.get(f'{node}_low_mv'))} to {fmt(nominal.get(f'{node}_high_mv'))}"
                           if inside else "past the sweep",
                           f"{fmt(nominal.get(f'{node}_full_mv'))} / {fmt(min(full))}" if full else "",
                           bound + fmt(nominal.get(f"{node}_margin_ua")),
                           bound + fmt(min(margins) if margins else None)])

    return {
        "eye": table(["Corner", "Sample", "Opening (mV)", "Jitter (ps)", "Bit errors", "Midline (mV)",
                      "Zt at 10 MHz (dBOhm)", "Eye rows"], eyes),
        "offset": table(["Corner", "Sample", "Balance (uA)", "Core (uA)", "lshift (uA)", "cml_buf (uA)",
                         "x2 (mV)", "lop (mV)", "out (mV)", "out at \"0\" / \"1\" (mV)", "out 1 dB window (uA)",
                         "lop margin (uA)", "out margin (uA)"], offsets),
        "budget": table(["Corner", "Stage (node)", "Own offset, rms (uA)", "Own offset, worst (uA)",
                         "Offset at node, rms (mV)", "12 uA shift at node (mV)", "1 dB range at node (mV)",
                         "Full switch, nominal / least (mV)", "Margin, nominal (uA)",
                         "Margin, worst sample (uA)"], budget),
    }


# CROSSINGS

CROSSING_ROWS = (
    ("zt_10mhz", "ac", "zt_dbohm", 2), ("bw_3db", "ac", "bw_mhz", 0), ("peaking", "ac", "peaking_db", 2),
    ("noise_in", "noise", "in_rms_ua", 3), ("pm_rf_loop", "loop", "pm_rf_deg", 1),
    ("pm_rgc_loop", "loop", "pm_rgc_deg", 1), ("startup", "power", "startup_ns", 0),
    ("power", "power", "power_mw", 2), ("eye_open", "eye", "open_mv", 1), ("eye_jitter", "eye", "jitter_ps", 1),
    ("function", "eye", "bit_errors", 0),
)
CROSSING_LEVELS = (
    ("g1 (V)", "g1", 1, 3), ("d1 (V)", "d1", 1, 3), ("x2 (V)", "x2", 1, 3), ("d2 (V)", "d2", 1, 3),
    ("Booster load Vsd (V)", "load_vsd", 1, 3), ("M1 Vds - Vdsat (mV)", "m1_margin", 1e3, 0),
    ("IB Vds - Vdsat (mV)", "ib_margin", 1e3, 0), ("Load Vsd - Vsdsat (mV)", "load_margin", 1e3, 0),
    ("I1 Vsd - Vsdsat (mV)", "i1_margin", 1e3, 0), ("IB (uA)", "ib_ua", 1, 0),
    ("I1 - IB (%)", "i1_minus_ib_pct", 1, 1),
)
LOOP_FIGURES = (
    ("R_f, inp half (deg)", "pm_rf_p_deg", 1), ("R_f, inn half (deg)", "pm_rf_n_deg", 1),
    ("R_f crossover, inp half (MHz)", "fu_rf_p_mhz", 0), ("R_f crossover, inn half (MHz)", "fu_rf_n_mhz", 0),
    ("RGC, inp half (deg)", "pm_rgc_p_deg", 1), ("RGC, inn half (deg)", "pm_rgc_n_deg", 1),
    ("RGC crossover, inp half (MHz)", "fu_rgc_p_mhz", 0), ("RGC crossover, inn half (MHz)", "fu_rgc_n_mhz", 0),
)


def stage_gains(f):
    """Stage gains at the 12 uA average from the transfer bench, gain2 and whole in kOhm, lshift
    and cml_buf in V/V."""
    x2, lop, out = (f.get(f"{node}_mean_gain_kohm") for node in NODES)
    if None in (x2, lop, out) or 0 in (x2, lop):
        return None
    return {"gain2": abs(x2), "lshift": abs(lop / x2), "cml_buf": abs(out / lop), "whole": abs(out)}


def crossing_tables(outs, corners, rows, reference="tt"):
    figures = {(c, b): read_figures(run_folders(outs, b, c)["nominal"])
               for c in corners for b in ("ac", "noise", "loop", "power", "eye", "transfer", "margins")}

    # judged rows
    judged = []
    for name, bench, key, digits in CROSSING_ROWS:
        row = rows[name]
        limit = (f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}") + f" {row.get('unit', '')}"
        if "corners" in row:
            limit += f" (at {', '.join(row['corners'])})"
        cells = []
        for c in corners:
            value = figures[c, bench].get(key)
            judge = "corners" not in row or c in row["corners"]
            cells.append(f"**{fmt(value, digits)}, missed**" if judge and missed(row, value) else fmt(value, digits))
        judged.append([name, limit] + cells)

    # stage gains and the output's range
    gains = {c: stage_gains(figures[c, "transfer"]) for c in corners}
    base = gains.get(reference)
    stages = []
    for stage, unit in (("gain2", "kOhm"), ("lshift", "V/V"), ("cml_buf", "V/V"), ("whole", "kOhm")):
        stages.append([f"{stage} ({unit})"] + [fmt(gains[c][stage] if gains[c] else None, 2) for c in corners])
        if base:
            stages.append([f"{stage}, change from {reference} (dB)"]
                          + [fmt(20 * math.log10(gains[c][stage] / base[stage]), 2) if gains[c] else "none"
                             for c in corners])

    transfer = [figures[c, "transfer"] for c in corners]
    stages.append(["lop 1 dB window (uA)"] + [window(f, "lop") for f in transfer])
    stages.append(["out 1 dB window (uA)"] + [window(f, "out") for f in transfer])
    stages.append(["out at \"0\" / \"1\" (mV)"]
                  + [f"{fmt(f.get('out_zero_level_mv'))} / {fmt(f.get('out_one_level_mv'))}" for f in transfer])
    stages.append(["out full switch (mV)"] + [fmt(f.get("out_full_mv")) for f in transfer])
    stages.append(["out margin (uA)"] + [fmt(f.get("out_margin_ua")) for f in transfer])

    # DC levels and saturation margins
    levels = []
    for label, key, scale, digits in CROSSING_LEVELS:
        for half in ("p", "n"):
            values = [figures[c, "margins"].get(f"{key}_{half}") for c in corners]
            levels.append([label, half] + [fmt(None if v is None else v * scale, digits) for v in values])
    for label, key in (("lshift tail Vds (mV)", "ls_tail_vds"), ("cml_buf tail Vds (mV)", "buf_tail_vds")):
        values = [figures[c, "margins"].get(key) for c in corners]
        levels.append([label, ""] + [fmt(None if v is None else v * 1e3, 0) for v in values])

    # loops
    loops = [[label] + [fmt(figures[c, "loop"].get(key), digits) for c in corners]
             for label, key, digits in LOOP_FIGURES]

    return {
        "rows": table(["Row", "Limit"] + list(corners), judged),
        "stages": table(["Stage (transfer)"] + list(corners), stages),
        "levels": table(["Level (margins, schematic)", "Half"] + list(corners), levels),
        "loops": table(["Loop (loop)"] + list(corners), loops),
    }


def splice(doc, tables):
    """Replace the lines between `<!-- records:NAME -->` and `<!-- records:end -->` with tables[NAME]."""
    text = pathlib.Path(doc).read_text()
    for name, body in tables.items():
        pattern = re.compile(rf"(<!-- records:{name} -->\n).*?(<!-- records:end -->)", re.S)
        text, count = pattern.subn(lambda m: m.group(1) + body + "\n" + m.group(2), text)
        if count != 1:
            raise RecordError(f"{doc}: {count} blocks named records:{name}, not one")
    pathlib.Path(doc).write_text(text)


# COMMAND LINE

def main(argv=None):
    ap = argparse.ArgumentParser(description="Mismatch and crossing records of dhara-front.")
    sub = ap.add_subparsers(dest="command", required=True)
    t = sub.add_parser("transfer", help="figures of one transfer bench run")
    t.add_argument("file")
    for name in ("mismatch", "crossings"):
        s = sub.add_parser(name, help=f"the tables of doc/{name}.md from signoff sim folders")
        s.add_argument("out", nargs="+", help="--out folders of signoff sim, the first that holds a run wins")
        s.add_argument("--corners", required=True, help="corners, with commas between them")
        s.add_argument("--doc", required=True)
        s.add_argument("--limits", default="signoff/rgc_tia.limits.toml")
    a = ap.parse_args(argv)
    try:
        if a.command == "transfer":
            for key, value in transfer_figures(*read_transfer(a.file)).items():
                print(f"{key} = {round(value, 3) + 0.0:.6g}")
            return 0
        corners = a.corners.split(",")
        rows = limits(a.limits)
        tables = (mismatch_tables if a.command == "mismatch" else crossing_tables)(a.out, corners, rows)
        splice(a.doc, tables)
    except (RecordError, eye.EyeError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"dhara.records: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
