# ============================================================================
# test_equations.py : paper equations against hand calculations
# ============================================================================

import math

import pytest

from chainsizer import equations
from chainsizer.equations import EquationError, HalfTank

NAN = float("nan")


# ---------------------------------------------------------------------------
# One point per equation
# ---------------------------------------------------------------------------

def test_eq1_bias_current():
    # 1.8 mW / 1.8 V = 1 mA
    assert equations.bias_current(1.8e-3, 1.8) == pytest.approx(1.0e-3, rel=1e-9)


def test_eq2_parallel_resistance():
    # 2 pi * 10 GHz * 0.95 nH = 59.690 ohm, times Q 12 = 716.28 ohm
    assert equations.parallel_resistance(0.95e-9, 12, 10e9) == pytest.approx(716.28, rel=1e-4)


def test_eq3_series_resistance():
    # 59.690 ohm / Q 12 = 4.9742 ohm
    assert equations.series_resistance(0.95e-9, 12, 10e9) == pytest.approx(4.9742, rel=1e-4)


def test_eq2_eq3_product_is_reactance_squared():
    # Rp Rs = (omega L)^2 = 59.690^2 = 3562.9 ohm^2
    rp = equations.parallel_resistance(0.95e-9, 12, 10e9)
    rs = equations.series_resistance(0.95e-9, 12, 10e9)
    assert rp * rs == pytest.approx(3562.9, rel=1e-4)
    assert rp / rs == pytest.approx(144, rel=1e-9)


def test_eq4_differential_swing():
    # (4 / pi) * 1.1 mA * 315 ohm = 1.27324 * 0.3465 V = 0.44118 V
    assert equations.differential_swing(1.1e-3, 315) == pytest.approx(0.44118, rel=1e-4)


def test_eq5_lossless_tank():
    # 1 / (2 pi sqrt(1 nH * 1 pF)) = 1 / (2 pi * 31.623 ps) = 5.0329 GHz
    assert equations.resonance_frequency(1e-9, 1e-12, 0) == pytest.approx(5.0329e9, rel=1e-4)


def test_eq5_lossy_tank():
    # Rs 10 ohm: Rs^2 C / L = 100 * 1 pF / 1 nH = 0.1, sqrt(0.9) = 0.94868,
    # so f0 = 0.94868 * 5.0329 GHz = 4.7746 GHz
    assert equations.resonance_frequency(1e-9, 1e-12, 10) == pytest.approx(4.7746e9, rel=1e-4)


def test_eq5_capacitance():
    # omega0 = 2 pi * 5 GHz = 3.1416e10 rad/s, omega0^2 = 9.8696e20,
    # C = 1 / (1 nH * 9.8696e20) = 1.0132 pF
    assert equations.resonance_capacitance(1e-9, 5e9, 0) == pytest.approx(1.0132e-12, rel=1e-4)
    # Rs 10 ohm adds (10 / 1 nH)^2 = 1e20, C = 1 / (1 nH * 10.8696e20) = 0.92000 pF
    assert equations.resonance_capacitance(1e-9, 5e9, 10) == pytest.approx(0.92000e-12, rel=1e-4)


def test_eq6_startup_transconductance():
    # alpha 2 * 5 ohm * 1 pF / 0.5 nH = 20 mS
    tank = HalfTank(inductance=0.5e-9, capacitance=1e-12, rs=5, frequency=5e9)
    assert equations.startup_transconductance(2, tank) == pytest.approx(20e-3, rel=1e-9)


def test_eq8_leeson():
    # 2 F k T / P = 2 * 2 * 1.380649e-23 * 300 / 1 mW = 1.65678e-17
    # 1 + (10 GHz / (2 * 10 * 1 MHz))^2 = 1 + 500^2 = 250001
    # 10 log(1.65678e-17 * 250001) = 10 log(4.14196e-12) = -113.828 dBc/Hz
    noise = equations.leeson_phase_noise(2, 300, 1e-3, 10, 10e9, 1e6)
    assert noise == pytest.approx(-113.828, abs=0.002)


