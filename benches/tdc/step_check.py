"""TDC code against the maximum step"""

import argparse
import concurrent.futures
import importlib.util
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from jujube import cosim, dco, measure, spice, tdc  # noqa: E402
from jujube.phase_detector import fit_phase_detector  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Load the benches by path, since both modules are named bench
bench = load("tdc_bench", "benches/tdc/bench.py")
loop = load("loop_bench", "benches/loop/bench.py")
ring = load("ring_step_check", "benches/dco/step_check.py")

REFERENCE_PS = 1.0
STEPS_PS = (1.0, 2.0, 3.0, 4.0)
TOLERANCE_CODES = 1

# Loop deck runs: the first position runs whole reference cycles through the logic, the rest stop once the taps
# hold their first code. Only the first code of a run is judged, since later ones also carry the ring's phase
# drift from its frequency error. A ring edge later than this share of a period is left out, because the
# resampler can take the edge a period earlier.
LOOP_CYCLES = 3
LOOP_REACH = 0.85

# The ring runs alone this long in the loop deck at each step, and its first two edges carry the start-up
RING_STOP = 6e-9
RING_SKIP = 2

# Late in stages past the fitted end of code 0, spread over the chain and off the stage boundaries
POSITIONS = (5.3, 12.5, 19.7, 26.2)


class StepCheckError(ValueError):
    pass


def code_errors(codes, reference=REFERENCE_PS, stages=tdc.STAGES):
    """Largest code difference from the reference step's run over the same delays, for each other step.

    codes maps a step in ps to its list of codes, or to None where the run failed, which gets None.
    """
    if codes.get(reference) is None:
        raise StepCheckError(f"no codes at the reference step of {reference:g} ps")
    base = codes[reference]
    for step, read in codes.items():
        if read is None:
            continue
        if len(read) != len(base) or not read:
            raise StepCheckError(f"{step:g} ps holds {len(read)} codes against {len(base)}")
        for code in read:
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= stages:
                raise StepCheckError(f"{step:g} ps holds the code {code!r}")
    errors = {}
    for step, read in sorted(codes.items()):
        if step == reference:
            continue
        errors[step] = None if read is None else max(abs(int(a) - int(b)) for a, b in zip(read, base))
    return errors


def largest_agreeing(errors, tolerance=TOLERANCE_CODES):
    """Largest step whose code error and every smaller step's lie within the tolerance, or None."""
    if not errors:
        raise StepCheckError("no step to compare")
    chosen = None
    for step in sorted(errors):
        error = errors[step]
        if error is None or not math.isfinite(error) or error > tolerance:
            break
        chosen = step
    return chosen


def late_delays(zero, stage, skew, positions=POSITIONS):
    """Source delays of Late in ps that put it the given stages past the end of code 0 at the ports."""
    if not (math.isfinite(zero) and math.isfinite(skew) and math.isfinite(stage) and stage > 0):
        raise StepCheckError(f"bad fit: zero {zero!r}, stage {stage!r}, skew {skew!r}")
    return [(zero - skew + position * stage) * 1e12 for position in positions]


def run_step(env, folder, delays_ps, step_ps):
    """Port delays, codes, patterns and time points of one run, or the reason it failed."""
    name = f"step{step_ps:g}ps"
    pulses = [(delay * 1e-12, bench.HIGH) for delay in delays_ps]
    deck = bench.deck(env, pulses, f"step check at {step_ps:g} ps", step=step_ps * 1e-12)
    try:
        values = spice.run_deck(deck, folder / name, name, expect=bench.expected(len(pulses)))
        cycles = bench.read_cycles(values, len(pulses), env["vdd"])
    except (spice.SimulationError, tdc.DecodeError) as error:
        return None, str(error)
    points = sum(1 for _ in open(folder / name / "waves.txt"))
    return {"delays": [cycle[0] for cycle in cycles], "codes": [cycle[1] for cycle in cycles],
            "bits": [cycle[2] for cycle in cycles], "points": points}, None


