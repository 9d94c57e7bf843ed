# ============================================================================
# equations.py : negative-resistance method of the X-band paper
# ============================================================================
"""Equations (1) to (10) of Design and Simulation of an X Band LC VCO.

Eqs. 2 to 6 hold for one tank node against the centre tap (the half
circuit). A differential tank of inductance L, capacitance C and series loss
Rs has the half circuit L/2, 2C and Rs/2, and its parallel resistance Rp/2.
Feeding differential values into eq. 4 doubles the swing, and into eq. 6
halves the gm, so every caller goes through HalfTank.
"""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23


class EquationError(ValueError):
    """An equation was given a value outside its physical range."""


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise EquationError(f"{name} must be a positive number, got {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise EquationError(f"{name} must be zero or positive, got {value!r}")


def _finite(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise EquationError(f"{name} must be a finite number, got {value!r}")


# ---------------------------------------------------------------------------
# Half-circuit tank
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class HalfTank:
    """One tank node against the centre tap: L/2, 2C, Rs/2 of the differential tank."""

    inductance: float       # H
    capacitance: float      # F
    rs: float               # ohm, series loss of the inductor
    frequency: float        # Hz, where rs was taken from Q

    def __post_init__(self):
        _positive(inductance=self.inductance, capacitance=self.capacitance, rs=self.rs,
                  frequency=self.frequency)

    @property
    def rp(self):
        return parallel_resistance(self.inductance, self.quality, self.frequency)

    @property
    def quality(self):
        return 2 * math.pi * self.frequency * self.inductance / self.rs

    @classmethod
    def from_differential(cls, inductance, quality, frequency, capacitance):
        """Half circuit of a differential tank with inductor Q taken at frequency."""
        _positive(inductance=inductance, quality=quality, frequency=frequency,
                  capacitance=capacitance)
        half_inductance = inductance / 2
        return cls(half_inductance, 2 * capacitance,
                   series_resistance(half_inductance, quality, frequency), frequency)

    def differential(self):
        """(L, C, Rs, Rp) of the differential tank."""
        return 2 * self.inductance, self.capacitance / 2, 2 * self.rs, 2 * self.rp


# ---------------------------------------------------------------------------
# Bias and tank loss
# ---------------------------------------------------------------------------

def bias_current(power, supply):
    """Eq. 1: bias current I = P_DC / V_supply, in A from W and V."""
    _positive(power=power, supply=supply)
    return power / supply


def parallel_resistance(inductance, quality, frequency):
    """Eq. 2: Rp = omega0 L Q, in ohm. Half circuit when L is L/2."""
    _positive(inductance=inductance, quality=quality, frequency=frequency)
    return 2 * math.pi * frequency * inductance * quality


def series_resistance(inductance, quality, frequency):
    """Eq. 3: Rs = omega0 L / Q, in ohm. Half circuit when L is L/2."""
    _positive(inductance=inductance, quality=quality, frequency=frequency)
    return 2 * math.pi * frequency * inductance / quality


# ---------------------------------------------------------------------------
# Swing and resonance
# ---------------------------------------------------------------------------

def differential_swing(current, rp_half):
    """Eq. 4: differential peak amplitude (4/pi) I Rp of the half circuit, in V.

    With full switching the tail current I flows into one node at a time,
    so the differential current is a square wave of +-I/2 across 2 Rp_half.
    """
    _positive(current=current, rp_half=rp_half)
    return 4 / math.pi * current * rp_half


def resonance_frequency(inductance, capacitance, rs):
    """Eq. 5: f0 = sqrt(1 - Rs^2 C / L) / (2 pi sqrt(L C)), in Hz."""
    _positive(inductance=inductance, capacitance=capacitance)
    _not_negative(rs=rs)
    damping = 1 - rs ** 2 * capacitance / inductance
    if damping <= 0:
        raise EquationError(f"tank does not ring: Rs^2 C / L = {1 - damping:.3g}")
    return math.sqrt(damping) / (2 * math.pi * math.sqrt(inductance * capacitance))


def resonance_capacitance(inductance, frequency, rs):
    """Eq. 5 solved for C: C = 1 / (L (omega0^2 + (Rs / L)^2)), in F."""
    _positive(inductance=inductance, frequency=frequency)
    _not_negative(rs=rs)
    omega = 2 * math.pi * frequency
    return 1 / (inductance * (omega ** 2 + (rs / inductance) ** 2))


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup_transconductance(alpha, tank):
    """Eq. 6: gm >= alpha Rs C / L on the half circuit, in S.

    In differential values this is gm >= 2 alpha Rs C / L. The gm is the
    net negative conductance of one node, gm - gds of a pair device.
    """
    _positive(alpha=alpha)
    return alpha * tank.rs * tank.capacitance / tank.inductance


def loop_gain(net_transconductance, tank, extra_loss=0.0):
    """Eq. 6 read the other way: alpha of a net gm against the tank's loss.

    extra_loss is any further conductance on the node (varactor, load), in S.
    """
    _positive(net_transconductance=net_transconductance)
    _not_negative(extra_loss=extra_loss)
    return net_transconductance / (startup_transconductance(1.0, tank) + extra_loss)


# ---------------------------------------------------------------------------
# Noise and figures of merit
# ---------------------------------------------------------------------------

def leeson_phase_noise(noise_factor, temperature, signal_power, loaded_q, frequency,
                       offset, flicker_corner=0.0):
    """Eq. 8: Leeson's phase noise L(offset), in dBc/Hz.

    temperature in K, signal_power in W (average power in the resonator),
    frequency, offset and flicker_corner in Hz.
    """
    _positive(noise_factor=noise_factor, temperature=temperature,
              signal_power=signal_power, loaded_q=loaded_q, frequency=frequency,
              offset=offset)
    _not_negative(flicker_corner=flicker_corner)
    floor = 2 * noise_factor * BOLTZMANN * temperature / signal_power
    resonator = 1 + (frequency / (2 * loaded_q * offset)) ** 2
    flicker = 1 + flicker_corner / offset
    return 10 * math.log10(floor * resonator * flicker)


def figure_of_merit(phase_noise, frequency, offset, power):
    """Eq. 9: FOM = L - 20 log(f0 / offset) + 10 log(P / 1 mW), in dBc/Hz."""
    _positive(frequency=frequency, offset=offset, power=power)
    _finite(phase_noise=phase_noise)
    return phase_noise - 20 * math.log10(frequency / offset) + 10 * math.log10(power / 1e-3)


def figure_of_merit_tuning(fom, tuning_range):
    """Eq. 10: FOM_T = FOM - 20 log(FTR / 10 %), FTR as a fraction (0.12 for 12 %)."""
    _positive(tuning_range=tuning_range)
    _finite(fom=fom)
    return fom - 20 * math.log10(tuning_range / 0.10)


def tuning_range_fraction(f_low, f_high, frequency):
    """FTR of eq. 10: (f_high - f_low) / f0."""
    _positive(f_low=f_low, f_high=f_high, frequency=frequency)
    if f_high <= f_low:
        raise EquationError(f"f_high {f_high!r} must lie above f_low {f_low!r}")
    return (f_high - f_low) / frequency