def test_eq8_flicker_corner():
    # corner at the offset doubles the noise: -113.828 + 3.010 = -110.818 dBc/Hz
    noise = equations.leeson_phase_noise(2, 300, 1e-3, 10, 10e9, 1e6, flicker_corner=1e6)
    assert noise == pytest.approx(-110.818, abs=0.002)


def test_eq9_figure_of_merit():
    # -100 - 20 log(10 GHz / 1 MHz) + 10 log(10 mW / 1 mW) = -100 - 80 + 10 = -170
    assert equations.figure_of_merit(-100, 10e9, 1e6, 10e-3) == pytest.approx(-170, abs=1e-9)


def test_eq10_figure_of_merit_tuning():
    # FTR 20 %: -170 - 20 log(0.2 / 0.1) = -170 - 6.0206 = -176.0206
    assert equations.figure_of_merit_tuning(-170, 0.2) == pytest.approx(-176.0206, abs=1e-4)


def test_eq10_tuning_range():
    # (11 - 9) GHz / 10 GHz = 0.2
    assert equations.tuning_range_fraction(9e9, 11e9, 10e9) == pytest.approx(0.2, rel=1e-12)


# ---------------------------------------------------------------------------
# Half-circuit convention
# ---------------------------------------------------------------------------

def test_half_tank_from_differential():
    # differential 1 nH, Q 10 at 5 GHz: Rs = 31.416 / 10 = 3.1416 ohm, Rp = 314.16 ohm
    tank = HalfTank.from_differential(1e-9, 10, 5e9, 0.5e-12)
    assert tank.inductance == pytest.approx(0.5e-9, rel=1e-12)
    assert tank.capacitance == pytest.approx(1e-12, rel=1e-12)
    assert tank.rs == pytest.approx(3.1416 / 2, rel=1e-4)
    assert tank.rp == pytest.approx(314.16 / 2, rel=1e-4)
    assert tank.quality == pytest.approx(10, rel=1e-12)
    assert tank.frequency == 5e9


def test_half_tank_round_trip():
    inductance, capacitance, rs, rp = HalfTank.from_differential(1e-9, 10, 5e9, 0.5e-12).differential()
    assert inductance == pytest.approx(1e-9, rel=1e-12)
    assert capacitance == pytest.approx(0.5e-12, rel=1e-12)
    assert rs == pytest.approx(equations.series_resistance(1e-9, 10, 5e9), rel=1e-12)
    assert rp == pytest.approx(equations.parallel_resistance(1e-9, 10, 5e9), rel=1e-12)


def test_half_tank_keeps_the_resonance():
    # L/2 with 2C rings at the same frequency as L with C
    tank = HalfTank.from_differential(1e-9, 10, 5e9, 0.5e-12)
    differential = equations.resonance_frequency(1e-9, 0.5e-12, 2 * tank.rs)
    half = equations.resonance_frequency(tank.inductance, tank.capacitance, tank.rs)
    assert half == pytest.approx(differential, rel=1e-12)


def test_eq6_in_differential_terms():
    # 2 alpha Rs C / L on differential values: 2 * 1.5 * 3.1416 ohm * 0.5 pF / 1 nH = 4.7124 mS
    tank = HalfTank.from_differential(1e-9, 10, 5e9, 0.5e-12)
    inductance, capacitance, rs, _ = tank.differential()
    gm = equations.startup_transconductance(1.5, tank)
    assert gm == pytest.approx(2 * 1.5 * rs * capacitance / inductance, rel=1e-12)
    assert gm == pytest.approx(4.7124e-3, rel=1e-4)


# ---------------------------------------------------------------------------
# Inverse pairs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, rs", [(5e9, 0), (10e9, 2.5), (3e9, 20)])
def test_eq5_and_capacitance_are_inverses(frequency, rs):
    capacitance = equations.resonance_capacitance(1e-9, frequency, rs)
    assert equations.resonance_frequency(1e-9, capacitance, rs) == pytest.approx(frequency, rel=1e-9)


