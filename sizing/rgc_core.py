"""RGC input of dhara-front, one half, and the core lines of `bias`: sizes from the gm/ID tables.

Run from sizing/ after `make gmid`. Prints every device's size, its reason, its Vds - Vdsat at the
four locked corners, the stack, the supply rejection at the input node, the RGC loop's Q, the input
pole and the input noise, all before any simulation. Exits non-zero when a table is missing or a
device has no margin at a corner (printed as MISS).
"""
import math
import sys

from passives import cmim_side, rhigh_length, rppd_length
from gmid import CORNERS, VDS_GRID, VSB_GRID, at_corner, cgd_total, cgs_total, point

kB = 1.380649e-23
T0 = 273.15

# BUDGET LINES
I2 = 0.30e-3            # booster current (noise, P3)
IB = 0.30e-3            # M1 and its sink IB (R_in, noise)
I_PD = 12e-6            # average photocurrent on inp
C_PD, R_PD, C_PAD = 1.0e-12, 25.0, 0.7e-12
A_B = 3.0               # booster gain gm2*R_b, for Q <= 1 (P4)
C_C = 1.0e-12           # coupling capacitor from the booster's drain to g1
R_G = 15e3              # g1's DC feed from vbg: R_g (1 + A_b) C_c sets the settling after power-up
R_F = 3.3e3             # gain2's R_f (back end's page)
K_REPLICA = 6           # core current / replica current in bias (replicas of one or two fingers)
W_SOURCE_VBG = 280.0    # XPg and XPw: pMOS L = 1 um at gm/ID 20 for 50 uA, Vdsat 0.12 V under vbg
MARGIN = 0.05           # least Vds - Vdsat of a saturated device
F1, F2 = 10e6, 700e6    # noise band
F_PSRR = 100e6
R_D = 120.0             # vdb's series rppd, 84 mV at the booster loads' 0.7 mA

# DEVICE CHOICES (gm/ID at tt, L, ng)
M2 = dict(dev="nmos", l=0.3, gmid=19, ng=12)     # booster: moderate inversion, low Vgs2 for headroom
M1 = dict(dev="nmos", l=0.2, gmid=18, ng=12)     # common gate: low Vgs1 and Vdsat (vbg headroom, M1 margin)
ML = dict(dev="pmos", l=1.0, gmid=5, ng=6)      # booster load: strong inversion, short W for little C to vdd
I1 = dict(dev="pmos", l=1.0, gmid=5, ng=6)      # I1: low gm for noise (P3), L = 1 um for a flat gds at d1
IBD = dict(dev="nmos", l=0.5, ng=6)             # IB: the iref diode's own L and finger, so the mirror is exact
VBN_DIODE = dict(l=0.5, w=5.0, i=50e-6)         # the iref diode in bias, one 5 um finger
VRB_DIODE = dict(l=0.5, gmid=10)                # R_b's quiet level
M5_EST = dict(l=0.13, gmid=10)                  # gain2's M5, for d1 (estimate of the back end's page)


def junctions(w, ng, z1=0.34, z2=0.38):
    """as, ad, ps, pd (um, um^2) of ng fingers, drain on the inner strips, as the kit computes them."""
    wf = w / ng
    if ng % 2:
        a = wf * (z1 + (ng - 1) / 2 * z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return a, a, p, p
    a_s = wf * (2 * z1 + max(0, (ng - 2) / 2) * z2)
    a_d = wf * z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2)
    p_d = (wf + z2) * ng
    return a_s, a_d, p_s, p_d


def snap(x, grid):
    return min(grid, key=lambda g: abs(g - x))


def width(spec, i, vds=0.4, vsb=0.0):
    """W (um, whole 0.1 um a finger) for current i at the spec's gm/ID at tt, on the nearest
    tabulated Vds and Vsb."""
    q = at_corner(spec["dev"], "tt", snap(vds, VDS_GRID), snap(vsb, VSB_GRID)).at_gmid(spec["gmid"], spec["l"])
    return math.ceil(i / q["id_per_um"] / spec["ng"] * 10) / 10 * spec["ng"]


