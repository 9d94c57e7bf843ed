# ============================================================================
# schematic.py : xschem views of the VCO core from its sizes
# ============================================================================

import math
import os
import re
from pathlib import Path

from chainsizer.corners import CornerError, load_corners
from chainsizer.predict import load_sizes
from chainsizer.sizing import rppd_length
from chainsizer.vco import DesignError

GENERATOR = "python3 -m chainsizer schematic"
XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"
KIT_SYMBOLS = Path("ihp-sg13g2") / "libs.tech" / "xschem" / "sg13g2_pr"

RPPD_WIDTH = 0.5            # um, gate resistors

CORE_PORTS = ["VDD", "VSS", "OUTP", "OUTN", "VTUNE", "IBIAS"]

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)")


# ---------------------------------------------------------------------------
# Symbols and sheets
# ---------------------------------------------------------------------------

def kit_symbol_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set, so the kit's xschem symbols cannot be read")
    folder = Path(root) / KIT_SYMBOLS
    if not folder.is_dir():
        raise DesignError(f"no kit xschem symbols under {folder}")
    return folder


def symbol_pins(path):
    """Pin name to its centre in symbol coordinates."""
    if not Path(path).is_file():
        raise DesignError(f"{path}: no such symbol")
    pins = {}
    for line in Path(path).read_text().splitlines():
        found = PIN.match(line)
        if found:
            x1, y1, x2, y2 = (float(value) for value in found.groups()[:4])
            pins[found.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise DesignError(f"{path}: no pins")
    return pins


class Sheet:
    """One xschem schematic, wired by net labels on every pin."""

    def __init__(self, name, title, note, symbols):
        self.name = name
        self.symbols = symbols
        self.lines = [
            "v {" + XSCHEM_VERSION,
            f"* written by {GENERATOR} from design/vco_sizes.json, not to be edited",
            "}", "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{name}: {title}}} -160 -360 0 0 0.5 0.5 {{}}",
            f"T {{{note}}} -160 -320 0 0 0.3 0.3 {{}}"]
        self.labels = 0

    def ports(self, names):
        for index, name in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} -140 {-200 + 30 * index} 0 0 "
                              f"{{name=p{index + 1} lab={name}}}")

    def place(self, symbol, x, y, attributes, nets):
        pins = self.symbols(symbol)
        missing = set(pins) ^ set(nets)
        if missing:
            raise DesignError(f"{self.name}: {symbol} pins {sorted(pins)} wired as "
                              f"{sorted(nets)}")
        body = "\n".join(f"{key}={value}" for key, value in attributes.items())
        self.lines.append(f"C {{{symbol}}} {x:g} {y:g} 0 0 {{{body}\n}}")
        for pin, net in nets.items():
            px, py = pins[pin]
            self.labels += 1
            flip = 1 if px > 0 else 0
            self.lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def code(self, x, y, lines):
        """A code block, netlisted as it stands at the top level."""
        body = "\n".join(lines).replace("\\", "\\\\").replace('"', '\\\\"')
        body = body.replace("{", "\\{").replace("}", "\\}")
        self.lines.append(f"C {{code_shown.sym}} {x:g} {y:g} 0 0 {{name=control "
                          f"only_toplevel=false value=\"\n{body}\n\"}}")

    def text(self):
        return "\n".join(self.lines) + "\n"


# xschem's own device symbols, two pins 60 units apart
DEVICE_PINS = {"vsource.sym": {"p": (0, -30), "m": (0, 30)},
               "isource.sym": {"p": (0, -30), "m": (0, 30)},
               "capa.sym": {"p": (0, -30), "m": (0, 30)}}


class Symbols:
    """Pin tables of the kit's symbols and the project's own."""

    def __init__(self, own):
        self.kit = kit_symbol_folder()
        self.own = Path(own)
        self.cache = dict(DEVICE_PINS)

    def __call__(self, symbol):
        if symbol not in self.cache:
            if symbol.startswith("sg13g2_pr/"):
                path = self.kit / symbol.split("/", 1)[1]
            else:
                path = self.own / symbol
            self.cache[symbol] = symbol_pins(path)
        return self.cache[symbol]


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def um(value):
    return f"{value:g}u"


def mos(kind, name, width, length, fingers):
    return {"name": name, "l": um(length), "w": um(width), "ng": fingers, "m": 1,
            "model": f"sg13_lv_{kind}", "spiceprefix": "X"}


