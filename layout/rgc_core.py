import atexit
import collections
import os
import re
import shutil
import sys
import tempfile

import pya

# DEVICE SPLIT
# Sizes and nets are read from the netlists. Each entry gives a device's layout name (its instance
# name without the X) and the number of PCells it is drawn as, in parallel for a MOS and in series
# for a resistor. A device of one half takes p or n after its name, as do the nets inside the half.
NETLISTS = ["circuits/rgc_in.spice", "circuits/gain2.spice", "circuits/rgc_core.spice"]
HALF = {
    "M1": 2, "IB": 2, "I1": 2, "M2": 2, "ML": 2, "RB": 1, "RG": 1, "CC": 1,  # rgc_in
    "M5": 2, "M7": 2, "Mbp": 1, "Mbn": 1, "Cb": 1, "RF": 1,                   # gain2
    "MS": 1, "RS": 1,                                                        # offset sink
}
SHARED = {
    "RL": 2,                                                                 # gain2's load
    "Ca1": 1, "Ca2": 1, "Cb1": 1, "Cb2": 1, "Rt": 2,                         # common-mode loop
    "Pa": 1, "Pa2": 1, "Na": 1, "Na2": 1, "Pb": 1, "Pb2": 1,
}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh", "cap_cmim": "cmim"}
TERMINALS = {"nmos": 4, "pmos": 4, "rppd": 3, "rhigh": 3, "cmim": 2}
MICRONS = {"": 1e6, "m": 1e3, "u": 1, "n": 1e-3, "p": 1e-6}  # SPICE suffix: scale to um

# FLOORPLAN
# Rows are listed from the bottom, each centred on the axis between the halves. A D is a dummy
# sized as its neighbour on the axis side, and a name given twice takes the device's next PCell or
# segment. A bar (|) keeps the axis open for the spines of CENTRE. The booster (XCC, R_b, R_g, ML
# and M2) is placed under M1 to keep b beside g1 and d2 short. A third item names the row's rail
# where it is not the kind's own. ML stands on vdb, the booster loads' filtered supply, in an
# n-well of its own.
ROWS = [
    ("c", "CCp CCn"),
    ("r", "D RBp RGp RGn RBn D"),
    ("p", "D MLp MLn MLn MLp D", "vdb"),
    ("n", "D M2p M2n M2n M2p D"),
    ("n", "D IBn IBp M1p M1n | M1n M1p IBp IBn D"),
    ("n", "D Na Mbnp Ca1 Cb1 | Cb2 Ca2 Mbnn Na2 D"),
    ("n", "D M5p MSp M5n | M5n MSn M5p D"),
    ("r", "Rt D RSp RFp RL | RL RFn RSn D Rt"),
    ("p", "D I1p I1n | I1n I1p D"),
    ("p", "D M7p M7n M7n M7p D"),
    ("p", "D Mbpp Pa Pb Pb2 Pa2 Mbpn D"),
    ("c", "Cbp Cbn"),
]
RAILS = {"n": "vss", "p": "vdd", "r": "vss"}
WIDE = {"vdd": 1.0, "vss": 1.0, "vdb": 1.0}  # spine widths, others 0.3
CENTRE = {"d1p": -1.2, "d1n": 1.2}  # spines on the axis, for short d1 tracks
AXIS = 5.1  # least distance between the centres of the units either side of a bar

# Loop-break pins, joined by a short strap at the level above. Each key's spine stands just outside
# its partner's, and the partner's spine reaches the key's row.
STRAPS = {"g1p": "bp", "g1n": "bn", "fbp": "x2p", "fbn": "x2n", "vbi": "cmo"}
TOP = {"x2p", "x2n"}  # pins at the top edge, for lshift above the core

TWINS = {}  # p net: n net and back, filled from the netlists

GDS = "build/gds/rgc_core.gds"
PNG = "doc/img/rgc_core_layout.png"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]

# PITCHES (um)
TRACK_W, TRACK_PITCH = 0.3, 0.65
JUMP_W, JUMP_PITCH = 0.26, 0.7
SPINE_GAP = 0.5
RING_W, RING_GAP = 0.4, 1.0

# Nets that set the bandwidth take the tracks next to the devices, the innermost spines and wider
# gaps to their neighbours.
FAST = ["d1p", "d1n", "x2p", "x2n", "fbp", "fbn", "g1p", "g1n", "bp", "bn", "d2p", "d2n"]
FAST_GAP = 1.5
VIA = 0.19


