#!/usr/bin/env python3
# ============================================================================
# make_extract_cases.py : drawn inputs for the extraction tests
# ============================================================================
# The GDS files are written into a folder given at run time and never kept.

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

REPOSITORY = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPOSITORY / "layout"))

import vco_core                                        # noqa: E402
import vco_pair                                        # noqa: E402
from primitives import (LAYERS, PIN_LAYERS, Canvas, device_size, gate_strap,  # noqa: E402
                        mos_row, stripe_via)

LAYER = LAYERS
TEXT  = {metal: text for metal, (_, text) in PIN_LAYERS.items()}
PIN   = {metal: pin for metal, (pin, _) in PIN_LAYERS.items()}

# cut size, space and the enclosure kept on both metals, nm
CUTS = {"via1": (190, 290, 100), "via2": (190, 290, 100), "via3": (190, 290, 100), "via4": (190, 290, 100),
        "topvia1": (420, 420, 420)}

LINE_PLATE = {"line_length_um": 2000.0, "line_width_um": 1.0, "plate_side_um": 100.0}
TEXT_DRAWING = (63, 0)
SPIRAL     = {"w": 10.0, "s": 5.0, "d": 190.0, "nr_r": 2}


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, name=None, canvas=None):
        if canvas is not None:
            self.layout, self.top = canvas.layout, canvas.cell
        else:
            self.layout = db.Layout()
            self.layout.dbu = 0.001
            self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        (cell or self.top).shapes(self.layout.layer(*LAYER[layer])).insert(box)
        return box

    def label(self, metal, name, x, y, pin=None):
        self.top.shapes(self.layout.layer(*TEXT[metal])).insert(db.Text(name, db.Trans(x, y)))
        if pin is not None:
            self.top.shapes(self.layout.layer(*PIN[metal])).insert(pin)

    def cuts(self, via, box):
        size, space, margin = CUTS[via]
        inner = box.enlarged(-margin, -margin)
        count_x = max(1, (inner.width() + space) // (size + space))
        count_y = max(1, (inner.height() + space) // (size + space))
        for i in range(count_x):
            for j in range(count_y):
                x = inner.left + i * (size + space)
                y = inner.bottom + j * (size + space)
                self.top.shapes(self.layout.layer(*LAYER[via])).insert(
                    db.Box(x, y, x + size, y + size))
        return count_x * count_y

    def stack(self, box, bottom, top):
        """Metal and via arrays over one box, from one metal to another."""
        order = ["metal2", "metal3", "metal4", "metal5", "topmetal1"]
        if bottom not in order or top not in order:
            raise ValueError(f"no stack from {bottom} to {top}")
        vias = {"metal2": "via2", "metal3": "via3", "metal4": "via4", "metal5": "topvia1"}
        low, high = order.index(bottom), order.index(top)
        for metal in order[low:high + 1]:
            self.box(metal, box.left, box.bottom, box.right, box.top)
        return {vias[metal]: self.cuts(vias[metal], box) for metal in order[low:high]}

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


# ---------------------------------------------------------------------------
# Magic output of a double-counted net
# ---------------------------------------------------------------------------
# A small .ext and .res.ext pair in Magic's format, typed out for the tests of
# pex.substrate_corrections: OUTP carries a coupling capacitor to TAIL and is
# split into three resistor pieces, and a_1_1# loses its root to killnode.

DOUBLE_EXT = """\
timestamp 0
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 1 0.5
substrate "VSS" 0 0 0 0 m1 0 0
node "OUTP" 10 2000 0 0 m6 0 0
node "TAIL" 10 1000 0 0 m2 0 0
node "VDD" 10 1000 0 0 m2 0 0
node "VG1" 10 1000 0 0 m3 0 0
node "a_1_1#" 10 500 2 2 m1 0 0
node "a_9_9#" 10 1000 18 18 pres 0 0
cap "OUTP" "TAIL" 600
cap "VDD" "a_1_1#" 200
cap "a_9_9#" "TAIL" 80
device rsubckt rppd 18 18 19 19 w=100 l=2000 "VSS" "a_9_9#" 0 0 "a_1_1#" 100 0,0 "VG1" 100 0,0
"""

DOUBLE_RES_EXT = """\
scale 1000 1 0.5
rnode "OUTP" 0 100 0 0 0
rnode "OUTP.n0" 0 200 4 0 0
rnode "OUTP.t0" 0 300 8 0 0
resist "OUTP" "OUTP.n0" 0.1
resist "OUTP.n0" "OUTP.t0" 0.1
killnode "a_1_1#"
rnode "a_1_1.t0" 0 150 2 2 0
rnode "a_1_1.t1" 0 50 6 2 0
resist "a_1_1.t0" "a_1_1.t1" 30
"""


# ---------------------------------------------------------------------------
# Known geometry
# ---------------------------------------------------------------------------

def line_plate(path):
    """A Metal5 line from label A to an NMOS drain, and a Metal5 plate P on its gate.

    Magic's resistance extraction stops on a net with no device, so both
    nets end on the device. Returns the counts of every cut on the path from
    A to the drain, for the hand figure.
    """
    canvas = Canvas("line_plate")
    drawing = Drawing(canvas=canvas)
    length = round(LINE_PLATE["line_length_um"] * 1000)
    width = round(LINE_PLATE["line_width_um"] * 1000)
    side = round(LINE_PLATE["plate_side_um"] * 1000)

    # device, drain up to Metal2
    row = mos_row(canvas, "nmos", 0, 0, 2000, 130, 1)
    stripe = stripe_via(canvas, row, 1, row.bottom, row.top, top="metal2")
    contacts = round(2000 - 2 * 70 + 180) // (160 + 180)
    via1 = (stripe.height() - 2 * 50 + 290) // (190 + 290)

    # drain pad, stack and line, A at the far end
    pad = db.Box(row.right + 1000, 0, row.right + 4000, 2000)
    drawing.box("metal2", stripe.left, 0, pad.left, 2000)
    cuts = drawing.stack(pad, "metal2", "metal5")
    drawing.box("metal5", pad.left, pad.bottom, pad.left + length, pad.bottom + width)
    end = pad.left + length - width // 2
    drawing.label("metal5", "A", end, pad.bottom + width // 2,
                  db.Box(end - width // 2, pad.bottom, end + width // 2, pad.bottom + width))

    # gate up to a Metal5 plate
    bar = gate_strap(canvas, row, 0, 0, "top")
    gate_pad = db.Box(bar.left - 1000, bar.top + 500, bar.left + 1000, bar.top + 2500)
    drawing.box("metal1", bar.left, bar.bottom, bar.right, gate_pad.top)
    drawing.box("metal1", gate_pad.left, gate_pad.bottom, gate_pad.right, gate_pad.top)
    drawing.cuts("via1", gate_pad)
    drawing.stack(gate_pad, "metal2", "metal5")
    plate = drawing.box("metal5", gate_pad.left - side, gate_pad.top + 5000, gate_pad.left,
                        gate_pad.top + 5000 + side)
    drawing.box("metal5", gate_pad.left - 1000, gate_pad.bottom, gate_pad.left + 1000,
                plate.bottom + 1000)
    drawing.label("metal5", "P", plate.center().x, plate.center().y, plate)

    drawing.write(path)
    return {"contacts": contacts, "via1": via1, **cuts,
            "line_squares": (length - width // 2 - (pad.width() // 2)) / width}


# ---------------------------------------------------------------------------
# Stand-in core
# ---------------------------------------------------------------------------

def standin_core(path, sizes=None, spiral=True, omit=(), feed_offset_um=0.0, spiral_in=None,
                 static_spiral=False, spiral_label=True, second_outp_um=None,
                 second_first=False):
    """A pair fed from a kit inductor3 spiral, with every label the core carries.

    omit leaves labels out, feed_offset_um moves the OUTP label down its feed
    away from the spiral's pin, spiral_in places the spiral in a named subcell,
    static_spiral keeps the spiral as plain geometry with no PCell data, and
    spiral_label=False also takes away the PCell's text with its parameters.
    second_outp_um adds another OUTP label that far down the feed, written
    before the first when second_first is set.
    """
    sizes = sizes or json.loads((REPOSITORY / "design" / "vco_sizes.json").read_text())
    drawing = Drawing("vco_core")
    layout, top = drawing.layout, drawing.top

    # pair below the feed edge, rails horizontal
    canvas = vco_pair.build(sizes)
    pair = layout.create_cell("vco_pair")
    pair.copy_tree(canvas.cell)
    finger_width, _, _ = device_size(sizes, "pair")
    rails = vco_pair.rails(finger_width)
    metal2 = db.Region(pair.begin_shapes_rec(layout.layer(*LAYER["metal2"])))
    pair_box = pair.bbox()
    origin = db.Vector(-pair_box.center().x, -60000 - pair_box.top)
    top.insert(db.CellInstArray(pair.cell_index(), db.Trans(origin)))
    rail_left = metal2.bbox().left + origin.x
    rail_right = metal2.bbox().right + origin.x

    # spiral, feed edge on y = 0
    if spiral:
        vco_core.pcell_library()
        cell = layout.create_cell("inductor3", "SG13_dev",
                                  {"w": f"{SPIRAL['w']}u", "s": f"{SPIRAL['s']}u",
                                   "d": f"{SPIRAL['d']}u", "nr_r": SPIRAL["nr_r"]})
        if cell is None:
            raise SystemExit("SG13_dev has no inductor3")
        if static_spiral:
            flat = layout.create_cell("inductor3_static")
            flat.copy_tree(cell)
            cell = flat
            if not spiral_label:
                cell.shapes(layout.layer(*TEXT_DRAWING)).clear()
        if spiral_in:
            holder = layout.create_cell(spiral_in)
            holder.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
            top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
        else:
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    # feeds: TopMetal1 from LA and LB down to a stack, Metal3 on to the rails
    feeds = {"OUTP": (-15000, rail_left + 600), "OUTN": (15000, rail_right - 600)}
    for net, (x, rail_x) in feeds.items():
        low, high = rails[net]
        rail_y = origin.y + (low + high) // 2
        drawing.box("topmetal1", x - 5000, -20000, x + 5000, 1000)
        drawing.stack(db.Box(x - 3000, -19000, x + 3000, -15000), "metal3", "topmetal1")
        drawing.box("metal3", x - 400, -19000, x + 400, rail_y - 400)
        drawing.box("metal3", min(x, rail_x) - 400, rail_y - 400, max(x, rail_x) + 400,
                    rail_y + 400)
        landing = db.Box(rail_x - 300, origin.y + low, rail_x + 300, origin.y + high)
        drawing.box("metal3", landing.left, landing.bottom, landing.right, landing.top)
        drawing.cuts("via2", db.Box(landing.left - 50, landing.bottom, landing.right + 50,
                                    landing.top))
        labels = []
        if net not in omit:
            offset = round(feed_offset_um * 1000) if net == "OUTP" else 0
            labels.append(-1000 - offset if offset else 0)
        if net == "OUTP" and second_outp_um is not None:
            second = -1000 - round(second_outp_um * 1000)
            labels.insert(0 if second_first else len(labels), second)
        for y in labels:
            drawing.label("topmetal1", net, x, y, db.Box(x - 5000, y - 1000, x + 5000, y + 1000))
    drawing.box("topmetal2", -5000, -10000, 5000, 1000)
    if "VDD" not in omit:
        drawing.label("topmetal2", "VDD", 0, 0, db.Box(-5000, -1000, 5000, 1000))

    # TAIL and VSS on the pair
    low, high = rails["TAIL"]
    if "TAIL" not in omit:
        drawing.label("metal2", "TAIL", (rail_left + rail_right) // 2,
                      origin.y + (low + high) // 2)
    ring = db.Region(pair.begin_shapes_rec(layout.layer(*LAYER["metal1"]))).bbox()
    if "VSS" not in omit:
        drawing.label("metal1", "VSS", ring.center().x + origin.x, ring.bottom + origin.y + 150)

    # the other ports and probes on pads of their own
    others = ["VTUNE", "IBIAS", "G1P", "G1N", "G2P", "G2N", "G3P", "G3N", "VG1", "VG2", "VG3"]
    for index, net in enumerate(others):
        x = -60000 + index * 10000
        pad = drawing.box("metal2", x, -100000, x + 4000, -96000)
        if net not in omit:
            drawing.label("metal2", net, pad.center().x, pad.center().y, pad)
    return drawing.write(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the extraction test layouts.")
    parser.add_argument("outdir", type=Path)
    args = parser.parse_args(argv)
    print(line_plate(args.outdir / "line_plate.gds"))
    print(standin_core(args.outdir / "standin_core.gds"))


if __name__ == "__main__":
    main()
