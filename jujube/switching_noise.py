"""Device noise of the reference-path gates at their switching points"""

import math
from pathlib import Path

import numpy as np

from jujube import netlist, phase_detector, spice
from jujube.measure import MeasurementError

FIRST_EDGE = 0.6e-9
STOP = 1.3e-9
DELTA = 150e-12
TAPS = 32
COARSE_STEP = 5e-3
FINE_POINTS = 100

# Nodes are biased a little below vdd/2, so that the high-gain chain after them settles to a rail and the
# operating point converges. At the TDC's input inverter the noise moved by under 1% from 0.5 to 0.4 vdd.
BIAS_SHARE = 0.4

# The integrator region of every node here lies above its own pole and below the models' limits
PLATEAU_HZ = (1e12, 1e13)
PLATEAU_SPREAD = 1.5
NOISE_POINTS_A_DECADE = 5

# Slopes are read after the reference edge, before its falling edge comes back through the path
WINDOW = (FIRST_EDGE - 50e-12, STOP)

# The clock buffer's output stage cannot be biased from its input, because four stages of gain exceed what
# the solver's tolerances resolve. It takes the third stage's noise rate, S_i / C^2 of a stage with half the
# current on a far lighter node than 20 fF, so the figure errs high.

# Resampler stages that the Early replica copies (slave gate and output driver)
RESAMPLER_FROM_REPLICA = ("xreplica.c", "early")


# TDC nets kept for its input gates: the two gates, the hold stack and the first tap they drive
TDC_INPUT_NETS = ("early_b", "hold_stack", "tap_in", "tap0")


def tdc_input_cut(text, nets=TDC_INPUT_NETS):
    """Subcircuit tdc_input: the devices of subcircuit tdc whose first node is one of `nets`.

    The whole TDC finds no operating point at tt and ff, because its 32 latches can settle either way,
    so the input gates are biased with only what drives and loads them. A MOSFET's first node is its
    drain and a capacitor's its top plate, so every gate input on these nets stays in the cut.
    """
    bodies = netlist.subcircuits(text)
    if "tdc" not in bodies:
        raise MeasurementError("no subcircuit tdc in the cell netlist")
    kept = [words for words in bodies["tdc"] if words[0][0].lower() in ("n", "m", "c") and words[1] in nets]
    drains = {words[1] for words in kept if words[0][0].lower() in ("n", "m")}
    missing = [net for net in nets if net not in drains]
    if missing:
        raise MeasurementError(f"subcircuit tdc has no device driving {', '.join(missing)}")
    return [".subckt tdc_input early late vdd vss", *(" ".join(words) for words in kept), ".ends tdc_input"]


def _circuit_common():
    return ["Vdd vdd 0 {vdd}", "Vdda vdda 0 {vdd}"]


# Decks that bias one block, with its own load, from a swept source
def noise_circuits(env):
    """{deck: (source, circuit lines, nodes in the order the edge reaches them)}."""
    return {
        "refbuf": ("vsweep", [
            "Vsweep in 0 dc 0 ac 1",
            "Xrefbuf in ref_clk vdd 0 refbuf",
            "* Logic clock, resampler and replica inputs as the refbuf bench loads them",
            "Cload ref_clk 0 {3f*cap_scale}",
            "Cwire ref_clk 0 {wire_cap}",
        ], ["xrefbuf.n1", "ref_clk"]),
        "early_replica": ("vsweep", [
            "Vsweep ref_clk 0 dc 0 ac 1",
            "Xreplica ref_clk early vdd 0 early_replica",
            "* The TDC's input gate (two single-fin gates) is left off, because the whole TDC makes every operating",
            "* point slow. The edge's slope still comes from the transient with the TDC in place.",
            "Cwire early 0 {wire_cap}",
        ], ["xreplica.c", "early"]),
        "tdc": ("vsweep", [
            "Vsweep early 0 dc 0 ac 1",
            "Vlate late 0 0",
            *tdc_input_cut(Path(env["netlist"]).read_text()),
            "Xtdc early late vdd 0 tdc_input",
        ], ["xtdc.early_b", "xtdc.tap_in"]),
        "resampler": ("vsweep", [
            "Vsweep clk0 0 dc 0 ac 1",
            "* D is held low, because with D high the latches found no operating point at the bias at ff, -40 C",
            "Vd ref_clk 0 0",
            "Xresampler ref_clk clk0 late vdd 0 resampler",
            "Clate late 0 {1f*cap_scale}",
        ], ["xresampler.ckn", "xresampler.ckp"]),
        "clkbuf": ("vsweep", [
            "Vsweep ph0 0 dc 0 ac 1",
            "Xbuf0 ph0 clk0 vdda 0 clkbuf",
            "* PHY load and resampler clock pin as the clkbuf bench loads them. The resampler itself is left off,",
            "* because its latches move the operating point by more than the four stages' gain allows.",
            "Cload clk0 0 {20.5f*cap_scale}",
            "Cwire clk0 0 {wire_cap}",
        ], ["xbuf0.n1", "xbuf0.n2", "xbuf0.n3"]),
    }


