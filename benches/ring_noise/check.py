#!/usr/bin/env python3
"""Ring noise estimate against seeded noise sources"""

import argparse
import concurrent.futures
import datetime
import json
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from jujube import dco, ring_noise, spice  # noqa: E402
from jujube.measure import MeasurementError  # noqa: E402

TARGET_HZ = 3.2e9
HOLD_S = 4e-12
STEP_PS = 2.0
CYCLES = 300
SETTLE_CYCLES = 3
SEEDS = (1, 2)
LAGS = np.arange(2, 41)


def corner_env(corner, folder, seed):
    """Header and cells for a corner of the locked limits, with its own seed."""
    table = spice.corners()
    if corner not in table:
        raise SystemExit(f"unknown corner {corner}; the limits hold {', '.join(table)}")
    entry = table[corner]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = spice.PDK_ROOT / f"asap7/models/ngspice/7nm_{entry['process'].upper()}.pm"
    if not models.is_file():
        raise spice.SimulationError(f"missing {models}")
    header = folder / f"header_seed{seed}.spice"
    header.write_text(
        f"* {corner}, written by benches/ring_noise/check.py\n"
        f".include {models}\n"
        f".option seed={seed}\n"
        f".temp {entry['temp']}\n"
        f".param vdd={entry['vdd']}\n"
        + "".join(f".param {name}={value}\n" for name, value in entry["params"].items())
    )
    cells = folder / "cells.spice"
    cells.write_text("* dco and clkbuf, copied by benches/ring_noise/check.py\n"
                     + "".join((ROOT / f"circuits/{cell}.sp").read_text() for cell in ("dco", "clkbuf")))
    return {
        "corner": corner, "header": header, "netlist": cells, "folder": folder,
        "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
        **{name: float(value) for name, value in entry["params"].items()},
    }


def noise_deck(env, band, units, stop_ns, gain):
    """The ring deck with a held Gaussian source driving each node through a transconductance."""
    nodes = " ".join(f"v(ph{k})" for k in range(dco.PHASES))
    sources = " ".join(f"v(n{k})" for k in range(dco.PHASES))
    extra = f"wrdata nodes.txt {nodes}\nwrdata sources.txt {sources}"
    deck = dco.ring_deck(env, band, units, stop_ns, extra=extra, step_ps=STEP_PS)
    lines = ["* Seeded noise, 1 V rms held for each interval, turned into current"]
    for k in range(dco.PHASES):
        lines.append(f"Vn{k} n{k} 0 dc 0 trrandom(2 {HOLD_S:g} 0 1 0)")
        lines.append(f"Gn{k} 0 ph{k} n{k} 0 {gain:.6e}")
    head, tail = deck.split("\n.control\n", 1)
    return head + "\n" + "\n".join(lines) + "\n\n.control\n" + tail


def finished(folder, name, deck):
    """Whether an earlier run of the same deck in folder ran to its end."""
    paths = [folder / f"{name}.sp", folder / f"{name}.log", folder / "nodes.txt", folder / "sources.txt"]
    if not all(path.is_file() for path in paths) or paths[0].read_text() != deck:
        return False
    log = paths[1].read_text(errors="replace").lower()
    return not any(phrase.lower() in log for phrase in spice.FAILURE_TEXT)