def grid(value):
    return round(value / 0.005) * 0.005


def twin(net):
    return TWINS.get(net, net)


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rgc_core")
        self.tracks = {}  # (row, net or rail/k): y
        self.jumps = {}   # (row, net or rail/k): [x]
        self.balance = {}  # p net: its jumpers to an upper track less its twin's

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = pya.DBox(grid(x0), grid(y0), grid(x1), grid(y1))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        x, y = grid(x), grid(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, grid(x), grid(y)))

    def via(self, low, high, x, y, pad=0.38):
        """Vias from metal low up to metal high at one point, with pads on the metals above low."""
        first, last = STACK.index(low), STACK.index(high)
        for name in STACK[first + 1:last:2]:
            self.square(name, x, y, VIA)
        for name in STACK[first + 2:last + 1:2]:
            self.square(name, x, y, pad)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"rgc_core: the kit has no PCell {name}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(grid(x), grid(y))))
        return cell.dbbox()


def kit_library():
    if pya.Library.library_by_name("SG13_dev") is None:
        # Give each build a temporary folder of its own. The kit's library writes its preprocessed
        # modules to fixed names there and deletes them, and two builds at once (signoff's faults)
        # broke each other.
        tempfile.tempdir = tempfile.mkdtemp(prefix="rgc_core_pcells_")
        atexit.register(shutil.rmtree, tempfile.tempdir, True)
        base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
        sys.path += [base, os.path.join(base, "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)


# NETLISTS

class NetlistError(Exception):
    pass


def read_subckts(paths):
    """Every subcircuit in the files, as name: (ports, [(file:line, words)])."""
    subckts, current = {}, None
    for path in paths:
        try:
            with open(path) as file:
                text = file.read()
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}") from None
        lines = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1][1].extend(line[1:].split())
            elif line and not line.startswith("*"):
                lines.append((f"{path}:{number}", line.split()))
        for where, words in lines:
            keyword = words[0].lower()
            if keyword == ".subckt" and current is None and len(words) > 1 and words[1] not in subckts:
                current = words[1]
                subckts[current] = (words[2:], [])
            elif keyword == ".ends" and current is not None:
                current = None
            elif keyword.startswith("x") and current is not None:
                subckts[current][1].append((where, words))
            else:
                raise NetlistError(f"{where}: cannot read '{' '.join(words)}'")
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    return subckts


def leaves(subckts, cell, half="", outer=None):
    """The kit devices under cell as (file:line, layout name, kind, nets, parameters). An instance of a
    subcircuit is one half, named by its last letter, and the nets inside it take that letter."""
    for where, words in subckts[cell][1]:
        split = next((i for i, word in enumerate(words) if "=" in word), len(words))
        if split < 3 or any("=" not in word for word in words[split:]):
            raise NetlistError(f"{where}: cannot read '{' '.join(words)}'")
        name, nets, model = words[0][1:], words[1:split - 1], words[split - 1]
        parameters = dict(word.lower().split("=", 1) for word in words[split:])
        if outer is not None:
            nets = [outer.get(net, net + half) for net in nets]
        if model in subckts:
            if half or parameters or name[-1] not in "pn" or len(nets) != len(subckts[model][0]):
                raise NetlistError(f"{where}: {words[0]} is not one half of {cell}")
            yield from leaves(subckts, model, name[-1], dict(zip(subckts[model][0], nets)))
        elif model in KINDS:
            yield where, name + half, KINDS[model], nets, parameters
        else:
            raise NetlistError(f"{where}: {model} is neither a kit device nor a subcircuit")


def microns(where, key, parameters):
    text = parameters.get(key)
    match = re.fullmatch(r"(\d+\.?\d*(?:e[+-]?\d+)?)([munp]?)", text or "")
    if not match:
        raise NetlistError(f"{where}: cannot read {key}={text}")
    return round(float(match[1]) * MICRONS[match[2]], 6)