# SIZES
W2 = width(M2, I2, vds=0.4)
in_tt = point("nmos", "tt", M2["l"], I2 / W2, 0.4)["vgs"]
W1 = width(M1, IB, vds=0.4, vsb=in_tt)
WL = width(ML, I2, vds=0.6)
W_I1 = width(I1, IB, vds=0.6)
vbn_tt = point("nmos", "tt", VBN_DIODE["l"], VBN_DIODE["i"] / VBN_DIODE["w"], 0.4)["vgs"]


W_IB = IB / (VBN_DIODE["i"] / VBN_DIODE["w"])       # exact mirror of the iref diode
I_VDB = I2 * (2 + 2 / K_REPLICA)                    # both loads, the vbb diode and vrb's source
gm2_tt = M2["gmid"] * I2
R_B = A_B / gm2_tt


# DC LEVELS AND MARGINS AT EVERY CORNER
def corner_levels(c):
    vdd = CORNERS[c][2]
    vbn = point("nmos", c, VBN_DIODE["l"], VBN_DIODE["i"] / VBN_DIODE["w"], vbn_tt)["vgs"]
    ib = IB
    i2 = ib * I2 / IB                       # the vg1 replica holds M2 at the design density ratio
    q2 = point("nmos", c, M2["l"], i2 / W2, 0.45)
    v_in = q2["vgs"]
    q1 = point("nmos", c, M1["l"], (ib - I_PD) / W1, 0.25, v_in)
    g1 = v_in + q1["vgs"]
    j5 = at_corner("nmos", "tt", vds=0.6).at_gmid(M5_EST["gmid"], M5_EST["l"])["id_per_um"]
    d1 = point("nmos", c, M5_EST["l"], j5, 0.6)["vgs"]
    j_rb = at_corner("nmos", "tt", vds=0.4).at_gmid(VRB_DIODE["gmid"], VRB_DIODE["l"])["id_per_um"]
    vrb = point("nmos", c, VRB_DIODE["l"], j_rb, 0.45)["vgs"]
    d2 = vrb
    vdb = vdd - I_VDB * R_D
    qL = point("pmos", c, ML["l"], i2 / WL, vdb - d2)
    qIB = point("nmos", c, IBD["l"], ib / W_IB, v_in)
    qI1 = point("pmos", c, I1["l"], ib / W_I1, vdd - d1)
    q2 = point("nmos", c, M2["l"], i2 / W2, d2)
    q1 = point("nmos", c, M1["l"], (ib - I_PD) / W1, d1 - v_in, v_in)
    devices = [
        ("XM2", q2, d2, "booster, C_gs2 <= C_T/3"),
        ("XM1", q1, d1 - v_in, "common gate, R_in"),
        ("XML", qL, vdb - d2, "booster load on vdb, supply rejection (P1)"),
        ("XIB", qIB, v_in, "input sink, noise (P3, P5)"),
        ("XI1", qI1, vdd - d1, "d1 source, noise (P3)"),
    ]
    j_rep = IB / W_I1
    vbid = vdd - point("pmos", c, I1["l"], j_rep, 0.75)["vgs"]
    vbb = vdb - point("pmos", c, ML["l"], i2 / WL, 0.75)["vgs"]
    devices += [
        ("XIBr", point("nmos", c, IBD["l"], ib / W_IB, vbid), vbid, "replica of IB, drain at vbid"),
        ("XPg", point("pmos", c, 1.0, IB / K_REPLICA / W_SOURCE_VBG, vdd - g1), vdd - g1, "vbg branch source"),
        ("XM2b", point("nmos", c, M2["l"], i2 / W2, vbb), vbb, "copy of M2 drawing vbb's current"),
        ("XPr", point("pmos", c, ML["l"], i2 / WL, vdb - vrb), vdb - vrb, "vrb branch source, a copy of XPb on vdb"),
    ]
    return dict(vdd=vdd, vdb=vdb, vbn=vbn, ib=ib, i2=i2, v_in=v_in, g1=g1, d1=d1, d2=d2, vrb=vrb,
                q1=q1, q2=q2, qL=qL, qIB=qIB, qI1=qI1, devices=devices)


levels = {c: corner_levels(c) for c in CORNERS}


# DC SOLVE OF ONE HALF
def density_at_vgs(dev, c, l, vgs, vds, vsb=0.0):
    """Drain current density (A/um) at |Vgs|, by bisection on the tables' density axis."""
    lo, hi = 1e-9, 1e-3
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        try:
            below = point(dev, c, l, mid, vds, vsb)["vgs"] < vgs
        except ValueError:              # past the table's end: above its densest point
            below = False
        if below:
            lo = mid
        else:
            hi = mid
    point(dev, c, l, lo, vds, vsb)      # raises when the answer lies outside the table
    return math.sqrt(lo * hi)