def mos_nets(drain, gate, source, bulk):
    return {"D": drain, "G": gate, "S": source, "B": bulk}


def cmim(name, side):
    return {"name": name, "model": "cap_cmim", "w": f"{side:g}e-6", "l": f"{side:g}e-6",
            "m": 1, "spiceprefix": "X"}


def rppd(name, width, length):
    return {"name": name, "w": f"{width:g}e-6", "l": f"{length:g}e-6", "model": "rppd",
            "body": "VSS", "spiceprefix": "X", "b": 0, "m": 1}


def finger(width, fingers):
    return round(width / fingers, 4)


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def end_dummies(sheet, width, length, net):
    """One shorted NMOS finger at each end of a row, every terminal on net."""
    for index, x in ((1, 80), (2, 280)):
        sheet.place("sg13g2_pr/sg13_lv_nmos.sym", x, 160,
                    mos("nmos", f"MD{index}", width, length, 1), mos_nets(net, net, net, "VSS"))


def pair_sheet(data, symbols):
    pair = data["pair"]
    sheet = Sheet("vco_pair", "NMOS cross-coupled pair",
                  "Dummies MD1 and MD2 sit at the ends of the common-centroid row, "
                  "shorted to TAIL.", symbols)
    sheet.ports(["OUTP", "OUTN", "TAIL", "VSS"])
    nmos = "sg13g2_pr/sg13_lv_nmos.sym"
    sheet.place(nmos, 80, 0, mos("nmos", "M1", pair["w_um"], pair["l_um"], pair["ng"]),
                mos_nets("OUTP", "OUTN", "TAIL", "VSS"))
    sheet.place(nmos, 280, 0, mos("nmos", "M2", pair["w_um"], pair["l_um"], pair["ng"]),
                mos_nets("OUTN", "OUTP", "TAIL", "VSS"))
    end_dummies(sheet, finger(pair["w_um"], pair["ng"]), pair["l_um"], "TAIL")
    return sheet


def tail_sheet(data, symbols):
    tail, reference = data["tail"], data["reference"]
    ratio = round(tail["ng"] / reference["ng"])
    sheet = Sheet("vco_tail", f"tail current mirror, ratio {ratio}",
                  "M2 is the diode-connected reference in the middle of the row, "
                  "MD1 and MD2 the shorted end dummies.", symbols)
    sheet.ports(["TAIL", "IBIAS", "VSS"])
    nmos = "sg13g2_pr/sg13_lv_nmos.sym"
    sheet.place(nmos, 80, 0, mos("nmos", "M1", tail["w_um"], tail["l_um"], tail["ng"]),
                mos_nets("TAIL", "IBIAS", "VSS", "VSS"))
    sheet.place(nmos, 280, 0, mos("nmos", "M2", reference["w_um"], reference["l_um"],
                                  reference["ng"]),
                mos_nets("IBIAS", "IBIAS", "VSS", "VSS"))
    end_dummies(sheet, finger(tail["w_um"], tail["ng"]), tail["l_um"], "VSS")
    return sheet


def section_size(data):
    """Width, fingers and length shared by every varactor section."""
    sections = data["varactor"]
    shapes = {(section["w_um"], section["ng"], section["l_um"]) for section in sections}
    if len(shapes) != 1:
        raise DesignError("varactor sections of different sizes need a cell each, "
                          f"found {sorted(shapes)}")
    return shapes.pop()


def varactor_sheet(data, symbols):
    width, fingers, length = section_size(data)
    sheet = Sheet("vco_varactor", "inversion-mode varactor half",
                  "VG is the gate, AC-coupled to the tank in the core. The n-well is held "
                  "at VDD, so the device never enters accumulation and the capacitance is "
                  "monotonic in VTUNE.", symbols)
    sheet.ports(["VG", "VTUNE", "VDD", "VSS"])
    sheet.place("sg13g2_pr/sg13_lv_pmos.sym", 80, 0,
                mos("pmos", "M1", width, length, fingers),
                mos_nets("VTUNE", "VG", "VTUNE", "VDD"))
    return sheet


def bias_ports(data):
    return ["IBIAS"] + [f"VG{index}" for index in range(1, len(data["varactor"]) + 1)] \
        + ["VDD", "VSS"]


