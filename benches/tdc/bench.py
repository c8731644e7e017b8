"""TDC bench"""

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np  # noqa: E402

from jujube import netlist, spice, tdc  # noqa: E402
from jujube.usage import print_cpu_minutes  # noqa: E402

PERIOD = 2.5e-9
HIGH = 1.25e-9
EDGE = 20e-12
START = 0.6e-9
# Let the truncation error set the step, since most of each cycle is idle. The default chgtol of 1e-14 C is
# about forty times the charge on a tap's wire and trim, so it never cuts the step, and the step would sit at
# the maximum through every edge. At 3e-18 C the edges take steps of about 1 ps and the idle stretches 20 ps.
MAX_STEP = 20e-12
CHARGE_TOLERANCE = 3e-18
# Converge each point to 0.1 mV rather than ngspice's 1 uV, which sets the last iterations at nodes near a rail
# (doc/notes/tdc-bench-time.md)
VNTOL = 1e-4

# Fixed maximum steps for a rerun after an abort, the first of which ran the bench before
RETRY_STEPS = (1e-12, 0.5e-12)
OSCILLATOR_PERIOD_PS = 312.5
TARGETS = (5, 15, 25)
REPLICA = Path(__file__).resolve().parents[2] / "circuits/early_replica.sp"

# Late steps of an eighth of a stage across an even and an odd latch's boundary, so that each catches its tap
# mid-swing
BOUNDARY_CODE = 15
BOUNDARY_STEPS = 16

# Port delays from Early to Late, wide enough for the chain at every corner
SWEEP_DECKS = {"sweep_a": [20.0, 100.0, 180.0, 260.0], "sweep_b": [60.0, 140.0, 220.0, 300.0]}

# A move is a crossing of vdd/2 by any q later than REGENERATION after Late rises at the TDC's port and before
# Late falls there. The window leaves room for a latch that closed on a tap mid-swing to regenerate.
REGENERATION = 100e-12

# Late falls after Early falls, at the ports, in ps. In the loop Late falls up to one ring period plus the
# resampler's delay after the reference falls, so the runs reach past 350 ps. The two decks hold codes near
# the ends of the chain.
HOLD_FALLS = (5, 15, 25, 35, 50, 65, 80, 100, 125, 150, 180, 210, 250, 290, 330, 360)
HOLD_CODES = {"hold_a": 10, "hold_b": 26}
HOLD_FIRST_MAX_PS = 15.0
HOLD_LAST_MIN_PS = 350.0

# Each run stops this long after the later of its last read and Late's last fall at the source. The latches
# reopen within it, so the last cycle's read window still ends on a move.
TAIL = 200e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


def late_source(pulses):
    """Inverted Late pulses, one a reference cycle, each (delay after the reference edge, width)."""
    points = ["0 {vdd}"]
    for cycle, (delay, width) in enumerate(pulses):
        fall = START + cycle * PERIOD + delay
        points.append(f"{fall:.6e} {{vdd}}")
        points.append(f"{fall + EDGE:.6e} 0")
        points.append(f"{fall + width:.6e} 0")
        points.append(f"{fall + width + EDGE:.6e} {{vdd}}")
    return "Vlate_b late_b 0 pwl(" + " ".join(points) + ")"


def replica_include(env):
    """The replica from the signoff netlist, or from its schematic when the bench's cells leave it out."""
    if "early_replica" in netlist.subcircuits(env["netlist"].read_text()):
        return []
    return [f".include {REPLICA}"]


def tran_lines(stop, step=None):
    """The transient under the bench's step control, or at a fixed maximum step with the default tolerances."""
    if step is None:
        return [
            f"option chgtol={CHARGE_TOLERANCE:.0e}",
            f"option vntol={VNTOL:g}",
            f"tran 0.5p {stop:.6e} 0 {MAX_STEP:.1e} uic",
        ]
    return [f"tran 0.5p {stop:.6e} 0 {step:.1e} uic"]


