"""Model bench"""

import datetime
import itertools
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import band_table  # noqa: E402
import drift_runs  # noqa: E402
import jitter_runs  # noqa: E402
import lock_runs  # noqa: E402
from jujube import dco, measure, phase_detector, spice, tdc  # noqa: E402
from jujube.usage import print_cpu_minutes  # noqa: E402
from model import figures, loop, parameters  # noqa: E402

REFERENCE_HZ = 4e8
RATIO = 8
TARGET_HZ = RATIO * REFERENCE_HZ
STEP_PS = 2.0
LENGTHENINGS = 3
FASTEST_GUESS_S = 0.25e-9

# The slowest setting's period is guessed as this many times the fastest's. The three corners give 3.4
# to 3.9, and its run holds the measured period up to 4.5.
SLOWEST_RATIO = 3.5

# A ring run measures the period that ends at the third rising crossing of ph0, 2.31 periods after the
# start-up snapshot. Runs at guessed periods stop at 2.99 guessed periods. Runs at periods from a fit
# stop at 2.4, which holds a ring 4% slower than predicted, while the fits miss by under 1%.
GUESS_PERIODS = 2.99
FIT_PERIODS = 2.4

SPREAD = ((0, 0), (10, 32), (21, 0), (32, 32), (42, 0), (53, 32), (63, 32))
WINDOW = (-4, -3, -2, 0, 2, 3, 4)

# The curvature terms cannot follow the ring over the whole range, so the runs away
# from 3.2 GHz weigh a tenth and set the shape loosely, while the bit weights fit the window.
SPREAD_WEIGHT = 0.1

LOOP_FIGURES = ("proportional_latency_cycles", "integral_latency_cycles", "crossover_mhz", "margin_deg",
                "acquisition_crossover_mhz", "acquisition_margin_deg")


def ring_frequencies(env, folder, settings, held=FIT_PERIODS):
    """Frequencies of {(band, units): predicted period}, lengthening runs that hold too few periods."""
    found = {}
    pending = dict(settings)
    for attempt in range(LENGTHENINGS):
        decks = {}
        for (band, units), period in pending.items():
            stop = held * period * 2**attempt * 1e9
            decks[f"b{band:02d}f{units:02d}"] = dco.ring_deck(env, band, units, stop, step_ps=STEP_PS)
        spice.run_decks(decks, folder)
        retry = {}
        for (band, units), period in pending.items():
            data = spice.read_columns(Path(folder) / f"b{band:02d}f{units:02d}" / "ring.txt")
            try:
                found[(band, units)] = dco.frequency_of(data[:, 0], data[:, 1], env["vdd"] / 2, periods=1)
            except measure.MeasurementError:
                retry[(band, units)] = period
                continue
            print(f"ring: band {band}, {units} units at {found[(band, units)] / 1e9:.5f} GHz", flush=True)
        if not retry:
            return found
        print(f"ring: lengthening {len(retry)} runs", flush=True)
        pending = retry
    raise measure.MeasurementError(f"too few ring periods at {sorted(pending)}")


def fit_bands(env, folder):
    """Band fit, the check at a point it did not see, and the fine step at the target."""
    # Run the ends, the slowest guessed from the fastest
    found = ring_frequencies(env, folder, {(0, 0): FASTEST_GUESS_S}, held=GUESS_PERIODS)
    found.update(ring_frequencies(env, folder, {(63, 32): SLOWEST_RATIO / found[(0, 0)]}, held=GUESS_PERIODS))
    fastest, slowest = 1 / found[(0, 0)], 1 / found[(63, 32)]

    # Run the spread, with periods linear in capacitance between the ends
    def linear(band, units):
        return fastest + (slowest - fastest) * (band + units / 16) / (63 + 2)

    found.update(ring_frequencies(env, folder, {point: linear(*point) for point in SPREAD if point not in found}))
    guess = band_table.BandFit([(b, u, found[(b, u)]) for b, u in SPREAD], band_table.GUESS_TERMS)
    centre = guess.nearest_band(TARGET_HZ)
    print(f"ring: band {centre} lies nearest {TARGET_HZ / 1e9:g} GHz by the spread fit", flush=True)

    # Run the window around it, both fine ends of the centre, and one point left out
    bands = band_table.window(centre, WINDOW)
    window = {(band, (0, band_table.FINE_UNITS)[k % 2]) for k, band in enumerate(bands)}
    window |= {(centre, 0), (centre, band_table.FINE_UNITS)}
    left_out = [band for band in range(centre - 3, centre + 4) if band not in bands]
    check_band, check_units = band_table.check_point(guess, left_out, TARGET_HZ, taken=set(SPREAD))
    settings = {point: guess.period(*point)[0] for point in window if point not in found}
    settings[(check_band, check_units)] = guess.period(check_band, check_units)[0]
    found.update(ring_frequencies(env, folder, settings))

    # Fit every point but the check
    points = sorted(window | set(SPREAD))
    weights = [1.0 if point in window else SPREAD_WEIGHT for point in points]
    fit = band_table.BandFit([(b, u, found[(b, u)]) for b, u in points], weights=weights)
    check = band_table.check(fit, check_band, check_units, found[(check_band, check_units)])
    kf = band_table.fine_step(found[(centre, 0)], found[(centre, band_table.FINE_UNITS)], TARGET_HZ)
    print(f"ring: fit of {len(points)} runs, worst residual {fit.residual_hz(window) / 1e6:.2f} MHz in the window "
          f"and {fit.residual_hz(set(SPREAD) - window) / 1e6:.2f} MHz outside it; "
          f"band {check_band}, {check_units} units reads {check['measured_hz'] / 1e9:.5f} GHz "
          f"against {check['fitted_hz'] / 1e9:.5f} GHz fitted", flush=True)
    return {"fit": fit, "check": check, "kf_hz": kf, "centre": centre,
            "window_mhz": fit.residual_hz(window) / 1e6,
            "spread_mhz": fit.residual_hz(set(SPREAD) - window) / 1e6}


