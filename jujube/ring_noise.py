"""Ring phase noise from its ISF and device noise"""

import re
from pathlib import Path

import numpy as np

from jujube import dco, netlist, spice
from jujube.measure import MeasurementError, falling_edges, rising_edges

PHASES = dco.PHASES
STEP_PS = 2.0

# Kicks
POINTS = 24
CHARGE_C = 0.2e-15
KICK_WIDTH_S = 4e-12
KICK_GRID_S = 0.5e-12
SETTLE_PERIODS = 2.5

# Stride the phase points by 13 of 24, so that each kick lands 0.54 periods after the one before, and leave
# out the crossings within 0.35 periods after a kick, which keeps about three crossings between kicks. The
# kick run lasts 23 periods, where a stride of 7 at 1.25 periods took 45. A 0.5 period recovery at this
# stride leaves no crossing between some kicks, and the fit refuses it.
RECOVERY_PERIODS = 0.35
SPACING_PERIODS = 0.54
ORDER_STEP = 13
DOUBLED = (0, 18, 12, 6)
SECOND_NODE = 1
SECOND_POINTS = (3, 21, 15, 9)

# The period probe ends past the fourth rising crossing of ph0, at 1.03 ns for a ring at 3.2 GHz, since the
# period is read from the second to the fourth
PROBE_NS = 1.1

# Noise runs
NOISE_DECADES = (3, 10)
NOISE_PER_DECADE = 4
SWITCH_DROP_V = 0.01
FIT_TOLERANCE = 0.05

# Limits of the kick run, beyond which the ISF is not trusted
RESIDUAL_LIMIT_S = 10e-15
CHECK_LIMIT = 0.1

# Devices whose drain is ring node ph0, with their instance in dco_stage and the node that drives
# their gate (stage Xs0: inp ph3, outn ph4)
DEVICES = {
    "main_n": ("nmos_rvt", "nmn1", "ph3"),
    "main_p": ("pmos_rvt", "nmp1", "ph3"),
    "keeper_n": ("nmos_rvt", "nkn1", "ph4"),
    "keeper_p": ("pmos_rvt", "nkp1", "ph4"),
}
SWITCH_MODEL = "pmos_rvt"
CONTROL_NET = re.compile(r"h[0-9]+")
VACUUM_F_M = 8.8541878128e-12

NOTE = (
    "Estimate, not a noise simulation: ngspice's devices are silent in transient and it has no periodic "
    "noise analysis. The ISF comes from {kicks} charge kicks in one transient of the ring with its clkbuf "
    "loads, and the device noise from .noise at {points} bias points of the same cycle. The kit's model "
    "cards set no noise parameters, so BSIM-CMG's default thermal and flicker noise apply. The coarse "
    "switches and fine MOS capacitors that are on add {switch_pct:.2f}% of the white term through their "
    "capacitance. Schematic."
)


# Kick schedule

def schedule(period_s, first_rise_s, points=POINTS):
    """Kicks as (node, nominal phase index, charge in C, centre time in s).

    The phases follow a stride of ORDER_STEP points, and the checks go round
    the cycle backwards by a quarter, so that consecutive kicks are 0.54 to
    0.88 periods apart. Each kick waits for the first slot at least
    SPACING_PERIODS after the one before.
    """
    plan = [(0, (ORDER_STEP * k) % points, CHARGE_C) for k in range(points)]
    plan += [(0, index, 2 * CHARGE_C) for index in DOUBLED]
    plan += [(SECOND_NODE, index, CHARGE_C) for index in SECOND_POINTS]

    kicks = []
    last = first_rise_s + (SETTLE_PERIODS - SPACING_PERIODS) * period_s
    for node, index, charge in plan:
        phase = index * period_s / points
        cycles = np.ceil((last + SPACING_PERIODS * period_s - first_rise_s - phase) / period_s)
        centre = first_rise_s + cycles * period_s + phase
        # Round to a grid that the deck's PWL text holds exactly, so the fit uses the times that ran
        centre = KICK_GRID_S * np.round(centre / KICK_GRID_S)
        kicks.append((node, index, charge, float(centre)))
        last = centre
    return kicks


