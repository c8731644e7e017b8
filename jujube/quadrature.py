"""Quadrature error of clk0 and clk90"""

import math
import re

import numpy as np

from jujube.measure import MeasurementError, falling_edges, rising_edges

# A pair further than this from 90 degrees is a ring in the wrong mode or a lost edge, not mismatch
LIMIT_DEG = 45.0

# Cycles are settled when each period stays this close to their mean and the
# error of each cycle this close to the others. A 2 ps step alone scatters single
# cycles by up to 0.3 degree at the fast corner, where the edges are fastest.
PERIOD_TOLERANCE = 0.02
SETTLE_DEG = 0.5

NFIN = re.compile(r"^nfin=(\d+)$", re.IGNORECASE)


# Threshold mismatch

def mismatch_sigma(vt_sigma_2fin, nfin):
    """Threshold sigma of a device of nfin fins, from the 2-fin sigma."""
    if not (vt_sigma_2fin > 0 and math.isfinite(vt_sigma_2fin)):
        raise ValueError(f"2-fin sigma {vt_sigma_2fin!r} is not a positive number")
    if int(nfin) != nfin or nfin < 1:
        raise ValueError(f"fin count {nfin!r} is not a positive whole number")
    return vt_sigma_2fin * math.sqrt(2.0 / nfin)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def with_mismatch(text, sigma_parameter="vt_sigma_2fin"):
    """Cell netlist with a seeded threshold offset on every MOSFET.

    Each device gets delvtrand from its own agauss call, so every instance of a
    subcircuit draws its own value when ngspice expands it. The offset is scaled
    by a parameter mismatch_<subckt> that the deck sets to 1 or 0, so a run can
    leave a block matched while the others keep the same draws. Returns the
    netlist, the .param line that enables every block, and the MOSFETs by subckt.
    """
    out = []
    counts = {}
    subckt = None
    for line in _logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subckt = words[1].lower()
            counts.setdefault(subckt, 0)
        elif keyword == ".ends":
            subckt = None
        elif keyword[0] in "mn":
            if subckt is None:
                raise ValueError(f"MOSFET outside a subcircuit: {line.strip()}")
            body = line.split("$")[0].rstrip()
            settings = [word.lower() for word in body.split()[1:]]
            if any(word.startswith("delvtrand") for word in settings):
                raise ValueError(f"device already carries delvtrand: {line.strip()}")
            if any(word.startswith("m=") for word in settings):
                raise ValueError(f"multiplied device not handled: {line.strip()}")
            fins = [int(match.group(1)) for match in map(NFIN.match, settings) if match]
            if len(fins) != 1:
                raise ValueError(f"no single nfin on {line.strip()}")
            scale = math.sqrt(2.0 / fins[0])
            line = (f"{body} delvtrand={{mismatch_{subckt}*agauss(0, {sigma_parameter}*{scale:.9f}, 1)}}")
            counts[subckt] += 1
        out.append(line)
    counts = {name: count for name, count in counts.items() if count}
    if not counts:
        raise ValueError("no MOSFET in the netlist")
    enable = ".param " + " ".join(f"mismatch_{name}=1" for name in sorted(counts))
    return "\n".join(out) + "\n", enable, counts


# Edge pairs

def _window(edges, skip, cycles, name):
    edges = np.asarray(edges, dtype=float)
    if edges.size < skip + cycles:
        raise MeasurementError(f"{name}: {edges.size} edges, need {skip + cycles}")
    return edges[skip:skip + cycles]


def pair_errors(starts, second, period, name):
    """Error from 90 degrees of the delay from each first-clock edge to the next second-clock edge."""
    starts = np.asarray(starts, dtype=float)
    second = np.asarray(second, dtype=float)
    index = np.searchsorted(second, starts, side="right")
    if np.any(index >= second.size):
        raise MeasurementError(f"{name}: clk90 ends before the last measured clk0 edge")
    if np.any(np.diff(index) != 1):
        raise MeasurementError(f"{name}: clk90 does not give exactly one edge in each clk0 cycle")
    errors = 360.0 * (second[index] - starts) / period - 90.0
    if np.any(np.abs(errors) > LIMIT_DEG):
        raise MeasurementError(
            f"{name}: errors {np.array2string(errors, precision=1)} deg, clocks are not in quadrature"
        )
    return errors


