"""Power of the locked IP"""

import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import importlib.util  # noqa: E402

import logic_power  # noqa: E402
from jujube import cosim, dco, measure, power, spice  # noqa: E402
from jujube.phase_detector import fit_phase_detector  # noqa: E402
from jujube.usage import cpu_minutes, print_cpu_minutes  # noqa: E402

# Load the loop bench under its own name, since this script is also called bench
_loop_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop/bench.py")
loop_bench = importlib.util.module_from_spec(_loop_spec)
_loop_spec.loader.exec_module(loop_bench)

REFERENCE_PERIOD = loop_bench.REFERENCE_PERIOD
RATIO = loop_bench.RATIO
OFFSET = loop_bench.OFFSET
WINDOW = loop_bench.WINDOW
# Every reference period of the locked run draws within 0.1% of the others on vdda (doc/notes/power-first-edge.md),
# so one cycle after the start-up and two integrated ones are enough (doc/notes/shared-fit-runs.md)
SETTLE_CYCLES = 1
MEASURED_CYCLES = 2
TOP_NAME = "jujube_strobe_analog"
PREFIX = "xip"
BLOCKS = ("ring", "clkbuf", "tdc", "resampler", "replica", "refbuf", "prescaler")
TOP = ROOT / "circuits/top/analog.sp"


def split_deck(env, fit, voltages, first_edge, program, stop_s, top_path, instances):
    """The loop bench's closed-loop deck on the derived top, writing every supply current."""
    deck = loop_bench.loop_deck(env, fit, voltages, first_edge, program, stop_s)

    # Swap the product top for the derived one
    include = f".include {TOP}"
    if deck.count(include) != 1:
        raise power.PowerError(f"the loop deck does not include {TOP} exactly once")
    deck = deck.replace(include, f".include {top_path}")

    # Write the supplies and every ammeter after the loop's own waveform
    marker = "wrdata loop_wave.txt"
    if deck.count(marker) != 1:
        raise power.PowerError("the loop deck writes no single loop_wave.txt")
    vectors = ["i(vdd)", "i(vdda)"] + [power.ammeter_vector(PREFIX, name) for name in instances]
    lines = deck.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(marker))
    lines.insert(index + 1, f"wrdata supplies.txt {' '.join(vectors)}")
    return "\n".join(lines) + "\n"


