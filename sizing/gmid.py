import csv
import os

import numpy as np

# The tables come from the project's own ngspice sweep (sizing/gmid_tables.py), because pygmid's
# sweep does not reach into the kit's sg13_lv_* subcircuits.
HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "..", "build", "gmid")


class Lookup:
    """gm/ID table of one device at one corner, temperature, |Vds| and |Vsb|. Currents, small-signal
    values and capacitances are per um of W."""

    def __init__(self, dev, corner="tt", temp=27, vds=0.4, vsb=0.0, tables=TABLES):
        name = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}.get(dev, dev)
        path = os.path.join(tables, f"{name}.csv")
        if not os.path.exists(path):
            raise FileNotFoundError(f"{path} is missing: run `make gmid` first")
        self.rows = {}
        with open(path) as f:
            lines = (ln for ln in f if not ln.startswith("#"))
            for r in csv.DictReader(lines):
                if (r["corner"] != corner or float(r["temp"]) != temp or float(r["vds"]) != vds
                        or float(r["vsb"]) != vsb):
                    continue
                self.rows.setdefault(float(r["l_um"]), []).append({k: float(v) for k, v in r.items() if k != "corner"})
        if not self.rows:
            raise ValueError(f"no table rows for {name} {corner} {temp} C Vds={vds} Vsb={vsb}")
        self.lengths = sorted(self.rows)

    def _col(self, l, key):
        if l not in self.rows:
            raise ValueError(f"L = {l} um is not tabulated; tabulated: {self.lengths}")
        return np.array([r[key] for r in self.rows[l]])

    def at_vgs(self, vgs, l):
        """Every quantity at |Vgs| = vgs, L = l um (linear interpolation in Vgs)."""
        x = self._col(l, "vgs")
        return {k: float(np.interp(vgs, x, self._col(l, k))) for k in self.rows[l][0]}

    def at_density(self, id_per_um, l):
        """Every quantity at a drain current density (A per um of W), L = l um."""
        j = self._col(l, "id_per_um")
        vgs = self._col(l, "vgs")
        if not (j.min() <= id_per_um <= j.max()):
            raise ValueError(f"{id_per_um:g} A/um is outside the table at L = {l} um")
        return self.at_vgs(float(np.interp(np.log(id_per_um), np.log(np.maximum(j, 1e-30)), vgs)), l)

    def at_gmid(self, gm_id, l):
        """Every quantity at gm/ID = gm_id (S/A), on the strong-inversion side of the curve's peak."""
        g = self._col(l, "gm_id")
        vgs = self._col(l, "vgs")
        ok = (vgs > 0.15) & (g > 0)
        g, vgs = g[ok], vgs[ok]
        peak = int(np.argmax(g))
        g, vgs = g[peak:], vgs[peak:]          # gm/ID falls monotonically from here
        if not (g.min() <= gm_id <= g.max()):
            raise ValueError(f"gm/ID = {gm_id} is outside {g.min():.1f}..{g.max():.1f} at L = {l} um")
        v = float(np.interp(gm_id, g[::-1], vgs[::-1]))
        return self.at_vgs(v, l)


# LOCKED CORNERS (process, temperature in C, vdd in V)
CORNERS = {
    "tt": ("tt", 27, 1.2),
    "ss_hot": ("ss", 85, 1.08),
    "ss_cold": ("ss", 0, 1.08),
    "ff_cold": ("ff", 0, 1.32),
}


def at_corner(dev, corner, vds=0.4, vsb=0.0):
    """The Lookup of one of the locked corners."""
    process, temp, _ = CORNERS[corner]
    return Lookup(dev, corner=process, temp=temp, vds=vds, vsb=vsb)


# INTERPOLATION IN VDS AND VSB

VDS_GRID = (0.2, 0.4, 0.6)
VSB_GRID = (0.0, 0.2, 0.4)
_cache = {}


def _table(dev, corner, vds, vsb):
    key = (dev, corner, vds, vsb)
    if key not in _cache:
        _cache[key] = at_corner(dev, corner, vds=vds, vsb=vsb)
    return _cache[key]


def _bracket(grid, x):
    x = min(max(x, grid[0]), grid[-1])
    for a, b in zip(grid, grid[1:]):
        if x <= b:
            return a, b, (x - a) / (b - a)
    return grid[-2], grid[-1], 1.0


def point(dev, corner, l, id_per_um, vds=0.4, vsb=0.0):
    """Every quantity of a device at a current density, at one locked corner, interpolated
    linearly between the tabulated |Vds| and |Vsb| (clamped to the grid's ends)."""
    d0, d1, fd = _bracket(VDS_GRID, vds)
    b0, b1, fb = _bracket(VSB_GRID, vsb)
    corners = {(d, b): _table(dev, corner, d, b).at_density(id_per_um, l)
               for d in (d0, d1) for b in (b0, b1)}
    out = {}
    for k in corners[(d0, b0)]:
        lo = corners[(d0, b0)][k] * (1 - fb) + corners[(d0, b1)][k] * fb
        hi = corners[(d1, b0)][k] * (1 - fb) + corners[(d1, b1)][k] * fb
        out[k] = lo * (1 - fd) + hi * fd
    return out


# CAPACITANCES WITH OVERLAP

def cgs_total(q, w_um):
    """Gate-source capacitance with its overlap (F)."""
    return (q["cgs_per_um"] + q["cgsol_per_um"]) * w_um


def cgd_total(q, w_um):
    """Gate-drain capacitance with its overlap (F)."""
    return (q["cgd_per_um"] + q["cgdol_per_um"]) * w_um
