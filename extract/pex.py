#!/usr/bin/env python3
# ============================================================================
# pex.py : R and C extraction of the VCO core
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent

TOP     = "vco_core"
PORTS   = ["VDD", "VSS", "OUTP", "OUTN", "VTUNE", "IBIAS"]
PROBES  = ["TAIL", "G1P", "G1N", "G2P", "G2N", "G3P", "G3N", "VG1", "VG2", "VG3"]
TANK    = ["OUTP", "OUTN"]

# spiral terminal of each feed, in the order of the inductor3 subcircuit (LA LC LB B)
FEEDS   = {"OUTP": "LA", "VDD": "LC", "OUTN": "LB"}
SPIRAL  = "inductor3"
LIBRARY = "SG13_dev"

# kit layers (layer, datatype)
TOPMETAL1_PIN = (126, 2)
TOPMETAL2_PIN = (134, 2)
IND_TEXT      = (27, 25)
TEXT_DRAWING  = (63, 0)

FEED_REACH_UM = 10.0         # a feed label may sit this far from its spiral pin
MAGIC_TIMEOUT = 900          # s
TOLERANCE     = 1            # extresist tolerance, Magic's default

# Sub-ohm pieces of the tank nets stay in. Other nets lose resistors under an
# ohm, which keeps the transient fast. On the varactor gates that costs
# little, because the coupling-cap plates there are meshes of milliohm pieces
# that trebled the transient time and moved the amplitude by 0.1 %.
TANK_SHORT_OHM  = 0.001
OTHER_SHORT_OHM = 1.0

# Inner nodes faster than QUICK_TAU are eliminated (omega tau 1e-3 at 10 GHz).
QUICK_TAU       = 1.6e-14    # s
QUICK_DEGREE    = 4
FLOATING_DEGREE = 12

# rounding left by the substrate corrections
CAPACITANCE_FLOOR = 1e-21    # F

# The kit's rppd model holds its body's capacitance to substrate (9.96 fF for
# a 103.77 um unit, where Magic finds 10.2 fF), so keeping Magic's counts it
# twice. It is kept, on bias nodes behind 16 pF of bypass, because the
# sign-off refuses an extraction under half of Magic's capacitance.
RESISTOR_BODIES = True

MOS_MODELS   = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KNOWN_MODELS = MOS_MODELS | {"cap_cmim", "rppd", "rsil", "rhigh"}


class ExtractionError(RuntimeError):
    """The layout or an extraction step cannot give a usable netlist."""


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """Value of a SPICE number such as 0.8075p, 4.63u or 16.67."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise ExtractionError(f"'{text}' is not a number")
    value, unit = float(match.group(1)), match.group(2).lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if unit.startswith(suffix):
            return value * SUFFIX[suffix]
    if unit:
        raise ExtractionError(f"'{text}' has an unknown unit")
    return value


def length_um(text, name):
    """A PCell length such as '10u' or 1e-05, in um."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        value = float(text)
        return value * 1e6 if value < 1e-2 else value
    try:
        return spice_number(str(text)) * 1e6
    except ExtractionError:
        raise ExtractionError(f"the spiral's {name} = {text!r} is not a length") from None


def short(value):
    """Compact text of a value in SI units for the netlist."""
    return f"{value:.6g}"


# ---------------------------------------------------------------------------
# Spiral and labels
# ---------------------------------------------------------------------------

@dataclass
class Prepared:
    gds: Path
    top: str
    spiral: dict
    dropped_labels: int


