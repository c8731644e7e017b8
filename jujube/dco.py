"""Ring oscillator runs and band measurements"""

import concurrent.futures
import re
from pathlib import Path

import numpy as np

from jujube import spice
from jujube.measure import MeasurementError, rising_edges

BANDS = 64
FINE_UNITS = 32
PHASES = 8
WINDOW_HZ = (2.8e9, 3.6e9)
TARGET_HZ = 3.2e9
LOAD_FARAD = 20e-15

# Ring snapshot that sets the oscillation mode: ph2..ph5 high, ph6, ph7, ph0 and ph1 low
START_HIGH = (2, 3, 4, 5)

# Band search
FIRST_BAND = 16
FIRST_PERIOD = 0.45e-9
SEARCH_RUNS = 12
PERIOD_MARGIN = 1.15
LENGTHENINGS = 3

# Mid-fine period growth a band, as a share of band 0's period. The coarse bank
# is binary against a fixed ring capacitance, so the period is close to linear in
# band, and this slope (0.034 at ff to 0.042 at ss) places the second run.
BAND_SHAPE = 0.038




def ports(band, fine_count):
    """Instance port list of the dco with static codes on the logic supply."""
    if not 0 <= band < BANDS or not 0 <= fine_count <= FINE_UNITS:
        raise ValueError(f"band {band} or fine count {fine_count} out of range")
    bits = ["vdd" if band >> k & 1 else "0" for k in range(6)]
    fine = ["vdd" if k < fine_count else "0" for k in range(FINE_UNITS)]
    phases = [f"ph{k}" for k in range(PHASES)]
    return " ".join(bits + fine + phases + ["vdda", "0"])


def ring_deck(env, band, fine_count, stop_ns, extra="", step_ps=1.0, wave="ring.txt", vntol=None):
    """Deck of the dco with its clkbuf loads, banks set by static logic levels.

    The ring starts from a running snapshot of its eight nodes with uic, so it
    leaves neither the common-mode state nor a latched pair behind. An operating
    point is not solved first because the bank's off-state local nets float and
    gmin stepping on them costs more than the run. Lines in `extra` run after the
    transient and the waveform write, before the deck quits. A vntol in V replaces
    ngspice's 1 uV Newton tolerance.
    """
    lines = [
        f"dco band {band} fine {fine_count}",
        spice.prelude(env).rstrip(),
        "",
        "* Supplies, the buffers' own so that the ring's current reads alone",
        "Vdda vdda 0 {vdd}",
        "Vbuf vbuf 0 {vdd}",
        "Vdd vdd 0 {vdd}",
        "",
        "* Oscillator",
        f"Xdco {ports(band, fine_count)} dco",
        "",
        "* Phase buffers and their loads",
    ]
    for k in range(PHASES):
        lines.append(f"Xbuf{k} ph{k} out{k} vbuf 0 clkbuf")
        lines.append(f"Cout{k} out{k} 0 {{{LOAD_FARAD * 1e15:g}f*cap_scale}}")
    lines += [
        "",
        "* Start-up snapshot",
        ".ic " + " ".join(
            f"v(ph{k})={{vdd}}" if k in START_HIGH else f"v(ph{k})=0" for k in range(PHASES)
        ),
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        *([] if vntol is None else [f"option vntol={vntol:g}"]),
        f"tran {step_ps:g}p {stop_ns:g}n 0 {step_ps:g}p uic",
        f"wrdata {wave} v(ph0) v(ph2)",
    ]
    if extra:
        lines += extra.rstrip().splitlines()
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def frequency_of(time, voltage, threshold, skip=1, periods=2):
    """Frequency over whole periods of rising crossings, after `skip` start-up crossings."""
    crossings = rising_edges(time, voltage, threshold)[skip:]
    if crossings.size < periods + 1:
        raise MeasurementError(
            f"{crossings.size} rising crossings after start-up, need {periods + 1}"
        )
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def stop_for(period_s, periods=2, skip=1):
    """Transient length in ns that holds the start-up and the measured periods.

    The start-up snapshot puts the first rising crossing of ph0 near 0.31 of
    a period, and the first whole period is already within 0.1% of the rest.
    """
    return (skip + periods + 0.6) * period_s * 1e9


def frequency_from_file(path, vdd):
    data = spice.read_columns(path)
    return frequency_of(data[:, 0], data[:, 1], vdd / 2)


