"""Prescaler count windows"""

import math

import numpy as np

from jujube.measure import MeasurementError, falling_edges, rising_edges

RATIO = 8


def _waveform(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"{name}: need a 1-D array of at least 2 values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: values are not finite")
    return array


def _runts(time, voltage, vdd, shortest):
    """Pulses that stop short of 80% of vdd or stay above vdd/2 for less than shortest, each counted once."""
    # Find whole pulses above 20%
    above = voltage > 0.2 * vdd
    starts = np.nonzero(~above[:-1] & above[1:])[0] + 1
    ends = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    if starts.size:
        ends = ends[ends > starts[0]]
    count = min(starts.size, ends.size)

    # Keep those that never reach 80%
    spans = [(time[start - 1], time[end]) for start, end in zip(starts[:count], ends[:count])
             if voltage[start:end].max() < 0.8 * vdd]

    # Measure high pulses at vdd/2
    rises = rising_edges(time, voltage, vdd / 2)
    falls = falling_edges(time, voltage, vdd / 2)
    following = np.searchsorted(falls, rises, side="right")
    whole = following < falls.size
    widths = falls[following[whole]] - rises[whole]
    narrow = rises[whole][widths < shortest]

    # Skip pulses counted as low
    narrow = [rise for rise in narrow if not any(left <= rise <= right for left, right in spans)]
    return len(spans) + len(narrow)


def count_windows(time, count_in, gated, count_clk, enable, vdd):
    """Ratios, gate faults and runts of the prescaler over every enable window of a run."""
    # Check the record
    names = ("time", "count_in", "gated", "count_clk", "enable")
    arrays = [_waveform(name, values) for name, values in zip(names, (time, count_in, gated, count_clk, enable))]
    if len({array.size for array in arrays}) != 1:
        sizes = ", ".join(f"{name} {array.size}" for name, array in zip(names, arrays))
        raise MeasurementError(f"waveforms differ in length: {sizes}")
    time, count_in, gated, count_clk, enable = arrays
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"supply {vdd!r} V is not positive")
    half = vdd / 2

    # Take edges at vdd/2
    input_edges = rising_edges(time, count_in, half)
    gated_edges = rising_edges(time, gated, half)
    count_edges = rising_edges(time, count_clk, half)
    opens = rising_edges(time, enable, half)
    closes = falling_edges(time, enable, half)

    # Pair enable rises with falls
    windows = []
    for rise in opens:
        later = closes[closes > rise]
        if later.size:
            windows.append((float(rise), float(later[0])))
    if not windows:
        raise MeasurementError("no complete enable window: enable does not rise and then fall within the record")
    if input_edges.size < 3:
        raise MeasurementError(f"count_in rises {input_edges.size} times, need at least 3")
    period = float(np.median(np.diff(input_edges)))

    # Match gated edges to inputs
    before = np.searchsorted(input_edges, gated_edges, side="left") - 1
    lag = np.where(before >= 0, gated_edges - input_edges[np.maximum(before, 0)], np.inf)
    gate_errors = int(np.count_nonzero(lag > period / 4))

    details = []
    owned = np.zeros(count_edges.size, dtype=bool)
    missing = 0
    release_max = 0
    for rise, fall in windows:
        # Take the window's gated edges
        # The gate shuts on the first low phase of count_in after the fall, so its last edge comes within one
        # period of it.
        end = fall + period
        following = opens[opens > rise]
        if following.size:
            end = min(end, float(following[0]))
        edges = gated_edges[(gated_edges > rise) & (gated_edges <= end)]

        # A gate that never opens reads one more edge than the window holds, as it releases later if at all.
        if edges.size == 0:
            release = int(np.count_nonzero((input_edges > rise) & (input_edges <= end))) + 1
            release_max = max(release_max, release)
            details.append(dict(enable_rise_s=rise, enable_fall_s=fall, gated_edges=0, count_edges=0, ratios=[]))
            continue
        first, last = edges[0], edges[-1]

        # Count edges to the release
        latest = int(np.searchsorted(input_edges, first, side="left")) - 1
        release = max(latest + 1 - int(np.searchsorted(input_edges, rise, side="right")), 0)
        release_max = max(release_max, release)

        # Find input edges not passed
        inside = input_edges[(input_edges > first) & (input_edges < last)]
        candidates = np.append(gated_edges, np.inf)
        delays = candidates[np.searchsorted(gated_edges, inside, side="right")] - inside
        gate_errors += int(np.count_nonzero(delays > period / 4))

        # Take the window's count edges
        mine = (count_edges > first) & (count_edges <= last + period)
        owned |= mine
        counted = count_edges[mine]
        missing += abs(counted.size - edges.size // RATIO)

        # Count inputs per count edge
        # The first interval starts at the input edge that the first gated edge follows, the later ones just
        # after the previous count edge.
        bounds = np.searchsorted(input_edges, counted, side="right")
        ratios = [int(value) for value in np.diff(np.concatenate(([max(latest, 0)], bounds)))]
        details.append(dict(enable_rise_s=rise, enable_fall_s=fall, gated_edges=int(edges.size),
                            count_edges=int(counted.size), ratios=ratios))

    # Pick the worst ratio
    ratios = [ratio for detail in details for ratio in detail["ratios"]]
    if not ratios:
        raise MeasurementError("no enable window holds a count_clk edge, so no ratio can be formed")
    worst = max(ratios, key=lambda ratio: (abs(ratio - RATIO), ratio))

    # Count gated-off edges
    # Before the first rise the gate counts as shut only when enable starts low.
    gated_off = int(np.count_nonzero(~owned))
    if closes.size == 0 or closes[0] > opens[0]:
        gated_off += int(np.count_nonzero(gated_edges < opens[0]))
    for fall in closes:
        following = opens[opens > fall]
        stop = following[0] if following.size else np.inf
        gated_off += int(np.count_nonzero((gated_edges > fall + period) & (gated_edges < stop)))

    # Count runts
    runts = _runts(time, gated, vdd, 0.4 * period / 2) + _runts(time, count_clk, vdd, period / 2)

    return dict(windows=len(windows), input_period_s=period, ratio_worst=worst, missing_counts=int(missing),
                gate_errors=gate_errors, release_edges_max=release_max, gated_off_edges=gated_off, runts=runts,
                count_edges=int(count_edges.size), details=details)