def fit_chain(env, folder):
    """Stage delay, end of code 0 and source-to-port skew from the bench's sweep at the reference step."""
    high_ps = bench.HIGH * 1e12
    decks = {name: bench.deck(env, [(delay * 1e-12, bench.HIGH) for delay in delays], name,
                              step=REFERENCE_PS * 1e-12)
             for name, delays in bench.SWEEP_DECKS.items()}
    expect = {name: bench.expected(len(delays)) for name, delays in bench.SWEEP_DECKS.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        futures = {name: pool.submit(spice.run_deck, deck, folder / name, name, 3600, expect[name])
                   for name, deck in decks.items()}
        values = {name: future.result() for name, future in futures.items()}
    points, skews = [], []
    for name, delays in bench.SWEEP_DECKS.items():
        cycles = bench.read_cycles(values[name], len(delays), env["vdd"])
        points += [(cycle[0], cycle[1]) for cycle in cycles]
        skews += [cycle[0] - delay * 1e-12 for cycle, delay in zip(cycles, delays)]
    stage, zero = tdc.fit_stage_delay([point[0] for point in points], [point[1] for point in points])
    print(f"sweep at {REFERENCE_PS:g} ps, Late {high_ps:g} ps wide: "
          + ", ".join(f"{delay * 1e12:.1f} ps code {code}" for delay, code in sorted(points)), flush=True)
    return stage, zero, float(np.mean(skews))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_run(env, folder, fit, voltages, parameters, first_edge, stop, step_ps, xtrtol=None):
    """Waveforms, ngspice CPU seconds and the reason it failed, if it did, of one loop deck at a maximum step.

    xtrtol None leaves ngspice's own reduction of trtol to 1 for the XSPICE devices.
    """
    probes = " ".join(["v(xip.ph0)", "v(xip.late)"] + [f"v(q{k})" for k in range(loop.TAPS)])
    program = cosim.build(folder, parameters)
    loop.MAX_STEP_PS = step_ps
    loop.XTRTOL = xtrtol
    deck = loop.loop_deck(env, fit, voltages, first_edge, program.name, stop, [f"wrdata taps.txt {probes}"])
    started = children_cpu()
    try:
        spice.run_deck(deck, folder, "loop")
    except spice.SimulationError as error:
        return None, None, str(error)
    return spice.read_columns(folder / "taps.txt"), children_cpu() - started, None


def loop_code(env, wave, first_edge):
    """Ring edge after the reference edge and the count the taps hold once Late has risen."""
    time_s, ph0, late, taps = wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3:]
    edges = measure.rising_edges(time_s, ph0, env["vdd"] / 2)
    later = edges[edges > first_edge]
    if later.size == 0:
        raise measure.MeasurementError("no ring edge after the reference edge")
    count = loop.tap_code(time_s, late, taps, first_edge, env["vdd"])
    if count is None:
        raise measure.MeasurementError("the run ends before the taps are read")
    return float(later[0] - first_edge), count


def cycle_codes(env, folder, cycles):
    """Reference edges at ref_clk and the logic's count at each, from a run of whole cycles."""
    wave = spice.read_columns(folder / "loop_wave.txt")
    edges = measure.rising_edges(wave[:, 0], wave[:, 2], env["vdd"] / 2)
    if edges.size != cycles + 1:
        raise measure.MeasurementError(f"{edges.size} reference edges in a run of {cycles} cycles")
    codes = loop.codes_at(cosim.read_cycle_log(folder / "cycles.txt"), edges[:-1])
    return edges, [int(code) + loop.OFFSET for code in codes]


def chosen_steps(text, reference=REFERENCE_PS):
    """Steps in ps from a comma-separated list, sorted, which must hold the reference step."""
    try:
        steps = sorted({float(item) for item in text.split(",")})
    except ValueError:
        raise StepCheckError(f"steps {text!r} are not a list of numbers") from None
    if any(not math.isfinite(step) or step <= 0 for step in steps):
        raise StepCheckError(f"steps {text!r} hold a step that is not positive")
    if reference not in steps:
        raise StepCheckError(f"steps {text!r} leave out the reference step of {reference:g} ps")
    return tuple(steps)


