import math
import sys

from gmid import CORNERS, Lookup
from passives import cmim_side, rhigh_length

# BUDGETS
ZT_TARGET_DBOHM = 76.5          # whole chain at tt, against 72 locked at every corner
RGC_CURRENT_GAIN = 0.95
I_PHOTO_AVG = 12e-6
I_ONE_LEVEL = 21.5e-6
SWITCH_OVER_ONE = 1.5           # full switch of cml_buf over the "1" level
F_GAIN2_MIN = 1.2e9            # by equation (1) of Park, Lee and Yoo
F_LSHIFT_MIN = 2.5e9
F_CML_MIN = 5e9
MARGIN = 0.05                   # Vds - Vdsat of every saturated device
POWER_MA = {"gain2 (both halves)": 1.8, "lshift": 2.2, "cml_buf": 6.0}
ONE_OVER_REACH_MAX = 0.7        # "1" level over each compressing stage's reach (eye jitter)

# CONSTANTS
VDS_GRID = (0.2, 0.4, 0.6)
VSB_GRID = (0.0, 0.2, 0.4)
RSH = {"tt": 260.0, "ss_hot": 286.0, "ss_cold": 286.0, "ff_cold": 234.0}   # rppd ohm/sq
R_END_UM = 55.0                 # rppd head resistance of both ends at w = 1 um, ohm
Z1, Z2 = 0.34, 0.38             # kit finger geometry, um
C_MIM = 1.5e-15                 # F/um^2
R_TERM_HALF = 50.0
C_PAD = 0.7e-12
C_WIRE_OUT = 12e-15
C_WIRE_LOP = 5e-15

# BIAS LINES (from bias)
J_VBN, L_VBN = 50e-6 / 5.0, 0.5     # nMOS diode 50 uA at W = 5 um
J_VBP, L_VBP = 50e-6 / 10.0, 0.5    # pMOS diode 50 uA at W = 10 um

# RGC INPUT SEEN AT d1 (M1 and I1 of sizing/rgc_core.py)
I_M1, GMID_M1, L_M1 = 0.3e-3, 18.0, 0.2
C_D1_OTHER = 80e-15             # I1 (L >= 1 um, gm/ID 5), wire and R_f end

# GAIN2
# The loads are fixed pMOS sources, and the differential load is R_L between the halves. A load
# tied to vdd by a diode (the TLC load) passed gm of vdd ripple into x2's common mode, which R_f
# carries to d1 and M1's gds to the input. A source passes only its gds.
L5, GMID5, I5 = 0.13, 9.5, 0.60e-3  # twice the area at the same Vgs: gain2's offset sets the d1 share
L7, GMID7, I_BN = 0.3, 9.0, 25e-6     # M7 and its vbl diode XMbp share L and finger
A_GAIN2 = 6.4                   # gm5 (R_L/2 || r_o) at tt, from the ac bench's bandwidth at ss_hot
R_F = 3300.0                     # down from 3.8 kOhm for bandwidth with the drawn core
C_DECOUPLE_SIDE = 18.0          # um, cap_cmim of the M7 gate line
A_B_RGC = 3.0                   # booster gain of the RGC input, for M1's share of the supply path
F_PSRR = 100e6

# LSHIFT
I_LINE, J_TAIL = 25e-6, 1.05e-6     # local tail line from vbp, L = 0.5
I_TAIL_LS = 0.45e-3
L_PAIR_LS, GMID_PAIR_LS = 0.2, 17.5
L_CASC, GMID_CASC = 0.2, 11.0
I_BLEED = 50e-6
R_D = 1000.0
R_CASC_FILTER, C_CASC_FILTER = 40e3, 2e-12      # cascode gates on a filtered vdd
R_TAIL_FILTER, C_TAIL_FILTER = 20e3, 2e-12      # tail line filtered after its diode

# CML_BUF
I_PD, L_PD, GMID_PD = 1.2e-3, 0.13, 11.0
R_P = 200.0
R_DP, C_DP = 97.0, 2.7e-12      # pre-driver degeneration and its zero
I_TAIL, L_OUT, GMID_OUT = 8e-3, 0.13, 9.0
R_L = 97.5
R_LINE, C_LINE = 10e3, 1e-12    # cml_buf's own tail line, filtered from vbn


