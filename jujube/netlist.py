"""Netlist device counts"""

import re


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Body lines of every .subckt, by lower-case name."""
    bodies = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current}")
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            current = None
        elif current is not None:
            bodies[current].append(words)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return bodies


def ports(text):
    """Port names of every .subckt, by lower-case name, with parameters left out."""
    found = {}
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(".subckt with no name")
            found[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return found


def instance_target(words):
    """Lower-case subcircuit name of an X instance line."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def _multiplier(words):
    for word in words[1:]:
        match = re.fullmatch(r"m=(\d+)", word.lower())
        if match:
            return int(match.group(1))
    return 1


def mosfet_count(text, top):
    """MOSFETs under subcircuit `top`, with every instance expanded."""
    bodies = subcircuits(text)
    cache = {}

    def count(name, trail):
        if name in trail:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        if name not in bodies:
            raise NetlistError(f"no subcircuit {name}")
        if name not in cache:
            total = 0
            for words in bodies[name]:
                kind = words[0][0].lower()
                if kind in ("m", "n"):
                    total += _multiplier(words)
                elif kind == "x":
                    total += _multiplier(words) * count(instance_target(words), trail | {name})
            cache[name] = total
        return cache[name]

    return count(top.lower(), frozenset())
