# Jitter budget from device noise

import math
from dataclasses import dataclass

import numpy as np

from model import transfer

BAND_HZ = (1e4, 2e8)
CARRIER_HZ = 3.2e9
GRID_POINTS = 4001

# How each source reaches the output
THROUGH_T = "T"
THROUGH_ONE_MINUS_T = "1 - T"
DIRECT = "direct"


class JitterError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise JitterError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise JitterError(f"{name} must be finite and above zero, got {value!r}")
    return value


def grid(band=BAND_HZ, points=GRID_POINTS):
    low, high = (_positive("band edge", edge) for edge in band)
    if not low < high:
        raise JitterError(f"band {band} is empty")
    return np.logspace(np.log10(low), np.log10(high), points)


# Source spectra, one-sided, in rad^2/Hz of the output carrier

def ring_spectrum(frequency, white_rad2_hz, flicker_rad2_hz2):
    """Free-running ring: S(f) = white / f^2 + flicker / f^3."""
    white = _positive("ring white noise", white_rad2_hz)
    if isinstance(flicker_rad2_hz2, bool) or not math.isfinite(float(flicker_rad2_hz2)) or flicker_rad2_hz2 < 0:
        raise JitterError(f"ring flicker noise must be finite and not negative, got {flicker_rad2_hz2!r}")
    frequency = np.asarray(frequency, dtype=float)
    return white / frequency**2 + float(flicker_rad2_hz2) / frequency**3


def white_timing(frequency, sigma_s, rate_hz, carrier_hz=CARRIER_HZ):
    """A white timing error of sigma_s a sample at rate_hz, as output phase: (2 pi f0)^2 2 sigma^2 / rate.

    The one-sided density spreads the variance evenly over 0 to rate/2.
    """
    sigma = _positive("timing error", sigma_s)
    rate = _positive("sample rate", rate_hz)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency > rate / 2 * (1 + 1e-9)):
        raise JitterError(f"a white sequence at {rate:.4g} Hz has no density above {rate / 2:.4g} Hz")
    return np.full(frequency.shape, (2 * np.pi * carrier_hz) ** 2 * 2 * sigma**2 / rate)


def dsm_sigma(kf_hz, reference_hz, carrier_hz=CARRIER_HZ):
    """Timing error a cycle left by a first-order delta-sigma modulator on the fine fraction.

    The modulator adds e[n] - e[n-1] fine units to the code, with e white and uniform over one unit.
    The ring integrates frequency into phase over each reference period, so the differences telescope
    and the oscillator's phase carries 2 pi Kf Tref e[n-1]. In time at the carrier that is
    Kf Tref e / f0, of rms Kf Tref / (f0 sqrt 12). It enters inside the oscillator, so the loop
    filters it as it does the ring's own noise, through 1 - T.
    """
    kf = _positive("fine step", kf_hz)
    reference = _positive("reference rate", reference_hz)
    return kf / (reference * carrier_hz * math.sqrt(12))


def tdc_sigma(stage_s):
    """TDC quantization, tinv / sqrt 12 a sample.

    This takes the error as white and uniform, which holds only while the code moves over several
    stages from cycle to cycle. The dither keeps it busy, so the figure is an estimate.
    """
    return _positive("TDC stage delay", stage_s) / math.sqrt(12)


def reference_spectrum(frequency, profile, ratio):
    """Output phase noise of a reference profile ((Hz, rad^2/Hz at the reference)), scaled by N^2."""
    points, density = (np.asarray(column, dtype=float) for column in profile)
    if points.ndim != 1 or points.shape != density.shape or points.size < 2:
        raise JitterError("a reference profile needs two or more (Hz, rad^2/Hz) points")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(density))) or np.any(points <= 0) \
            or np.any(density <= 0) or np.any(np.diff(points) <= 0):
        raise JitterError("a reference profile must rise in frequency and hold positive densities")
    logged = np.interp(np.log10(frequency), np.log10(points), np.log10(density))
    return ratio**2 * 10**logged