def dc_solve(c, i_pd):
    """in, g1 (= vbg), d2 and the booster's and load's currents of one half, from the replica stack
    in bias (M2 and M1 copies at their core densities) and the vbb copy of M2 at the replica's in."""
    lv = levels[c]
    vdd = lv["vdd"]
    vsg_w = 0.3
    for _ in range(30):
        vsg_w = point("pmos", c, 1.0, IB / K_REPLICA / W_SOURCE_VBG, vsg_w)["vgs"]
    ing, vbg = 0.35, 0.75
    for _ in range(30):
        i_rep = density_at_vgs("pmos", c, 1.0, vsg_w, vdd - vbg) * W_SOURCE_VBG
        ing = point("nmos", c, M2["l"], i_rep * K_REPLICA / W2, ing)["vgs"]
        vbg = ing + point("nmos", c, M1["l"], i_rep * K_REPLICA / W1, vbg - ing, ing)["vgs"]
    vdd = lv["vdb"]
    vsg_b = 0.7
    j_b = density_at_vgs("nmos", c, M2["l"], ing, vdd - vsg_b) * W2 / K_REPLICA / (WL / ML["ng"])
    for _ in range(30):
        vsg_b = point("pmos", c, ML["l"], j_b, vsg_b)["vgs"]
        j_b = density_at_vgs("nmos", c, M2["l"], ing, vdd - vsg_b) * W2 / K_REPLICA / (WL / ML["ng"])
    v_in, d2 = ing, lv["vrb"]
    for _ in range(40):
        v_in = vbg - point("nmos", c, M1["l"], (IB - i_pd) / W1, lv["d1"] - v_in, v_in)["vgs"]
        i2 = density_at_vgs("nmos", c, M2["l"], v_in, d2) * W2
        i_l = density_at_vgs("pmos", c, ML["l"], vsg_b, vdd - d2) * WL
        d2 = 0.5 * d2 + 0.5 * (lv["vrb"] + (i_l - i2) * R_B)
    return dict(ing=ing, vbg=vbg, v_in=v_in, d2=d2, i2=i2, i_l=i_l, vbb=vdd - vsg_b, i_rep=i_rep)


# SMALL SIGNAL AT A CORNER
def small_signal(c, c_source):
    lv = levels[c]
    q1, q2, qL, qIB, qI1 = lv["q1"], lv["q2"], lv["qL"], lv["qIB"], lv["qI1"]
    gm1, gm2 = q1["gm_per_um"] * W1, q2["gm_per_um"] * W2
    gmb1 = q1["gmb_per_um"] * W1
    r_d2 = 1 / (1 / R_B + q2["gds_per_um"] * W2 + qL["gds_per_um"] * WL)
    c_gs1 = cgs_total(q1, W1)
    c_gd1 = cgd_total(q1, W1)
    a_b = gm2 * r_d2 * C_C / (C_C + c_gs1 + c_gd1)   # the swing divides across C_c onto g1
    c_gs2 = cgs_total(q2, W2)
    c_gd2 = cgd_total(q2, W2)
    c_sb1 = q1["cjs_per_um"] * W1
    c_dib = (qIB["cjd_per_um"] + qIB["cgdol_per_um"]) * W_IB
    c_in = c_source + c_gs2 + c_sb1 + c_dib + c_gs1
    c_g1 = c_gs1 + c_gd1
    c_d2 = (c_gd2 + q2["cjd_per_um"] * W2 + (qL["cjd_per_um"] + qL["cgdol_per_um"]) * WL
            + C_C * c_g1 / (C_C + c_g1))
    p_in = gm1 / c_in
    p_b = 1 / (r_d2 * c_d2)
    q_loop = math.sqrt((1 + a_b) * p_in * p_b) / (p_in + p_b)
    r_in = 1 / (gm1 * (1 + a_b) + gmb1)
    return dict(gm1=gm1, gm2=gm2, a_b=a_b, c_in=c_in, c_gs1=c_gs1, c_gs2=c_gs2, c_g1=c_g1,
                c_d2=c_d2, f_in=p_in / 2 / math.pi, f_b=p_b / 2 / math.pi, q=q_loop, r_in=r_in)


