import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from dhara.wrdata import read_columns

T0 = 1 / (2 * np.pi * 1e9)          # time unit of the model's transfer polynomials
ORDERS = [(0, 1), (1, 1), (0, 2), (1, 2), (1, 3), (2, 3)]
BLOCK_BAND = (5e6, 4e9)
INPUT_BAND = (50e6, 5e9)             # the common-mode loop lifts R_in below 50 MHz, unmodelled
LOOP_BAND = (1e3, 3e6)               # the offset loop's high-pass, well under the chain's poles
NOISE_BAND = (10e6, 1e9)              # the noise row integrates to 700 MHz
LIMIT_SPAN = 0.3                     # V of cml_buf's differential input, about twice the "1" level
TOLERANCE = 0.02
R_TERM = 100.0                       # output termination of the benches
F_REF = 10e6
KIT_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


class FitError(Exception):
    pass


# RATIONAL FIT

class Rational:
    """H(p) = (b0 + b1 p + b2 p^2) / (1 + a1 p + a2 p^2 + a3 p^3), p = s T0."""

    def __init__(self, b, a):
        self.b = np.asarray(b, dtype=float)
        self.a = np.asarray(a, dtype=float)
        if self.a[0] != 1:
            raise FitError("denominator must start with 1")

    def __call__(self, f):
        p = 2j * np.pi * np.asarray(f) * T0
        return np.polyval(self.b[::-1], p) / np.polyval(self.a[::-1], p)

    @property
    def gain(self):
        return float(self.b[0])

    def poles_hz(self):
        return np.sort_complex(np.roots(self.a[::-1]) / (2 * np.pi * T0))

    def zeros_hz(self):
        return np.sort_complex(np.roots(self.b[::-1]) / (2 * np.pi * T0))

    def stable(self):
        return bool(np.all(self.poles_hz().real < 0))

    def params(self, prefix):
        """Model parameters k, b1, b2 and a1 to a3 of the block, with the numerator over b0."""
        b = np.zeros(3); b[:len(self.b)] = self.b / self.b[0]
        a = np.zeros(4); a[:len(self.a)] = self.a
        out = {f"{prefix}_k": self.gain}
        out.update({f"{prefix}_b{k}": b[k] for k in (1, 2)})
        out.update({f"{prefix}_a{k}": a[k] for k in (1, 2, 3)})
        return out


def sk_fit(f, h, nz, npoles, iters=40):
    """Sanathanan-Koerner iteration, least squares on N - H D weighted by 1/(|H| |D_prev|)."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if len(f) < nz + npoles + 2:
        raise FitError(f"{len(f)} points for {nz + npoles + 1} coefficients")
    p = 2j * np.pi * f * T0
    w = 1 / np.abs(h)
    d_prev = np.ones_like(p)
    for _ in range(iters):
        weight = w / np.abs(d_prev)
        cols = [p ** k for k in range(nz + 1)] + [-h * p ** k for k in range(1, npoles + 1)]
        m = np.stack(cols, axis=1) * weight[:, None]
        y = h * weight
        x = np.linalg.lstsq(np.vstack([m.real, m.imag]), np.concatenate([y.real, y.imag]),
                            rcond=None)[0]
        b, a = x[:nz + 1], np.concatenate([[1.0], x[nz + 1:]])
        d_prev = np.polyval(a[::-1], p)
    return Rational(b, a)


def relative_error(model, f, h):
    return float(np.max(np.abs(model(f) / h - 1)))


def band(f, *values, lo, hi):
    keep = (f >= lo) & (f <= hi)
    if np.count_nonzero(keep) < 8:
        raise FitError(f"fewer than 8 points between {lo:g} and {hi:g} Hz")
    return (f[keep],) + tuple(v[keep] for v in values)


def fit_block(f, h, lo=BLOCK_BAND[0], hi=BLOCK_BAND[1], tol=TOLERANCE):
    """Lowest order of ORDERS that is stable and within tol, or else the best stable fit."""
    f, h = band(f, h, lo=lo, hi=hi)
    best = None
    for nz, npoles in ORDERS:
        r = sk_fit(f, h, nz, npoles)
        if not r.stable():
            continue
        err = relative_error(r, f, h)
        if err <= tol:
            return r, err
        if best is None or err < best[1]:
            best = (r, err)
    if best is None:
        raise FitError("no stable fit")
    return best


# INPUT IMPEDANCE

def fit_input(f, z, lo=INPUT_BAND[0], hi=INPUT_BAND[1]):
    """Z_in = c_in || r_hf || (r_b + s l_b), from a one-zero, two-pole fit."""
    f, z = band(f, z, lo=lo, hi=hi)
    r = sk_fit(f, z, 1, 2)
    err = relative_error(r, f, z)

    # elements from the coefficients
    r0 = r.gain
    beta = r.b[1] / r.b[0] * T0                  # s coefficients in seconds
    alpha1, alpha2 = r.a[1] * T0, r.a[2] * T0 ** 2
    if r0 <= 0 or beta <= 0 or alpha2 <= 0:
        raise FitError(f"input impedance fit is not c || r || (r + s l): r0 {r0:g}, zero {beta:g} s")
    c_in = alpha2 / (r0 * beta)
    gamma = alpha1 - c_in * r0
    if gamma <= 0 or gamma >= beta:
        raise FitError(f"input impedance fit is not c || r || (r + s l): pole {gamma:g} s, zero {beta:g} s")
    r_hf = r0 * beta / gamma
    r_b = 1 / (1 / r0 - 1 / r_hf)
    return {"c_in": c_in, "r_hf": r_hf, "r_b": r_b, "l_b": r_b * beta}, err


def input_impedance(p, f):
    s = 2j * np.pi * np.asarray(f)
    return 1 / (s * p["c_in"] + 1 / p["r_hf"] + 1 / (p["r_b"] + s * p["l_b"]))


# OFFSET LOOP

def fit_highpass(f, z, lo=LOOP_BAND[0], hi=LOOP_BAND[1]):
    """Z = K (1 + s tz) / (1 + T0 + s tz), the chain closed by a lossy integrator of DC gain T0 and
    pole 1/tz, from a one-zero, one-pole fit of the transimpedance under the chain's poles."""
    f, z = band(f, z, lo=lo, hi=hi)
    r = sk_fit(f, z, 1, 1)
    err = relative_error(r, f, z)
    b0, b1, a1 = r.b[0], r.b[1] * T0, r.a[1] * T0
    k = b1 / a1
    if not (a1 > 0 and b1 / b0 > a1 and k / b0 > 1):
        raise FitError(f"no high-pass below {hi:g} Hz: zero {b1 / b0:g} s, pole {a1:g} s")
    return {"k": float(k), "t0": float(k / b0 - 1), "tz": float(b1 / b0)}, err