@pytest.mark.parametrize("alpha", [1.0, 2.5, 4.0])
def test_loop_gain_inverts_startup(alpha):
    tank = HalfTank.from_differential(0.95e-9, 12, 10e9, 0.25e-12)
    gm = equations.startup_transconductance(alpha, tank)
    assert equations.loop_gain(gm, tank) == pytest.approx(alpha, rel=1e-12)


def test_loop_gain_extra_loss():
    # 20 mS against 10 mS of tank loss and 10 mS of load gives alpha 1
    tank = HalfTank(inductance=0.5e-9, capacitance=1e-12, rs=5, frequency=5e9)
    assert equations.loop_gain(20e-3, tank, extra_loss=10e-3) == pytest.approx(1.0, rel=1e-12)


# ---------------------------------------------------------------------------
# Guards
# ---------------------------------------------------------------------------

TANK = HalfTank(inductance=0.5e-9, capacitance=1e-12, rs=5, frequency=5e9)

OUT_OF_RANGE = {
    "eq1 power zero":           lambda: equations.bias_current(0.0, 1.8),
    "eq1 supply negative":      lambda: equations.bias_current(1.8e-3, -1.8),
    "eq1 power nan":            lambda: equations.bias_current(NAN, 1.8),
    "eq2 quality zero":         lambda: equations.parallel_resistance(1e-9, 0.0, 10e9),
    "eq2 inductance negative":  lambda: equations.parallel_resistance(-1e-9, 12, 10e9),
    "eq2 frequency nan":        lambda: equations.parallel_resistance(1e-9, 12, NAN),
    "eq3 quality zero":         lambda: equations.series_resistance(1e-9, 0.0, 10e9),
    "eq3 frequency negative":   lambda: equations.series_resistance(1e-9, 12, -10e9),
    "eq3 inductance nan":       lambda: equations.series_resistance(NAN, 12, 10e9),
    "eq4 current zero":         lambda: equations.differential_swing(0.0, 315),
    "eq4 rp negative":          lambda: equations.differential_swing(1.1e-3, -315),
    "eq4 current nan":          lambda: equations.differential_swing(NAN, 315),
    "eq4 rp infinite":          lambda: equations.differential_swing(1.1e-3, math.inf),
    "eq5 capacitance zero":     lambda: equations.resonance_frequency(1e-9, 0.0, 0),
    "eq5 inductance negative":  lambda: equations.resonance_frequency(-1e-9, 1e-12, 0),
    "eq5 capacitance nan":      lambda: equations.resonance_frequency(1e-9, NAN, 0),
    "eq5 rs negative":          lambda: equations.resonance_frequency(1e-9, 1e-12, -1e-6),
    # Rs^2 C / L = 1 exactly (4 * 1 / 4) and just above (31.63^2 * 1 pF / 1 nH = 1.0004)
    "eq5 no ringing at 1":      lambda: equations.resonance_frequency(4.0, 1.0, 2.0),
    "eq5 no ringing past 1":    lambda: equations.resonance_frequency(1e-9, 1e-12, 31.63),
    "eq5 C frequency zero":     lambda: equations.resonance_capacitance(1e-9, 0.0, 0),
    "eq5 C inductance nan":     lambda: equations.resonance_capacitance(NAN, 5e9, 0),
    "eq5 C rs negative":        lambda: equations.resonance_capacitance(1e-9, 5e9, -1e-6),
    "eq6 alpha zero":           lambda: equations.startup_transconductance(0.0, TANK),
    "eq6 alpha negative":       lambda: equations.startup_transconductance(-1.0, TANK),
    "eq6 alpha nan":            lambda: equations.startup_transconductance(NAN, TANK),
    "loop gain gm zero":        lambda: equations.loop_gain(0.0, TANK),
    "loop gain gm nan":         lambda: equations.loop_gain(NAN, TANK),
    "eq8 offset zero":          lambda: equations.leeson_phase_noise(2, 300, 1e-3, 10, 10e9, 0.0),
    "eq8 loaded q negative":    lambda: equations.leeson_phase_noise(2, 300, 1e-3, -10, 10e9, 1e6),
    "eq8 temperature nan":      lambda: equations.leeson_phase_noise(2, NAN, 1e-3, 10, 10e9, 1e6),
    "eq8 corner negative":      lambda: equations.leeson_phase_noise(2, 300, 1e-3, 10, 10e9, 1e6, -1.0),
    "eq9 power zero":           lambda: equations.figure_of_merit(-110, 10e9, 1e6, 0.0),
    "eq9 offset negative":      lambda: equations.figure_of_merit(-110, 10e9, -1e6, 1e-3),
    "eq9 frequency nan":        lambda: equations.figure_of_merit(-110, NAN, 1e6, 1e-3),
    "eq10 range zero":          lambda: equations.figure_of_merit_tuning(-188, 0.0),
    "eq10 range negative":      lambda: equations.figure_of_merit_tuning(-188, -0.1),
    "eq10 range nan":           lambda: equations.figure_of_merit_tuning(-188, NAN),
    "ftr high equals low":      lambda: equations.tuning_range_fraction(10e9, 10e9, 10e9),
    "ftr high below low":       lambda: equations.tuning_range_fraction(10e9, 9.999e9, 10e9),
    "ftr frequency zero":       lambda: equations.tuning_range_fraction(9e9, 11e9, 0.0),
    "ftr low nan":              lambda: equations.tuning_range_fraction(NAN, 11e9, 10e9),
    "half tank Q zero":         lambda: HalfTank.from_differential(1e-9, 0.0, 5e9, 0.5e-12),
    "half tank C negative":     lambda: HalfTank.from_differential(1e-9, 10, 5e9, -0.5e-12),
    "half tank L nan":          lambda: HalfTank.from_differential(NAN, 10, 5e9, 0.5e-12),
}