def step_xtrtol(step, xtrtol, reference=REFERENCE_PS):
    """Trtol kept for the XSPICE devices at a step, None for ngspice's own, which the reference always runs."""
    return None if step == reference else xtrtol


def step_label(step, xtrtol, reference=REFERENCE_PS):
    label = f"step{step:g}ps"
    tolerance = step_xtrtol(step, xtrtol, reference)
    return label if tolerance is None else f"{label}_xtrtol{tolerance:g}"


def loop_fit(env, folder, code):
    """Band and fine code of the loop deck, fitted as the loop bench does at its own step unless given."""
    if code is not None:
        band, fine = code
        if not (0 <= band < dco.BANDS and 0 <= fine < dco.FINE_UNITS):
            raise StepCheckError(f"band {band} or fine {fine} out of range")
        print(f"loop deck: band {band} and fine {fine} as given, no fit", flush=True)
        return {"band": band, "fine": fine, "fraction": 0.0}
    return dco.nearest(env, folder / "fit", target_hz=loop.RATIO / loop.REFERENCE_PERIOD, step_ps=loop.MAX_STEP_PS)


def loop_check(env, folder, steps=STEPS_PS, xtrtol=None, code=None):
    """Tap counts in the loop deck at each step, at the same reference edges, and the logic's codes."""
    # Fit and preset the ring as the loop bench does, at its own step
    fit = loop_fit(env, folder, code)
    voltages, period = loop.preset_snapshot(env, folder / "preset", fit["band"], fit["fine"])
    zero, stage = fit_phase_detector(env, folder / "phase_detector", fit["band"])
    parameters = loop.preset_parameters(fit)
    print(f"loop deck: band {fit['band']}, fine {fit['fine']}, ring period {period * 1e12:.2f} ps, phase detector "
          f"code 0 at {zero * 1e12:.1f} ps, {stage * 1e12:.2f} ps a code", flush=True)

    # Run the ring alone at each step, with the reference edge past the end of the run
    edges, frequencies = {}, {}
    for step in steps:
        tolerance = step_xtrtol(step, xtrtol)
        wave, cpu, reason = loop_run(env, folder / f"ring_{step_label(step, xtrtol)}", fit, voltages, parameters,
                                     RING_STOP + 1e-9, RING_STOP, step, tolerance)
        if wave is None:
            raise StepCheckError(f"ring run at {step:g} ps failed: {reason}")
        edges[step] = measure.rising_edges(wave[:, 0], wave[:, 1], env["vdd"] / 2)
        frequencies[step] = dco.frequency_of(wave[:, 0], wave[:, 1], env["vdd"] / 2, skip=RING_SKIP)
        trtol = "" if tolerance is None else f", xtrtol {tolerance:g}"
        print(f"loop deck {step:g} ps{trtol}: ring alone at {frequencies[step] / 1e9:.6f} GHz, {wave.shape[0]} points, "
              f"{cpu:.0f} s CPU, first edges " + " ".join(f"{edge * 1e12:.2f}" for edge in edges[step][:4])
              + " ps", flush=True)
    for step in steps:
        print(f"loop_f_{step_label(step, xtrtol)}_ghz = {frequencies[step] / 1e9:.6f}")
    for step, error in ring.step_errors(frequencies).items():
        print(f"loop_error_{step_label(step, xtrtol)}_pct = {error:.4f}")

    # Pick for each position the ring edge after 2.5 periods that leaves the reference edge clear of the start
    placements = []
    for position in POSITIONS:
        delta = zero + position * stage
        if delta > LOOP_REACH * period:
            print(f"loop deck: {position:g} stages ({delta * 1e12:.1f} ps) lies past {LOOP_REACH:g} of a period, "
                  "left out", flush=True)
            continue
        usable = np.nonzero((edges[REFERENCE_PS] >= 2.5 * period)
                            & (edges[REFERENCE_PS] - delta >= loop.FIRST_EDGE_MIN))[0]
        if usable.size == 0:
            raise StepCheckError(f"no ring edge in {RING_STOP * 1e9:.2f} ns places {position:g} stages")
        placements.append((position, delta, int(usable[0])))
    if not placements:
        raise StepCheckError("no position lies inside a ring period")

    # Keep the same ring edge at every step, which the start-up can shift by some picoseconds
    last = max(index for _, _, index in placements)
    for step, found in edges.items():
        if found.size <= last or np.any(np.abs(found[:last + 1] - edges[REFERENCE_PS][:last + 1]) > period / 4):
            raise StepCheckError(f"the ring edges at {step:g} ps do not pair with those at {REFERENCE_PS:g} ps")

    # Run every placement at every step, the first through whole cycles
    counts, logic, failed = {}, {}, {}
    for number, (position, delta, index) in enumerate(placements):
        whole = number == 0
        label = f"{position:g}".replace(".", "p")
        for step in steps:
            first_edge = float(edges[step][index] - delta)
            stop = first_edge + (LOOP_CYCLES * loop.REFERENCE_PERIOD + 0.3e-9 if whole else delta + loop.AIM_STOP)
            run_folder = folder / f"at{label}_{step_label(step, xtrtol)}"
            wave, cpu, reason = loop_run(env, run_folder, fit, voltages, parameters, first_edge, stop, step,
                                         step_xtrtol(step, xtrtol))
            if wave is None:
                failed[step] = reason
                counts.setdefault(step, []).append(None)
                print(f"loop deck {step:g} ps, {position:g} stages: failed: {reason}", flush=True)
                continue
            edge, count = loop_code(env, wave, first_edge)
            counts.setdefault(step, []).append(count)
            text = ""
            if whole:
                reference, codes = cycle_codes(env, run_folder, LOOP_CYCLES)
                logic[step] = codes
                text = (f", reference edges {' '.join(f'{time * 1e9:.5f}' for time in reference)} ns, logic counts "
                        + " ".join(str(code) for code in codes))
            print(f"loop deck {step:g} ps, {position:g} stages: reference edge {first_edge * 1e12:.3f} ps, ring "
                  f"edge {edge * 1e12:.3f} ps later, count {count}, {wave.shape[0]} points, {cpu:.0f} s CPU{text}",
                  flush=True)
    return placements, counts, logic, failed