def highpass(p, f):
    """The loop's share of the response, 1 / (1 + T)."""
    s = 2j * np.pi * np.asarray(f)
    return (1 + s * p["tz"]) / (1 + p["t0"] + s * p["tz"])


# NOISE AND LIMITING

def fit_noise(f, density, lo=NOISE_BAND[0], hi=NOISE_BAND[1]):
    """density^2 = s_white + s_f2 f^2, least squares relative to density^2."""
    f, d = band(f, density, lo=lo, hi=hi)
    s = d ** 2
    g = f / 1e9
    m = np.stack([np.ones_like(g), g ** 2], axis=1) / s[:, None]
    (white, f2), *_ = np.linalg.lstsq(m, np.ones_like(g), rcond=None)
    f2 /= 1e18
    if white <= 0 or f2 < 0:
        raise FitError(f"noise fit not white plus f^2: {white:g} A^2/Hz, {f2:g} A^2/Hz^3")
    err = float(np.max(np.abs(np.sqrt((white + f2 * f ** 2) / s) - 1)))
    return {"s_white": float(white), "s_f2": float(f2)}, err


def tanh_slope(x, y, v):
    """Least-squares g of y = v tanh(g x / v) for one v, from v atanh(y / v) = g x."""
    t = v * np.arctanh(y / v)
    return float(np.dot(x, t) / np.dot(x, x))


def fit_limit(x, y, span=LIMIT_SPAN):
    """y = v_lim tanh(g x / v_lim) over |x| <= span, by golden-section search on v_lim."""
    keep = np.abs(x) <= span
    x, y = x[keep], y[keep]
    if len(x) < 8 or x.max() <= 0 or x.min() >= 0:
        raise FitError("limiting sweep does not span both signs")
    ymax = np.max(np.abs(y))

    def cost(v):
        g = tanh_slope(x, y, v)
        return float(np.sum((v * np.tanh(g * x / v) - y) ** 2))

    # golden-section search
    lo, hi = ymax * 1.0001, ymax * 20
    gr = (np.sqrt(5) - 1) / 2
    for _ in range(100):
        m1, m2 = hi - gr * (hi - lo), lo + gr * (hi - lo)
        if cost(m1) < cost(m2):
            hi = m2
        else:
            lo = m1
    v = 0.5 * (lo + hi)
    g = tanh_slope(x, y, v)
    err = float(np.max(np.abs(v * np.tanh(g * x / v) - y)) / ymax)
    return {"v_lim": v, "slope": g}, err


