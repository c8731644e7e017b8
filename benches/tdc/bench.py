"""TDC bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jujube import netlist, spice, tdc  # noqa: E402

PERIOD = 2.5e-9
HIGH = 1.25e-9
EDGE = 20e-12
START = 0.6e-9
STEP = 1e-12
OSCILLATOR_PERIOD_PS = 312.5
TARGETS = (5, 15, 25)

# Late steps of an eighth of a stage across an even and an odd latch's boundary, so that each catches its tap
# mid-swing
BOUNDARY_CODE = 15
BOUNDARY_STEPS = 16

# Port delays from Early to Late, wide enough for the chain at every corner
SWEEP_DECKS = {"sweep_a": [20.0, 100.0, 180.0, 260.0], "sweep_b": [60.0, 140.0, 220.0, 300.0]}


def log(text):
    print(text, file=sys.stderr, flush=True)


def late_source(delays):
    """Inverted Late pulses, one a reference cycle, each its own delay after the reference edge."""
    points = ["0 {vdd}"]
    for cycle, delay in enumerate(delays):
        fall = START + cycle * PERIOD + delay
        points.append(f"{fall:.6e} {{vdd}}")
        points.append(f"{fall + EDGE:.6e} 0")
        points.append(f"{fall + HIGH:.6e} 0")
        points.append(f"{fall + HIGH + EDGE:.6e} {{vdd}}")
    return "Vlate_b late_b 0 pwl(" + " ".join(points) + ")"


def deck(env, delays, title):
    cycles = len(delays)
    stop = START + (cycles - 1) * PERIOD + HIGH + 100e-12
    outputs = " ".join(f"q{k}" for k in range(tdc.STAGES))
    lines = [
        f"TDC bench, {title}",
        spice.prelude(env),
        "* Supplies",
        "* Ramp the supply from zero with uic, because the operating point of this deck fails to converge at tt and ff.",
        "Vdd vdd 0 pwl(0 0 50p {vdd})",
        "Vss vss 0 0",
        "",
        "* Reference and Late behind kit-like inverters",
        f"Vref_b ref_b 0 pulse({{vdd}} 0 {START:.6e} {EDGE:.3e} {EDGE:.3e} {HIGH - EDGE:.6e} {PERIOD:.6e})",
        late_source(delays),
        "Nmn_drive_early early ref_b vss vss nmos_rvt l=20n nfin=3",
        "Nmp_drive_early early ref_b vdd vdd pmos_rvt l=20n nfin=3",
        "Nmn_drive_late late late_b vss vss nmos_rvt l=20n nfin=3",
        "Nmp_drive_late late late_b vdd vdd pmos_rvt l=20n nfin=3",
        "Cearly early vss {wire_cap}",
        "Clate late vss {wire_cap}",
        "",
        "* Block",
        f"Xtdc early late {outputs} vdd vss tdc",
        "",
        "* Capture inputs of the logic",
    ]
    for k in range(tdc.STAGES):
        lines.append(f"Nmn_capture{k} captured{k} q{k} vss vss nmos_rvt l=20n nfin=2")
        lines.append(f"Nmp_capture{k} captured{k} q{k} vdd vdd pmos_rvt l=20n nfin=2")
        lines.append(f"Cq{k} q{k} vss {{wire_cap}}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=trap klu",
        f"tran 0.5p {stop:.6e} 0 {STEP:.1e} uic",
        "",
        "* Edges of the first cycle inside the block",
        "meas tran clock_rise when v(xtdc.clock)={vdd/2} rise=1 td=0.3n",
        "meas tran clock_b_fall when v(xtdc.clock_b)={vdd/2} fall=1 td=0.3n",
        "meas tran stage0_fall when v(xtdc.tap0)={vdd/2} fall=1 td=0.3n",
    ]
    for cycle in range(1, cycles + 1):
        lines.append("")
        lines.append(f"* Cycle {cycle}")
        lines.append(f"meas tran early_rise_{cycle} when v(early)={{vdd/2}} rise={cycle} td=0.3n")
        lines.append(f"meas tran late_rise_{cycle} when v(late)={{vdd/2}} rise={cycle} td=0.3n")
        for k in range(tdc.STAGES):
            lines.append(
                f"meas tran q{k}_at_{cycle} find v(q{k}) when v(early)={{vdd/2}} fall={cycle} td=0.3n"
            )
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_cycles(values, delays, vdd):
    """Port delay, code, pattern and distance from the rails of each cycle of one run."""
    cycles = []
    for cycle in range(1, len(delays) + 1):
        delay = values[f"late_rise_{cycle}"] - values[f"early_rise_{cycle}"]
        levels = [values[f"q{k}_at_{cycle}"] for k in range(tdc.STAGES)]
        bits = tdc.bits_of(levels, vdd)
        code = tdc.decode(bits)
        cycles.append((delay, code, bits, tdc.rail_error(levels, vdd)))
    return cycles


def expected(delays):
    names = ["clock_rise", "clock_b_fall", "stage0_fall"]
    for cycle in range(1, len(delays) + 1):
        names += [f"early_rise_{cycle}", f"late_rise_{cycle}"]
        names += [f"q{k}_at_{cycle}" for k in range(tdc.STAGES)]
    return names


def run(env, decks):
    """Run {name: delays in ps} and return {name: (values, cycles)}."""
    texts = {name: deck(env, [d * 1e-12 for d in delays], name) for name, delays in decks.items()}
    results = spice.run_decks(texts, env["folder"])
    for name, values in results.items():
        missing = [key for key in expected(decks[name]) if key not in values]
        if missing:
            raise spice.SimulationError(f"run {name} printed no {', '.join(missing[:4])}")
    return {
        name: (values, read_cycles(values, decks[name], env["vdd"])) for name, values in results.items()
    }


def main():
    env = spice.corner_environment()
    log(f"tdc bench at {env['corner']}, {spice.jobs()} parallel runs")

    # Count devices
    mosfets = netlist.mosfet_count(env["netlist"].read_text(), "tdc")
    log(f"{mosfets} MOSFETs in tdc")

    # Sweep Early to Late and fit the stage delay
    log(f"sweep of {sum(len(d) for d in SWEEP_DECKS.values())} delays, with the worst distance of a sample from a rail")
    sweep = run(env, SWEEP_DECKS)
    points = sorted(point for _, cycles in sweep.values() for point in cycles)
    for delay, code, bits, rail in points:
        log(f"  delay {delay * 1e12:7.1f} ps  code {code:2d}  q[0:31] {tdc.pattern(bits)}  {rail * 1e3:5.1f} mV")
    stage, zero = tdc.fit_stage_delay([p[0] for p in points], [p[1] for p in points])
    log(f"stage {stage * 1e12:.2f} ps, code 0 ends at a port delay of {zero * 1e12:.1f} ps")

    # Block delays from the first sweep run
    values = sweep["sweep_a"][0]
    late_to_latch = values["clock_rise"] - values["late_rise_1"]
    late_to_latch_odd = values["clock_b_fall"] - values["late_rise_1"]
    early_to_stage0 = values["stage0_fall"] - values["early_rise_1"]
    setup = zero - (early_to_stage0 - late_to_latch)
    log(
        f"late to latch clock {late_to_latch * 1e12:.1f} ps (odd taps {late_to_latch_odd * 1e12:.1f} ps), "
        f"early to stage 0 {early_to_stage0 * 1e12:.1f} ps, latch setup {setup * 1e12:.1f} ps"
    )

    # Place Late n - 1/2 stages past the fitted end of code 0
    # The drivers add a small skew between the sources and the ports, so take it out of the request.
    requested = [d * 1e-12 for name in SWEEP_DECKS for d in SWEEP_DECKS[name]]
    measured = [cycle[0] for name in SWEEP_DECKS for cycle in sweep[name][1]]
    skew = sum(m - r for m, r in zip(measured, requested)) / len(requested)
    targets = {"codes": [(zero - skew + (n - 0.5) * stage) * 1e12 for n in TARGETS]}
    log("code runs at " + ", ".join(f"{d:.1f} ps" for d in targets["codes"]))
    _, cycles = run(env, targets)["codes"]
    codes = [cycle[1] for cycle in cycles]
    for n, (delay, code, bits, _) in zip(TARGETS, cycles):
        log(f"  {n:2d} stages: delay {delay * 1e12:6.1f} ps  code {code:2d}  q[0:31] {tdc.pattern(bits)}")

    # Step Late across two stage boundaries
    log(f"{BOUNDARY_STEPS} delays an eighth of a stage apart across codes {BOUNDARY_CODE - 1} to {BOUNDARY_CODE + 1}")
    start = zero - skew + (BOUNDARY_CODE - 1.5) * stage
    steps = [(start + step * stage / 8) * 1e12 for step in range(BOUNDARY_STEPS)]
    boundary = run(env, {"boundary_a": steps[0::2], "boundary_b": steps[1::2]})
    edges = sorted(cycle for _, run_cycles in boundary.values() for cycle in run_cycles)
    for delay, code, bits, rail in edges:
        log(f"  delay {delay * 1e12:7.2f} ps  code {code:2d}  q[0:31] {tdc.pattern(bits)}  {rail * 1e3:5.1f} mV")
    rails = [p[3] for p in points] + [c[3] for c in cycles] + [e[3] for e in edges]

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
    figures["mosfets"] = mosfets
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        log(f"tdc bench failed: {error}")
        sys.exit(1)
