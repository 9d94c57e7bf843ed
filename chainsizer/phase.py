# ============================================================================
# phase.py : phase noise from the zero crossings of a transient
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import windows

from chainsizer.measure import MeasureError, read_record, rising_crossings

OFFSET        = 1e6         # Hz, offset of the reported figure
BAND          = (1e6, 10e6) # Hz, bins read for the white-FM fit
FIRST_BIN     = 3           # lowest bin index the fit may use
BINS_MIN      = 4           # in the band
CROSSINGS_MIN = 100         # rising, after the settling time
PERIOD_SLIP   = 0.5         # of the period, largest step of one crossing interval
RESOLUTION_TOLERANCE = 0.01 # relative, between records that are averaged
FM_SLOPE      = -20.0       # dB/decade of L(f) for white frequency noise
TREND_DEGREE  = 3           # polynomial removed from the crossing times

# The core's gate-bias taps are still settling a microsecond after start-up
# and pull the frequency down by a few MHz over the record. A linear trend
# leaves that drift in the low bins (a floor near -96 dBc/Hz at 1 MHz, where
# a cubic leaves -141), so a cubic is removed and the period is its linear
# term. The window then leaks the low end of a random-walk phase into bins 1
# and 2 (-11 dB and -1 dB on synthetic white FM), so the fit starts at bin 3.


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_differential(path):
    """(time, vdiff) of a wrdata record with a vdiff column or outp and outn."""
    record = read_record(path, ("time",), "time")
    if "vdiff" in record:
        return record["time"], record["vdiff"]
    if "outp" in record and "outn" in record:
        return record["time"], record["outp"] - record["outn"]
    raise MeasureError(f"{path}: no vdiff column and no outp and outn pair")


# ---------------------------------------------------------------------------
# Excess phase
# ---------------------------------------------------------------------------

@dataclass
class Phase:
    phase: np.ndarray           # rad, excess phase at each rising crossing
    period: float               # s, least-squares period

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def length(self):
        return len(self.phase) * self.period


def excess_phase(time, vdiff, settle, source="record"):
    """Phase at the rising crossings after settle, a cubic trend removed."""
    if not time.size or time[-1] - time[0] <= settle:
        raise MeasureError(f"{source}: record ends before the settling time of "
                           f"{settle * 1e9:g} ns")
    crossings = rising_crossings(time, vdiff)
    crossings = crossings[crossings >= time[0] + settle]
    if len(crossings) < CROSSINGS_MIN:
        raise MeasureError(f"{source}: {len(crossings)} rising crossings after "
                           f"{settle * 1e9:g} ns, at least {CROSSINGS_MIN} are needed")

    count = np.arange(len(crossings))
    slope = np.polyfit(count, crossings, 1)[0]
    if slope <= 0:
        raise MeasureError(f"{source}: crossings do not advance in time")
    start = crossings[0]
    trend = start + np.polynomial.Polynomial.fit(count, crossings - start, TREND_DEGREE)(count)

    # a noise glitch or a lost cycle would shift every later crossing by a period
    intervals = np.diff(crossings)
    slips = np.flatnonzero(np.abs(intervals - slope) > PERIOD_SLIP * slope)
    if slips.size:
        first = slips[0]
        raise MeasureError(f"{source}: crossing interval of {intervals[first] * 1e12:.4g} ps "
                           f"at {crossings[first] * 1e9:.6g} ns against a period of "
                           f"{slope * 1e12:.4g} ps, so a cycle is missed or doubled")
    return Phase(2 * np.pi * (crossings - trend) / slope, float(slope))


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

@dataclass
class Spectrum:
    frequency: np.ndarray       # Hz, bins 1 to below Nyquist
    s_phi: np.ndarray           # rad^2/Hz, one-sided

    @property
    def resolution(self):
        return float(self.frequency[1] - self.frequency[0])

    @property
    def level(self):
        """L(f) = S_phi / 2 in dBc/Hz."""
        return 10 * np.log10(self.s_phi / 2)


def phase_spectrum(phase):
    """Hann-windowed periodogram of the phase sequence, sampled once a period."""
    count = len(phase.phase)
    window = windows.hann(count, sym=False)
    transform = np.fft.rfft(phase.phase * window)
    rate = phase.frequency
    density = 2 * np.abs(transform) ** 2 / (rate * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(count, phase.period)
    last = (count - 1) // 2 + 1
    return Spectrum(frequency[1:last], density[1:last])


def average_spectra(spectra):
    """Bin-by-bin mean in linear power of spectra from records of one length."""
    if not spectra:
        raise MeasureError("no spectra to average")
    reference = spectra[0].resolution
    for spectrum in spectra[1:]:
        if abs(spectrum.resolution - reference) > RESOLUTION_TOLERANCE * reference:
            raise MeasureError(f"spectra of {reference / 1e3:.6g} kHz and "
                               f"{spectrum.resolution / 1e3:.6g} kHz resolution cannot "
                               f"be averaged bin by bin")
    bins = min(len(spectrum.s_phi) for spectrum in spectra)
    return Spectrum(np.mean([spectrum.frequency[:bins] for spectrum in spectra], axis=0),
                    np.mean([spectrum.s_phi[:bins] for spectrum in spectra], axis=0))


# ---------------------------------------------------------------------------
# Figure at the offset
# ---------------------------------------------------------------------------

@dataclass
class PhaseNoise:
    level_dbc: float            # dBc/Hz at the offset, white FM assumed
    bins: np.ndarray            # Hz, bins of the fit
    spread_db: float            # standard deviation of the bins scaled to the offset
    slope_db: float             # dB/decade of L(f) over the bins
    offset: float               # Hz

    @property
    def residual_slope_db(self):
        return self.slope_db - FM_SLOPE


def phase_noise(spectrum, offset=OFFSET, band=BAND):
    """L(offset) from the band's bins, each scaled to the offset at -20 dB/decade."""
    resolution = spectrum.resolution
    if resolution > offset * (1 + 1e-9):
        raise MeasureError(f"record of {1e6 / resolution:.4g} us resolves "
                           f"{resolution / 1e6:.4g} MHz, too coarse for "
                           f"{offset / 1e6:g} MHz")
    index = np.arange(1, len(spectrum.frequency) + 1)
    chosen = ((index >= FIRST_BIN) & (spectrum.frequency >= band[0] * (1 - 1e-9))
              & (spectrum.frequency <= band[1] * (1 + 1e-9)))
    if np.count_nonzero(chosen) < BINS_MIN:
        raise MeasureError(f"{np.count_nonzero(chosen)} bins between {band[0] / 1e6:g} and "
                           f"{band[1] / 1e6:g} MHz, at least {BINS_MIN} are needed")
    frequency = spectrum.frequency[chosen]
    level = spectrum.s_phi[chosen] / 2
    if np.any(level <= 0):
        raise MeasureError("a bin of the band has no phase power")

    scaled = level * (frequency / offset) ** 2
    slope = np.polyfit(np.log10(frequency), 10 * np.log10(level), 1)[0]
    return PhaseNoise(level_dbc=10 * math.log10(float(np.mean(scaled))),
                      bins=frequency,
                      spread_db=float(np.std(10 * np.log10(scaled))),
                      slope_db=float(slope),
                      offset=offset)


def record_spectrum(path, settle):
    """Spectrum and carrier frequency of one transient record."""
    time, vdiff = read_differential(path)
    phase = excess_phase(time, vdiff, settle, path)
    return phase_spectrum(phase), phase.frequency