def supply_rejection(c):
    """|v(in)/v(vdd)| at 100 MHz: the load's gds and drain capacitance inject at the booster's drain,
    where the loop refers them to the input through gm2."""
    lv = levels[c]
    ss = small_signal(c, C_PAD + C_PD)
    qL = lv["qL"]
    w = 2 * math.pi * F_PSRR
    g = qL["gds_per_um"] * WL
    cd = (qL["cjd_per_um"] + qL["cgdol_per_um"]) * WL
    a = ss["a_b"] / (1 + ss["a_b"])
    return 20 * math.log10(abs(complex(g, w * cd)) / ss["gm2"] * a)


def noise(c):
    """Input noise current (A rms) over F1..F2, both halves, RGC input and R_f only."""
    lv = levels[c]
    temp = CORNERS[c][1] + T0
    kt4 = 4 * kB * temp
    white = 2 * (lv["qIB"]["sid_per_um"] * W_IB + lv["qI1"]["sid_per_um"] * W_I1) + 2 * kt4 / R_F
    s_d2 = lv["q2"]["sid_per_um"] * W2 + lv["qL"]["sid_per_um"] * WL + kt4 / R_B
    f2_sum = 0.0
    for c_source in (C_PAD + C_PD, C_PAD):
        ss = small_signal(c, c_source)
        f2_sum += s_d2 / ss["gm2"] ** 2 * ss["c_in"] ** 2
        f2_sum += lv["q1"]["sid_per_um"] * W1 / ss["gm1"] ** 2 * (ss["c_in"] / (1 + ss["a_b"])) ** 2
    band_w = F2 - F1
    band_f2 = (2 * math.pi) ** 2 * (F2 ** 3 - F1 ** 3) / 3
    return math.sqrt(white * band_w), math.sqrt(f2_sum * band_f2), math.sqrt(white * band_w + f2_sum * band_f2)


# VBB LINE DECOUPLING
# At 100 MHz the vbb diode (about 4 kOhm) no longer holds the line: its ripple against vdd is the
# divider of its capacitance to ground (the loads' Cgd to the quiet d2, the replica's drain, the
# wire) against its decoupling to vdb, and gm_L turns it into a current at d2. The decoupling is a
# pMOS gate (S, D, B on vdd), about six times denser than cap_cmim.
VBB_WIRE = 18e-15
VBB_BUDGET_DB = -52.0                       # v(in)/v(vdd) from the line: P1 leaves room for the I1 and back-end paths
MOSCAP = dict(l=2.0, wf=10.0)               # decoupling fingers


def vbb_c_gnd(c):
    """vbb's capacitance to ground: the loads' Cgd to d2, the M2 copy's drain, the wire."""
    qL = levels[c]["qL"]
    q_rep = point("nmos", c, M2["l"], levels[c]["i2"] / W2, 0.5)
    return 2 * qL["cgdol_per_um"] * WL + (q_rep["cjd_per_um"] + q_rep["cgdol_per_um"]) * W2 / K_REPLICA + VBB_WIRE


def vbb_decoupling():
    print("\nvbb line at 100 MHz (decoupling to vdb against capacitance to ground)")
    need, rows = 0.0, []
    for c in CORNERS:
        lv = levels[c]
        ss = small_signal(c, C_PAD + C_PD)
        qL = lv["qL"]
        c_gnd = vbb_c_gnd(c)
        a = ss["a_b"] / (1 + ss["a_b"])
        gm_l = qL["gm_per_um"] * WL
        ripple = 10 ** (VBB_BUDGET_DB / 20) * ss["gm2"] / (gm_l * a)
        c_vdd = c_gnd / ripple
        cap = at_corner("pmos", c, vds=VDS_GRID[0]).at_vgs(qL["vgs"], MOSCAP["l"])
        per_um = cap["cgg_per_um"] + cap["cgsol_per_um"] + cap["cgdol_per_um"]
        need = max(need, c_vdd / per_um)
        rows.append((c, c_gnd, gm_l, ripple, c_vdd, per_um))
    ng = math.ceil(need / MOSCAP["wf"])
    w = ng * MOSCAP["wf"]
    print(f"  XCb pMOS w={w:g}u l={MOSCAP['l']:g}u ng={ng} (gate on vbb, the rest on vdb)")
    print(f"{'corner':8} {'C_gnd fF':>8} {'gm_L mS':>8} {'ripple dB':>9} {'C_vdd pF':>8} {'drawn pF':>8} {'v(in) dB':>8}")
    for c, c_gnd, gm_l, ripple, c_vdd, per_um in rows:
        ss = small_signal(c, C_PAD + C_PD)
        drawn = per_um * w
        v_in = 20 * math.log10(c_gnd / drawn * gm_l / ss["gm2"] * ss["a_b"] / (1 + ss["a_b"]))
        print(f"{c:8} {c_gnd*1e15:8.0f} {gm_l*1e3:8.2f} {20*math.log10(ripple):9.1f} {c_vdd*1e12:8.2f} "
              f"{drawn*1e12:8.2f} {v_in:8.1f}")
    return 0


