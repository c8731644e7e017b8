"""Closed loop on transistors"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from jujube import agreement, cosim, dco, measure, netlist, spice, tdc
from jujube.phase_detector import fit_phase_detector, reference_source
from jujube.usage import cpu_minutes, print_cpu_minutes
from model import loop as model_loop

REFERENCE_PERIOD = 2.5e-9
RATIO = 8
MAX_CYCLES = 55
HELD_CYCLES = 20
SPARE_CYCLES = 3
OFFSET = 16
STEP_CODES = 9
STEP_LOW = 8
STEP_HIGH = 12
AIM_RUNS = 3
AIM_READ = 0.1e-9
AIM_STOP = 0.25e-9
AIM_TRUST = 4
FIRST_EDGE_MIN = 0.3e-9
REFINE_PERIODS = 2
REFINE_WALKS = 2
WINDOW = 3
TAPS = 32
PHASES = 8
# 3 ps keeps the ring within 0.06% and the TDC within one code of 1 ps (doc/notes/loop-step-check.md)
MAX_STEP_PS = 3.0
# Keep trtol at its default of 7, since ngspice drops it to 1 for any deck with XSPICE devices, which costs
# up to a third more time points at 3 ps for no change in code (doc/notes/loop-step-check.md)
XTRTOL = 7
# Converge each point to 0.1 mV rather than ngspice's 1 uV, which takes about a tenth fewer solver iterations and
# moves the ring's frequency by 0.0003% (doc/notes/loop-step-check.md)
VNTOL = 1e-4
LOAD = "20f"
TOP = Path(__file__).resolve().parents[2] / "circuits/top/analog.sp"


def refine_pair(frequencies, low, target_hz):
    """Fine units at the target from the runs at low and low + 1, their step in Hz, and the pair to run next.

    The next pair is one count lower or higher when the target lies outside this one, or None when it lies
    inside or the bank ends there.
    """
    high_count = low + 1
    low_hz, high_hz = frequencies[low], frequencies[high_count]
    step = low_hz - high_hz
    if not (np.isfinite(step) and step > 0):
        raise measure.MeasurementError(f"fine {low} and {high_count} read {low_hz:.6g} and {high_hz:.6g} Hz")
    units = low + (low_hz - target_hz) / step
    if units < low and low > 0:
        return units, step, low - 1
    if units >= high_count and high_count < dco.FINE_UNITS:
        return units, step, high_count
    return units, step, None


def refine(env, folder, fit, target_hz):
    """Fraction between the two fine counts around the target, from runs at the loop's step.

    The pair starts at the searched count and walks a count at a time, up to REFINE_WALKS times, while the
    target lies outside it, so that the chosen count is always one that ran. Each run writes every ring
    phase, so the preset can be taken from the run at the chosen count.
    """
    stop = dco.stop_for(dco.PERIOD_MARGIN / target_hz, periods=REFINE_PERIODS)
    frequencies, low, tried = {}, fit["fine"], set()
    while True:
        # Run the counts of the pair not yet run
        tried.add(low)
        decks = {f"fine{count}": dco.ring_deck(env, fit["band"], count, stop, extra=phase_writer(),
                                               step_ps=MAX_STEP_PS)
                 for count in (low, low + 1) if count not in frequencies}
        spice.run_decks(decks, folder)
        for name in decks:
            frequencies[int(name[4:])] = dco.frequency_from_file(Path(folder) / name / "ring.txt", env["vdd"])

        # Interpolate, or walk the pair towards the target
        units, step, following = refine_pair(frequencies, low, target_hz)
        if following is None or following in tried or len(tried) > REFINE_WALKS:
            break
        print(f"refine: target at {units:.3f} units lies outside fine {low} and {low + 1}", flush=True)
        low = following

    units = min(max(units, 0.0), dco.FINE_UNITS - 1e-3)
    print(f"refine: fine {low} at {frequencies[low] / 1e9:.5f} GHz, fine {low + 1} at "
          f"{frequencies[low + 1] / 1e9:.5f} GHz, target at {units:.3f} units", flush=True)
    return dict(fit, fine=int(units), fraction=units - int(units), kf_hz=step, refined=tuple(sorted(frequencies)))


def phase_writer():
    names = " ".join(f"v(ph{k})" for k in range(PHASES))
    return f"wrdata phases.txt {names}"


def snapshot(path, vdd):
    """Ring node voltages at the last rising crossing of phase 0 but one, and the ring period.

    The period is the mean of up to three of the last periods, leaving out
    the first one, which start-up lengthens.
    """
    data = spice.read_columns(path)
    time_s, phases = data[:, 0], data[:, 1:]
    if phases.shape[1] != PHASES:
        raise measure.MeasurementError(f"{path} holds {phases.shape[1]} phases, expected {PHASES}")
    crossings = measure.rising_edges(time_s, phases[:, 0], vdd / 2)
    if crossings.size < 4:
        raise measure.MeasurementError(f"{path}: ring run holds too few periods")
    period = float(np.mean(np.diff(crossings[max(1, crossings.size - 4):])))
    voltages = [float(np.interp(crossings[-2], time_s, phases[:, k])) for k in range(PHASES)]
    return voltages, period


def preset_snapshot(env, folder, band, fine_count):
    """Ring node voltages at a rising crossing of phase 0, and the ring period."""
    deck = dco.ring_deck(env, band, fine_count, 2.5, extra=phase_writer())
    spice.run_deck(deck, folder, "preset")
    return snapshot(Path(folder) / "phases.txt", env["vdd"])


def refined_preset(env, folder, fit):
    """Preset from the refine run at the chosen fine count, or from a run of its own when refine ran another."""
    if fit["fine"] in fit["refined"]:
        return snapshot(Path(folder) / "refine" / f"fine{fit['fine']}" / "phases.txt", env["vdd"])
    return preset_snapshot(env, Path(folder) / "preset", fit["band"], fit["fine"])


def loop_deck(env, fit, voltages, first_edge, vvp, stop_s, extra=()):
    q = " ".join(f"q{k}" for k in range(TAPS))
    band = " ".join(f"band{k}" for k in range(6))
    fine = " ".join(f"fine{k}" for k in range(32))
    ic = " ".join(f"v(xip.ph{k})={value:.5f}" for k, value in enumerate(voltages))
    lines = [
        f"jujube-strobe closed loop, band {fit['band']}, fine {fit['fine']} + {fit['fraction']:.3f}",
        spice.prelude(env).rstrip(),
        f".include {TOP}",
        "Vdd vdd 0 {vdd}",
        "Vdda vdda 0 {vdd}",
        reference_source(first_edge),
        f"Xip ref_in ref_clk {q} {band} {fine} presc_en count_clk clk0 clk90 vdda vdd 0 jujube_strobe_analog",
        "* PHY loads",
        f"Cclk0 clk0 0 {LOAD}",
        f"Cclk90 clk90 0 {LOAD}",
        cosim.count_pin("count_clk"),
        "* Logic, which resets itself at time zero",
        cosim.instance(
            "logic",
            ["ref_clk", "vdd"] + [f"q{k}" for k in range(TAPS)] + ["count_clk"],
            [f"band{k}" for k in range(6)] + [f"fine{k}" for k in range(32)] + ["presc_en"],
            env["vdd"],
            18,
            vvp,
            cycle_log="cycles.txt",
        ),
        "* Ring preset from a short run. The rest starts at 0 V with uic and settles before the first",
        "* reference edge, because ngspice finds no operating point for the bank nets and latches.",
        f".ic {ic}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"option vntol={VNTOL:g}",
        *([] if XTRTOL is None else [f"option xtrtol={XTRTOL:g}"]),
        f"tran {MAX_STEP_PS:g}p {stop_s * 1e9:.4f}n 0 {MAX_STEP_PS:g}p uic",
        "wrdata loop_wave.txt v(clk0) v(ref_clk)",
        *extra,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tap_code(time_s, late, taps, after_s, vdd):
    """Decoded count of the taps AIM_READ after Late's first rise past after_s, or None if the run ends first."""
    rises = measure.rising_edges(time_s, late, vdd / 2)
    rises = rises[rises > after_s]
    if rises.size == 0 or rises[0] + AIM_READ > time_s[-1]:
        return None
    levels = [float(np.interp(rises[0] + AIM_READ, time_s, taps[:, k])) for k in range(TAPS)]
    return tdc.decode(tdc.bits_of(levels, vdd))