def bias_sheet(data, symbols):
    network = data.get("gate_bias")
    if not isinstance(network, dict):
        raise DesignError("sizes: no gate_bias network")
    taps = network["taps"]
    if len(taps) != len(data["varactor"]):
        raise DesignError(f"sizes: {len(taps)} gate-bias taps for "
                          f"{len(data['varactor'])} varactor sections")
    sheet = Sheet("vco_bias", "varactor gate bias from IBIAS",
                  f"MN1 copies the reference into the PMOS mirror, whose output drives "
                  f"{max(taps)} rppd units of {network['unit_resistor']['ohm'] / 1e3:g} kohm "
                  f"to VSS. Each tap is a multiple of {network['unit_v']:g} V at "
                  f"{network['current_ua']:g} uA and is bypassed for a pole near "
                  f"{network['pole_khz']:g} kHz.", symbols)
    sheet.ports(bias_ports(data))
    nmos, pmos = "sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/sg13_lv_pmos.sym"

    # current mirror
    names = {tap: f"VG{index}" for index, tap in enumerate(taps, start=1)}
    top = names.get(max(taps))
    device = network["nmos"]
    sheet.place(nmos, 80, 0, mos("nmos", "MN1", device["w_um"], device["l_um"], device["ng"]),
                mos_nets("PG", "IBIAS", "VSS", "VSS"))
    device = network["pmos_diode"]
    sheet.place(pmos, 280, 0, mos("pmos", "MP1", device["w_um"], device["l_um"],
                                  device["ng"]),
                mos_nets("PG", "PG", "VDD", "VDD"))
    device = network["pmos_output"]
    sheet.place(pmos, 480, 0, mos("pmos", "MP2", device["w_um"], device["l_um"],
                                  device["ng"]),
                mos_nets(top, "PG", "VDD", "VDD"))

    # tap string, unit 1 at VSS
    unit = network["unit_resistor"]
    for index in range(1, max(taps) + 1):
        upper = names.get(index, f"S{index}")
        lower = "VSS" if index == 1 else names.get(index - 1, f"S{index - 1}")
        sheet.place("sg13g2_pr/rppd.sym", 80 + 120 * (index - 1), 240,
                    rppd(f"R{index}", unit["w_um"], unit["l_um"]),
                    {"P": upper, "M": lower})

    # bypass
    count = 0
    for tap, entry in zip(taps, network["bypass"]):
        for _ in range(entry["count"]):
            count += 1
            sheet.place("sg13g2_pr/cap_cmim.sym", 80 + 120 * (count - 1), 440,
                        cmim(f"C{count}", entry["side_um"]),
                        {"c0": names[tap], "c1": "VSS"})
    return sheet


def core_sheet(data, symbols):
    tank = data["tank"]
    spiral = tank["spiral"]
    sections = data["varactor"]
    resistance = float(data["varactor_bias"]["resistance_kohm"]) * 1e3
    sheet = Sheet("vco_core", "X-band cross-coupled LC VCO core",
                  "The spiral's centre tap is on VDD. Each varactor gate is coupled to its "
                  "tank node through cap_cmim and biased from its tap of vco_bias through "
                  "rppd. The inductor3 instance carries its own format without m, because "
                  "the model is the project's subcircuit.", symbols)
    sheet.ports(CORE_PORTS)

    # spiral
    sheet.place("sg13g2_pr/inductor3.sym", 80, 0, {
        "name": "L1",
        "format": "\"@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r\"",
        "device": "inductor3", "spiceprefix": "X",
        "w": f"{spiral['w_um']:g}e-6", "s": f"{spiral['s_um']:g}e-6",
        "d": f"{spiral['d_um']:g}e-6", "nr_r": spiral["turns"]},
        {"LA": "OUTP", "LC": "VDD", "LB": "OUTN", "B": "VSS"})

    # pair, tail and gate bias
    sheet.place("vco_pair.sym", 400, 0, {"name": "xpair"},
                {"OUTP": "OUTP", "OUTN": "OUTN", "TAIL": "TAIL", "VSS": "VSS"})
    sheet.place("vco_tail.sym", 400, 160, {"name": "xtail"},
                {"TAIL": "TAIL", "IBIAS": "IBIAS", "VSS": "VSS"})
    sheet.place("vco_bias.sym", 400, 320, {"name": "xbias"},
                {port: port for port in bias_ports(data)})

    # fixed capacitor across the tank, top plate on OUTP
    side = data["fixed_capacitor"]["side_um"]
    sheet.place("sg13g2_pr/cap_cmim.sym", 80, 200, cmim("CF", side),
                {"c0": "OUTP", "c1": "OUTN"})

    # varactor sections, bottom plate on the tank
    length = rppd_length(resistance, RPPD_WIDTH)
    for index, section in enumerate(sections, start=1):
        for row, side_name in enumerate(("P", "N")):
            gate = f"G{index}{side_name}"
            x = 800 + 400 * (index - 1)
            y = 320 * row
            sheet.place("vco_varactor.sym", x, y, {"name": f"xvar{index}{side_name.lower()}"},
                        {"VG": gate, "VTUNE": "VTUNE", "VDD": "VDD", "VSS": "VSS"})
            sheet.place("sg13g2_pr/cap_cmim.sym", x + 200, y,
                        cmim(f"CC{index}{side_name}", section["coupling_side_um"]),
                        {"c0": gate, "c1": f"OUT{side_name}"})
            sheet.place("sg13g2_pr/rppd.sym", x + 280, y,
                        rppd(f"RG{index}{side_name}", RPPD_WIDTH, length),
                        {"P": gate, "M": f"VG{index}"})
    return sheet