# BOOSTER SUPPLY
# The booster loads, their vbb diode and vrb's source sit on vdb, vdd through R_D with C_D to
# ground. With vbb referred to vdb the loads pass vdb's ripple alone, so the filter scales the whole
# booster path. The decoupling is nMOS gate (S, D, B on vss), which inverts at vdb's 1 V.
VBB_DRAWN = 300e-6 * 21.8e-15 / 1e-6            # XCb at its least density (pMOS, L = 2 um, ss)
BOOSTER_BUDGET_DB = -56.0                       # v(in)/v(vdd) from the booster, one of four paths
MOSCAP_D = dict(l=2.0, wf=10.0)


def booster_path(c):
    """|v(in)/v(vdd)| (linear) at 100 MHz from the booster loads and vbb, before vdb's filter. The
    load's gds and vbb's shortfall times gm_L add in phase, its drain C in quadrature."""
    lv = levels[c]
    ss = small_signal(c, C_PAD + C_PD)
    qL = lv["qL"]
    g = qL["gds_per_um"] * WL + vbb_c_gnd(c) / VBB_DRAWN * qL["gm_per_um"] * WL
    cd = (qL["cjd_per_um"] + qL["cgdol_per_um"]) * WL
    a = ss["a_b"] / (1 + ss["a_b"])
    return abs(complex(g, 2 * math.pi * F_PSRR * cd)) / ss["gm2"] * a


def booster_supply():
    print("\nBooster supply vdb (loads, vbb diode and vrb's source behind R_D, C_D to ground)")
    w = 2 * math.pi * F_PSRR
    need = 0.0
    for c in CORNERS:
        h = 10 ** (BOOSTER_BUDGET_DB / 20) / booster_path(c)
        need = max(need, math.sqrt(max(1 / h ** 2 - 1, 0)) / (w * R_D))
    cap = min(at_corner("nmos", c, vds=VDS_GRID[0]).at_vgs(0.95, MOSCAP_D["l"])["cgg_per_um"] for c in CORNERS)
    ng = math.ceil(need / cap / MOSCAP_D["wf"])
    w_cap = ng * MOSCAP_D["wf"]
    print(f"  XRD rppd w=4u l={rppd_length(R_D, 4.0)}u ({R_D:g} Ohm), drop {I_VDB * R_D * 1e3:.0f} mV at "
          f"{I_VDB * 1e3:.2f} mA")
    print(f"  XCD nMOS w={w_cap:g}u l={MOSCAP_D['l']:g}u ng={ng}: {need * 1e12:.1f} pF needed, "
          f"{w_cap * cap * 1e12:.1f} pF at its least density, {w_cap * MOSCAP_D['l']:.0f} um2 of gate")
    print(f"{'corner':8} {'vdb V':>6} {'XML mV':>6} {'before dB':>9} {'filter dB':>9} {'after dB':>8}")
    misses = 0
    for c in CORNERS:
        lv = levels[c]
        h = 1 / abs(complex(1, w * R_D * w_cap * cap))
        before = booster_path(c)
        m = lv["vdb"] - lv["d2"] - lv["qL"]["vdsat"]
        after = 20 * math.log10(before * h)
        flag = ""
        if after > BOOSTER_BUDGET_DB or m < MARGIN:
            flag = " MISS"
            misses += 1
        print(f"{c:8} {lv['vdb']:6.3f} {m * 1e3:6.0f} {20 * math.log10(before):9.1f} "
              f"{20 * math.log10(h):9.1f} {after:8.1f}{flag}")
    print("The drop comes out of the loads' margin and the vbb copy's (XM2b above). R_D's noise moves vdb, which both loads share, so it")
    print("reaches the output as common mode.")
    return misses