def ring_edge(edges, period, after_s):
    """First rising ring edge after after_s, extrapolated a whole number of periods from the last one seen."""
    if edges.size == 0:
        raise measure.MeasurementError("no ring edge in the aim run")
    seen = edges[edges > after_s]
    if seen.size:
        return float(seen[0])
    return float(edges[-1] + np.floor((after_s - edges[-1]) / period + 1) * period)


def placed_edge(edges, period, delta_s):
    """Reference edge delta_s before the ring edge nearest three periods, kept FIRST_EDGE_MIN from the start."""
    edge = ring_edge(edges, period, 2.5 * period)
    while edge - delta_s < FIRST_EDGE_MIN:
        edge += period
    return edge - delta_s


def aim(env, folder, fit, voltages, period, zero, stage, parameters, targets=None):
    """First reference edge whose phase step reads STEP_LOW to STEP_HIGH codes, and the code it reads.

    targets replaces the two default steps by (step, lowest, highest) codes to try in turn.

    Each run is the loop deck cut short once the taps have latched the first
    edge. A miss is placed again from the ring edges that run saw and from its
    own code, since the ring's start-up in the whole deck shifts its phase and
    the code's offset from the phase detector fit. Where the chain spans well
    over a period, a positive step can lie past the resampler's wrap, so a
    step that is not placed in AIM_RUNS runs is tried once more below TDCos.
    """
    probes = " ".join(["v(xip.ph0)", "v(xip.late)"] + [f"v(q{k})" for k in range(TAPS)])
    vdd = env["vdd"]
    attempt = 0
    if targets is None:
        targets = ((STEP_CODES, STEP_LOW, STEP_HIGH), (-STEP_CODES, -STEP_HIGH, -STEP_LOW))
    for step_codes, lowest, highest in targets:
        target = zero + (OFFSET + step_codes) * stage
        first_edge = 3 * period - target
        while first_edge < FIRST_EDGE_MIN:
            first_edge += period

        for _ in range(AIM_RUNS):
            run_folder = Path(folder) / f"aim{attempt}"
            attempt += 1
            program = cosim.build(run_folder, parameters)
            stop = first_edge + target + AIM_STOP
            deck = loop_deck(env, fit, voltages, first_edge, program.name, stop, [f"wrdata aim_wave.txt {probes}"])
            spice.run_deck(deck, run_folder, "aim")

            # Read the ring edges and the latched taps
            wave = spice.read_columns(run_folder / "aim_wave.txt")
            time_s, ph0, late, taps = wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3:]
            edges = measure.rising_edges(time_s, ph0, vdd / 2)
            edges = edges[edges > period]
            delta = ring_edge(edges, period, first_edge) - first_edge
            count = tap_code(time_s, late, taps, first_edge, vdd)
            code = None if count is None else count - OFFSET
            print(f"aim {attempt - 1}: first reference edge at {first_edge * 1e12:.1f} ps, ring edge "
                  f"{delta * 1e12:.1f} ps later, reads code {'none' if code is None else f'{code:+d}'}", flush=True)
            if code is not None and lowest <= code <= highest:
                return first_edge, code

            # Place it again from this run, taking its code as the new zero unless it read another ring edge
            expected = np.floor((delta - zero) / stage) + 1
            if count is not None and 0 < count < TAPS and abs(count - expected) <= AIM_TRUST:
                target = delta + (step_codes - code) * stage
            first_edge = placed_edge(edges, period, target)
        print(f"aim: a step of {step_codes:+d} codes was not placed in {AIM_RUNS} runs", flush=True)
    raise measure.MeasurementError(f"phase step not placed in {len(targets) * AIM_RUNS} runs of "
                                   f"{', '.join(f'{step:+d}' for step, _, _ in targets)} codes")