def coarse_deck(env, name, source, circuit, nodes):
    vdd = env["vdd"]
    vectors = " ".join(f"v({node})" for node in nodes)
    return "\n".join([
        f"{name} switching points, coarse",
        spice.prelude(env).rstrip(),
        *_circuit_common(),
        *circuit,
        ".control",
        "set num_threads=1",
        f"dc {source} {0.25 * vdd:.6g} {0.75 * vdd:.6g} {COARSE_STEP:g}",
        f"wrdata coarse.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def crossing(sweep, values, level):
    """Sweep value where values first cross level, linearly interpolated."""
    sweep = np.asarray(sweep, dtype=float)
    values = np.asarray(values, dtype=float)
    if sweep.size < 2 or sweep.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasurementError("garbled sweep")
    above = values >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        raise MeasurementError(f"the node never crosses {level:.4g} V over the sweep")
    k = index[0]
    if values[k + 1] == values[k]:
        return float(sweep[k])
    return float(sweep[k] + (level - values[k]) * (sweep[k + 1] - sweep[k]) / (values[k + 1] - values[k]))


# Select the spectrum plot, which noise makes just before its integrated plot. Plot numbers are shared
# with the other analyses, so the deck walks the list rather than naming one.
SPECTRUM_PLOT = (
    "set before = none",
    "set last = none",
    "foreach name $plots",
    "set before = $last",
    "set last = $name",
    "end",
    "setplot $before",
)


def fine_deck(env, name, source, circuit, nodes, centres):
    """Finer sweeps around each coarse crossing, then .noise at the bias that puts the node at vdd/2.

    Each stage after the second gets one more sweep, 25 times finer, so that the gain before the node
    still leaves it near its bias. The fine sweeps start where the coarse one did, because a cold start
    next to the crossing found no operating point at ff, -40 C (the TDC's NOR went to 1e25 V and the
    resampler's clock node stalled), while the coarse start always converged.
    """
    vdd = env["vdd"]
    lines = [
        f"{name} switching points, noise",
        spice.prelude(env).rstrip(),
        *_circuit_common(),
        *circuit,
        ".control",
        "set num_threads=1",
    ]
    for k, (node, centre) in enumerate(zip(nodes, centres)):
        step = 2 * COARSE_STEP / FINE_POINTS
        lines += [
            f"* {node}",
            f"dc {source} {0.25 * vdd:.9g} {centre + COARSE_STEP:.9g} {step:.6g}",
            f"meas dc bias{k} when v({node})={BIAS_SHARE * vdd:.6g} cross=1",
        ]
        for _ in range(max(0, k - 1)):
            lines += [
                f"let low{k} = bias{k} - {2 * step:.6g}",
                f"let high{k} = bias{k} + {2 * step:.6g}",
                f"dc {source} $&low{k} $&high{k} {4 * step / FINE_POINTS:.6g}",
                f"meas dc bias{k} when v({node})={BIAS_SHARE * vdd:.6g} cross=1",
            ]
            step = 4 * step / FINE_POINTS
        lines += [
            f'echo "bias{k} = $&bias{k}"',
            f"alter {source} dc = $&bias{k}",
            "op",
            f"let level{k} = v({node})",
            f'echo "level{k} = $&level{k}"',
            f"noise v({node}) {source} dec {NOISE_POINTS_A_DECADE} {PLATEAU_HZ[0] / 10:g} {PLATEAU_HZ[1]:g}",
            *SPECTRUM_PLOT,
            f"wrdata noise{k}.txt onoise_spectrum",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def plateau(frequency, density_v_per_rt_hz, band=PLATEAU_HZ, spread=PLATEAU_SPREAD):
    """S(f) (2 pi f)^2 in V^2/s over the node's integrator region, refused where it is not flat.

    Above the node's pole its voltage is the noise current over j 2 pi f C, so this is S_i / C^2.
    Noise from the stages before it arrives through more poles and falls away there.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density_v_per_rt_hz, dtype=float)
    if frequency.shape != density.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("garbled noise spectrum")
    chosen = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    if chosen.sum() < 3:
        raise MeasurementError(f"the noise spectrum holds {int(chosen.sum())} points in {band} Hz")
    weighted = density[chosen] ** 2 * (2 * np.pi * frequency[chosen]) ** 2
    if weighted.min() <= 0:
        raise MeasurementError("the noise spectrum holds a silent point")
    if weighted.max() / weighted.min() > spread:
        raise MeasurementError(f"no integrator region: S(f) (2 pi f)^2 moves by {weighted.max() / weighted.min():.2f}x "
                               f"over {band[0]:.3g} to {band[1]:.3g} Hz")
    return float(np.median(weighted))


def edge_jitter(rate_v2_s, slope_v_s, vdd):
    """Timing error of one edge from the noise its gate puts on the node while the node swings.

    The gate's noise current charges the node for t = (vdd/2) / slope before the crossing, so the
    voltage left there has a variance of rate t / 2 (the integrator region's density over the
    window's bandwidth, 1 / 2t, times t^2), and the slope turns it into time.
    """
    if not (math.isfinite(rate_v2_s) and rate_v2_s > 0):
        raise MeasurementError(f"noise rate {rate_v2_s!r} V^2/s")
    if not (math.isfinite(slope_v_s) and slope_v_s != 0):
        raise MeasurementError(f"slope {slope_v_s!r} V/s")
    slope = abs(slope_v_s)
    window = vdd / 2 / slope
    return math.sqrt(rate_v2_s * window / 2) / slope


# Slopes from one transient of the reference path with its real loads
def transient_nodes(chain_stages):
    return (["xrefbuf.n1", "ref_clk", "xreplica.c", "early", "xtdc.early_b", "xtdc.tap_in"]
            + [f"xtdc.tap{k}" for k in range(chain_stages)]
            + ["xresampler.ckn", "xresampler.ckp", "xbuf0.n1", "xbuf0.n2", "xbuf0.n3", "clk0"])


def transient_deck(env, chain_stages, band):
    deck = phase_detector.phase_detector_deck(env, DELTA, band=band)
    head = deck.split(".control")[0]
    vectors = " ".join(f"v({node})" for node in transient_nodes(chain_stages))
    return head + "\n".join([
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 1p {STOP * 1e9:.4f}n 0 1p uic",
        f"wrdata slopes.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def slopes(time, voltage, level, window=WINDOW):
    """Slope at each crossing of level inside the window, in V/s, signed."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 3 or not np.all(np.isfinite(voltage)):
        raise MeasurementError("garbled waveform")
    inside = (time >= window[0]) & (time <= window[1])
    time, voltage = time[inside], voltage[inside]
    above = voltage >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    return (voltage[index + 1] - voltage[index]) / (time[index + 1] - time[index])


def worst_slope(values):
    """Slowest edge direction, by the median slope of each direction present."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("the node never crosses vdd/2 in the window")
    medians = [np.median(np.abs(values[values > 0])) if np.any(values > 0) else math.inf,
               np.median(np.abs(values[values < 0])) if np.any(values < 0) else math.inf]
    return float(min(medians))


def block_jitter(rates, edge_slopes, vdd, chain=None):
    """Per-edge timing error of a block: the root sum of its stages.

    chain = (node whose rate stands for every chain stage, [chain nodes]) applies one stage's
    noise rate to the chain's identical stages, each with its own slope.
    """
    total = 0.0
    for node, rate in rates.items():
        if chain and node == chain[0]:
            continue
        total += edge_jitter(rate, edge_slopes[node], vdd) ** 2
    if chain:
        for node in chain[1]:
            total += edge_jitter(rates[chain[0]], edge_slopes[node], vdd) ** 2
    return math.sqrt(total)


def measure(env, folder, chain_stages, band):
    """Per-edge timing error in s of the TDC (chain to the lock point), resampler, Early replica,
    reference buffer and clock buffer."""
    folder = Path(folder)
    vdd = env["vdd"]
    if chain_stages < 1 or chain_stages > TAPS:
        raise MeasurementError(f"{chain_stages} chain stages")
    circuits = noise_circuits(env)

    # Find each node's switching point on a coarse sweep
    decks = {name: coarse_deck(env, name, *spec) for name, spec in circuits.items()}
    decks["transient"] = transient_deck(env, chain_stages, band)
    spice.run_decks(decks, folder)
    centres = {}
    for name, (_, _, nodes) in circuits.items():
        data = spice.read_columns(folder / name / "coarse.txt")
        if data.shape[1] != len(nodes) + 1:
            raise MeasurementError(f"{name}: coarse sweep holds {data.shape[1] - 1} nodes, not {len(nodes)}")
        centres[name] = [crossing(data[:, 0], data[:, k + 1], BIAS_SHARE * vdd) for k in range(len(nodes))]

    # Bias each node at vdd/2 and read its noise
    fine = {f"{name}_noise": fine_deck(env, name, *circuits[name], centres[name]) for name in circuits}
    results = spice.run_decks(fine, folder)
    rates = {}
    for name, (_, _, nodes) in circuits.items():
        values = results[f"{name}_noise"]
        for k, node in enumerate(nodes):
            level = values.get(f"level{k}")
            if level is None or abs(level - BIAS_SHARE * vdd) > 0.1 * vdd:
                raise MeasurementError(f"{name}: {node} sits at {level!r} V at its bias, not near "
                                       f"{BIAS_SHARE * vdd:.3f} V")
            data = np.loadtxt(folder / f"{name}_noise" / f"noise{k}.txt")
            if data.ndim != 2 or data.shape[1] < 2:
                raise MeasurementError(f"{name}: garbled noise spectrum of {node}")
            rates[node] = plateau(data[:, 0], data[:, 1])
            print(f"switching noise: {node} at {values[f'bias{k}']:.4f} V in, {level:.3f} V, "
                  f"{rates[node]:.3g} V^2/s", flush=True)

    # Read each node's slope where its edge crosses vdd/2
    data = spice.read_columns(folder / "transient" / "slopes.txt")
    names = transient_nodes(chain_stages)
    if data.shape[1] != len(names) + 1:
        raise MeasurementError(f"the transient holds {data.shape[1] - 1} nodes, not {len(names)}")
    edge_slopes = {node: worst_slope(slopes(data[:, 0], data[:, k + 1], vdd / 2)) for k, node in enumerate(names)}

    # Sum the stages of each block
    taps = [f"xtdc.tap{k}" for k in range(chain_stages)]
    replica = {node: rates[node] for node in RESAMPLER_FROM_REPLICA}
    edges = {
        "tdc": block_jitter({node: rates[node] for node in ("xtdc.early_b", "xtdc.tap_in")},
                            edge_slopes, vdd, chain=("xtdc.tap_in", ["xtdc.tap_in"] + taps)),
        "resampler": block_jitter({**{node: rates[node] for node in ("xresampler.ckn", "xresampler.ckp")},
                                   **replica}, edge_slopes, vdd),
        "early_replica": block_jitter(replica, edge_slopes, vdd),
        "refbuf": block_jitter({node: rates[node] for node in ("xrefbuf.n1", "ref_clk")}, edge_slopes, vdd),
        "clkbuf": block_jitter({node: rates[node] for node in ("xbuf0.n1", "xbuf0.n2", "xbuf0.n3")},
                               edge_slopes, vdd, chain=("xbuf0.n3", ["xbuf0.n3", "clk0"])),
    }
    for name, value in edges.items():
        print(f"switching noise: {name} {value * 1e15:.1f} fs an edge", flush=True)
    return {"edges_s": edges, "rates_v2_s": rates, "slopes_v_s": edge_slopes,
            "note": "BSIM-CMG default noise parameters (the kit's cards set none), schematic"}