class Tables:
    """Both devices at one corner, interpolated in Vds and Vsb (Vds held to the grid)."""

    def __init__(self, corner):
        process, temp, self.vdd = CORNERS[corner]
        self.grid = {dev: {(d, b): Lookup(dev, corner=process, temp=temp, vds=d, vsb=b)
                           for d in VDS_GRID for b in VSB_GRID} for dev in ("nmos", "pmos")}

    def at(self, dev, vgs, vds, vsb, l):
        def lin(xs, x, f):
            i = 0 if x < xs[1] else 1
            lo, hi = f(xs[i]), f(xs[i + 1])
            w = (x - xs[i]) / (xs[i + 1] - xs[i])
            return {k: lo[k] + w * (hi[k] - lo[k]) for k in lo}
        vds = min(max(vds, VDS_GRID[0]), VDS_GRID[-1])
        return lin(VSB_GRID, vsb, lambda b: lin(VDS_GRID, vds, lambda d: self.grid[dev][(d, b)].at_vgs(vgs, l)))

    def vgs(self, dev, j, vds, vsb, l):
        return bisect(lambda v: self.at(dev, v, vds, vsb, l)["id_per_um"] - j, 0.05, 1.3)


def bisect(f, lo, hi, steps=30):
    flo = f(lo)
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        fmid = f(mid)
        if (fmid > 0) == (flo > 0):
            lo, flo = mid, fmid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def width(i, j, step=0.5):
    return max(step, round(i / j / step) * step)


def rppd_length(r, w):
    return round((r - R_END_UM / w) / RSH["tt"] * (w + 0.006), 2)


def junctions(w, ng):
    """Source and drain areas (um^2) and perimeters (um) of ng fingers from the kit's finger
    geometry."""
    wf = w / ng
    if ng % 2:
        area = wf * (Z1 + (ng - 1) / 2 * Z2)
        perim = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return area, area, perim, perim
    return (wf * (2 * Z1 + (ng - 2) / 2 * Z2), wf * Z2 / 2 * ng,
            2 * (wf * (2 + (ng - 2) / 2) + 2 * Z1 + (ng - 2) / 2 * Z2), (wf + Z2) * ng)


def density(t, dev, gm_id, l):
    return t.grid[dev][(0.4, 0.0)].at_gmid(gm_id, l)


def cap_in(p, w, miller):
    """Input capacitance (F) of W um of a device, with its gate-drain overlap times 1 + miller."""
    return w * (p["cgs_per_um"] + p["cgsol_per_um"] + p["cgdol_per_um"] * (1 + miller))


# SIZES FROM THE TABLES AT TT
def size(t):
    """Type, W (um), L (um) and fingers of every device."""
    s = {}

    # gain2
    p5 = density(t, "nmos", GMID5, L5)
    s["XM5"] = ("nmos", width(I5, p5["id_per_um"]), L5, 4)
    pbp = density(t, "pmos", GMID7, L7)
    s["XMbp"] = ("pmos", width(I_BN, pbp["id_per_um"]), L7, 1)
    s["XM7"] = ("pmos", round(s["XMbp"][1] * I5 / I_BN), L7, round(I5 / I_BN))
    s["XMbn"] = ("nmos", I_BN / J_VBN, L_VBN, 1)

    # lshift
    s["XMb"] = ("pmos", I_LINE / J_VBP, L_VBP, 1)
    s["XMd"] = ("nmos", round(I_LINE / J_TAIL), 0.5, 2)
    s["XMt_ls"] = ("nmos", s["XMd"][1] / 2 * round(I_TAIL_LS / I_LINE * 2), 0.5, round(I_TAIL_LS / I_LINE * 2))
    s["XM1_ls"] = ("nmos", width(I_TAIL_LS / 2, density(t, "nmos", GMID_PAIR_LS, L_PAIR_LS)["id_per_um"], 4), L_PAIR_LS, 8)
    s["XM3_ls"] = ("nmos", width(I_TAIL_LS / 2 - I_BLEED, density(t, "nmos", GMID_CASC, L_CASC)["id_per_um"], 1), L_CASC, 2)
    s["XM5_ls"] = ("pmos", I_BLEED / J_VBP, L_VBP, 2)

    # cml_buf
    s["XMpt"] = ("nmos", I_PD / 2 / J_VBN, L_VBN, round(I_PD / 2 / J_VBN / 5))
    s["XMp1"] = ("nmos", width(I_PD / 2, density(t, "nmos", GMID_PD, L_PD)["id_per_um"], 5.5), L_PD, 6)
    s["XMt"] = ("nmos", I_TAIL / J_VBN, L_VBN, round(I_TAIL / J_VBN / 5))
    s["XM1"] = ("nmos", width(I_TAIL / 2, density(t, "nmos", GMID_OUT, L_OUT)["id_per_um"], 5), L_OUT, 24)
    return s