@pytest.mark.parametrize("case", OUT_OF_RANGE.values(), ids=OUT_OF_RANGE.keys())
def test_out_of_range_raises(case):
    with pytest.raises(EquationError):
        case()


# Just inside the guards: Rs = 0, Rs^2 C / L just under 1, f_high just above f_low
def test_just_inside_the_guards():
    assert equations.resonance_frequency(1e-9, 1e-12, 0) > 0
    assert equations.resonance_frequency(1e-9, 1e-12, 31.62) > 0
    assert equations.resonance_capacitance(1e-9, 5e9, 0) > 0
    assert equations.tuning_range_fraction(10e9, 10.001e9, 10e9) == pytest.approx(1e-4, rel=1e-6)


# nan and negative values that slip past a plain "< 0" comparison
NAN_AND_NEGATIVE = {
    "eq5 rs nan":               lambda: equations.resonance_frequency(1e-9, 1e-12, NAN),
    "eq5 C rs nan":             lambda: equations.resonance_capacitance(1e-9, 5e9, NAN),
    "eq8 corner nan":           lambda: equations.leeson_phase_noise(2, 300, 1e-3, 10, 10e9, 1e6, NAN),
    "loop gain loss negative":  lambda: equations.loop_gain(20e-3, TANK, extra_loss=-5e-3),
    "loop gain loss nan":       lambda: equations.loop_gain(20e-3, TANK, extra_loss=NAN),
    "eq9 phase noise nan":      lambda: equations.figure_of_merit(NAN, 10e9, 1e6, 1e-3),
    "eq10 fom nan":             lambda: equations.figure_of_merit_tuning(NAN, 0.1),
    "half tank rs zero":        lambda: equations.HalfTank(1e-9, 1e-12, 0.0, 10e9),
}


@pytest.mark.parametrize("case", NAN_AND_NEGATIVE.values(), ids=NAN_AND_NEGATIVE.keys())
def test_nan_and_negative_raise(case):
    with pytest.raises(EquationError):
        case()
