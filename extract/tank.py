#!/usr/bin/env python3
# ============================================================================
# tank.py : tank-node capacitance and series resistance of the extraction
# ============================================================================

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPOSITORY))

from pex import TANK, ExtractionError, parse_spice      # noqa: E402

FREQUENCY       = 10e9         # Hz
TUNE            = 0.5          # VTUNE over VDD
CORNER          = "tt"
LIMITS          = REPOSITORY / "signoff" / "vco.limits.toml"
SIZES           = REPOSITORY / "design" / "vco_sizes.json"
NGSPICE_TIMEOUT = 120          # s
FEED_HENRY      = 1.0          # DC feed in place of the spiral, open at 10 GHz
SHORT_OHM       = 1e-6         # tank resistors in the shorted run

# Every node gets this much to ground, so a piece that the layout leaves
# open cannot stop the operating point of a measurement deck.
RSHUNT          = 1e12         # ohm


class TankError(RuntimeError):
    """The tank figures cannot be read from the netlist or its simulation."""


# ---------------------------------------------------------------------------
# Netlist pieces
# ---------------------------------------------------------------------------

def on_net(node, net):
    """A node of net: the net itself or one of its resistor pieces (NET__...)."""
    lowered, name = node.lower(), net.lower()
    return lowered == name or lowered.startswith(name + "__")


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise TankError(f"no netlist at {path}")
    try:
        netlist = parse_spice(path.read_text(errors="replace"), str(path))
    except ExtractionError as error:
        raise TankError(str(error)) from None
    if netlist.name.lower() != "vco_core":
        raise TankError(f"{path} holds subcircuit {netlist.name or '(none)'}, not vco_core")
    for net in TANK:
        if not any(on_net(node, net) for element in netlist.elements for node in element.nodes):
            raise TankError(f"{path} has no node of {net}")
    return netlist


@dataclass
class Parasitics:
    capacitance: float         # F, every capacitor on a piece of the net, counted once
    coupling: float            # F, the part that goes to the other tank net
    resistors: int
    pieces: int


def parasitics(netlist, net):
    other = [name for name in TANK if name != net][0]
    total = coupling = 0.0
    resistors = 0
    pieces = set()
    for element in netlist.elements:
        inside = [on_net(node, net) for node in element.nodes]
        pieces.update(node for node, flag in zip(element.nodes, inside) if flag)
        if element.kind == "C" and any(inside) and not all(inside):
            total += element.value
            if any(on_net(node, other) for node in element.nodes):
                coupling += element.value
        if element.kind == "R" and all(inside):
            resistors += 1
    return Parasitics(total, coupling, resistors, len(pieces))


# ---------------------------------------------------------------------------
# Split of the parasitics in the differential half circuit
# ---------------------------------------------------------------------------

@dataclass
class Split:
    """Parasitic capacitance of one tank net and its varactor gate nets, F."""
    net: str
    node: float                # to AC ground, twice to the other side
    coupling: list             # tank net to each gate net, in parallel with its cap_cmim
    gate: list                 # each gate net to everything but its own tank net
    gates: list                # gate net names, section order


def gate_nets(net, sections):
    """Gate nets of the varactor sections on a tank net (G1P.. on OUTP, G1N.. on OUTN)."""
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise TankError(f"sections must be a whole number of at least 1, got {sections!r}")
    return [f"G{index}{net[-1].upper()}" for index in range(1, sections + 1)]