# I1 AT d1
# I1's ripple current is gds times vdd, and its halves differ by the slope of gds times the d1
# offset that the offset loop leaves (gain2's own offset, 13 mV in psrr's worst sample at ss_cold).
# Near the edge of saturation that slope is steep, so a longer I1 at the same gm/ID, whose gds is
# flatter, is what moves the d1 share. The tables step Vds by 0.2 V, so the slope is a chord.
D1_OFFSET = 13e-3
ZT_100MHZ_DB = 77.0                         # whole chain at 100 MHz (ac bench, ss_cold)
D1_SHARE_DB = -40.0


def i1_at_d1():
    print(f"\nI1 at d1 at {F_PSRR / 1e6:.0f} MHz: current difference for a {D1_OFFSET * 1e3:.0f} mV d1 offset, "
          f"against {10 ** ((D1_SHARE_DB - ZT_100MHZ_DB) / 20) * 1e9:.0f} nA/V for {D1_SHARE_DB:g} dB at "
          f"{ZT_100MHZ_DB:g} dBOhm")
    print(f"{'corner':8} {'L um':>5} {'W um':>5} {'gds uS':>7} {'dI nA/V':>8} {'share dB':>8} {'C_d1 fF':>7} "
          f"{'margin mV':>9} {'noise pA/rtHz':>13}")
    for c in CORNERS:
        lv = levels[c]
        for l in (0.5, I1["l"]):
            w = width(dict(I1, l=l), IB, vds=0.6)
            j = IB / w
            vsd = lv["vdd"] - lv["d1"]
            lo, hi = point("pmos", c, l, j, VDS_GRID[1]), point("pmos", c, l, j, VDS_GRID[2])
            slope = (hi["gds_per_um"] - lo["gds_per_um"]) / (VDS_GRID[1] - VDS_GRID[2]) * w
            q = point("pmos", c, l, j, vsd)
            d_i = abs(slope) * D1_OFFSET
            share = 20 * math.log10(d_i) + ZT_100MHZ_DB
            c_d1 = (q["cjd_per_um"] * 0.5 + q["cgdol_per_um"]) * w
            print(f"{c:8} {l:5.2f} {w:5.1f} {q['gds_per_um'] * w * 1e6:7.1f} {d_i * 1e9:8.0f} {share:8.1f} "
                  f"{c_d1 * 1e15:7.1f} {(vsd - q['vdsat']) * 1e3:9.0f} {math.sqrt(q['sid_per_um'] * w) * 1e12:13.2f}")
    print("The drain junction is counted at half its table value: six fingers share their drains.")
    return 0


# COMMON-MODE LOOP AND LINE FILTERS
CM_SENSE = dict(w=1.0, l=0.5, i=1e-6)       # four sense devices, weak inversion
CM_MIRROR = dict(w=2.0, l=1.0)              # push and pull mirrors, 1:1
R_V = 36e3                                  # vbi line resistor, with C_VBI the dominant pole
R_TAIL = 75e3                               # sense tail, 4 uA at 0.3 V
C_VBI = 2e-12 + 0.8e-12                     # decoupling and I1's gates
R_FILTER, C_FILTER = 16e3, 1e-12            # vbg and the copy of in, into the core