def read_devices(paths, top="rgc_core"):
    """Layout name: kind, w and l (um), ng, PCells, nets and half of every device under top, and
    top's ports."""
    subckts = read_subckts(paths)
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top} in {' '.join(paths)}")
    devices = {}
    for where, name, kind, nets, parameters in leaves(subckts, top):
        if name in SHARED:
            half, count = "", SHARED[name]
        elif name[:-1] in HALF and name[-1] in "pn":
            half, count = name[-1], HALF[name[:-1]]
        else:
            raise NetlistError(f"{where}: {name} has no entry in HALF or SHARED")
        if name in devices:
            raise NetlistError(f"{where}: {name} is given twice")
        if len(nets) != TERMINALS[kind]:
            raise NetlistError(f"{where}: {name} has {len(nets)} terminals, not {TERMINALS[kind]}")
        ng = parameters.get("ng", "1")
        if not ng.isdigit() or int(ng) < 1:
            raise NetlistError(f"{where}: cannot read ng={ng}")
        devices[name] = dict(kind=kind, w=microns(where, "w", parameters), l=microns(where, "l", parameters),
                             ng=int(ng), count=count, nets=tuple(nets), half=half)
    missing = [name + half for name in HALF for half in "pn" if name + half not in devices]
    missing += [name for name in SHARED if name not in devices]
    if missing:
        raise NetlistError(f"no device in {' '.join(paths)} for {' '.join(missing)}")
    return devices, subckts[top][0]


def check_floorplan(devices):
    """ROWS places each device once a PCell or segment, and nothing else."""
    placed = collections.Counter(word for row in ROWS for word in row[1].split() if word not in ("D", "|"))
    wrong = [f"{name} {placed[name]} times" for name in devices if placed[name] != devices[name]["count"]]
    wrong += [f"{name}, which is no device" for name in placed if name not in devices]
    if wrong:
        raise NetlistError(f"ROWS places {', '.join(wrong)}")


def twins_of(devices):
    pairs = {}
    for name, device in devices.items():
        if device["half"] == "p":
            for p, n in zip(device["nets"], devices[name[:-1] + "n"]["nets"]):
                if p != n:
                    pairs[p], pairs[n] = n, p
    return pairs


# UNITS
# A unit is one PCell with its kind, sizes, terminal nets and half (p or n). A shared device takes
# the half it stands in, which sets the side of its feet.

