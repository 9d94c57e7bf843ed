#!/usr/bin/env python3
# ============================================================================
# rules.py : own LU.b, wide-line spacing and pair ring checks
# ============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
# GDS numbers from the SG13G2 Layout Rules, section 2 (Layer Table).

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METAL = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# Every device and every substrate tie is drawn on Activ, so a file
# without it is taken for a wrong layer map or a cell that is no device
# layout. Any other layer may be absent: without pSD a cell has no tie, and
# a level of metal that it does not use has nothing to check.
REQUIRED = ("Activ", ACTIV)

# ---------------------------------------------------------------------------
# Rules, um
# ---------------------------------------------------------------------------
# SG13G2 Layout Rules, section 7.2.2 (Additional Rules for Substrate and
# NWell Ties), rule LU.b: any portion of N+Activ inside PWell lies at most
# 20.00 um from a pSD-PWell tie. PWell is NOT(NWell OR PWell:block), from
# the layer table's entry for PWell:block, and N+ is Activ outside pSD and
# nSD:block, as nSD is generated in section 5.11 (nSD:block).
LU_B_UM = 20.0

# The tie region is grown by a polygon inscribed in the 20 um circle, so a
# point it covers is never further than 20 um from a tie. Between its
# corners the polygon falls short of the circle by at most
# 20 um x (1 - cos(pi / 256)), 1.5 nm, where a diagonal approach can read
# as a violation that a true circle would pass.
CIRCLE_CORNERS = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float          # a line wider than this
    run_um: float            # over a parallel run longer than this
    space_um: float
    outside_ind: bool = False


# SG13G2 Layout Rules, section 5.16 (Metal1), rules M1.e and M1.f; section
# 5.17 (Metal(n=2-5)), rules Mn.e and Mn.f; section 5.25 (TopMetal2), rule
# TM2.bR, whose note 1 leaves IND regions unchecked. As in the kit's deck,
# only TopMetal2 outside IND can be the wide line, and the line beside it
# may be anywhere.
WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [
    rule for level in range(2, 6) for rule in (
        WideRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
        WideRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60),
    )
] + [
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00, outside_ind=True),
]

# ---------------------------------------------------------------------------
# Guard ring of the pair
# ---------------------------------------------------------------------------
# The tail's ring can keep the pair within the LU.b distance after the
# pair's own ring is gone, so every placed pair is also held to sit in the
# hole of a closed substrate-tie ring.
PAIR_CELL = "vco_pair"


class RuleError(RuntimeError):
    """A GDS cannot be read or lacks what the checks need."""


@dataclass
class Violation:
    rule: str
    x_um: float
    y_um: float
    text: str

    def line(self, name):
        return f"{name}: {self.rule}: {self.text}"


@dataclass
class Result:
    violations: list = field(default_factory=list)
    pairs: int = 0
    tops: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path} as GDS: {error}") from None
    if not list(layout.top_cells()):
        raise RuleError(f"{path} holds no cell")
    return layout


def flat(layout, cell, spec):
    """Merged shapes of one layer in a cell and everything below it."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


# ---------------------------------------------------------------------------
# Device layers
# ---------------------------------------------------------------------------

@dataclass
class Devices:
    n_active: db.Region      # N+Activ inside PWell
    ties: db.Region          # contacted pSD-PWell ties, merged
    gates: db.Region


def devices(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    well = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)
    n_active = activ - psd - flat(layout, cell, NSD_BLOCK)

    # p+ Activ without a contact under Metal1 ties nothing, so such an island
    # counts neither for LU.b nor as a ring
    landed = flat(layout, cell, CONT) & flat(layout, cell, METAL["Metal1"])
    ties = ((activ & psd) - well).merged().interacting(landed)
    return Devices(n_active=(n_active - well).merged(),
                   ties=ties,
                   gates=(activ & flat(layout, cell, GATPOLY)).merged())


def require_layers(layout, top, name):
    label, spec = REQUIRED
    if flat(layout, top, spec).is_empty():
        raise RuleError(f"{name}: missing layer {label} {spec[0]}/{spec[1]} in {top.name}, "
                        f"which every device and substrate tie is drawn on")


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_CORNERS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_CORNERS)))
              for k in range(CIRCLE_CORNERS)]
    return db.Polygon(points)


def tie_edges(ties):
    """Tie edges as an array of segments x1, y1, x2, y2."""
    return np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                     for edge in ties.edges().each()], dtype=float)


def distance_to(segments, x, y):
    """Shortest distance from a point to any segment, in the segments' unit."""
    x1, y1, x2, y2 = segments.T
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = np.clip(((x - x1) * dx + (y - y1) * dy) / np.where(length > 0, length, 1), 0, 1)
    return float(np.min(np.hypot(x1 + t * dx - x, y1 + t * dy - y)))


def check_latchup(layout, found, where=""):
    """N+ active parts beyond LU.b of every substrate tie."""
    if found.n_active.is_empty():
        return []
    dbu = layout.dbu
    limit = to_dbu(layout, LU_B_UM)
    if found.ties.is_empty():
        box = found.n_active.bbox()
        x, y = box.center().x * dbu, box.center().y * dbu
        return [Violation("LU.b", x, y,
                          f"N+ active at ({x:.3f}, {y:.3f}) um{where} has no substrate tie "
                          f"in the cell, limit {LU_B_UM:.3f} um")]

    reach = found.ties.minkowski_sum(circle(limit)).merged() + found.ties
    beyond = (found.n_active - reach).merged()
    if beyond.is_empty():
        return []

    # Each piece is reported at its corner furthest from the ties. The test
    # is the geometry above, so the figure only sizes the miss.
    segments = tie_edges(found.ties)
    violations = []
    for piece in beyond.each():
        worst, point = -1.0, None
        for corner in piece.each_point_hull():
            distance = distance_to(segments, corner.x, corner.y)
            if distance > worst:
                worst, point = distance, corner
        x, y = point.x * dbu, point.y * dbu
        violations.append(Violation(
            "LU.b", x, y,
            f"N+ active at ({x:.3f}, {y:.3f}) um{where} lies {worst * dbu:.3f} um from the "
            f"nearest substrate tie, limit {LU_B_UM:.3f} um"))
    return violations


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