# ---------------------------------------------------------------------------
# Testbenches
# ---------------------------------------------------------------------------
# Every bench feeds the core from {vdd}, loads each output with the LO
# buffer's 15 fF and draws IBIAS from VDD, so the reference branch counts in
# the supply current.

LOAD_FF      = 15
PUSHING_STEP = 0.05         # V, supply step each way
KICK         = "pulse(0 20u 0.1n 10p 10p 100p 1)"
STEP         = "2p"
WRITE        = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def escaped(value):
    return value.replace("{", "\\{").replace("}", "\\}")


def bench_sheet(data, symbols, name, title, tune, drive, control, supply="{vdd}"):
    sheet = Sheet(name, title, "Written with the core's sizes. Figures are measured by "
                  "python3 -m chainsizer measure from the files the control block writes.",
                  symbols)
    sheet.place("vco_core.sym", 400, 0, {"name": "xdut"},
                {port: port for port in CORE_PORTS if port != "VSS"} | {"VSS": "0"})
    sheet.place("vsource.sym", 0, 0, {"name": "VSUPPLY", "value": escaped(supply)},
                {"p": "VDD", "m": "0"})
    sheet.place("vsource.sym", 100, 0, {"name": "VTUNE", "value": escaped(tune)},
                {"p": "VTUNE", "m": "0"})
    reference = float(data["bias"]["reference_current_ua"])
    sheet.place("isource.sym", 200, 0, {"name": "IBIAS", "value": f"{reference:g}u"},
                {"p": "VDD", "m": "IBIAS"})
    for index, node in enumerate(("OUTP", "OUTN")):
        sheet.place("capa.sym", 700 + 100 * index, 0,
                    {"name": f"CL{node[-1]}", "value": f"{LOAD_FF}f", "m": 1},
                    {"p": node, "m": "0"})
    for index, (element, value, nets) in enumerate(drive):
        sheet.place(element, 100 * index, 200, {"name": nets.pop("name"),
                                                 "value": f'"{value}"'}, nets)
    sheet.code(0, 400, control)
    return sheet


def stress_vectors(sections):
    """Terminal voltages of the core's transistors that load their oxide or
    junctions: drain-source, gate-source, the pair's gate-drain and each
    varactor's gate-to-well."""
    vectors = [("vs_pair_ds_p", "v(outp) - v(xdut.tail)"),
               ("vs_pair_ds_n", "v(outn) - v(xdut.tail)"),
               ("vs_pair_gd", "v(outp) - v(outn)"),
               ("vs_tail_ds", "v(xdut.tail)"),
               ("vs_tail_gs", "v(ibias)")]
    for index in range(1, sections + 1):
        for side in ("p", "n"):
            gate = f"v(xdut.g{index}{side})"
            vectors.append((f"vs_var{index}{side}_gs", f"{gate} - v(vtune)"))
            vectors.append((f"vs_var{index}{side}_gw", f"{gate} - v(vdd)"))
    return vectors