# Loop at one corner

@dataclass
class Loop:
    gain: float
    gains: transfer.Gains
    reference_hz: float
    carrier_hz: float = CARRIER_HZ

    def response(self, frequency, route):
        if route == THROUGH_T:
            return np.abs(transfer.tracking_response(frequency, self.gain, self.gains, self.reference_hz)) ** 2
        if route == THROUGH_ONE_MINUS_T:
            return np.abs(transfer.error_response(frequency, self.gain, self.gains, self.reference_hz)) ** 2
        if route == DIRECT:
            return np.ones(np.shape(frequency))
        raise JitterError(f"unknown route {route!r}")


@dataclass
class Noise:
    """Device and quantization noise of one corner, each as the bench measured it."""
    ring_white_rad2_hz: float
    ring_flicker_rad2_hz2: float
    kf_hz: float
    stage_s: float
    edges_s: dict
    clock_buffer_s: float
    reference_profile: tuple = None


# Blocks of the reference path, each a white timing error a reference cycle through T
REFERENCE_PATH = ("tdc", "resampler", "early_replica", "refbuf")


def sources(frequency, loop, noise):
    """{name: (route, source spectrum)} at the output carrier, before the loop."""
    reference = loop.reference_hz
    table = {
        "ring": (THROUGH_ONE_MINUS_T,
                 ring_spectrum(frequency, noise.ring_white_rad2_hz, noise.ring_flicker_rad2_hz2)),
        "dsm": (THROUGH_ONE_MINUS_T,
                white_timing(frequency, dsm_sigma(noise.kf_hz, reference, loop.carrier_hz), reference,
                             loop.carrier_hz)),
        "tdc_quantization": (THROUGH_T, white_timing(frequency, tdc_sigma(noise.stage_s), reference,
                                                     loop.carrier_hz)),
    }
    missing = [name for name in REFERENCE_PATH if name not in noise.edges_s]
    if missing:
        raise JitterError(f"no device noise for {', '.join(missing)}")
    for name in REFERENCE_PATH:
        table[name] = (THROUGH_T, white_timing(frequency, noise.edges_s[name], reference, loop.carrier_hz))

    # The clock buffer sits after the loop, one white error at every 3.2 GHz edge
    table["clkbuf"] = (DIRECT, white_timing(frequency, noise.clock_buffer_s, loop.carrier_hz, loop.carrier_hz))
    if noise.reference_profile is not None:
        ratio = round(loop.carrier_hz / reference)
        table["reference"] = (THROUGH_T, reference_spectrum(frequency, noise.reference_profile, ratio))
    return table


def output_spectra(frequency, loop, noise):
    """Each source's output phase noise, rad^2/Hz, through its own transfer."""
    return {name: spectrum * loop.response(frequency, route)
            for name, (route, spectrum) in sources(frequency, loop, noise).items()}


def integrate(frequency, spectrum):
    """Integral of a density over the grid, trapezoids in log f to follow the 1/f^3 end."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.shape != spectrum.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise JitterError("spectrum and grid do not match")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise JitterError("a spectrum holds a negative or non-finite density")
    logged = np.log(frequency)
    return float(np.sum(np.diff(logged) * (spectrum[1:] * frequency[1:] + spectrum[:-1] * frequency[:-1]) / 2))


def seconds(variance_rad2, carrier_hz=CARRIER_HZ):
    """Timing jitter of a phase variance at the carrier."""
    return math.sqrt(variance_rad2) / (2 * math.pi * carrier_hz)


def budget(frequency, spectra, carrier_hz=CARRIER_HZ):
    """Each source's integrated jitter in s, and the root sum of squares as 'total'."""
    shares = {name: seconds(integrate(frequency, spectrum), carrier_hz) for name, spectrum in spectra.items()}
    shares["total"] = math.sqrt(sum(value**2 for value in shares.values()))
    return shares