def split_parasitics(netlist, net, sections):
    """Tank net's own capacitance, its coupling to each gate net and each gate
    net's capacitance, from the parasitic capacitors of the netlist.

    The other tank net and its gate nets swing the other way, so a capacitor
    from the tank net to them counts twice. A gate net's capacitors count once
    whatever lies at their far end, because its neighbours and the other side
    follow their own tank nets through large coupling caps, and the figures
    stay an upper bound.
    """
    if net not in TANK:
        raise TankError(f"{net} is not a tank net ({' '.join(TANK)})")
    other = [name for name in TANK if name != net][0]
    own_gates = gate_nets(net, sections)
    far_side = [other] + gate_nets(other, sections)
    nodes = {node for element in netlist.elements for node in element.nodes}
    for name in [net] + own_gates:
        if not any(on_net(node, name) for node in nodes):
            raise TankError(f"the netlist has no node of {name}, so its {sections} "
                            f"varactor sections cannot be split")

    def gate_of(node):
        return next((index for index, name in enumerate(own_gates) if on_net(node, name)),
                    None)

    own = 0.0
    coupling = [0.0] * sections
    gate = [0.0] * sections
    for element in netlist.elements:
        if element.kind != "C":
            continue
        if len(element.nodes) != 2:
            raise TankError(f"capacitor {element.name} has {len(element.nodes)} nodes")
        first, second = element.nodes
        on_tank = [on_net(first, net), on_net(second, net)]
        if all(on_tank):
            continue
        if any(on_tank):
            far = second if on_tank[0] else first
            index = gate_of(far)
            if index is not None:
                coupling[index] += element.value
            elif any(on_net(far, name) for name in far_side):
                own += 2 * element.value
            else:
                own += element.value
            continue
        for near, far in ((first, second), (second, first)):
            index = gate_of(near)
            if index is not None and gate_of(far) != index:
                gate[index] += element.value
    return Split(net, own, coupling, gate, own_gates)