def startup_sheet(data, symbols):
    stress = stress_vectors(len(data["varactor"]))
    control = [".param tune=0.5", ".control", *WRITE, f"tran {STEP} 30n",
               "let outp = v(outp)", "let outn = v(outn)", "let vdd = v(vdd)",
               "let supply_a = -i(vsupply)"]
    control += [f"let {name} = {expression}" for name, expression in stress]
    control += ["wrdata startup.txt outp outn vdd supply_a "
                + " ".join(name for name, _ in stress), ".endc"]
    return bench_sheet(data, symbols, "tb_startup",
                       "start-up from a small kick at one tuning point", "{tune*vdd}",
                       [("isource.sym", KICK, {"name": "IKICK", "p": "OUTP", "m": "OUTN"})],
                       control)


def tuning_sheet(data, symbols):
    control = [".param point=0", ".control", *WRITE,
               "foreach k 0 1 2 3 4 5 6 7 8",
               "alterparam point = $k", "reset", f"tran {STEP} 25n",
               "let outp = v(outp)", "let outn = v(outn)", "let vtune = v(vtune)",
               "let vdd = v(vdd)", "wrdata tuning_{$k}.txt outp outn vtune vdd",
               "end", ".endc"]
    return bench_sheet(data, symbols, "tb_tuning",
                       "oscillation frequency at nine tuning points from 0 to VDD",
                       "{point*vdd/8}",
                       [("isource.sym", KICK, {"name": "IKICK", "p": "OUTP", "m": "OUTN"})],
                       control)


# ---------------------------------------------------------------------------
# Steepest tuning point
# ---------------------------------------------------------------------------
# The pushing and noise benches share the source values below, so one deck
# can step the supply, hold VTUNE or let it follow. The search runs the
# tuning grid at the corner's supply and leaves the middle of its steepest
# segment, as a fraction of vdd, in the variable steep_tune. Its measures
# print to /dev/null, because every printed 'name = number' of a deck is
# read as a figure of the bench.

SUPPLY_VALUE      = "{vdd+dvdd}"
TUNE_VALUE        = "{vhold+tune*(vdd+follow*dvdd)}"
SOURCE_PARAMETERS = ".param tune=0.5 vhold=0 dvdd=0 follow=0"
GRID_POINTS       = 9
GRID_STOP         = 25e-9   # s, each grid transient
GRID_WINDOW       = 10e-9   # s, frequency window at the end of a transient


def grid_crossings(data):
    """Rising crossings the in-deck search counts, half of those that the
    design frequency gives in the window, so a band well below it still has
    them."""
    return max(10, int(0.5 * float(data["tank"]["frequency_ghz"]) * 1e9 * GRID_WINDOW))


def transient(stop, record, vectors):
    return [f"tran {STEP} {stop * 1e9:g}n", "let outp = v(outp)", "let outn = v(outn)",
            "let vtune = v(vtune)", "let vdd = v(vdd)", *vectors,
            f"wrdata {record} outp outn vtune vdd"
            + "".join(f" {vector.split()[1]}" for vector in vectors)]


def nominal_supply(data):
    """Supply of the typical corner of the sizes' limits file."""
    try:
        corners = load_corners(data["limits"])
    except (KeyError, CornerError) as error:
        raise DesignError(f"sizes: no limits file to take the nominal supply from "
                          f"({error})") from None
    typical = [corner for corner in corners if corner.process == "tt"]
    if not typical:
        raise DesignError(f"{data['limits']}: no typical corner, so no nominal supply")
    return typical[0].vdd


def steepest_search(data, prefix):
    """Control lines of the grid search, writing {prefix}_grid_<k>.txt and
    {prefix}_steep.txt."""
    last = GRID_POINTS - 1
    crossings = grid_crossings(data)
    start = (GRID_STOP - GRID_WINDOW) * 1e9
    lines = ["set fprev = 0", "set bestslope = -1", "set bestk = 1",
             "foreach k " + " ".join(str(k) for k in range(GRID_POINTS)),
             "alterparam vhold = 0", "alterparam dvdd = 0", "alterparam follow = 0",
             f"let grid = $k / {last}", "alterparam tune = $&grid", "reset",
             *transient(GRID_STOP, f"{prefix}_grid_{{$k}}.txt", []),
             "let vdiff = outp - outn",
             f"meas tran tfirst when vdiff=0 rise=1 from={start:g}n > /dev/null",
             f"meas tran tlast when vdiff=0 rise={crossings} from={start:g}n > /dev/null",
             f"let fgrid = {crossings - 1} / (tlast - tfirst)",
             "if $k > 0", "let slope = abs(fgrid - $fprev)",
             "if slope > $bestslope", 'set bestslope = "$&slope"', "set bestk = $k",
             "end", "end", 'set fprev = "$&fgrid"', "end",
             f"let steep = ($bestk - 0.5) / {last}",
             'set steep_tune = "$&steep"',
             f'echo "steep_tune = $steep_tune" > {prefix}_steep.txt']
    return lines


