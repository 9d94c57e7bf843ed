#!/usr/bin/env python3
# ============================================================================
# make_rules_cases.py : drawn inputs for the own rule script's tests
# ============================================================================
# The tests draw each case into their own temporary folder. Run as a script,
# this writes one GDS of every kind into a folder for viewing.

import argparse
import sys
from pathlib import Path

import klayout.db as db

# GDS numbers of the SG13G2 layer table, kept apart from the checker's own
# table so that a wrong number there fails these cases
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

RING_WIDTH  = 0.36
TIE_MARGIN  = 0.1            # pSD beyond the tie's Activ
CONTACT     = 0.16
LANDING     = 0.26           # Metal1 over a contact
WELL_MARGIN = 1.0


def nm(value_um):
    return int(round(value_um * 1000))


class Drawing:
    """One layout in 1 nm units with a top cell, drawn in um."""

    def __init__(self, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, spec, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        cell.shapes(self.layout.layer(*spec)).insert(shape)

    def tie(self, x1, y1, x2, y2, cell=None, contact="metal"):
        """p+ substrate tie: Activ under a slightly larger pSD, with a contact
        in its middle under Metal1 ("metal"), bare ("cont") or none ("none")."""
        self.box(ACTIV, x1, y1, x2, y2, cell)
        self.box(PSD, x1 - TIE_MARGIN, y1 - TIE_MARGIN, x2 + TIE_MARGIN, y2 + TIE_MARGIN, cell)
        if contact not in ("metal", "cont", "none"):
            raise ValueError(f"unknown contact {contact!r}")
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        if contact != "none":
            self.box(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2,
                     cell)
        if contact == "metal":
            self.box(METAL["Metal1"], x - LANDING / 2, y - LANDING / 2, x + LANDING / 2,
                     y + LANDING / 2, cell)

    def ring(self, x1, y1, x2, y2, width=RING_WIDTH, gap=0.0, cell=None, contact="metal",
             gap_layer="activ"):
        """Closed tie ring round an inner box, or cut by a gap in its right side,
        in Activ (gap_layer "activ") or in pSD over unbroken Activ ("psd")."""
        self.tie(x1 - width, y1 - width, x2 + width, y1, cell, contact)
        self.tie(x1 - width, y2, x2 + width, y2 + width, cell, contact)
        self.tie(x1 - width, y1, x1, y2, cell, contact)
        if gap <= 0:
            self.tie(x2, y1, x2 + width, y2, cell, contact)
            return
        middle = (y1 + y2) / 2
        if gap_layer == "activ":
            self.box(ACTIV, x2, y1, x2 + width, middle, cell)
            self.box(ACTIV, x2, middle + gap, x2 + width, y2, cell)
            self.box(PSD, x2 - TIE_MARGIN, y1, x2 + width + TIE_MARGIN, y2, cell)
        elif gap_layer == "psd":
            self.box(ACTIV, x2, y1, x2 + width, y2, cell)
            self.box(PSD, x2 - TIE_MARGIN, y1, x2 + width + TIE_MARGIN, middle, cell)
            self.box(PSD, x2 - TIE_MARGIN, middle + gap, x2 + width + TIE_MARGIN, y2, cell)
        else:
            raise ValueError(f"unknown gap layer {gap_layer!r}")

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
# The tie spans x from -1 to 0, so an N+ edge at x = d lies d from it.

def latchup_line(path, far_um, near_um=5.0, height_um=2.0, cover=None, contact="metal"):
    """N+ strip from near_um to far_um beside one tie.

    cover may be "nwell", "pwell_block" or "nsd_block" over the strip, or
    "tie_nwell" and "tie_pwell_block" over the tie.
    """
    drawing = Drawing()
    drawing.tie(-1.0, 0.0, 0.0, height_um, contact=contact)
    drawing.box(ACTIV, near_um, 0.0, far_um, height_um)
    strip = (near_um - WELL_MARGIN, -WELL_MARGIN, far_um + WELL_MARGIN, height_um + WELL_MARGIN)
    tie = (-1.0 - WELL_MARGIN, -WELL_MARGIN, WELL_MARGIN, height_um + WELL_MARGIN)
    layers = {"nwell": (NWELL, strip), "pwell_block": (PWELL_BLOCK, strip),
              "nsd_block": (NSD_BLOCK, strip), "tie_nwell": (NWELL, tie),
              "tie_pwell_block": (PWELL_BLOCK, tie)}
    if cover is not None:
        spec, area = layers[cover]
        drawing.box(spec, *area)
    return drawing.write(path)


def latchup_diagonal(path, corner_um, size_um=1.0):
    """N+ square up and right of a tie square, far corner at (corner, corner)."""
    drawing = Drawing()
    drawing.tie(-1.0, -1.0, 0.0, 0.0)
    drawing.box(ACTIV, corner_um - size_um, corner_um - size_um, corner_um, corner_um)
    return drawing.write(path)


def latchup_two_ties(path, near_um, far_um, near_first=True, near_left=True, width_um=0.5):
    """N+ strip of a width between two ties, near_um and far_um from its edges."""
    drawing = Drawing()
    drawing.box(ACTIV, 0.0, 0.0, width_um, 2.0)
    left_gap, right_gap = (near_um, far_um) if near_left else (far_um, near_um)
    ties = [(-left_gap - 1.0, 0.0, -left_gap, 2.0),
            (width_um + right_gap, 0.0, width_um + right_gap + 1.0, 2.0)]
    if near_first != near_left:
        ties.reverse()
    for tie in ties:
        drawing.tie(*tie)
    return drawing.write(path)


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------
# The wide line runs up from y = 0 left of x = 0, the other line starts the
# space away and runs for the parallel run beside it, 1 um in from its end.
# A lone tie far below keeps the file's Activ and pSD layers.

def lone_tie(drawing):
    drawing.tie(-30.0, -30.0, -29.0, -29.0)


def wide_line(path, layer, wide_um, space_um, run_um, other_um=0.2, wide_right=False,
              ind=None):
    """Wide line and a neighbour; ind covers "both", "wide" or "other"."""
    drawing = Drawing()
    spec = METAL[layer]
    length = run_um + 2.0
    wide = (-wide_um, 0.0, 0.0, length)
    other = (space_um, 1.0, space_um + other_um, 1.0 + run_um)
    if wide_right:
        wide = (-wide[2], wide[1], -wide[0], wide[3])
        other = (-other[2], other[1], -other[0], other[3])
    lone_tie(drawing)
    drawing.box(spec, *wide)
    drawing.box(spec, *other)
    if ind is not None:
        covered = {"both": (min(wide[0], other[0]), max(wide[2], other[2])),
                   "wide": (wide[0], wide[2]), "other": (other[0], other[2])}[ind]
        drawing.box(IND, covered[0] - 0.01, -1.0, covered[1] + 0.01, length + 1.0)
    return drawing.write(path)


def notch(path, layer, prong_um, notch_um, depth_um, other_um=None, wide_right=False):
    """One shape: a bar with two prongs a notch apart, the first prong_um wide.

    The second prong is other_um wide, or as wide as the first, and
    wide_right swaps the two.
    """
    drawing = Drawing()
    spec = METAL[layer]
    left, right = prong_um, prong_um if other_um is None else other_um
    if wide_right:
        left, right = right, left
    lone_tie(drawing)
    drawing.box(spec, 0.0, depth_um, left + notch_um + right, depth_um + 1.0)
    drawing.box(spec, 0.0, 0.0, left, depth_um)
    drawing.box(spec, left + notch_um, 0.0, left + notch_um + right, depth_um)
    return drawing.write(path)


# ---------------------------------------------------------------------------
# Pair ring
# ---------------------------------------------------------------------------
# The pair cell holds one NMOS: a 4 um by 2 um Activ crossed by two gates.

PAIR_ACTIVE = (0.0, 0.0, 4.0, 2.0)
RING_SPACE  = 1.0


def pair_cell(drawing, ring="closed", gap_um=0.005, gates=True, contact="metal"):
    """Cell vco_pair with its ring closed, cut by a gap in Activ or pSD, short of a
    gate or left out."""
    cell = drawing.layout.create_cell("vco_pair")
    drawing.box(ACTIV, *PAIR_ACTIVE, cell=cell)
    if gates:
        for left in (1.0, 2.8):
            drawing.box(GATPOLY, left, -0.2, left + 0.13, 2.2, cell=cell)
    x1, y1, x2, y2 = PAIR_ACTIVE
    if ring == "closed":
        drawing.ring(x1 - RING_SPACE, y1 - RING_SPACE, x2 + RING_SPACE, y2 + RING_SPACE,
                     cell=cell, contact=contact)
    elif ring in ("gap", "psd_gap"):
        drawing.ring(x1 - RING_SPACE, y1 - RING_SPACE, x2 + RING_SPACE, y2 + RING_SPACE,
                     gap=gap_um, cell=cell, gap_layer="psd" if ring == "psd_gap" else "activ")
    elif ring == "short":
        # the ring closes round the first gate only
        drawing.ring(x1 - RING_SPACE, y1 - RING_SPACE, 2.0, y2 + RING_SPACE, cell=cell)
    elif ring == "nwell":
        drawing.ring(x1 - RING_SPACE, y1 - RING_SPACE, x2 + RING_SPACE, y2 + RING_SPACE,
                     cell=cell)
        drawing.box(NWELL, x1 - 3.0, y1 - 3.0, x2 + 3.0, y2 + 3.0, cell=cell)
    elif ring != "none":
        raise ValueError(f"unknown ring {ring!r}")
    return cell


def ring_alone(path, ring="closed", gap_um=0.005, neighbour_tie=False, gates=True,
               contact="metal"):
    """The pair cell as the top cell, with a tie strip 3 um below it if asked."""
    drawing = Drawing()
    drawing.layout.delete_cell(drawing.top.cell_index())
    cell = pair_cell(drawing, ring, gap_um, gates, contact)
    drawing.top = cell
    if neighbour_tie:
        drawing.tie(-2.0, -5.0, 6.0, -4.0, cell=cell)
    return drawing.write(path)


def ring_placed(path, count=1, own_ring="closed", top_rings=(), unturned=False):
    """Pairs placed in a top cell 40 um apart, turned by 90 degrees and mirrored.

    own_ring is the pair cell's ring. top_rings lists the placements that get
    a ring drawn in the top cell round them, or with unturned round where the
    pair would sit without its rotation and mirror.
    """
    drawing = Drawing()
    cell = pair_cell(drawing, own_ring)
    placed = []
    for index in range(count):
        trans = db.Trans(1, True, nm(40.0 * index + 10.0), nm(20.0))
        drawing.top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed.append(trans)
    for index in top_rings:
        box = db.Box(*(nm(value) for value in PAIR_ACTIVE))
        if unturned:
            box = box.moved(placed[index].disp)
        else:
            box = box.transformed(placed[index])
        x1, y1, x2, y2 = (value / 1000 for value in (box.left, box.bottom, box.right, box.top))
        drawing.ring(x1 - RING_SPACE, y1 - RING_SPACE, x2 + RING_SPACE, y2 + RING_SPACE)
    return drawing.write(path), placed


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def without(path, layers):
    """A plain tie and N+ strip with some layers left out."""
    drawing = Drawing()
    drawing.tie(-1.0, 0.0, 0.0, 2.0)
    drawing.box(ACTIV, 5.0, 0.0, 6.0, 2.0)
    drawing.box(METAL["Metal1"], 0.0, 0.0, 1.0, 1.0)
    for spec in layers:
        index = drawing.layout.find_layer(*spec)
        if index is not None:
            drawing.layout.clear_layer(index)
    return drawing.write(path)


def empty(path):
    drawing = Drawing()
    drawing.layout.delete_cell(drawing.top.cell_index())
    return drawing.write(path)


def garbled(path):
    path = Path(path)
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    return path


# ---------------------------------------------------------------------------
# Script
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="make_rules_cases.py",
                                     description="Write one rule-script case of every kind.")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    folder = args.folder
    latchup_line(folder / "latchup_line.gds", 20.005)
    latchup_diagonal(folder / "latchup_diagonal.gds", 14.2)
    latchup_two_ties(folder / "latchup_two_ties.gds", 22.0, 30.0)
    wide_line(folder / "wide_metal1.gds", "Metal1", 0.305, 0.215, 2.0)
    wide_line(folder / "wide_topmetal2.gds", "TopMetal2", 5.01, 4.99, 50.01, other_um=2.0,
              ind="both")
    notch(folder / "notch.gds", "Metal2", 0.8, 0.22, 1.27)
    ring_alone(folder / "ring_gap.gds", "gap")
    ring_placed(folder / "ring_placed.gds", 2, "none", top_rings=(0,))
    for path in sorted(folder.glob("*.gds")):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
