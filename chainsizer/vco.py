# ============================================================================
# vco.py : VCO core half circuit at one corner
# ============================================================================

import math
from dataclasses import dataclass, field, replace

import numpy as np

from chainsizer import equations
from chainsizer.gmid import DeviceTable, MimTable, VaractorTable

TUNE_POINTS = np.linspace(0.0, 1.0, 9)
DESCRIBING_POINTS = 32
AMPLITUDE_POINTS  = 24
AMPLITUDE_PASSES  = 2
VARACTOR_PASSES   = 3


class DesignError(ValueError):
    """A sizes file or design input is missing, garbled or out of range."""


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

@dataclass
class Section:
    """One varactor section of each tank node, behind its coupling cap_cmim."""

    width: float                # um, total of the fingers
    fingers: int
    length: float               # um
    gate_bias: float            # V
    coupling_side: float        # um, square cap_cmim
    coupling_parasitic: float = 0.0   # F, layout's, across the coupling cap
    gate_parasitic: float = 0.0       # F, layout's, gate net to AC ground


@dataclass
class Sizes:
    inductance: float           # H, differential
    quality: dict               # spiral Q at frequency, by corner
    frequency: float            # Hz, where Q is taken
    node_capacitance: float     # F per node: load, layout parasitics and spiral
    spiral_capacitance: float   # F per node, the spiral's share of it
    node_conductance: float     # S per node, spiral oxide and substrate
    parasitic_capacitance: float  # F per node, the layout's share of it
    series_resistance: float    # ohm per node, routing between spiral and node
    spiral: dict                # inductor3 w_um, s_um, d_um, turns
    tail_current: float         # A
    reference_current: float    # A
    pair_width: float           # um per device
    pair_fingers: int
    pair_length: float          # um
    tail_width: float
    tail_fingers: int
    reference_width: float
    reference_fingers: int
    tail_length: float
    fixed_side: float           # um, square cap_cmim across the tank
    bias_resistance: float      # ohm, rppd from each varactor gate to its bias
    sections: list = field(default_factory=list)

    @classmethod
    def from_json(cls, data):
        try:
            tank, bias = data["tank"], data["bias"]
            pair, tail, reference = data["pair"], data["tail"], data["reference"]
            sizes = cls(
                inductance=float(tank["inductance_nh"]) * 1e-9,
                quality={str(k): float(v) for k, v in tank["quality"].items()},
                frequency=float(tank["frequency_ghz"]) * 1e9,
                node_capacitance=float(tank["node_capacitance_ff"]) * 1e-15,
                spiral_capacitance=float(tank["spiral_node_ff"]) * 1e-15,
                node_conductance=float(tank["node_conductance_us"]) * 1e-6,
                parasitic_capacitance=float(tank["parasitic_node_ff"]) * 1e-15,
                series_resistance=float(tank["node_series_ohm"]),
                spiral={"w_um": float(tank["spiral"]["w_um"]),
                        "s_um": float(tank["spiral"]["s_um"]),
                        "d_um": float(tank["spiral"]["d_um"]),
                        "turns": int(tank["spiral"]["turns"])},
                tail_current=float(bias["tail_current_ua"]) * 1e-6,
                reference_current=float(bias["reference_current_ua"]) * 1e-6,
                pair_width=float(pair["w_um"]), pair_fingers=int(pair["ng"]),
                pair_length=float(pair["l_um"]),
                tail_width=float(tail["w_um"]), tail_fingers=int(tail["ng"]),
                tail_length=float(tail["l_um"]),
                reference_width=float(reference["w_um"]),
                reference_fingers=int(reference["ng"]),
                fixed_side=float(data["fixed_capacitor"]["side_um"]),
                bias_resistance=float(data["varactor_bias"]["resistance_kohm"]) * 1e3,
                sections=[Section(width=float(s["w_um"]), fingers=int(s["ng"]),
                                  length=float(s["l_um"]), gate_bias=float(s["gate_bias_v"]),
                                  coupling_side=float(s["coupling_side_um"]),
                                  coupling_parasitic=float(s["coupling_parasitic_ff"]) * 1e-15,
                                  gate_parasitic=float(s["gate_parasitic_ff"]) * 1e-15)
                          for s in data["varactor"]])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise DesignError(f"sizes: missing or garbled entry ({error!r})") from None
        for name in ("inductance", "frequency", "tail_current", "reference_current",
                     "pair_width", "pair_length", "tail_width", "reference_width",
                     "fixed_side", "bias_resistance"):
            value = getattr(sizes, name)
            if not (math.isfinite(value) and value > 0):
                raise DesignError(f"sizes: {name} must be positive, got {value}")
        if not (math.isfinite(sizes.spiral_capacitance)
                and 0 <= sizes.spiral_capacitance <= sizes.node_capacitance):
            raise DesignError(f"sizes: spiral_node_ff must lie between 0 and "
                              f"node_capacitance_ff, got {sizes.spiral_capacitance * 1e15:g}")
        if not (math.isfinite(sizes.parasitic_capacitance) and 0 <= sizes.parasitic_capacitance
                <= sizes.node_capacitance - sizes.spiral_capacitance):
            raise DesignError(f"sizes: parasitic_node_ff must lie between 0 and "
                              f"node_capacitance_ff less spiral_node_ff, "
                              f"got {sizes.parasitic_capacitance * 1e15:g}")
        if not (math.isfinite(sizes.series_resistance) and sizes.series_resistance >= 0):
            raise DesignError(f"sizes: node_series_ohm must be zero or positive, "
                              f"got {sizes.series_resistance}")
        if not (math.isfinite(sizes.node_conductance) and sizes.node_conductance >= 0):
            raise DesignError(f"sizes: node_conductance must be zero or positive, "
                              f"got {sizes.node_conductance}")
        if not sizes.sections:
            raise DesignError("sizes: no varactor section")
        for index, section in enumerate(sizes.sections, start=1):
            for name in ("width", "length", "coupling_side"):
                value = getattr(section, name)
                if not (math.isfinite(value) and value > 0):
                    raise DesignError(f"sizes: varactor section {index} {name} must be "
                                      f"positive, got {value}")
            for name in ("coupling_parasitic", "gate_parasitic"):
                value = getattr(section, name)
                if not (math.isfinite(value) and value >= 0):
                    raise DesignError(f"sizes: varactor section {index} {name}_ff must be "
                                      f"zero or positive, got {value * 1e15:g}")
        return sizes