def pushing_sheet(data, symbols):
    nominal = nominal_supply(data)
    step = PUSHING_STEP
    control = [SOURCE_PARAMETERS, ".control", *WRITE, *steepest_search(data, "pushing")]

    # held at half the nominal supply, held at the steepest point, following
    cases = [("mid", [f"alterparam vhold = {nominal / 2:g}", "alterparam tune = 0",
                      "alterparam follow = 0"]),
             ("steep", ["alterparam vhold = 0", "alterparam tune = $steep_tune",
                        "alterparam follow = 0"]),
             ("follow", ["alterparam vhold = 0", "alterparam tune = 0.5",
                         "alterparam follow = 1"])]
    for name, settings in cases:
        for sign, side in ((1, "plus"), (-1, "minus")):
            control += [*settings, f"alterparam dvdd = {sign * step:g}", "reset",
                        *transient(GRID_STOP, f"pushing_{name}_{side}.txt", [])]
    control.append(".endc")
    return bench_sheet(data, symbols, "tb_pushing",
                       f"supply pushing, VDD stepped by {step * 1e3:g} mV",
                       TUNE_VALUE,
                       [("isource.sym", KICK, {"name": "IKICK", "p": "OUTP", "m": "OUTN"})],
                       control, supply=SUPPLY_VALUE)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
# IKICK carries ac 1 and is the input of every AC and noise run. It pulls
# current out of OUTP, so the differential impedance is -v(outp,outn) / 1 A.
# The B sources that sum the gates of each varactor section are noiseless,
# and the injection sources sit on the core's inner nets by their flattened
# names. A noise sweep of two points or more leaves its integrated plot
# current, so each one is followed by setplot previous to reach the
# densities.

NOISE_SPAN   = (0.6, 1.4)    # of the design frequency, AC and tank noise
NOISE_SWEEP  = 401           # points
FM_SWEEP     = "dec 10 100k 10meg"
INJECTION    = 1e-6          # A into each gate of one section
NOISE_TUNES  = (("mid", "0.5"), ("steep", "$steep_tune"))
NOISE_KICK   = f"dc 0 ac 1 {KICK}"


def section_sums(sections):
    """(name, gates) of every section and every pair of sections."""
    gates = {index: [f"xdut.g{index}p", f"xdut.g{index}n"]
             for index in range(1, sections + 1)}
    sums = [(f"s{index}", gates[index]) for index in gates]
    sums += [(f"s{first}{second}", gates[first] + gates[second])
             for first in gates for second in gates if first < second]
    return sums


def noise_probes(sections):
    """Gate sums and the idle injection sources, as netlist lines."""
    lines = [f"BS{name[1:]} {name} 0 v = " + " + ".join(f"v({gate})" for gate in gates)
             for name, gates in section_sums(sections)]
    for index in range(1, sections + 1):
        lines += [f"IINJ{index}P 0 xdut.g{index}p dc 0",
                  f"IINJ{index}N 0 xdut.g{index}n dc 0",
                  f"IINJ{index}T xdut.vg{index} 0 dc 0"]
    return lines


def tank_lines(point, start, stop, reference):
    """Differential impedance with IBIAS on and off, then the noise
    current referred to IKICK."""
    sweep = f"lin {NOISE_SWEEP} {start / 1e9:g}g {stop / 1e9:g}g"
    impedance = ["let z = -(v(outp) - v(outn))", "let zr = real(z)", "let zi = imag(z)"]
    return [f"ac {sweep}", *impedance, f"wrdata noise_{point}_ac_on.txt zr zi",
            "alter ibias dc = 0", f"ac {sweep}", *impedance,
            f"wrdata noise_{point}_ac_off.txt zr zi", f"alter ibias dc = {reference:g}",
            f"noise v(outp,outn) ikick {sweep}", "setplot previous",
            f"wrdata noise_{point}_tank.txt inoise_spectrum onoise_spectrum"]


