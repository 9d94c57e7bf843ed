# ============================================================================
# vco_core.py : whole VCO core with spiral and tank strip
# ============================================================================

import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

import vco_bias
import vco_pair
import vco_tail
import vco_varactor
from primitives import (GRID, LAYERS, RULE, VIA_SPACE, Canvas, LayoutError, cap_cmim, rppd,
                        to_count, to_nm, via_stack)

# The gate resistors take their drawn length from the sizing tool's own
# formula, so the layout and the schematic carry the same rppd.
REPOSITORY = Path(__file__).resolve().parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from chainsizer.schematic import RPPD_WIDTH          # noqa: E402
from chainsizer.sizing import DesignError, rppd_length  # noqa: E402

# ---------------------------------------------------------------------------
# Floorplan, nm
# ---------------------------------------------------------------------------
# The spiral's keep-out starts at y = 0 and is centred on x = 0, with its
# feeds pointing down: LA (OUTP) left, LC (VDD) on the centre line, LB
# (OUTN) right. Everything else is drawn below y = 0, OUTP's half at x < 0
# and OUTN's half as its mirror image. Distances along x are given from the
# centre line outwards.

LABEL_DEPTH     = 500               # routes overlap the feeds this far
BUS             = (-7000, -3000)    # TopMetal1 tank bus, below the feeds
STRIP_INNER     = 1500              # over half of TM1.b, to keep the two tank nodes apart
STRIP_OUTER     = 5000
LANDING         = 4460              # outer edge of the plates over the pair's rail
PAIR_TOP        = -3000
FIXED_GAP       = 1900              # OUTP landing to the fixed cap's MIM
FIXED_INSET     = 500
CELL_GAP        = 1500

CAP_TOP         = -9000
CAP_SPACE       = 2000
CAP_TAB         = -4000             # bottom plates reach up under the bus
PLATE_MARGIN    = 600               # MIM.c
GATE_ISLAND     = 3000
GATE_MINIMUM    = 3000
GATE_STRAP      = 3000              # Metal2 from the island across the section's rings
ISLAND_GAP      = 1000
VARACTOR_GAP    = 1500
STRAP_GAP       = 500
STRAP_EDGE      = 50
STRAP_MINIMUM   = 400
SUPPLY_STRAP    = 2250              # over TM2.a, so the stacks reach the top-metal lines
TUNE_STRAP      = 1640              # TM1.a, the VTUNE stack stops on TopMetal1
RESISTOR_GAP    = 2000
RESISTOR_RIM    = 1000              # implant and SalBlock around the body
HEAD_PAD        = 500

LINE_WIDTH      = 1000
LINE_GAP        = 1000
LINE_MARGIN     = 2000
TUNE_WIDTH      = 5000
VDD_WIDTH       = 4000              # under 5 um, so TM2.bR stays out
VDD_STRAP       = 1500
TAP_HEAD        = 2000              # centre tap's width kept this far down
IBIAS_JOG       = (4000, 4600)
GROUND_STRAP    = (1700, 2100)
RISER           = 2000              # TM2.a
BIAS_VSS_OFFSET = 8000              # VSS riser, right of the bias cell's VDD pin
BIAS_FOOT       = 3000
TAP_CLEARANCE   = 1000
BIAS_STEP       = 500
BIAS_SEARCH     = 40

INDUCTOR_LIBRARY = "SG13_dev"
KEEPOUT_LAYER    = (27, 0)
FEED_PIN         = (27, 2)
FEED_TEXT        = (27, 25)

PORTS = {
    vco_pair:     ["OUTP", "OUTN", "TAIL"],
    vco_tail:     ["TAIL", "IBIAS", "VSS"],
    vco_varactor: ["VG", "VTUNE", "VDD", "VSS"],
}

# Layers of devices and rings, none of which may enter the spiral's keep-out
DEVICE_LAYERS = {name: LAYERS[name] for name in
                 ("activ", "poly", "cont", "psd", "salblock", "nwell", "mim", "extblock",
                  "polyres")}
DEVICE_LAYERS["nsd"] = (7, 0)


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

@dataclass
class Plan:
    spiral: dict
    coupling: list
    fixed: int
    resistor_width: int
    resistor_length: int


