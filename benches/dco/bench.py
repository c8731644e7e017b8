"""DCO band bench"""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np  # noqa: E402

from jujube import dco, netlist, spice  # noqa: E402
from jujube.usage import print_cpu_minutes  # noqa: E402

# Checked against 1 ps on the ring's frequency nearest 3.2 GHz at the typical corner, where 2 ps is
# 156 steps a period. Slower bands keep that many steps a period rather than the 2 ps.
STEP_PS = 2.0
STEPS_PER_PERIOD = 156
# Converge each point to 0.1 mV rather than ngspice's 1 uV, about a tenth fewer solver iterations (dco-bench-time.md)
VNTOL = 1e-4
CARRIES = (7, 15, 31, 47)
PLAN_ROUNDS = 6

# The line through the two ends overestimates a band's period by up to 3% at tt, so a band within 5% of the
# window by prediction is run at both ends from the start.
NEAR = 1.05

# Fine span in band steps, about 2 at ss, 2.7 at tt and 3.9 at ff. It only plans the runs.
FINE_SPAN_BANDS = 2.7

# Stop margins on the predicted period. The end runs' periods are guesses for every corner, and a longer run
# averages over more periods, so they keep their margin. A band run measures one period after the start-up
# edge either way, and stop_for leaves 0.3 of a period past its last crossing.
END_MARGIN = 1.1
BAND_MARGIN = 1.0


def max_step_ps(period_s, by_period):
    """The checked step, or a longer one that keeps as many steps a predicted period."""
    if not by_period:
        return STEP_PS
    if not period_s > 0:
        raise dco.MeasurementError(f"predicted period {period_s!r} must be positive")
    return max(STEP_PS, period_s / STEPS_PER_PERIOD * 1e12)


def run_batch(env, folder, settings, periods=1, by_period=False, margin=END_MARGIN):
    """Frequencies of {(band, fine): predicted period}, lengthening runs that hold too few periods."""
    found = {}
    pending = dict(settings)
    for attempt in range(3):
        decks = {}
        for (band, fine), period in pending.items():
            stop = dco.stop_for(period * margin * 2**attempt, periods=periods)
            step = max_step_ps(period, by_period)
            decks[f"b{band:02d}f{fine:02d}"] = dco.ring_deck(env, band, fine, stop, step_ps=step, vntol=VNTOL)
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


def first_settings(predicted):
    """Both ends of the bands predicted near the window and of their neighbours, of the carries and of band 0."""
    low, high = dco.WINDOW_HZ
    near = [band for band in range(dco.BANDS)
            if predicted[(band, 0)] * NEAR >= low and predicted[(band, dco.FINE_UNITS)] / NEAR <= high]
    bands = {other for band in near for other in (band - 1, band, band + 1) if 0 <= other < dco.BANDS}
    bands |= {other for carry in CARRIES for other in (carry, carry + 1)}
    bands.add(0)
    return {(band, fine) for band in bands for fine in dco.FINE_ENDS}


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

    # Predict each period from the capacitance, linear in LSB units
    periods = {}
    for band in range(dco.BANDS):
        for fine in dco.FINE_ENDS:
            units = band + FINE_SPAN_BANDS * fine / dco.FINE_UNITS
            periods[(band, fine)] = fastest + (slowest - fastest) * units / (dco.BANDS - 1 + FINE_SPAN_BANDS)
    predicted = {setting: 1 / period for setting, period in periods.items()}

    # Run the bands near the window, then whatever the window rows still need
    found = dict(ends)
    pending = first_settings(predicted) - set(found)
    for _ in range(PLAN_ROUNDS):
        print(f"running {len(pending)} band settings: "
              + ", ".join(f"{band}/{fine}" for band, fine in sorted(pending)), flush=True)
        found.update(run_batch(env, folder, {setting: periods[setting] for setting in pending},
                               by_period=True, margin=BAND_MARGIN))
        needed, undecided = dco.band_plan(found)
        pending = needed | dco.witness_runs(undecided, predicted, done=found)
        if not pending:
            break
    else:
        raise dco.MeasurementError(f"window bands not settled in {PLAN_ROUNDS} rounds")
    rows = dco.band_rows(found)
    reaching = dco.reaching_bands(rows)
    print(f"{len(found)} settings run, {len(rows)} bands at both ends, bands {min(reaching)} to {max(reaching)} "
          f"reach into the window, and the rest are shown outside it", flush=True)

    # Write the band table, with nan at the ends that were not run
    with open(folder / "dco_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_fine0_hz", "f_fine32_hz"])
        for band in range(dco.BANDS):
            writer.writerow([band] + [f"{found[(band, fine)]:.6e}" if (band, fine) in found else "nan"
                                      for fine in dco.FINE_ENDS])

    # Rerun the band nearest 3.2 GHz at both fine ends with the bench's wire load and with twice it
    band = dco.nearest_band(rows)
    doubled = dco.wire_environment(env, folder / "fine_step" / "doubled", 2 * env["wire_cap"])
    period = 2 / sum(rows[band])
    ends_by_load = {}
    for name, load in (("single", env), ("doubled", doubled)):
        print(f"fine step: band {band} at both fine ends with wire_cap {load['wire_cap']:.3g} F", flush=True)
        ends_by_load[name] = run_batch(load, folder / "fine_step" / name,
                                       {(band, fine): period for fine in dco.FINE_ENDS}, periods=2)
        fine0, fine32 = (ends_by_load[name][(band, fine)] for fine in dco.FINE_ENDS)
        print(f"fine step: wire_cap {load['wire_cap']:.3g} F, band {band} from {fine0 / 1e9:.5f} to "
              f"{fine32 / 1e9:.5f} GHz, {dco.unit_step_hz(fine0, fine32) / 1e6:.4f} MHz a unit at 3.2 GHz",
              flush=True)
    steps = {name: dco.unit_step_hz(ends[(band, 0)], ends[(band, dco.FINE_UNITS)])
             for name, ends in ends_by_load.items()}
    spans_by_load = {name: ends[(band, 0)] - ends[(band, dco.FINE_UNITS)] for name, ends in ends_by_load.items()}

    # Report
    spans = [abs(fine0 - fine32) for fine0, fine32 in rows.values()]
    figures = {
        "fmin_ghz": min(found.values()) / 1e9,
        "fmax_ghz": max(found.values()) / 1e9,
        "overlap_min_pct": 100 * dco.overlap_min_of(rows),
        "span_max_mhz": dco.span_max_of(rows) / 1e6,
        "span_all_max_mhz": max(spans) / 1e6,
    }
    for carry in CARRIES:
        figures[f"overlap_{carry}_{carry + 1}_pct"] = 100 * dco.overlap(np.array([rows[carry], rows[carry + 1]]), 0)
    figures["fine_step_band"] = band
    figures["fine_step_mhz"] = steps["single"] / 1e6
    figures["fine_step_doubled_mhz"] = steps["doubled"] / 1e6
    figures["fine_step_wire_move_pct"] = dco.move_pct(steps["single"], steps["doubled"])
    figures["fine_span_wire_move_pct"] = dco.move_pct(spans_by_load["single"], spans_by_load["doubled"])
    figures["settings_run"] = len(found)
    figures["mosfets"] = count
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print_cpu_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, dco.MeasurementError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