def without_parasitics(sizes):
    """The same sizes with every layout parasitic taken out, as on the schematic."""
    sections = [replace(section, coupling_parasitic=0.0, gate_parasitic=0.0)
                for section in sizes.sections]
    return replace(sizes, node_capacitance=sizes.node_capacitance - sizes.parasitic_capacitance,
                   parasitic_capacitance=0.0, series_resistance=0.0, sections=sections)


# ---------------------------------------------------------------------------
# Corner evaluation
# ---------------------------------------------------------------------------

@dataclass
class CornerResult:
    corner: str
    vdd: float
    tail_node: float            # V, pair sources at rest
    gate_source: float          # V, pair at rest
    gm: float                   # S per device
    gds: float
    pair_capacitance: float     # F per node
    tune: np.ndarray
    capacitance: np.ndarray     # F per node over tune, small signal
    node_loss: np.ndarray       # S per node over tune: varactor, spiral shunt, routing
    frequency: np.ndarray       # Hz over tune, in oscillation
    alpha: np.ndarray
    amplitude: dict = field(default_factory=dict)
    small_signal_frequency: np.ndarray = None
    oscillating_capacitance: np.ndarray = None
    swing: np.ndarray = None    # V, differential peak over tune
    series_loss: np.ndarray = None

    @property
    def f_min(self):
        return float(self.frequency.min())

    @property
    def f_max(self):
        return float(self.frequency.max())

    @property
    def centre(self):
        return (self.f_min + self.f_max) / 2

    @property
    def span(self):
        return self.f_max - self.f_min

    def alpha_at(self, tune):
        return float(np.interp(tune, self.tune, self.alpha))


