# ============================================================================
# sizing.py : VCO core sizing flow from its requirements
# ============================================================================

import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import yaml

from chainsizer import equations
from chainsizer.corners import KIT, CornerError, load_corners
from chainsizer.gmid import DeviceTable, MimTable, VaractorTable, read_manifest
from chainsizer.spiral import Geometry, Spiral, SpiralError, read_itf
from chainsizer.vco import CoreModel, DesignError, Section, Sizes, without_parasitics

GENERATOR = "python3 -m chainsizer size design/vco.yaml"
ROOM_TEMPERATURE = 300.15
SEARCH_STEPS = 8
TUNING_STEPS = 24


class NoSolution(RuntimeError):
    """No design meets a requirement; names the quantity and the shortfall."""

    def __init__(self, quantity, message, shortfall=math.inf):
        super().__init__(f"no solution: {quantity}: {message}")
        self.quantity = quantity
        self.shortfall = shortfall


# ---------------------------------------------------------------------------
# Design inputs
# ---------------------------------------------------------------------------

SCHEMA = {
    "kit": str,
    "limits": str,
    "power": {"limit_mw": float, "design_mw": float, "oscillation_rise": float},
    "frequency": {"centre_ghz": float, "low_ghz": float, "high_ghz": float,
                  "low_margin_ghz": float, "high_margin_ghz": float, "span_ghz": float,
                  "span_margin_ghz": float, "bottom_without_parasitics": bool},
    "loop_gain": {"alpha": float, "corner_margin": float, "varactor_margin": float},
    "amplitude": {"min_v": float, "margin": float},
    "noise": {"noise_factor": float, "offset_mhz": float},
    "tank": {"spirals": list},
    "load": {"output_ff": float},
    "parasitics": {"node_capacitance_ff": float, "node_series_ohm": float, "sections": list,
                   "source": str},
    "pair": {"length_um": float, "finger_width_um": float, "finger_multiple": int,
             "room_share": float},
    "tail": {"length_um": float, "mirror_ratio": int, "reference_fingers": int,
             "gm_over_id": float, "headroom_v": float},
    "varactor": {"length_um": float, "finger_width_um": float, "gate_bias_v": list,
                 "coupling_ratio": float, "bias_resistance_kohm": float},
    "gate_bias": {"current_ua": float, "length_um": float, "finger_width_um": float,
                  "pmos_ratio": int, "resistor_width_um": float, "pole_khz": float,
                  "bypass_side_um": float},
    "fixed_capacitor": {"min_area_um2": float, "min_side_um": float},
}

# rppd body and head resistance of the kit's nominal expression
RPPD_SHEET  = 260.0         # ohm per square
RPPD_HEAD   = 70.0          # ohm um
RPPD_NARROW = 0.006         # um added to the drawn width
DRAWN_GRID  = 0.01          # um


def rppd_length(ohm, width):
    """Drawn length in um of an rppd of this nominal value, on the 0.01 um grid."""
    length = (ohm - RPPD_HEAD / width) * (width + RPPD_NARROW) / RPPD_SHEET
    length = round(round(length / DRAWN_GRID) * DRAWN_GRID, 2)
    if length < width:
        raise DesignError(f"an rppd of {ohm:.4g} ohm is shorter than its {width:g} um width")
    return length

# Zero is allowed for these margins, every other number must be positive
MAY_BE_ZERO = {"low_margin_ghz", "high_margin_ghz", "span_margin_ghz", "output_ff",
               "node_capacitance_ff", "node_series_ohm", "headroom_v", "room_share",
               "coupling_ff", "gate_ff"}
SPIRAL = {"w_um": float, "s_um": float, "d_um": float, "turns": int}
SECTION_PARASITICS = {"coupling_ff": float, "gate_ff": float}