def bracket(measured, target_hz):
    """Highest measured band above the target and lowest at or below it, -1 and BANDS where none is."""
    bands = sorted(measured)
    values = np.array([measured[band] for band in bands], dtype=float)
    if not bands or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"band search holds a missing or non-positive frequency: {measured}")
    if any(not 0 <= band < BANDS for band in bands):
        raise MeasurementError(f"band search holds a band outside 0 to {BANDS - 1}: {bands}")
    if np.any(np.diff(values) >= 0):
        raise MeasurementError(f"mid-fine frequency does not fall with band: {measured}")
    above = [band for band in bands if measured[band] > target_hz]
    below = [band for band in bands if measured[band] <= target_hz]
    return (max(above) if above else -1), (min(below) if below else BANDS)


def band_position(measured, target_hz):
    """Fractional band whose mid-fine period meets the target's, with period taken as linear in band.

    The measured bands around the target set the line. A single measured band
    sets it with the period growing BAND_SHAPE of band 0's period a band.
    """
    low, high = bracket(measured, target_hz)
    if len(measured) == 1:
        band, frequency = next(iter(measured.items()))
        return ((1 + BAND_SHAPE * band) * frequency / target_hz - 1) / BAND_SHAPE
    if low >= 0 and high < BANDS:
        first, second = low, high
    elif low < 0:
        first, second = sorted(measured)[:2]
    else:
        first, second = sorted(measured)[-2:]
    period_first, period_second = 1 / measured[first], 1 / measured[second]
    return first + (1 / target_hz - period_first) * (second - first) / (period_second - period_first)


def next_bands(measured, target_hz, width=1):
    """Bands to run next, nearest the predicted crossing first; none once the crossing is bracketed."""
    low, high = bracket(measured, target_hz)
    if high == low + 1:
        return []
    position = band_position(measured, target_hz)
    below = min(max(int(np.floor(position)), low + 1), high - 1)
    pair = [band for band in (below, below + 1) if low < band < high]
    pair.sort(key=lambda band: abs(band - position))
    return pair[:width]


def chosen_band(measured, target_hz):
    """The nearer to the target of the first band at or below it and the band above."""
    low, high = bracket(measured, target_hz)
    if high != low + 1:
        raise MeasurementError(f"bands {low} and {high} do not bracket the target")
    if high == BANDS:
        return low
    if low < 0 or abs(measured[high] - target_hz) <= abs(measured[low] - target_hz):
        return high
    return low


def expected_period(measured, band):
    """Mid-fine period expected at a band from the bands measured so far, in s."""
    if not measured:
        return FIRST_PERIOD
    bands = sorted(measured, key=lambda known: abs(known - band))[:2]
    if len(bands) == 1:
        known = bands[0]
        return (1 + BAND_SHAPE * band) / (1 + BAND_SHAPE * known) / measured[known]
    first, second = sorted(bands)
    period_first, period_second = 1 / measured[first], 1 / measured[second]
    period = period_first + (period_second - period_first) * (band - first) / (second - first)

    # Fall back on the nearest band where a line from two close bands runs below zero
    return period if period > 0 else 1 / measured[bands[0]]


def steady_frequency(env, folder, band, fine_count, period_s, step_ps=1.0):
    """One run of a band and fine count that holds one steady period, lengthened if the ring is slower."""
    for attempt in range(LENGTHENINGS):
        stop = stop_for(period_s * PERIOD_MARGIN * 2**attempt, periods=1)
        name = f"b{band:02d}f{fine_count:02d}"
        spice.run_deck(ring_deck(env, band, fine_count, stop, step_ps=step_ps), Path(folder) / name, name)
        data = spice.read_columns(Path(folder) / name / "ring.txt")
        try:
            return frequency_of(data[:, 0], data[:, 1], env["vdd"] / 2, periods=1)
        except MeasurementError:
            continue
    raise MeasurementError(f"band {band} fine {fine_count}: too few periods in {stop:.2f} ns")