def read_layout(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractionError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read {gds} as GDS: {error}") from None
    return layout


def spiral_instance(layout, top):
    """The single inductor3 instance placed directly in the top cell."""
    found = [instance for instance in top.each_inst()
             if layout.cell(instance.cell_index).basic_name().startswith(SPIRAL)]
    if len(found) > 1:
        raise ExtractionError(f"{top.name} holds {len(found)} {SPIRAL} instances, one expected")
    if found:
        return found[0]
    for index in top.each_child_cell():
        for child in layout.cell(index).called_cells():
            if layout.cell(child).basic_name().startswith(SPIRAL):
                raise ExtractionError(
                    f"the {SPIRAL} spiral sits inside {layout.cell(index).name}; it must be "
                    f"placed directly in {top.name}")
    raise ExtractionError(f"{top.name} holds no {SPIRAL} instance (a child cell named "
                          f"{SPIRAL}... from {LIBRARY})")


def label_parameters(cell):
    """w, s, d and nr_r from the PCell's own text 'width=... turns=...'."""
    layer = cell.layout().find_layer(*TEXT_DRAWING)
    if layer is None:
        return {}
    for shape in cell.shapes(layer).each():
        if not shape.is_text():
            continue
        values = dict(re.findall(r"(width|space|diameter|turns)=([0-9.]+)", shape.text.string))
        if len(values) == 4:
            return {"w": float(values["width"]), "s": float(values["space"]),
                    "d": float(values["diameter"]), "nr_r": int(float(values["turns"]))}
    return {}


def spiral_parameters(cell):
    """Drawn w, s, d in um and nr_r of the spiral, from its PCell data or its label."""
    qualified = cell.qname()
    if LIBRARY not in qualified and not cell.name.startswith(SPIRAL):
        raise ExtractionError(f"{cell.name} is not drawn from {LIBRARY}")
    stored = {}
    try:
        stored = cell.pcell_parameters_by_name() or {}
    except RuntimeError:
        stored = {}
    labelled = label_parameters(cell)

    if all(key in stored for key in ("w", "s", "d", "nr_r")):
        parameters = {"w": length_um(stored["w"], "w"), "s": length_um(stored["s"], "s"),
                      "d": length_um(stored["d"], "d"), "nr_r": stored["nr_r"]}
        source = "PCell parameters"
    elif labelled:
        parameters, source = labelled, "the PCell's text label"
    else:
        raise ExtractionError(f"cannot read the drawn w, s, d and nr_r of {cell.name}: the GDS "
                              f"keeps neither its PCell parameters nor its text label")
    try:
        parameters["nr_r"] = int(parameters["nr_r"])
    except (TypeError, ValueError):
        raise ExtractionError(f"the spiral's nr_r = {parameters['nr_r']!r} is not a whole "
                              f"number") from None
    for key in ("w", "s", "d"):
        if not math.isfinite(parameters[key]) or parameters[key] <= 0:
            raise ExtractionError(f"the spiral's {key} = {parameters[key]} um is not a length")

    # The PCell raises a small d to its minimum without a word, and its label
    # shows what was drawn, so a difference means the parameters lie.
    if labelled and source == "PCell parameters":
        for key in ("w", "s", "d", "nr_r"):
            if abs(labelled[key] - parameters[key]) > 0.006:
                raise ExtractionError(
                    f"the spiral's {key} is {parameters[key]} in its PCell parameters but "
                    f"{labelled[key]} in its drawn label")
    parameters["source"] = source
    return parameters


def spiral_pins(layout, cell, transform):
    """Feed pin boxes LA, LB (TopMetal1) and LC (TopMetal2) in top-cell coordinates."""
    texts = {}
    text_layer = layout.find_layer(*IND_TEXT)
    if text_layer is not None:
        for shape in cell.shapes(text_layer).each():
            if shape.is_text():
                texts[shape.text.string] = shape.text.trans.disp
    boxes = {}
    for pin_layer in (TOPMETAL1_PIN, TOPMETAL2_PIN):
        index = layout.find_layer(*pin_layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            for name, point in texts.items():
                if box.contains(db.Point(point.x, point.y)):
                    boxes[name] = transform * box
    missing = [name for name in FEEDS.values() if name not in boxes]
    if missing:
        raise ExtractionError(f"the spiral has no feed pin {', '.join(missing)}")
    return boxes


def top_labels(layout, top):
    """Every text of the top cell as (layer index, shape, name, point)."""
    labels = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((index, shape, shape.text.string,
                               db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)))
    return labels


def box_distance(box, point):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return math.hypot(dx, dy)


def prepare(gds, work, top_name=TOP):
    """Write a sibling of the top cell without the spiral, and read its data."""
    layout = read_layout(gds)
    top = layout.cell(top_name)
    if top is None:
        raise ExtractionError(f"{gds} has no cell {top_name}")

    instance = spiral_instance(layout, top)
    spiral_cell = layout.cell(instance.cell_index)
    spiral = spiral_parameters(spiral_cell)
    if instance.is_regular_array():
        raise ExtractionError(f"the {SPIRAL} instance is an array")
    pins = spiral_pins(layout, spiral_cell, instance.trans)

    # required labels
    labels = top_labels(layout, top)
    names = {name for _, _, name, _ in labels}
    missing = [name for name in PORTS + PROBES if name not in names]
    if missing:
        raise ExtractionError(f"{top_name} has no top-cell label for {', '.join(missing)}")

    # Each feed keeps one label, the one at its spiral pin, so Magic roots the
    # net's resistor network there and no far label can name a loose piece.
    reach = FEED_REACH_UM / layout.dbu
    keep = {}
    for net, pin in FEEDS.items():
        near = [(box_distance(pins[pin], point), shape) for _, shape, name, point in labels
                if name == net]
        near = [item for item in near if item[0] <= reach]
        if not near:
            raise ExtractionError(
                f"{top_name} has no {net} label at the spiral's {pin} feed pin (within "
                f"{FEED_REACH_UM} um of {pins[pin] * layout.dbu})")
        nearest = min(near, key=lambda item: item[0])[1]
        keep[net] = nearest.text.trans.disp

    # sibling top cell
    sibling = layout.create_cell(f"{top_name}_open")
    for other in top.each_inst():
        if other.cell_index != instance.cell_index:
            sibling.insert(other.cell_inst)
    dropped = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string in FEEDS and \
                    shape.text.trans.disp != keep[shape.text.string]:
                dropped += 1
                continue
            sibling.shapes(index).insert(shape)

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{top_name}_open.gds"
    options = db.SaveLayoutOptions()
    options.select_cell(sibling.cell_index())
    options.write_context_info = False
    layout.write(str(path), options)
    return Prepared(path, sibling.name, spiral, dropped)


# ---------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------

def kit_magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractionError("PDK_ROOT is not set")
    rc = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise ExtractionError(f"the kit's Magic set-up {rc} is missing")
    return rc


def run_magic(gds, top, work, tolerance=TOLERANCE, timeout=MAGIC_TIMEOUT):
    """Flatten, extract R and C with Magic, and return the path of its SPICE file."""
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractionError("magic is not on PATH")
    rc = kit_magicrc()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    spice = work / f"{top}_magic.spice"
    if spice.exists():
        spice.unlink()
    environment = dict(os.environ, PEX_GDS=str(Path(gds).resolve()), PEX_TOP=top,
                       PEX_WORK=str(work), PEX_SPICE=str(spice), PEX_TOLERANCE=str(tolerance))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(HERE / "magic_rc.tcl")]
    log = work / "magic.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=work, env=environment, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"magic ran past {timeout} s (log {log})") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "PEX DONE" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise ExtractionError(f"magic failed (exit {result.returncode}, log {log}):\n{tail}")
    if not spice.is_file() or spice.stat().st_size == 0:
        raise ExtractionError(f"magic wrote no netlist {spice} (log {log})")
    return spice