def fit_tdc(env, folder, band):
    """Stage delay, code-0 offset and wrap from the phase detector runs, the ring's stand-in at a band."""
    period = 1 / TARGET_HZ

    # Read the fit's taps soon after the edge, as the loop bench does
    offsets, codes = phase_detector.run_points(env, folder / "fit", phase_detector.FIT_DELTAS, band,
                                               read_after_s=phase_detector.FIT_READ_AFTER)
    stage, zero = tdc.fit_stage_delay(offsets, codes)
    print(f"phase detector: code 0 at {zero * 1e12:.2f} ps, {stage * 1e12:.3f} ps a stage", flush=True)

    rounds = itertools.count()

    # Read each wrap probe soon after the ring edge a period past its offset, the last edge that Late can
    # take, because the TDC's latches hold from Late's rise until its fall at the logic's read
    read_after = period + phase_detector.FIT_READ_AFTER

    def probe(deltas):
        measured, read = phase_detector.run_points(env, folder / f"wrap{next(rounds)}", deltas, band, prefix="w",
                                                   read_after_s=read_after)
        return list(zip(measured, read))

    low, high = phase_detector.find_wrap(probe, zero, stage, period, list(zip(offsets, codes)))
    print(f"wrap: between {low * 1e12:.2f} and {high * 1e12:.2f} ps", flush=True)
    return stage, zero, (low + high) / 2, high - low


def print_figures(results):
    """One name = value line a figure, the loop's latency and both gears first."""
    missing = [name for name in LOOP_FIGURES if name not in results]
    if missing:
        raise ValueError(f"the model gave no {', '.join(missing)}")
    names = LOOP_FIGURES + tuple(name for name in results if name not in LOOP_FIGURES)
    lines = [f"{name} = {results[name]:.6g}" for name in names]
    print("\n".join(lines))


def main():
    env = spice.corner_environment()
    folder = env["folder"]
    started = time.monotonic()
    print(f"model bench at {env['corner']}, {spice.jobs()} ngspice runs at once", flush=True)

    # Measure the blocks
    ring = fit_bands(env, folder / "ring")
    fit, check, kf = ring["fit"], ring["check"], ring["kf_hz"]
    stage, zero, wrap, wrap_width = fit_tdc(env, folder / "phase_detector", ring["centre"])

    # Write the parameter file
    made_by = (f"model bench (benches/model/bench.py) at {env['corner']}, schematic, "
               f"{datetime.date.today().isoformat()}")
    corner = parameters.Parameters(
        corner=env["corner"], made_by=made_by, reference_hz=REFERENCE_HZ, ratio=RATIO,
        table_hz=fit.table(), kf_hz=kf, stage_s=stage, zero_s=zero, wrap_s=wrap,
        dco_fit=dict(fit.as_record(), weights=[float(w) for w in fit.weights], centre_band=ring["centre"]),
        dco_check=check,
    )
    path = parameters.save(corner, folder / "model_parameters.json")
    print(f"parameters written to {path}", flush=True)

    # Run the model: lock from reset over the seeded starts at each reference and at both ends of the
    # tdc_offset range, each held past its lock
    model = parameters.load(path)
    started_survey = time.monotonic()
    surveys = figures.reference_survey(model)
    surveys.update(figures.offset_survey(model))
    for name, runs in surveys.items():
        locked = [run for run in runs if run.lock_edge is not None]
        worst = max(run.lock_time_s for run in runs)
        print(f"lock survey: {len(runs)} starts ({name}), {len(locked)} locked, worst {worst * 1e6:.3f} us, "
              f"{sum(run.fell for run in runs)} locks fell within {loop.HOLD_CHECK_CYCLES} cycles", flush=True)
    print(f"lock survey: runs took {time.monotonic() - started_survey:.1f} s", flush=True)
    results = figures.corner_figures(model, surveys=surveys)
    results.update({
        "kf_mhz": kf / 1e6,
        "stage_ps": stage * 1e12,
        "zero_ps": zero * 1e12,
        "wrap_ps": wrap * 1e12,
        "wrap_bracket_ps": wrap_width * 1e12,
        "fit_check_mhz": check["miss_hz"] / 1e6,
        "fit_check_pct": 100 * check["miss_share"],
        "fit_residual_window_mhz": ring["window_mhz"],
        "fit_residual_spread_mhz": ring["spread_mhz"],
        "centre_band": ring["centre"],
    })

    # Disturb a held lock, step the band while locked, and start from a preset at every phase
    results.update(lock_runs.relock_figures(model))
    results.update(lock_runs.band_step_figures(model))
    results.update(lock_runs.preset_figures(model))

    # Ramp supply and temperature while locked
    results.update(drift_runs.figures(env, folder / "drift", corner, ring))

    # Estimate the jitter from device noise
    results.update(jitter_runs.figures(env, folder / "noise", corner, ring))
    print_figures(results)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    print(f"bench_wall_s = {time.monotonic() - started:.0f}")
    print_cpu_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, band_table.BandTableError,
            phase_detector.PhaseDetectorError, tdc.DecodeError, parameters.ParameterError, loop.LoopError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
