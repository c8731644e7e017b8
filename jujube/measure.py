"""Loop measurements"""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(name, values, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name}: need at least {minimum} values, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: values are not finite")
    return array


def rising_edges(time, voltage, threshold):
    """Times at which voltage rises through threshold, linearly interpolated."""
    time = _checked("time", time)
    voltage = _checked("voltage", voltage)
    if time.size != voltage.size:
        raise MeasurementError("time and voltage differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    below = voltage[:-1] < threshold
    above = voltage[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, voltage, threshold):
    """Times at which voltage falls through threshold, linearly interpolated."""
    return rising_edges(time, -np.asarray(voltage, dtype=float), -threshold)


def edges_per_period(reference_edges, clock_edges):
    """Rising clock edges inside each reference period [t_i, t_i+1)."""
    reference = _checked("reference edges", reference_edges)
    clock = np.asarray(clock_edges, dtype=float)
    if clock.ndim != 1 or not np.all(np.isfinite(clock)):
        raise MeasurementError("clock edges are garbled")
    if np.any(np.diff(reference) <= 0):
        raise MeasurementError("reference edges do not increase")
    positions = np.searchsorted(clock, reference, side="left")
    return np.diff(positions)


def hold_cycles(reference_edges, clock_edges, codes, offset, window=3, ratio=8):
    """Consecutive reference periods, ending with the last, that hold the lock.

    A period holds when it contains exactly `ratio` rising clock edges and the
    code measured at its opening edge lies within offset +/- window.
    """
    counts = edges_per_period(reference_edges, clock_edges)
    codes = _checked("codes", codes, minimum=counts.size)
    held = (counts == ratio) & (np.abs(codes[: counts.size] - offset) <= window)
    if held.all():
        return int(held.size)
    return int(held.size - 1 - np.nonzero(~held)[0][-1])


def sideband_levels(time, voltage, reference_period, harmonic, periods, stop=None):
    """Lower and upper sidebands at +/- one reference frequency around the carrier, in dBc.

    The spectrum is taken over `periods` whole reference periods that end at
    `stop` (default: the end of the record), so the carrier and its sidebands
    fall exactly on bins.
    """
    time = _checked("time", time)
    voltage = _checked("voltage", voltage)
    if time.size != voltage.size:
        raise MeasurementError("time and voltage differ in length")
    if reference_period <= 0 or periods < 1 or harmonic < 2:
        raise MeasurementError("bad window")
    span = periods * reference_period
    stop = time[-1] if stop is None else stop
    start = stop - span
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")

    # Resample over whole reference periods
    points = int(periods * harmonic * 64)
    grid = start + np.arange(points) * (span / points)
    samples = np.interp(grid, time, voltage)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    carrier = spectrum[harmonic * periods]
    if carrier <= 0:
        raise MeasurementError("no carrier")
    lower = spectrum[(harmonic - 1) * periods]
    upper = spectrum[(harmonic + 1) * periods]
    with np.errstate(divide="ignore"):
        return 20 * np.log10(lower / carrier), 20 * np.log10(upper / carrier)


def spur_dbc(time, voltage, reference_period, harmonic, periods, stop=None):
    """The larger reference sideband, in dBc."""
    return float(max(sideband_levels(time, voltage, reference_period, harmonic, periods, stop)))