def check_wide(layout, top, rule, where=""):
    """Space beside lines wider than the rule's width over its run."""
    metal = flat(layout, top, METAL[rule.layer])
    if metal.is_empty():
        return []
    source = metal - flat(layout, top, IND) if rule.outside_ind else metal

    # Sizing down and up by half the width keeps only what is wider, so a
    # line of exactly the rule's width is not a wide line.
    half = to_dbu(layout, rule.width_um) // 2
    wide = (source.sized(-half).sized(half) & source).merged()
    if wide.is_empty():
        return []

    # The check runs on the metal's outline rather than on polygons, so a
    # notch inside one merged shape counts as a space, which the kit's deck
    # leaves out. Wide outline is checked against itself and against the
    # rest, so that every space is found once.
    outline = metal.edges()
    wide_edges = outline & wide.edges()
    narrow_edges = outline - wide_edges
    space = to_dbu(layout, rule.space_um)
    run = to_dbu(layout, rule.run_um) + 1
    pairs = list(wide_edges.space_check(space, False, db.Edges.Projection, None, run,
                                        None).each())
    pairs += list(wide_edges.separation_check(narrow_edges, space, False, db.Edges.Projection,
                                              None, run, None).each())
    dbu = layout.dbu
    violations = []
    for pair in pairs:
        centre = pair.bbox().center()
        x, y = centre.x * dbu, centre.y * dbu
        length = min(pair.first.length(), pair.second.length())
        violations.append(Violation(
            rule.name, x, y,
            f"{rule.layer} at ({x:.3f}, {y:.3f}) um{where}: space "
            f"{pair.distance() * dbu:.3f} um over a {length * dbu:.3f} um run beside a line "
            f"wider than {rule.width_um:.2f} um, limit {rule.space_um:.3f} um"))
    return violations


# ---------------------------------------------------------------------------
# Closed ring round the pair
# ---------------------------------------------------------------------------

def placements(layout, top, pair):
    """Transformation of every placed pair into the top cell."""
    if top.cell_index() == pair.cell_index():
        return [db.ICplxTrans()]
    found = []
    iterator = top.begin_instances_rec()
    iterator.targets = [pair.cell_index()]
    while not iterator.at_end():
        found.append(db.ICplxTrans(iterator.trans()) * db.ICplxTrans(iterator.inst_trans()))
        iterator.next()
    return found


def check_rings(layout, top, found, name, where=""):
    """Each placed pair inside the hole of one closed substrate ring."""
    pair = layout.cell(PAIR_CELL)
    if pair is None:
        return [], 0
    placed = placements(layout, top, pair)
    if not placed:
        return [], 0
    gates = devices(layout, pair).gates
    if gates.is_empty():
        raise RuleError(f"{name}: {PAIR_CELL} holds no gate (Activ under GatPoly), so its "
                        f"ring cannot be checked")

    holes = found.ties.holes()
    dbu = layout.dbu
    violations = []
    for trans in placed:
        moved = gates.transformed(trans)
        closed = any((moved - db.Region(hole)).is_empty()
                     for hole in holes.interacting(moved).each())
        if not closed:
            origin = trans.disp
            violations.append(Violation(
                "closed ring", origin.x * dbu, origin.y * dbu,
                f"{PAIR_CELL} at ({origin.x * dbu:.3f}, {origin.y * dbu:.3f}) um{where} is "
                f"not enclosed by a closed substrate ring"))
    return violations, len(placed)


# ---------------------------------------------------------------------------
# File
# ---------------------------------------------------------------------------

def check_file(path):
    path = Path(path)
    layout = read_layout(path)
    tops = list(layout.top_cells())
    result = Result(tops=[top.name for top in tops])
    for top in tops:
        where = f" in {top.name}" if len(tops) > 1 else ""
        require_layers(layout, top, path.name)
        found = devices(layout, top)
        result.violations += check_latchup(layout, found, where)
        for rule in WIDE_RULES:
            result.violations += check_wide(layout, top, rule, where)
        rings, count = check_rings(layout, top, found, path.name, where)
        result.violations += rings
        result.pairs += count
    return result


def summary(name, result):
    count = len(result.violations)
    rings = f"{result.pairs} {PAIR_CELL} ring" + ("" if result.pairs == 1 else "s")
    return (f"{name}: {count} violation{'' if count == 1 else 's'} "
            f"(LU.b, wide-line spacing, {rings}) in {', '.join(result.tops)}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rules.py",
        description="Check LU.b, wide-line spacing and the pair's closed ring on GDS files.")
    parser.add_argument("gds", type=Path, nargs="+")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            result = check_file(path)
        except RuleError as error:
            print(f"rules.py: {error}", file=sys.stderr)
            failed = True
            continue
        for violation in result.violations:
            print(violation.line(path.name))
        print(summary(path.name, result))
        failed = failed or bool(result.violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