def hang_bodies(elements, fixes, keep_substrate=True):
    """Capacitors of resistor bodies moved half onto each end of their resistor.

    keep_substrate=False drops a body's capacitance to substrate instead.
    """
    result = []
    for element in elements:
        if element.kind != "C" or not any(node in fixes.bodies for node in element.nodes):
            result.append(element)
            continue
        sides = [fixes.bodies.get(node, (node,)) for node in element.nodes]
        if not keep_substrate and fixes.substrate in element.nodes:
            continue
        share = element.value / (len(sides[0]) * len(sides[1]))
        for first in sides[0]:
            for second in sides[1]:
                result.append(Element(f"{element.name}_{first}_{second}", [first, second],
                                      value=share))
    return result


def magic_corrections(spice):
    """Substrate corrections from the .ext and .res.ext files beside Magic's netlist."""
    stem = spice.parent / spice.name.replace("_magic.spice", "_flat")
    files = [stem.with_suffix(".ext"), stem.with_suffix(".res.ext")]
    for path in files:
        if not path.is_file():
            raise ExtractionError(f"magic wrote no {path}")
    return substrate_corrections(*(path.read_text(errors="replace") for path in files),
                                 source=str(files[0]))


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: float = 0.0
    parameters: dict = field(default_factory=dict)

    @property
    def kind(self):
        return self.name[0].upper()


@dataclass
class Netlist:
    name: str
    ports: list
    elements: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"continuation without a line: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_spice(text, source="netlist"):
    """Elements of a flat SPICE netlist with one subcircuit, or of its top level."""
    name, ports, elements = None, [], []
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if name is not None:
                raise ExtractionError(f"{source} holds more than one subcircuit")
            if len(tokens) < 2:
                raise ExtractionError(f"{source}: .subckt without a name")
            name, ports = tokens[1], [token for token in tokens[2:] if "=" not in token]
        elif head in (".ends", ".end"):
            continue
        elif head.startswith("."):
            raise ExtractionError(f"{source}: unexpected control line '{line}'")
        elif head[0] in "rc":
            if len(tokens) < 4:
                raise ExtractionError(f"{source}: short element line '{line}'")
            value = spice_number(tokens[3])
            if not math.isfinite(value) or (head[0] == "r" and value < 0):
                raise ExtractionError(f"{source}: bad value in '{line}'")
            elements.append(Element(tokens[0], tokens[1:3], value=value))
        elif head[0] == "x":
            words = [token for token in tokens[1:] if "=" not in token]
            pairs = [token.split("=", 1) for token in tokens[1:] if "=" in token]
            if len(words) < 2:
                raise ExtractionError(f"{source}: instance without nodes '{line}'")
            parameters = {key.lower(): value for key, value in pairs}
            elements.append(Element(tokens[0], words[:-1], model=words[-1],
                                    parameters=parameters))
        else:
            raise ExtractionError(f"{source}: unexpected element '{line}'")
    if not elements:
        raise ExtractionError(f"{source} holds no elements")
    return Netlist(name or "", ports, elements)