class CoreModel:
    """Tables of one corner, shared by sizing and prediction."""

    def __init__(self, tables, corner, pair_length, section_lengths):
        self.corner = corner
        self.nmos = DeviceTable(tables, corner.name, "nmos", pair_length)
        self.mim = MimTable(tables, corner.name)
        self.varactors = {length: VaractorTable(tables, corner.name, length)
                          for length in set(section_lengths)}
        self._bias = {}
        self._state = {}
        self._density = {}
        self._oscillating = {}

    # pair at rest
    def pair_bias(self, width, tail_current):
        """Tail node voltage with both devices at VGS = VDS = VDD - Vs, VSB = Vs."""
        key = (round(width, 9), round(tail_current, 12))
        if key in self._bias:
            return self._bias[key]
        vdd = self.corner.vdd
        half = tail_current / 2 / width
        low = 0.0
        high = min(vdd - 0.05, self.nmos.limits()["vsb"][1])
        for _ in range(3):
            sources = np.linspace(low, high, 41)
            current = self.nmos("ids", vdd - sources, vdd - sources, sources)
            if current[0] < half:
                raise DesignError(f"{self.corner.name}: pair of {width:.1f} um cannot carry "
                                  f"{tail_current * 1e3:.3f} mA with its sources at "
                                  f"{sources[0]:.3f} V")
            if current[-1] > half:
                raise DesignError(f"{self.corner.name}: pair of {width:.1f} um carries "
                                  f"{tail_current * 1e3:.3f} mA with its sources above "
                                  f"{sources[-1]:.3f} V, outside the tables")
            index = int(np.argmax(current <= half))
            low, high = sources[index - 1], sources[index]
        # current falls with the source voltage, so interpolate on the last cell
        low_current, high_current = self.nmos("ids", vdd - np.array([low, high]),
                                              vdd - np.array([low, high]),
                                              np.array([low, high]))
        source = low + (low_current - half) / (low_current - high_current) * (high - low)
        self._bias[key] = float(source)
        return self._bias[key]

    def pair_state(self, width, tail_current):
        """Tail node, gm, gds and node capacitance of the pair at rest."""
        key = (round(width, 9), round(tail_current, 12))
        if key not in self._state:
            source = self.pair_bias(width, tail_current)
            gate = self.corner.vdd - source
            self._state[key] = (
                source, self.nmos("gm", gate, gate, source) * width,
                self.nmos("gds", gate, gate, source) * width,
                self.nmos.cross_coupled_capacitance(gate, gate, source) * width)
        return self._state[key]

    def section_density(self, section, vtune):
        """Per-micron capacitance and conductance of a section over VTUNE."""
        key = (section.length, section.gate_bias, tuple(np.round(vtune, 9)))
        if key not in self._density:
            table = self.varactors[section.length]
            self._density[key] = (table("capacitance", section.gate_bias, vtune),
                                  table("conductance", section.gate_bias, vtune))
        return self._density[key]

    def varactor_admittance(self, sizes, vtune, omega):
        """Complex admittance per node of every section behind its coupling cap."""
        total = np.zeros_like(vtune, dtype=complex)
        for section in sizes.sections:
            density, conductance = self.section_density(section, vtune)
            capacitance = density * section.width
            loss = conductance * section.width
            gate = (loss + 1j * omega * (capacitance + section.gate_parasitic)
                    + 1 / sizes.bias_resistance)
            coupling = 1j * omega * (self.mim.capacitance(section.coupling_side,
                                                          section.coupling_side)
                                     + section.coupling_parasitic)
            total += coupling * gate / (coupling + gate)
        return total

    def oscillating_varactor_capacitance(self, sizes, vtune, omega, amplitude):
        """Capacitance per node of every section behind its coupling cap, each
        varactor averaged over the swing that reaches its gate, F.

        The gate follows the node through the divider of the coupling cap and
        the section's own averaged capacitance, found in VARACTOR_PASSES
        passes. The average is the cos^2-weighted describing function, as for
        the pair. Where the gate leaves the swept bias range, the excess is
        moved onto VTUNE with the opposite sign, because the varactor's
        capacitance follows its gate-source voltage. That neglects the body
        effect of the moved source on the excess alone.
        """
        vtune = np.atleast_1d(np.asarray(vtune, dtype=float))
        amplitude = np.broadcast_to(np.asarray(amplitude, dtype=float), vtune.shape)
        if not np.all(np.isfinite(amplitude) & (amplitude >= 0)):
            raise DesignError(f"{self.corner.name}: swings {amplitude} V are not "
                              f"differential peaks")
        phase = 2 * math.pi * (np.arange(DESCRIBING_POINTS) + 0.5) / DESCRIBING_POINTS
        weight = 2 * np.cos(phase) ** 2 / DESCRIBING_POINTS
        total = np.zeros_like(vtune, dtype=complex)
        for section in sizes.sections:
            table = self.varactors[section.length]
            density, conductance = self.section_density(section, vtune)
            coupling = (self.mim.capacitance(section.coupling_side, section.coupling_side)
                        + section.coupling_parasitic)
            capacitance = density * section.width
            low, high = table.vgate[0], table.vgate[-1]
            for _ in range(VARACTOR_PASSES):
                gate_swing = amplitude / 2 * coupling / (coupling + capacitance
                                                         + section.gate_parasitic)
                gate = section.gate_bias + gate_swing[:, None] * np.sin(phase)[None, :]
                shifted = vtune[:, None] + np.maximum(low - gate, 0) \
                    - np.maximum(gate - high, 0)
                shifted = np.clip(shifted, table.vtune[0], table.vtune[-1])
                samples = table("capacitance", np.clip(gate, low, high), shifted)
                capacitance = samples @ weight * section.width
            admittance = (conductance * section.width
                          + 1j * omega * (capacitance + section.gate_parasitic)
                          + 1 / sizes.bias_resistance)
            total += 1j * omega * coupling * admittance / (1j * omega * coupling + admittance)
        return total.imag / omega

    def oscillating_capacitance_at(self, sizes, tune, amplitude):
        """Node capacitance over tune with the pair and the varactor averaged
        over the differential swing at each point, F."""
        tune = np.atleast_1d(np.asarray(tune, dtype=float))
        amplitude = np.broadcast_to(np.asarray(amplitude, dtype=float), tune.shape)
        omega = 2 * math.pi * sizes.frequency
        pair = np.array([self.oscillating_capacitance(sizes.pair_width, sizes.tail_current,
                                                      float(swing)) for swing in amplitude])
        fixed = 2 * self.mim.capacitance(sizes.fixed_side, sizes.fixed_side)
        varactor = self.oscillating_varactor_capacitance(sizes, tune * self.corner.vdd, omega,
                                                         amplitude)
        return pair + fixed + sizes.node_capacitance + varactor

    def node_capacitance(self, sizes, tune):
        """Capacitance of a tank node over tune (fractions of VDD) and the
        loss beside it: pair, fixed cap_cmim, varactor sections and the
        lumped load, layout parasitics and spiral, whose oxide and substrate
        add to the varactor's loss."""
        omega = 2 * math.pi * sizes.frequency
        pair = self.pair_state(sizes.pair_width, sizes.tail_current)[3]
        fixed = 2 * self.mim.capacitance(sizes.fixed_side, sizes.fixed_side)
        varactor = self.varactor_admittance(sizes, np.asarray(tune) * self.corner.vdd, omega)
        return (pair + fixed + sizes.node_capacitance + varactor.imag / omega,
                varactor.real + sizes.node_conductance)

    def series_loss(self, sizes, capacitance, frequency):
        """Parallel conductance per node of the routing resistance in series
        with everything on the node but the spiral, r (omega C)^2, in S."""
        behind = np.asarray(capacitance) - sizes.spiral_capacitance
        return sizes.series_resistance * (2 * math.pi * np.asarray(frequency) * behind) ** 2

    def small_signal(self, sizes, tune):
        """Capacitance, loss with the routing's share, and eq. 5 frequency over tune."""
        if self.corner.name not in sizes.quality:
            raise DesignError(f"sizes: no spiral Q for corner {self.corner.name}")
        half_inductance = sizes.inductance / 2
        rs = equations.series_resistance(half_inductance, sizes.quality[self.corner.name],
                                         sizes.frequency)
        capacitance, loss = self.node_capacitance(sizes, tune)
        frequency = np.array([equations.resonance_frequency(half_inductance, c, rs)
                              for c in capacitance])
        series = self.series_loss(sizes, capacitance, frequency)
        return capacitance, loss + series, frequency, series

    def swing_at(self, sizes, capacitance, loss):
        """Differential peak at each point of a node capacitance and loss, V."""
        half_inductance = sizes.inductance / 2
        rs = equations.series_resistance(half_inductance, sizes.quality[self.corner.name],
                                         sizes.frequency)
        swings = []
        for c, g in zip(capacitance, loss):
            tank = equations.HalfTank(half_inductance, c, rs, sizes.frequency)
            conductance = equations.startup_transconductance(1.0, tank) + g
            swings.append(self.amplitude(sizes.pair_width, sizes.tail_current, conductance))
        return np.array(swings)

    def oscillation_frequency(self, sizes, capacitance):
        """Eq. 5 on node capacitances averaged over the swing, Hz."""
        half_inductance = sizes.inductance / 2
        rs = equations.series_resistance(half_inductance, sizes.quality[self.corner.name],
                                         sizes.frequency)
        return np.array([equations.resonance_frequency(half_inductance, c, rs)
                         for c in capacitance])

    def evaluate(self, sizes, amplitude_at=(), oscillating=True):
        """Figures at one corner over TUNE_POINTS. Alpha is small-signal. The
        frequency is taken in oscillation, on the pair and varactor averaged
        over the predicted swing, unless oscillating is false, when it stays
        the small-signal eq. 5 and no swing is computed beyond amplitude_at."""
        corner = self.corner
        if corner.name not in sizes.quality:
            raise DesignError(f"sizes: no spiral Q for corner {corner.name}")
        vdd = corner.vdd
        width = sizes.pair_width

        tail_node, gm, gds, pair_capacitance = self.pair_state(width, sizes.tail_current)
        vgs = vdd - tail_node

        half_inductance = sizes.inductance / 2
        rs = equations.series_resistance(half_inductance, sizes.quality[corner.name],
                                         sizes.frequency)
        capacitance, loss, small_signal, series = self.small_signal(sizes, TUNE_POINTS)

        alpha = np.array([
            equations.loop_gain(gm - gds, equations.HalfTank(half_inductance, c, rs,
                                                             sizes.frequency), g)
            if gm > gds else 0.0
            for c, g in zip(capacitance, loss)])

        result = CornerResult(corner=corner.name, vdd=vdd, tail_node=tail_node,
                              gate_source=vgs, gm=gm, gds=gds,
                              pair_capacitance=pair_capacitance, tune=TUNE_POINTS.copy(),
                              capacitance=capacitance, node_loss=loss,
                              frequency=small_signal, alpha=alpha,
                              small_signal_frequency=small_signal, series_loss=series)
        if oscillating:
            result.swing = self.swing_at(sizes, capacitance, loss)
            result.oscillating_capacitance = self.oscillating_capacitance_at(
                sizes, TUNE_POINTS, result.swing)
            result.frequency = self.oscillation_frequency(sizes, result.oscillating_capacitance)
        for tune in amplitude_at:
            index = int(np.argmin(np.abs(TUNE_POINTS - tune)))
            if result.swing is not None:
                swing = float(result.swing[index])
            else:
                swing = float(self.swing_at(sizes, capacitance[index:index + 1],
                                            loss[index:index + 1])[0])
            result.amplitude[float(TUNE_POINTS[index])] = swing
        return result

    # ---------------------------------------------------------------------
    # Describing function
    # ---------------------------------------------------------------------

    def differential_current(self, width, tail_current, amplitude):
        """Fundamental of (i2 - i1) / 2 for differential swings of these peaks.

        The tail is an ideal current, and the common source is solved at each
        phase so that both drains together carry it. The search never lifts
        the source above the lower drain, and a gate below the source is read
        as VGS = 0, where the device is off.
        """
        phase, gates, drains, source, (one, two), beyond = self._common_source(
            width, tail_current, amplitude)
        fundamental = 2 / DESCRIBING_POINTS * np.sum((two - one) / 2 * np.sin(phase), axis=-1)
        return np.where(beyond, np.nan, fundamental)

    def _common_source(self, width, tail_current, amplitude):
        """Phases, gate and drain voltages of both devices, the common source
        that carries the tail current at each phase, the drain currents, and
        a flag for swings whose source would lie above the swept VSB."""
        vdd = self.corner.vdd
        amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
        phase = 2 * math.pi * (np.arange(DESCRIBING_POINTS) + 0.5) / DESCRIBING_POINTS
        swing = amplitude[:, None] * np.sin(phase)[None, :]
        gates = np.stack([vdd - swing / 2, vdd + swing / 2])
        drains = np.stack([vdd + swing / 2, vdd - swing / 2])
        top = self.nmos.limits()["vsb"][1]

        def drawn(source):
            source = np.broadcast_to(source, gates.shape)
            return self.nmos("ids", np.maximum(gates - source, 0),
                             np.maximum(drains - source, 0), source) * width

        low = np.zeros_like(swing)
        high = np.minimum(drains.min(axis=0), top)
        for _ in range(10):
            middle = (low + high) / 2
            above = drawn(middle).sum(axis=0) > tail_current
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)

        # last step by linear interpolation inside the bracket
        at_low, at_high = drawn(low), drawn(high)
        excess_low = at_low.sum(axis=0) - tail_current
        excess_high = at_high.sum(axis=0) - tail_current
        span = np.where(excess_low != excess_high, excess_low - excess_high, 1.0)
        weight = np.clip(excess_low / span, 0.0, 1.0)
        currents = at_low + weight * (at_high - at_low)
        source = low + weight * (high - low)

        # Too much current with the source at the top of the swept VSB means the
        # source belongs above the tables, so that swing is returned as nan.
        beyond = (excess_high > 0).any(axis=-1)
        return phase, gates, drains, source, currents, beyond

    def oscillating_capacitance(self, width, tail_current, amplitude):
        """Pair capacitance per node averaged over a differential swing of this peak, F.

        The node carries the drain of one device and the gate of the other.
        Each part is read from the tables at that device's voltages of each
        phase, with the common source solved as in differential_current().
        The charging current C(v) dv/dt is taken at its fundamental, so the
        describing-function capacitance is the cos^2-weighted mean,
        (1/pi) integral of C(theta) cos^2(theta) over the period. At zero
        swing it is the rest value of cross_coupled_capacitance().
        """
        if not (math.isfinite(amplitude) and amplitude >= 0):
            raise DesignError(f"{self.corner.name}: swing {amplitude!r} V is not a "
                              f"differential peak")
        if amplitude == 0:
            return self.pair_state(width, tail_current)[3]
        key = (round(width, 9), round(tail_current, 12), round(amplitude, 4))
        if key not in self._oscillating:
            self._oscillating[key] = self._averaged_pair(width, tail_current, amplitude)
        return self._oscillating[key]

    def _averaged_pair(self, width, tail_current, amplitude):
        phase, gates, drains, source, _, beyond = self._common_source(
            width, tail_current, amplitude)
        if beyond.any():
            raise DesignError(f"{self.corner.name}: a {amplitude:.3f} V swing puts the pair's "
                              f"sources above the swept VSB")
        source = np.broadcast_to(source, gates.shape)
        gate_source = np.maximum(gates - source, 0)
        drain_source = np.maximum(drains - source, 0)
        drain_side, gate_side = self.nmos.node_capacitance_parts(gate_source, drain_source,
                                                                  source)
        # node P is the drain of the first device and the gate of the second
        node = (drain_side[0] + gate_side[1])[0] * width
        return float(2 * np.mean(node * np.cos(phase) ** 2))

    def amplitude_ceiling(self):
        top = self.nmos.limits()["vgs"][1]
        return 2 * min(top - self.corner.vdd, self.corner.vdd) * 0.98

    def amplitude(self, width, tail_current, conductance):
        """Differential peak amplitude where the pair's large-signal conductance
        2 I1 / A falls to the tank's (eq. 4 generalised beyond full switching).

        The search brackets the crossing on a coarse grid of swings, twice,
        and interpolates inside the last bracket. A swing beyond the reach of
        the tables returns the last swing inside them, which is then a lower
        bound. That is amplitude_ceiling() unless the common source leaves
        the swept VSB first.

        Start-up follows eq. 6 with the table's gm and gds, because near zero
        swing the slope of ids between grid points departs from them.
        """
        _, gm, gds, _ = self.pair_state(width, tail_current)
        if conductance >= gm - gds:
            return 0.0

        def excess(amplitudes):
            return 2 * self.differential_current(width, tail_current, amplitudes) \
                / amplitudes - conductance

        low, high = 1e-3, self.amplitude_ceiling()
        for _ in range(AMPLITUDE_PASSES):
            grid = np.linspace(low, high, AMPLITUDE_POINTS)
            values = excess(grid)
            outside = np.isnan(values)
            if outside.any():
                grid, values = grid[:np.argmax(outside)], values[:np.argmax(outside)]
            if values[0] <= 0:
                return 0.0
            if values[-1] > 0:
                # a drain below ground, a gate past the table or a source above it
                return float(grid[-1])
            index = int(np.argmax(values <= 0))
            low, high = grid[index - 1], grid[index]
            low_value, high_value = values[index - 1], values[index]
        return float(low + low_value / (low_value - high_value) * (high - low))