def analog(env, folder):
    """Supply currents and block power of the locked analog top, from one closed-loop run."""

    # Find the band, fine code and fraction nearest 3.2 GHz
    fit = dco.nearest(env, folder / "fit", target_hz=RATIO / REFERENCE_PERIOD, step_ps=loop_bench.MAX_STEP_PS)
    print(f"fit: band {fit['band']}, fine {fit['fine']} + {fit['fraction']:.3f}", flush=True)
    fit = loop_bench.refine(env, folder / "refine", fit, RATIO / REFERENCE_PERIOD)
    zero, stage = fit_phase_detector(env, folder / "phase_detector", fit["band"])
    print(f"phase detector: code 0 at {zero * 1e12:.1f} ps, {stage * 1e12:.2f} ps a code", flush=True)

    # Preset the ring from the refine run, as the loop bench does
    voltages, period = loop_bench.refined_preset(env, folder, fit)
    print(f"preset: ring period {period * 1e12:.2f} ps", flush=True)
    print(f"fit done at {cpu_minutes():.2f} CPU minutes", flush=True)

    # Place the first reference edge at the offset, with no phase step
    first_edge = 3 * period - (zero + (OFFSET + 0.5) * stage)
    while first_edge < 0.3e-9:
        first_edge += period

    # Derive the top with every block on its own ammeter
    run_folder = folder / "locked"
    run_folder.mkdir(parents=True, exist_ok=True)
    top_text, instances = power.split_top(TOP.read_text(), TOP_NAME)
    kept = power.instances_of(top_text, TOP_NAME)
    if kept != power.instances_of(TOP.read_text(), TOP_NAME):
        raise power.PowerError("the derived top lost or reordered an instance")
    top_path = run_folder / "analog_split.sp"
    top_path.write_text(f"* generated from {TOP.relative_to(ROOT)} by benches/power/bench.py\n" + top_text)
    print(f"derived top: {len(kept)} instances, {len(instances)} on their own ammeters", flush=True)

    # Build the logic for the preset, in the tracking gear
    parameters = loop_bench.preset_parameters(fit)
    program = cosim.build(run_folder, parameters)

    # Correct the placement from the first code of a one-cycle run
    # The logic logs an edge's code at the next rising edge, so the run ends just after it.
    aim_folder = folder / "aim"
    cosim.build(aim_folder, parameters)
    aim_stop = first_edge + REFERENCE_PERIOD + 0.1e-9
    aim_deck = split_deck(env, fit, voltages, first_edge, program.name, aim_stop, top_path, instances)
    spice.run_deck(aim_deck, aim_folder, "aim")
    first = cosim.read_cycle_log(aim_folder / "cycles.txt")["code"][0]
    first_edge += first * stage
    while first_edge < 0.3e-9:
        first_edge += period
    print(f"aim: code {first:+.0f} from the offset, reference edge moved to {first_edge * 1e12:.1f} ps", flush=True)

    # Run the locked IP
    cycles = SETTLE_CYCLES + MEASURED_CYCLES
    stop = first_edge + cycles * REFERENCE_PERIOD + 0.3e-9
    deck = split_deck(env, fit, voltages, first_edge, program.name, stop, top_path, instances)
    started = time.monotonic()
    spice.run_deck(deck, run_folder, "locked", timeout=1800)
    print(f"locked run: {cycles} reference cycles in {time.monotonic() - started:.0f} s", flush=True)

    # Check the lock over the measured cycles
    wave = spice.read_columns(run_folder / "loop_wave.txt")
    reference_edges = measure.rising_edges(wave[:, 0], wave[:, 2], env["vdd"] / 2)
    clock_edges = measure.rising_edges(wave[:, 0], wave[:, 1], env["vdd"] / 2)
    if reference_edges.size != cycles + 1:
        raise measure.MeasurementError(f"{reference_edges.size} reference edges in a run of {cycles} cycles")
    codes = loop_bench.codes_at(cosim.read_cycle_log(run_folder / "cycles.txt"), reference_edges[:-1])
    print(f"codes from the offset: {' '.join(f'{code:+.0f}' for code in codes)}", flush=True)
    print(f"first_code = {codes[0]:.0f}")
    held = measure.hold_cycles(reference_edges, clock_edges, codes + OFFSET, OFFSET, WINDOW, RATIO)
    if held < MEASURED_CYCLES:
        raise measure.MeasurementError(f"only the last {held} cycles hold the lock, "
                                       f"{MEASURED_CYCLES} are measured")
    start, stop = power.whole_periods(reference_edges, REFERENCE_PERIOD, SETTLE_CYCLES, MEASURED_CYCLES)

    # Integrate each supply over the measured periods
    data = spice.read_columns(run_folder / "supplies.txt")
    time_s = data[:, 0]
    if data.shape[1] != 3 + len(instances):
        raise power.PowerError(f"supplies.txt holds {data.shape[1] - 1} currents, expected {2 + len(instances)}")
    vdd = env["vdd"]
    whole = {name: power.mean_current(time_s, -data[:, 1 + k], start, stop) for k, name in enumerate(("vdd", "vdda"))}
    currents = {name: power.mean_current(time_s, data[:, 3 + k], start, stop) for k, name in enumerate(instances)}
    blocks = power.block_power(currents, instances, vdd)
    error = power.check_sum(blocks, (whole["vdd"] + whole["vdda"]) * vdd)
    by_supply = {supply: sum(currents[name] for name, (_, own) in instances.items() if own == supply)
                 for supply in power.SUPPLIES}
    for supply in power.SUPPLIES:
        power.check_sum({supply: by_supply[supply] * vdd}, whole[supply] * vdd)
    print(f"blocks add up to the supplies within {error * 100:.3f}%", flush=True)
    for name in instances:
        print(f"  {name:12s} {instances[name][0]:10s} {instances[name][1]:5s} {currents[name] * 1e6:9.2f} uA",
              flush=True)
    return {"blocks": blocks, "supplies": whole, "held": held, "fit": fit}


def main():
    env = spice.corner_environment()
    folder = env["folder"]
    started = time.monotonic()
    print(f"power at {env['corner']}, {env['vdd']:.3f} V, {env['temp']:g} C", flush=True)
    try:
        logic_power.check_corner(env)
    except logic_power.LogicPowerError as error:
        print(f"error: {error}", flush=True)
        return 1

    # Measure the analog top on transistors, locked
    try:
        result = analog(env, folder / "analog")
    except (spice.SimulationError, measure.MeasurementError, power.PowerError, cosim.CosimError) as error:
        print(f"error: {error}", flush=True)
        return 1
    print(f"analog done at {cpu_minutes():.2f} CPU minutes", flush=True)

    # Estimate the logic from its synthesised netlist
    try:
        logic = logic_power.measure(folder / "logic", env)
    except (logic_power.LogicPowerError, power.PowerError) as error:
        print(f"error: {error}", flush=True)
        return 1

    # Add up and print the figures
    blocks = dict(result["blocks"])
    blocks["logic"] = logic["total_w"]
    total = sum(blocks.values())
    print("prescaler: gated off with presc_en low from the logic, clocked by the buffer of ph4 in the analog top",
          flush=True)
    print(f"logic: {logic['source']}", flush=True)
    print("analog figures are from transistors (schematic) in a closed-loop run with the logic in ngspice; "
          "the logic figure is OpenSTA's estimate from the synthesised netlist", flush=True)
    for name in BLOCKS + ("logic",):
        print(f"{name}_mw = {blocks[name] * 1e3:.6f}")
    for name in BLOCKS + ("logic",):
        print(f"{name}_pct = {blocks[name] / total * 100:.2f}")
    print(f"vdd_ua = {result['supplies']['vdd'] * 1e6:.2f}")
    print(f"vdda_ua = {result['supplies']['vdda'] * 1e6:.2f}")
    print(f"held_cycles = {result['held']}")
    print(f"annotated_pins = {logic['annotated']}")
    print(f"annotated_pct = {logic['annotated'] / logic['pins'] * 100:.2f}")
    print(f"logic_cells = {logic['cells']}")
    print(f"total_mw = {total * 1e3:.4f}")
    print(f"bench_wall_s = {time.monotonic() - started:.0f}")
    print_cpu_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