@dataclass
class Fixes:
    """Corrections to Magic's netlist, read from its .ext and .res.ext files."""
    capacitors: list = field(default_factory=list)
    aliases: dict = field(default_factory=dict)     # replaced root: its largest piece
    bodies: dict = field(default_factory=dict)      # resistor body: its two ends
    substrate: str = ""


def substrate_corrections(ext_text, resistance_text, source="extraction"):
    """Capacitors that undo Magic's double count on resistance-extracted nets.

    Magic's resistance extraction adds each net's coupling capacitance to its
    own capacitance to substrate and shares it out over the new sub-nodes,
    while the coupling capacitors stay in the netlist as well. It also keeps
    the net's true capacitance to substrate on the root node, or drops it
    where the root is replaced. The returned capacitors take every sub-node
    share back out and put the true capacitance to substrate in its place,
    spread over the sub-nodes in the same proportion, which follows the
    net's area. A net with no coupling keeps it on its root.

    Where the root is replaced, the net's coupling capacitors are left out of
    the netlist too, so they are returned from the .ext file, and the root is
    returned as an alias of its largest piece to carry them.

    The body of each poly resistor is a node of its own in Magic's netlist,
    tied to nothing. Its two ends are returned, so build_netlist can hang the
    body's capacitors half on each end.
    """
    substrate = re.search(r'^substrate "([^"]+)"', ext_text, re.M)
    if not substrate:
        raise ExtractionError(f"{source} names no substrate node")
    # ext2spice writes a global name such as sub! without its !
    substrate = substrate.group(1).rstrip("!")

    # nodes keyed by net, an unlabelled net's root carrying a trailing #
    roots, grounded = {}, {}
    for match in re.finditer(r'^node "([^"]+)" \S+ (\S+)', ext_text, re.M):
        net = match.group(1).rstrip("#")
        roots[net] = match.group(1)
        grounded[net] = float(match.group(2)) * 1e-18
    shares = defaultdict(dict)
    killed = set()
    for line in resistance_text.splitlines():
        match = re.match(r'rnode "([^"]+)" \S+ (\S+)', line)
        if match:
            node = match.group(1)
            shares[base_net(node)][node] = float(match.group(2)) * 1e-18
            continue
        match = re.match(r'killnode "([^"]+)"', line)
        if match:
            killed.add(match.group(1).rstrip("#"))

    corrections, aliases = [], {}

    def add(node, value):
        corrections.append(Element(f"Cfix{len(corrections)}", [node, substrate], value=value))

    for net, pieces in sorted(shares.items()):
        if net == substrate:
            continue
        if net not in grounded:
            raise ExtractionError(f"{source}: resistor pieces of {net} belong to no node")
        true = grounded[net]
        total = sum(pieces.values())
        if net not in killed:
            add(roots[net], -true)
        else:
            aliases[roots[net]] = max(sorted(pieces), key=lambda node: pieces[node])
        for node, share in sorted(pieces.items()):
            weight = share / total if total > 0 else 1 / len(pieces)
            add(node, true * weight - share)

    for match in re.finditer(r'^cap "([^"]+)" "([^"]+)" (\S+)', ext_text, re.M):
        first, second, value = match.groups()
        if first.rstrip("#") in killed or second.rstrip("#") in killed:
            corrections.append(Element(f"Cfix{len(corrections)}", [first, second],
                                       value=float(value) * 1e-18))

    bodies = {}
    for match in re.finditer(r'^device rsubckt (\S+) .*', ext_text, re.M):
        names = re.findall(r'"([^"]+)"', match.group(0))
        if len(names) != 4:
            raise ExtractionError(f"{source}: {match.group(1)} resistor with {len(names)} "
                                  f"nodes, 4 expected")
        bodies[names[1]] = (names[2], names[3])
    return Fixes(corrections, aliases, bodies, substrate)


def base_net(node):
    """Net of a Magic node: OUTP.t3 and OUTP.n5 belong to OUTP, a_1_2.t0 to a_1_2#."""
    return node.split(".", 1)[0].rstrip("#")


def clean_name(node):
    """Node name that ngspice takes: dots become __, other odd characters _."""
    return re.sub(r"[^A-Za-z0-9_]", "_", node.replace(".", "__"))


# ---------------------------------------------------------------------------
# Node merging
# ---------------------------------------------------------------------------

class Nodes:
    """Union of nodes, each set named by its preferred member."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def root_of(self, node):
        """The node named after the net, with or without Magic's trailing #."""
        for name in (base_net(node), base_net(node) + "#"):
            if name in self.parent:
                return name
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        # a net's root name wins, so labelled names survive
        if rank(second) < rank(first):
            first, second = second, first
        self.parent[second] = first


def rank(node):
    return (0 if "." not in node else 1, len(node), node)