def codes_at(cycles, edges, tolerance=10e-12):
    """Decoded code of each reference edge, from the logic's cycle log."""
    rises = cycles["rise_ps"] * 1e-12
    codes = []
    for edge in edges:
        index = int(np.argmin(np.abs(rises - edge)))
        if abs(rises[index] - edge) > tolerance:
            raise measure.MeasurementError(f"no logged cycle for the reference edge at {edge * 1e9:.4f} ns")
        codes.append(cycles["code"][index])
    return np.array(codes)


def preset_parameters(fit):
    """Logic parameters that start the co-simulated loop in the tracking gear at the fitted code."""
    return {
        "PRESET_BAND": fit["band"],
        "PRESET_FINE": cosim.fine_word(fit["fine"] + fit["fraction"]),
        "TDC_OFFSET": OFFSET,
        "START_GEAR": "tracking",
    }


def logic_registers():
    """Gain, window and band-step registers at the reset values the co-simulated logic starts from."""
    values = cosim.reset_values()
    names = ("iir", "acquisition", "tracking", "lock_window", "band_step")
    return {name: values[f"RESET_{name.upper()}"] for name in names}


def model_wrap(record):
    """Resampler wrap for the model, raised when the first reading needs it.

    At the slow corner the chain spans more than a period, and a wrap at 0 ps can make the model
    take the ring edge a period before the one the transistors took, so the wrap goes half a stage
    past that earlier edge.
    """
    centre = record["zero_s"] + (record["first_count"] - 0.5) * record["stage_s"]
    return max(0.0, centre - REFERENCE_PERIOD / RATIO + record["stage_s"] / 2)


