# ============================================================================
# primitives.py : SG13G2 MOS rows, rings, vias, MIM caps, resistors
# ============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

LAYERS = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "cont":      (6, 0),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "salblock":  (28, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "nwell":     (31, 0),
    "mim":       (36, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "extblock":  (111, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "polyres":   (128, 0),
    "topvia2":   (133, 0),
    "topmetal2": (134, 0),
}

PIN_LAYERS = {
    "metal1":    ((8, 2), (8, 25)),
    "metal2":    ((10, 2), (10, 25)),
    "metal3":    ((30, 2), (30, 25)),
    "metal4":    ((50, 2), (50, 25)),
    "metal5":    ((67, 2), (67, 25)),
    "topmetal1": ((126, 2), (126, 25)),
    "topmetal2": ((134, 2), (134, 25)),
}

# SG13G2 Layout Rules, lengths in nm and areas in nm2
RULE = {
    "Act.a":         150,
    "Act.b":         210,
    "Gat.a":         130,
    "Gat.b":         180,
    "Gat.c":         180,
    "Gat.d":          70,
    "Cnt.a":         160,
    "Cnt.b":         180,
    "Cnt.c":          70,
    "Cnt.d":          70,
    "Cnt.e":         140,
    "Cnt.f":         110,
    "M1.a":          160,
    "M1.b":          180,
    "M1.c1":          50,
    "V1.a":          190,
    "V1.b":          220,
    "V1.c1":          50,
    "Mn.a":          200,
    "Mn.b":          210,
    "Mn.e":          240,
    "Vn.a":          190,
    "Vn.b":          220,
    "Vn.c1":          50,
    "NW.c":          310,
    "NW.e":          240,
    "NW.f":          240,
    "pSD.c":         180,
    "pSD.c1":         30,
    "pSD.e":         300,
    "TV1.a":         420,
    "TV1.b":         420,
    "TV1.c":         100,
    "TV1.d":         420,
    "TM1.a":        1640,
    "TV2.a":         900,
    "TV2.b":        1060,
    "TV2.c":         500,
    "TV2.d":         500,
    "TM2.a":        2000,
    "MIM.a":        1140,
    "MIM.c":         600,
    "MIM.d":         360,
    "MIM.f":     1300000,
    "MIM.g":  5625000000,
    "Rppd.a":        500,
    "Rppd.b":        180,
    "Rppd.c":        200,
    "Rppd.d":        180,
    "Rppd.e":        500,
    "Sal.c":         200,
}

GRID = 5

# Via arrays of more than three rows and columns need 0.29 um spacing
# (V1.b1, Vn.b1), so every array is drawn at that pitch.
VIA_SPACE = 290

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
        ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4",
        ("metal5", "topmetal1"): "topvia1", ("topmetal1", "topmetal2"): "topvia2"}

# Cut size, space and metal margin of each via, and the rules behind them.
# The top vias keep the wider of their two enclosures on every side.
CUT = {
    "via1":    (RULE["V1.a"],  VIA_SPACE,     RULE["V1.c1"], "V1.a, V1.c1"),
    "via2":    (RULE["Vn.a"],  VIA_SPACE,     RULE["Vn.c1"], "Vn.a, Vn.c1"),
    "via3":    (RULE["Vn.a"],  VIA_SPACE,     RULE["Vn.c1"], "Vn.a, Vn.c1"),
    "via4":    (RULE["Vn.a"],  VIA_SPACE,     RULE["Vn.c1"], "Vn.a, Vn.c1"),
    "topvia1": (RULE["TV1.a"], RULE["TV1.b"], RULE["TV1.d"], "TV1.a, TV1.d"),
    "topvia2": (RULE["TV2.a"], RULE["TV2.b"], RULE["TV2.c"], "TV2.a, TV2.c, TV2.d"),
}
WIDEST = {"topmetal1": (RULE["TM1.a"], "TM1.a"), "topmetal2": (RULE["TM2.a"], "TM2.a")}

# Drawn widths, chosen above the minimums
STRIPE_WIDTH = 240
BAR_HEIGHT = 300
STRAP_GAP = 150
RING_WIDTH = 360


class LayoutError(ValueError):
    """A primitive was asked for geometry it cannot draw legally."""


# ---------------------------------------------------------------------------
# Parameter checks
# ---------------------------------------------------------------------------

def to_nm(name, value, minimum=None, rule=None):
    """Convert a length in um to an integer nm value on the 5 nm grid."""
    if value is None:
        raise LayoutError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{name} must be a number in um, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise LayoutError(f"{name} must be a positive length in um, got {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise LayoutError(f"{name} = {value} um is off the {GRID} nm grid")
    if minimum is not None and nm < minimum:
        raise LayoutError(
            f"{name} = {value} um is under {minimum / 1000:.3f} um ({rule})")
    return nm


def to_count(name, value, minimum=1):
    if value is None:
        raise LayoutError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, int):
        raise LayoutError(f"{name} must be a whole number, got {value!r}")
    if value < minimum:
        raise LayoutError(f"{name} must be at least {minimum}, got {value}")
    return value


def split_fingers(w, l, ng, names=("w", "l", "ng")):
    """Finger width and length in nm and the finger count of a device in um."""
    fingers = to_count(names[2], ng)
    width = to_nm(names[0], w)
    length = to_nm(names[1], l, RULE["Gat.a"], "Gat.a")
    if width % fingers or (width // fingers) % GRID:
        raise LayoutError(f"{names[0]} = {w} um does not split into {fingers} fingers "
                          f"on the {GRID} nm grid")
    return width // fingers, length, fingers


def device_size(sizes, key):
    """Finger width, length and finger count of one device in the sizes file."""
    entry = sizes.get(key) if isinstance(sizes, dict) else None
    if not isinstance(entry, dict):
        raise LayoutError(f"the sizes have no {key} device")
    return split_fingers(entry.get("w_um"), entry.get("l_um"), entry.get("ng"),
                         (f"{key} w_um", f"{key} l_um", f"{key} ng"))


def fit_count(span, size, space):
    """Number of cuts of one size that fit in a span at the given space."""
    return max(0, (span + space) // (size + space))


def centred_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit between start and stop, centred."""
    count = fit_count(stop - start, size, space)
    if count == 0:
        return []
    used = count * size + (count - 1) * space
    first = start + ((stop - start - used) // 2 // GRID) * GRID
    return [first + index * (size + space) for index in range(count)]


# ---------------------------------------------------------------------------
# Canvas
# ---------------------------------------------------------------------------

class Canvas:
    """One top cell with layer handles, drawn in integer nm."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self.layer[layer]).insert(db.Box(x1, y1, x2, y2))
        return db.Box(x1, y1, x2, y2)

    def cuts(self, layer, box, size, space, margin_x, margin_y):
        """Fill a box with square cuts, keeping the margins to its edges."""
        xs = centred_positions(box.left + margin_x, box.right - margin_x, size, space)
        ys = centred_positions(box.bottom + margin_y, box.top - margin_y, size, space)
        if not xs or not ys:
            raise LayoutError(f"no {layer} cut fits in {box}")
        for x in xs:
            for y in ys:
                self.box(layer, x, y, x + size, y + size)
        return len(xs) * len(ys)

    def pin(self, metal, name, box):
        pin_layer, text_layer = PIN_LAYERS[metal]
        self.cell.shapes(self.layout.layer(*pin_layer)).insert(box)
        centre = box.center()
        for layer in (pin_layer, text_layer):
            self.cell.shapes(self.layout.layer(*layer)).insert(
                db.Text(name, db.Trans(centre.x, centre.y)))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer[layer])).merged()

    def write(self, path):
        self.layout.write(str(path))


# ---------------------------------------------------------------------------
# Via stack
# ---------------------------------------------------------------------------

def via_stack(canvas, box, bottom, top):
    """Metal and via arrays from one metal to another over a box."""
    for metal in (bottom, top):
        if metal not in METALS:
            raise LayoutError(f"via stack metal must be one of {', '.join(METALS)}, "
                              f"got {metal!r}")
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise LayoutError(f"via stack from {bottom} to {top} goes nowhere")
    narrow = min(box.width(), box.height())
    for index in range(low, high):
        via = VIAS[(METALS[index], METALS[index + 1])]
        size, _, margin, rule = CUT[via]
        if narrow < size + 2 * margin:
            raise LayoutError(f"via stack box {box} is too small for one {via} ({rule})")
    for metal in METALS[low:high + 1]:
        if metal in WIDEST and narrow < WIDEST[metal][0]:
            minimum, rule = WIDEST[metal]
            raise LayoutError(f"via stack box {box} is too small for {metal}, which is "
                              f"at least {minimum / 1000:.2f} um wide ({rule})")
    for index in range(low, high + 1):
        canvas.box(METALS[index], box.left, box.bottom, box.right, box.top)
    for index in range(low, high):
        via = VIAS[(METALS[index], METALS[index + 1])]
        size, space, margin, _ = CUT[via]
        canvas.cuts(via, box, size, space, margin, margin)
    return box


# ---------------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------------

@dataclass
class MimCap:
    """Plates of a drawn cap_cmim; the top plate is the device's first terminal."""

    mim: db.Box
    bottom: db.Box
    top: db.Box
    vias: int


def cap_cmim(canvas, x, y, side):
    """Square cap_cmim of a side in nm with its MIM corner at (x, y).

    The TopMetal1 top plate covers the MIM exactly and lands on it through a
    TopVia1 array, and the Metal5 bottom plate reaches MIM.c beyond it.
    """
    if isinstance(side, bool) or not isinstance(side, int):
        raise LayoutError(f"cap_cmim side must be a whole number of nm, got {side!r}")
    for name, value in (("x", x), ("y", y)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise LayoutError(f"cap_cmim {name} must be a whole number of nm, got {value!r}")
    if side % GRID or x % GRID or y % GRID:
        raise LayoutError(f"cap_cmim at ({x}, {y}) of side {side} nm is off the "
                          f"{GRID} nm grid")
    if side < RULE["MIM.a"]:
        raise LayoutError(f"cap_cmim side {side / 1000:.3f} um is under "
                          f"{RULE['MIM.a'] / 1000:.2f} um (MIM.a)")
    if side * side < RULE["MIM.f"]:
        raise LayoutError(f"cap_cmim area {side * side / 1e6:.4f} um2 is under "
                          f"{RULE['MIM.f'] / 1e6:.2f} um2 (MIM.f)")
    if side < RULE["TM1.a"]:
        raise LayoutError(f"cap_cmim side {side / 1000:.3f} um is under the "
                          f"{RULE['TM1.a'] / 1000:.2f} um top plate (TM1.a)")
    if side * side > RULE["MIM.g"]:
        raise LayoutError(f"cap_cmim area {side * side / 1e6:.1f} um2 is over "
                          f"{RULE['MIM.g'] / 1e6:.0f} um2 (MIM.g)")

    mim = canvas.box("mim", x, y, x + side, y + side)
    bottom = mim.enlarged(RULE["MIM.c"], RULE["MIM.c"])
    canvas.box("metal5", bottom.left, bottom.bottom, bottom.right, bottom.top)
    canvas.box("topmetal1", mim.left, mim.bottom, mim.right, mim.top)
    margin = max(RULE["MIM.d"], RULE["TV1.d"])
    vias = canvas.cuts("topvia1", mim, RULE["TV1.a"], RULE["TV1.b"], margin, margin)
    return MimCap(mim, bottom, db.Box(mim), vias)


# ---------------------------------------------------------------------------
# Poly resistor
# ---------------------------------------------------------------------------
# Head, measured out from the body end: Rppd.c to the contact, one contact,
# then Cnt.d of poly. The SalBlock ends flush with the body, because Magic
# reads the rppd body as poly under PolyRes, SalBlock, pSD and EXTBlock.

HEAD = RULE["Rppd.c"] + RULE["Cnt.a"] + RULE["Cnt.d"]


def rppd(canvas, x, y, width, length, direction="x"):
    """Straight rppd body of a width and length in nm from (x, y), b = 0.

    The body runs along x or y from its lower-left corner. Returns the Metal1
    boxes of the head at the start and of the head at the end.
    """
    if direction not in ("x", "y"):
        raise LayoutError(f"rppd direction must be x or y, got {direction!r}")
    for name, value in (("x", x), ("y", y), ("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise LayoutError(f"rppd {name} must be a whole number of nm, got {value!r}")
        if value % GRID:
            raise LayoutError(f"rppd {name} = {value} nm is off the {GRID} nm grid")
    if width < RULE["Rppd.a"]:
        raise LayoutError(f"rppd width {width / 1000:.3f} um is under "
                          f"{RULE['Rppd.a'] / 1000:.2f} um (Rppd.a)")
    if length < RULE["Rppd.e"]:
        raise LayoutError(f"rppd length {length / 1000:.3f} um is under "
                          f"{RULE['Rppd.e'] / 1000:.2f} um (Rppd.e)")

    def place(layer, along_low, across_low, along_high, across_high):
        if direction == "x":
            return canvas.box(layer, x + along_low, y + across_low,
                              x + along_high, y + across_high)
        return canvas.box(layer, x + across_low, y + along_low,
                          x + across_high, y + along_high)

    # body and heads
    place("poly", -HEAD, 0, length + HEAD, width)
    place("polyres", 0, 0, length, width)
    place("salblock", 0, -RULE["Sal.c"], length, width + RULE["Sal.c"])
    implant = max(RULE["Rppd.b"], RULE["Rppd.d"], RULE["Sal.c"])
    for layer in ("psd", "extblock"):
        place(layer, -HEAD - RULE["Rppd.b"], -implant,
              length + HEAD + RULE["Rppd.b"], width + implant)

    # contacts and Metal1
    across = centred_positions(RULE["Cnt.d"], width - RULE["Cnt.d"],
                               RULE["Cnt.a"], RULE["Cnt.b"])
    heads = []
    for start in (-RULE["Rppd.c"] - RULE["Cnt.a"], length + RULE["Rppd.c"]):
        for low in across:
            place("cont", start, low, start + RULE["Cnt.a"], low + RULE["Cnt.a"])
        heads.append(place("metal1", start - RULE["M1.c1"], 0,
                           start + RULE["Cnt.a"] + RULE["M1.c1"], width))
    return heads[0], heads[1]


# ---------------------------------------------------------------------------
# MOS row
# ---------------------------------------------------------------------------

@dataclass
class MosRow:
    """Geometry of a row of gates on one active strip."""

    kind: str
    x: int
    y: int
    finger_width: int
    length: int
    gates: list = field(default_factory=list)      # (left, right) of each gate
    regions: list = field(default_factory=list)    # (left, right) of each diffusion
    stripes: list = field(default_factory=list)    # Metal1 box on each diffusion

    @property
    def top(self):
        return self.y + self.finger_width

    @property
    def bottom(self):
        return self.y

    @property
    def left(self):
        return self.regions[0][0]

    @property
    def right(self):
        return self.regions[-1][1]

    def stripe_centre(self, region):
        left, right = self.regions[region]
        return (left + right) // 2


def region_width():
    """Diffusion between gates, and at the row ends, with its contact centred."""
    return 2 * RULE["Cnt.f"] + RULE["Cnt.a"]


def mos_row(canvas, kind, x, y, finger_width, length, fingers):
    """Draw an active strip crossed by equal gates, contacted between them.

    Lengths are in nm. Gate poly ends Gat.c beyond the active on both sides,
    so straps are added by gate_strap. Diffusion i lies left of gate i.
    """
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"device kind must be nmos or pmos, got {kind!r}")
    minimum_width = RULE["Cnt.a"] + 2 * RULE["Cnt.c"]
    if finger_width < minimum_width:
        raise LayoutError(
            f"finger width {finger_width / 1000:.3f} um is under "
            f"{minimum_width / 1000:.3f} um, the narrowest contacted active (Cnt.a, Cnt.c)")
    if length < RULE["Gat.a"]:
        raise LayoutError(f"gate length {length / 1000:.3f} um is under "
                          f"{RULE['Gat.a'] / 1000:.3f} um (Gat.a)")
    row = MosRow(kind, x, y, finger_width, length)

    cursor = x
    for index in range(fingers + 1):
        width = region_width()
        row.regions.append((cursor, cursor + width))
        cursor += width
        if index < fingers:
            row.gates.append((cursor, cursor + length))
            cursor += length

    canvas.box("activ", row.left, y, row.right, y + finger_width)
    for left, right in row.gates:
        canvas.box("poly", left, y - RULE["Gat.c"], right, y + finger_width + RULE["Gat.c"])

    contact_low = y + RULE["Cnt.c"]
    contact_high = y + finger_width - RULE["Cnt.c"]
    for index in range(fingers + 1):
        centre = row.stripe_centre(index)
        half = STRIPE_WIDTH // 2
        stripe = db.Box(centre - half, contact_low - RULE["M1.c1"],
                        centre + half, contact_high + RULE["M1.c1"])
        canvas.box("metal1", stripe.left, stripe.bottom, stripe.right, stripe.top)
        contacts = db.Box(centre - RULE["Cnt.a"] // 2, contact_low,
                          centre + RULE["Cnt.a"] // 2, contact_high)
        canvas.cuts("cont", contacts, RULE["Cnt.a"], RULE["Cnt.b"], 0, 0)
        row.stripes.append(stripe)

    if kind == "pmos":
        canvas.box("psd", row.left - RULE["pSD.c"], y - RULE["pSD.e"],
                   row.right + RULE["pSD.c"], y + finger_width + RULE["pSD.e"])
    return row


def gate_strap(canvas, row, first, last, side, level=None):
    """Join gates first..last with a contacted poly strap above or below.

    The strap keeps STRAP_GAP from the row edge, or from level when rows of
    different widths share one strap height. Returns the Metal1 bar.
    """
    if side not in ("top", "bottom"):
        raise LayoutError(f"strap side must be top or bottom, got {side!r}")
    if not 0 <= first <= last < len(row.gates):
        raise LayoutError(f"gates {first}..{last} are not in a row of {len(row.gates)}")
    left = row.gates[first][0]
    right = row.gates[last][1]
    height = BAR_HEIGHT + 2 * RULE["M1.c1"]
    if side == "top":
        edge = row.top if level is None else level
        if edge < row.top:
            raise LayoutError(f"strap level {edge} is inside the row")
        low = edge + STRAP_GAP
        high = low + height
        stub = (row.top, low)
    else:
        edge = row.bottom if level is None else level
        if edge > row.bottom:
            raise LayoutError(f"strap level {edge} is inside the row")
        high = edge - STRAP_GAP
        low = high - height
        stub = (high, row.bottom)

    # A short strap under one gate is widened to hold its contact.
    minimum = RULE["Cnt.a"] + 2 * RULE["Cnt.d"]
    if right - left < minimum:
        grow = (minimum - (right - left) + 2 * GRID - 1) // (2 * GRID) * GRID
        left, right = left - grow, right + grow

    canvas.box("poly", left, low, right, high)
    for gate_left, gate_right in row.gates[first:last + 1]:
        canvas.box("poly", gate_left, stub[0], gate_right, stub[1])

    centre = (low + high) // 2
    contacts = db.Box(left + RULE["Cnt.d"], centre - RULE["Cnt.a"] // 2,
                      right - RULE["Cnt.d"], centre + RULE["Cnt.a"] // 2)
    canvas.cuts("cont", contacts, RULE["Cnt.a"], RULE["Cnt.b"], 0, 0)
    bar = db.Box(left + RULE["Cnt.d"] - RULE["M1.c1"], centre - BAR_HEIGHT // 2,
                 right - RULE["Cnt.d"] + RULE["M1.c1"], centre + BAR_HEIGHT // 2)
    canvas.box("metal1", bar.left, bar.bottom, bar.right, bar.top)
    return bar


def extend_stripe(canvas, row, region, to_y):
    """Run a diffusion stripe in Metal1 up or down to a level."""
    stripe = row.stripes[region]
    low, high = min(stripe.bottom, to_y), max(stripe.top, to_y)
    return canvas.box("metal1", stripe.left, low, stripe.right, high)


def stripe_via(canvas, row, region, low, high, top="metal2"):
    """Via stack on a diffusion stripe between two levels."""
    stripe = row.stripes[region]
    half = max(STRIPE_WIDTH, RULE["V1.a"] + 2 * 10) // 2
    centre = (stripe.left + stripe.right) // 2
    box = db.Box(centre - half, max(low, stripe.bottom), centre + half, min(high, stripe.top))
    for index in range(METALS.index("metal1"), METALS.index(top)):
        lower, upper = METALS[index], METALS[index + 1]
        canvas.box(upper, box.left, box.bottom, box.right, box.top)
        canvas.cuts(VIAS[(lower, upper)], box, RULE["V1.a"], VIA_SPACE, 20, RULE["V1.c1"])
    return box


# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------

def ring_boxes(inner, width):
    """Four sides of a closed ring of a width around an inner box."""
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def contacted_ring(canvas, inner, width):
    """Active, contacts and Metal1 of a ring of a width around a box."""
    if width < RULE["Cnt.a"] + 2 * RULE["Cnt.c"]:
        raise LayoutError(f"ring width {width / 1000:.3f} um cannot hold a contact "
                          f"(Cnt.a, Cnt.c)")
    sides = ring_boxes(inner, width)
    for side in sides:
        canvas.box("activ", side.left, side.bottom, side.right, side.top)
        canvas.box("metal1", side.left, side.bottom, side.right, side.top)
    margin = RULE["Cnt.c"]
    for side in sides[:2]:
        canvas.cuts("cont", side, RULE["Cnt.a"], RULE["Cnt.b"], margin, margin)
    for side in sides[2:]:
        trimmed = db.Box(side.left, side.bottom + RULE["Cnt.b"] - margin,
                         side.right, side.top - RULE["Cnt.b"] + margin)
        if trimmed.height() >= RULE["Cnt.a"] + 2 * margin:
            canvas.cuts("cont", trimmed, RULE["Cnt.a"], RULE["Cnt.b"], margin, margin)
    return inner.enlarged(width, width)


def substrate_ring(canvas, inner, width=RING_WIDTH):
    """Closed p+ substrate tie around a box; returns its outer edge."""
    outer = contacted_ring(canvas, inner, width)
    for side in ring_boxes(inner.enlarged(-100, -100), width + 200):
        canvas.box("psd", side.left, side.bottom, side.right, side.top)
    return outer


def nwell_ring(canvas, inner, width=RING_WIDTH):
    """Closed n+ n-well tie around a box; the n-well fills the ring."""
    outer = contacted_ring(canvas, inner, width)
    well = outer.enlarged(RULE["NW.e"] + 60, RULE["NW.e"] + 60)
    canvas.box("nwell", well.left, well.bottom, well.right, well.top)
    return outer, well


# ---------------------------------------------------------------------------
# Standalone device
# ---------------------------------------------------------------------------

def mos_device(name, kind, w, l, ng):
    """One multi-finger device with its gates strapped, in a cell of its own.

    w is the total drawn width and l the gate length, both in um.
    """
    finger_width, length, fingers = split_fingers(w, l, ng)
    canvas = Canvas(name)
    row = mos_row(canvas, kind, 0, 0, finger_width, length, fingers)
    gate_strap(canvas, row, 0, fingers - 1, "top")
    return canvas, row
