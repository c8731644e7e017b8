"""DCO band bench"""

import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np  # noqa: E402

from jujube import dco, netlist, spice  # noqa: E402

# Checked against 1 ps on the ring's frequency nearest 3.2 GHz at the typical corner, where 2 ps is
# 156 steps a period. Slower bands keep that many steps a period rather than the 2 ps.
STEP_PS = 2.0
STEPS_PER_PERIOD = 156
TARGET_HZ = 3.2e9
CARRIES = (7, 15, 31, 47)


def max_step_ps(period_s, by_period):
    """The checked step, or a longer one that keeps as many steps a predicted period."""
    if not by_period:
        return STEP_PS
    if not period_s > 0:
        raise dco.MeasurementError(f"predicted period {period_s!r} must be positive")
    return max(STEP_PS, period_s / STEPS_PER_PERIOD * 1e12)


def run_batch(env, folder, settings, periods=1, by_period=False):
    """Frequencies of {(band, fine): predicted period}, lengthening runs that hold too few periods."""
    found = {}
    pending = dict(settings)
    for attempt in range(3):
        decks = {}
        for (band, fine), period in pending.items():
            stop = dco.stop_for(period * 1.1 * 2**attempt, periods=periods)
            step = max_step_ps(period, by_period)
            decks[f"b{band:02d}f{fine:02d}"] = dco.ring_deck(env, band, fine, stop, step_ps=step)
        spice.run_decks(decks, folder)
        retry = {}
        for (band, fine), period in pending.items():
            wave = folder / f"b{band:02d}f{fine:02d}" / "ring.txt"
            data = spice.read_columns(wave)
            try:
                found[(band, fine)] = dco.frequency_of(
                    data[:, 0], data[:, 1], env["vdd"] / 2, periods=periods
                )
            except dco.MeasurementError:
                retry[(band, fine)] = period
        if not retry:
            return found
        print(f"lengthening {len(retry)} runs", flush=True)
        pending = retry
    raise dco.MeasurementError(f"too few periods at {sorted(pending)}")


def main():
    env = spice.corner_environment()
    folder = env["folder"]
    print(f"dco bench at {env['corner']}, {STEP_PS:g} ps max step, or {STEPS_PER_PERIOD} steps a period "
          f"in slower bands", flush=True)

    # Count devices
    count = netlist.mosfet_count(env["netlist"].read_text(), "dco")
    print(f"dco holds {count} MOSFETs", flush=True)

    # Run both ends of the bank to calibrate run lengths
    ends = run_batch(env, folder, {(0, 0): 0.4e-9, (dco.BANDS - 1, dco.FINE_UNITS): 1.2e-9})
    fastest = 1 / ends[(0, 0)]
    slowest = 1 / ends[(dco.BANDS - 1, dco.FINE_UNITS)]
    print(f"band 0 fine 0 at {ends[(0, 0)] / 1e9:.4f} GHz, "
          f"band 63 fine 32 at {ends[(dco.BANDS - 1, dco.FINE_UNITS)] / 1e9:.4f} GHz", flush=True)

    # Predict each period from the capacitance, linear in LSB units, with the fine span near 1.9 LSB
    settings = {}
    for band in range(dco.BANDS):
        for fine in (0, dco.FINE_UNITS):
            if (band, fine) in ends:
                continue
            units = band + 1.9 * fine / dco.FINE_UNITS
            settings[(band, fine)] = fastest + (slowest - fastest) * units / (dco.BANDS - 1 + 1.9)
    print(f"running {len(settings)} band settings", flush=True)
    found = dict(ends)
    found.update(run_batch(env, folder, settings, by_period=True))
    table = np.array([[found[(band, 0)], found[(band, dco.FINE_UNITS)]] for band in range(dco.BANDS)])

    # Write the band table
    with open(folder / "dco_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_fine0_hz", "f_fine32_hz"])
        for band, (fine0, fine32) in enumerate(table):
            writer.writerow([band, f"{fine0:.6e}", f"{fine32:.6e}"])

    # Measure one fine step at the band nearest the target
    middle = table.mean(axis=1)
    band = int(np.argmin(np.abs(middle - TARGET_HZ)))
    steps = run_batch(env, folder / "step", {(band, 15): 1 / middle[band], (band, 16): 1 / middle[band]},
                      periods=4)
    fine_step = steps[(band, 15)] - steps[(band, 16)]
    print(f"fine step at band {band}: {steps[(band, 15)] / 1e9:.5f} to "
          f"{steps[(band, 16)] / 1e9:.5f} GHz", flush=True)

    # Report
    reversals = int(np.sum(np.diff(table[:, 0]) >= 0) + np.sum(np.diff(table[:, 1]) >= 0))
    figures = {
        "fmin_ghz": table.min() / 1e9,
        "fmax_ghz": table.max() / 1e9,
        "overlap_min_pct": 100 * dco.overlap_min(table),
        "span_max_mhz": dco.span_max(table) / 1e6,
        "span_all_max_mhz": dco.spans(table).max() / 1e6,
    }
    for carry in CARRIES:
        figures[f"overlap_{carry}_{carry + 1}_pct"] = 100 * dco.overlap(table, carry)
    figures["fine_step_max_mhz"] = fine_step / 1e6
    figures["fine_step_band"] = band
    figures["band_reversals"] = reversals
    figures["mosfets"] = count
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice used {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes", flush=True)


if __name__ == "__main__":
    main()
