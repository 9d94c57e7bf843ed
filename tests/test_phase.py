# ============================================================================
# test_phase.py : phase noise of synthetic tones
# ============================================================================

import math

import numpy as np
import pytest

from chainsizer.measure import MeasureError
from chainsizer.phase import (PERIOD_SLIP, Phase, Spectrum, average_spectra, excess_phase,
                              phase_noise, phase_spectrum, read_differential, record_spectrum)

CARRIER = 1e9               # Hz
SETTLE  = 20e-9             # s
LONG    = 20e-6             # s, record for the white-FM cases
LEVEL   = -100.0            # dBc/Hz at 1 MHz


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

def time_grid(stop, step, seed=1):
    """Steps scattered from half to one and a half of step, as an adaptive run gives."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(1.1 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def white_fm(time, level_dbc, seed=7):
    """Random-walk phase whose L(f) is level_dbc at 1 MHz, falling 20 dB/decade.

    L = S_f / (2 f^2) for a one-sided frequency density S_f in Hz^2/Hz, and the
    phase steps by 2 pi times a frequency of two-sided density S_f / 2."""
    s_f = 2 * 10 ** (level_dbc / 10) * 1e12
    steps = np.random.default_rng(seed).standard_normal(len(time) - 1)
    increments = 2 * np.pi * np.sqrt(s_f / 2 * np.diff(time)) * steps
    return np.concatenate(([0.0], np.cumsum(increments)))


def tone(time, excess=0.0, amplitude=0.6):
    return amplitude * np.sin(2 * np.pi * CARRIER * time + excess)


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments=" ")
    return path


def spectrum_of(time, vdiff, settle=SETTLE):
    return phase_spectrum(excess_phase(time, vdiff, settle))


def power_law(exponent, level_dbc=LEVEL, resolution=0.5e6):
    """Spectrum whose L(f) is level_dbc at 1 MHz and goes as f^exponent."""
    frequency = resolution * np.arange(1, 200)
    level = 10 ** (level_dbc / 10) * (frequency / 1e6) ** exponent
    return Spectrum(frequency, 2 * level)


@pytest.fixture(scope="module")
def long_grid():
    return time_grid(LONG, 1 / CARRIER / 16)


# ---------------------------------------------------------------------------
# Known modulation
# ---------------------------------------------------------------------------

def test_sinusoidal_modulation_gives_its_sideband(long_grid):
    # beta sin(2 pi fm t) puts beta^2 / 4 of the carrier into each sideband
    beta = 1e-3
    plain = spectrum_of(long_grid, tone(long_grid))
    fm = plain.frequency[np.argmin(np.abs(plain.frequency - 2e6))]
    spectrum = spectrum_of(long_grid, tone(long_grid, beta * np.sin(2 * np.pi * fm * long_grid)))

    line = int(np.argmax(spectrum.s_phi))
    assert spectrum.frequency[line] == pytest.approx(fm, rel=1e-3)
    sideband = np.sum(spectrum.s_phi[line - 1:line + 2]) * spectrum.resolution / 2
    assert 10 * math.log10(sideband / (beta ** 2 / 4)) == pytest.approx(0, abs=0.2)


def test_white_fm_level_at_1mhz(long_grid):
    spectrum = spectrum_of(long_grid, tone(long_grid, white_fm(long_grid, LEVEL)))
    figure = phase_noise(spectrum)
    assert figure.level_dbc == pytest.approx(LEVEL, abs=1.5)
    assert abs(figure.residual_slope_db) < 3
    assert figure.bins[0] >= 1e6 and figure.bins[-1] <= 10e6


def test_white_fm_follows_its_density(long_grid):
    # the same walk scaled by sqrt(10) in phase, so 10 dB exactly
    walk = white_fm(long_grid, LEVEL)
    low = phase_noise(spectrum_of(long_grid, tone(long_grid, walk)))
    high = phase_noise(spectrum_of(long_grid, tone(long_grid, math.sqrt(10) * walk)))
    assert high.level_dbc - low.level_dbc == pytest.approx(10, abs=0.05)


def test_unmodulated_tone_sits_far_below():
    time = time_grid(2e-6, 1 / CARRIER / 40)
    figure = phase_noise(spectrum_of(time, tone(time)))
    assert figure.level_dbc < LEVEL - 40


def test_swapped_outputs_give_the_same_figure(long_grid):
    vdiff = tone(long_grid, white_fm(long_grid, LEVEL))
    rising = phase_noise(spectrum_of(long_grid, vdiff))
    falling = phase_noise(spectrum_of(long_grid, -vdiff))
    assert falling.level_dbc == pytest.approx(rising.level_dbc, abs=0.2)


# ---------------------------------------------------------------------------
# Fit over the band
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("exponent, residual", [(-2, 0.0), (0, 20.0), (-4, -20.0)])
def test_residual_slope_has_its_sign(exponent, residual):
    figure = phase_noise(power_law(exponent))
    assert figure.residual_slope_db == pytest.approx(residual, abs=1e-6)
    if exponent == -2:
        assert figure.level_dbc == pytest.approx(LEVEL, abs=1e-9)
        assert figure.spread_db == pytest.approx(0, abs=1e-9)


def test_fit_starts_at_the_third_bin():
    figure = phase_noise(power_law(-2, resolution=1e6))
    assert figure.bins[0] == pytest.approx(3e6)
    assert figure.bins[-1] == pytest.approx(10e6)


@pytest.mark.parametrize("first", [0, 1])
def test_seeds_average_in_linear_power(first):
    spectra = [power_law(-2, -100.0), power_law(-2, -110.0)]
    if first:
        spectra.reverse()
    figure = phase_noise(average_spectra(spectra))
    assert figure.level_dbc == pytest.approx(10 * math.log10((1e-10 + 1e-11) / 2), abs=1e-9)


def test_spectra_of_different_lengths_are_not_averaged():
    with pytest.raises(MeasureError, match="cannot be averaged"):
        average_spectra([power_law(-2, resolution=1e6), power_law(-2, resolution=1.02e6)])


def test_no_spectra_fail():
    with pytest.raises(MeasureError, match="no spectra"):
        average_spectra([])


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("length_us, passes", [(1.01, True), (0.99, False)])
def test_record_must_resolve_1mhz(length_us, passes):
    period = 1 / 10e9
    count = int(round(length_us * 1e-6 / period))
    walk = np.cumsum(np.random.default_rng(3).standard_normal(count)) * 1e-3
    spectrum = phase_spectrum(Phase(walk - walk.mean(), period))
    if passes:
        assert phase_noise(spectrum).bins[0] >= 1e6
    else:
        with pytest.raises(MeasureError, match="too coarse for 1 MHz"):
            phase_noise(spectrum)


@pytest.mark.parametrize("top, passes", [(6e6, True), (5e6, False)])
def test_band_needs_four_bins(top, passes):
    spectrum = power_law(-2, resolution=1e6)
    if passes:
        assert len(phase_noise(spectrum, band=(1e6, top)).bins) == 4
    else:
        with pytest.raises(MeasureError, match="3 bins"):
            phase_noise(spectrum, band=(1e6, top))


@pytest.mark.parametrize("cycles, passes", [(100, True), (99, False)])
def test_crossings_after_settling(cycles, passes):
    stop = SETTLE + (cycles - 0.5) / CARRIER
    time = time_grid(stop, 1 / CARRIER / 40)
    vdiff = tone(time, -np.pi / 2 + 0.3)
    if passes:
        assert len(excess_phase(time, vdiff, SETTLE).phase) == cycles
    else:
        with pytest.raises(MeasureError, match="at least 100"):
            excess_phase(time, vdiff, SETTLE)


@pytest.mark.parametrize("lag, passes", [(PERIOD_SLIP - 0.05, True), (PERIOD_SLIP + 0.05, False)])
def test_a_stretched_cycle_fails(lag, passes):
    # the phase falls behind by lag cycles over one period, so one interval is 1 + lag periods
    time = time_grid(1e-6, 1 / CARRIER / 40)
    start = 0.5e-6 + 0.1 / CARRIER
    excess = -2 * np.pi * lag * np.clip((time - start) * CARRIER, 0, 1)
    if passes:
        excess_phase(time, tone(time, excess), SETTLE)
    else:
        with pytest.raises(MeasureError, match="missed or doubled"):
            excess_phase(time, tone(time, excess), SETTLE)


def test_a_glitch_that_doubles_a_crossing_fails():
    time = time_grid(1e-6, 1 / CARRIER / 40)
    vdiff = tone(time)
    glitch = (time > 0.5e-6 + 0.2 / CARRIER) & (time < 0.5e-6 + 0.3 / CARRIER)
    vdiff[glitch] = -0.1
    with pytest.raises(MeasureError, match="missed or doubled"):
        excess_phase(time, vdiff, SETTLE)


def test_no_crossings_fail():
    time = time_grid(1e-6, 10e-12)
    with pytest.raises(MeasureError, match="0 rising crossings"):
        excess_phase(time, np.full_like(time, 0.3), SETTLE)


def test_settling_past_the_record_fails():
    time = time_grid(50e-9, 10e-12)
    with pytest.raises(MeasureError, match="before the settling time"):
        excess_phase(time, tone(time), 60e-9)


def test_wide_noise_stays_unflagged(long_grid):
    # a phase 100 times the test level still has no interval past the slip limit
    spectrum = spectrum_of(long_grid, tone(long_grid, white_fm(long_grid, LEVEL + 20)))
    assert phase_noise(spectrum).level_dbc == pytest.approx(LEVEL + 20, abs=1.5)


# ---------------------------------------------------------------------------
# Record files
# ---------------------------------------------------------------------------

def test_outputs_and_vdiff_columns_read_alike(tmp_path):
    time = time_grid(0.3e-6, 1 / CARRIER / 20)
    vdiff = tone(time, white_fm(time, LEVEL))
    pair = write_record(tmp_path / "pair.txt",
                        {"time": time, "outp": 1.2 + vdiff / 2, "outn": 1.2 - vdiff / 2})
    single = write_record(tmp_path / "single.txt", {"time": time, "vdiff": vdiff})
    _, from_pair = read_differential(pair)
    _, from_single = read_differential(single)
    assert np.allclose(from_pair, from_single, atol=1e-11)
    spectrum, carrier = record_spectrum(single, SETTLE)
    assert carrier == pytest.approx(CARRIER, rel=1e-4)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        record_spectrum(tmp_path / "none.txt", SETTLE)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time vdiff\n 0.0 0.1\n 1e-12 nan-ish\n")
    with pytest.raises(MeasureError, match="not a number"):
        record_spectrum(path, SETTLE)


def test_record_without_outputs_fails(tmp_path):
    path = write_record(tmp_path / "other.txt", {"time": np.arange(5.0), "vtune": np.ones(5)})
    with pytest.raises(MeasureError, match="no vdiff column"):
        read_differential(path)