def model_parameters(record):
    """Model parameters from the bench's own fit, kept in a transient record."""
    return model_loop.parameters_from_fit(
        record["band"], record["fine"] + record["fraction"], record["kf_hz"], record["stage_s"],
        record["zero_s"], record["corner"], f"loop bench fit at {record['corner']} (schematic)",
        wrap_s=model_wrap(record))


def model_step(record, cycles):
    """The model's run of the same preset and phase step as the transistor run."""
    step = model_loop.phase_step(model_parameters(record), record["first_count"], cycles,
                                 registers=record["registers"], tdc_offset=record["offset"])
    if step.counts[0] != record["first_count"]:
        raise measure.MeasurementError(
            f"the model's first code is {step.counts[0]}, not the transistors' {record['first_count']}")
    return step


def model_codes(record, cycles):
    """Decoded counts of the model, one a reference cycle."""
    return model_step(record, cycles).codes + record["offset"]


def model_entry(record):
    """Cycle from which the model's code stays in the window, or None if it never settles."""
    entry = model_step(record, model_loop.SETTLE_CYCLES).entry(record["window"])
    if entry is None:
        print(f"model: the step does not settle within {model_loop.SETTLE_CYCLES} cycles", flush=True)
    return entry


def far_start(environ=os.environ):
    """A phase step and run length that replace the bench's own, from JUJUBE_LOOP_STEP and JUJUBE_LOOP_CYCLES.

    Neither is set in CI. The step is aimed within one code, and the run is as long as asked.
    """
    step, cycles = environ.get("JUJUBE_LOOP_STEP"), environ.get("JUJUBE_LOOP_CYCLES")
    if step is None and cycles is None:
        return None, None
    try:
        step, cycles = int(step), int(cycles)
    except (TypeError, ValueError):
        raise measure.MeasurementError(f"JUJUBE_LOOP_STEP={step!r} and JUJUBE_LOOP_CYCLES={cycles!r} must both "
                                       "be whole numbers") from None
    if not 1 <= abs(step) <= OFFSET or cycles < 1:
        raise measure.MeasurementError(f"a step of {step} codes or {cycles} cycles is out of range")
    return ((step, step - 1, step + 1),), cycles


def lock_edges(log):
    """Cycles at which the logic's lock rises and falls in a cycle log, None where it does not."""
    lock = np.asarray(log["lock"]) > 0
    high = np.flatnonzero(lock)
    if high.size == 0:
        return None, None
    rise = int(high[0])
    low = np.flatnonzero(~lock[rise:])
    return rise, (rise + int(low[0]) if low.size else None)


def run_cycles(entry):
    """Reference cycles to simulate when the model enters the window at cycle `entry`."""
    if entry is None:
        return MAX_CYCLES
    if entry < 0:
        raise ValueError(f"entry cycle {entry} is negative")
    return min(MAX_CYCLES, entry + HELD_CYCLES + SPARE_CYCLES)


