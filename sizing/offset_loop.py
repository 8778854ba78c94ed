import math
import sys

from gmid import CORNERS, point
from passives import cmim_side, rhigh_length, rppd_length

kB = 1.380649e-23
T0 = 273.15

# BUDGET LINES
I_S = 20e-6                 # each sink's common-mode current
RANGE = 40e-6               # differential range of the sinks about I_S
NEED = 12e-6 + 3 * 5e-6     # average photocurrent and three sigma of the input-referred offset
NOISE_MAX = 60e-9           # both sinks, input-referred, F1 to F2
F1, F2 = 10e6, 700e6
FHP = (0.35e6, 1.0e6)       # low cutoff of the transimpedance, every corner
FHP_AIM = (0.45e6, 0.9e6)
PM_MIN = 60.0
OFFSET_MAX = 10e-3          # residual differential output offset, worst mismatch sample
C_D1_MAX = 10e-15
SUPPLY_MAX = 0.3e-3
MARGIN = 0.05
I_PD = 12e-6

# TRANSIMPEDANCE AT BALANCE
# Differential output over inp current at 10 MHz with the loop closed, read from the ac bench on
# the schematic (signoff sim signoff/rgc_tia.toml ac --schematic). A current at d1 sees the same Zt.
ZT_DBOHM = {"tt": 78.96, "ss_hot": 77.74, "ss_cold": 80.42, "ff_cold": 79.13}

# OUTPUT COMMON MODE
# Read from the margins bench (make margins, schematic, out_cm) with the loop closed and the back
# end balanced. sizing/back_end.py puts it up to 49 mV away, which matters because the pair's tail
# sits under it.
OUT_CM = {"tt": 0.799, "ss_hot": 0.679, "ss_cold": 0.691, "ff_cold": 0.920}

# PASSIVES AT THE CORNERS
RPPD = {"tt": 1.0, "ss_hot": 1.1, "ss_cold": 1.1, "ff_cold": 0.9}
RHIGH = {"tt": 1.0, "ss_hot": 1700 / 1360, "ss_cold": 1700 / 1360, "ff_cold": 1020 / 1360}
RHIGH_TC = (-2300e-6, 2.1e-6)
CMIM = {"tt": 1.0, "ss_hot": 1.1, "ss_cold": 1.1, "ff_cold": 0.9}
A_VT = {"nmos": 3.9e-3, "pmos": 2.2e-3}     # V um, the kit's mismatch library
RPPD_SMM = 0.015                            # relative, for 1 um2
RHIGH_SMM = 0.05

# DEVICES (type, W um, L um, ng)
SINK = ("nmos", 6.0, 1.0, 6)            # one unit a 1 um finger, so that a unit copies a sixth
R_SINK = 7.5e3                          # rppd w 0.5
UNIT = ("nmos", 1.0, 1.0, 1)            # common-mode sense, one sink finger
R_UNIT = 6 * R_SINK
TAIL = ("nmos", 5.0, 0.5, 1)            # one finger of the vbn diode
I_TAIL = 50e-6
PAIR = ("nmos", 60.0, 1.0, 6)           # weak inversion for 0.65 V headroom at ss_cold, area for matching
R_PAIR = 3.6e3                          # rhigh at each source, whose -2300 ppm/K offsets the fall of Zt at 85 C
W_RPAIR = 4.0                           # um, area for matching
LOAD_F = 4.0                            # pMOS finger, weak inversion for the pair's margin
N_DIODE, N_CROSS, N_OUT = 10, 5, 2      # load diode, cross-coupled device, output, fingers a side
L_P = 1.0                               # loads and outputs, for the a/b pole above 30 MHz
L_LINE = 2.0                            # the units' pMOS line and its copies
NS = ("nmos", 2.0, 2.0, 2)              # output sinks on the common-mode line, 1.67 uA a finger
R_NS = 60e3                             # rhigh, 0.2 V drop, output resistance for the DC gain
ND_FINGERS, PC_FINGERS = 2, 2           # common-mode line diode, units' pMOS diode (4 um fingers)
R_FILTER = 10e3                         # rhigh, each input
C_LOOP_SIDE = 36.2                      # cap_cmim, two, antiparallel between the sink gates
C_CM = 0.5e-12                          # cap_cmim from each sink gate to vss, the common-mode line's own pole
C_GATE_OTHER = 80e-15                   # each sink gate's sink, wire (20 fF), unit and drains
VBS_WIRE = 25e-15                       # the vbs line to bias, 250 um
SHARE = ("nmos", 1.0, 1.0, 1)           # bias, the sinks' share into the vbi diode
VBI_RATIO = 6                           # I1 over the vbi diode's current (sizing/rgc_core.py)