def bandwidth(f, h, f_ref=F_REF):
    """Frequency of the last fall through |H(f_ref)| - 3 dB, interpolated in log f."""
    db = 20 * np.log10(np.abs(h))
    ref = np.interp(np.log(f_ref), np.log(f), db) - 3
    below = db < ref
    cross = np.nonzero(~below[:-1] & below[1:])[0]
    if len(cross) == 0:
        raise FitError("the response never falls 3 dB")
    i = cross[-1]
    t = (db[i] - ref) / (db[i] - db[i + 1])
    return float(np.exp(np.log(f[i]) + t * (np.log(f[i + 1]) - np.log(f[i]))))


def low_cutoff(f, h, f_ref=F_REF):
    """Frequency of the first rise through |H(f_ref)| - 3 dB, interpolated in log f."""
    db = 20 * np.log10(np.abs(h))
    ref = np.interp(np.log(f_ref), np.log(f), db) - 3
    below = db < ref
    cross = np.nonzero(below[:-1] & ~below[1:])[0]
    if len(cross) == 0 or cross[0] > np.searchsorted(f, f_ref):
        raise FitError("the response never rises through 3 dB under its reference")
    i = cross[0]
    t = (ref - db[i]) / (db[i + 1] - db[i])
    return float(np.exp(np.log(f[i]) + t * (np.log(f[i + 1]) - np.log(f[i]))))


# SIMULATION OUTPUTS

def read_complex(path, count):
    """Frequency and count complex vectors from wrdata, which writes frequency, real and
    imaginary columns for each."""
    a = read_columns(path, FitError, columns=3 * count, min_rows=8)
    f = a[:, 0]
    for k in range(1, count):
        if not np.allclose(a[:, 3 * k], f, rtol=1e-9):
            raise FitError(f"{path}: frequency columns differ")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise FitError(f"{path}: frequency is not positive and increasing")
    return f, [a[:, 3 * k + 1] + 1j * a[:, 3 * k + 2] for k in range(count)]


def read_real(path, count):
    a = read_columns(path, FitError, columns=2 * count, min_rows=8)
    return a[:, 0], [a[:, 2 * k + 1] for k in range(count)]