# ---------------------------------------------------------------------------
# Finger merging
# ---------------------------------------------------------------------------

def finger_key(element, nets):
    """Devices are fingers of one device when model, size and nets agree."""
    drain, gate, source, body = (nets(node) for node in element.nodes[:4])
    width = spice_number(element.parameters.get("w", "nan"))
    length = spice_number(element.parameters.get("l", "nan"))
    return (element.model, round(length * 1e9), round(width * 1e9), gate, body,
            tuple(sorted((drain, source))))


def merge_fingers(elements, nodes):
    """One instance with ng for each group of fingers.

    Fingers of one model, length and finger width whose gate, bulk and
    source-drain nets agree form a group. The sub-nodes that the group's
    fingers sit on are shorted terminal by terminal, so each terminal of the
    merged device sees the fingers' own resistor branches in parallel. What
    is lost is the spread along the device: the drop along a drain rail or
    gate strap between one finger and the next, which puts the fingers in
    parallel rather than along a line. Drain and source areas are left to the
    model, which sets them from ng.
    """
    groups = defaultdict(list)
    others = []
    for element in elements:
        if element.kind == "X" and element.model in MOS_MODELS:
            if len(element.nodes) != 4:
                raise ExtractionError(f"{element.name} ({element.model}) has "
                                      f"{len(element.nodes)} terminals, 4 expected")
            for key in ("w", "l"):
                if key not in element.parameters:
                    raise ExtractionError(f"{element.name} ({element.model}) has no {key}")
            if "ng" in element.parameters and spice_number(element.parameters["ng"]) != 1:
                raise ExtractionError(f"{element.name} already has ng = "
                                      f"{element.parameters['ng']}")
            groups[finger_key(element, base_net)].append(element)
        else:
            others.append(element)

    merged = []
    for key, fingers in sorted(groups.items(), key=lambda item: str(item[0])):
        model, _, width_nm, gate, _, pair = key

        # orientation of the majority, a tank net as drain on a tie
        orientation = Counter((base_net(f.nodes[0]), base_net(f.nodes[2])) for f in fingers)
        for first, second in list(orientation):
            orientation.setdefault((second, first), 0)
        drain_net, source_net = max(
            orientation, key=lambda pair: (orientation[pair], pair[0] in TANK, pair[1]))
        terminals = {"d": [], "g": [], "s": [], "b": []}
        for finger in fingers:
            drain, finger_gate, source, body = finger.nodes
            if base_net(drain) != drain_net:
                drain, source = source, drain
            terminals["d"].append(drain)
            terminals["g"].append(finger_gate)
            terminals["s"].append(source)
            terminals["b"].append(body)
        if drain_net == source_net:
            terminals["d"] += terminals["s"]
            terminals["s"] = terminals["d"]
        for members in terminals.values():
            for node in members[1:]:
                nodes.join(members[0], node)

        count = len(fingers)
        width = width_nm * 1e-9 * count
        length = spice_number(fingers[0].parameters["l"])
        merged.append(Element(
            f"XM{len(merged) + 1}",
            [terminals[name][0] for name in ("d", "g", "s", "b")], model=model,
            parameters={"w": f"{width * 1e6:.6g}u", "l": f"{length * 1e6:.6g}u", "ng": str(count)}))
    return merged, others


# ---------------------------------------------------------------------------
# Netlist reduction and writing
# ---------------------------------------------------------------------------

@dataclass
class Result:
    netlist: str
    devices: int
    resistors: int
    capacitors: int
    nodes: int
    fingers: int
    dropped_labels: int = 0


def reduce_resistors(resistors, nodes, tank_short, other_short):
    """Short small resistors, keeping the tank nets' pieces down to tank_short."""
    for resistor in resistors:
        net = base_net(resistor.nodes[0])
        limit = tank_short if net in TANK else other_short
        if resistor.value < limit:
            nodes.join(*resistor.nodes)


