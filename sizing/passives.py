import math

# Sheet, head and width terms fitted to the kit's own models in ngspice at tt, from two lengths a
# width (ohm/sq, ohm a head at 1 um, um added to the drawn width)
RPPD_SHEET, RPPD_HEAD, RPPD_DW = 260.0, 35.0, 0.012
RHIGH_SHEET, RHIGH_HEAD, RHIGH_DW = 1360.0, 80.0, -0.08
CMIM_PER_UM2 = 1.5e-15


def rppd_length(r, w_um):
    """Length (um) of an rppd resistor of r ohm and width w_um at tt."""
    return round((r - 2 * RPPD_HEAD / w_um) * (w_um + RPPD_DW) / RPPD_SHEET, 2)


def rhigh_length(r, w_um):
    """Length (um) of an rhigh resistor of r ohm and width w_um at tt."""
    return round((r - 2 * RHIGH_HEAD / w_um) * (w_um + RHIGH_DW) / RHIGH_SHEET, 2)


def cmim_side(c):
    """Side (um) of a square cap_cmim of capacitance c (F)."""
    return round(math.sqrt(c / CMIM_PER_UM2), 1)