def units_of(text, devices):
    taken, units = {}, []
    for word in text.split():
        if word == "D":
            units.append(None)
            continue
        device = devices[word]
        kind, count, nets = device["kind"], device["count"], device["nets"]
        index = taken.get(word, 0)
        taken[word] = index + 1
        if kind in ("nmos", "pmos"):
            unit = dict(kind=kind, w=device["w"] / count, l=device["l"], ng=max(1, device["ng"] // count), nets=nets[:3])
        elif kind in ("rppd", "rhigh"):
            ends = [nets[0]] + [f"{word}_{n}" for n in range(1, count)] + [nets[1]]
            unit = dict(kind=kind, w=device["w"], l=device["l"] / count, nets=(ends[index], ends[index + 1]))
        else:
            unit = dict(kind=kind, w=device["w"], l=device["l"], nets=nets[:2])
        unit["half"] = device["half"]
        units.append(unit)
    for n, unit in enumerate(units):
        left = n < len(units) / 2
        if unit is None:
            twin = units[n + 1] if left else units[n - 1]
            units[n] = dict(twin, w=twin["w"] / twin.get("ng", 1), ng=1, half="p" if left else "n", dummy=True)
        elif not unit["half"]:
            unit["half"] = "p" if left else "n"

            # A shared resistor's segment on the n side is turned end over end, so that R_L, which
            # runs from x2p to x2n, is mirrored about the axis.
            if not left and unit["kind"] in ("rppd", "rhigh"):
                unit["nets"] = unit["nets"][::-1]
    return units


def width_of(unit):
    if unit["kind"] in ("nmos", "pmos"):
        return unit["ng"] * (unit["l"] + 0.38) + 0.3
    return unit["w"]


# DEVICES WITH THEIR LOCAL WIRING
# Each terminal ends in a Metal3 jumper (Metal4 on a capacitor) with its foot at (x, y). The jumper
# climbs to the net's track in the channel above, or below for the capacitors at the top.

def bar(d, xs, y):
    """A Metal2 bar through the points xs, long enough for the minimum area."""
    low, high = min(xs) - 0.17, max(xs) + 0.17
    grow = max(0.0, 0.5 - (high - low)) / 2
    d.rect("Metal2", low - grow, y - 0.15, high + grow, y + 0.15)


def draw_mos(d, unit, x0, y0, rail):
    w, l, ng = unit["w"] / unit["ng"], unit["l"], unit["ng"]
    pitch = l + 0.38
    size = {"w": f"{grid(w * ng):.3f}u", "l": f"{l:g}u", "ng": ng}
    d.pcell(unit["kind"], size, x0, y0)
    strips = [x0 + 0.15 + i * pitch for i in range(ng + 1)]
    drain, gate, source = (rail,) * 3 if unit.get("dummy") else unit["nets"]
    centre = x0 + width_of(unit) / 2
    side = -1 if unit["half"] == "n" else 1
    feet = {"source": centre - side * JUMP_PITCH, "gate": centre, "drain": centre + side * JUMP_PITCH}

    # source strips to a bar below
    ys = y0 - 0.7
    for x in strips[0::2]:
        d.rect("Metal1", x - 0.08, ys, x + 0.08, y0)
        d.rect("Metal1", x - 0.105, ys - 0.155, x + 0.105, ys + 0.155)
        d.square("Via1", x, ys, VIA)
    bar(d, strips[0::2] + [feet["source"]], ys)

    # drain strips to a bar near the top
    yd = y0 + max(w / 2, w - 0.35)
    for x in strips[1::2]:
        d.rect("Metal1", x - 0.105, yd - 0.155, x + 0.105, yd + 0.155)
        d.square("Via1", x, yd, VIA)
    bar(d, strips[1::2] + [feet["drain"]], yd)

    # gate fingers on a poly bar
    gates = [x0 + 0.34 + i * pitch + l / 2 for i in range(ng)]
    left, right = min(gates[0] - l / 2, gates[0] - 0.15), max(gates[-1] + l / 2, gates[-1] + 0.15)
    yg = y0 + w + 0.35
    d.rect("GatPoly", left, y0 + w + 0.18, right, y0 + w + 0.52)
    for x in gates:
        d.square("Cont", x, yg, 0.16)
    left, right = min(left, feet["gate"] - 0.25), max(right, feet["gate"] + 0.25)
    d.rect("Metal1", left, yg - 0.13, right, yg + 0.13)
    d.via("Metal1", "Metal2", feet["gate"], yg)
    return [(drain, feet["drain"], yd), (gate, feet["gate"], yg), (source, feet["source"], ys)]


def draw_resistor(d, unit, x0, y0, rail):
    w, l = unit["w"], unit["l"]
    d.pcell(unit["kind"], {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, x0, y0)
    top, bottom = (rail,) * 2 if unit.get("dummy") else unit["nets"]
    centre = x0 + w / 2
    side = 1 if unit["half"] == "n" else -1
    foot = centre + side * (w / 2 + 0.6)
    yb, yt = y0 - 0.28, y0 + l + 0.28
    for y in (yb, yt):
        d.rect("Metal1", centre - 0.145, y - 0.13, centre + 0.145, y + 0.13)
    d.square("Via1", centre, yb, VIA)
    bar(d, [centre, foot], yb)
    d.via("Metal1", "Metal2", centre, yt)
    return [(top, centre, yt), (bottom, foot, yb)]


def draw_cap(d, unit, x0, y0, up=False):
    """A MIM with its plates taken out on tabs below it, or above it when up."""
    w, l = unit["w"], unit["l"]
    d.pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x0, y0)
    top, bottom = unit["nets"]
    side = 1 if unit["half"] == "n" else -1
    xt = x0 + w / 2 - side * (w / 2 - 1.5)
    xb = x0 + w / 2 - side * (w / 2 - 4.0)
    edge, out = (y0 + l, 1) if up else (y0, -1)

    # bottom plate tab
    d.rect("Metal5", xb - 0.5, edge + out * 1.6, xb + 0.5, edge + out * 0.5)
    d.square("Via4", xb, edge + out * 1.2, VIA)
    d.square("Metal4", xb, edge + out * 1.2, 0.38)

    # top plate tab to a Metal5 island
    d.rect("TopMetal1", xt - 0.82, edge - out * 0.5, xt + 0.82, edge + out * 3.2)
    d.square("TopVia1", xt, edge + out * 2.5, 0.42)
    d.square("Metal5", xt, edge + out * 2.5, 1.0)
    d.square("Via4", xt, edge + out * 2.5, VIA)
    d.square("Metal4", xt, edge + out * 2.5, 0.38)
    return [(top, xt, edge + out * 2.5), (bottom, xb, edge + out * 1.2)]


def tie_ring(d, x0, y0, x1, y1, kind):
    """Substrate (n rows) or n-well (p rows) ties around a row, on Metal1."""
    h = RING_W / 2
    for a, b, c, e in ((x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
                       (x0, y0, x0 + RING_W, y1), (x1 - RING_W, y0, x1, y1)):
        d.rect("Activ", a, b, c, e)
        d.rect("Metal1", a, b, c, e)
        if kind == "n":
            d.rect("pSD", a - 0.1, b - 0.1, c + 0.1, e + 0.1)
    n = int((x1 - x0 - 0.5) / 0.5)
    for i in range(n + 1):
        x = x0 + 0.25 + i * (x1 - x0 - 0.5) / n
        d.square("Cont", x, y0 + h, 0.16)
        d.square("Cont", x, y1 - h, 0.16)
    n = int((y1 - y0 - 1.2) / 0.5)
    for i in range(n + 1):
        y = y0 + 0.6 + i * (y1 - y0 - 1.2) / n
        d.square("Cont", x0 + h, y, 0.16)
        d.square("Cont", x1 - h, y, 0.16)


# CHANNELS
# A row's channel holds one Metal2 track a net, nearest the devices first. A p net whose feet all
# stand left of its twin's shares a slot with it, p on the left and n on the right. A pair that
# crosses the axis (A B B A rows) takes two slots between tracks of the rail, so that p and n see
# the same neighbours. The halves of a SHIELDED net must not couple. The rail also runs between
# their tracks, and they keep an empty slot on either side. Further rail tracks are named rail/1,
# rail/2 and so on.

SHIELDED = {"d1p", "x2p"}


def channel(feet, rail, balance):
    nets = list(dict.fromkeys(net for net, _, _ in feet))
    nets.sort(key=lambda net: FAST.index(net) if net in FAST else len(FAST))
    xs = {net: [x for name, x, _ in feet if name == net] for net in nets}
    slots, crossing = [], []
    for net in nets:
        other = twin(net)
        if other == net or other not in xs:
            slots.append([net])
        elif net.endswith("p"):
            if max(xs[net]) < min(xs[other]) - 1.2:
                slots += [[], [net, other], []] if net in SHIELDED else [[net, other]]
            else:
                crossing.append(net)
    if crossing:
        slots = [slot for slot in slots if slot != [rail]]
        block = [[rail]]
        for net in crossing:
            # The halves take the upper track in turn, because its jumpers are longer.
            count = len(xs[net])
            lower, upper = (twin(net), net) if balance.get(net, 0) > 0 else (net, twin(net))
            balance[net] = balance.get(net, 0) + (count if upper == twin(net) else -count)
            if net in SHIELDED:
                block += [[], [lower], [], [f"{rail}/"], [], [upper], [], [f"{rail}/"]]
            else:
                block += [[lower], [upper], [f"{rail}/"]]
        shields = iter(range(1, len(block)))
        slots = [[f"{rail}/{next(shields)}"] if slot == [f"{rail}/"] else slot for slot in block] + slots
    tidy = []
    for slot in slots:
        if slot or tidy and tidy[-1]:
            tidy.append(slot)
    return tidy


# ROWS

def draw_row(d, devices, index, kind, text, rail, base):
    """One row with its bottom at base. Returns its box and the boxes that spines keep clear of."""
    words = text.split()
    split = words.index("|") - 1 if "|" in words else None
    units = units_of(text.replace("|", " "), devices)
    gaps = []
    for n, (a, b) in enumerate(zip(units, units[1:])):
        if kind in "np":
            gaps.append(max(0.7, 2.2 - (width_of(a) + width_of(b)) / 2))
        elif kind == "r":
            gaps.append(1.8)
        else:
            gaps.append(4.0)
        if n == split:
            gaps[-1] = max(gaps[-1], AXIS - (width_of(a) + width_of(b)) / 2)
    total = sum(map(width_of, units)) + sum(gaps)
    x, feet = grid(-total / 2), []
    margin = RING_W + RING_GAP if kind in "np" else 0.0
    up = kind == "c" and index == 0  # a capacitor row at the bottom takes its channel above
    if kind == "c" and not up:
        channel_base = base
        y0 = base + 4.2 + len(set(net for unit in units for net in unit["nets"])) * TRACK_PITCH
    elif up:
        y0 = base + 0.6
    else:
        y0 = base + margin + 0.9
    for n, unit in enumerate(units):
        if unit["kind"] in ("nmos", "pmos"):
            feet += draw_mos(d, unit, x, y0, rail)
        elif unit["kind"] in ("rppd", "rhigh"):
            feet += draw_resistor(d, unit, x, y0, rail)
        else:
            feet += draw_cap(d, unit, x, y0, up)
        x = grid(x + width_of(unit) + (gaps[n] if n < len(gaps) else 0))
    left, right = -total / 2, total / 2

    # pMOS implant
    if kind == "p":
        tallest = max(unit["w"] / unit["ng"] for unit in units)
        d.rect("pSD", left - 0.18, y0 - 0.3, right + 0.18, y0 + tallest + 0.6)

    # channel
    slots = channel(feet, rail, d.balance)
    if up:
        first = y0 + max(unit["l"] for unit in units) + 4.25
        jumper = "Metal4"
    elif kind == "c":
        first = channel_base + margin + 0.6
        jumper = "Metal4"
    else:
        tallest = max(unit.get("l", 0) + 0.5 if unit["kind"] in ("rppd", "rhigh") else unit["w"] / unit["ng"] + 0.6 for unit in units)
        first = y0 + tallest + 0.6
        jumper = "Metal3"
    ys = {key: first + i * TRACK_PITCH for i, slot in enumerate(slots) for key in slot}
    for key in ys:
        d.tracks[index, key] = ys[key]
        d.jumps.setdefault((index, key), [])
    for net, xf, yf in feet:
        yt = ys[net]
        d.rect(jumper, xf - JUMP_W / 2, min(yf, yt) - 0.15, xf + JUMP_W / 2, max(yf, yt) + 0.15)
        if jumper == "Metal3":
            d.square("Via2", xf, yf, VIA)
            d.square("Via2", xf, yt, VIA)
        else:
            d.via("Metal2", "Metal4", xf, yt)
        d.jumps[index, net].append(xf)
    top = max(ys.values()) + 0.6
    if kind == "c" and not up:
        top = y0 + max(unit["l"] for unit in units) + 0.6
    box = (left - margin, base, right + margin, top + margin)
    if kind in "np":
        tie_ring(d, box[0], box[1], box[2], box[3], kind)

    # spine keep-out (plates and jumpers in a capacitor row)
    keep = [box]
    if kind == "c":
        reach = max(abs(xf) for _, xf, _ in feet) + 0.5
        height = max(unit["l"] for unit in units)
        plates = (y0 - 0.6, y0 + height + 3.2) if up else (y0 - 3.2, y0 + height + 0.6)
        keep = [(left, plates[0], right, plates[1]), (-reach, min(ys.values()), reach, max(ys.values()))]
    return box, keep


def main():
    try:
        devices, ports = read_devices(NETLISTS)
        check_floorplan(devices)
    except NetlistError as error:
        sys.exit(f"rgc_core: {error}")
    TWINS.update(twins_of(devices))
    kit_library()
    d = Drawing()
    base, boxes, keep = 0.0, [], []
    for index, (kind, text, *rail) in enumerate(ROWS):
        rail = rail[0] if rail else RAILS.get(kind)
        box, clear = draw_row(d, devices, index, kind, text, rail, base)
        boxes.append((kind, rail, box))
        keep += clear
        base = box[3] + (1.2 if kind in "np" else 0.8)

    # n-well over adjacent pMOS rows on one rail
    groups = []
    for index, (kind, rail, box) in enumerate(boxes):
        if kind == "p":
            if groups and groups[-1][-1] == index - 1 and boxes[index - 1][1] == rail:
                groups[-1].append(index)
            else:
                groups.append([index])
    for group in groups:
        wells = [boxes[i][2] for i in group]
        d.rect("NWell", min(b[0] for b in wells) - 0.5, wells[0][1] - 0.5, max(b[2] for b in wells) + 0.5, wells[-1][3] + 0.5)

    # rail tracks tied to the rings
    for (index, key), y in d.tracks.items():
        kind, rail, box = boxes[index]
        if kind in "np" and key.split("/")[0] == rail:
            for x in (box[0] + RING_W / 2, box[2] - RING_W / 2):
                d.square("Via1", x, y, VIA)
                d.jumps[index, key].append(x)

    # SPINES
    # Each net that spans rows or is a port has a Metal4 column beside the rows. The columns of the
    # p half and the shared nets are placed on the left and mirrored, so that the n half sees the
    # same neighbours and every shared net has a spine on both sides.
    tracks_of = {}
    for index, key in d.tracks:
        tracks_of.setdefault(key.split("/")[0], []).append((index, key))
    lowest = {net: d.tracks[min(tracks_of[net])] for net in tracks_of}
    wanted = [net for net, keys in tracks_of.items() if len({i for i, _ in keys}) > 1 or net in ports]
    order = sorted((net for net in wanted if net not in CENTRE and (twin(net) == net or net.endswith("p"))),
                   key=lambda net: (FAST.index(net) if net in FAST else len(FAST), max(tracks_of[net])[0] - min(tracks_of[net])[0], net))
    for net, partner in STRAPS.items():
        if net in order and partner in order:
            order.remove(net)
            order.insert(order.index(partner) + 1, net)
    spans = {net: [d.tracks[key] for key in tracks_of[net]] for net in wanted}
    for net, partner in STRAPS.items():
        if net in spans and partner in spans and not {i for i, _ in tracks_of[net]} & {i for i, _ in tracks_of[partner]}:
            spans[partner].append(lowest[net])
    for net in TOP & set(spans):
        spans[net].append(boxes[-1][2][3] - 0.3)

    placed, spines = [], {}
    for net in order:
        width = WIDE.get(net, 0.3)
        y0, y1 = min(spans[net] + spans[twin(net)]), max(spans[net] + spans[twin(net)])
        reach = max([max(-k[0], k[2]) for k in keep if k[1] < y1 + 0.8 and k[3] > y0 - 0.8] + [0])
        gap = FAST_GAP if net in FAST else SPINE_GAP
        x = reach + 1.0 + width / 2
        if STRAPS.get(net) in spines:
            x = max(x, abs(spines[STRAPS[net]][0][0]))
        while any(abs(x - other) < (width + other_width) / 2 + max(gap, other_gap) and not (y1 < a - 1.2 or y0 > b + 1.2)
                  for other, other_width, other_gap, a, b in placed):
            x += 0.1
        placed.append((x, width, gap, y0, y1))
        sides = (-1, 1) if twin(net) == net else (-1,)
        spines[net] = [(side * x, width, y0, y1) for side in sides]
        if twin(net) != net:
            spines[twin(net)] = [(x, width, y0, y1)]
    for net, side in CENTRE.items():
        ys = spans[net] + spans[twin(net)]
        spines[net] = [(side, WIDE.get(net, 0.3), min(ys), max(ys))]

    for net, columns in spines.items():
        for x, width, y0, y1 in columns:
            d.rect("Metal4", x - width / 2, y0 - 0.3, x + width / 2, y1 + 0.3)
            for key in tracks_of[net]:
                d.via("Metal2", "Metal4", x, d.tracks[key], pad=0.38)
                d.jumps[key].append(x)

    # TRACKS
    # A track runs from its first to its last landing. A pair that crosses the axis also covers the
    # mirror image of its twin's extent, so that both tracks are alike.
    extent = {key: [min(xs), max(xs)] for key, xs in d.jumps.items() if xs}
    for (index, net), (low, high) in list(extent.items()):
        other = (index, twin(net))
        if twin(net) != net and net.endswith("p") and other in extent and d.tracks[index, net] != d.tracks[other]:
            high = max(high, -extent[other][0])
            low = min(low, -extent[other][1])
            extent[index, net] = [low, high]
            extent[other] = [-high, -low]
    for key, (low, high) in extent.items():
        y = d.tracks[key]
        d.rect("Metal2", low - 0.3, y - TRACK_W / 2, high + 0.3, y + TRACK_W / 2)

    # PORT LABELS
    # A label stands on the spine of the net's own side (the left one for a shared net), or at the
    # strap for a loop-break pin.
    at = {}
    for net, partner in STRAPS.items():
        at[net] = at[partner] = lowest[net]
    for net in TOP:
        at[net] = spines[net][0][3]
    for net in ports:
        x, width, y0, y1 = min(spines[net], key=lambda column: column[0])
        d.label("Metal4", net, x, at.get(net, (y0 + y1) / 2))

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    d.layout.write(GDS)
    bbox = d.top.dbbox()
    print(f"rgc_core: {bbox.width():.1f} x {bbox.height():.1f} um, written to {GDS}")
    if "--png" in sys.argv:
        picture(GDS)


def picture(path):
    if not hasattr(pya, "LayoutView"):
        return
    view = pya.LayoutView()
    view.load_layout(path, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 500, 800)


if __name__ == "__main__":
    main()