def kick_sources(kicks, width=KICK_WIDTH_S):
    """Current sources that put each kick's charge into its node as a triangle."""
    lines = []
    for node in sorted({kick[0] for kick in kicks}):
        points = ["0 0"]
        for kick_node, _, charge, centre in kicks:
            if kick_node != node:
                continue
            peak = 2 * charge / width
            points += [f"{(centre - width / 2) * 1e12:.2f}p 0", f"{centre * 1e12:.2f}p {peak:.6e}",
                       f"{(centre + width / 2) * 1e12:.2f}p 0"]
        lines.append(f"Ikick{node} 0 ph{node} PWL(")
        lines += [f"+ {point}" for point in points]
        lines.append("+ )")
    return "\n".join(lines)


def kick_deck(env, band, units, kicks, period_s):
    """The ring deck of jujube.dco with the kick sources added and every ring node written."""
    stop_ns = (kicks[-1][3] + 1.5 * period_s) * 1e9
    nodes = " ".join(f"v(ph{k})" for k in range(PHASES))
    deck = dco.ring_deck(env, band, units, stop_ns, extra=f"wrdata nodes.txt {nodes}", step_ps=STEP_PS)
    head, tail = deck.split("\n.control\n", 1)
    return f"{head}\n* Charge kicks\n{kick_sources(kicks)}\n\n.control\n{tail}"


# Crossings and phase shifts

def crossings(time, voltages, threshold):
    """Rising and falling crossings of each node, as a list of arrays (16 types for 8 nodes)."""
    found = []
    for column in np.atleast_2d(np.asarray(voltages, dtype=float).T):
        found.append(rising_edges(time, column, threshold))
        found.append(falling_edges(time, column, threshold))
    return found