def section_count(sizes=SIZES):
    try:
        count = len(json.loads(Path(sizes).read_text())["varactor"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TankError(f"cannot read the varactor sections from {sizes}: {error}") from None
    if count < 1:
        raise TankError(f"{sizes} lists no varactor section")
    return count


# ---------------------------------------------------------------------------
# Simulation deck
# ---------------------------------------------------------------------------

def corner_header(corner_name, limits=LIMITS):
    from chainsizer.corners import CornerError, corner_by_name, load_corners
    try:
        corner = corner_by_name(load_corners(limits), corner_name)
    except CornerError as error:
        raise TankError(str(error)) from None
    lines = corner.model_lines()
    lines += [f".param {key}={value}" for key, value in corner.params.items()]
    lines += [f".temp {corner.temp}"]
    return corner, lines


def reference_current(sizes=SIZES):
    try:
        value = json.loads(Path(sizes).read_text())["bias"]["reference_current_ua"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TankError(f"cannot read the reference current from {sizes}: {error}") from None
    return float(value) * 1e-6


def element_line(element, nodes):
    if element.kind in "RC":
        return f"{element.name} {' '.join(nodes)} {element.value:.9g}"
    parameters = " ".join(f"{key}={value}" for key, value in element.parameters.items())
    return f"{element.name} {' '.join(nodes)} {element.model} {parameters}"


def deck(netlist, header, vdd, tune, current, frequency, shorted):
    """Top-level AC deck of the core with a differential current drive at the feeds.

    Every device terminal on a tank piece is fed through a zero-volt source,
    so its current gives that device's admittance at the piece.
    """
    body, meters = [], []
    for element in netlist.elements:
        if element.kind == "X" and element.model == "inductor3":
            continue
        nodes = list(element.nodes)
        if element.kind == "X":
            for index, node in enumerate(nodes):
                net = next((name for name in TANK if on_net(node, name)), None)
                if net is None:
                    continue
                meter = f"amm{len(meters) + 1}"
                meters.append((meter, node, net))
                body.append(f"V{meter} {node} {meter} 0")
                nodes[index] = meter
        if element.kind == "R" and shorted and any(on_net(node, net) for net in TANK
                                                   for node in nodes):
            body.append(f"{element.name} {' '.join(nodes)} {SHORT_OHM:g}")
            continue
        body.append(element_line(element, nodes))

    lines = ["* tank admittance of the extracted vco_core", *header,
             f"VSUPPLY VDD 0 {vdd}", "VGROUND VSS 0 0", f"VTUNE VTUNE 0 {tune * vdd}",
             f"IBIAS VDD IBIAS {current:.6g}",
             f"LFEEDP VDD OUTP {FEED_HENRY}", f"LFEEDN VDD OUTN {FEED_HENRY}",
             "IDRIVEP 0 OUTP DC 0 AC 1", "IDRIVEN 0 OUTN DC 0 AC 1 180",
             f".options rshunt={RSHUNT:g}",
             *body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12", f"ac lin 1 {frequency:g} {frequency:g}"]
    vectors = []
    for net in TANK:
        lines += [f"let {net.lower()}_re = real(v({net.lower()}))",
                  f"let {net.lower()}_im = imag(v({net.lower()}))"]
        vectors += [f"{net.lower()}_re", f"{net.lower()}_im"]
    for meter, node, _ in meters:
        lines += [f"let {meter}_ire = real(i(v{meter}))", f"let {meter}_iim = imag(i(v{meter}))",
                  f"let {meter}_vre = real(v({node.lower()}))",
                  f"let {meter}_vim = imag(v({node.lower()}))"]
        vectors += [f"{meter}_ire", f"{meter}_iim", f"{meter}_vre", f"{meter}_vim"]
    # wrdata takes a limited line, so the vectors go out in groups
    for start in range(0, len(vectors), 40):
        lines.append(f"wrdata tank_{start // 40}.txt {' '.join(vectors[start:start + 40])}")
    lines += ["echo TANK DONE", ".endc", ".end", ""]
    return "\n".join(lines), meters


def run_ngspice(text, folder, models=True):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TankError("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TankError("PDK_ROOT is not set")
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise TankError(f"the kit's {spiceinit} is missing")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if models:
        shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "tank.spice").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "tank.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TankError(f"ngspice ran past {NGSPICE_TIMEOUT} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "tank.log").write_text(log)
    if result.returncode != 0 or "TANK DONE" not in log or "rror" in log:
        tail = "\n".join(line for line in log.splitlines()[-12:])
        raise TankError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")
    values = {}
    for table in sorted(folder.glob("tank_*.txt")):
        rows = [line.split() for line in table.read_text().splitlines() if line.strip()]
        if len(rows) != 2 or len(rows[0]) != len(rows[1]):
            raise TankError(f"{table} is not one row of named values")
        for name, value in zip(rows[0], rows[1]):
            values[name.lower()] = float(value)
    if not values:
        raise TankError(f"ngspice wrote no values in {folder}")
    return values


# ---------------------------------------------------------------------------
# Loss-equivalent series resistance
# ---------------------------------------------------------------------------

def series_equivalent(loaded, shorted):
    """Series resistance that adds the loss of the network to the node's capacitance.

    loaded is the admittance at the feed with the network's resistors, shorted
    the same with every tank resistor shorted. A resistance r in series with
    the whole capacitance C adds r (omega C)^2 of conductance.
    """
    susceptance = shorted.imag
    if susceptance <= 0:
        raise TankError(f"the node is not capacitive at the feed (B = {susceptance:.4g} S)")
    return (loaded.real - shorted.real) / susceptance ** 2


@dataclass
class Network:
    """One tank net as a resistor network with capacitances to AC ground."""
    net: str
    pieces: list               # node names, the root first
    resistors: list            # (piece index, piece index, ohm)
    capacitance: np.ndarray    # F at each piece, parasitic and device
    device: np.ndarray         # F at each piece, device part

    def spread(self):
        """The same network with the root's parasitic capacitance moved onto the devices.

        Magic puts a net's coupling capacitance on the node at its label,
        which for a tank net is the feed. Spread in proportion to the device
        capacitance, it gives the other end of the range of the loss.
        """
        if self.device.sum() <= 0:
            raise TankError(f"{self.net} has no device capacitance to spread onto")
        parasitic = self.capacitance[0] - self.device[0]
        capacitance = self.capacitance.copy()
        capacitance[0] -= parasitic
        capacitance += parasitic * self.device / self.device.sum()
        return Network(self.net, self.pieces, self.resistors, capacitance, self.device)


def passive_network(netlist, net, device_capacitance):
    """Resistor pieces of a net with parasitic and device capacitance hung on them.

    Capacitors to the other tank net count twice, because that net swings the
    other way in the differential mode. Other nets are taken as AC ground.
    device_capacitance maps a piece to the capacitance of the devices on it.
    """
    other = [name for name in TANK if name != net][0]
    pieces = {}

    def index(node):
        key = node.lower()
        if key not in pieces:
            pieces[key] = len(pieces)
        return pieces[key]

    index(net)
    hung = defaultdict(float)
    resistors = []
    for element in netlist.elements:
        inside = [on_net(node, net) for node in element.nodes]
        if element.kind == "R" and all(inside):
            resistors.append((index(element.nodes[0]), index(element.nodes[1]), element.value))
        elif element.kind == "C" and any(inside) and not all(inside):
            near = inside.index(True)
            factor = 2.0 if on_net(element.nodes[1 - near], other) else 1.0
            hung[index(element.nodes[near])] += element.value * factor
    devices = np.zeros(len(pieces) + len(device_capacitance))
    for node, value in device_capacitance.items():
        hung[index(node)] += value
        devices[index(node)] += value
    capacitance = np.zeros(len(pieces))
    for position, value in hung.items():
        capacitance[position] = value
    return Network(net, list(pieces), resistors, capacitance, devices[:len(pieces)])


def nodal_admittance(network, frequency, short_resistors=False):
    """Admittance at the root of a network, solved by nodal analysis."""
    omega = 2 * math.pi * frequency
    if short_resistors:
        return complex(0.0, omega * network.capacitance.sum())
    size = len(network.pieces)
    matrix = np.diag(1j * omega * network.capacitance).astype(complex)
    for first, second, value in network.resistors:
        conductance = 1 / max(value, SHORT_OHM)
        matrix[first, first] += conductance
        matrix[second, second] += conductance
        matrix[first, second] -= conductance
        matrix[second, first] -= conductance
    drive = np.zeros(size, dtype=complex)
    drive[0] = 1.0
    try:
        voltage = np.linalg.solve(matrix, drive)
    except np.linalg.LinAlgError:
        raise TankError(f"the {network.net} network is singular") from None
    if not np.isfinite(voltage[0]) or voltage[0] == 0:
        raise TankError(f"the {network.net} network has no admittance at its root")
    return 1 / voltage[0]


def network_deck(network, frequency, shorted):
    """The same network as an ngspice deck, driven at its root."""
    lines = [f"* {network.net} network of the extracted vco_core",
             f"IDRIVE 0 p0 DC 0 AC 1"]
    for number, (first, second, value) in enumerate(network.resistors, 1):
        lines.append(f"R{number} p{first} p{second} {SHORT_OHM if shorted else value:.9g}")
    for position, value in enumerate(network.capacitance):
        if value > 0:
            lines.append(f"C{position} p{position} 0 {value:.9g}")
    # a piece with no capacitance still needs a DC path
    lines += [".options rshunt=1e12", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", f"ac lin 1 {frequency:g} {frequency:g}",
              "let root_re = real(v(p0))", "let root_im = imag(v(p0))",
              "wrdata tank_0.txt root_re root_im", "echo TANK DONE", ".endc", ".end", ""]
    return "\n".join(lines)


def network_check(network, frequency, work):
    """Loss-equivalent resistance of the network simulated by ngspice."""
    admittances = []
    for name, shorted in (("loaded", False), ("shorted", True)):
        values = run_ngspice(network_deck(network, frequency, shorted),
                             Path(work) / f"{network.net.lower()}_{name}", models=False)
        admittances.append(1 / complex(values["root_re"], values["root_im"]))
    return series_equivalent(*admittances)


@dataclass
class TankFigures:
    capacitance_ff: float      # parasitic capacitance on every piece, counted once
    coupling_ff: float         # the part of it to the other tank net
    node_ff: float             # whole node in the differential mode, devices included
    series_ohm: float          # loss-equivalent, nodal solution
    check_ohm: float           # the same network simulated by ngspice
    circuit_ohm: float         # whole core, tank resistors shorted against not
    spread_ohm: float          # root's parasitic capacitance moved onto the devices
    resistors: int
    pieces: int


def tank_figures(path, work, corner=CORNER, tune=TUNE, frequency=FREQUENCY, limits=LIMITS,
                 sizes=SIZES):
    netlist = read_netlist(path)
    corner_data, header = corner_header(corner, limits)
    current = reference_current(sizes)
    work = Path(work)

    runs = {}
    for name, shorted in (("loaded", False), ("shorted", True)):
        text, meters = deck(netlist, header, corner_data.vdd, tune, current, frequency, shorted)
        runs[name] = run_ngspice(text, work / name)

    omega = 2 * math.pi * frequency
    figures = {}
    for net in TANK:
        key = net.lower()

        # OUTN is driven with the opposite current
        drive = 1.0 if net == TANK[0] else -1.0

        def admittance(values):
            voltage = complex(values[f"{key}_re"], values[f"{key}_im"])
            if abs(voltage) == 0:
                raise TankError(f"{net} does not move under the drive")
            return drive / voltage

        circuit = series_equivalent(admittance(runs["loaded"]), admittance(runs["shorted"]))

        # device capacitance at each piece, from its admittance in the core
        device = defaultdict(float)
        values = runs["loaded"]
        for meter, node, owner in meters:
            if owner != net:
                continue
            current_in = complex(values[f"{meter}_ire"], values[f"{meter}_iim"])
            voltage = complex(values[f"{meter}_vre"], values[f"{meter}_vim"])
            if voltage == 0:
                raise TankError(f"piece {node} of {net} does not move under the drive")
            device[node] += (current_in / voltage).imag / omega

        network = passive_network(netlist, net, device)
        loaded = nodal_admittance(network, frequency)
        shorted = nodal_admittance(network, frequency, short_resistors=True)
        series = series_equivalent(loaded, shorted)
        check = network_check(network, frequency, work)
        spread = network.spread()
        spread_ohm = series_equivalent(nodal_admittance(spread, frequency),
                                       nodal_admittance(spread, frequency, short_resistors=True))

        found = parasitics(netlist, net)
        figures[net] = TankFigures(found.capacitance * 1e15, found.coupling * 1e15,
                                   shorted.imag / omega * 1e15, series, check, circuit,
                                   spread_ohm, found.resistors, found.pieces)
    return figures


def split_lines(netlist, sections):
    lines = []
    for net in TANK:
        split = split_parasitics(netlist, net, sections)
        key = net.lower()
        lines.append(f"{key}_own_ff = {split.node * 1e15:.3f}")
        for name, coupling, gate in zip(split.gates, split.coupling, split.gate):
            lines.append(f"{key}_{name.lower()}_coupling_ff = {coupling * 1e15:.3f}")
            lines.append(f"{key}_{name.lower()}_gate_ff = {gate * 1e15:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="tank.py", description="Tank-node parasitics of the extracted vco_core.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--work", type=Path, help="run folder (default: tank/ beside the netlist)")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--tune", type=float, default=TUNE)
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    parser.add_argument("--sections", type=int,
                        help="varactor sections a node (default: from the sizes)")
    parser.add_argument("--split", action="store_true",
                        help="add the split capacitances of the tank and gate nets")
    parser.add_argument("--split-only", action="store_true",
                        help="print the split capacitances alone, without simulation")
    args = parser.parse_args(argv)
    work = args.work or args.netlist.parent / "tank"
    try:
        split = []
        if args.split or args.split_only:
            sections = args.sections if args.sections is not None else section_count()
            split = split_lines(read_netlist(args.netlist), sections)
        figures = {} if args.split_only else tank_figures(args.netlist, work, args.corner,
                                                          args.tune, args.frequency)
    except (RuntimeError, OSError) as error:
        print(f"tank.py: {error}", file=sys.stderr)
        return 1
    for net, found in figures.items():
        key = net.lower()
        print(f"{key}_capacitance_ff = {found.capacitance_ff:.3f}")
        print(f"{key}_coupling_ff = {found.coupling_ff:.3f}")
        print(f"{key}_node_ff = {found.node_ff:.3f}")
        print(f"{key}_series_ohm = {found.series_ohm:.4f}")
        print(f"{key}_series_check_ohm = {found.check_ohm:.4f}")
        print(f"{key}_series_circuit_ohm = {found.circuit_ohm:.4f}")
        print(f"{key}_series_spread_ohm = {found.spread_ohm:.4f}")
    for line in split:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