def fm_lines(point, sections):
    lines = []
    for name, _ in section_sums(sections):
        lines += [f"noise v({name}) ikick {FM_SWEEP}", "setplot previous",
                  f"wrdata noise_{point}_fm_{name}.txt onoise_spectrum"]
    return lines


def injection_lines(point, sections):
    """Base transient, then one with each section's gates moved.

    Every transient follows a reset, because a second tran in a row starts
    from a wrong initial solution (tank nodes near -0.9 V). The reset also
    undoes every alter, so the injection is set after it.
    """
    vectors = ["let supply_a = -i(vsupply)"]
    vectors += [f"let g{index}{side} = v(xdut.g{index}{side})"
                for index in range(1, sections + 1) for side in "pn"]
    lines = ["reset", *transient(GRID_STOP, f"noise_{point}_base.txt", vectors)]
    for index in range(1, sections + 1):
        sources = [(f"iinj{index}p", INJECTION), (f"iinj{index}n", INJECTION),
                   (f"iinj{index}t", 2 * INJECTION)]
        lines += ["reset", *(f"alter {name} dc = {value:g}" for name, value in sources),
                  *transient(GRID_STOP, f"noise_{point}_inject_{index}.txt", vectors)]
    return lines


def noise_sheet(data, symbols):
    sections = len(data["varactor"])
    frequency = float(data["tank"]["frequency_ghz"]) * 1e9
    start, stop = (share * frequency for share in NOISE_SPAN)
    reference = float(data["bias"]["reference_current_ua"]) * 1e-6
    control = [SOURCE_PARAMETERS, *noise_probes(sections), ".control", *WRITE,
               *steepest_search(data, "noise")]
    for point, tune in NOISE_TUNES:
        control += ["alterparam vhold = 0", "alterparam dvdd = 0", "alterparam follow = 0",
                    f"alterparam tune = {tune}", "reset", "op",
                    "let tune_fraction = v(vtune) / v(vdd)", "let supply = v(vdd)",
                    f'echo "tune = $&tune_fraction" > noise_{point}_point.txt',
                    f'echo "vdd = $&supply" >> noise_{point}_point.txt',
                    *tank_lines(point, start, stop, reference),
                    *fm_lines(point, sections),
                    *injection_lines(point, sections)]
    control.append(".endc")
    return bench_sheet(data, symbols, "tb_noise",
                       "tank noise and gate-bias FM at mid tuning and the steepest point",
                       TUNE_VALUE,
                       [("isource.sym", NOISE_KICK,
                         {"name": "IKICK", "p": "OUTP", "m": "OUTN"})],
                       control, supply=SUPPLY_VALUE)


# ---------------------------------------------------------------------------
# Negative resistance
# ---------------------------------------------------------------------------
# The AC window is a fixed share of the sizes' design frequency, so a core
# sized for another band keeps its resonance inside. On the X-band core the
# predicted small-signal resonance lies between 0.92 and 1.25 of it at the
# three corners over the tuning range. The top is on the schematic, which
# draws none of the layout's capacitance.

NEGR_SPAN   = (0.6, 1.4)    # of the design frequency
NEGR_POINTS = 401           # 0.2 % of the design frequency a step