def common_mode_loop():
    """Loop gain and crossover of the vbi trim: T = gm_I1 R_v gm_side R_f at every corner."""
    print("\nCommon-mode loop on vbi (sense on fb and d1, push-pull into R_v)")
    print(f"  sense W/L {CM_SENSE['w']}/{CM_SENSE['l']} um at {CM_SENSE['i'] * 1e6:g} uA each, mirrors "
          f"W/L {CM_MIRROR['w']}/{CM_MIRROR['l']} um; R_v {R_V / 1e3:g} kOhm: rhigh w=0.5u "
          f"l={rhigh_length(R_V, 0.5)}u; tail rhigh w=0.5u l={rhigh_length(R_TAIL, 0.5)}u")
    print(f"  line filters: {R_FILTER / 1e3:g} kOhm rhigh w=0.5u l={rhigh_length(R_FILTER, 0.5)}u and "
          f"{C_FILTER * 1e12:g} pF cap_cmim {cmim_side(C_FILTER)} um square, pole "
          f"{1 / (2 * math.pi * R_FILTER * C_FILTER) / 1e6:.0f} MHz")
    misses = 0
    for c in CORNERS:
        lv = levels[c]
        q = point("nmos", c, CM_SENSE["l"], CM_SENSE["i"] / CM_SENSE["w"], 0.3, 0.25)
        gm_side = 2 * q["gm_per_um"] * CM_SENSE["w"]
        gm_i1 = lv["qI1"]["gm_per_um"] * W_I1
        loop = gm_i1 * R_V * gm_side * R_F
        pole = 1 / (2 * math.pi * R_V * C_VBI)
        print(f"  {c:8} sense gm/ID {q['gm_id']:4.1f}  T = {loop:5.1f}  pole {pole / 1e6:4.2f} MHz  "
              f"crossover {loop * pole / 1e6:5.1f} MHz")
        if loop < 5:
            print(f"  MISS: loop gain {loop:.1f} < 5 at {c}")
            misses += 1
    return misses