def read_figures(path, names):
    """Figures that a deck echoes as "name = number" lines. Every name in names must be present."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as e:
        raise FitError(f"cannot read {path}: {e.strerror}")
    found = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError:
            raise FitError(f"{path}: garbled figure {m.group(0)!r}")
    missing = [n for n in names if n not in found]
    if missing:
        raise FitError(f"{path}: no figure {', '.join(missing)}")
    return found


# BLOCK RUNS

def write_spiceinit(work, root, extra_osdi=()):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / (name + '.osdi')}" for name in KIT_OSDI]
    lines += [f"osdi {p}" for p in extra_osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{pathlib.Path(root).resolve() / 'benches'}' )")
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(work, root, name):
    """Copy benches/model/NAME.sp into work and run it there, with its log in NAME.log."""
    deck = pathlib.Path(root) / "benches" / "model" / f"{name}.sp"
    (work / deck.name).write_text(deck.read_text())
    log = work / f"{name}.log"
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if rc != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        raise FitError(f"{name}: ngspice failed (exit {rc}), see {log}")
    return log


def fit_corner(work, root):
    """Run the three block decks in work and fit the model. Returns the parameters and a report."""
    work = pathlib.Path(work)
    for name in ("header.spice", "cells.spice"):
        if not (work / name).is_file():
            raise FitError(f"{work / name} is missing (signoff writes it for a command bench)")
    write_spiceinit(work, root)

    # core, inside the whole amplifier
    op = read_figures(run_deck(work, root, "core"), ["vinp", "vinn", "vx2p", "vx2n"])
    f, (v_inp, v_inn, i_p, i_n, x2, out) = read_complex(work / "core_ac.dat", 6)
    fz, (z_x2,) = read_complex(work / "core_zx2.dat", 1)
    fn, (density,) = read_real(work / "core_noise.dat", 1)
    (work / "fit_dc.spice").write_text(
        f".param vx2p={op['vx2p']:.6g} vx2n={op['vx2n']:.6g} rx2={z_x2[0].real / 2:.6g}\n")

    # lshift, driven at x2's levels
    op.update(read_figures(run_deck(work, root, "lshift"), ["vlop", "vlon"]))
    fl, (x2_ls, lo_ls) = read_complex(work / "lshift_ac.dat", 2)
    fo, (z_lo,) = read_complex(work / "lshift_zlo.dat", 1)
    (work / "fit_dc.spice").write_text(
        f".param vlop={op['vlop']:.6g} vlon={op['vlon']:.6g} rlo={z_lo[0].real / 2:.6g}\n")

    # cml_buf, driven at lo's levels
    op.update(read_figures(run_deck(work, root, "cml_buf"), ["voutp", "voutn"]))
    fb, (lo_b, out_b) = read_complex(work / "cml_buf_ac.dat", 2)
    _, (lo_dc, out_dc) = read_real(work / "cml_buf_dc.dat", 2)
    fzo, (z_out,) = read_complex(work / "cml_buf_zout.dat", 1)

    # input impedance
    params, report = {}, {"fit_error_pct": {}}
    inp, err = fit_input(f, v_inp / i_p)
    params.update(inp)
    params["v_in0"] = op["vinn"]
    report["fit_error_pct"]["input"] = 100 * err

    # Divide the loop's high-pass out of x2 to get the core's own transfer, because the offset loop
    # closes around the whole chain.
    loop, err = fit_highpass(f, out / i_p)
    report["fit_error_pct"]["highpass"] = 100 * err
    core, err = fit_block(f, x2 / i_p / highpass(loop, f))
    params.update(core.params("core"))
    report["fit_error_pct"]["core"] = 100 * err

    # lshift and cml_buf transfers
    ls, err = fit_block(fl, lo_ls / x2_ls)
    params.update(ls.params("ls"))
    report["fit_error_pct"]["lshift"] = 100 * err
    buf, err = fit_block(fb, out_b / lo_b)
    report["fit_error_pct"]["cml_buf"] = 100 * err

    # Divide cml_buf's fitted gain by the tanh's slope at the operating point, because the model
    # takes the linear gain.
    limit, err = fit_limit(lo_dc, out_dc)
    report["fit_error_pct"]["limiting"] = 100 * err
    out_op = op["voutp"] - op["voutn"]
    if abs(out_op) >= limit["v_lim"]:
        raise FitError(f"cml_buf's output {out_op:g} V lies beyond its limit {limit['v_lim']:g} V")
    buf_params = buf.params("buf")
    buf_params["buf_k"] = buf.gain / (1 - (out_op / limit["v_lim"]) ** 2)
    params.update(buf_params)
    params["v_lim"] = limit["v_lim"]

    # offset loop, T0 over the chain's DC gain from u to the differential output
    params["oc_g"] = loop["t0"] / (core.gain * ls.gain * params["buf_k"])
    params["oc_tz"] = loop["tz"]
    if params["oc_g"] <= 0:
        raise FitError(f"the offset loop's gain {params['oc_g']:g} S would feed back positively")

    # output stage
    z_od = z_out[0].real
    if not 0 < z_od < R_TERM:
        raise FitError(f"output resistance {z_od:g} ohm with the {R_TERM:g} ohm termination")
    params["r_l"] = 0.5 / (1 / z_od - 1 / R_TERM)
    params["r_term"] = R_TERM
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    params["i_t"] = (2 * vdd - op["voutp"] - op["voutn"]) / params["r_l"]

    # noise
    noise, err = fit_noise(fn, density)
    params.update(noise)
    report["fit_error_pct"]["noise"] = 100 * err

    # figures of the transistors
    report["transistor_zt_dbohm"] = float(20 * np.log10(abs(np.interp(F_REF, f, np.abs(out)))))
    report["transistor_bw_hz"] = bandwidth(f, out)
    report["transistor_fhp_hz"] = low_cutoff(f, out)
    report["loop"] = loop
    report["poles_hz"] = {n: [complex(p) for p in r.poles_hz()] for n, r in
                          (("core", core), ("lshift", ls), ("cml_buf", buf))}
    report["zeros_hz"] = {n: [complex(z) for z in r.zeros_hz()] for n, r in
                          (("core", core), ("lshift", ls), ("cml_buf", buf))}
    report["operating_point"] = op
    return params, report


def model_card(params, name="rgc_fit"):
    """The .model line of the OSDI device, one parameter a line."""
    lines = [f".model {name} rgc_tia"]
    lines += [f"+ {k}={v:.8g}" for k, v in sorted(params.items())]
    return "\n".join(lines) + "\n"


def _jsonable(x):
    if isinstance(x, complex):
        return [x.real, x.imag]
    if isinstance(x, dict):
        return {k: _jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_jsonable(v) for v in x]
    return float(x) if isinstance(x, (np.floating, float)) else x


def write_model(work, params, report):
    work = pathlib.Path(work)
    (work / "model.spice").write_text(model_card(params))
    data = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": params, "report": report}
    (work / "model.json").write_text(json.dumps(_jsonable(data), indent=1) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Fit the model to the block runs in a run folder.")
    ap.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--root", default=".")
    a = ap.parse_args(argv)
    if not a.work:
        print("dhara.fit: error: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        params, report = fit_corner(a.work, a.root)
    except FitError as e:
        print(f"dhara.fit: error: {e}", file=sys.stderr)
        return 1
    write_model(a.work, params, report)
    for k, v in sorted(report["fit_error_pct"].items()):
        print(f"fit_{k}_pct = {v:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
