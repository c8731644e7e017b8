"""Count clock of the analog top"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jujube import cosim, count, dco, measure, netlist, spice  # noqa: E402
from jujube.phase_detector import reference_source  # noqa: E402
from jujube.usage import print_cpu_minutes  # noqa: E402

TOP = Path(__file__).resolve().parents[2] / "circuits/top/analog.sp"
TOP_NAME = "jujube_strobe_analog"
REFERENCE_PERIOD = 2.5e-9
FIRST_EDGE = 0.6e-9
TAPS = 32
LOAD = "20f"

# The band search's first window (band 32, fine 16) and the top frequency (band 0, fine 0)
SETTINGS = {"search": (32, 16), "top": (0, 0)}

# Windows in reference edges, opened and closed as the band search does, only shorter
WINDOWS = ((1, 4), (5, 7))
END_EDGE = 8

# presc_en leaves its flop this long after the reference edge, with the edge of a kit gate
ENABLE_DELAY = 50e-12
ENABLE_EDGE = 20e-12

# Keep the loop deck's 3 ps, which counts edges of the top frequency with some 37 points a period at ff
MAX_STEP_PS = 3.0


def instance_line(band, fine_count, path=TOP):
    """The top's instance with its nets given by port name, so that a missing port fails."""
    nets = {"ref_in": "ref_in", "ref_clk": "ref_clk", "presc_en": "presc_en", "count_clk": "count_clk",
            "clk0": "clk0", "clk90": "clk90", "vdda": "vdda", "vdd": "vdd", "vss": "0"}
    nets.update({f"q{k}": f"q{k}" for k in range(TAPS)})
    nets.update({f"band{k}": "vdd" if band >> k & 1 else "0" for k in range(6)})
    nets.update({f"fine{k}": "vdd" if k < fine_count else "0" for k in range(dco.FINE_UNITS)})
    ports = netlist.ports(Path(path).read_text()).get(TOP_NAME)
    if ports is None:
        raise measure.MeasurementError(f"no {TOP_NAME} in {path}")
    missing = [port for port in nets if port not in ports]
    if missing:
        raise measure.MeasurementError(f"the analog top has no {', '.join(missing)} port")
    extra = [port for port in ports if port not in nets]
    if extra:
        raise measure.MeasurementError(f"the analog top has ports {', '.join(extra)} that this bench does not drive")
    return f"Xip {' '.join(nets[port] for port in ports)} {TOP_NAME}"


def enable_source():
    """PWL of presc_en's driver input, which an inverter turns into the windows."""
    points = [(0.0, "{vdd}")]
    for opened, closed in WINDOWS:
        for edge, level in ((opened, "0"), (closed, "{vdd}")):
            at = FIRST_EDGE + edge * REFERENCE_PERIOD + ENABLE_DELAY - ENABLE_EDGE / 2
            before = points[-1][1]
            points += [(at, before), (at + ENABLE_EDGE, level)]
    return "Vwindow window 0 PWL(" + " ".join(f"{at:.6e} {level}" for at, level in points) + ")"


def count_deck(env, band, fine_count):
    stop = FIRST_EDGE + END_EDGE * REFERENCE_PERIOD
    ic = " ".join(f"v(xip.ph{k})={{vdd}}" if k in dco.START_HIGH else f"v(xip.ph{k})=0"
                  for k in range(dco.PHASES))
    lines = [
        f"jujube-strobe analog top count windows, band {band}, fine {fine_count}",
        spice.prelude(env).rstrip(),
        f".include {TOP}",
        "Vdd vdd 0 {vdd}",
        "Vdda vdda 0 {vdd}",
        reference_source(FIRST_EDGE),
        instance_line(band, fine_count),
        "* PHY loads",
        f"Cclk0 clk0 0 {LOAD}",
        f"Cclk90 clk90 0 {LOAD}",
        "* presc_en from the logic, a 3-fin gate on its own supply",
        "Vlogic logic_vdd 0 {vdd}",
        enable_source(),
        "Nenable_p presc_en window logic_vdd logic_vdd pmos_rvt l=20n nfin=3",
        "Nenable_n presc_en window 0 0 nmos_rvt l=20n nfin=3",
        "Croute_presc_en presc_en 0 {2f*cap_scale}",
        cosim.count_pin("count_clk").rstrip(),
        "* Ring started from a running snapshot. The rest starts at 0 V with uic and settles before the",
        "* first reference edge, because ngspice finds no operating point for the bank nets and latches.",
        f".ic {ic}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {MAX_STEP_PS:g}p {stop * 1e9:.4f}n 0 {MAX_STEP_PS:g}p uic",
        "wrdata count.txt v(xip.clk180) v(xip.xpresc.gated) v(count_clk) v(presc_en) v(xip.ph0)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def worst_ratio(ratios):
    """The ratio farthest from 8, the larger where two are as far."""
    return max(ratios, key=lambda ratio: (abs(ratio - 8), ratio))


def main():
    env = spice.corner_environment()
    folder = env["folder"]
    started = time.monotonic()
    print(f"count windows of the analog top at {env['corner']}", flush=True)

    # Run both settings side by side
    try:
        decks = {name: count_deck(env, band, fine) for name, (band, fine) in SETTINGS.items()}
    except measure.MeasurementError as error:
        print(f"error: {error}", flush=True)
        return 1
    print(f"running {', '.join(f'{name} (band {band}, fine {fine})' for name, (band, fine) in SETTINGS.items())}, "
          f"{END_EDGE} reference periods each at a {MAX_STEP_PS:g} ps step", flush=True)
    try:
        spice.run_decks(decks, folder)
    except spice.SimulationError as error:
        print(f"error: {error}", flush=True)
        return 1

    # Measure each run's windows from the first reference edge
    # Every node but the ring's starts at 0 V, so the count clock and the gate pulse once as the supply
    # settles, before any reference edge could raise presc_en.
    results = {}
    for name in SETTINGS:
        data = spice.read_columns(folder / name / "count.txt")
        data = data[data[:, 0] >= FIRST_EDGE]
        time_s = data[:, 0]
        try:
            result = count.count_windows(time_s, data[:, 1], data[:, 2], data[:, 3], data[:, 4], env["vdd"])
            ring_hz = dco.frequency_of(time_s, data[:, 5], env["vdd"] / 2)
        except measure.MeasurementError as error:
            print(f"error: {name}: {error}", flush=True)
            return 1
        results[name] = result
        print(f"{name}: ring at {ring_hz / 1e9:.3f} GHz, {result['windows']} windows, "
              f"{result['count_edges']} count edges", flush=True)
        for window in result["details"]:
            print(f"  window from {window['enable_rise_s'] * 1e9:.3f} to {window['enable_fall_s'] * 1e9:.3f} ns: "
                  f"{window['gated_edges']} gated edges, {window['count_edges']} count edges, "
                  f"input edges per count edge {window['ratios']}", flush=True)
        print(f"{name}_ring_ghz = {ring_hz / 1e9:.4f}")
        print(f"{name}_count_edges = {result['count_edges']}")

    # Take the worst of both runs
    ratio = worst_ratio([result["ratio_worst"] for result in results.values()])
    print(f"ratio_worst = {ratio}")
    print(f"missing_counts = {sum(result['missing_counts'] for result in results.values())}")
    print(f"gate_errors = {sum(result['gate_errors'] + result['gated_off_edges'] for result in results.values())}")
    print(f"release_edges_max = {max(result['release_edges_max'] for result in results.values())}")
    print(f"runts = {sum(result['runts'] for result in results.values())}")
    print(f"bench_wall_s = {time.monotonic() - started:.0f}")
    print_cpu_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