def deck(env, pulses, title, step=None):
    cycles = len(pulses)
    last = START + (cycles - 1) * PERIOD
    stop = max(last + HIGH, last + pulses[-1][0] + pulses[-1][1] + EDGE) + TAIL
    outputs = " ".join(f"q{k}" for k in range(tdc.STAGES))
    vectors = " ".join(["v(ref_clk)", "v(early)", "v(late)"] + [f"v(q{k})" for k in range(tdc.STAGES)])
    lines = [
        f"TDC bench, {title}",
        spice.prelude(env).rstrip(),
        *replica_include(env),
        "",
        "* Supplies",
        "* Ramp the supply from zero with uic, because the operating point of this deck fails to converge at tt and ff.",
        "Vdd vdd 0 pwl(0 0 50p {vdd})",
        "Vss vss 0 0",
        "",
        "* Reference through a reference-buffer output stage, and Early through the replica as in the loop",
        f"Vref_b ref_b 0 pulse({{vdd}} 0 {START:.6e} {EDGE:.3e} {EDGE:.3e} {HIGH - EDGE:.6e} {PERIOD:.6e})",
        "Nmn_drive_ref ref_clk ref_b vss vss nmos_rvt l=20n nfin=12",
        "Nmp_drive_ref ref_clk ref_b vdd vdd pmos_rvt l=20n nfin=16",
        "Cref_clk ref_clk vss {2f*cap_scale}",
        "Xreplica ref_clk early vdd vss early_replica",
        "Cearly early vss {wire_cap}",
        "",
        "* Late behind a kit-like inverter",
        late_source(pulses),
        "Nmn_drive_late late late_b vss vss nmos_rvt l=20n nfin=3",
        "Nmp_drive_late late late_b vdd vdd pmos_rvt l=20n nfin=3",
        "Clate late vss {wire_cap}",
        "",
        "* Block",
        f"Xtdc early late {outputs} vdd vss tdc",
        "",
        "* Capture inputs of the logic",
    ]
    # Load each capture output with a wire. Unloaded, they stall Newton at maximum steps from 2 ps at ff and 3 ps
    # at tt, and ngspice then names ref_clk, the first net of the deck to fail its convergence test.
    for k in range(tdc.STAGES):
        lines.append(f"Nmn_capture{k} captured{k} q{k} vss vss nmos_rvt l=20n nfin=2")
        lines.append(f"Nmp_capture{k} captured{k} q{k} vdd vdd pmos_rvt l=20n nfin=2")
        lines.append(f"Cq{k} q{k} vss {{wire_cap}}")
        lines.append(f"Ccaptured{k} captured{k} vss {{wire_cap}}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=trap klu",
        *tran_lines(stop, step),
        "",
        "* Edges of the first cycle inside the block",
        "meas tran clock_rise when v(xtdc.clock)={vdd/2} rise=1 td=0.3n",
        "meas tran clock_b_fall when v(xtdc.clock_b)={vdd/2} fall=1 td=0.3n",
        "meas tran stage0_fall when v(xtdc.tap0)={vdd/2} fall=1 td=0.3n",
    ]
    for cycle in range(1, cycles + 1):
        lines.append("")
        lines.append(f"* Cycle {cycle}, read at the reference's fall")
        for port in ("early", "late"):
            lines.append(f"meas tran {port}_rise_{cycle} when v({port})={{vdd/2}} rise={cycle} td=0.3n")
            lines.append(f"meas tran {port}_fall_{cycle} when v({port})={{vdd/2}} fall={cycle} td=0.3n")
        lines.append(f"meas tran ref_fall_{cycle} when v(ref_clk)={{vdd/2}} fall={cycle} td=0.3n")
        for k in range(tdc.STAGES):
            lines.append(
                f"meas tran q{k}_at_{cycle} find v(q{k}) when v(ref_clk)={{vdd/2}} fall={cycle} td=0.3n"
            )
    lines += [
        "",
        "set wr_singlescale",
        f"wrdata waves.txt {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_cycles(values, cycles, vdd):
    """Port delay, code, pattern, distance from the rails and Late's fall after Early's of each cycle."""
    read = []
    for cycle in range(1, cycles + 1):
        delay = values[f"late_rise_{cycle}"] - values[f"early_rise_{cycle}"]
        levels = [values[f"q{k}_at_{cycle}"] for k in range(tdc.STAGES)]
        bits = tdc.bits_of(levels, vdd)
        code = tdc.decode(bits)
        fall = values[f"late_fall_{cycle}"] - values[f"early_fall_{cycle}"]
        read.append((delay, code, bits, tdc.rail_error(levels, vdd), fall))
    return read


def read_waves(folder, vdd):
    """Moves while Late is high, read windows and the latest crossing inside the regeneration windows."""
    path = Path(folder) / "waves.txt"
    if not path.is_file() or path.stat().st_size == 0:
        raise spice.SimulationError(f"missing waveform {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4 + tdc.STAGES or data.shape[0] < 2:
        raise spice.SimulationError(f"garbled waveform {path}")
    time, reference, late, outputs = data[:, 0], data[:, 1], data[:, 3], data[:, 4:]

    moves = tdc.moves_while_closed(time, late, outputs, vdd, REGENERATION)
    windows = tdc.read_windows(time, reference, outputs, vdd)
    settling = tdc.moves_while_closed(time, late, outputs, vdd, 0.0)
    settle = max((after for _, _, after in settling if after < REGENERATION), default=0.0)
    return moves, windows, settle


def expected(cycles):
    names = ["clock_rise", "clock_b_fall", "stage0_fall"]
    for cycle in range(1, cycles + 1):
        names += [f"{port}_{edge}_{cycle}" for port in ("early", "late") for edge in ("rise", "fall")]
        names.append(f"ref_fall_{cycle}")
        names += [f"q{k}_at_{cycle}" for k in range(tdc.STAGES)]
    return names


def stalled(folder, name):
    run_log = Path(folder) / name / f"{name}.log"
    return run_log.is_file() and "timestep too small" in run_log.read_text(errors="replace").lower()


def run_with_retries(env, pulses, name):
    """Values of one run, rerun at each fixed step in turn after an abort with "timestep too small"."""
    # Rerun an abort at fixed steps, because ASAP7 decks can stall on one edge at one step size
    steps = (None, *RETRY_STEPS)
    for index, step in enumerate(steps):
        try:
            return spice.run_deck(deck(env, pulses, name, step=step), env["folder"] / name, name)
        except spice.SimulationError:
            if index + 1 == len(steps) or not stalled(env["folder"], name):
                raise
            done = "the bench's step control" if step is None else f"a {step * 1e12:g} ps step"
            log(f"{name}: timestep too small with {done}, rerun at {steps[index + 1] * 1e12:g} ps")


def run(env, decks):
    """Run {name: Late pulses in ps} and return {name: (values, cycles, moves, windows, settle)}."""
    def simulate(name):
        pulses = [(delay * 1e-12, width * 1e-12) for delay, width in decks[name]]
        return run_with_retries(env, pulses, name)

    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        futures = {name: pool.submit(simulate, name) for name in decks}
        results = {name: future.result() for name, future in futures.items()}
    runs = {}
    for name, values in results.items():
        missing = [key for key in expected(len(decks[name])) if key not in values]
        if missing:
            raise spice.SimulationError(f"run {name} printed no {', '.join(missing[:4])}")
        cycles = read_cycles(values, len(decks[name]), env["vdd"])
        runs[name] = (values, cycles, *read_waves(env["folder"] / name, env["vdd"]))
    return runs


def cycle_of(when):
    return int((when - START) // PERIOD) + 1


def main():
    env = spice.corner_environment()
    log(f"tdc bench at {env['corner']}, {spice.jobs()} parallel runs")
    if replica_include(env):
        log(f"early_replica is not in the bench's netlist, so it comes from {REPLICA}")

    # Count devices
    mosfets = netlist.mosfet_count(env["netlist"].read_text(), "tdc")
    log(f"{mosfets} MOSFETs in tdc")

    # Sweep Early to Late and fit the stage delay
    log(f"sweep of {sum(len(d) for d in SWEEP_DECKS.values())} delays, with the worst distance of a sample from a rail")
    high_ps = HIGH * 1e12
    sweep = run(env, {name: [(d, high_ps) for d in delays] for name, delays in SWEEP_DECKS.items()})
    points = sorted(point for run_result in sweep.values() for point in run_result[1])
    for delay, code, bits, rail, _ in points:
        log(f"  delay {delay * 1e12:7.1f} ps  code {code:2d}  q[0:31] {tdc.pattern(bits)}  {rail * 1e3:5.1f} mV")
    stage, zero = tdc.fit_stage_delay([p[0] for p in points], [p[1] for p in points])
    log(f"stage {stage * 1e12:.2f} ps, code 0 ends at a port delay of {zero * 1e12:.1f} ps")

    # Block delays from the first sweep run
    values = sweep["sweep_a"][0]
    late_to_latch = values["clock_rise"] - values["late_rise_1"]
    late_to_latch_odd = values["clock_b_fall"] - values["late_rise_1"]
    early_to_stage0 = values["stage0_fall"] - values["early_rise_1"]
    setup = zero - (early_to_stage0 - late_to_latch)
    replica_fall = values["early_fall_1"] - values["ref_fall_1"]
    log(
        f"late to latch clock {late_to_latch * 1e12:.1f} ps (odd taps {late_to_latch_odd * 1e12:.1f} ps), "
        f"early to stage 0 {early_to_stage0 * 1e12:.1f} ps, latch setup {setup * 1e12:.1f} ps, "
        f"Early falls {replica_fall * 1e12:.1f} ps after the reference"
    )

    # Skews between the sources and the ports
    # The drivers add a small skew between the sources and the ports, so take it out of the request.
    requested = [d * 1e-12 for name in SWEEP_DECKS for d in SWEEP_DECKS[name]]
    measured = [cycle[0] for name in SWEEP_DECKS for cycle in sweep[name][1]]
    skew = sum(m - r for m, r in zip(measured, requested)) / len(requested)
    early_lag = values["early_fall_1"] - (START + HIGH + EDGE / 2)
    late_lag = values["late_fall_1"] - (START + SWEEP_DECKS["sweep_a"][0] * 1e-12 + HIGH + EDGE / 2)

    # Place Late n - 1/2 stages past the fitted end of code 0
    decks = {"codes": [((zero - skew + (n - 0.5) * stage) * 1e12, high_ps) for n in TARGETS]}

    # Step Late across two stage boundaries
    start = zero - skew + (BOUNDARY_CODE - 1.5) * stage
    steps = [(start + step * stage / 8) * 1e12 for step in range(BOUNDARY_STEPS)]
    decks["boundary_a"] = [(d, high_ps) for d in steps[0::2]]
    decks["boundary_b"] = [(d, high_ps) for d in steps[1::2]]

    # Let Late fall from just after Early's fall to past 350 ps after it
    for index, (name, code) in enumerate(HOLD_CODES.items()):
        delay = zero - skew + (code - 0.5) * stage
        widths = [HIGH - delay + fall * 1e-12 + early_lag - late_lag for fall in HOLD_FALLS[index::2]]
        decks[name] = [(delay * 1e12, width * 1e12) for width in widths]

    log(
        "code runs at " + ", ".join(f"{d:.1f} ps" for d, _ in decks["codes"])
        + f", {BOUNDARY_STEPS} boundary runs an eighth of a stage apart across codes {BOUNDARY_CODE - 1} to "
        f"{BOUNDARY_CODE + 1}, and hold runs at codes {', '.join(str(c) for c in HOLD_CODES.values())} "
        f"with Late falling {HOLD_FALLS[0]} to {HOLD_FALLS[-1]} ps after Early"
    )
    later = run(env, decks)

    _, cycles, *_ = later["codes"]
    codes = [cycle[1] for cycle in cycles]
    for n, (delay, code, bits, _, _) in zip(TARGETS, cycles):
        log(f"  {n:2d} stages: delay {delay * 1e12:6.1f} ps  code {code:2d}  q[0:31] {tdc.pattern(bits)}")
    edges = sorted(cycle for name in ("boundary_a", "boundary_b") for cycle in later[name][1])
    for delay, code, bits, rail, _ in edges:
        log(f"  delay {delay * 1e12:7.2f} ps  code {code:2d}  q[0:31] {tdc.pattern(bits)}  {rail * 1e3:5.1f} mV")

    # Hold runs
    holds = sorted((cycle[4], name, cycle) for name in HOLD_CODES for cycle in later[name][1])
    for fall, name, (delay, code, bits, rail, _) in holds:
        log(
            f"  {name}: Late falls {fall * 1e12:6.1f} ps after Early, delay {delay * 1e12:6.1f} ps  code {code:2d}  "
            f"q[0:31] {tdc.pattern(bits)}  {rail * 1e3:5.1f} mV"
        )
    falls = [fall for fall, _, _ in holds]
    if not (0 < min(falls) <= HOLD_FIRST_MAX_PS * 1e-12 and max(falls) >= HOLD_LAST_MIN_PS * 1e-12):
        raise ValueError(
            f"hold runs put Late's fall {min(falls) * 1e12:.1f} to {max(falls) * 1e12:.1f} ps after Early's, "
            f"short of 0 to {HOLD_FIRST_MAX_PS:.0f} ps and {HOLD_LAST_MIN_PS:.0f} ps"
        )

    # Moves and read windows over every run
    results = {**sweep, **later}
    moves, windows, settles = [], [], []
    for name, (_, _, run_moves, run_windows, settle) in results.items():
        for when, index, after in run_moves:
            log(f"  move: {name} cycle {cycle_of(when)}, q{index} {after * 1e12:.1f} ps after Late rose")
        moves += run_moves
        windows += [(window, name, fall, moved) for fall, window, moved in run_windows]
        settles.append(settle)
    log(f"{len(moves)} moves while Late is high, from {REGENERATION * 1e12:.0f} ps after its rise to its fall")
    worst = min(windows)
    log(
        f"shortest read window {worst[0] * 1e12:.1f} ps in {worst[1]} cycle {cycle_of(worst[2])}"
        + ("" if worst[3] else ", with no move before the next reference edge")
    )
    rails = [p[3] for p in points] + [c[3] for result in later.values() for c in result[1]]

    # Figures
    span = tdc.STAGES * stage * 1e12
    figures = {
        "stage_ps": stage * 1e12,
        "span_ps": span,
        "span_periods": span / OSCILLATOR_PERIOD_PS,
        "zero_code_delay_ps": zero * 1e12,
    }
    for n, code in zip(TARGETS, codes):
        figures[f"code_{n}"] = code
    figures["code_error_max"] = tdc.code_error_max(codes, TARGETS)
    figures["late_to_latch_ps"] = late_to_latch * 1e12
    figures["late_to_latch_odd_ps"] = late_to_latch_odd * 1e12
    figures["early_to_stage0_ps"] = early_to_stage0 * 1e12
    figures["setup_ps"] = setup * 1e12
    figures["rail_error_max_v"] = max(rails)
    figures["moves_while_closed"] = len(moves)
    figures["read_window_ps"] = worst[0] * 1e12
    figures["settle_ps"] = max(settles) * 1e12
    figures["replica_fall_ps"] = replica_fall * 1e12
    figures["hold_fall_min_ps"] = min(falls) * 1e12
    figures["hold_fall_max_ps"] = max(falls) * 1e12
    figures["mosfets"] = mosfets
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        log(f"tdc bench failed: {error}")
        sys.exit(1)
