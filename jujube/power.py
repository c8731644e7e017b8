"""Supply power of the analog top and the logic"""

import re
from pathlib import Path

import numpy as np

SUPPLIES = ("vdd", "vdda")
AMMETER = "vpower_"

# Block of each cell of the analog top, as the power table names it
GROUPS = {
    "dco": "ring",
    "clkbuf": "clkbuf",
    "tdc": "tdc",
    "resampler": "resampler",
    "early_replica": "replica",
    "refbuf": "refbuf",
    "prescaler": "prescaler",
}


class PowerError(ValueError):
    pass


# Derived top

def _logical_lines(text):
    """Lines with continuations joined and comments kept, as (text, is_comment) pairs."""
    lines = []
    for raw in text.splitlines():
        if not raw.lstrip().startswith("*"):
            raw = raw.split("$")[0]
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1]:
                raise PowerError("continuation line with no element before it")
            lines[-1] = (lines[-1][0] + " " + stripped[1:].strip(), False)
        else:
            lines.append((raw.rstrip(), not stripped or stripped.startswith("*")))
    return lines


def _instance_parts(words):
    """Nodes and cell of an X line, with parameters set aside."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise PowerError(f"instance {words[0]} has no nodes")
    return plain[:-1], plain[-1].lower()


def split_top(text, name, groups=GROUPS, supplies=SUPPLIES):
    """The top subcircuit with each instance's supply on its own net behind a 0 V ammeter.

    Returns the subcircuit's text and {instance: (block, supply)}. The ammeter of instance X is
    named vpower_x inside the subcircuit. Any other element on a supply, or an instance of a
    cell with no block, is refused, so nothing on the supplies goes uncounted.
    """
    lines = _logical_lines(text)
    out = []
    instances = {}
    inside = False
    found = False
    for line, comment in lines:
        if comment:
            out.append(line)
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == name.lower()
            found = found or inside
            out.append(line)
            continue
        if keyword == ".ends":
            inside = False
            out.append(line)
            continue
        if not inside:
            out.append(line)
            continue

        # Refuse elements other than instances on a supply
        if keyword[0] != "x":
            touched = [word for word in words[1:] if word.lower() in supplies]
            if touched:
                raise PowerError(f"{words[0]} sits on {touched[0]} outside any block")
            out.append(line)
            continue

        # Move the instance's supply pins to their own nets
        nodes, cell = _instance_parts(words)
        on_supply = sorted({node.lower() for node in nodes if node.lower() in supplies})
        if not on_supply:
            out.append(line)
            continue
        if cell not in groups:
            raise PowerError(f"{words[0]} is a {cell}, which belongs to no block of the power table")
        if len(on_supply) > 1:
            raise PowerError(f"{words[0]} sits on both {' and '.join(on_supply)}")
        supply = on_supply[0]
        instance = words[0].lower()
        if instance in instances:
            raise PowerError(f"instance {words[0]} appears twice")
        net = f"{supply}_{instance}"
        renamed = [words[0]] + [net if word.lower() == supply else word for word in words[1:]]
        out.append(f"{AMMETER}{instance} {supply} {net} 0")
        out.append(" ".join(renamed))
        instances[instance] = (groups[cell], supply)
    if not found:
        raise PowerError(f"no subcircuit {name}")
    if not instances:
        raise PowerError(f"no instance of {name} sits on {' or '.join(supplies)}")
    return "\n".join(out) + "\n", instances


def instances_of(text, name):
    """Instance names of one subcircuit, lower case, in order."""
    names = []
    inside = False
    for line, comment in _logical_lines(text):
        if comment:
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == name.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            names.append(keyword)
    return names


def ammeter_vector(prefix, instance):
    """ngspice name of an instance's ammeter current under the top's instance prefix."""
    return f"i(v.{prefix}.{AMMETER}{instance})"


# Charge over whole periods

def whole_periods(edges, period_s, first, count, tolerance=0.02):
    """Start and end of `count` periods from edge `first`, each checked against the expected period."""
    edges = np.asarray(edges, dtype=float)
    if count < 1:
        raise PowerError(f"{count} periods asked for")
    if first < 0 or first + count >= edges.size:
        raise PowerError(f"{edges.size} edges hold no {count} periods from edge {first}")
    spans = np.diff(edges[first:first + count + 1])
    wrong = np.abs(spans - period_s) > tolerance * period_s
    if np.any(wrong):
        index = int(np.argmax(wrong))
        raise PowerError(f"period {first + index} lasts {spans[index] * 1e12:.1f} ps, "
                         f"not {period_s * 1e12:.1f} ps")
    return float(edges[first]), float(edges[first + count])


def charge(time_s, current_a, start_s, stop_s):
    """Charge of a sampled current from start to stop, trapezoidal, ends interpolated."""
    time_s = np.asarray(time_s, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    if time_s.ndim != 1 or time_s.shape != current_a.shape or time_s.size < 2:
        raise PowerError("time and current must be two equal vectors of two samples or more")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(current_a))):
        raise PowerError("time or current holds a value that is not finite")
    if np.any(np.diff(time_s) < 0):
        raise PowerError("time runs backwards")
    if not time_s[0] <= start_s < stop_s <= time_s[-1]:
        raise PowerError(f"window {start_s:.4g} to {stop_s:.4g} s lies outside the run "
                         f"({time_s[0]:.4g} to {time_s[-1]:.4g} s)")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time_s) * (current_a[1:] + current_a[:-1]) / 2)))
    return float(np.interp(stop_s, time_s, cumulative) - np.interp(start_s, time_s, cumulative))


def mean_current(time_s, current_a, start_s, stop_s):
    """Mean current drawn into a block over a window; a block that returns charge is refused."""
    value = charge(time_s, current_a, start_s, stop_s) / (stop_s - start_s)
    if value < 0:
        raise PowerError(f"mean current {value:.4g} A flows back into the supply; check the sign")
    return value


# Split by block

def block_power(currents_a, instances, volts):
    """Power in W of each block, from each instance's mean current.

    currents_a holds {instance: mean current in A}. An instance of the top with no current, or a
    current with no instance, is refused.
    """
    missing = sorted(set(instances) - set(currents_a))
    if missing:
        raise PowerError(f"no current for {', '.join(missing)}")
    extra = sorted(set(currents_a) - set(instances))
    if extra:
        raise PowerError(f"current for {', '.join(extra)}, which the top does not hold")
    blocks = {}
    for instance, (block, _) in instances.items():
        blocks[block] = blocks.get(block, 0.0) + currents_a[instance] * volts
    return blocks


def check_sum(parts_w, whole_w, tolerance=0.002):
    """Refuse blocks that do not add up to the whole supply within a relative tolerance."""
    total = float(sum(parts_w.values()))
    if whole_w <= 0:
        raise PowerError(f"whole supply draws {whole_w:.4g} W")
    error = abs(total - whole_w) / whole_w
    if error > tolerance:
        raise PowerError(f"blocks add up to {total * 1e3:.4f} mW, the supplies give {whole_w * 1e3:.4f} mW "
                         f"({error * 100:.2f}% apart)")
    return error


# OpenSTA reports

POWER_ROW = re.compile(r"^\s*(Sequential|Combinational|Clock|Macro|Pad|Total)\s+"
                       r"([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)")


def read_power_report(text):
    """Rows of report_power as {group: (internal, switching, leakage, total)} in W; Total is required."""
    rows = {}
    for line in text.splitlines():
        match = POWER_ROW.match(line)
        if match:
            try:
                rows[match.group(1)] = tuple(float(match.group(k)) for k in range(2, 6))
            except ValueError:
                raise PowerError(f"garbled power row: {line.strip()}") from None
    if "Total" not in rows:
        raise PowerError("no Total row in the power report")
    internal, switching, leakage, total = rows["Total"]
    if not all(np.isfinite(value) and value >= 0 for value in rows["Total"]):
        raise PowerError(f"power report total {rows['Total']} is not a set of non-negative numbers")
    if abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
        raise PowerError(f"power report total {total:.4g} W is not the sum of its parts")
    return rows


ANNOTATION_ROW = re.compile(r"^\s*([a-z]+)\s+(\d+)\s*$")


def read_annotation(text):
    """Pins by activity source from report_activity_annotation, as (all pins, pins from the VCD).

    OpenSTA prints one row for each source and an unannotated row. Only the VCD's pins count as
    measured; a report without both rows is refused.
    """
    sources = {}
    for line in text.splitlines():
        if line.strip().lower().startswith("unannotated pins"):
            break
        if not line.strip():
            continue
        match = ANNOTATION_ROW.match(line)
        if not match:
            raise PowerError(f"garbled annotation row: {line.strip()}")
        if match.group(1) in sources:
            raise PowerError(f"annotation source {match.group(1)} appears twice")
        sources[match.group(1)] = int(match.group(2))
    for name in ("vcd", "unannotated"):
        if name not in sources:
            raise PowerError(f"no {name} row in the activity annotation report")
    total = sum(sources.values())
    if total == 0:
        raise PowerError("the activity annotation report counts no pins")
    return total, sources["vcd"]


def vcd_signals(path):
    """Signals declared in a VCD header; a missing or empty file is refused."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise PowerError(f"missing activity file {path}")
    count = 0
    ended = False
    changes = 0
    with open(path, errors="replace") as handle:
        for line in handle:
            if line.startswith("$var"):
                count += 1
            elif line.startswith("$enddefinitions"):
                ended = True
            elif ended and line[:1] in "01xzbr":
                changes += 1
    if not ended or count == 0:
        raise PowerError(f"{path} has no VCD header")
    if changes == 0:
        raise PowerError(f"{path} holds no value changes")
    return count