def loop_main(env, folder, steps=STEPS_PS, xtrtol=None, code=None):
    placements, counts, logic, failed = loop_check(env, folder, steps, xtrtol, code)
    complete = {step: None if any(count is None for count in read) else read for step, read in counts.items()}
    errors = code_errors(complete)
    logic_errors = code_errors({step: logic.get(step) for step in steps})
    for step, read in counts.items():
        for (position, _, _), count in zip(placements, read):
            if count is not None:
                label = f"{position:g}".replace(".", "p")
                print(f"loop_count_{label}_{step_label(step, xtrtol)} = {count}")
    for step, error in errors.items():
        if error is not None:
            print(f"loop_code_error_{step_label(step, xtrtol)} = {error}")
    for step, error in logic_errors.items():
        if error is not None:
            print(f"logic_code_error_{step_label(step, xtrtol)} = {error}")
    chosen = largest_agreeing(errors)
    if chosen is None:
        print(f"no step above {REFERENCE_PS:g} ps agrees within {TOLERANCE_CODES} code in the loop deck", flush=True)
    else:
        print(f"loop_largest_step_ps = {chosen:g}")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true", help="read the taps in the loop deck instead of the bench's")
    parser.add_argument("--steps", help="loop deck only: comma-separated steps in ps, holding the 1 ps reference")
    parser.add_argument("--xtrtol", type=float, help="loop deck only: trtol kept for the XSPICE devices above 1 ps")
    parser.add_argument("--band", type=int, help="loop deck only: band to run instead of the fitted one")
    parser.add_argument("--fine", type=int, help="loop deck only: fine code to run instead of the fitted one")
    arguments = parser.parse_args()
    loop_only = (arguments.steps, arguments.xtrtol, arguments.band, arguments.fine)
    if not arguments.loop and any(value is not None for value in loop_only):
        parser.error("--steps, --xtrtol, --band and --fine need --loop")
    if (arguments.band is None) != (arguments.fine is None):
        parser.error("--band and --fine go together")
    if arguments.xtrtol is not None and not arguments.xtrtol >= 1:
        parser.error(f"--xtrtol {arguments.xtrtol:g} is below 1")
    steps = STEPS_PS if arguments.steps is None else chosen_steps(arguments.steps)
    env = spice.corner_environment()
    folder = env["folder"] / "step_check"
    if arguments.loop:
        code = None if arguments.band is None else (arguments.band, arguments.fine)
        trtol = "" if arguments.xtrtol is None else f", xtrtol {arguments.xtrtol:g} above {REFERENCE_PS:g} ps"
        print(f"tdc step check in the loop deck at {env['corner']}, steps "
              + ", ".join(f"{step:g}" for step in steps) + f" ps{trtol}", flush=True)
        return loop_main(env, folder / "loop", steps, arguments.xtrtol, code)
    print(f"tdc step check at {env['corner']}, {spice.jobs()} parallel runs", flush=True)

    # Fit the chain at the reference step
    stage, zero, skew = fit_chain(env, folder / "sweep")
    print(f"stage {stage * 1e12:.3f} ps, code 0 ends at {zero * 1e12:.2f} ps, skew {skew * 1e12:.2f} ps",
          flush=True)

    # Run the same Late delays at every step
    delays = late_delays(zero, stage, skew)
    print("Late source delays " + ", ".join(f"{delay:.2f} ps" for delay in delays), flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        futures = {step: pool.submit(run_step, env, folder, delays, step) for step in STEPS_PS}
        runs = {step: future.result() for step, future in futures.items()}

    # Compare the codes with the reference step's
    failed = {step: reason for step, (_, reason) in runs.items() if reason}
    for step, reason in failed.items():
        print(f"{step:g} ps failed: {reason}", flush=True)
    if REFERENCE_PS in failed:
        raise StepCheckError(f"the reference run at {REFERENCE_PS:g} ps failed")
    for step, (run, _) in runs.items():
        if run is None:
            continue
        for position, delay, code, bits in zip(POSITIONS, run["delays"], run["codes"], run["bits"]):
            print(f"{step:g} ps: {position:g} stages, port delay {delay * 1e12:.2f} ps, code {code:2d}, "
                  f"q[0:31] {tdc.pattern(bits)}", flush=True)
    errors = code_errors({step: None if run is None else run["codes"] for step, (run, _) in runs.items()})

    print(f"stage_ps = {stage * 1e12:.4f}")
    print(f"zero_code_delay_ps = {zero * 1e12:.3f}")
    for step, (run, _) in runs.items():
        if run is None:
            continue
        for position, code in zip(POSITIONS, run["codes"]):
            label = f"{position:g}".replace(".", "p")
            print(f"code_{label}_step{step:g}ps = {code}")
        print(f"points_step{step:g}ps = {run['points']}")
    for step, error in errors.items():
        if error is not None:
            print(f"code_error_step{step:g}ps = {error}")
    chosen = largest_agreeing(errors)
    if chosen is None:
        print(f"no step above {REFERENCE_PS:g} ps agrees within {TOLERANCE_CODES} code", flush=True)
    else:
        print(f"largest_step_ps = {chosen:g}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, tdc.DecodeError, ValueError) as error:
        print(f"tdc step check failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