def period_of(time, clk0, clk90, threshold, skip):
    """Mean period over the rising and falling edges of both clocks, after `skip` edges of each."""
    periods = []
    for wave in (clk0, clk90):
        for finder in (rising_edges, falling_edges):
            edges = finder(time, wave, threshold)[skip:]
            if edges.size < 2:
                raise MeasurementError(f"{edges.size} edges of a kind after start-up, need 2")
            periods.append(np.diff(edges))
    periods = np.concatenate(periods)
    period = float(periods.mean())
    if period <= 0 or np.any(np.abs(periods / period - 1) > PERIOD_TOLERANCE):
        raise MeasurementError(f"periods {np.array2string(periods * 1e12, precision=2)} ps are not settled")
    return period


def seed_errors(time, clk0, clk90, threshold, skip, cycles):
    """Mean error in degrees of rising and of falling edges over the settled cycles, and the period.

    The first `skip` edges of each kind are dropped as start-up. The period
    comes from the clk0 edges of both kinds inside the window, so the last
    falling pair needs no further clk0 edge.
    """
    if cycles < 2:
        raise ValueError("a period needs two cycles or more")
    time = np.asarray(time, dtype=float)
    waves = {}
    for name, wave in (("clk0", clk0), ("clk90", clk90)):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasurementError(f"{name} and time differ in shape")
        waves[name] = wave

    # Collect both kinds of edge
    edges = {}
    for edge, finder in (("rise", rising_edges), ("fall", falling_edges)):
        first = _window(finder(time, waves["clk0"], threshold), skip, cycles, f"clk0 {edge}")
        edges[edge] = (first, finder(time, waves["clk90"], threshold))

    # Check the period is settled
    periods = np.concatenate([np.diff(edges[edge][0]) for edge in edges])
    period = float(periods.mean())
    if period <= 0 or np.any(np.abs(periods / period - 1) > PERIOD_TOLERANCE):
        raise MeasurementError(
            f"periods {np.array2string(periods * 1e12, precision=2)} ps are not settled"
        )

    # Pair each clk0 edge with the next clk90 edge of its kind
    results = {"period_s": period}
    for edge, (first, second) in edges.items():
        errors = pair_errors(first, second, period, edge)
        spread = float(np.ptp(errors))
        if spread > SETTLE_DEG:
            raise MeasurementError(
                f"{edge}: errors {np.array2string(errors, precision=3)} deg differ by more than "
                f"{SETTLE_DEG} deg from cycle to cycle"
            )
        results[f"{edge}_deg"] = float(errors.mean())
        results[f"{edge}_spread_deg"] = spread
    return results


# Statistics over seeds

def summary(rise_deg, fall_deg):
    """Mean, sigma and |mean| + 3 sigma of each edge, and the worse of the two."""
    results = {}
    for edge, values in (("rise", rise_deg), ("fall", fall_deg)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise MeasurementError(f"{edge}: need two seeds or more, got {values.shape}")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{edge}: errors are not finite")
        mean = float(values.mean())
        sigma = float(values.std(ddof=1))
        results[f"{edge}_mean_deg"] = mean
        results[f"{edge}_sigma_deg"] = sigma
        results[f"{edge}_3sigma_deg"] = abs(mean) + 3 * sigma
    if len(rise_deg) != len(fall_deg):
        raise MeasurementError(f"{len(rise_deg)} rising and {len(fall_deg)} falling seeds")
    results["error_3sigma_deg"] = max(results["rise_3sigma_deg"], results["fall_3sigma_deg"])
    results["samples"] = len(rise_deg)
    return results