def nearest(env, folder, target_hz=3.2e9, step_ps=1.0):
    """Band, fine code and fraction nearest the target, from a few short runs.

    The band is searched at mid fine (16 units on), taking the ring period as
    linear in band, until the first band at or below the target and the band
    above it are both run. The nearer band's fine ends are then run and the
    target is interpolated between them.
    """
    folder = Path(folder)
    width = min(2, spice.jobs())
    measured = {}

    def at_mid(bands):
        periods = {band: expected_period(measured, band) for band in bands}
        with concurrent.futures.ThreadPoolExecutor(max_workers=width) as pool:
            runs = {
                band: pool.submit(steady_frequency, env, folder / "search", band, FINE_UNITS // 2, period, step_ps)
                for band, period in periods.items()
            }
            for band, run in runs.items():
                measured[band] = run.result()
                print(f"search band {band}: {measured[band] / 1e9:.4f} GHz", flush=True)

    # Search the bands either side of the target
    at_mid([FIRST_BAND])
    while bands := next_bands(measured, target_hz, width):
        if len(measured) >= SEARCH_RUNS:
            raise MeasurementError(f"band search not settled in {SEARCH_RUNS} runs: {measured}")
        at_mid(bands)
    band = chosen_band(measured, target_hz)

    # Interpolate over the band's fine span
    period = 1 / measured[band]
    with concurrent.futures.ThreadPoolExecutor(max_workers=width) as pool:
        ends = [
            pool.submit(steady_frequency, env, folder / "ends", band, fine, period, step_ps)
            for fine in (0, FINE_UNITS)
        ]
        f_fine0, f_fine32 = (end.result() for end in ends)
    print(f"band {band}: {f_fine0 / 1e9:.4f} to {f_fine32 / 1e9:.4f} GHz", flush=True)
    return fine_code(band, f_fine0, f_fine32, target_hz)


def fine_code(band, f_fine0, f_fine32, target_hz):
    """Fine code and fraction that put a band's linear fine span on the target."""
    if not (np.isfinite(f_fine0) and np.isfinite(f_fine32)) or f_fine0 <= f_fine32:
        raise MeasurementError(f"band {band}: fine span {f_fine0:.6g} to {f_fine32:.6g} Hz does not fall")
    step = (f_fine0 - f_fine32) / FINE_UNITS
    position = min(max((f_fine0 - target_hz) / step, 0.0), FINE_UNITS - 1e-9)
    fine = int(np.floor(position))
    return {
        "band": band,
        "fine": min(fine, FINE_UNITS - 1),
        "fraction": float(position - fine),
        "kf_hz": float(step),
        "f_band_lo": float(f_fine32),
        "f_band_hi": float(f_fine0),
    }


# Band tables

def _checked_table(table):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise MeasurementError("band table must have two columns (fine 0, fine 32) and two bands or more")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasurementError("band table holds a missing or non-positive frequency")
    return table


def spans(table):
    """Fine span of each band, from its fine-0 and fine-32 frequencies."""
    table = _checked_table(table)
    return np.abs(table[:, 0] - table[:, 1])


def in_window(table, window=WINDOW_HZ):
    """Bands whose fine span reaches into the window."""
    table = _checked_table(table)
    low = table.min(axis=1)
    high = table.max(axis=1)
    return (high >= window[0]) & (low <= window[1])


def overlap(table, band):
    """Overlap of the fine spans of band and band + 1, as a share of the wider span."""
    table = _checked_table(table)
    if not 0 <= band < table.shape[0] - 1:
        raise MeasurementError(f"no band pair {band}/{band + 1}")
    first = np.sort(table[band])
    second = np.sort(table[band + 1])
    shared = min(first[1], second[1]) - max(first[0], second[0])
    wider = max(first[1] - first[0], second[1] - second[0])
    if wider <= 0:
        raise MeasurementError(f"bands {band} and {band + 1} have no fine span")
    return shared / wider


def overlap_min(table, window=WINDOW_HZ):
    """Least overlap over adjacent pairs with either band reaching into the window."""
    reach = in_window(table, window)
    pairs = [k for k in range(len(reach) - 1) if reach[k] or reach[k + 1]]
    if not pairs:
        raise MeasurementError("no band reaches into the window")
    return min(overlap(table, k) for k in pairs)


def span_max(table, window=WINDOW_HZ):
    """Widest fine span over the bands that reach into the window."""
    reach = in_window(table, window)
    if not reach.any():
        raise MeasurementError("no band reaches into the window")
    return float(spans(table)[reach].max())


# Band runs for the window rows
# Every bank switch that closes adds capacitance, so a band whose bits include another band's bits is never
# faster at the same fine end, and fine 32 is never faster than fine 0. A few runs then show most bands
# outside the window without running them.

FINE_ENDS = (0, FINE_UNITS)


def _checked_found(found):
    """Measured {(band, fine end): Hz}, refused when garbled or when the bank is not monotone in its bits."""
    checked = {}
    for key, frequency in found.items():
        if not (isinstance(key, tuple) and len(key) == 2):
            raise MeasurementError(f"setting {key!r} is not (band, fine)")
        band, fine = key
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
            raise MeasurementError(f"band {band!r} is outside 0 to {BANDS - 1}")
        if fine not in FINE_ENDS:
            raise MeasurementError(f"fine count {fine!r} is not an end of the fine bank")
        if not (isinstance(frequency, (int, float, np.floating)) and np.isfinite(frequency) and frequency > 0):
            raise MeasurementError(f"band {band}, fine {fine}: frequency {frequency!r}")
        checked[(int(band), int(fine))] = float(frequency)

    # Check the bank's order on every measured pair
    for (band, fine), frequency in checked.items():
        for (other, other_fine), other_frequency in checked.items():
            more = other & band == band and (other, other_fine) != (band, fine) and other_fine >= fine
            if more and other_frequency >= frequency:
                raise MeasurementError(
                    f"band {other} fine {other_fine} at {other_frequency / 1e9:.5f} GHz is not slower than "
                    f"band {band} fine {fine} at {frequency / 1e9:.5f} GHz, so the bank is not monotone")
    return checked


def band_rows(found):
    """{band: (fine-0 Hz, fine-32 Hz)} of the bands measured at both fine ends."""
    found = _checked_found(found)
    return {band: (found[(band, 0)], found[(band, FINE_UNITS)])
            for band in range(BANDS) if (band, 0) in found and (band, FINE_UNITS) in found}


def reaching_bands(rows, window=WINDOW_HZ):
    """Bands of {band: (Hz, Hz)} whose fine span reaches into the window."""
    return sorted(band for band, row in rows.items() if max(row) >= window[0] and min(row) <= window[1])


def shown_outside(found, band, window=WINDOW_HZ):
    """Whether a measured run shows that the band's fine span stays clear of the window.

    A fine-0 run below the window of any band whose bits the band includes puts the whole span below it, and
    a fine-32 run above the window of any band whose bits include the band's puts it above.
    """
    found = _checked_found(found)
    for (other, fine), frequency in found.items():
        if fine == 0 and other & band == other and frequency < window[0]:
            return True
        if fine == FINE_UNITS and other & band == band and frequency > window[1]:
            return True
    return False


def band_plan(found, window=WINDOW_HZ):
    """Settings still to run for the window rows, and bands that may still reach into the window.

    Every band that reaches into the window needs both fine ends, and so do its neighbours for the
    overlaps. Returns (needed settings, undecided bands), both empty once the rows can be read.
    """
    found = _checked_found(found)
    rows = band_rows(found)
    reaching = reaching_bands(rows, window)
    wanted = {near for band in reaching for near in (band - 1, band, band + 1) if 0 <= near < BANDS}
    needed = {(band, fine) for band in wanted for fine in FINE_ENDS} - set(found)
    undecided = [band for band in range(BANDS)
                 if band not in rows and band not in wanted and not shown_outside(found, band, window)]
    return needed, undecided


def witness_runs(undecided, predicted, done=(), window=WINDOW_HZ):
    """Few settings, none of them done, expected to show the undecided bands outside the window.

    predicted maps (band, fine end) to an expected frequency. A fine-0 run predicted below the window
    covers every band that includes its bits, and a fine-32 run predicted above it every band whose bits
    it includes. Runs are taken greedily, and a band that no run covers gets both fine ends.
    """
    remaining = set(undecided)
    if any(not 0 <= band < BANDS for band in remaining):
        raise MeasurementError(f"undecided bands outside 0 to {BANDS - 1}: {sorted(remaining)}")
    done = set(done)
    covers = {}
    for (band, fine), frequency in predicted.items():
        if not (np.isfinite(frequency) and frequency > 0) or fine not in FINE_ENDS:
            raise MeasurementError(f"predicted band {band}, fine {fine}: {frequency!r}")
        if (band, fine) in done:
            continue
        if fine == 0 and frequency < window[0]:
            covers[(band, fine)] = {other for other in range(BANDS) if other & band == band}
        elif fine == FINE_UNITS and frequency > window[1]:
            covers[(band, fine)] = {other for other in range(BANDS) if other & band == other}

    # Take the run that covers most, until none covers any
    runs = set()
    while remaining and covers:
        best = max(sorted(covers), key=lambda setting: len(covers[setting] & remaining))
        if not covers[best] & remaining:
            break
        runs.add(best)
        remaining -= covers.pop(best)
    runs |= {(band, fine) for band in remaining for fine in FINE_ENDS}
    return runs - set(done)


def overlap_min_of(rows, window=WINDOW_HZ):
    """Least overlap over adjacent pairs with either band reaching into the window, from {band: (Hz, Hz)}."""
    reaching = reaching_bands(rows, window)
    if not reaching:
        raise MeasurementError("no band reaches into the window")
    pairs = sorted({low for band in reaching for low in (band - 1, band) if 0 <= low < BANDS - 1})
    missing = [band for low in pairs for band in (low, low + 1) if band not in rows]
    if missing:
        raise MeasurementError(f"bands {sorted(set(missing))} beside the window were not run at both ends")
    return min(overlap(np.array([rows[low], rows[low + 1]]), 0) for low in pairs)


def span_max_of(rows, window=WINDOW_HZ):
    """Widest fine span over the bands that reach into the window, from {band: (Hz, Hz)}."""
    reaching = reaching_bands(rows, window)
    if not reaching:
        raise MeasurementError("no band reaches into the window")
    return float(max(abs(rows[band][0] - rows[band][1]) for band in reaching))


# Fine step against the wire load

WIRE_CAP_LINE = re.compile(r"^\.param\s+wire_cap\s*=\s*\S+\s*$", re.IGNORECASE)


def nearest_band(rows, target_hz=TARGET_HZ):
    """Band of {band: (fine-0 Hz, fine-32 Hz)} whose fine span has its middle nearest the target."""
    if not rows:
        raise MeasurementError("no band was run at both fine ends")
    for band, row in rows.items():
        if len(row) != 2 or not all(np.isfinite(value) and value > 0 for value in row):
            raise MeasurementError(f"band {band}: fine ends {row!r}")
    return min(sorted(rows), key=lambda band: abs(sum(rows[band]) / 2 - target_hz))


def unit_step_hz(f_fine0, f_fine32, target_hz=TARGET_HZ):
    """Fine step at the target: the target squared times the band's mean period of one unit.

    A step in Hz goes with the square of the band's frequency, so a band that a heavier
    node slows reads a smaller step in Hz for the same units. Taken at the target, the step
    follows the units alone, and it is the step that the loop sees when it locks there.
    """
    values = np.array([f_fine0, f_fine32, target_hz], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"fine ends {f_fine0!r} and {f_fine32!r} Hz at a target of {target_hz!r} Hz")
    if f_fine0 <= f_fine32:
        raise MeasurementError(f"fine 0 at {f_fine0:.6g} Hz is not above fine 32 at {f_fine32:.6g} Hz")
    return target_hz**2 * (1 / f_fine32 - 1 / f_fine0) / FINE_UNITS


def move_pct(estimated, doubled):
    """Signed move of a positive figure from the estimated to the doubled wire load, in percent."""
    for name, value in (("estimated", estimated), ("doubled", doubled)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} value {value!r} is not a positive number")
    return 100 * (doubled / estimated - 1)


def header_with_wire_cap(text, wire_cap):
    """Corner header text with its one wire_cap parameter set to another value."""
    if isinstance(wire_cap, bool) or not isinstance(wire_cap, (int, float, np.floating)) \
            or not np.isfinite(wire_cap) or wire_cap <= 0:
        raise MeasurementError(f"wire_cap {wire_cap!r} is not a positive number")
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if WIRE_CAP_LINE.match(line.strip())]
    if len(found) != 1:
        raise MeasurementError(f"the header sets wire_cap on {len(found)} lines, not one")
    lines[found[0]] = f".param wire_cap={wire_cap:.6g}"
    return "\n".join(lines) + "\n"


def wire_environment(env, folder, wire_cap):
    """Copy of a bench environment whose header, written in folder, sets another wire_cap."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_with_wire_cap(Path(env["header"]).read_text(), wire_cap))
    return dict(env, header=header, wire_cap=wire_cap, folder=folder)