def design_frequency(data):
    """tank.frequency_ghz of the sizes, in Hz."""
    tank = data.get("tank") if isinstance(data, dict) else None
    if not isinstance(tank, dict) or "frequency_ghz" not in tank:
        raise DesignError("sizes: no tank.frequency_ghz to place the negr window")
    value = tank["frequency_ghz"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise DesignError(f"sizes: tank.frequency_ghz must be a positive number of GHz, "
                          f"got {value!r}")
    return float(value) * 1e9


def negr_window(data):
    """Start and stop of the negr bench's AC sweep, Hz."""
    frequency = design_frequency(data)
    return tuple(share * frequency for share in NEGR_SPAN)


def negr_sheet(data, symbols):
    start, stop = negr_window(data)
    sweep = f"ac lin {NEGR_POINTS} {start / 1e9:.6g}g {stop / 1e9:.6g}g"
    admittance = ["let y = -i(vdrivep) / v(outp)", "let g = real(y)", "let b = imag(y)"]
    control = [".param tune=0.5", ".control", *WRITE, "op",
               "let tune_fraction = v(vtune) / v(vdd)", "let supply = v(vdd)",
               'echo "tune = $&tune_fraction" > negr_point.txt',
               'echo "vdd = $&supply" >> negr_point.txt',
               sweep, *admittance, "wrdata negr_on.txt g b",
               "alter ibias dc = 0", sweep, *admittance,
               "wrdata negr_off.txt g b", ".endc"]
    drive = [("vsource.sym", "dc {vdd} ac 0.5", {"name": "VDRIVEP", "p": "OUTP", "m": "0"}),
             ("vsource.sym", "dc {vdd} ac 0.5 180", {"name": "VDRIVEN", "p": "OUTN", "m": "0"})]
    drive = [(element, escaped(value), nets) for element, value, nets in drive]
    return bench_sheet(data, symbols, "tb_negr",
                       "small-signal admittance of the core with and without its bias",
                       "{tune*vdd}", drive, control)


# ---------------------------------------------------------------------------
# Symbols written with the sheets
# ---------------------------------------------------------------------------

def block_symbol(left, right, order):
    """Box symbol with the left and right pin lists, 20 units apart, its pins
    listed in the subcircuit's port order."""
    rows = max(len(left), len(right))
    bottom = 20 * rows
    lines = ["v {" + XSCHEM_VERSION,
             f"* written by {GENERATOR} from design/vco_sizes.json, not to be edited",
             "}", "G {}", "K {type=subcircuit", "format=\"@name @pinlist @symname\"",
             "template=\"name=x1\"", "}", "V {}", "S {}", "E {}",
             f"P 4 5 -60 -20 60 -20 60 {bottom} -60 {bottom} -60 -20 {{}}"]
    if sorted(order) != sorted(left + right):
        raise DesignError(f"symbol order {order} is not its pins {left + right}")
    places = {name: (-1, index) for index, name in enumerate(left)}
    places.update({name: (1, index) for index, name in enumerate(right)})
    for name in order:
        side, index = places[name]
        y = 20 * index
        outer = 80 * side
        lines.append(f"B 5 {outer - 2.5:g} {y - 2.5:g} {outer + 2.5:g} {y + 2.5:g} "
                     f"{{name={name} dir=inout}}")
    for name in order:
        side, index = places[name]
        y = 20 * index
        anchor = (-55, 0) if side < 0 else (55, 1)
        lines.append(f"L 7 {80 * side} {y} {60 * side} {y} {{}}")
        lines.append(f"T {{{name}}} {anchor[0]} {y - 6} 0 {anchor[1]} 0.2 0.2 {{}}")
    lines += [f"T {{@symname}} -60 {bottom + 5} 0 0 0.25 0.25 {{}}",
              "T {@name} -60 -38 0 0 0.25 0.25 {}"]
    return "\n".join(lines) + "\n"


def write(data, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    taps = [f"VG{index}" for index in range(1, len(data["varactor"]) + 1)]
    views = {
        "vco_pair.sym": block_symbol(["OUTP", "OUTN"], ["TAIL", "VSS"],
                                     ["OUTP", "OUTN", "TAIL", "VSS"]),
        "vco_tail.sym": block_symbol(["IBIAS"], ["TAIL", "VSS"], ["TAIL", "IBIAS", "VSS"]),
        "vco_varactor.sym": block_symbol(["VG", "VTUNE"], ["VDD", "VSS"],
                                         ["VG", "VTUNE", "VDD", "VSS"]),
        "vco_bias.sym": block_symbol(["IBIAS"] + taps, ["VDD", "VSS"], bias_ports(data)),
        "vco_core.sym": block_symbol(["VTUNE", "IBIAS"], ["OUTP", "OUTN", "VDD", "VSS"],
                                     CORE_PORTS)}
    for name, text in views.items():
        (out / name).write_text(text)
    symbols = Symbols(out)
    for builder in (pair_sheet, tail_sheet, varactor_sheet, bias_sheet, core_sheet,
                    startup_sheet, tuning_sheet, negr_sheet, pushing_sheet, noise_sheet):
        sheet = builder(data, symbols)
        views[f"{sheet.name}.sch"] = sheet.text()
        (out / f"{sheet.name}.sch").write_text(sheet.text())
    return sorted(views)


def run(arguments):
    data, _ = load_sizes(arguments.sizes)
    for name in write(data, arguments.out):
        print(f"schematic {Path(arguments.out) / name}")
    return 0