# DC LEVELS AND MARGINS AT ONE CORNER (balanced, no photocurrent)
def operate(t, corner, s):
    vdd, r = t.vdd, RSH[corner] / RSH["tt"]
    w = {k: v[1] for k, v in s.items()}
    at = t.at

    # bias lines
    vbn = bisect(lambda x: at("nmos", x, x, 0, L_VBN)["id_per_um"] - J_VBN, 0.2, 1.0)
    vbp = bisect(lambda x: at("pmos", x, x, 0, L_VBP)["id_per_um"] - J_VBP, 0.2, 1.2)
    i_bn = w["XMbn"] * at("nmos", vbn, 0.6, 0, L_VBN)["id_per_um"]
    vsg_c = t.vgs("pmos", i_bn / w["XMbp"], 0.6, 0, L7)

    # gain2 with d1 = x2, which the common-mode loop sets: M5 carries the sources' current
    def balance(v):
        return (w["XM5"] * at("nmos", v, v, 0, L5)["id_per_um"]
                - w["XM7"] * at("pmos", vsg_c, vdd - v, 0, L7)["id_per_um"])
    x2 = bisect(balance, 0.35, 1.0)
    op = {"XM5": ("nmos", x2, x2, 0), "XM7": ("pmos", vsg_c, vdd - x2, 0),
          "XMbp": ("pmos", vsg_c, vsg_c, 0), "XMbn": ("nmos", vbn, vdd - vsg_c, 0)}

    # lshift, a telescopic pair on a local tail line with cascode gates at vdd
    i_line = w["XMb"] * at("pmos", vbp, vdd - 0.35, 0, L_VBP)["id_per_um"]
    vbt = t.vgs("nmos", i_line / w["XMd"], 0.3, 0, 0.5)
    i_pair, tl = 0.5 * w["XMt_ls"] * i_line / w["XMd"], 0.2
    for _ in range(3):
        tl = bisect(lambda n: x2 - n - t.vgs("nmos", i_pair / w["XM1_ls"], 0.3, n, L_PAIR_LS), 0.0, x2)
        i_pair = 0.5 * w["XMt_ls"] * at("nmos", vbt, tl, 0, 0.5)["id_per_um"]
    i_casc = i_pair - I_BLEED
    src = bisect(lambda n: vdd - n - t.vgs("nmos", i_casc / w["XM3_ls"], 0.3, n, L_CASC), 0.0, vdd)
    lop = vdd - r * R_D * i_casc
    op.update({"XMb": ("pmos", vbp, vdd - vbt, 0), "XMd": ("nmos", vbt, vbt, 0),
               "XMt_ls": ("nmos", vbt, tl, 0), "XM1_ls": ("nmos", x2 - tl, src - tl, tl),
               "XM3_ls": ("nmos", vdd - src, lop - src, src), "XM5_ls": ("pmos", vbp, vdd - src, 0)})

    # cml_buf pre-driver and output pair
    tp = bisect(lambda n: lop - n - t.vgs("nmos", I_PD / 2 / w["XMp1"], 0.4, n, L_PD), 0.0, lop)
    pp = vdd - r * R_P * I_PD / 2
    tl_out = bisect(lambda n: pp - n - t.vgs("nmos", I_TAIL / 2 / w["XM1"], 0.4, n, L_OUT), 0.0, pp)
    out = vdd - r * R_L * I_TAIL / 2
    op.update({"XMpt": ("nmos", vbn, tp, 0), "XMp1": ("nmos", lop - tp, pp - tp, tp),
               "XMt": ("nmos", vbn, tl_out, 0), "XM1": ("nmos", pp - tl_out, out - tl_out, tl_out)})

    # devices and margins
    dev = {k: at(v[0], v[1], v[2], v[3], s[k][2]) for k, v in op.items()}
    margin = {k: op[k][2] - dev[k]["vdsat"] for k in op}
    levels = {"d1": x2, "x2": x2, "tail lshift": tl, "lop": lop,
              "tail pre-driver": tp, "pre-driver out": pp, "tail cml_buf": tl_out, "out": out,
              "I5 mA": 1e3 * w["XM5"] * dev["XM5"]["id_per_um"]}
    return dev, margin, levels, r