def entry(sizes, *keys):
    value = sizes
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise LayoutError(f"the sizes have no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def read_plan(sizes):
    if not isinstance(sizes, dict):
        raise LayoutError("the sizes are not a table of devices")
    spiral = entry(sizes, "tank", "spiral")
    drawn = {}
    for key in ("w_um", "s_um", "d_um"):
        value = entry(sizes, "tank", "spiral", key)
        to_nm(f"tank.spiral.{key}", value)
        drawn[key] = value
    drawn["turns"] = to_count("tank.spiral.turns", spiral.get("turns"))

    sections = entry(sizes, "varactor")
    if not isinstance(sections, list) or not sections:
        raise LayoutError("the sizes have no varactor sections")
    coupling = []
    for index, section in enumerate(sections, start=1):
        if not isinstance(section, dict):
            raise LayoutError(f"varactor section {index} is not a table")
        coupling.append(to_nm(f"varactor section {index} coupling_side_um",
                              section.get("coupling_side_um")))

    fixed = to_nm("fixed_capacitor.side_um", entry(sizes, "fixed_capacitor", "side_um"))
    resistance = entry(sizes, "varactor_bias", "resistance_kohm")
    if isinstance(resistance, bool) or not isinstance(resistance, (int, float)) \
            or not math.isfinite(resistance) or resistance <= 0:
        raise LayoutError(f"varactor_bias.resistance_kohm must be a positive number, "
                          f"got {resistance!r}")
    try:
        length = rppd_length(resistance * 1000, RPPD_WIDTH)
    except DesignError as error:
        raise LayoutError(f"gate resistor: {error}") from None
    return Plan(drawn, coupling, fixed, to_nm("gate resistor width", RPPD_WIDTH),
                to_nm("gate resistor length", length))


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def pcell_library():
    """Register the kit's SG13_dev PCells with the standalone klayout module."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's inductor3 PCell cannot load")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for path in (folder, folder / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise LayoutError(f"the kit's PCell folder {path} is missing")
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # The kit writes each PCell module, preprocessed, to a fixed name in the
    # temporary folder and deletes it after loading, so two builds loading at
    # once race on it. Each load gets a folder of its own.
    if "sg13g2_pycell_lib" in sys.modules:
        return
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared


def spiral_cell(canvas, spiral):
    pcell_library()
    parameters = {"w": f"{spiral['w_um']:g}u", "s": f"{spiral['s_um']:g}u",
                  "d": f"{spiral['d_um']:g}u", "nr_r": spiral["turns"]}
    cell = canvas.layout.create_cell("inductor3", INDUCTOR_LIBRARY, parameters)
    if cell is None:
        raise LayoutError(f"the kit's {INDUCTOR_LIBRARY} library has no inductor3")
    return cell


def feed_pins(layout, cell):
    """LA, LC and LB pin markers of the spiral, which must point down in this order."""
    boxes = [shape.box for shape in cell.shapes(layout.layer(*FEED_PIN)).each()
             if shape.is_box()]
    found = {}
    for shape in cell.shapes(layout.layer(*FEED_TEXT)).each():
        if shape.is_text():
            point = shape.text.trans.disp
            for box in boxes:
                if box.contains(db.Point(point.x, point.y)):
                    found[shape.text.string] = box
    missing = [name for name in ("LA", "LC", "LB") if name not in found]
    if missing:
        raise LayoutError(f"the inductor3 PCell has no pin marker for {', '.join(missing)}")
    if not found["LA"].right < found["LC"].left < found["LC"].right < found["LB"].left:
        raise LayoutError("the inductor3 pins are not in the order LA, LC, LB along x")
    return found


def keepout_violations(layout, cell, keepout):
    """Device and ring shapes of a cell, subcells included, inside a keep-out box."""
    if keepout.empty() or keepout.area() == 0:
        raise LayoutError(f"the keep-out box {keepout} is empty, so nothing can be checked")
    found = db.Region()
    for layer, datatype in DEVICE_LAYERS.values():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        found += db.Region(cell.begin_shapes_rec(index)) & db.Region(keepout)
    return found.merged()


def copy_cell(canvas, source):
    cell = canvas.layout.create_cell(source.cell.name)
    cell.copy_tree(source.cell)
    return cell


def pins(source, names):
    """Pin box of each named port of a drawn cell, from its pin layers."""
    found = {}
    layout = source.layout
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 2:
            continue
        shapes = list(source.cell.shapes(index).each())
        boxes = [shape.box for shape in shapes if shape.is_box()]
        for shape in shapes:
            if shape.is_text():
                point = shape.text.trans.disp
                for box in boxes:
                    if box.contains(db.Point(point.x, point.y)):
                        found[shape.text.string] = box
    for name in names:
        if name not in found:
            raise LayoutError(f"{source.cell.name} has no {name} pin")
    return {name: found[name] for name in names}


def ring_outline(source, pin):
    """Outer box of the Metal1 ring that a pin lies on."""
    metal = source.region("metal1")
    touching = metal.interacting(db.Region(pin))
    if touching.count() != 1:
        raise LayoutError(f"{source.cell.name}: the Metal1 under the pin at {pin} is not one ring")
    return touching.bbox()


def rotated(cell, pin, top, rotation=db.Trans.R270):
    """Transform that turns a cell, centres one pin on x = 0 and puts its top at top."""
    turn = db.Trans(rotation, 0, 0)
    outline = cell.bbox().transformed(turn)
    centre = pin.transformed(turn).center().x
    return db.Trans(rotation, -centre, top - outline.top)


# ---------------------------------------------------------------------------
# Mirrored halves
# ---------------------------------------------------------------------------

@dataclass
class Half:
    """One side of the centre line, drawn at distances u from it."""

    canvas: Canvas
    side: int

    @property
    def node(self):
        return "OUTP" if self.side < 0 else "OUTN"

    @property
    def suffix(self):
        return "P" if self.side < 0 else "N"

    def rect(self, u1, y1, u2, y2):
        a, b = self.side * u1, self.side * u2
        return db.Box(min(a, b), y1, max(a, b), y2)

    def box(self, layer, u1, y1, u2, y2):
        shape = self.rect(u1, y1, u2, y2)
        return self.canvas.box(layer, shape.left, shape.bottom, shape.right, shape.top)

    def stack(self, u1, y1, u2, y2, bottom, top):
        return via_stack(self.canvas, self.rect(u1, y1, u2, y2), bottom, top)

    def place(self, cell, anchor_x, u, y):
        """Instance whose point anchor_x lands at distance u, mirrored on the left."""
        if self.side > 0:
            trans = db.Trans(db.Trans.R0, u - anchor_x, y)
        else:
            trans = db.Trans(db.Trans.M90, anchor_x - u, y)
        self.canvas.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return trans

    def u(self, x):
        return self.side * x


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

def build(sizes):
    plan = read_plan(sizes)
    canvas = Canvas("vco_core")
    feeds = place_spiral(canvas, plan.spiral)

    # cells
    drawn = {module: module.build(sizes) for module in (vco_pair, vco_tail, vco_varactor)}
    cells = {module: copy_cell(canvas, source) for module, source in drawn.items()}
    ports = {module: pins(source, PORTS[module]) for module, source in drawn.items()}
    ports[vco_varactor]["WELL"] = ring_outline(drawn[vco_varactor], ports[vco_varactor]["VDD"])

    # pair on the centre line, rails running down
    pair = rotated(cells[vco_pair], ports[vco_pair]["TAIL"], PAIR_TOP)
    canvas.cell.insert(db.CellInstArray(cells[vco_pair].cell_index(), pair))
    rail = {name: ports[vco_pair][name].transformed(pair) for name in ("OUTP", "OUTN", "TAIL")}
    if rail["OUTP"].center().x > 0:
        raise LayoutError("the pair's OUTP rail does not face the spiral's LA feed")
    pair_outline = cells[vco_pair].bbox().transformed(pair)

    # fixed capacitor under the pair, top plate on OUTP
    fixed = fixed_capacitor(canvas, plan.fixed, rail["OUTP"], rail["OUTN"])

    # tail below it, TAIL rail on the same line
    tail = rotated(cells[vco_tail], ports[vco_tail]["TAIL"], fixed.bottom.bottom - CELL_GAP)
    canvas.cell.insert(db.CellInstArray(cells[vco_tail].cell_index(), tail))
    tail_pins = {name: box.transformed(tail) for name, box in ports[vco_tail].items()}
    tail_outline = cells[vco_tail].bbox().transformed(tail)
    strap = canvas.box("metal2", rail["TAIL"].left, tail_pins["TAIL"].top - 500,
                       rail["TAIL"].right, rail["TAIL"].bottom + 500)
    canvas.pin("metal2", "TAIL", strap)
    for side in (-1, 1):
        low, high = sorted(side * u for u in GROUND_STRAP)
        canvas.box("metal1", low, tail_outline.top - 200, high, pair_outline.bottom + 200)

    # tank halves, clear of everything on the centre line
    centre_line = max(-fixed.bottom.left, STRIP_OUTER, pair_outline.right, -pair_outline.left,
                      tail_outline.right, -tail_outline.left)
    halves = [Half(canvas, side) for side in (-1, 1)]
    slots = [tank_half(half, plan, rail[half.node], feeds["LA" if half.side < 0 else "LB"],
                       centre_line, cells[vco_varactor], ports[vco_varactor])
             for half in halves]

    # gate-bias cell, read first so that the lines reach its pins
    bias_source = vco_bias.build(sizes)
    taps = [f"VG{index}" for index in range(1, len(plan.coupling) + 1)]
    bias = pins(bias_source, ["IBIAS", "VDD", "VSS"] + taps)
    bias_outline = bias_source.cell.bbox()
    landings = [half.rect(slot["landings"]["VDD"][0], 0, slot["landings"]["VDD"][1], 1)
                for half, side in zip(halves, slots) for slot in side]
    bias_x = bias_place(bias, taps, landings,
                        -((bias_outline.left + bias_outline.right) // 2 // GRID * GRID))
    risers = riser_positions(bias, taps, bias_x)

    # lines, then every strap of the sections down to them
    outer = max(slot["outer"] for side in slots for slot in side)
    reach = max(outer, max(abs(x) for x in risers.values()) + RISER) + LINE_MARGIN
    lowest = min(slot["lowest"] for side in slots for slot in side)
    lines, bottom = draw_lines(canvas, taps, reach, lowest, tail_outline.bottom)
    for half, side in zip(halves, slots):
        for index, slot in enumerate(side, start=1):
            for name, (u1, u2, start) in slot["straps"].items():
                metal, target = lines[f"VG{index}" if name == "VG" else name]
                half.box("metal2", u1, target.bottom, u2, start)
                low, high = slot["landings"].get(name, (u1, u2))
                half.stack(low, target.bottom, high, target.top, "metal2", metal)

    # tail ring down to VSS
    ring = tail_pins["VSS"]
    vss = lines["VSS"][1]
    for left, right in ((ring.left, ring.right), (-ring.right, -ring.left)):
        canvas.box("metal1", left, vss.bottom, right, ring.bottom + 500)
        via_stack(canvas, db.Box(left, vss.bottom, right, vss.top), "metal1", "metal3")

    # IBIAS out of the tail ring
    bar = tail_pins["IBIAS"]
    ibias = lines["IBIAS"][1]
    via_stack(canvas, db.Box(bar.left, bar.bottom, bar.right, bar.bottom + 600),
              "metal1", "metal2")
    canvas.box("metal2", bar.left, bar.bottom, IBIAS_JOG[1], bar.bottom + 600)
    canvas.box("metal2", IBIAS_JOG[0], ibias.bottom, IBIAS_JOG[1], bar.bottom + 600)
    via_stack(canvas, db.Box(IBIAS_JOG[0], ibias.bottom, IBIAS_JOG[1], ibias.top),
              "metal2", "metal3")

    # VDD from the centre tap straight down to its line
    tap = feeds["LC"]
    head = tap.bottom - TAP_HEAD
    canvas.box("topmetal2", tap.left, head, tap.right, tap.bottom + LABEL_DEPTH)
    canvas.box("topmetal2", -VDD_STRAP, lines["VDD"][1].bottom, VDD_STRAP, head + VDD_STRAP)

    # bias cell under the lines
    bias_cell = copy_cell(canvas, bias_source)
    shift = db.Trans(bias_x, bottom - bias_outline.top)
    canvas.cell.insert(db.CellInstArray(bias_cell.cell_index(), shift))
    routes = connect_bias(canvas, {name: box.transformed(shift) for name, box in bias.items()},
                          risers, lines, taps)

    # feed labels, where the routes meet the spiral's pins
    for name, node in (("LA", "OUTP"), ("LB", "OUTN")):
        feed = feeds[name]
        canvas.pin("topmetal1", node, db.Box(feed.left, feed.bottom, feed.right,
                                             feed.bottom + LABEL_DEPTH))
    canvas.pin("topmetal2", "VDD", db.Box(tap.left, tap.bottom, tap.right,
                                          tap.bottom + LABEL_DEPTH))

    # Only the fixed cap, the IBIAS route and the bias cell's risers break
    # the mirror image.
    canvas.unmirrored = list(routes.values()) + [
        db.Box(bar.left, ibias.bottom, IBIAS_JOG[1], bar.bottom + 600),
        db.Box(fixed.bottom.left, fixed.bottom.bottom, LANDING, rail["OUTP"].bottom),
    ]

    inside = keepout_violations(canvas.layout, canvas.cell, canvas.keepout)
    if not inside.is_empty():
        raise LayoutError(f"device or ring shapes inside the spiral's keep-out "
                          f"{canvas.keepout}: first at {next(inside.each()).bbox()}")
    return canvas


def place_spiral(canvas, spiral):
    """Spiral instance with its keep-out on y = 0 and centred; returns its feed pins."""
    layout = canvas.layout
    inductor = spiral_cell(canvas, spiral)
    outline = db.Region(inductor.begin_shapes_rec(layout.layer(*KEEPOUT_LAYER))).bbox()
    if outline.empty():
        raise LayoutError("the inductor3 PCell drew no keep-out (IND) box")
    trans = db.Trans(-outline.center().x, -outline.bottom)
    canvas.cell.insert(db.CellInstArray(inductor.cell_index(), trans))
    canvas.keepout = outline.transformed(trans)
    feeds = {name: box.transformed(trans) for name, box in feed_pins(layout, inductor).items()}
    if max(box.bottom for box in feeds.values()) >= 0:
        raise LayoutError("the inductor3 feeds do not reach below its keep-out")
    if BUS[1] >= min(box.bottom for box in feeds.values()):
        raise LayoutError("the tank bus would run under the spiral's pin markers")
    return feeds


def riser_positions(bias, taps, shift):
    """Centre x of each riser from the bias cell when it sits shift from its origin."""
    risers = {"IBIAS": bias["IBIAS"].center().x + shift,
              "VDD":   bias["VDD"].center().x + shift,
              "VSS":   bias["VDD"].center().x + shift + BIAS_VSS_OFFSET}
    risers.update({name: bias[name].center().x + shift for name in taps})
    return risers


def riser_conflicts(taps, others):
    """Centres of the tap columns that come within TAP_CLEARANCE of another column."""
    return [column.center().x for column in taps for other in others
            if not (column.right + TAP_CLEARANCE <= other.left
                    or other.right + TAP_CLEARANCE <= column.left)]


def bias_place(bias, taps, landings, centred):
    """Shift of the bias cell nearest the centred one whose Metal4 taps keep clear.

    The tap risers cross the VDD line, where each varactor section's n-well
    strap widens on Metal2 to Metal4, so the cell is slid along x until every
    tap clears those landings and the other risers.
    """
    for step in range(BIAS_SEARCH + 1):
        for shift in sorted({centred + step * BIAS_STEP, centred - step * BIAS_STEP}):
            risers = riser_positions(bias, taps, shift)
            half = {name: (RISER if name in ("IBIAS", "VDD", "VSS") else
                           bias[name].width()) // 2 for name in risers}
            columns = {name: db.Box(x - half[name], 0, x + half[name], 1)
                       for name, x in risers.items()}
            if not riser_conflicts([columns[name] for name in taps],
                                   [columns[key] for key in ("IBIAS", "VDD", "VSS")]
                                   + landings):
                return shift
    raise LayoutError(f"no place within {BIAS_SEARCH * BIAS_STEP / 1000:.0f} um of the centre "
                      f"keeps the tap risers of vco_bias {TAP_CLEARANCE / 1000:.2f} um clear "
                      f"of the other Metal4 stacks")


def draw_lines(canvas, taps, reach, lowest, tail_bottom):
    """Full-width lines under the strip; returns them and the room left below.

    VTUNE and VDD carry the varactors' channel and well current at the
    carrier, so they run on the thick top metals. VDD, VSS and IBIAS pass
    under the tail.
    """
    lines = {}

    def line(name, metal, top, width, label=True):
        lines[name] = (metal, canvas.box(metal, -reach, top - width, reach, top))
        if label:
            canvas.pin(metal, name, lines[name][1])
        return top - width

    top = line("VTUNE", "topmetal1", lowest - LINE_MARGIN, TUNE_WIDTH) - LINE_GAP
    for name in taps:
        top = line(name, "metal3", top, LINE_WIDTH) - LINE_GAP
    top = min(top, tail_bottom - LINE_MARGIN)
    top = line("VDD", "topmetal2", top, VDD_WIDTH, label=False) - LINE_MARGIN
    top = line("VSS", "metal3", top, RISER) - LINE_MARGIN
    top = line("IBIAS", "metal3", top, RISER) - LINE_MARGIN
    return lines, top


def connect_bias(canvas, placed, risers, lines, taps):
    """Taps up on Metal4, supplies and IBIAS from the cell's lower edge on TopMetal2."""
    routes = {}
    for name in taps:
        pin = placed[name]
        target = lines[name][1]
        via_stack(canvas, pin, "metal2", "metal4")
        routes[name] = canvas.box("metal4", pin.left, pin.bottom, pin.right, target.top)
        via_stack(canvas, db.Box(pin.left, target.bottom, pin.right, target.top),
                  "metal3", "metal4")

    foot = placed["VSS"].bottom - BIAS_FOOT
    for name in ("IBIAS", "VDD", "VSS"):
        metal, target = lines[name]
        x = risers[name]
        column = db.Box(x - RISER // 2, foot, x + RISER // 2, target.top)
        pin = placed[name]
        if name == "VSS":
            canvas.box("metal1", column.left, foot, column.right, pin.top)
            low = "metal1"
        else:
            canvas.box("metal2", pin.left, foot, pin.right, pin.top)
            low = "metal2"
        via_stack(canvas, db.Box(column.left, foot, column.right, foot + RISER), low,
                  "topmetal2")
        routes[name] = canvas.box("topmetal2", column.left, foot, column.right, target.top)
        if metal != "topmetal2":
            via_stack(canvas, db.Box(column.left, target.bottom, column.right, target.top),
                      metal, "topmetal2")
    return routes


def slot_plan(plan, centre_line, varactor):
    """Centre of each section's column and the end of the bus, from the sizes."""
    plate = max(plan.coupling) // 2 + PLATE_MARGIN
    section = varactor.bbox().width() // 2
    resistor = section + RESISTOR_GAP + plan.resistor_width + RESISTOR_RIM
    left = max(plate, section)
    pitch = (left + max(plate, resistor) + CAP_SPACE) // GRID * GRID
    first = (centre_line + CAP_SPACE + left + GRID - 1) // GRID * GRID
    centres = [first + index * pitch for index in range(len(plan.coupling))]
    starts = [centre - side // 2 // GRID * GRID for centre, side in zip(centres, plan.coupling)]
    return centres, starts, starts[-1] + plan.coupling[-1] + PLATE_MARGIN


def tank_half(half, plan, rail, feed, centre_line, varactor, varactor_pins):
    """Landing, bus, coupling caps, varactor sections and gate resistors of one node."""
    u_rail = sorted(half.u(x) for x in (rail.left, rail.right))
    u_feed = sorted(half.u(x) for x in (feed.left, feed.right))
    centres, starts, bus_end = slot_plan(plan, centre_line, varactor)
    bus_end = max(bus_end, u_feed[1])

    # Landing on the pair's drain rail. Via2 can only sit on the rail, so the
    # plates above it are widened to hold more of the upper vias. The Metal3
    # plate runs from the rail to the landing, because a narrow pair puts its
    # rail inside STRIP_INNER.
    half.stack(u_rail[0], rail.bottom, u_rail[1], rail.top, "metal2", "metal3")
    half.box("metal3", min(u_rail[0], STRIP_INNER), rail.bottom, max(u_rail[1], LANDING),
             rail.top)
    half.stack(STRIP_INNER, rail.bottom, LANDING, rail.top, "metal3", "topmetal1")
    half.box("topmetal1", STRIP_INNER, rail.bottom, STRIP_OUTER, BUS[1])
    half.box("topmetal1", STRIP_INNER, BUS[0], bus_end, BUS[1])

    # The kit's deck joins its pin marker to any TopMetal1 under it, so the
    # bus keeps clear of the centre tap's marker and meets its own feed only.
    half.box("topmetal1", u_feed[0], BUS[1], u_feed[1], feed.bottom + LABEL_DEPTH)

    lowest_cap = CAP_TOP - max(plan.coupling)
    island_top = lowest_cap - PLATE_MARGIN - ISLAND_GAP
    island_bottom = island_top - GATE_ISLAND
    outline = varactor.bbox()
    vg = varactor_pins["VG"]
    anchor = vg.center().x
    gate_half = max(vg.width(), GATE_MINIMUM) // 2 // GRID * GRID
    strap_half = min(vg.width() // 2, GATE_STRAP // 2) // GRID * GRID
    gate_pad = max(0, vco_pair.BAR_REACH - vg.height())
    shift = island_bottom - VARACTOR_GAP - outline.top
    resistor_top = island_bottom - VARACTOR_GAP

    slots = []
    for index, (cap_side, centre, start) in enumerate(zip(plan.coupling, centres, starts)):
        gate = f"G{index + 1}{half.suffix}"

        # coupling cap, bottom plate on the tank node
        corner = start if half.side > 0 else -(start + cap_side)
        cap = cap_cmim(half.canvas, corner, CAP_TOP - cap_side, cap_side)
        half.box("metal5", start - PLATE_MARGIN, cap.bottom.top,
                 start + cap_side + PLATE_MARGIN, CAP_TAB)
        half.stack(start - PLATE_MARGIN, BUS[0], start + cap_side + PLATE_MARGIN, CAP_TAB,
                   "metal5", "topmetal1")

        # top plate down to the gate island
        half.box("topmetal1", centre - gate_half, island_top, centre + gate_half,
                 cap.mim.bottom + 1000)
        half.stack(centre - gate_half, island_bottom, centre + gate_half, island_top,
                   "metal2", "topmetal1")

        # varactor section under its cap, its gate bar strapped along its length
        trans = half.place(varactor, anchor, centre, shift)
        placed = {name: box.transformed(trans) for name, box in varactor_pins.items()}
        span = {name: sorted(half.u(x) for x in (box.left, box.right))
                for name, box in placed.items()}
        # A one-finger section's gate bar is narrower than a Via1 with its
        # enclosure, so the stack is widened about the bar's centre.
        bar = placed["VG"]
        via_width = RULE["V1.a"] + 2 * RULE["V1.c1"]
        shortfall = max(0, via_width - (span["VG"][1] - span["VG"][0]))
        grow = (shortfall + 2 * GRID - 1) // (2 * GRID) * GRID
        half.stack(span["VG"][0] - grow, bar.bottom, span["VG"][1] + grow, bar.top + gate_pad,
                   "metal1", "metal2")
        strap = half.box("metal2", centre - strap_half, bar.bottom, centre + strap_half,
                         island_bottom + 500)
        half.canvas.pin("metal2", gate, strap)

        # gate resistor beside it, top head on the gate
        outer = max(abs(x) for x in (outline.transformed(trans).left,
                                     outline.transformed(trans).right))
        u_resistor = outer + RESISTOR_GAP
        body_top = resistor_top
        body_bottom = body_top - plan.resistor_length
        x_resistor = u_resistor if half.side > 0 else -(u_resistor + plan.resistor_width)
        low_head, high_head = rppd(half.canvas, x_resistor, body_bottom, plan.resistor_width,
                                   plan.resistor_length, "y")
        half.canvas.box("metal1", high_head.left, high_head.bottom, high_head.right,
                        high_head.bottom + HEAD_PAD)
        via_stack(half.canvas, db.Box(high_head.left, high_head.bottom, high_head.right,
                                      high_head.bottom + HEAD_PAD), "metal1", "metal2")
        half.box("metal2", centre, high_head.bottom, u_resistor + plan.resistor_width,
                 high_head.bottom + HEAD_PAD)
        half.canvas.box("metal1", low_head.left, low_head.top - HEAD_PAD, low_head.right,
                        low_head.top)
        via_stack(half.canvas, db.Box(low_head.left, low_head.top - HEAD_PAD, low_head.right,
                                      low_head.top), "metal1", "metal2")

        # Section straps. VTUNE takes its whole bus, the n-well ring comes
        # down inside of it and the substrate ring outside of it. The n-well
        # strap only widens where it lands on the VDD line.
        columns = {
            "VTUNE": (span["VTUNE"][0], span["VTUNE"][1]),
            "VDD":   (span["VDD"][0] + STRAP_EDGE, span["VTUNE"][0] - STRAP_GAP),
            "VSS":   (span["VDD"][1] + STRAP_GAP, span["VSS"][1] - STRAP_EDGE),
        }
        straps = {"VG": (u_resistor, u_resistor + plan.resistor_width, low_head.top)}
        for name, (u1, u2) in columns.items():
            if u2 - u1 < STRAP_MINIMUM:
                raise LayoutError(f"the varactor section leaves {(u2 - u1) / 1000:.3f} um for "
                                  f"its {name} strap, under {STRAP_MINIMUM / 1000:.3f} um")
            pin = placed[name]
            half.stack(u1, pin.bottom, u2, pin.top, "metal1", "metal2")
            straps[name] = (u1, u2, pin.top)
        # The ring's side stack starts a via space above the VDD strap's own
        # cuts, because the two arrays are centred independently.
        inner = span["VDD"][0]
        ring = placed["VDD"].height()
        half.box("metal2", inner, placed["VDD"].bottom, inner + ring, placed["WELL"].top)
        half.stack(inner, placed["VDD"].top + VIA_SPACE, inner + ring, placed["WELL"].top,
                   "metal1", "metal2")

        lowest = min(outline.transformed(trans).bottom, low_head.bottom)
        landings = {"VDD":   (straps["VDD"][1] - SUPPLY_STRAP, straps["VDD"][1]),
                    "VTUNE": (straps["VTUNE"][0],
                              max(straps["VTUNE"][1], straps["VTUNE"][0] + TUNE_STRAP))}
        if landings["VTUNE"][1] + STRAP_GAP > straps["VSS"][0]:
            raise LayoutError("the varactor section is too narrow for its VTUNE landing "
                              "beside its substrate strap")
        slots.append({"straps": straps, "lowest": lowest, "landings": landings,
                      "outer": u_resistor + plan.resistor_width})
    return slots


def fixed_capacitor(canvas, side, outp, outn):
    """Fixed cap between the rails' landings, top plate on OUTP."""
    mim_top = outp.bottom - FIXED_GAP
    cap = cap_cmim(canvas, -STRIP_INNER - FIXED_INSET - side, mim_top - side, side)

    # top plate straight up to the OUTP landing, no wider than the MIM
    canvas.box("topmetal1", cap.mim.left, cap.mim.bottom, cap.mim.right, outp.bottom)

    # bottom plate reaches across to the OUTN landing and up to its strip
    canvas.box("metal5", cap.bottom.left, cap.bottom.bottom, LANDING, cap.bottom.top)
    canvas.box("metal5", STRIP_INNER, cap.bottom.top, LANDING, outn.bottom)
    canvas.box("topmetal1", STRIP_INNER, cap.bottom.bottom, LANDING, outn.bottom)
    via_stack(canvas, db.Box(STRIP_INNER, cap.bottom.bottom, LANDING, cap.bottom.top),
              "metal5", "topmetal1")
    return cap