def main():
    env = spice.corner_environment()
    folder = env["folder"]
    started = time.monotonic()

    # Find the band, fine code and fraction nearest 3.2 GHz at the loop's step
    print(f"loop at {env['corner']}: fitting the oscillator", flush=True)
    searched = dco.nearest(env, folder / "fit", target_hz=RATIO / REFERENCE_PERIOD, step_ps=MAX_STEP_PS)
    print(f"fit: band {searched['band']}, fine {searched['fine']} + {searched['fraction']:.3f}, "
          f"step {searched['kf_hz'] / 1e6:.2f} MHz", flush=True)
    fit = refine(env, folder / "refine", searched, RATIO / REFERENCE_PERIOD)

    # Fit the phase detector's code against phase offset
    zero, stage = fit_phase_detector(env, folder / "phase_detector", fit["band"])
    print(f"phase detector: code 0 at {zero * 1e12:.1f} ps, {stage * 1e12:.2f} ps a code", flush=True)

    # Preset the ring from the refine run
    voltages, period = refined_preset(env, folder, fit)
    print(f"preset: ring period {period * 1e12:.2f} ps", flush=True)

    # Build the logic for the preset
    parameters = preset_parameters(fit)
    run_folder = folder / "loop"
    program = cosim.build(run_folder, parameters)

    # Aim the phase step with short runs of the same deck
    targets, far_cycles = far_start()
    if targets:
        print(f"far start: a step of {targets[0][0]:+d} codes and {far_cycles} cycles", flush=True)
    first_edge, first = aim(env, folder, fit, voltages, period, zero, stage, parameters, targets)
    print(f"fit done in {time.monotonic() - started:.0f} s", flush=True)
    print(f"fit_cpu_s = {cpu_minutes() * 60:.0f}")

    # Ask the model how many cycles the same step needs
    record = dict(fit, stage_s=stage, zero_s=zero, offset=OFFSET, window=WINDOW, first_count=int(first) + OFFSET,
                  corner=env["corner"], registers=logic_registers())
    entry = model_entry(record)
    cycles = far_cycles or run_cycles(entry)
    print(f"model: {' '.join(str(int(count)) for count in model_codes(record, cycles))}", flush=True)
    if entry is not None:
        print(f"model_entry_cycle = {entry}")
    print(f"cycles = {cycles}")

    # Run the whole transistor deck
    stop = first_edge + cycles * REFERENCE_PERIOD + 0.3e-9
    deck = loop_deck(env, fit, voltages, first_edge, program.name, stop)
    cells = Path(env["netlist"]).read_text() + TOP.read_text()
    mosfets = netlist.mosfet_count(cells, "jujube_strobe_analog")
    print(f"loop: {mosfets} MOSFETs, {cycles} reference cycles", flush=True)
    simulated = time.monotonic()
    spice.run_deck(deck, run_folder, "loop", timeout=3600)
    wall = time.monotonic() - simulated

    # Judge the lock from the waveforms and the logic's cycle log
    wave = spice.read_columns(run_folder / "loop_wave.txt")
    time_s, clock, reference = wave[:, 0], wave[:, 1], wave[:, 2]
    reference_edges = measure.rising_edges(time_s, reference, env["vdd"] / 2)
    clock_edges = measure.rising_edges(time_s, clock, env["vdd"] / 2)
    if reference_edges.size != cycles + 1:
        raise measure.MeasurementError(f"{reference_edges.size} reference edges in a run of {cycles} cycles")
    log = cosim.read_cycle_log(run_folder / "cycles.txt")
    codes = codes_at(log, reference_edges[:-1])
    held = measure.hold_cycles(reference_edges, clock_edges, codes + OFFSET, OFFSET, WINDOW, RATIO)

    # Compare with the model over the same cycles
    if codes[0] + OFFSET != record["first_count"]:
        print(f"the run's first code {codes[0]:+.0f} differs from the aim run's {first:+.0f}", flush=True)
        record["first_count"] = int(codes[0]) + OFFSET
    modelled = model_codes(record, cycles)
    error = agreement.model_error_pct(codes + OFFSET, modelled, OFFSET)
    made_by = f"signoff bench loop at {env['corner']}, transistors and model, schematic"
    agreement.write_transient(folder / "lock_transient.csv", made_by, record, codes + OFFSET, modelled)

    print(f"first code {codes[0] + OFFSET:.0f}, offset {OFFSET}", flush=True)
    print(f"step_codes = {codes[0]:.0f}")
    print(f"hold_cycles = {held}")
    if held >= 8:
        spur = measure.spur_dbc(time_s, clock, REFERENCE_PERIOD, RATIO, held, stop=reference_edges[-1])
        print(f"spur_dbc = {spur:.2f}")
    else:
        print(f"no spur: only {held} held cycles")
    print(f"model_error_pct = {error:.1f}")
    rise, fall = lock_edges(log)
    print(f"lock rises at cycle {rise if rise is not None else 'none'}, falls at "
          f"{fall if fall is not None else 'none'}, state {int(log['state'][-1])} at the end", flush=True)
    if rise is not None:
        print(f"lock_rise_cycle = {rise}")
        print(f"lock_code_max = {np.max(np.abs(log['code'][rise:])):.0f}")
    print(f"mosfets = {mosfets}")
    print(f"loop_wall_s = {wall:.0f}")
    print(f"bench_wall_s = {time.monotonic() - started:.0f}")
    print_cpu_minutes()


if __name__ == "__main__":
    main()