def main():
    try:
        tables = {c: Tables(c) for c in CORNERS}
    except (FileNotFoundError, ValueError) as err:
        print(f"back_end: cannot read the gm/ID tables: {err}", file=sys.stderr)
        return 1
    s = size(tables["tt"])
    ops = {c: operate(tables[c], c, s) for c in CORNERS}
    dev, _, levels, _ = ops["tt"]
    gm = {k: s[k][1] * dev[k]["gm_per_um"] for k in dev}
    gds = {k: s[k][1] * dev[k]["gds_per_um"] for k in dev}
    cur = {k: s[k][1] * dev[k]["id_per_um"] for k in dev}

    # GAIN AND POLES AT TT
    # capacitance at d1
    p_m1 = density(tables["tt"], "nmos", GMID_M1, L_M1)
    w_m1 = I_M1 / p_m1["id_per_um"]
    c_d1 = C_D1_OTHER + w_m1 * (p_m1["cgdol_per_um"] + 0.5 * p_m1["cjd_per_um"])

    # gain2: R_L for A_GAIN2, bandwidth by equation (1)
    r_l = 2 / (gm["XM5"] / A_GAIN2 - gds["XM7"] - gds["XM5"])
    g_load = 2 / r_l + gds["XM7"] + gds["XM5"]
    a = gm["XM5"] / g_load
    zt_g2 = R_F * (gm["XM5"] * R_F - 1) / ((gm["XM5"] + g_load) * R_F)
    c_gs5 = s["XM5"][1] * (dev["XM5"]["cgs_per_um"] + dev["XM5"]["cgsol_per_um"])
    c_gd5 = s["XM5"][1] * dev["XM5"]["cgdol_per_um"]
    f_g2 = (1 + a) / (2 * math.pi * R_F * (c_d1 + c_gs5 + c_gd5 * (1 + a)))

    # lshift, pre-driver and output stage
    g_ls = gm["XM1_ls"] * R_D
    g_pd = gm["XMp1"] * R_P / (1 + gm["XMp1"] * R_DP / 2)
    f_zero = 1 / (2 * math.pi * R_DP * C_DP)
    r_out = R_L * R_TERM_HALF / (R_L + R_TERM_HALF)
    g_out = gm["XM1"] * r_out
    c_pd = cap_in(dev["XMp1"], s["XMp1"][1], g_pd)
    c_lop = c_pd + s["XM3_ls"][1] * (dev["XM3_ls"]["cgdol_per_um"] + dev["XM3_ls"]["cjd_per_um"]) + C_WIRE_LOP
    c_out_in = cap_in(dev["XM1"], s["XM1"][1], g_out)
    c_pp = c_out_in + s["XMp1"][1] * (dev["XMp1"]["cgdol_per_um"] + dev["XMp1"]["cjd_per_um"])
    c_out = C_PAD + C_WIRE_OUT + s["XM1"][1] * (dev["XM1"]["cgdol_per_um"] + dev["XM1"]["cjd_per_um"])

    # chain
    zt = RGC_CURRENT_GAIN * zt_g2 * g_ls * g_pd * g_out
    zt_db = 20 * math.log10(zt)
    switch = I_TAIL * r_out
    power = {"gain2 (both halves)": 2e3 * (cur["XM5"] + cur["XMbn"]),
             "lshift": 1e3 * (cur["XMt_ls"] + cur["XMb"]),
             "cml_buf": 1e3 * (2 * cur["XMpt"] + cur["XMt"])}


    # REPORT
    print("Back end of dhara-front: sizes from the gm/ID tables (build/gmid), looked up at tt, Vds 0.4 V")
    print(f"  bias lines: vbn {J_VBN * 1e6:.0f} uA/um, vbp {J_VBP * 1e6:.0f} uA/um, both at L = 0.5 um")
    print(f"  C_d1 = {C_D1_OTHER * 1e15:.0f} fF + M1 drain ({w_m1:.0f} um at gm/ID {GMID_M1:g}) = {c_d1 * 1e15:.0f} fF")
    print()
    print("SIZES")
    role = {"XM5": "gain2 M5, d1 window", "XM7": "gain2 load source on vbl",
            "XMbp": "gain2 M7 gate line (diode)", "XMbn": "gain2 M7 line current", "XMb": "lshift local tail line (from vbp)", "XMd": "lshift tail line diode",
            "XMt_ls": "lshift tail (Vdsat floor)", "XM1_ls": "lshift pair (gain, x2 load)", "XM3_ls": "lshift cascode (Miller on x2)",
            "XM5_ls": "lshift bleed (R_D gain)", "XMpt": "pre-driver tail, each side", "XMp1": "pre-driver pair (lshift pole)",
            "XMt": "cml_buf tail, full switch", "XM1": "cml_buf pair (input CM at ss_cold)"}
    for k, (typ, w, l, ng) in s.items():
        a_s, a_d, p_s, p_d = junctions(w, ng)
        print(f"  {k:7s} {typ} W = {w:6.1f} um  L = {l:.2f} um  ng = {ng:3d}  gm/ID = {dev[k]['gm_id']:5.1f}"
              f"  I = {cur[k] * 1e3:6.3f} mA  as {a_s:.3g}p ad {a_d:.3g}p ps {p_s:.3g}u pd {p_d:.3g}u  {role[k]}")
    for name, r, wr in (("XRF", R_F, 1.0), ("XRL", r_l, 1.0), ("XRd", R_D, 1.0), ("XRp", R_P, 2.0), ("XRdp", R_DP, 2.0), ("XRp/XRn", R_L, 4.0)):
        print(f"  {name:7s} rppd {r:6.0f} ohm  w = {wr:.1f} um  l = {rppd_length(r, wr):.2f} um")
    for name, r, c, role_rc in (("XRf/XCf", R_CASC_FILTER, C_CASC_FILTER, "lshift cascode gates"),
                                ("XRt/XCt", R_TAIL_FILTER, C_TAIL_FILTER, "lshift tail line"),
                                ("XRl/XCl", R_LINE, C_LINE, "cml_buf tail line from vbn")):
        print(f"  {name:7s} rhigh {r / 1e3:.0f} kohm w = 0.5 um l = {rhigh_length(r, 0.5):.2f} um, cap_cmim {cmim_side(c):.1f} um"
              f" square = {c * 1e12:.1f} pF: {role_rc}, corner {1 / (2 * math.pi * r * c) / 1e6:.1f} MHz")
    print(f"  XCdp    cap_cmim {cmim_side(C_DP):.1f} um square = {C_DP * 1e12:.1f} pF across XRdp: zero at {f_zero / 1e6:.0f} MHz")
    side = C_DECOUPLE_SIDE
    print(f"  XCb     cap_cmim {side:.0f} x {side:.0f} um = {side * side * C_MIM * 1e12:.2f} pF, "
          f"line pole {gm['XMbp'] / (2 * math.pi * side * side * C_MIM) / 1e6:.0f} MHz")
    print()
    print("GAIN, POLES AND POWER AT TT")
    print(f"  gain2    A = {a:.2f}  Zt = {zt_g2:.0f} ohm  eq. (1) f = {f_g2 / 1e6:.0f} MHz  (C_gs5 {c_gs5 * 1e15:.0f} fF, C_gd5 {c_gd5 * 1e15:.1f} fF)")
    print(f"  lshift   gain = {g_ls:.2f}  pole = {1 / (2 * math.pi * R_D * c_lop) / 1e9:.2f} GHz (C_lop {c_lop * 1e15:.0f} fF, at least {F_LSHIFT_MIN / 1e9:g})")
    print(f"  pre-drv  gain = {g_pd:.2f} at DC, {gm['XMp1'] * R_P:.2f} above {(1 + gm['XMp1'] * R_DP / 2) * f_zero / 1e6:.0f} MHz"
          f"  pole = {1 / (2 * math.pi * R_P * c_pp) / 1e9:.2f} GHz (C {c_pp * 1e15:.0f} fF)")
    print(f"  cml_buf  gain = {g_out:.2f}  pole = {1 / (2 * math.pi * r_out * c_out) / 1e9:.2f} GHz (at least {F_CML_MIN / 1e9:g})")
    print(f"  chain    Zt = {zt_db:.1f} dBohm balanced, small signal (target {ZT_TARGET_DBOHM})")
    one = I_ONE_LEVEL * 10 ** (ZT_TARGET_DBOHM / 20)
    print(f"  swing    full switch {switch * 1e3:.0f} mV = {switch / one:.2f} x the 1 level at {ZT_TARGET_DBOHM} dBohm"
          f" ({one * 1e3:.0f} mV, at least {SWITCH_OVER_ONE})")
    if switch / one < SWITCH_OVER_ONE:
        print(f"MISS full switch of cml_buf: {switch / one:.2f} x the 1 level")
    reach = {"pre-driver": (one / g_out, I_PD * R_P), "cml_buf": (one, switch)}
    for k, (level, full) in reach.items():
        print(f"  compress {k:10s} 1 level {level * 1e3:.0f} mV of {full * 1e3:.0f} mV reach = {level / full:.2f}"
              f" (at most {ONE_OVER_REACH_MAX})")
        if level / full > ONE_OVER_REACH_MAX:
            print(f"MISS {k} reach: the 1 level is {level / full:.2f} of it")
    print(f"  offset   {I_PHOTO_AVG * 1e6:.0f} uA average moves x2 by {I_PHOTO_AVG * zt_g2 * 1e3:.0f} mV on the photodiode half")
    for k, v in power.items():
        print(f"  power    {k:20s} {v:5.2f} mA (budget {POWER_MA[k]:.1f})")
    short = {"gain2 bandwidth by equation (1)": (f_g2, F_GAIN2_MIN),
             "lshift pole": (1 / (2 * math.pi * R_D * c_lop), F_LSHIFT_MIN),
             "cml_buf output pole": (1 / (2 * math.pi * r_out * c_out), F_CML_MIN)}
    short.update({f"{k} current": (-v, -POWER_MA[k]) for k, v in power.items()})
    for k, (value, budget) in short.items():
        if value < budget:
            print(f"SHORT {k}: {abs(value) / (1e9 if budget > 0 else 1):.2f} against {abs(budget) / (1e9 if budget > 0 else 1):.2f}"
                  f" {'GHz' if budget > 0 else 'mA'}")
    print()
    print("DC LEVELS (V)")
    for c in CORNERS:
        print(f"  {c:8s} " + "  ".join(f"{k} {v:.3f}" for k, v in ops[c][2].items()))
    print()
    print("VDS - VDSAT (V)")
    misses = 0
    for k in s:
        row = "  ".join(f"{c} {ops[c][1][k]:+.3f}" for c in CORNERS)
        print(f"  {k:7s} {row}")
        for c in CORNERS:
            if ops[c][1][k] < MARGIN:
                print(f"MISS {k} at {c}: Vds - Vdsat = {ops[c][1][k]:.3f} V (at least {MARGIN})")
                misses += 1
    print(f"\n{misses} margin misses")

    # GAIN2 SUPPLY PATH
    # vbl follows vdd, so a load source passes its gds and drain capacitance into x2's common mode.
    # That mode reaches d1 through R_f, where gain2's own loop holds it near i/gm5, and the input
    # through M1's gds over gm1 (1 + A_b).
    print()
    print(f"GAIN2 SUPPLY PATH AT {F_PSRR / 1e6:.0f} MHz (per volt of vdd, one half)")
    print(f"  {'corner':8s} {'source uA':>9s} {'diode uA':>9s} {'d1 mV':>6s} {'v(in) dB':>8s}")
    w = 2 * math.pi * F_PSRR
    for c in CORNERS:
        d = ops[c][0]
        i_src = abs(complex(s["XM7"][1] * d["XM7"]["gds_per_um"], w * s["XM7"][1] * d["XM7"]["cdd_per_um"]))
        i_diode = s["XM7"][1] * d["XM7"]["gm_per_um"]
        v_d1 = i_src / (s["XM5"][1] * d["XM5"]["gm_per_um"])
        p_m1 = density(tables[c], "nmos", GMID_M1, L_M1)
        v_in = v_d1 * p_m1["gds_per_um"] / p_m1["gm_per_um"] / (1 + A_B_RGC)
        print(f"  {c:8s} {i_src * 1e6:9.1f} {i_diode * 1e6:9.1f} {v_d1 * 1e3:6.1f} {20 * math.log10(v_in):8.1f}")
    print("  The diode column is what the same device would pass as a diode-connected (TLC) load.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