def reduce_nodes(conductance, capacitance, protected, tau=QUICK_TAU, degree=QUICK_DEGREE):
    """Eliminate quick inner nodes of the resistor networks.

    A node with no device, at most degree resistors and a time constant (its
    capacitance over its conductance) under tau is removed by star-mesh
    elimination. Its resistors become a mesh between its neighbours, and each
    of its capacitors is shared out among them in proportion to their
    conductance. The error goes as omega tau, under 1e-3 at 10 GHz for the
    default tau, and the degree limit keeps the mesh from filling in.
    """
    resistors = defaultdict(dict)
    for (first, second), value in conductance.items():
        resistors[first][second] = resistors[first].get(second, 0.0) + value
        resistors[second][first] = resistors[second].get(first, 0.0) + value
    capacitors = defaultdict(dict)
    for (first, second), value in capacitance.items():
        capacitors[first][second] = capacitors[first].get(second, 0.0) + value
        capacitors[second][first] = capacitors[second].get(first, 0.0) + value

    def add(table, first, second, value):
        if first == second or value == 0:
            return
        table[first][second] = table[first].get(second, 0.0) + value
        table[second][first] = table[second].get(first, 0.0) + value

    def remove(node):
        for table in (resistors, capacitors):
            for other in table.pop(node, {}):
                table[other].pop(node, None)

    queue = sorted(resistors, reverse=True)
    while queue:
        node = queue.pop()
        if node in protected or node not in resistors:
            continue
        neighbours = dict(resistors[node])
        total = sum(neighbours.values())
        if not neighbours or len(neighbours) > degree:
            continue
        if sum(capacitors.get(node, {}).values()) > tau * total:
            continue
        moved = dict(capacitors.get(node, {}))
        remove(node)
        names = sorted(neighbours)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                add(resistors, first, second, neighbours[first] * neighbours[second] / total)
        for other, value in moved.items():
            for side, share in neighbours.items():
                add(capacitors, side, other, value * share / total)
        queue += names

    reduced_conductance = {(a, b): value for a in resistors for b, value in resistors[a].items()
                           if a < b}
    reduced_capacitance = {(a, b): value for a in capacitors
                           for b, value in capacitors[a].items() if a < b}
    return reduced_conductance, reduced_capacitance


def table_of(pairs):
    table = defaultdict(dict)
    for (first, second), value in pairs.items():
        table[first][second] = table[first].get(second, 0.0) + value
        table[second][first] = table[second].get(first, 0.0) + value
    return table


def pairs_of(table):
    return {(a, b): value for a in table for b, value in table[a].items() if a < b}


def eliminate_floating(conductance, capacitance, protected, degree=FLOATING_DEGREE):
    """Remove conductors that only capacitors reach, such as dummy strips.

    A floating node between capacitors is a series connection, so it is
    replaced exactly by capacitors between its neighbours (C_i C_j / sum).
    Left in, it has no DC path and ngspice reports a singular matrix.
    """
    wired = {node for pair in conductance for node in pair}
    capacitors = table_of(capacitance)
    queue = sorted(capacitors, reverse=True)
    while queue:
        node = queue.pop()
        if node in protected or node in wired or node not in capacitors:
            continue
        neighbours = capacitors.pop(node)
        for other in neighbours:
            capacitors[other].pop(node, None)
        if len(neighbours) > degree:
            raise ExtractionError(f"floating node {node} couples to {len(neighbours)} nets")
        total = sum(neighbours.values())
        names = sorted(neighbours)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                value = neighbours[first] * neighbours[second] / total
                capacitors[first][second] = capacitors[first].get(second, 0.0) + value
                capacitors[second][first] = capacitors[second].get(first, 0.0) + value
        queue += names
    return pairs_of(capacitors)


def merge_series_resistors(passives, conductance, capacitance, protected, find=lambda node: node):
    """Join poly resistor segments that meet on a net of their own into one device.

    The junction's metal and contact resistance is dropped, and its
    capacitance is shared between the outer ends. The segments' own end
    resistance at the junction (the kit model's head terms) is lost with it.
    """
    resistors = table_of(conductance)
    capacitors = table_of(capacitance)
    merged = 0
    changed = True
    while changed:
        changed = False
        ends = defaultdict(list)
        other_terminals = set()
        for element in passives:
            for position, node in enumerate(element.nodes):
                if element.model in ("rppd", "rsil", "rhigh") and position < 2:
                    ends[base_net(node)].append((element, position))
                else:
                    other_terminals.add(base_net(node))
        for net, attached in sorted(ends.items(), key=lambda item: item[0]):
            if net in protected or net in other_terminals or len(attached) != 2:
                continue
            (first, first_end), (second, second_end) = attached
            if first is second or first.model != second.model or \
                    first.parameters.get("w") != second.parameters.get("w"):
                continue
            inside = {node for node in set(resistors) | set(capacitors) | {
                first.nodes[first_end], second.nodes[second_end]} if base_net(node) == net}
            outer = [find(first.nodes[1 - first_end]), find(second.nodes[1 - second_end])]
            if any(base_net(node) == net for node in outer):
                continue
            for node in inside:
                for other in resistors.pop(node, {}):
                    resistors[other].pop(node, None)
                for other, value in capacitors.pop(node, {}).items():
                    capacitors[other].pop(node, None)
                    if other in inside:
                        continue
                    for end in outer:
                        if end != other:
                            capacitors[end][other] = capacitors[end].get(other, 0.0) + value / 2
                            capacitors[other][end] = capacitors[other].get(end, 0.0) + value / 2
            length = spice_number(first.parameters["l"]) + spice_number(second.parameters["l"])
            first.nodes = [outer[0], outer[1], first.nodes[2]]
            first.parameters = dict(first.parameters, l=f"{length * 1e6:.6g}u", b="0")
            passives.remove(second)
            merged += 1
            changed = True
            break
    return pairs_of(resistors), pairs_of(capacitors), merged