def fit_shifts(types, kick_times, start_s, recovery_s, lead_s=KICK_WIDTH_S):
    """Period, offsets and the timing shift that each kick leaves, by one least-squares fit.

    Every crossing is taken as offset[type] + n period + the sum of the shifts
    of the kicks before it. Crossings before start_s or within the recovery
    window after a kick are left out.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.ndim != 1 or kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise MeasurementError("kick times must be a rising list")
    rows, values = [], []
    count = len(types)
    for index, times in enumerate(types):
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise MeasurementError(f"crossing type {index} is garbled")
        for cycle, moment in enumerate(times):
            if moment < start_s:
                continue
            after = np.searchsorted(kick_times, moment)
            if after > 0 and moment - kick_times[after - 1] < recovery_s:
                continue
            if after < kick_times.size and kick_times[after] - moment < lead_s:
                continue
            row = np.zeros(count + 1 + kick_times.size)
            row[index] = 1.0
            row[count] = cycle
            row[count + 1: count + 1 + after] = 1.0
            rows.append(row)
            values.append(moment)
    matrix = np.array(rows)
    if matrix.shape[0] < matrix.shape[1] + 8:
        raise MeasurementError(f"{matrix.shape[0]} usable crossings for {matrix.shape[1]} unknowns")
    # Each kick needs crossings on both sides of it
    seen = matrix[:, count + 1:]
    if np.any(seen.min(axis=0) > 0) or np.any(seen.max(axis=0) == 0):
        raise MeasurementError("a kick has no usable crossing before or after it")
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("crossings do not fix every kick's shift")
    residual = np.array(values) - matrix @ solution
    return {
        "offsets": solution[:count],
        "period": float(solution[count]),
        "shifts": solution[count + 1:],
        "residual_rms": float(np.sqrt(np.mean(residual**2))),
    }


def isf_points(fit, kick_times, charges, reference_type=0):
    """Kick phases (s after the ph0 rising crossing) and ISF values in rad/C.

    A kick that moves the crossings earlier advances the phase, so its
    sensitivity is positive.
    """
    period = fit["period"]
    if not period > 0:
        raise MeasurementError("fitted period is not positive")
    charges = np.asarray(charges, dtype=float)
    if charges.shape != fit["shifts"].shape or np.any(charges == 0):
        raise MeasurementError("one nonzero charge a kick")
    before = np.concatenate([[0.0], np.cumsum(fit["shifts"])[:-1]])
    phase = np.mod(np.asarray(kick_times) - fit["offsets"][reference_type] - before, period)
    sensitivity = -2 * np.pi * fit["shifts"] / period / charges
    return phase, sensitivity


def on_grid(phase, values, period, points):
    """Periodic linear interpolation of samples onto a uniform grid of one period."""
    phase = np.asarray(phase, dtype=float)
    order = np.argsort(phase)
    phase, values = phase[order], np.asarray(values, dtype=float)[order]
    gaps = np.diff(np.concatenate([phase, [phase[0] + period]]))
    if np.max(gaps) > 2.5 * period / points:
        raise MeasurementError(f"kick phases leave a gap of {np.max(gaps) / period:.3f} of a period")
    grid = np.arange(points) * period / points
    return grid, np.interp(grid, phase, values, period=period)


def periodic_at(values, period, moments):
    """A periodic function sampled on a uniform grid, read at any moments by its Fourier series."""
    values = np.asarray(values, dtype=float)
    spectrum = np.fft.rfft(values) / values.size
    weights = np.full(spectrum.size, 2.0)
    weights[0] = 1.0
    if values.size % 2 == 0:
        weights[-1] = 1.0
    harmonics = np.arange(spectrum.size)
    angle = 2j * np.pi * np.outer(np.atleast_1d(moments), harmonics) / period
    return np.real(np.exp(angle) @ (weights * spectrum))


# Device noise

def split_spectrum(frequency, density, tolerance=FIT_TOLERANCE):
    """White part (A^2/Hz) and flicker coefficient (A^2) of S(f) = white + flicker / f.

    The fit weighs every point by its own size, so both ends of the sweep count.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 6:
        raise MeasurementError("noise spectrum needs six points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise spectrum is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasurementError("noise spectrum is garbled")
    matrix = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(density), rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    misfit = np.max(np.abs((white + flicker / frequency) / density - 1))
    if misfit > tolerance:
        raise MeasurementError(f"spectrum is not white plus 1/f (misfit {100 * misfit:.1f}%)")
    return float(white), float(flicker)


def noise_deck(env, biases):
    """One .noise sweep a device and bias point, each written to its own file.

    biases maps a device name to a list of (gate, drain) voltages. A 0 V
    source senses the drain current and a noiseless CCVS turns it into the
    output voltage, so onoise reads A/sqrt(Hz). The bank switch is held on
    with a small drop across it for its resistance.
    """
    lines = [
        "ring device noise",
        spice.prelude(env).rstrip(),
        "",
        "Vdda vdda 0 {vdd}",
    ]
    fins = stage_fins(env)
    for name, (model, _, _) in DEVICES.items():
        rail = "0" if model.startswith("n") else "vdda"
        lines += [
            f"Vg_{name} g_{name} 0 dc 0 ac 1",
            f"Vd_{name} d_{name} 0 0",
            f"Vs_{name} d_{name} x_{name} 0",
            f"N{name} x_{name} g_{name} {rail} {rail} {model} l=20n nfin={fins[name]}",
            f"H_{name} o_{name} 0 Vs_{name} 1",
        ]
    lines += [
        "Vg_switch g_switch 0 dc 0 ac 1",
        f"Vd_switch d_switch 0 {{vdd-{SWITCH_DROP_V}}}",
        "Vs_switch d_switch x_switch 0",
        f"Nswitch x_switch g_switch vdda vdda {SWITCH_MODEL} l=20n nfin=1",
        "H_switch o_switch 0 Vs_switch 1",
        "",
        ".control",
        "set num_threads=1",
        "* KLU returns wrong noise, so the sparse solver runs this deck",
        "option sparse",
        "op",
        "let switch_current = i(Vs_switch)",
        "print switch_current",
    ]
    low, high = NOISE_DECADES
    sweep = f"dec {NOISE_PER_DECADE} 1e{low} 1e{high}"
    plot = 1
    for name, points in biases.items():
        for k, (gate, drain) in enumerate(points):
            lines += [
                f"alter @Vg_{name}[dc] = {gate:.6f}",
                f"alter @Vd_{name}[dc] = {drain:.6f}",
                f"noise v(o_{name}) Vg_{name} {sweep}",
                f"wrdata {name}_{k:02d}.txt noise{plot}.onoise_spectrum",
            ]
            plot += 2
    lines += [
        f"noise v(o_switch) Vg_switch {sweep}",
        f"wrdata switch.txt noise{plot}.onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_spectrum(path):
    """Frequency and current noise PSD (A^2/Hz) from a wrdata file of onoise in A/sqrt(Hz)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise spice.SimulationError(f"missing noise output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"garbled noise output {path}: {error}") from None
    if data.shape[1] < 2:
        raise MeasurementError(f"garbled noise output {path}")
    return data[:, 0], data[:, 1] ** 2


# Ring devices

def stage_fins(env):
    """Fin count of each device in DEVICES, read from dco_stage in the netlist under test."""
    bodies = netlist.subcircuits(Path(env["netlist"]).read_text())
    body = bodies.get("dco_stage")
    if not body:
        raise MeasurementError("no dco_stage in the netlist")
    found = {}
    for words in body:
        instance = words[0].lower()
        fins = [word.split("=")[1] for word in words[1:] if word.lower().startswith("nfin=")]
        for name, (model, wanted, _) in DEVICES.items():
            if instance != wanted:
                continue
            if len(words) < 6 or words[5].lower() != model or len(fins) != 1 or not fins[0].isdigit():
                raise MeasurementError(f"dco_stage device {words[0]} is not a {model} with a fin count")
            found[name] = int(fins[0])
    if missing := sorted(set(DEVICES) - set(found)):
        raise MeasurementError(f"dco_stage lacks {', '.join(missing)}")
    return found


# Bank switches

def _capacitance(text, env):
    """Value of a capacitor field that is a product, such as {0.4594f*cap_scale} or {wire_cap}."""
    value = 1.0
    for factor in text.strip().strip("{}").lower().split("*"):
        factor = factor.strip()
        if factor in ("cap_scale", "wire_cap"):
            value *= env[factor]
            continue
        match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(f|a|p)?", factor)
        if not match:
            raise MeasurementError(f"cannot read capacitance {text}")
        value *= float(match.group(1)) * {None: 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}[match.group(2)]
    return value


def _length(text):
    """Value of an instance's l= field, such as 20n."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(n|u|p)?", text.strip().lower())
    if not match:
        raise MeasurementError(f"cannot read length {text}")
    return float(match.group(1)) * {None: 1.0, "n": 1e-9, "u": 1e-6, "p": 1e-12}[match.group(2)]


def model_card(env, model):
    """Numeric parameters of one .model card, from the files that the corner header includes."""
    header = Path(env.get("header", ""))
    if not header.is_file():
        raise MeasurementError(f"missing corner header {header}")
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".include":
            continue
        path = Path(words[1].strip("'\""))
        path = path if path.is_absolute() else header.parent / path
        if not path.is_file():
            raise MeasurementError(f"missing model file {path}")

        # Gather the card's own lines, up to the next card
        card, inside = [], False
        for text in path.read_text(errors="replace").splitlines():
            head = text.strip().lower()
            if head.startswith(".model"):
                inside = head.split()[1:2] == [model.lower()]
            if inside and not head.startswith("*"):
                card.append(text.lstrip("+"))
        if card:
            return {key.lower(): float(value) for key, value in
                    re.findall(r"([A-Za-z_]\w*)\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)", " ".join(card))}
    raise MeasurementError(f"no model card {model} in the files that {header} includes")


def inverted_capacitance(card, length):
    """Gate capacitance of one fin in strong inversion, Cox over the gate's CV area, from a BSIM-CMG card.

    The kit's triple-gate cards (geomod 1) give the width as 2 hfin + tfin and
    the CV length as l + xl - 2 dlc, and Cox as epsrox e0 / eot. The tt card
    reads eot 1 nm, hfin 32 nm, tfin 6.5 nm, xl 1 nm, dlc 0 and epsrox 3.9, so a
    20 nm fin holds 0.0511 fF, and the ss and ff cards give 0.0410 and
    0.0673 fF. Cox is an upper bound, since the inversion layer's own
    capacitance is left out.
    """
    missing = [key for key in ("geomod", "eot", "epsrox", "hfin", "tfin", "xl", "dlc") if key not in card]
    if missing:
        raise MeasurementError(f"model card lacks {', '.join(missing)}")
    if card["geomod"] != 1:
        raise MeasurementError(f"model card has geomod {card['geomod']:g}, not the triple gate")
    width = 2 * card["hfin"] + card["tfin"] - card.get("deltawcv", 0.0)
    gate = length + card["xl"] - 2 * card["dlc"]
    if not (card["eot"] > 0 and width > 0 and gate > 0):
        raise MeasurementError("model card gives no positive gate area or oxide")
    return card["epsrox"] * VACUUM_F_M / card["eot"] * width * gate


def bank_switches(env, band, units):
    """On noise sources of one ring node's bank slice as (fins, series capacitance, local-net capacitance).

    A coarse bit is a PMOS switch that ties its capacitor's far side to vdda.
    A fine unit is an NMOS capacitor, gate on the node and source and drain on
    its driver output, which couples its own channel into the node through its
    gate capacitance and leaves no local net, since the driver holds that net.
    """
    bodies = netlist.subcircuits(Path(env["netlist"]).read_text())
    body = bodies.get("dco_slice")
    if not body:
        raise MeasurementError("no dco_slice in the netlist")
    capacitors = {}
    grounded = {}
    for words in body:
        if words[0][0].lower() == "c" and len(words) >= 4:
            nets = [words[1].lower(), words[2].lower()]
            if "node" in nets:
                capacitors[nets[1 - nets.index("node")]] = _capacitance(words[3], env)
            elif "vss" in nets:
                grounded[nets[1 - nets.index("vss")]] = _capacitance(words[3], env)
    on_bits = {f"c{k}" for k in range(6) if band >> k & 1}
    on_units = {f"h{k}" for k in range(units)}
    card = None
    found = []
    for words in body:
        if words[0][0].lower() != "n" or len(words) < 6:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        fins = [int(word.split("=")[1]) for word in words if word.lower().startswith("nfin=")]

        # Count switched capacitors
        if gate in on_bits | on_units:
            if not fins or drain not in capacitors:
                raise MeasurementError(f"switch {words[0]} has no fin count or bank capacitor")
            found.append((fins[0], capacitors[drain], grounded.get(drain, 0.0)))
            continue

        # Count fine MOS capacitors
        if gate != "node" and not CONTROL_NET.fullmatch(drain) and not CONTROL_NET.fullmatch(source):
            continue
        if gate != "node" or drain != source or not CONTROL_NET.fullmatch(drain):
            raise MeasurementError(f"fine unit {words[0]} is not a capacitor from node to one control net")
        if drain not in on_units:
            continue
        lengths = [word.split("=")[1] for word in words if word.lower().startswith("l=")]
        if not fins or len(lengths) != 1:
            raise MeasurementError(f"fine unit {words[0]} has no fin count or length")
        if card is None:
            card = model_card(env, words[5])
        found.append((fins[0], fins[0] * inverted_capacitance(card, _length(lengths[0])), 0.0))

    expected = bin(band).count("1") + units
    if len(found) != expected:
        raise MeasurementError(f"found {len(found)} on switches, expected {expected}")
    return found


def switch_density(frequency, switches, white_a2_hz, resistance_ohm):
    """Noise current PSD that the on switches put into the ring node through their capacitors.

    Each switch is a resistor R/nfin with its white noise, in series with its
    capacitor to the node and with its local net to ground, so the node sees
    i_n jwR(Cb+Cx)/(1+jwR(Cb+Cx)) Cb/(Cb+Cx).

    A fine MOS capacitor's channel is taken with the same measured resistance
    per fin as a switch, behind its gate capacitance and with Cx = 0.
    """
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros_like(frequency)
    for fins, series, local in switches:
        resistance = resistance_ohm / fins
        both = series + local
        product = (2 * np.pi * frequency * resistance * both) ** 2
        total += fins * white_a2_hz * product / (1 + product) * (series / both) ** 2
    return total


# Combination

def white_coefficient(isf, density):
    """S_phi = white / f^2 from one node's ISF (rad/C) and its white PSD (A^2/Hz) on the same grid.

    A white drain current of one-sided PSD S(t) at cycle phase t gives
    dphi/dt = h(t) i(t), whose one-sided PSD, averaged over the cycle, is
    <h^2 S>. Integrating once divides by (2 pi f)^2.
    """
    isf, density = np.asarray(isf, dtype=float), np.asarray(density, dtype=float)
    if isf.shape != density.shape or isf.ndim != 1 or isf.size < 4:
        raise MeasurementError("ISF and noise must share one grid of four points or more")
    return float(np.mean(isf**2 * density) / (2 * np.pi) ** 2)


def flicker_coefficient(isf, flicker):
    """S_phi = flicker / f^3 from one node's ISF (rad/C) and its 1/f coefficient (A^2) on the same grid.

    A 1/f drain current K(t) / f (one-sided) is taken as sqrt(K(t)) n(t), with
    n a unit 1/f process that stays constant over a cycle. Then
    dphi/dt = <h sqrt(K)> n, so S_phi = <h sqrt(K)>^2 / ((2 pi f)^2 f).
    """
    isf, flicker = np.asarray(isf, dtype=float), np.asarray(flicker, dtype=float)
    if isf.shape != flicker.shape or isf.ndim != 1 or isf.size < 4:
        raise MeasurementError("ISF and noise must share one grid of four points or more")
    if np.any(flicker < 0):
        raise MeasurementError("negative flicker coefficient")
    return float(np.mean(isf * np.sqrt(flicker)) ** 2 / (2 * np.pi) ** 2)


def colored_coefficient(isf, period, density_at):
    """White-like coefficient of a stationary coloured source, from the ISF's harmonics.

    Noise near harmonic k is folded down with |c_k|^2, where c_k are the
    complex Fourier coefficients of the ISF, so density_at is read at k f0
    (and at 0 for the ISF's dc).
    """
    isf = np.asarray(isf, dtype=float)
    coefficients = np.fft.rfft(isf) / isf.size
    harmonics = np.arange(coefficients.size)
    weights = 2 * np.abs(coefficients) ** 2
    weights[0] /= 2
    if isf.size % 2 == 0:
        weights[-1] /= 2
    return float(np.sum(weights * density_at(harmonics / period)) / (2 * np.pi) ** 2)


def phase_noise(white, flicker, frequency):
    """One-sided S_phi in rad^2/Hz; L(f) is half of it."""
    frequency = np.asarray(frequency, dtype=float)
    return white / frequency**2 + flicker / frequency**3


def integrated_jitter(white, flicker, carrier_hz, low=1e4, high=2e8):
    """Rms timing jitter in s of S_phi between low and high, in closed form."""
    radians = white * (1 / low - 1 / high) + flicker / 2 * (1 / low**2 - 1 / high**2)
    return float(np.sqrt(radians) / (2 * np.pi * carrier_hz))


# Transient check with seeded sources

def held_density(frequency, sigma, hold_s):
    """One-sided PSD (A^2/Hz) of a source that draws a new Gaussian value every hold_s and holds it.

    ngspice's trrandom steps to each value and keeps it, so its spectrum is
    that of a train of rectangles, 2 sigma^2 hold sinc^2(pi f hold), and its
    low-frequency level falls as the hold time is made shorter.
    """
    return 2 * sigma**2 * hold_s * np.sinc(np.asarray(frequency, dtype=float) * hold_s) ** 2


def sigma_for(density, hold_s):
    """Standard deviation that gives a held source the one-sided low-frequency PSD `density`."""
    if not density > 0 or not hold_s > 0:
        raise MeasurementError("density and hold time must be positive")
    return float(np.sqrt(density / (2 * hold_s)))


def predicted_errors(isf, period, rises, sample_s, currents, hold_s, moments):
    """Timing error (s) that the ISF predicts at each moment for held currents on the eight nodes.

    The phase of each sample is read from the run's own ph0 rising crossings
    (`rises`), so the prediction follows the ring as it drifts. currents has
    one column a node, sampled once a hold; node k lags ph0 by k/8 of a
    period, so it sees the ISF of ph0 delayed by that much. A phase advance
    moves the crossings earlier, hence the minus sign.
    """
    sample_s = np.asarray(sample_s, dtype=float)
    currents = np.asarray(currents, dtype=float)
    rises = np.atleast_1d(np.asarray(rises, dtype=float))
    if currents.ndim != 2 or currents.shape[0] != sample_s.size or not np.all(np.isfinite(currents)):
        raise MeasurementError("held currents are garbled")
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise MeasurementError("rising crossings are garbled")

    # Count cycles from the first crossing, at the nominal period outside the crossings
    cycle = np.interp(sample_s, rises, np.arange(rises.size))
    cycle = np.where(sample_s < rises[0], (sample_s - rises[0]) / period, cycle)
    cycle = np.where(sample_s > rises[-1], rises.size - 1 + (sample_s - rises[-1]) / period, cycle)
    phase = np.mod(cycle, 1.0) * period

    step = np.zeros(sample_s.size)
    for node in range(currents.shape[1]):
        step += periodic_at(isf, period, phase - node * period / currents.shape[1]) * currents[:, node] * hold_s
    total = np.concatenate([[0.0], np.cumsum(step)])
    index = np.searchsorted(sample_s, np.asarray(moments, dtype=float))
    return -period / (2 * np.pi) * total[index]


def variance_slope(errors, lags):
    """Growth of the timing error's variance with delay, as (s^2 a cycle, s^2 at zero delay).

    errors holds one series a run (cycles along the last axis); the variance
    at each lag is pooled over runs and a line is fitted over the lags.
    """
    errors = np.atleast_2d(np.asarray(errors, dtype=float))
    lags = np.asarray(lags, dtype=int)
    if errors.ndim != 2 or not np.all(np.isfinite(errors)) or lags.size < 3 or np.any(lags < 1):
        raise MeasurementError("timing errors or lags are garbled")
    if lags.max() * 4 > errors.shape[1]:
        raise MeasurementError(f"{errors.shape[1]} cycles are too few for lags up to {lags.max()}")
    variance = np.array([np.mean([np.var(row[lag:] - row[:-lag]) for row in errors]) for lag in lags])
    slope, offset = np.polyfit(lags, variance, 1)
    return float(slope), float(offset), variance


# Runs

def run_isf(env, folder, band, units):
    """Kick transient: ISF of ph0 on a uniform grid, the bias waveforms and the checks."""
    folder = Path(folder)

    # Time the free-running ring from the same start
    probe = folder / "period"
    spice.run_deck(dco.ring_deck(env, band, units, PROBE_NS, step_ps=STEP_PS), probe, "period")
    wave = spice.read_columns(probe / "ring.txt")
    rises = rising_edges(wave[:, 0], wave[:, 1], env["vdd"] / 2)
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} rising crossings in the {PROBE_NS:g} ns probe")
    period = float(np.mean(np.diff(rises[1:])))

    # Kick the ring
    kicks = schedule(period, rises[0])
    spice.run_deck(kick_deck(env, band, units, kicks, period), folder / "kicks", "kicks")
    nodes = spice.read_columns(folder / "kicks" / "nodes.txt")
    if nodes.shape[1] != PHASES + 1:
        raise MeasurementError(f"nodes.txt holds {nodes.shape[1] - 1} nodes, not {PHASES}")
    time = nodes[:, 0]
    types = crossings(time, nodes[:, 1:], env["vdd"] / 2)
    centres = np.array([kick[3] for kick in kicks])
    charges = np.array([kick[2] for kick in kicks])
    fit = fit_shifts(types, centres, rises[0] + 1.5 * period, RECOVERY_PERIODS * period)
    phase, sensitivity = isf_points(fit, centres, charges)
    period = fit["period"]

    # Sort the kicks into the main set and the checks
    main = np.array([k < POINTS for k in range(len(kicks))])
    doubled = np.arange(POINTS, POINTS + len(DOUBLED))
    second = np.arange(POINTS + len(DOUBLED), len(kicks))
    grid, isf = on_grid(phase[main], sensitivity[main], period, POINTS)
    rms = float(np.sqrt(np.mean(isf**2)))
    if not rms > 0:
        raise MeasurementError("the ISF is zero")
    single = periodic_at(isf, period, phase[doubled])
    linearity = float(np.max(np.abs(sensitivity[doubled] - single)) / rms)
    expected = periodic_at(isf, period, phase[second] - SECOND_NODE * period / PHASES)
    symmetry = float(np.max(np.abs(sensitivity[second] - expected)) / rms)
    if fit["residual_rms"] > RESIDUAL_LIMIT_S:
        raise MeasurementError(f"crossings miss the fit by {fit['residual_rms'] * 1e15:.1f} fs rms")
    if linearity > CHECK_LIMIT or symmetry > CHECK_LIMIT:
        raise MeasurementError(f"doubled kicks differ by {100 * linearity:.1f}% and ph{SECOND_NODE} by "
                               f"{100 * symmetry:.1f}% of the ISF rms")

    # Read the bias points from the last whole cycle before the first kick
    ph0_rises = rising_edges(time, nodes[:, 1], env["vdd"] / 2)
    start = ph0_rises[ph0_rises < centres[0] - period - KICK_WIDTH_S]
    if start.size == 0:
        raise MeasurementError("no whole cycle before the first kick")
    moments = start[-1] + grid
    voltages = {f"ph{k}": np.interp(moments, time, nodes[:, 1 + k]) for k in range(PHASES)}
    return {
        "period": period,
        "grid": grid,
        "isf": isf,
        "isf_rms": rms,
        "kicks": len(kicks),
        "linearity": linearity,
        "symmetry": symmetry,
        "residual_s": fit["residual_rms"],
        "voltages": voltages,
    }


def device_noise(env, folder, voltages):
    """White and flicker terms of each ph0 device over the grid, and the switch's resistance and noise."""
    biases = {}
    for name, (_, _, gate_node) in DEVICES.items():
        gate, drain = voltages[gate_node], voltages["ph0"]
        biases[name] = list(zip(gate, drain))
    folder = Path(folder) / "noise"
    figures = spice.run_deck(noise_deck(env, biases), folder, "noise", expect=["switch_current"])

    # Refuse a run with any aborted sweep, since the plots after it would be read under the wrong names
    if not (folder / "noise.log").is_file():
        raise spice.SimulationError(f"missing {folder / 'noise.log'}")
    log = (folder / "noise.log").read_text(errors="replace").lower()
    for phrase in ("aborted", "error"):
        if phrase in log:
            raise spice.SimulationError(f"'{phrase}' in {folder / 'noise.log'}")
    white, flicker = {}, {}
    for name, points in biases.items():
        parts = [split_spectrum(*read_spectrum(folder / f"{name}_{k:02d}.txt")) for k in range(len(points))]
        white[name] = np.array([part[0] for part in parts])
        flicker[name] = np.array([part[1] for part in parts])
    switch_white, _ = split_spectrum(*read_spectrum(folder / "switch.txt"))
    current = abs(figures["switch_current"])
    if not current > 0:
        raise MeasurementError("the bank switch carries no current")
    return white, flicker, switch_white, SWITCH_DROP_V / current


def measure(env, folder, band, units):
    """Free-running phase noise of the ring at (band, units): S_phi = white / f^2 + flicker / f^3."""
    if not isinstance(units, (int, np.integer)) or not 0 <= units <= dco.FINE_UNITS:
        raise ValueError(f"units must be an integer 0 to {dco.FINE_UNITS}, got {units!r}")
    folder = Path(folder)
    isf = run_isf(env, folder, band, units)
    white, flicker, switch_white, resistance = device_noise(env, folder, isf["voltages"])

    # Sum over the four devices of a node, then over the eight nodes
    white_terms = {name: PHASES * white_coefficient(isf["isf"], white[name]) for name in DEVICES}
    flicker_terms = {name: PHASES * flicker_coefficient(isf["isf"], flicker[name]) for name in DEVICES}
    switches = bank_switches(env, band, units)
    switch_term = PHASES * colored_coefficient(
        isf["isf"], isf["period"], lambda f: switch_density(f, switches, switch_white, resistance))
    total_white = sum(white_terms.values()) + switch_term
    total_flicker = sum(flicker_terms.values())
    note = NOTE.format(kicks=isf["kicks"], points=POINTS, switch_pct=100 * switch_term / total_white)
    return {
        "white_rad2_hz": float(total_white),
        "flicker_rad2_hz2": float(total_flicker),
        "frequency_hz": 1 / isf["period"],
        "kicks": isf["kicks"],
        "isf_rms": {"stage output": isf["isf_rms"]},
        "devices": PHASES * (len(DEVICES) + len(switches)),
        "note": note,
        "white_terms": {**white_terms, "bank_switches": switch_term},
        "flicker_terms": flicker_terms,
        "linearity_error": isf["linearity"],
        "symmetry_error": isf["symmetry"],
        "fit_residual_s": isf["residual_s"],
        "isf_grid_s": isf["grid"].tolist(),
        "isf_rad_c": isf["isf"].tolist(),
        "switch_ohm_fin": resistance,
        "node_white_a2_hz": float(sum(np.mean(white[name]) for name in DEVICES)),
    }