def _check(value, kind, where, zero=False):
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise DesignError(f"{where}: expected a number, got {value!r}")
        if value < 0 or (value == 0 and not zero
                         and where.rsplit(".", 1)[-1] not in MAY_BE_ZERO):
            raise DesignError(f"{where}: must be positive, got {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise DesignError(f"{where}: expected a positive whole number, got {value!r}")
        return value
    if not isinstance(value, kind):
        raise DesignError(f"{where}: expected {kind.__name__}, got {value!r}")
    return value


def _validate(data, schema, where):
    if not isinstance(data, dict):
        raise DesignError(f"{where or 'design'}: expected a mapping, got {data!r}")
    unknown = set(data) - set(schema)
    if unknown:
        raise DesignError(f"{where or 'design'}: unknown key {sorted(unknown)[0]!r}")
    checked = {}
    for key, kind in schema.items():
        path = f"{where}.{key}" if where else key
        if key not in data:
            raise DesignError(f"{path}: missing")
        if isinstance(kind, dict):
            checked[key] = _validate(data[key], kind, path)
        else:
            checked[key] = _check(data[key], kind, path)
    return checked


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        data = yaml.safe_load(path.read_text())
    except (yaml.YAMLError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not YAML ({error})") from None
    design = _validate(data, SCHEMA, "")

    if design["kit"] != KIT:
        raise DesignError(f"kit: {design['kit']!r} is not supported, only {KIT!r}")
    spirals = []
    for index, entry in enumerate(design["tank"]["spirals"]):
        where = f"tank.spirals[{index}]"
        entry = _validate(entry, SPIRAL, where)
        try:
            geometry = Geometry(entry["w_um"], entry["s_um"], entry["d_um"], entry["turns"])
            geometry.drawn()
        except SpiralError as error:
            raise DesignError(f"{where}: {error}") from None
        spirals.append(geometry)
    if not spirals:
        raise DesignError("tank.spirals: empty list")
    design["tank"]["spirals"] = spirals
    gates = [_check(value, float, f"varactor.gate_bias_v[{index}]", zero=True)
             for index, value in enumerate(design["varactor"]["gate_bias_v"])]
    if not gates:
        raise DesignError("varactor.gate_bias_v: empty list")
    design["varactor"]["gate_bias_v"] = gates

    if not design["parasitics"]["source"].strip():
        raise DesignError("parasitics.source: empty, name the run that measured them")
    sections = [_validate(entry, SECTION_PARASITICS, f"parasitics.sections[{index}]")
                for index, entry in enumerate(design["parasitics"]["sections"])]
    if len(sections) != len(gates):
        raise DesignError(f"parasitics.sections: {len(sections)} entries for "
                          f"{len(gates)} varactor sections")
    design["parasitics"]["sections"] = sections

    frequency = design["frequency"]
    if not frequency["low_ghz"] < frequency["centre_ghz"] < frequency["high_ghz"]:
        raise DesignError("frequency: low_ghz < centre_ghz < high_ghz is required")
    if frequency["low_ghz"] - frequency["low_margin_ghz"] <= 0:
        raise DesignError("frequency.low_margin_ghz: larger than the low end")
    return design


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

@dataclass
class Tank:
    """Spiral of one candidate: model values at the centre frequency."""

    geometry: Geometry
    inductance: float           # H, differential
    quality: dict               # series Q by corner
    node_capacitance: float     # F per node: load, layout parasitics and spiral
    spiral_capacitance: float   # F per node, the spiral's share of it
    node_conductance: float     # S per node, spiral oxide and substrate


@dataclass
class Candidate:
    tank: Tank
    sizes: Sizes = None
    results: dict = field(default_factory=dict)
    failure: NoSolution = None
    alpha_margin: float = math.nan
    phase_noise: float = math.nan
    fom: float = math.nan
    fom_tuning: float = math.nan
    loaded_q: float = math.nan
    schematic: object = None    # tt result without the layout parasitics


class Flow:
    """Steps of the method at every corner, with the tables loaded once."""

    def __init__(self, design, tables):
        self.design = design
        self.tables = tables
        read_manifest(tables)
        try:
            self.corners = load_corners(design["limits"])
        except CornerError as error:
            raise DesignError(str(error)) from None
        names = [corner.name for corner in self.corners]
        if "tt" not in names:
            raise DesignError("limits: no typical corner tt")
        for corner in self.corners:
            scale = corner.params.get("tm2_scale")
            if isinstance(scale, bool) or not isinstance(scale, (int, float)):
                raise DesignError(f"limits: corner {corner.name} has no tm2_scale for "
                                  f"the spiral's metal")
        self.stack = read_itf()
        self.typical = next(corner for corner in self.corners if corner.name == "tt")

        varactor = design["varactor"]
        length = varactor["length_um"]
        self.models = {corner.name: CoreModel(tables, corner, design["pair"]["length_um"],
                                              [length])
                       for corner in self.corners}
        self.tail_table = DeviceTable(tables, "tt", "nmos", design["tail"]["length_um"])
        self.mim = {corner.name: MimTable(tables, corner.name) for corner in self.corners}
        typical_varactor = VaractorTable(tables, "tt", length)
        self.section_peak = [typical_varactor("capacitance", gate, self.typical.vdd)
                             for gate in varactor["gate_bias_v"]]

        frequency = design["frequency"]
        self.f_low = (frequency["low_ghz"] - frequency["low_margin_ghz"]) * 1e9
        self.f_high = (frequency["high_ghz"] + frequency["high_margin_ghz"]) * 1e9
        self.f_centre = frequency["centre_ghz"] * 1e9
        self.span_needed = (frequency["span_ghz"] + frequency["span_margin_ghz"]) * 1e9
        gain = design["loop_gain"]
        self.alpha_needed = gain["alpha"] * gain["corner_margin"] * gain["varactor_margin"]
        self.amplitude_needed = design["amplitude"]["min_v"] * design["amplitude"]["margin"]
        parasitics = design["parasitics"]
        self.load_capacitance = (design["load"]["output_ff"]
                                 + parasitics["node_capacitance_ff"]) * 1e-15
        self.parasitic = parasitics["node_capacitance_ff"] * 1e-15
        self.series_resistance = parasitics["node_series_ohm"]
        self.bottom_without_parasitics = frequency["bottom_without_parasitics"]
        fixed = design["fixed_capacitor"]
        self.fixed_min_side = max(fixed["min_side_um"], math.sqrt(fixed["min_area_um2"]))

    # -----------------------------------------------------------------------
    # Bias (eq. 1) and tail mirror
    # -----------------------------------------------------------------------

    def bias(self):
        power = self.design["power"]
        rise = power["oscillation_rise"]
        worst = power["design_mw"] * rise
        if worst > power["limit_mw"]:
            raise NoSolution("power", f"{power['design_mw']:.4g} mW at rest times "
                             f"{rise:.3g} in oscillation is {worst:.4g} mW, "
                             f"{worst - power['limit_mw']:.3g} mW over the "
                             f"{power['limit_mw']:.4g} mW limit",
                             worst / power["limit_mw"] - 1)
        supply = max(corner.vdd for corner in self.corners)
        gate_bias = self.design["gate_bias"]
        branches = gate_bias["current_ua"] * (1 + gate_bias["pmos_ratio"]) * 1e-6
        total = equations.bias_current(power["design_mw"] * 1e-3, supply) - branches
        ratio = self.design["tail"]["mirror_ratio"]
        return total * ratio / (ratio + 1), total / (ratio + 1), supply

    def mirror(self, reference_current):
        """Reference and tail widths from gm/ID at tt, VDS at its gate voltage."""
        tail = self.design["tail"]
        table = self.tail_table
        target = tail["gm_over_id"]
        gates = np.linspace(0.2, 1.2, 201)
        ratio = table.gm_over_id(gates, gates, 0.0)

        # above its peak gm/ID falls steadily with VGS
        peak = int(np.argmax(ratio))
        gates, ratio = gates[peak:], ratio[peak:]
        if not ratio.min() <= target <= ratio.max():
            raise NoSolution("tail", f"gm/ID {target} S/A is outside "
                             f"{ratio.min():.1f} to {ratio.max():.1f} S/A at "
                             f"l {tail['length_um']} um")
        gate = float(np.interp(target, ratio[::-1], gates[::-1]))
        density = table("ids", gate, gate, 0.0)
        fingers = tail["reference_fingers"]
        finger = math.ceil(reference_current / density / fingers / 0.05) * 0.05
        return {"finger_width": round(finger, 2), "reference_fingers": fingers,
                "tail_fingers": fingers * tail["mirror_ratio"], "gate": gate,
                "density": density, "reference_current": reference_current}

    def gate_bias_network(self, mirror):
        """Tap string, its current mirror and bypass for the varactor gates.

        The reference current is copied by an NMOS at the mirror gate voltage
        into a PMOS mirror, whose output feeds a string of equal rppd units to
        VSS. Each section's gate bias is a tap of the string, so the bias follows
        IBIAS and the resistors, not VDD. Each tap is bypassed to VSS by
        cap_cmim for a pole at pole_khz with the resistance below it.
        """
        network = self.design["gate_bias"]
        gates = self.design["varactor"]["gate_bias_v"]
        millivolts = [round(gate * 1000) for gate in gates]
        if any(abs(gate * 1000 - volts) > 1e-6 for gate, volts in zip(gates, millivolts)):
            raise DesignError("varactor.gate_bias_v: taps need whole millivolts")
        unit = math.gcd(*millivolts) if any(millivolts) else 0
        if unit == 0:
            raise DesignError("varactor.gate_bias_v: no tap above VSS")
        taps = [volts // unit for volts in millivolts]
        if len(set(taps)) != len(taps):
            raise DesignError("varactor.gate_bias_v: two sections on one tap")

        current = network["current_ua"] * 1e-6
        unit_ohm = unit * 1e-3 / current
        width = network["resistor_width_um"]
        try:
            length = rppd_length(unit_ohm, width)
        except DesignError as error:
            raise NoSolution("gate bias", f"unit of the tap string: {error}") from None

        # NMOS copy at the reference's gate voltage, VDS near mid-supply
        table = DeviceTable(self.tables, "tt", "nmos", network["length_um"])
        density = table("ids", mirror["gate"], self.typical.vdd / 2, 0.0)

        # A copy of the reference's own length is scaled from the drawn
        # reference instead, because the tables come from 5 um fingers and
        # both devices are narrower. From the table the copy ran 16 % short.
        if network["length_um"] == self.design["tail"]["length_um"]:
            drawn = mirror["finger_width"] * mirror["reference_fingers"]
            density = mirror["reference_current"] / drawn
        copied = current * network["pmos_ratio"]
        nmos_width = math.ceil(copied / density / DRAWN_GRID) * DRAWN_GRID
        if nmos_width < 0.15:
            raise NoSolution("gate bias", f"the NMOS copy of {copied * 1e6:.3g} uA would "
                             f"be {nmos_width:.3g} um wide, under the 0.15 um minimum")

        # bypass, split into equal squares no wider than bypass_side_um
        typical_mim = self.mim["tt"]
        largest = typical_mim.capacitance(network["bypass_side_um"], network["bypass_side_um"])
        bypass = []
        for tap in taps:
            below = tap * unit_ohm if tap else 0.0
            if below == 0:
                bypass.append({"side_um": 0.0, "count": 0})
                continue
            needed = 1 / (2 * math.pi * network["pole_khz"] * 1e3 * below)
            count = math.ceil(needed / largest)
            side = math.ceil(float(typical_mim.square_side(needed / count)) / DRAWN_GRID) \
                * DRAWN_GRID
            bypass.append({"side_um": round(side, 2), "count": count})

        finger = network["finger_width_um"]
        return {
            "current_ua": network["current_ua"],
            "unit_v": unit / 1000,
            "taps": taps,
            "nmos": {"w_um": round(nmos_width, 2), "ng": 1, "l_um": network["length_um"]},
            "pmos_diode": {"w_um": round(finger * network["pmos_ratio"], 2),
                           "ng": network["pmos_ratio"], "l_um": network["length_um"]},
            "pmos_output": {"w_um": finger, "ng": 1, "l_um": network["length_um"]},
            "unit_resistor": {"w_um": width, "l_um": length,
                              "ohm": round(unit_ohm, 1)},
            "bypass": bypass,
            "pole_khz": network["pole_khz"],
        }

    # -----------------------------------------------------------------------
    # Spiral (eqs. 2 and 3 take L and Q from its model)
    # -----------------------------------------------------------------------

    def tank_for(self, geometry):
        quality = {}
        for corner in self.corners:
            spiral = Spiral(geometry, self.stack, self.f_centre, corner.temp,
                            corner.params["tm2_scale"])
            quality[corner.name] = spiral.quality
            if corner is self.typical:
                typical = spiral
        node = typical.node_admittance(self.f_centre)
        shunt = node.imag / (2 * math.pi * self.f_centre)
        return Tank(geometry, typical.l_diff, quality, self.load_capacitance + shunt, shunt,
                    node.real)

    # -----------------------------------------------------------------------
    # Sizes for one spiral
    # -----------------------------------------------------------------------

    def sizes(self, tank, pair_width, section_width, fixed_side, tail_current,
              reference_current, mirror):
        varactor = self.design["varactor"]
        typical_mim = self.mim["tt"]
        sections = []
        layout = self.design["parasitics"]["sections"]
        for gate, peak, parasitic in zip(varactor["gate_bias_v"], self.section_peak, layout):
            coupling = varactor["coupling_ratio"] * peak * section_width
            sections.append(Section(
                width=section_width,
                fingers=max(1, round(section_width / varactor["finger_width_um"])),
                length=varactor["length_um"], gate_bias=gate,
                coupling_side=float(typical_mim.square_side(coupling)),
                coupling_parasitic=parasitic["coupling_ff"] * 1e-15,
                gate_parasitic=parasitic["gate_ff"] * 1e-15))
        pair = self.design["pair"]
        tail = self.design["tail"]
        geometry = tank.geometry
        return Sizes(
            inductance=tank.inductance, quality=dict(tank.quality),
            frequency=self.f_centre, node_capacitance=tank.node_capacitance,
            spiral_capacitance=tank.spiral_capacitance,
            node_conductance=tank.node_conductance,
            parasitic_capacitance=self.parasitic, series_resistance=self.series_resistance,
            spiral={"w_um": geometry.w, "s_um": geometry.s, "d_um": geometry.d,
                    "turns": geometry.turns},
            tail_current=tail_current, reference_current=reference_current,
            pair_width=pair_width,
            pair_fingers=max(1, round(pair_width / pair["finger_width_um"])),
            pair_length=pair["length_um"],
            tail_width=mirror["finger_width"] * mirror["tail_fingers"],
            tail_fingers=mirror["tail_fingers"],
            reference_width=mirror["finger_width"] * mirror["reference_fingers"],
            reference_fingers=mirror["reference_fingers"], tail_length=tail["length_um"],
            fixed_side=fixed_side,
            bias_resistance=varactor["bias_resistance_kohm"] * 1e3, sections=sections)

    def swings_for(self, sizes):
        """Predicted differential peak at tune 0 and 1 of every corner, V."""
        swings = {}
        for name, model in self.models.items():
            capacitance, loss, _, _ = model.small_signal(sizes, [0.0, 1.0])
            swings[name] = model.swing_at(sizes, capacitance, loss)
        return swings

    def node_capacitance_at(self, model, sizes, tune, swing=None):
        """Tank node capacitance in oscillation at the given tuning points, F.

        The pair and the varactor are averaged over the swing at each point,
        which is predicted afresh unless given.
        """
        if swing is None:
            capacitance, loss, _, _ = model.small_signal(sizes, tune)
            swing = model.swing_at(sizes, capacitance, loss)
        return model.oscillating_capacitance_at(sizes, tune, swing)

    def fixed_for_top(self, sizes, top, swing=None):
        """Fixed cap_cmim value that puts the tt node capacitance at top with tune 0."""
        typical = self.models["tt"]
        present = 2 * typical.mim.capacitance(sizes.fixed_side, sizes.fixed_side)
        rest = self.node_capacitance_at(typical, sizes, [0.0], swing)[0] - present
        return (top - rest) / 2

    def tune_tank(self, tank, pair_width, bias):
        """Varactor width and fixed capacitor that place the tt window, eq. 5.

        The varactor grows until every corner spans the required range, and
        the fixed capacitor keeps the top of the tt range where it belongs.
        The window must hold with and without the layout parasitics, because
        the schematic carries none. The top is set with them and the bottom
        reached without them. Every capacitance is taken in oscillation, with
        the swings of the first trial held through the search, because the
        fixed capacitor pins the top and the bottom of the tt range.
        """
        tail_current, reference_current, mirror = bias
        inductance = tank.inductance
        half = inductance / 2
        typical = self.models["tt"]
        rs_tt = equations.series_resistance(half, tank.quality["tt"], self.f_centre)
        top = equations.resonance_capacitance(half, self.f_high, rs_tt)
        bottom = equations.resonance_capacitance(half, self.f_low, rs_tt)

        swings = {}

        def placed(section_width):
            trial = self.sizes(tank, pair_width, section_width, 1.0, tail_current,
                               reference_current, mirror)
            fixed = self.fixed_for_top(trial, top, swings["tt"][:1] if swings else None)
            smallest = typical.mim.capacitance(self.fixed_min_side, self.fixed_min_side)
            if fixed <= smallest:
                raise NoSolution("fixed capacitor",
                                 f"{fixed * 1e15:.2f} fF left for the fixed cap_cmim with "
                                 f"L {inductance * 1e9:.2f} nH and a {pair_width:.1f} um pair, "
                                 f"under the smallest cap_cmim of "
                                 f"{self.fixed_min_side:.2f} um a side",
                                 (smallest - fixed) / top)
            trial.fixed_side = float(typical.mim.square_side(fixed))
            return trial

        def reach(trial, high):
            """Node capacitance at tune 1 that must reach the bottom."""
            if not self.bottom_without_parasitics:
                return high
            return self.node_capacitance_at(typical, without_parasitics(trial), [1.0],
                                            swings["tt"][1:])[0]

        width = 10.0
        for _ in range(4):
            trial = placed(width)
            if not swings:
                swings.update(self.swings_for(trial))
            low, high = self.node_capacitance_at(typical, trial, [0.0, 1.0], swings["tt"])
            width *= (bottom + high - reach(trial, high) - top) / (high - low)
        for _ in range(TUNING_STEPS):
            trial = placed(width)
            shortest = min(self.span(model, trial, swings[name]) / self.span_needed
                           for name, model in self.models.items())
            low, high = self.node_capacitance_at(typical, trial, [0.0, 1.0], swings["tt"])
            reached = reach(trial, high)
            if shortest >= 1 and reached >= bottom * 0.999:
                return trial
            width *= max(1.02, min(1.5, 1 / min(shortest, 1)), bottom / reached)
        raise NoSolution("span", f"no varactor width gives {self.span_needed / 1e9:.2f} GHz "
                         f"at every corner with L {inductance * 1e9:.2f} nH")

    def span(self, model, sizes, swing=None):
        half = sizes.inductance / 2
        rs = equations.series_resistance(half, sizes.quality[model.corner.name],
                                         sizes.frequency)
        low, high = self.node_capacitance_at(model, sizes, [0.0, 1.0], swing)
        return (equations.resonance_frequency(half, low, rs)
                - equations.resonance_frequency(half, high, rs))

    def worst_alpha(self, sizes):
        """Lowest ratio of alpha to its requirement over corners and tuning."""
        ratios = {}
        for name, model in self.models.items():
            alpha = model.evaluate(sizes, oscillating=False).alpha
            ratios[name] = float(alpha.min()) / self.alpha_needed
        worst = min(ratios, key=ratios.get)
        return ratios[worst], worst

    def design_for(self, tank, bias):
        """Narrowest pair that closes eq. 6 at every corner, with its tank."""
        inductance = tank.inductance
        pair = self.design["pair"]
        step = pair["finger_multiple"] * pair["finger_width_um"]
        tail_current = bias[0]

        def attempt(width):
            try:
                sizes = self.tune_tank(tank, width, bias)
            except NoSolution:
                return None, (0.0, "")
            return sizes, self.worst_alpha(sizes)

        # widest pair that leaves room for the fixed capacitor
        narrow, wide = pair["finger_multiple"] * 1.0, 200.0
        sizes, _ = attempt(narrow)
        if sizes is None:
            self.tune_tank(tank, narrow, bias)
        if attempt(wide)[0] is None:
            for _ in range(SEARCH_STEPS):
                middle = (narrow + wide) / 2
                if attempt(middle)[0] is None:
                    wide = middle
                else:
                    narrow = middle
            widest = narrow
        else:
            widest = wide
        _, (ratio, corner) = attempt(widest)
        if ratio < 1:
            raise NoSolution("pair gm", f"alpha reaches {ratio * self.alpha_needed:.2f} at "
                             f"{corner} with the widest pair that leaves room, "
                             f"{widest:.1f} um at L {inductance * 1e9:.2f} nH and "
                             f"{tail_current * 1e3:.3f} mA, where "
                             f"{self.alpha_needed:.2f} is needed",
                             1 - ratio)

        # narrowest pair that meets alpha
        narrow, wide = pair["finger_multiple"] * 1.0, widest
        if attempt(narrow)[1][0] < 1:
            for _ in range(SEARCH_STEPS):
                middle = (narrow + wide) / 2
                if attempt(middle)[1][0] >= 1:
                    wide = middle
                else:
                    narrow = middle
            narrowest = wide
        else:
            narrowest = narrow

        # centre the pair between start-up and the room left for the fixed cap
        width = narrowest + pair["room_share"] * (widest - narrowest)
        best = 0.0
        for _ in range(SEARCH_STEPS):
            try:
                sizes = self.rounded(tank, width, bias)
            except NoSolution:
                sizes = None
            if sizes is not None:
                ratio = self.worst_alpha(sizes)[0]
                if ratio >= 1:
                    return sizes
                best = max(best, ratio)
            width += step / pair["finger_multiple"] / 4
            if width > widest:
                break
        raise NoSolution("pair gm", f"alpha reaches {best * self.alpha_needed:.2f} once the "
                         f"pair is rounded to whole fingers at L {inductance * 1e9:.2f} nH, "
                         f"where {self.alpha_needed:.2f} is needed", 1 - best)

    def rounded(self, tank, width, bias):
        """Design with whole fingers for the pair and the varactor sections."""
        pair = self.design["pair"]
        step = pair["finger_multiple"] * pair["finger_width_um"]
        fingers = math.ceil(width / step) * pair["finger_multiple"]
        finger = math.ceil(width / fingers / 0.05) * 0.05
        width = round(finger * fingers, 2)
        sizes = self.tune_tank(tank, width, bias)
        varactor = self.design["varactor"]
        section_fingers = math.ceil(sizes.sections[0].width / varactor["finger_width_um"])
        section_finger = math.ceil(sizes.sections[0].width / section_fingers / 0.05) * 0.05
        section_width = round(section_fingers * section_finger, 2)
        sizes = self.sizes(tank, width, section_width, sizes.fixed_side, *bias)
        sizes.pair_fingers = fingers
        for section in sizes.sections:
            section.fingers = section_fingers
            section.coupling_side = round(section.coupling_side, 2)
        sizes.fixed_side = self.refit_fixed(sizes)
        return sizes

    def refit_fixed(self, sizes):
        """Fixed capacitor side that puts the top of the tt range on its target."""
        typical = self.models["tt"]
        half = sizes.inductance / 2
        rs = equations.series_resistance(half, sizes.quality["tt"], sizes.frequency)
        top = equations.resonance_capacitance(half, self.f_high, rs)
        return round(float(typical.mim.square_side(self.fixed_for_top(sizes, top))), 2)

    # -----------------------------------------------------------------------
    # Checks of a finished design
    # -----------------------------------------------------------------------

    def check(self, candidate, tune_points=(0.0, 0.5, 1.0)):
        """Rows of a finished design at every corner, amplitude at tune_points."""
        sizes = candidate.sizes
        for name, model in self.models.items():
            candidate.results[name] = model.evaluate(sizes, amplitude_at=tune_points)

        # half of each window margin may go to rounding
        typical = candidate.results["tt"]
        candidate.schematic = self.models["tt"].evaluate(without_parasitics(sizes))
        frequency = self.design["frequency"]
        lowest_allowed = self.f_low + 0.5 * frequency["low_margin_ghz"] * 1e9
        highest_allowed = self.f_high - 0.5 * frequency["high_margin_ghz"] * 1e9
        if self.bottom_without_parasitics:
            lowest, where = candidate.schematic.f_min, "without"
        else:
            lowest, where = typical.f_min, "with"
        if lowest > lowest_allowed or typical.f_max < highest_allowed:
            miss = max(lowest / lowest_allowed, highest_allowed / typical.f_max) - 1
            raise NoSolution("tuning window", f"tt covers {lowest / 1e9:.3f} GHz {where} "
                             f"layout parasitics to {typical.f_max / 1e9:.3f} GHz with them, after "
                             f"rounding to whole fingers", miss)
        if self.fixed_min_side > sizes.fixed_side:
            raise NoSolution("fixed capacitor", f"{sizes.fixed_side:.2f} um a side after "
                             f"rounding, under {self.fixed_min_side:.2f} um",
                             1 - sizes.fixed_side / self.fixed_min_side)
        tail_ratio = self.design["tail"]["gm_over_id"]
        for name, result in candidate.results.items():
            floor = 2 / tail_ratio + self.design["tail"]["headroom_v"]
            if result.tail_node < floor:
                raise NoSolution("tail headroom", f"tail node {result.tail_node:.3f} V at "
                                 f"{name}, under {floor:.3f} V", 1 - result.tail_node / floor)
            if result.span < self.span_needed * 0.999:
                raise NoSolution("span", f"{result.span / 1e9:.3f} GHz at {name}, "
                                 f"{self.span_needed / 1e9:.3f} GHz needed",
                                 1 - result.span / self.span_needed)
            alpha = float(result.alpha.min())
            if alpha < self.alpha_needed * 0.999:
                raise NoSolution("pair gm", f"alpha {alpha:.2f} at {name} after rounding, "
                                 f"{self.alpha_needed:.2f} needed",
                                 1 - alpha / self.alpha_needed)
            lowest = min(result.amplitude.values())
            if lowest < self.amplitude_needed:
                raise NoSolution("amplitude", f"{lowest:.3f} V differential peak at {name}, "
                                 f"{self.amplitude_needed:.3f} V needed",
                                 1 - lowest / self.amplitude_needed)

        # eq. 8 to 10 at tt, mid tuning
        result = typical
        middle = int(np.argmin(np.abs(result.tune - 0.5)))
        half = sizes.inductance / 2
        rs = equations.series_resistance(half, sizes.quality["tt"], sizes.frequency)
        tank = equations.HalfTank(half, result.capacitance[middle], rs, sizes.frequency)
        conductance = (equations.startup_transconductance(1.0, tank)
                       + result.node_loss[middle] + result.gds)
        frequency = result.frequency[middle]
        candidate.loaded_q = 1 / (2 * math.pi * frequency * half * conductance)
        amplitude = result.amplitude[min(result.amplitude, key=lambda tune: abs(tune - 0.5))]
        power = amplitude ** 2 / 8 * conductance
        noise = self.design["noise"]
        offset = noise["offset_mhz"] * 1e6
        candidate.phase_noise = equations.leeson_phase_noise(
            noise["noise_factor"], ROOM_TEMPERATURE, power, candidate.loaded_q,
            frequency, offset)
        supply_power = (sizes.tail_current + sizes.reference_current) * self.typical.vdd
        candidate.fom = equations.figure_of_merit(candidate.phase_noise, frequency, offset,
                                                  supply_power)
        candidate.fom_tuning = equations.figure_of_merit_tuning(
            candidate.fom, equations.tuning_range_fraction(result.f_min, result.f_max,
                                                           frequency))

    def run(self):
        tail_current, reference_current, supply = self.bias()
        mirror = self.mirror(reference_current)
        gate_bias = self.gate_bias_network(mirror)
        bias = (tail_current, reference_current, mirror)
        candidates = []
        for geometry in self.design["tank"]["spirals"]:
            candidate = Candidate(self.tank_for(geometry))
            try:
                candidate.sizes = self.design_for(candidate.tank, bias)
                candidate.alpha_margin = self.worst_alpha(candidate.sizes)[0]
            except NoSolution as failure:
                candidate.failure = failure
            candidates.append(candidate)

        # the most start-up margin first, checked whole until one passes
        chosen = None
        ranked = sorted((candidate for candidate in candidates if candidate.failure is None),
                        key=lambda candidate: -candidate.alpha_margin)
        for candidate in ranked:
            try:
                self.check(candidate, tune_points=(0.0, 0.5, 1.0))
            except NoSolution as failure:
                candidate.failure = failure
                continue
            chosen = candidate
            break
        if chosen is None:
            closest = min(candidates, key=lambda candidate: candidate.failure.shortfall)
            raise closest.failure
        return chosen, candidates, {"supply": supply, "mirror": mirror, "gate_bias": gate_bias}


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def sizes_json(sizes, design, mirror, gate_bias):
    return {
        "generator": GENERATOR,
        "kit": KIT,
        "limits": design["limits"],
        "tank": {"spiral": dict(sizes.spiral),
                 "inductance_nh": round(sizes.inductance * 1e9, 4),
                 "quality": {name: round(value, 4) for name, value in sizes.quality.items()},
                 "frequency_ghz": sizes.frequency / 1e9,
                 "node_capacitance_ff": round(sizes.node_capacitance * 1e15, 3),
                 "spiral_node_ff": round(sizes.spiral_capacitance * 1e15, 3),
                 "node_conductance_us": round(sizes.node_conductance * 1e6, 3),
                 "parasitic_node_ff": round(sizes.parasitic_capacitance * 1e15, 3),
                 "node_series_ohm": sizes.series_resistance,
                 "parasitic_source": design["parasitics"]["source"]},
        "bias": {"tail_current_ua": round(sizes.tail_current * 1e6, 3),
                 "reference_current_ua": round(sizes.reference_current * 1e6, 3)},
        "pair": {"w_um": sizes.pair_width, "ng": sizes.pair_fingers,
                 "l_um": sizes.pair_length},
        "tail": {"w_um": round(sizes.tail_width, 3), "ng": sizes.tail_fingers,
                 "l_um": sizes.tail_length},
        "reference": {"w_um": round(sizes.reference_width, 3), "ng": sizes.reference_fingers,
                      "l_um": sizes.tail_length},
        "varactor": [{"w_um": section.width, "ng": section.fingers, "l_um": section.length,
                      "gate_bias_v": section.gate_bias,
                      "coupling_side_um": section.coupling_side,
                      "coupling_parasitic_ff": round(section.coupling_parasitic * 1e15, 3),
                      "gate_parasitic_ff": round(section.gate_parasitic * 1e15, 3)}
                     for section in sizes.sections],
        "varactor_bias": {"resistance_kohm": sizes.bias_resistance / 1e3},
        "gate_bias": gate_bias,
        "fixed_capacitor": {"side_um": sizes.fixed_side},
    }


def report(chosen, candidates, extra, design, flow):
    sizes = chosen.sizes
    lines = [f"# vco_sizing.txt : written by {GENERATOR}", ""]

    def table(title, header, rows):
        lines.append(title)
        widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
        for row in [header] + rows:
            cells = [str(cell).rjust(width) for cell, width in zip(row[:-1], widths)]
            lines.append("  " + "  ".join(cells + [str(row[-1])]).rstrip())
        lines.append("")

    mirror = extra["mirror"]
    table("Bias (eq. 1 at the highest supply)", ["quantity", "value"], [
        ["supply_v", f"{extra['supply']:.2f}"],
        ["power_at_rest_mw", f"{design['power']['design_mw']:.3f}"],
        ["tail_current_ua", f"{sizes.tail_current * 1e6:.1f}"],
        ["reference_current_ua", f"{sizes.reference_current * 1e6:.2f}"],
        ["tail_gm_over_id", f"{design['tail']['gm_over_id']:.1f}"],
        ["tail_vgs_v", f"{mirror['gate']:.3f}"]])

    network = extra["gate_bias"]
    unit = network["unit_resistor"]
    rows = [["current_ua", f"{network['current_ua']:g}"],
            ["unit_v", f"{network['unit_v']:g}"],
            ["taps", " ".join(str(tap) for tap in network["taps"])],
            ["nmos_w_um", f"{network['nmos']['w_um']:g}"],
            ["pmos_diode_w_um", f"{network['pmos_diode']['w_um']:g}"],
            ["pmos_output_w_um", f"{network['pmos_output']['w_um']:g}"],
            ["unit_rppd_kohm", f"{unit['ohm'] / 1e3:.2f}"],
            ["unit_rppd_l_um", f"{unit['l_um']:g}"]]
    rows += [[f"bypass{index}", f"{entry['count']} x {entry['side_um']:g} um"]
             for index, entry in enumerate(network["bypass"], start=1)]
    table(f"Gate bias (rppd string from IBIAS, bypass pole {network['pole_khz']:g} kHz)",
          ["quantity", "value"], rows)

    table("Candidates (inductor3 spirals; alpha margin is the worst alpha over its "
          "requirement)", ["w_um", "s_um", "d_um", "turns", "L_nH", "Q_tt", "pair_um",
                           "result"], [
        [f"{candidate.tank.geometry.w:g}", f"{candidate.tank.geometry.s:g}",
         f"{candidate.tank.geometry.d:g}", candidate.tank.geometry.turns,
         f"{candidate.tank.inductance * 1e9:.3f}", f"{candidate.tank.quality['tt']:.2f}",
         f"{candidate.sizes.pair_width:.1f}" if candidate.sizes else "-",
         (f"chosen, alpha margin {candidate.alpha_margin:.3f}" if candidate is chosen
         else f"alpha margin {candidate.alpha_margin:.3f}, not checked further"
         if candidate.failure is None else str(candidate.failure))]
        for candidate in candidates])

    half = sizes.inductance / 2
    typical = chosen.results["tt"]
    rows = [["spiral_w_um", f"{sizes.spiral['w_um']:g}"],
            ["spiral_s_um", f"{sizes.spiral['s_um']:g}"],
            ["spiral_d_um", f"{sizes.spiral['d_um']:g}"],
            ["spiral_turns", sizes.spiral["turns"]],
            ["inductance_nh", f"{sizes.inductance * 1e9:.3f}"]]
    rows += [[f"spiral_q_{name}", f"{value:.2f}"] for name, value in sizes.quality.items()]
    rows += [["spiral_node_ff", f"{sizes.spiral_capacitance * 1e15:.2f}"],
             ["spiral_node_us", f"{sizes.node_conductance * 1e6:.1f}"],
            ["pair_w_um", f"{sizes.pair_width:.2f}"], ["pair_ng", sizes.pair_fingers],
            ["tail_w_um", f"{sizes.tail_width:.2f}"], ["tail_ng", sizes.tail_fingers],
            ["reference_w_um", f"{sizes.reference_width:.2f}"],
            ["reference_ng", sizes.reference_fingers],
            ["fixed_cmim_side_um", f"{sizes.fixed_side:.2f}"],
            ["fixed_cmim_tt_ff", f"{flow.mim['tt'].capacitance(sizes.fixed_side, sizes.fixed_side) * 1e15:.2f}"]]
    for index, section in enumerate(sizes.sections, start=1):
        coupling = flow.mim["tt"].capacitance(section.coupling_side, section.coupling_side)
        rows += [[f"varactor{index}_w_um", f"{section.width:.1f}"],
                 [f"varactor{index}_ng", section.fingers],
                 [f"varactor{index}_gate_v", f"{section.gate_bias:.2f}"],
                 [f"coupling{index}_side_um", f"{section.coupling_side:.2f}"],
                 [f"coupling{index}_tt_ff", f"{coupling * 1e15:.1f}"],
                 [f"coupling{index}_parasitic_ff", f"{section.coupling_parasitic * 1e15:.1f}"],
                 [f"gate{index}_parasitic_ff", f"{section.gate_parasitic * 1e15:.1f}"]]
    rows += [["pair_gm_over_id_tt", f"{typical.gm / (sizes.tail_current / 2):.2f}"],
             ["pair_node_ff_tt", f"{typical.pair_capacitance * 1e15:.1f}"],
             ["other_node_ff", f"{sizes.node_capacitance * 1e15:.1f}"],
             ["parasitic_node_ff", f"{sizes.parasitic_capacitance * 1e15:.1f}"],
             ["node_series_ohm", f"{sizes.series_resistance:g}"]]
    table(f"Sizes (L {sizes.inductance * 1e9:.2f} nH differential, half circuit "
          f"L/2 = {half * 1e9:.3f} nH)", ["quantity", "value"], rows)

    header = ["corner", "Vs_V", "gm_mS", "gds_mS", "f_min_GHz", "f_max_GHz", "span_GHz",
              "centre_GHz", "alpha_0", "alpha_0.5", "alpha_1", "amp_0_V", "amp_0.5_V",
              "amp_1_V"]
    rows = []
    for name, result in chosen.results.items():
        rows.append([name, f"{result.tail_node:.3f}", f"{result.gm * 1e3:.2f}",
                     f"{result.gds * 1e3:.3f}", f"{result.f_min / 1e9:.3f}",
                     f"{result.f_max / 1e9:.3f}", f"{result.span / 1e9:.3f}",
                     f"{result.centre / 1e9:.3f}"]
                    + [f"{result.alpha_at(tune):.2f}" for tune in (0.0, 0.5, 1.0)]
                    + [f"{result.amplitude[tune]:.3f}" for tune in (0.0, 0.5, 1.0)])
    table(f"Prediction by corner (alpha needed {flow.alpha_needed:.2f}, amplitude needed "
          f"{flow.amplitude_needed:.3f} V, span needed {flow.span_needed / 1e9:.2f} GHz)",
          header, rows)

    rows = []
    for name, result in chosen.results.items():
        for tune in (0.0, 0.5, 1.0):
            index = int(np.argmin(np.abs(result.tune - tune)))
            pair = flow.models[name].oscillating_capacitance(
                sizes.pair_width, sizes.tail_current, float(result.swing[index]))
            rows.append([name, f"{tune:g}", f"{result.swing[index]:.3f}",
                         f"{result.pair_capacitance * 1e15:.1f}", f"{pair * 1e15:.1f}",
                         f"{result.capacitance[index] * 1e15:.1f}",
                         f"{result.oscillating_capacitance[index] * 1e15:.1f}",
                         f"{result.small_signal_frequency[index] / 1e9:.3f}",
                         f"{result.frequency[index] / 1e9:.3f}",
                         f"{result.series_loss[index] * 1e6:.1f}"])
    table("Oscillation against small signal (node capacitance per node, pair and "
          "varactor averaged over the swing)",
          ["corner", "tune", "swing_V", "pair_ss_fF", "pair_osc_fF", "node_ss_fF",
           "node_osc_fF", "f_ss_GHz", "f_osc_GHz", "series_loss_uS"], rows)

    bare = chosen.schematic
    table("Window at tt without the layout parasitics, as on the schematic",
          ["quantity", "value"], [
        ["f_min_ghz", f"{bare.f_min / 1e9:.3f}"], ["f_max_ghz", f"{bare.f_max / 1e9:.3f}"],
        ["centre_ghz", f"{bare.centre / 1e9:.3f}"]])

    table("Noise at tt, mid tuning (eq. 8 to 10, noise factor "
          f"{design['noise']['noise_factor']:g})", ["quantity", "value"], [
        ["loaded_q", f"{chosen.loaded_q:.2f}"],
        ["pn_1mhz_dbc", f"{chosen.phase_noise:.1f}"],
        ["fom_dbc", f"{chosen.fom:.1f}"],
        ["fom_t_dbc", f"{chosen.fom_tuning:.1f}"]])
    return "\n".join(lines)


def run(arguments):
    design = load_design(arguments.design)
    flow = Flow(design, arguments.tables)
    chosen, candidates, extra = flow.run()
    text = report(chosen, candidates, extra, design, flow)
    data = sizes_json(chosen.sizes, design, extra["mirror"], extra["gate_bias"])

    for path in (arguments.out, arguments.report):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(json.dumps(data, indent=2) + "\n")
    Path(arguments.report).write_text(text + "\n")
    print(text)
    return 0