def lump_capacitors(capacitors, nodes):
    """Sum capacitors between the same nodes.

    Magic's resistance extraction can leave a sub-node with a negative share
    of its net's capacitance. Such a sum is moved to the net's root node, and
    one that stays negative there stops the run.
    """
    total = defaultdict(float)
    for capacitor in capacitors:
        first, second = sorted(nodes.find(node) for node in capacitor.nodes)
        if first != second:
            total[(first, second)] += capacitor.value
    for (first, second), value in list(total.items()):
        if value >= -CAPACITANCE_FLOOR:
            continue
        del total[(first, second)]
        moved = tuple(sorted(nodes.find(nodes.root_of(node)) for node in (first, second)))
        total[moved] = total.get(moved, 0.0) + value
    negative = {pair: value for pair, value in total.items() if value < -CAPACITANCE_FLOOR}
    if negative:
        (first, second), value = min(negative.items(), key=lambda item: item[1])
        raise ExtractionError(f"{len(negative)} capacitances stay negative after lumping, "
                              f"the worst {value * 1e15:.3f} fF between {first} and {second}")
    return {pair: value for pair, value in total.items() if value > CAPACITANCE_FLOOR}


def device_line(element, nodes):
    names = " ".join(clean_name(nodes.find(node)) for node in element.nodes)
    model = element.model
    if model in MOS_MODELS:
        keys = ("w", "l", "ng")
    elif model == "cap_cmim":
        keys = ("w", "l")
    elif model in ("rppd", "rsil", "rhigh"):
        keys = ("w", "l", "b")
    else:
        raise ExtractionError(f"{element.name}: no simulation model for {model}")
    values = dict(element.parameters)
    values.setdefault("b", "0")
    missing = [key for key in keys if key not in values]
    if missing:
        raise ExtractionError(f"{element.name} ({model}) has no {', '.join(missing)}")
    parameters = " ".join(f"{key}={values[key]}" for key in keys)
    return f"{element.name} {names} {model} {parameters}"


