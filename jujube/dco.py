"""Ring oscillator runs and band measurements"""

import concurrent.futures
from pathlib import Path

import numpy as np

from jujube import spice
from jujube.measure import MeasurementError, rising_edges

BANDS = 64
FINE_UNITS = 32
PHASES = 8
WINDOW_HZ = (2.8e9, 3.6e9)
LOAD_FARAD = 20e-15

# Ring snapshot that sets the oscillation mode: ph2..ph5 high, ph6, ph7, ph0 and ph1 low
START_HIGH = (2, 3, 4, 5)




def ports(band, fine_count):
    """Instance port list of the dco with static codes on the logic supply."""
    if not 0 <= band < BANDS or not 0 <= fine_count <= FINE_UNITS:
        raise ValueError(f"band {band} or fine count {fine_count} out of range")
    bits = ["vdd" if band >> k & 1 else "0" for k in range(6)]
    fine = ["vdd" if k < fine_count else "0" for k in range(FINE_UNITS)]
    phases = [f"ph{k}" for k in range(PHASES)]
    return " ".join(bits + fine + phases + ["vdda", "0"])


def ring_deck(env, band, fine_count, stop_ns, extra="", step_ps=1.0, wave="ring.txt"):
    """Deck of the dco with its clkbuf loads, banks set by static logic levels.

    The ring starts from a running snapshot of its eight nodes with uic, so it
    leaves neither the common-mode state nor a latched pair behind. An operating
    point is not solved first because the bank's off-state local nets float and
    gmin stepping on them costs more than the run. Lines in `extra` run after the
    transient and the waveform write, before the deck quits.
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


def run_frequency(env, folder, band, fine_count, stop_ns, step_ps=1.0, name=None):
    """One ring run; returns Hz."""
    name = name or f"b{band:02d}f{fine_count:02d}"
    folder = Path(folder) / name
    spice.run_deck(ring_deck(env, band, fine_count, stop_ns, step_ps=step_ps), folder, name)
    return frequency_from_file(folder / "ring.txt", env["vdd"])


def frequency_from_file(path, vdd):
    data = spice.read_columns(path)
    return frequency_of(data[:, 0], data[:, 1], vdd / 2)


def frequency(env, folder, band, fine_count, stop_ns=None, step_ps=1.0):
    """One short run at a band and fine count; returns Hz.

    With no stop time, a 1.3 ns run is tried, which holds the start-up and two
    periods near 3.2 GHz, and lengthened if it holds too few (the top bands at
    the slow corner run near 1 GHz).
    """
    if stop_ns is not None:
        return run_frequency(env, folder, band, fine_count, stop_ns, step_ps)
    for stop in (1.3, 3.5, 10.0):
        try:
            return run_frequency(env, folder, band, fine_count, stop, step_ps)
        except MeasurementError:
            continue
    raise MeasurementError(f"band {band} fine {fine_count}: too few periods in 10 ns")


def nearest(env, folder, target_hz=3.2e9, step_ps=1.0):
    """Band, fine code and fraction nearest the target, from a few short runs.

    The band is searched at mid fine (16 units on), with as many bands a round
    as runs may go in parallel, then the chosen band's fine ends are run and the
    target is interpolated between them.
    """
    folder = Path(folder)
    width = min(2, spice.jobs())
    measured = {}

    def at_mid(bands):
        bands = [band for band in bands if band not in measured]
        with concurrent.futures.ThreadPoolExecutor(max_workers=width) as pool:
            runs = {
                band: pool.submit(frequency, env, folder / "search", band, FINE_UNITS // 2, None, step_ps)
                for band in bands
            }
            for band, run in runs.items():
                measured[band] = run.result()
                print(f"search band {band}: {measured[band] / 1e9:.4f} GHz", flush=True)

    # Search the first band at or below the target
    low, high = 0, BANDS - 1
    while low < high:
        probes = sorted({low + (k + 1) * (high - low) // (width + 1) for k in range(width)})
        at_mid(probes)
        for band in probes:
            if measured[band] > target_hz:
                low = band + 1
            else:
                high = band
                break

    # Pick the closer of it and the band above
    band = low
    at_mid([band] + ([band - 1] if band > 0 else []))
    if band > 0 and abs(measured[band - 1] - target_hz) < abs(measured[band] - target_hz):
        band -= 1

    # Interpolate over the band's fine span
    with concurrent.futures.ThreadPoolExecutor(max_workers=width) as pool:
        ends = [
            pool.submit(frequency, env, folder / "ends", band, fine, None, step_ps)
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