def rhigh_factor(c):
    dt = CORNERS[c][1] - 27
    return RHIGH[c] * (1 + RHIGH_TC[0] * dt + RHIGH_TC[1] * dt * dt)


def kt4(c):
    return 4 * kB * (CORNERS[c][1] + T0)


def sigma_vt(dev, w, l):
    return A_VT[dev] / math.sqrt(w * l)


def back_end_levels():
    """d1 and the outputs' level at each corner, from sizing/back_end.py."""
    import back_end
    t_tt = back_end.Tables("tt")
    sizes = back_end.size(t_tt)
    out = {}
    for c in CORNERS:
        lv = back_end.operate(t_tt if c == "tt" else back_end.Tables(c), c, sizes)[2]
        out[c] = (lv["d1"], lv["out"])
    return out


def vbid_level(c):
    """Level of the vbi diode at a corner, from the sizes of I1 in sizing/rgc_core.py."""
    from rgc_core import I1, IB, W_I1
    vdd = CORNERS[c][2]
    return vdd - point("pmos", c, I1["l"], IB / W_I1, 0.75)["vgs"]


# EACH CORNER
def corner(c, d1, out_cm):
    vdd = CORNERS[c][2]
    kp, kh = RPPD[c], rhigh_factor(c)
    r_s = R_SINK * kp
    m = {}

    # sinks at common mode and range end
    js = I_S / SINK[1]
    qs = point("nmos", c, SINK[2], js, d1 - I_S * r_s, I_S * r_s)
    gate_cm = qs["vgs"] + I_S * r_s
    gm_s, gmb_s = qs["gm_per_um"] * SINK[1], qs["gmb_per_um"] * SINK[1]
    g_s = gm_s / (1 + (gm_s + gmb_s) * r_s)
    m["XMSp/XMSn"] = d1 - I_S * r_s - qs["vdsat"]
    i_hi = I_S + RANGE / 2
    q_hi = point("nmos", c, SINK[2], i_hi / SINK[1], d1 - i_hi * r_s, i_hi * r_s)
    range_margin = d1 - i_hi * r_s - q_hi["vdsat"]
    gate_hi = q_hi["vgs"] + i_hi * r_s

    # sink noise and capacitance at d1
    s_sink = (qs["sid_per_um"] * SINK[1] + kt4(c) / r_s * (gm_s * r_s) ** 2) / (1 + (gm_s + gmb_s) * r_s) ** 2
    noise = math.sqrt(2 * s_sink * (F2 - F1))
    c_d1 = SINK[1] * (qs["cgdol_per_um"] + qs["cjd_per_um"])

    # pair on its tail
    i_p = I_TAIL / 2
    jp = i_p / PAIR[1]
    j_load = i_p / ((N_DIODE + N_CROSS) * LOAD_F)
    q_load = point("pmos", c, L_P, j_load, 0.55)
    a = vdd - q_load["vgs"]
    # pair source, by fixed-point iteration
    src = 0.3
    for _ in range(30):
        qp = point("nmos", c, PAIR[2], jp, a - src, src)
        src = out_cm - qp["vgs"]
    tl = src - i_p * R_PAIR * kh
    qt = point("nmos", c, TAIL[2], I_TAIL / TAIL[1], tl)
    m["XT"] = tl - qt["vdsat"]
    m["XA/XB"] = a - src - qp["vdsat"]
    gm_p, gmb_p = qp["gm_per_um"] * PAIR[1], qp["gmb_per_um"] * PAIR[1]
    gm_eff = gm_p / (1 + (gm_p + gmb_p) * R_PAIR * kh)
    m["XPax/XPbx"] = q_load["vgs"] - q_load["vdsat"]

    # outputs, common-mode line and loop capacitor
    i_o = i_p * N_OUT / (N_DIODE + N_CROSS)
    swing = I_PD / 2 / g_s
    q_po = point("pmos", c, L_P, j_load, vdd - gate_cm)
    m["XPao/XPbo"] = vdd - gate_cm - swing - q_po["vdsat"]
    r_ns = R_NS * kh
    q_ns = point("nmos", c, NS[2], i_o / NS[1], gate_cm - i_o * r_ns, i_o * r_ns)
    m["XNp/XNn"] = gate_cm - swing - i_o * r_ns - q_ns["vdsat"]
    i_u = I_S / SINK[3]
    q_pc = point("pmos", c, L_LINE, 2 * i_u / (PC_FINGERS * LOAD_F), 0.55)
    vbs = vdd - q_pc["vgs"]
    v_u = i_u * R_UNIT * kp
    q_u = point("nmos", c, UNIT[2], i_u / UNIT[1], vbs - v_u, v_u)
    m["XUp/XUn"] = vbs - v_u - q_u["vdsat"]
    i_nd = i_u
    v_nd = i_nd * R_NS * NS[3] / ND_FINGERS * kh
    q_nd = point("nmos", c, NS[2], i_nd / ND_FINGERS, 0.45, v_nd)
    nd = q_nd["vgs"] + v_nd
    m["XPc2"] = vdd - nd - point("pmos", c, L_LINE, i_nd / LOAD_F, vdd - nd)["vdsat"]
    vbid = vbid_level(c)
    q_sa = point("nmos", c, SHARE[2], i_u / SHARE[1], vbid)
    m["XSa (bias)"] = vbid - q_sa["vdsat"]

    # loop gain
    gm_f = q_load["gm_per_um"] * LOAD_F
    g_ab = gm_f * (N_DIODE - N_CROSS) + qp["gds_per_um"] * PAIR[1] + q_load["gds_per_um"] * LOAD_F * (N_DIODE + N_CROSS)
    g_e = gm_eff * gm_f * N_OUT / (2 * g_ab)
    c_loop = (2 * C_LOOP_SIDE ** 2 * 1.5e-15 + C_CM / 2) * CMIM[c]
    zt = 10 ** (ZT_DBOHM[c] / 20)
    fu = zt * g_s * g_e / (2 * math.pi * c_loop)
    g_out = q_po["gds_per_um"] * N_OUT * LOAD_F + q_ns["gds_per_um"] * NS[1] / (
        1 + (q_ns["gm_per_um"] + q_ns["gmb_per_um"]) * NS[1] * r_ns)
    a0 = zt * g_s * g_e * 2 / g_out
    c_in = PAIR[1] * (qp["cgs_per_um"] + qp["cgsol_per_um"] + qp["cgdol_per_um"])
    f_filter = 1 / (2 * math.pi * R_FILTER * kh * c_in)
    gm_load = q_load["gm_per_um"] * LOAD_F
    c_a = (N_DIODE + N_CROSS + N_OUT) * LOAD_F * (q_load["cgg_per_um"] + q_load["cgsol_per_um"] + q_load["cgdol_per_um"])
    f_ab = gm_load * (N_DIODE - N_CROSS) / (2 * math.pi * c_a)
    pm = 90 - math.degrees(math.atan(fu / f_filter) + math.atan(fu / f_ab))

    # residual and own offsets
    residual = zt * I_PD / (1 + a0)
    gmid_eff = gm_eff / i_p
    gain_ab = (N_DIODE + N_CROSS) / (N_DIODE - N_CROSS)
    parts = {
        "pair": math.sqrt(2) * sigma_vt("nmos", PAIR[1], PAIR[2]),
        "pair degeneration": math.sqrt(2) * RHIGH_SMM / math.sqrt(W_RPAIR * rhigh_length(R_PAIR, W_RPAIR)) * i_p * R_PAIR * kh,
        "loads": math.sqrt(2) * sigma_vt("pmos", (N_DIODE + N_CROSS) * LOAD_F, L_P) * gm_load * (N_DIODE + N_CROSS) / gm_eff,
        "outputs": math.sqrt(2) * sigma_vt("pmos", N_OUT * LOAD_F, L_P) * q_po["gm_id"] / (gmid_eff * gain_ab),
        "output sinks": math.sqrt(2) * sigma_vt("nmos", NS[1], NS[2])
        / (1 / q_ns["gm_id"] + i_o * r_ns) / (gmid_eff * gain_ab),
    }
    sigma_os = math.sqrt(sum(v * v for v in parts.values()))

    # common-mode line, units into the pMOS diode, half into the line's diode, 1.5 x to the sinks
    g_u = q_u["gm_per_um"] / (1 + (q_u["gm_per_um"] + q_u["gmb_per_um"]) * R_UNIT * kp)
    g_cm = 2 * g_u / 2 * NS[3] / ND_FINGERS
    f_cm = g_cm / (2 * math.pi * (C_CM * CMIM[c] + C_GATE_OTHER))
    g_pc = q_pc["gm_per_um"] * PC_FINGERS * LOAD_F
    c_vbs = (PC_FINGERS + 2) * LOAD_F * (q_pc["cgg_per_um"] + q_pc["cgsol_per_um"] + q_pc["cgdol_per_um"]) + VBS_WIRE
    g_nd = q_nd["gm_per_um"] * ND_FINGERS / (1 + q_nd["gm_per_um"] * ND_FINGERS * R_NS * NS[3] / ND_FINGERS * kh)
    c_nd = (ND_FINGERS + 2 * NS[1]) * (q_nd["cgg_per_um"] + q_nd["cgsol_per_um"] + q_nd["cgdol_per_um"])
    f_line = min(g_pc / (2 * math.pi * c_vbs), g_nd / (2 * math.pi * c_nd))
    pm_cm = 90 - math.degrees(math.atan(f_cm / (g_pc / (2 * math.pi * c_vbs))) + math.atan(f_cm / (g_nd / (2 * math.pi * c_nd))))

    # supply and need margin
    supply = I_TAIL + 2 * i_o + 2 * i_u + i_nd + i_u + 2 * I_S
    need_swing = NEED / 2 / g_s
    need_ns = gate_cm - need_swing - i_o * r_ns - q_ns["vdsat"]
    return dict(out_cm=out_cm, d1=d1, gate_cm=gate_cm, gate_hi=gate_hi, range_margin=range_margin, need_ns=need_ns, g_s=g_s, noise=noise, c_d1=c_d1,
                tl=tl, a=a, gm_eff=gm_eff, g_e=g_e, c_loop=c_loop, fu=fu, a0=a0, f_filter=f_filter, f_ab=f_ab,
                pm=pm, residual=residual, parts=parts, sigma_os=sigma_os, g_cm=g_cm, f_cm=f_cm, f_line=f_line,
                pm_cm=pm_cm, supply=supply, gm_raw=gm_p,
                margins=m, swing=swing, vbs=vbs, vbid=vbid, gmid_pair=qp["gm_id"], i_o=i_o)