def crossing_table(path, vdd, cycles):
    """Crossing times of the sixteen edge types, cut to a common number of cycles."""
    data = spice.read_columns(path)
    types = ring_noise.crossings(data[:, 0], data[:, 1:], vdd / 2)
    count = min(len(times) for times in types)
    if count < cycles:
        raise MeasurementError(f"{path}: {count} cycles, expected {cycles}")
    return np.array([times[:cycles] for times in types])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_0p665v_105c")
    parser.add_argument("--out", default=str(ROOT / "build/ring_noise"))
    parser.add_argument("--doc", default=str(ROOT / "doc/ring_noise_check.md"))
    parser.add_argument("--reuse", action="store_true",
                        help="keep a transient whose deck is unchanged and whose earlier run finished")
    parser.add_argument("--doc-from", metavar="RESULTS",
                        help="write the document again from the results.json of an earlier check, running nothing")
    arguments = parser.parse_args()
    if arguments.doc_from:
        write_doc(Path(arguments.doc), json.loads(Path(arguments.doc_from).read_text()))
        print(f"written {arguments.doc} from {arguments.doc_from}", flush=True)
        return
    started = time.monotonic()
    folder = Path(arguments.out) / arguments.corner
    env = corner_env(arguments.corner, folder, SEEDS[0])
    print(f"ring noise check at {arguments.corner} in {folder}", flush=True)

    # Find the code nearest 3.2 GHz
    code = dco.nearest(env, folder / "nearest", TARGET_HZ, step_ps=STEP_PS)
    band, units = code["band"], code["fine"] + int(code["fraction"] >= 0.5)
    print(f"band {band}, {units} units", flush=True)

    # Estimate from the ISF and .noise
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    estimate = ring_noise.measure(env, folder / "estimate", band, units)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    estimate_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    period = 1 / estimate["frequency_hz"]
    isf = np.array(estimate["isf_rad_c"])
    print(f"estimate: white {estimate['white_rad2_hz']:.4g} rad^2 Hz, "
          f"flicker {estimate['flicker_rad2_hz2']:.4g} rad^2 Hz^2, {estimate_cpu:.0f} s CPU", flush=True)

    # Size the held sources from the node's cycle-average white noise
    density = estimate["node_white_a2_hz"]
    sigma = ring_noise.sigma_for(density, HOLD_S)
    predicted_white = dco.PHASES * ring_noise.colored_coefficient(
        isf, period, lambda f: ring_noise.held_density(f, sigma, HOLD_S))
    predicted_slope = predicted_white * period**3 / 2
    print(f"sources: {sigma * 1e6:.2f} uA rms held {HOLD_S * 1e12:g} ps, "
          f"predicted {np.sqrt(predicted_slope) * 1e15:.3f} fs rms a cycle", flush=True)

    # Run the quiet ring and the seeded ones
    stop_ns = (SETTLE_CYCLES + CYCLES + 1.5) * period * 1e9
    runs = {"quiet": (SEEDS[0], 0.0)} | {f"seed{seed}": (seed, sigma) for seed in SEEDS}
    decks = {name: noise_deck(corner_env(arguments.corner, folder, seed), band, units, stop_ns, gain)
             for name, (seed, gain) in runs.items()}
    kept = [name for name in decks if arguments.reuse and finished(folder / name, name, decks[name])]
    for name in kept:
        print(f"{name}: kept from an earlier check", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        futures = {name: pool.submit(spice.run_deck, deck, folder / name, name)
                   for name, deck in decks.items() if name not in kept}
        for name, future in futures.items():
            future.result()
            print(f"{name}: done", flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    transient_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # Timing errors against the quiet run, one value a cycle
    cycles = SETTLE_CYCLES + CYCLES
    quiet = crossing_table(folder / "quiet" / "nodes.txt", env["vdd"], cycles)
    measured, modelled, fits = [], [], []
    for seed in SEEDS:
        noisy = crossing_table(folder / f"seed{seed}" / "nodes.txt", env["vdd"], cycles)
        errors = (noisy - quiet)[:, SETTLE_CYCLES:].mean(axis=0)
        held = spice.read_columns(folder / f"seed{seed}" / "sources.txt")
        centres = np.arange(int(held[-1, 0] / HOLD_S)) * HOLD_S + HOLD_S / 2
        currents = np.column_stack([np.interp(centres, held[:, 0], held[:, 1 + k]) * sigma
                                    for k in range(dco.PHASES)])
        predicted = np.array([
            ring_noise.predicted_errors(isf, period, noisy[0], centres, currents, HOLD_S, row)
            for row in noisy[:, SETTLE_CYCLES:]
        ]).mean(axis=0)
        errors, predicted = errors - errors[0], predicted - predicted[0]
        slope = float(np.dot(predicted, errors) / np.dot(predicted, predicted))
        correlation = float(np.corrcoef(predicted, errors)[0, 1])
        fits.append((seed, slope, correlation, float(np.std(errors - predicted))))
        measured.append(errors)
        modelled.append(predicted)
        print(f"seed {seed}: measured over ISF realisation {slope:.3f}, correlation {correlation:.4f}", flush=True)
    measured_slope, measured_floor, _ = ring_noise.variance_slope(measured, LAGS)
    realised_slope, _, _ = ring_noise.variance_slope(modelled, LAGS)
    ratio = measured_slope / predicted_slope
    print(f"variance growth: measured {measured_slope:.4g}, realisation {realised_slope:.4g}, "
          f"spectrum {predicted_slope:.4g} s^2 a cycle; measured over spectrum {ratio:.3f}", flush=True)

    # Write the record
    record = {
        "corner": arguments.corner, "band": band, "units": units, "estimate": estimate,
        "estimate_cpu": estimate_cpu, "transient_cpu": transient_cpu, "sigma": sigma, "density": density,
        "predicted_white": predicted_white, "predicted_slope": predicted_slope,
        "measured_slope": measured_slope, "measured_floor": measured_floor, "realised_slope": realised_slope,
        "fits": fits, "period": period, "stop_ns": stop_ns, "kept": kept,
        "wall": time.monotonic() - started, "date": datetime.date.today().isoformat(),
    }
    (folder / "results.json").write_text(json.dumps(record, indent=1, default=float))
    write_doc(Path(arguments.doc), record)
    print(f"written {arguments.doc}", flush=True)
    print(f"ratio = {ratio:.4f}")


def write_doc(path, result):
    estimate = result["estimate"]
    period = result["period"]
    per_cycle = np.sqrt(result["predicted_slope"]) * 1e15
    measured = np.sqrt(result["measured_slope"]) * 1e15
    realised = np.sqrt(result["realised_slope"]) * 1e15
    ratio = result["measured_slope"] / result["predicted_slope"]
    stationary = dco.PHASES * ring_noise.colored_coefficient(
        np.array(estimate["isf_rad_c"]), period, lambda f: np.full_like(f, estimate["node_white_a2_hz"]))
    kept = result["kept"]
    if len(kept) == len(SEEDS) + 1:
        transients = ". The three transients were kept from earlier runs of the same decks (`--reuse`)"
    elif kept:
        transients = (f". The transients {', '.join(kept)} were kept from earlier runs of the same decks "
                      f"(`--reuse`), and the others took {result['transient_cpu']:.0f} s")
    else:
        transients = f", the three transients {result['transient_cpu']:.0f} s"
    rows = "\n".join(
        f"| {seed} | {slope:.3f} | {correlation:.4f} | {residual * 1e15:.2f} |"
        for seed, slope, correlation, residual in result["fits"])
    text = f"""Generated by `make ring-noise-check` (`python3 benches/ring_noise/check.py --corner {result['corner']}`). Do not edit by hand.

# Ring noise check

The model takes the ring's random phase noise from an estimate (`jujube/ring_noise.py`). Charge kicks in one transient give the impulse sensitivity function (ISF) of a ring node, and .noise at the cycle's bias points gives the device noise. ngspice's devices are silent in transient, so this check puts seeded noise sources into a transient of the same ring and compares the timing error that builds up with what the ISF predicts for the same spectrum. It covers the white part only, because `trrandom` draws white samples. You run it with `make ring-noise-check`, and it is not part of CI.

Every figure below comes from one run of the check at {result['corner']} on {result['date']}, on the schematic.

## Setup

The ring runs free with its eight clkbuf loads, at band {result['band']} with {result['units']} fine units on ({1e-9 / period:.4f} GHz), the code that `jujube/dco.py` finds nearest 3.2 GHz in the same run. Each ring node has its own held Gaussian source. A `trrandom` voltage of 1 V rms, redrawn every {HOLD_S * 1e12:g} ps, drives a transconductance of {result['sigma'] * 1e6:.3f} uA/V into the node.

A source that holds each value for T_hold has the one-sided spectrum 2 sigma^2 T_hold sinc^2(pi f T_hold), because its samples are independent rectangles of width T_hold. Its level at low frequency is therefore 2 sigma^2 T_hold, and it falls if you shorten the hold time at the same sigma. The sources are sized for {result['density']:.4g} A^2/Hz, the node's white drain-current noise from .noise averaged over the cycle and summed over its four ring devices. The kit's model cards set no noise parameters, so BSIM-CMG's defaults apply. Each held charge is then about {result['sigma'] * HOLD_S * 1e18:.1f} aC, far below the 0.2 fC kicks that the ISF was measured with, while the timing error stays far above ngspice's own timing noise of about 1 fs.

The estimate measures the ISF with the model bench's own kick schedule (`jujube/ring_noise.py`): {estimate['kicks']} charge kicks of {ring_noise.CHARGE_C * 1e15:g} fC in one transient, each on the phase point {ring_noise.ORDER_STEP} of {ring_noise.POINTS} on from the one before and {ring_noise.SPACING_PERIODS:g} to 0.88 periods after it, with the crossings within {ring_noise.RECOVERY_PERIODS:g} periods after a kick left out of the fit.

For white frequency noise S_phi(f) = W / f^2, the variance of the timing error grows with the delay tau as W tau / (2 f0^2), which is W T^3 / 2 a cycle. W for the held sources is summed over the ISF's harmonics with the sinc^2 spectrum. Three runs of {CYCLES} cycles ({result['stop_ns']:.1f} ns at a {STEP_PS:g} ps step) are made, a quiet one with the transconductance at zero, so that it has the same breakpoints, and seeds {' and '.join(str(seed) for seed in SEEDS)}. The timing error of a cycle is the noisy crossing minus the quiet one, averaged over the sixteen crossing types (eight nodes, both edges). Its variance is fitted as a line over lags of {LAGS[0]} to {LAGS[-1]} cycles, pooled over both seeds.

## Results

| quantity | value |
|---|---|
| white term of the estimate, all devices | {estimate['white_rad2_hz']:.4g} rad^2 Hz |
| flicker term of the estimate, all devices | {estimate['flicker_rad2_hz2']:.4g} rad^2 Hz^2 |
| ISF rms of a stage output | {estimate['isf_rms']['stage output']:.4g} rad/C |
| W for the cycle-average node noise, flat | {stationary:.4g} rad^2 Hz |
| W for the held sources, predicted | {result['predicted_white']:.4g} rad^2 Hz |
| growth of the timing error, predicted from the spectrum | {per_cycle:.1f} fs rms a cycle |
| growth of the timing error, measured in the transient | {measured:.1f} fs rms a cycle |
| growth of the timing error, ISF applied to the drawn samples | {realised:.1f} fs rms a cycle |
| measured over predicted, in variance | {ratio:.3f} |

The measured growth of the variance is {abs(100 * (ratio - 1)):.0f}% {'above' if ratio > 1 else 'below'} the prediction from the spectrum. The third growth figure applies the ISF to the very samples that each run drew, so it separates the spread of a finite record from an error of the ISF. It is {result['realised_slope'] / result['predicted_slope']:.3f} of the spectrum's prediction, so most of the difference comes from the length of the record. Each seed's measured timing error was also regressed on that prediction, cycle by cycle.

| seed | measured over ISF prediction | correlation | rms difference (fs) |
|---|---|---|---|
{rows}

The model's white term is {estimate['white_rad2_hz'] / stationary:.2f} times the flat figure above, since the real device noise follows the bias over the cycle and the estimate weighs it point by point (it also holds the bank switches). That weighting is not checked here, because a held source cannot follow the cycle. The estimate took {result['estimate_cpu']:.0f} s of CPU{transients}. This run of the check took {result['wall'] / 60:.1f} minutes of wall time.
"""
    path.write_text(text)


if __name__ == "__main__":
    main()