# PRINT
def main():
    misses = 0
    print("RGC input, one half (tt sizes)")
    rows = [("XM2", "nmos", W2, M2["l"], M2["ng"], I2, "booster, gm/ID 19, C_gs2 <= C_T/3 (R2)"),
            ("XM1", "nmos", W1, M1["l"], M1["ng"], IB, "common gate, gm/ID 18, vbg headroom (C1)"),
            ("XML", "pmos", WL, ML["l"], ML["ng"], I2, "booster load, gm/ID 5, little C to vdd (P1)"),
            ("XIB", "nmos", W_IB, IBD["l"], IBD["ng"], IB, "input sink on vbn, long L (P3, P5)"),
            ("XI1", "pmos", W_I1, I1["l"], I1["ng"], IB, "d1 source on vbi, gm/ID 5 (P3)")]
    print(f"{'device':6} {'W um':>7} {'L um':>5} {'ng':>3} {'I mA':>6}  instance junctions (as ad ps pd)")
    for name, dev, w, l, ng, i, why in rows:
        a_s, a_d, p_s, p_d = junctions(w, ng)
        print(f"{name:6} {w:7.1f} {l:5.2f} {ng:3d} {i*1e3:6.3f}  as={a_s:.2f}p ad={a_d:.2f}p "
              f"ps={p_s:.2f}u pd={p_d:.2f}u  ; {why}")
    print(f"XRB    R_b = {R_B:.0f} Ohm (A_b = {A_B:g} at tt): rppd w=2u l={rppd_length(R_B, 2.0)}u")
    print(f"XCC    C_c = {C_C*1e12:g} pF: cap_cmim w=l={cmim_side(C_C)}u")
    print(f"XRG    R_g = {R_G/1e3:g} kOhm: rhigh w=0.5u l={rhigh_length(R_G, 0.5)}u")

    print("\nDC levels (V) and Vds - Vdsat (mV) at each corner")
    print("The replicas in bias are one finger of their core device; diodes are saturated by construction.")
    print(f"{'corner':8} {'vbn':>6} {'IB mA':>6} {'in':>6} {'g1':>6} {'d1':>6} {'d2':>6}  margins")
    for c in CORNERS:
        lv = levels[c]
        parts = []
        for name, q, vds, why in lv["devices"]:
            m = vds - q["vdsat"]
            flag = "" if m >= MARGIN else " MISS"
            misses += bool(flag)
            parts.append(f"{name} {m*1e3:4.0f}{flag}")
        print(f"{c:8} {lv['vbn']:6.3f} {lv['ib']*1e3:6.3f} {lv['v_in']:6.3f} {lv['g1']:6.3f} "
              f"{lv['d1']:6.3f} {lv['d2']:6.3f}  " + ", ".join(parts))
    print("g1 carries no device to vdd: its DC comes from vbg through R_g, so the stack sets no margin there.")
    print("\nDC solve of each half (the booster's current from in, the load's from the vbb copy)")
    print(f"{'corner':8} {'half':4} {'vbg':>6} {'in':>6} {'vrb':>6} {'d2':>6} {'I2 uA':>6} {'I_L uA':>6} "
          f"{'I_Rb %':>6} {'XML mV':>6} {'XM2 mV':>6}")
    for c in CORNERS:
        lv = levels[c]
        for half, i_pd in (("p", I_PD), ("n", 0.0)):
            dc = dc_solve(c, i_pd)
            q_l = point("pmos", c, ML["l"], dc["i_l"] / WL, lv["vdb"] - dc["d2"])
            q_2 = point("nmos", c, M2["l"], dc["i2"] / W2, dc["d2"])
            m_l = lv["vdb"] - dc["d2"] - q_l["vdsat"]
            m_2 = dc["d2"] - q_2["vdsat"]
            flags = ""
            for name, m in (("XML", m_l), ("XM2", m_2)):
                if m < MARGIN:
                    flags += f" MISS {name}"
                    misses += 1
            print(f"{c:8} {half:4} {dc['vbg']:6.3f} {dc['v_in']:6.3f} {lv['vrb']:6.3f} {dc['d2']:6.3f} "
                  f"{dc['i2']*1e6:6.0f} {dc['i_l']*1e6:6.0f} {100*(dc['i_l']-dc['i2'])/I2:6.1f} "
                  f"{m_l*1e3:6.0f} {m_2*1e3:6.0f}{flags}")
    print("The margins above take d2 at vrb; the solve moves it by (I_L - I2) R_b. The tables hold one")
    print("finger width, and the kit's density moves with it, so the ac bench's d2 and margins are the figures.")

    print("\nRGC loop and input (inp half; C_in from the tables, overlaps included)")
    print(f"{'corner':8} {'gm1 mS':>7} {'gm2 mS':>7} {'A_b':>5} {'C_in pF':>8} {'C_gs2 fF':>8} "
          f"{'C_d2 fF':>8} {'f_in MHz':>8} {'f_b MHz':>8} {'Q':>5} {'R_in':>6} {'vin/vdd dB':>10}")
    for c in CORNERS:
        ss = small_signal(c, C_PAD + C_PD)
        print(f"{c:8} {ss['gm1']*1e3:7.2f} {ss['gm2']*1e3:7.2f} {ss['a_b']:5.2f} {ss['c_in']*1e12:8.2f} "
              f"{ss['c_gs2']*1e15:8.0f} {ss['c_d2']*1e15:8.0f} {ss['f_in']/1e6:8.0f} {ss['f_b']/1e6:8.0f} "
              f"{ss['q']:5.2f} {ss['r_in']:6.1f} {supply_rejection(c):10.1f}")
        if ss["q"] > 1.0:
            print(f"  MISS: Q {ss['q']:.2f} > 1.0 at {c}")
            misses += 1
        if supply_rejection(c) > -42.5:
            print(f"  MISS: v(in)/v(vdd) {supply_rejection(c):.1f} dB > -42.5 dB at {c}")
            misses += 1
    ss = small_signal("tt", C_PAD + C_PD)
    c_t = C_PAD + C_PD
    print(f"Noise matching: C_gs2 = {ss['c_gs2']*1e15:.0f} fF against C_in + C_sb1 + C_d,IB "
          f"= {(ss['c_in'] - ss['c_gs2'] - ss['c_gs1'])*1e15:.0f} fF (condition 1). We hold C_gs2 <= C_T/3 "
          f"= {c_t/3*1e15:.0f} fF instead: C_gs2 = C_in would add 1.7 pF at the input (R2).")
    print(f"C_gs1 = {ss['c_gs1']*1e15:.0f} fF against C_gd2 = "
          f"{cgd_total(levels['tt']['q2'], W2)*1e15:.0f} fF (condition 2): M1 is sized by headroom and R_in.")

    print("\nInput noise estimate, RGC input and R_f, both halves, 10 to 700 MHz (uA rms)")
    for c in CORNERS:
        w, f2, tot = noise(c)
        print(f"{c:8} white {w*1e6:.3f}  f^2 {f2*1e6:.3f}  total {tot*1e6:.3f}")

    misses += vbb_decoupling()
    misses += common_mode_loop()
    misses += booster_supply()
    misses += i1_at_d1()
    print(f"\n{misses} miss(es)")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FileNotFoundError, ValueError) as e:
        print(f"rgc_core.py: error: {e}", file=sys.stderr)
        sys.exit(2)
