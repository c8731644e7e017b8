"""Sign-off configuration tables"""

import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KEYS = ("corner", "bench", "spec")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    unit: str
    minimum: float | None
    maximum: float | None
    about: str = ""
    corners: tuple = ()
    stretch: bool = False


def read_tables(config, root=ROOT, error=ValueError):
    """Corner, bench and spec entries of a configuration, the included files' first, as signoff lists them."""

    def read(path, seen):
        if path in seen:
            raise error(f"configuration {path} includes itself")
        if not path.is_file():
            raise error(f"missing configuration {path}")
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as problem:
                raise error(f"cannot read {path}: {problem}") from problem
        included = data.get("include", [])
        tables = {key: [] for key in KEYS}
        for name in [included] if isinstance(included, str) else included:
            for key, entries in read(Path(root) / name, seen | {path}).items():
                tables[key] += entries
        for key in KEYS:
            tables[key] += data.get(key, [])
        return tables

    return read(Path(root) / config, frozenset())


def row_fields(entry, error=ValueError):
    """Fields common to every reading of a spec row, after the checks that each needs."""
    name = entry.get("name")
    if "." not in entry.get("figure", ""):
        raise error(f"row {name} has no figure BENCH.NAME")
    if "min" not in entry and "max" not in entry:
        raise error(f"row {name} has neither min nor max")
    return {
        "name": name,
        "bench": entry["figure"].split(".", 1)[0],
        "unit": entry.get("unit", ""),
        "minimum": entry.get("min"),
        "maximum": entry.get("max"),
        "about": entry.get("about", ""),
        "stretch": bool(entry.get("stretch", False)),
    }


def read_values_csv(path, error=ValueError):
    """Lines of a signoff values.csv as (row, where, value, unit, netlist), each value a finite float."""
    path = Path(path)
    if not path.is_file():
        raise error(f"missing {path}: the run left no values")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise error(f"garbled {path}: header is not {','.join(COLUMNS)}")
    values = []
    for index, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS) or not line[0] or not line[1]:
            raise error(f"garbled {path} line {index}: {len(line)} fields in {','.join(line)}")
        try:
            value = float(line[2])
        except ValueError:
            raise error(f"garbled {path} line {index}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise error(f"garbled {path} line {index}: value {line[2]!r} is not finite")
        values.append((line[0], line[1], value, line[3], line[4]))
    return values