def build_netlist(magic_text, spiral, top=TOP, tank_short=TANK_SHORT_OHM,
                  other_short=OTHER_SHORT_OHM, required=PORTS + PROBES, source="magic",
                  quick_tau=QUICK_TAU, fixes=None, resistor_bodies=RESISTOR_BODIES):
    """Flat subcircuit of the core with merged fingers and the spiral appended.

    fixes are the corrections of substrate_corrections, if any.
    """
    parsed = parse_spice(magic_text, source)
    fixes = fixes or Fixes()
    parsed.elements = hang_bodies(parsed.elements + fixes.capacitors, fixes, resistor_bodies)
    unknown = sorted({element.model for element in parsed.elements
                      if element.kind == "X" and element.model not in KNOWN_MODELS})
    if unknown:
        raise ExtractionError(f"{source} holds devices with no kit model here: "
                              f"{', '.join(unknown)}")

    # fingers and small resistors
    nodes = Nodes()
    for element in parsed.elements:
        for node in element.nodes:
            nodes.find(node)
    for root, piece in fixes.aliases.items():
        nodes.join(piece, root)
    devices, others = merge_fingers(parsed.elements, nodes)
    fingers = sum(1 for element in parsed.elements
                  if element.kind == "X" and element.model in MOS_MODELS)
    resistors = [element for element in others if element.kind == "R"]
    capacitors = [element for element in others if element.kind == "C"]
    passives = [element for element in others if element.kind == "X"]
    reduce_resistors(resistors, nodes, tank_short, other_short)

    # every required name must still be a node of its own
    roots = {nodes.find(node) for element in parsed.elements for node in element.nodes}
    lost = [name for name in required if name not in roots]
    if lost:
        raise ExtractionError(f"the extraction has no node named {', '.join(lost)}; its label "
                              f"may sit on metal of another net or on no metal")

    # parallel resistors and capacitors become one
    conductance = defaultdict(float)
    for resistor in resistors:
        first, second = sorted(nodes.find(node) for node in resistor.nodes)
        if first != second:
            conductance[(first, second)] += 1 / max(resistor.value, 1e-12)
    capacitance = lump_capacitors(capacitors, nodes)

    # network reduction
    terminals = {nodes.find(node) for element in devices + passives for node in element.nodes}
    protected = terminals | set(required) | set(PORTS)
    if quick_tau > 0:
        conductance, capacitance = reduce_nodes(conductance, capacitance, protected, quick_tau)
    conductance, capacitance, _ = merge_series_resistors(passives, conductance, capacitance,
                                                         set(required) | set(PORTS), nodes.find)
    terminals = {nodes.find(node) for element in devices + passives for node in element.nodes}
    capacitance = eliminate_floating(conductance, capacitance, terminals | protected)
    wired = terminals | set(required) | set(PORTS) | {node for pair in conductance
                                                      for node in pair}
    loose = sorted({node for pair in capacitance for node in pair} - wired)
    if loose:
        raise ExtractionError(f"{len(loose)} nodes hang on capacitors alone, such as {loose[0]}")

    lines = [f"R{index} {clean_name(first)} {clean_name(second)} {short(1 / value)}"
             for index, ((first, second), value) in enumerate(sorted(conductance.items()), 1)]
    capacitor_lines = [f"C{index} {clean_name(first)} {clean_name(second)} {short(value)}"
                       for index, ((first, second), value)
                       in enumerate(sorted(capacitance.items()), 1)]
    kept_resistors, kept_capacitors = len(lines), len(capacitor_lines)

    # passives renumbered by kind, in the order of their first node
    counts = Counter()
    for element in sorted(passives, key=lambda item: [nodes.find(node) for node in item.nodes]):
        prefix = "XC" if element.model == "cap_cmim" else "XR"
        counts[prefix] += 1
        element.name = f"{prefix}{counts[prefix]}"
    passives.sort(key=lambda item: (item.name[:2], int(item.name[2:])))
    device_lines = [device_line(element, nodes) for element in devices + passives]

    # ngspice cannot tell two names apart that differ only in case or odd characters
    used = {}
    final = set(terminals)
    for pair in list(conductance) + list(capacitance):
        final.update(pair)
    for root in final:
        cleaned = clean_name(root).lower()
        if used.setdefault(cleaned, root) != root:
            raise ExtractionError(f"nodes {used[cleaned]} and {root} both become {cleaned}")
    node_count = len(used)

    spiral_line = (f"XL1 OUTP VDD OUTN VSS {SPIRAL} w={spiral['w']:g}e-6 s={spiral['s']:g}e-6 "
                   f"d={spiral['d']:g}e-6 nr_r={spiral['nr_r']}")
    text = "\n".join([
        f"* {top}: R and C extraction by Magic, spiral removed and appended as XL1",
        f"* {len(devices) + len(passives)} devices ({len(devices)} MOS from {fingers} fingers), "
        f"{kept_resistors} resistors, {kept_capacitors} capacitors, {node_count} nodes",
        f".subckt {top} {' '.join(PORTS)}",
        *device_lines,
        spiral_line,
        *lines,
        *capacitor_lines,
        f".ends {top}",
        ""])
    return Result(text, len(devices) + len(passives), kept_resistors, kept_capacitors,
                  node_count, fingers)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def extract(gds, out, work, tolerance=TOLERANCE, tank_short=TANK_SHORT_OHM,
            other_short=OTHER_SHORT_OHM, quick_tau=QUICK_TAU):
    prepared = prepare(gds, work)
    spice = run_magic(prepared.gds, prepared.top, work, tolerance)
    result = build_netlist(spice.read_text(errors="replace"), prepared.spiral,
                           tank_short=tank_short, other_short=other_short, source=str(spice),
                           quick_tau=quick_tau, fixes=magic_corrections(spice))
    result.dropped_labels = prepared.dropped_labels
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result.netlist)
    return prepared, result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="pex.py", description="Extract R and C of vco_core with Magic, spiral appended.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, help="work folder (default: work/ beside --out)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help="Magic's extresist tolerance")
    parser.add_argument("--tank-short", type=float, default=TANK_SHORT_OHM,
                        help="ohm under which OUTP and OUTN resistors are shorted")
    parser.add_argument("--other-short", type=float, default=OTHER_SHORT_OHM,
                        help="ohm under which other resistors are shorted")
    parser.add_argument("--quick-tau", type=float, default=QUICK_TAU,
                        help="s, inner nodes faster than this are eliminated (0: none)")
    args = parser.parse_args(argv)
    work = args.work or args.out.parent / "work"
    try:
        prepared, result = extract(args.gds, args.out, work, args.tolerance, args.tank_short,
                                   args.other_short, args.quick_tau)
    except (RuntimeError, OSError) as error:
        print(f"pex.py: {error}", file=sys.stderr)
        return 1
    spiral = prepared.spiral
    print(f"spiral: w {spiral['w']:g} um, s {spiral['s']:g} um, d {spiral['d']:g} um, "
          f"nr_r {spiral['nr_r']} (from {spiral['source']})")
    print(f"netlist {args.out}: {result.devices} devices ({result.fingers} MOS fingers merged), "
          f"{result.resistors} resistors, {result.capacitors} capacitors, {result.nodes} nodes")
    if result.dropped_labels:
        print(f"{result.dropped_labels} feed-net labels away from the spiral's pins left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