# PRINT
def main():
    misses = 0
    levels = back_end_levels()
    res = {c: corner(c, levels[c][0], OUT_CM[c]) for c in CORNERS}
    tt = res["tt"]

    # BUDGETS AND SIZES
    print("Offset-cancellation loop: sinks at d1, error amplifier on the outputs, loop capacitor at the sink gates")
    print(f"Budgets: range +-{RANGE * 1e6:.0f} uA about {I_S * 1e6:.0f} uA a sink, need {NEED * 1e6:.0f} uA; "
          f"sink noise {NOISE_MAX * 1e9:.0f} nA ({F1 / 1e6:.0f}-{F2 / 1e6:.0f} MHz); f_hp {FHP[0] / 1e6:g}-{FHP[1] / 1e6:g} MHz "
          f"(aim {FHP_AIM[0] / 1e6:g}-{FHP_AIM[1] / 1e6:g}); PM {PM_MIN:g} deg; offset {OFFSET_MAX * 1e3:g} mV; "
          f"{C_D1_MAX * 1e15:g} fF at d1; {SUPPLY_MAX * 1e3:g} mA")

    print("\nSIZES (gm/ID at tt)")
    rows = [
        ("XMSp/XMSn", SINK, I_S, "sinks at d1, six 1 um units; R_s for noise, range at 40 uA"),
        ("XT", TAIL, I_TAIL, "pair tail, one finger of the vbn diode"),
        ("XA/XB", PAIR, I_TAIL / 2, "pair, weak inversion for its headroom at 0.65 V; area for offset"),
        ("XPad/XPbd", ("pmos", N_DIODE * LOAD_F, L_P, N_DIODE), I_TAIL / 2 * N_DIODE / (N_DIODE + N_CROSS), "load diodes"),
        ("XPax/XPbx", ("pmos", N_CROSS * LOAD_F, L_P, N_CROSS), I_TAIL / 2 * N_CROSS / (N_DIODE + N_CROSS),
         "cross-coupled loads, gain (1 + rho)/(1 - rho) = 3 at rho 0.5"),
        ("XPao/XPbo", ("pmos", N_OUT * LOAD_F, L_P, N_OUT), tt["i_o"], "outputs into the sink gates"),
        ("XNp/XNn", NS, tt["i_o"], "output sinks on the common-mode line, degenerated for the DC gain"),
        ("XUp/XUn", UNIT, I_S / SINK[3], "common-mode sense, one sink unit each"),
        ("XPc", ("pmos", PC_FINGERS * LOAD_F, L_LINE, PC_FINGERS), 2 * I_S / SINK[3], "units' diode, the vbs line"),
        ("XPc2", ("pmos", LOAD_F, L_LINE, 1), I_S / SINK[3], "common-mode line current"),
        ("XNd", ("nmos", ND_FINGERS, L_LINE, ND_FINGERS), I_S / SINK[3], "common-mode line diode"),
        ("XSp", ("pmos", LOAD_F, L_LINE, 1), I_S / SINK[3], "bias: one finger of XPc on vbs, one sink unit's current"),
        ("XSd/XSa", SHARE, I_S / SINK[3], "bias: its mirror, the sinks' share I_s/6 into the vbi diode"),
    ]
    for name, (dev, w, l, ng), i, why in rows:
        j = i / w
        q = point(dev, "tt", l, j, 0.4)
        print(f"  {name:12s} {dev} W {w:5.1f} um L {l:3.1f} um ng {ng:2d}  I {i * 1e6:6.2f} uA  gm/ID {q['gm_id']:5.1f}  ; {why}")
    print(f"  XRSp/XRSn    R_s {R_SINK / 1e3:g} kOhm rppd w 0.5 l {rppd_length(R_SINK, 0.5)} um; units {R_UNIT / 1e3:g} kOhm "
          f"l {rppd_length(R_UNIT, 0.5)} um")
    print(f"  XRsa/XRsb    {R_PAIR / 1e3:g} kOhm rhigh w {W_RPAIR:g} l {rhigh_length(R_PAIR, W_RPAIR)} um: gm R "
          f"{tt['gm_raw'] * R_PAIR:.1f}, so the pair's gain follows 1/R, which rises at 85 C where Zt falls")
    print(f"  XRnp/XRnn    {R_NS / 1e3:g} kOhm rhigh w 0.5 l {rhigh_length(R_NS, 0.5)} um; XRnd "
          f"{R_NS * NS[3] / ND_FINGERS / 1e3:g} kOhm l {rhigh_length(R_NS * NS[3] / ND_FINGERS, 0.5)} um")
    print(f"  XRfp/XRfn    {R_FILTER / 1e3:g} kOhm rhigh w 0.5 l {rhigh_length(R_FILTER, 0.5)} um: the pair's input "
          f"capacitance stays off the outputs, its pole above 40 MHz")
    print(f"  XCLa/XCLb    cap_cmim {C_LOOP_SIDE} um square each, {2 * C_LOOP_SIDE ** 2 * 1.5e-3:.2f} pF between the sink "
          f"gates; with XCp/XCn {tt['c_loop'] * 1e12:.2f} pF for the difference")
    print(f"  XCp/XCn      cap_cmim {cmim_side(C_CM)} um square, {C_CM * 1e12:g} pF to vss: the common mode's own pole")

    # LEVELS, RANGE AND SINKS
    print("\nLEVELS (V) AND VDS - VDSAT (mV)")
    for c in CORNERS:
        r = res[c]
        print(f"{c:8s} out {r['out_cm']:.3f} d1 {r['d1']:.3f} sink gates {r['gate_cm']:.3f} (at 40 uA {r['gate_hi']:.3f}) "
              f"tail {r['tl']:.3f} a {r['a']:.3f} vbs {r['vbs']:.3f} vbid {r['vbid']:.3f}")
        parts = []
        for name, v in r["margins"].items():
            flag = "" if v >= MARGIN else " MISS"
            misses += bool(flag)
            parts.append(f"{name} {v * 1e3:.0f}{flag}")
        print("         " + ", ".join(parts))
    print(f"d1 and the outputs' level come from sizing/back_end.py. The margins are at the operating point with")
    print(f"{I_PD * 1e6:.0f} uA on inp: the sink gates then stand {tt['swing'] * 1e3:.0f} mV apart from their common mode at tt.")

    print("\nRANGE")
    for c in CORNERS:
        r = res[c]
        print(f"{c:8s} a sink at {(I_S + RANGE / 2) * 1e6:.0f} uA keeps {r['range_margin'] * 1e3:.0f} mV of Vds - Vdsat, its gate "
              f"{r['gate_hi']:.3f} V; at the {NEED * 1e6:.0f} uA need the lower output sink keeps {r['need_ns'] * 1e3:.0f} mV")
        if r["range_margin"] < 0:
            print(f"  MISS: the sink leaves saturation inside the range at {c}")
            misses += 1
    print("Near the need the lower output sink enters triode: the loop's DC gain falls there, not its sign.")

    print("\nSINKS")
    print(f"{'corner':8} {'G_s uS':>7} {'noise nA':>8} {'C_d1 fF':>7}")
    for c in CORNERS:
        r = res[c]
        print(f"{c:8} {r['g_s'] * 1e6:7.1f} {r['noise'] * 1e9:8.1f} {r['c_d1'] * 1e15:7.1f}")
        if r["noise"] > NOISE_MAX:
            print(f"  MISS: sink noise {r['noise'] * 1e9:.0f} nA at {c}")
            misses += 1
        if r["c_d1"] > C_D1_MAX:
            print(f"  MISS: {r['c_d1'] * 1e15:.1f} fF at d1 at {c}")
            misses += 1
    print("C_d1 is the sink's drain junction and gate overlap from the tables (10 um fingers); the gate is held by the loop capacitor.")

    # LOOP AND COMMON MODE
    print("\nLOOP (f_u = Zt G_s g / 2 pi C, the transimpedance's low cutoff)")
    print(f"{'corner':8} {'Zt dB':>6} {'g uS':>6} {'C pF':>5} {'f_u kHz':>7} {'A0':>5} {'filter MHz':>10} {'a/b MHz':>8} "
          f"{'PM deg':>6} {'res mV':>6} {'sigma mV':>8}")
    for c in CORNERS:
        r = res[c]
        print(f"{c:8} {ZT_DBOHM[c]:6.2f} {r['g_e'] * 1e6:6.1f} {r['c_loop'] * 1e12:5.2f} {r['fu'] / 1e3:7.0f} {r['a0']:5.0f} "
              f"{r['f_filter'] / 1e6:10.1f} {r['f_ab'] / 1e6:8.1f} {r['pm']:6.1f} {r['residual'] * 1e3:6.2f} "
              f"{r['sigma_os'] * 1e3:8.2f}")
        if not FHP[0] <= r["fu"] <= FHP[1]:
            print(f"  SHORT: f_u {r['fu'] / 1e3:.0f} kHz outside {FHP[0] / 1e3:.0f}-{FHP[1] / 1e3:.0f} kHz at {c}")
        if r["pm"] < PM_MIN:
            print(f"  MISS: phase margin {r['pm']:.0f} deg at {c}")
            misses += 1
        if r["residual"] + 3 * r["sigma_os"] > OFFSET_MAX:
            print(f"  MISS: residual offset {r['residual'] * 1e3:.1f} + 3 sigma {3 * r['sigma_os'] * 1e3:.1f} mV at {c}")
            misses += 1
    spread = max(r["fu"] for r in res.values()) / min(r["fu"] for r in res.values())
    print(f"f_u spreads {spread:.2f}:1 over the corners, against {FHP[1] / FHP[0]:.2f}:1 allowed. Zt, G_s and the pair's")
    print("gm/ID all fall at 85 C, and rppd and cap_cmim both rise at the slow corners; the pair's rhigh")
    print("degeneration takes back part of the temperature, and adds its own corner. Compare the page's f_u")
    print("with the ac bench's fhp_khz, which is the figure that counts.")
    print("\nCOMMON MODE OF THE SINK GATES (units, XPc, XPc2, XNd, output sinks)")
    for c in CORNERS:
        r = res[c]
        print(f"{c:8} g_cm {r['g_cm'] * 1e6:5.1f} uS, crossover {r['f_cm'] / 1e6:4.1f} MHz, line poles from "
              f"{r['f_line'] / 1e6:4.0f} MHz, margin {r['pm_cm']:4.0f} deg")
        if r["pm_cm"] < PM_MIN:
            print(f"  MISS: common-mode margin {r['pm_cm']:.0f} deg at {c}")
            misses += 1
    print(f"Without XCp/XCn the crossover would sit near {tt['g_cm'] / (2 * math.pi * C_GATE_OTHER) / 1e6:.0f} MHz, "
          f"at the line's poles.")
    print("Offset parts at tt (mV, 1 sigma): " + ", ".join(f"{k} {v * 1e3:.2f}" for k, v in tt["parts"].items()))
    print(f"Supply current at tt: {tt['supply'] * 1e3:.3f} mA, of which the sinks {2 * I_S * 1e3:.3f} mA through I1")
    if tt["supply"] > SUPPLY_MAX:
        print("  MISS: supply current")
        misses += 1
    print(f"vbi share: I_s/{VBI_RATIO} = {I_S / VBI_RATIO * 1e6:.2f} uA from one unit's current, so I1 = IB + I_s")

    print(f"\n{misses} miss(es)")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FileNotFoundError, ValueError) as e:
        print(f"offset_loop.py: error: {e}", file=sys.stderr)
        sys.exit(2)
