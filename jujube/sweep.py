"""Sweeps of signoff benches"""

import concurrent.futures
import csv
import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from jujube import config as configuration

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/jujube_strobe.toml")
COLUMNS = configuration.COLUMNS
STATUS = re.compile(r"^row (\S+), ([^:]+): (.*)$")

# Crossings of the corner ranges: (name, process of the base corner, {setting: end of its range})
CROSSINGS = (
    ("slow and cold", "ss", {"vdd": "lowest", "temp": "lowest"}),
    ("fast and hot at low supply", "ff", {"vdd": "lowest", "temp": "highest"}),
    ("slow with capacitors low", "ss", {"cap_scale": "lowest"}),
    ("fast with capacitors high", "ff", {"cap_scale": "highest"}),
)


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row(configuration.Row):
    reason: str = ""

    @property
    def limit_text(self):
        words = []
        if self.minimum is not None:
            words.append(f"at least {number(self.minimum)}")
        if self.maximum is not None:
            words.append(f"at most {number(self.maximum)}")
        return ", ".join(words)

    def holds_at(self, corner):
        return not self.corners or corner in self.corners


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    at: tuple
    label: str
    folder: Path

    @property
    def where(self):
        return " ".join([self.corner] + [f"{name}={value}" for name, value in self.at])

    @property
    def log(self):
        return self.folder / "sim.log"

    @property
    def values(self):
        return self.folder / "out" / "spec" / "values.csv"

    def command(self, config):
        words = ["signoff", "sim", str(config), self.bench, "--corner", self.corner]
        for name, value in self.at:
            words += ["--at", f"{name}={value}"]
        return words + ["--out", str(self.folder / "out")]


@dataclass
class Result:
    row: Row
    run: Run
    where: str
    value: float | None
    netlist: str = ""
    status: str = ""
    reason: str = ""

    @property
    def failed(self):
        return self.value is None

    @property
    def margin(self):
        return None if self.failed else margin(self.value, self.row.minimum, self.row.maximum)

    @property
    def listed(self):
        """True where signoff did not print the row as met."""
        return self.failed or not self.status.startswith("met")


def number(value):
    if value is None:
        return ""
    return f"{value:.5g}"


def margin(value, minimum=None, maximum=None):
    """Distance to the nearer limit, positive inside, as (margin, that limit)."""
    sides = []
    if minimum is not None:
        sides.append((value - minimum, minimum))
    if maximum is not None:
        sides.append((maximum - value, maximum))
    if not sides:
        raise SweepError("a row without min or max has no margin")
    return min(sides, key=lambda side: side[0])


def percent_of(amount, limit):
    """Amount in percent of a limit, or None for a limit of zero."""
    if limit == 0:
        return None
    return 100.0 * amount / abs(limit)


# Configuration

def load_config(config, root=ROOT):
    """Corners, benches and rows of a configuration and the files it includes."""
    tables = configuration.read_tables(config, root, SweepError)
    corners = {entry["name"]: entry for entry in tables["corner"]}
    benches = {entry["name"]: entry for entry in tables["bench"]}
    rows = [Row(**configuration.row_fields(entry, SweepError), corners=tuple(entry.get("corners", ())),
                reason=entry.get("reason", "")) for entry in tables["spec"]]
    return {"corners": corners, "benches": benches, "rows": rows}


def settings_of(corner):
    return {"vdd": corner["vdd"], "temp": corner["temp"], **corner.get("params", {})}


def text_of(value):
    # repr keeps every digit, so 2 x 0.15e-15 goes out as 3e-16
    return repr(float(value)) if isinstance(value, float) else str(value)


def overrides(corner, target):
    """--at settings that take a corner to the target, for the settings that differ only."""
    own = settings_of(corner)
    changes = []
    for name, value in target.items():
        if name not in own:
            raise SweepError(f"corner {corner['name']} has no setting {name}")
        if not math.isclose(own[name], value, rel_tol=1e-9, abs_tol=0.0):
            changes.append((name, text_of(value)))
    return tuple(changes)


def corner_of(corners, process):
    found = [corner for corner in corners.values() if corner["process"] == process]
    if len(found) != 1:
        raise SweepError(f"expected one corner of process {process}, found {len(found)}")
    return found[0]


def crossings(corners):
    """(name, base corner, full settings, overrides) of each crossing of the corner ranges."""
    ranges = {}
    for corner in corners.values():
        for name, value in settings_of(corner).items():
            low, high = ranges.get(name, (value, value))
            ranges[name] = (min(low, value), max(high, value))
    found = []
    for name, process, ends in CROSSINGS:
        base = corner_of(corners, process)
        target = {key: ranges[key][0 if end == "lowest" else 1] for key, end in ends.items()}
        found.append((name, base, settings_of(base) | target, overrides(base, target)))
    return found


def bench_minutes(benches, name):
    return benches.get(name, {}).get("minutes", 0)


def crossing_runs(config, bench_names, work):
    runs = []
    for name, base, _, changes in crossings(config["corners"]):
        for bench in bench_names:
            if bench not in config["benches"]:
                raise SweepError(f"no bench {bench} in the configuration")
            slug = re.sub(r"\W+", "_", name)
            runs.append(Run(bench, base["name"], changes, name, Path(work) / bench / slug))
    return runs


def wire_load_runs(config, work):
    """Each bench with corners at each corner, wire_cap doubled; and the benches left out, with reasons."""
    runs, left_out = [], {}
    for bench, entry in config["benches"].items():
        if entry.get("no_corners"):
            left_out[bench] = f"no corners: {entry['no_corners']}"
            continue
        rows = [row for row in config["rows"] if row.bench == bench]
        for corner in config["corners"].values():
            # Skip a corner that no row of the bench is held at, as signoff run does
            if rows and not any(row.holds_at(corner["name"]) for row in rows):
                left_out[f"{bench} at {corner['name']}"] = "no row of this bench is held at this corner"
                continue
            wire_cap = corner.get("params", {}).get("wire_cap")
            if wire_cap is None:
                raise SweepError(f"corner {corner['name']} has no wire_cap")
            at = (("wire_cap", text_of(2 * wire_cap)),)
            runs.append(Run(bench, corner["name"], at, corner["name"], Path(work) / bench / corner["name"]))
    return runs, left_out


# Running

def command_text(target, script, argv):
    """How a document names the command that made it."""
    words = " ".join(["python3", script, *argv])
    return f"`make {target}` (`{words}`)" if os.environ.get("MAKELEVEL") else f"`{words}`"


def default_jobs():
    return len(os.sched_getaffinity(0))


def kept_outcome(run):
    """(exit code, seconds) of a finished earlier run of the same point, or None."""
    code_file = run.folder / "exit_code"
    if not code_file.is_file() or not run.values.is_file():
        return None
    words = code_file.read_text().split()
    if len(words) != 2:
        raise SweepError(f"garbled {code_file}")
    return int(words[0]), float(words[1])


def run_one(run, config, root=ROOT):
    """One signoff sim, logged beside its --out folder; returns (exit code, seconds)."""
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    environment = dict(os.environ, JUJUBE_JOBS="1")
    start = time.monotonic()
    with open(run.log, "w") as handle:
        handle.write("$ " + " ".join(run.command(config)) + "\n")
        handle.flush()
        try:
            code = subprocess.run(run.command(config), cwd=root, env=environment,
                                  stdout=handle, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            handle.write(f"could not start signoff: {error}\n")
            code = 127
    seconds = time.monotonic() - start
    (run.folder / "exit_code").write_text(f"{code} {seconds:.1f}\n")
    return code, seconds


def run_all(runs, config, jobs, root=ROOT, report=print, keep=()):
    """Run every sweep point, longest benches first; returns {run: (exit code, seconds)}.

    Points of the benches in `keep` that finished in an earlier sweep are read as they are, whatever their
    exit code, since a missed row exits 1 and is a result. Remove a point's folder to run it again.
    """
    benches = load_config(config, root)["benches"]
    outcomes = {}
    for run in runs:
        kept = kept_outcome(run) if run.bench in keep else None
        if kept is not None:
            outcomes[run] = kept
            report(f"kept {run.bench} {run.where}: exit {kept[0]}, {kept[1]:.0f} s in an earlier sweep")
    runs = [run for run in runs if run not in outcomes]
    order = sorted(runs, key=lambda run: -bench_minutes(benches, run.bench))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(run_one, run, config, root): run for run in order}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            run = futures[future]
            outcomes[run] = future.result()
            code, seconds = outcomes[run]
            report(f"[{done}/{len(runs)}] {run.bench} {run.where}: exit {code}, {seconds:.0f} s")
    return outcomes


# Reading

def read_values(path):
    """Lines of a signoff values.csv as dicts, value as a float."""
    return [dict(zip(COLUMNS, line)) for line in configuration.read_values_csv(path, SweepError)]


def read_statuses(text):
    """{row: (status, text)} from the 'row NAME, STATUS: ...' lines of signoff sim."""
    found = {}
    for line in text.splitlines():
        match = STATUS.match(line.strip())
        if match:
            found[match.group(1)] = (match.group(2).strip(), match.group(3).strip())
    return found


def last_words(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def collect(run, rows, code=None):
    """Results of one run for the rows of its bench; a row with no value is failed, with signoff's reason."""
    expected = [row for row in rows if row.bench == run.bench]
    text = run.log.read_text(errors="replace") if run.log.is_file() else ""
    exit_text = f"signoff exit {code}" if code is not None else "signoff's exit unknown"
    if not text:
        return [Result(row, run, run.where, None, reason=f"no log at {run.log} ({exit_text})") for row in expected]
    try:
        values = read_values(run.values)
    except SweepError as error:
        reason = f"{error} ({exit_text}: {last_words(text)})"
        return [Result(row, run, run.where, None, reason=reason) for row in expected]
    statuses = read_statuses(text)
    known = {row.name for row in expected}
    if strays := sorted({line["row"] for line in values} - known):
        reason = f"garbled {run.values}: rows {', '.join(strays)} are not rows of bench {run.bench}"
        return [Result(row, run, run.where, None, reason=reason) for row in expected]
    results = []
    for row in expected:
        lines = [line for line in values if line["row"] == row.name]
        status, words = statuses.get(row.name, ("", ""))
        if not lines:
            reason = words or f"no value and no row line in {run.log} ({exit_text}: {last_words(text)})"
            results.append(Result(row, run, run.where, None, status=status or "no value", reason=reason))
            continue
        for line in lines:
            if not status:
                status, words = "no row line", f"signoff printed no line for row {row.name} in {run.log}"
            results.append(Result(row, run, line["where"], line["value"], line["netlist"], status,
                                  "" if status.startswith("met") else words))
    return results


def estimated_figures(path, rows):
    """{(row, corner): (value, netlist)} of a whole signoff run's values.csv."""
    known = {row.name for row in rows}
    figures = {}
    for line in read_values(path):
        if line["row"] not in known:
            raise SweepError(f"garbled {path}: row {line['row']} is in no configuration")
        key = (line["row"], line["where"])
        if key in figures:
            raise SweepError(f"garbled {path}: row {key[0]} at {key[1]} twice")
        figures[key] = (line["value"], line["netlist"])
    return figures


# Comparison with the estimated loads

@dataclass
class Move:
    result: Result
    estimated: float | None

    @property
    def base(self):
        return margin(self.estimated, self.result.row.minimum, self.result.row.maximum)

    @property
    def move(self):
        return self.result.margin[0] - self.base[0]

    @property
    def move_percent(self):
        return percent_of(self.move, self.base[1])

    @property
    def stops(self):
        return self.base[0] >= 0 and (self.result.margin[0] < 0 or self.result.listed)

    @property
    def rank(self):
        # A zero limit has no percent, so a row that moved at all from a zero limit goes first
        if self.move_percent is None:
            return math.inf if self.move else 0.0
        return abs(self.move_percent)


def largest_moves(moves):
    """Moves sorted with rows that stop being met first, then by the size of the move."""
    return sorted(moves, key=lambda item: (not item.stops, -item.rank))


# Markdown

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        text.append("| " + " | ".join(str(cell).replace("|", r"\|") for cell in line) + " |")
    return "\n".join(text)


def margin_cells(result):
    if result.failed:
        return ["", "", ""]
    amount, limit = result.margin
    share = percent_of(amount, limit)
    return [number(result.value), number(amount), "n/a (limit 0)" if share is None else f"{share:+.1f}"]


def signed(value, digits=5):
    return "" if value is None else f"{value:+.{digits}g}"


def git_state(root=ROOT):
    """Short commit of a tree and whether it has uncommitted changes, or None outside a git checkout."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    return commit, bool(changes)


def tree_state(root=ROOT):
    """Short commit of a tree, and whether it has changes, in words."""
    state = git_state(root)
    if state is None:
        return "a tree that is not a git checkout"
    return f"commit {state[0]}" + (" with uncommitted changes" if state[1] else "")


def signoff_version():
    try:
        return subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip() or "signoff"
    except OSError:
        return "signoff (version not found)"


def shown(path, root=ROOT):
    """A path relative to the project where it is inside it."""
    try:
        return Path(path).resolve().relative_to(Path(root).resolve())
    except ValueError:
        return Path(path)


def runs_table(outcomes, root=ROOT):
    lines = []
    for run, (code, seconds) in sorted(outcomes.items(), key=lambda item: (item[0].bench, label_order(item[0].label))):
        lines.append([run.bench, run.label, f"`{run.where}`", code, f"{seconds:.0f}", f"`{shown(run.folder, root)}`"])
    return table(["bench", "crossing or corner", "conditions", "exit", "wall time (s)", "folder"], lines)


def crossings_document(config, results, outcomes, left_out, command, wall_seconds, jobs, root=ROOT):
    corners = config["corners"]
    points = crossings(corners)
    judged = [result for result in results if result.row.holds_at(result.run.corner)]
    outside = [result for result in results if not result.row.holds_at(result.run.corner)]
    listed = [result for result in judged if result.listed]
    benches = sorted({run.bench for run in outcomes})
    out = [
        f"<!-- Generated by {command}. It is rewritten on every run. -->",
        "# Corner crossings",
        "",
        f"The {len(corners)} corners pair process, supply, temperature and capacitor spread so that the band rows "
        "see the widest spread. This sweep runs each block's shortest bench once at the other ends of those ranges "
        "that the specification allows, so you can see a block that stops working away from the paired corners. "
        "Each point is `signoff sim` of one bench at a base corner, with `--at` for every setting that differs "
        "from it. Every figure here comes from the schematic (transistor netlist with estimated wire loads), and "
        "the model is not involved.",
        "",
        f"The figures were made by {command} with {signoff_version()}, on {tree_state(root)}. "
        f"It ran {len(outcomes)} runs of the benches {', '.join(benches)}, {jobs} at a time with one ngspice "
        f"thread each, in {wall_seconds / 60:.1f} minutes of wall time.",
        "",
        "## Crossings",
        "",
    ]
    lines = []
    for name, base, settings, changes in points:
        lines.append([name, base["name"], base["process"], number(settings["vdd"]), number(settings["temp"]),
                      number(settings.get("cap_scale")), number(settings.get("wire_cap")),
                      " ".join(f"`--at {key}={value}`" for key, value in changes) or "none"])
    out += [table(["crossing", "base corner", "process", "vdd (V)", "temp (C)", "cap_scale", "wire_cap (F)",
                   "overrides"], lines), ""]

    out += ["## Rows missed and runs that failed", ""]
    if listed:
        out += [f"{len(listed)} of {len(judged)} row results were not printed as met by signoff. Each must be mended, "
                "and kept as a row, or listed in `signoff/pending`.", ""]
        lines = [[result.row.name, result.run.label, result.row.limit_text, *margin_cells(result)[:2],
                  result.row.unit, result.status or "failed", result.reason] for result in listed]
        out += [table(["row", "crossing", "limit", "value", "margin", "unit", "signoff", "reason"], lines), ""]
    else:
        out += [f"None. Signoff printed every one of the {len(judged)} row results as met.", ""]

    out += ["## Results by row", "",
            "The margin is the distance to the nearer limit, positive inside, in the row's unit and in percent of "
            "that limit. The last column is the status that `signoff sim` printed for the run.", ""]
    lines = []
    for result in sorted(judged, key=lambda item: (row_order(config, item.row), label_order(item.run.label))):
        value, amount, share = margin_cells(result)
        lines.append([result.row.name + " (stretch)" * result.row.stretch, result.run.label, result.row.limit_text,
                      value, amount, share, result.row.unit, result.netlist,
                      result.status if not result.failed else f"failed: {result.reason}"])
    out += [table(["row", "crossing", "limit", "value", "margin", "margin (%)", "unit", "netlist", "signoff"],
                  lines), ""]

    if outside:
        out += ["## Rows outside their corners", "",
                "These rows name the corners where they hold, and no crossing here starts from one of those corners, "
                "so their figures are shown without a margin.", ""]
        lines = [[result.row.name, result.run.label, ", ".join(result.row.corners), number(result.value),
                  result.row.unit, result.row.reason or (result.reason if result.failed else "")] for result in
                 sorted(outside, key=lambda item: (row_order(config, item.row), label_order(item.run.label)))]
        out += [table(["row", "crossing", "holds at", "value", "unit", "reason"], lines), ""]

    if left_out:
        out += ["## Benches not run", "",
                table(["bench", "reason"], [[name, reason] for name, reason in left_out.items()]), ""]
    out += ["## Runs", "", runs_table(outcomes, root), ""]
    return "\n".join(out)


def row_order(config, row):
    return [entry.name for entry in config["rows"]].index(row.name)


def label_order(label):
    names = [name for name, _, _ in CROSSINGS]
    return (names.index(label), label) if label in names else (len(names), label)


def wireload_document(config, results, outcomes, left_out, estimated_path, estimated, command, wall_seconds,
                      jobs, root=ROOT):
    moves, unmatched, outside = [], [], []
    for result in results:
        if not result.row.holds_at(result.run.corner):
            outside.append(result)
            continue
        figure = estimated.get((result.row.name, result.run.corner))
        if figure is None or result.failed:
            unmatched.append((result, figure))
            continue
        moves.append(Move(result, figure[0]))
    ordered = largest_moves(moves)
    unmet = [move for move in ordered if move.stops or move.result.listed or move.result.margin[0] < 0]
    failed = [result for result, _ in unmatched if result.failed]
    report = Path(estimated_path).resolve().parent.parent / "report.json"
    source = estimated_source(estimated_path, report)

    out = [
        f"<!-- Generated by {command}. It is rewritten on every run. -->",
        "# Doubled wire loads",
        "",
        "Every local net of the schematic carries the corner's estimated wire load (`wire_cap`). This sweep reruns "
        "every bench that has corners at every corner with `--at wire_cap=` twice that corner's value, and sets "
        "each figure beside the one with the estimated loads. Figures are from the schematic (transistor netlists "
        "with no extraction). The model bench's rows come from the model fitted to schematic runs at the same "
        "corner and loads, as each row's description says.",
        "",
        f"The estimated-load figures come from `{shown(estimated_path, root)}`, {source}",
        "",
        f"The doubled-load figures were made by {command} with {signoff_version()}, on {tree_state(root)}. "
        f"It ran {len(outcomes)} runs, {jobs} at a time with one ngspice thread each, in "
        f"{wall_seconds / 60:.1f} minutes of wall time.",
        "",
        "## Corners",
        "",
    ]
    lines = []
    for corner in config["corners"].values():
        wire_cap = corner["params"]["wire_cap"]
        lines.append([corner["name"], number(wire_cap), number(2 * wire_cap)])
    out += [table(["corner", "estimated wire_cap (F)", "doubled wire_cap (F)"], lines), ""]

    out += ["## Rows not met with doubled loads and runs that failed", ""]
    if unmet or failed:
        lines = [[move.result.row.name, move.result.run.corner, move.result.row.limit_text, number(move.estimated),
                  number(move.result.value), move.result.row.unit, signed(move.base[0]),
                  signed(move.result.margin[0]),
                  ("**stops being met** " if move.stops else "") + move.result.status] for move in unmet]
        lines += [[result.row.name, result.run.corner, result.row.limit_text, "", "", result.row.unit, "", "",
                   f"failed: {result.reason}"] for result in failed]
        out += [table(["row", "corner", "limit", "estimated", "doubled", "unit", "margin before", "margin after",
                       "signoff (doubled)"], lines), ""]
    else:
        out += ["None. Every row that was met with the estimated loads was printed as met by signoff with the "
                "doubled loads, and every run gave its figures.", ""]

    out += ["## Margin moves", "",
            "The margin is the distance to the nearer limit, positive inside. The move is the margin with doubled "
            "loads less the margin with estimated loads, in the row's unit and in percent of the limit nearer the "
            "estimated figure. Rows that stop being met come first, then the largest moves in percent. A row with "
            "a limit of zero has no percent, so any move of one is placed ahead of the rest.", ""]
    lines = []
    for move in ordered:
        result = move.result
        share = move.move_percent
        lines.append([result.row.name + " (stretch)" * result.row.stretch, result.run.corner, result.row.limit_text,
                      number(move.estimated), number(result.value), result.row.unit, signed(move.base[0]),
                      signed(result.margin[0]), signed(move.move),
                      "n/a (limit 0)" if share is None else f"{share:+.2f}",
                      ("**stops being met** " if move.stops else "") + result.status])
    out += [table(["row", "corner", "limit", "estimated", "doubled", "unit", "margin before", "margin after",
                   "move", "move (% of limit)", "signoff (doubled)"], lines), ""]

    if unmatched:
        out += ["## Figures not compared", "",
                "These rows have no estimated figure in the run named above, or their doubled run gave no value, "
                "so nothing is compared.", ""]
        lines = []
        for result, figure in unmatched:
            lines.append([result.row.name, result.run.corner, result.row.limit_text,
                          "none in that run" if figure is None else number(figure[0]),
                          "failed" if result.failed else number(result.value), result.row.unit,
                          result.reason if result.failed else result.status])
        out += [table(["row", "corner", "limit", "estimated", "doubled", "unit", "signoff (doubled)"], lines), ""]

    if outside:
        out += ["## Rows outside their corners", "",
                "These rows hold at the corners they name only, so their figures at other corners are shown "
                "without a margin.", ""]
        lines = [[result.row.name, result.run.corner, ", ".join(result.row.corners),
                  number(result.value) if not result.failed else "none", result.row.unit, result.row.reason]
                 for result in outside]
        out += [table(["row", "corner", "holds at", "doubled", "unit", "reason"], lines), ""]

    out += ["## Benches not rerun", ""]
    if left_out:
        out += [table(["bench", "reason"], [[name, reason] for name, reason in left_out.items()]), ""]
    else:
        out += ["None.", ""]
    out += ["## Runs", "", runs_table(outcomes, root), ""]
    return "\n".join(out)


def estimated_source(path, report):
    """Words that name the whole signoff run behind a values.csv."""
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(Path(path).stat().st_mtime))
    words = f"written at {stamp}"
    if report.is_file():
        try:
            data = json.loads(report.read_text())
            words += (f" by the whole `signoff run` whose report is `{shown(report)}` "
                      f"(signoff {data.get('version', '?')}, verdict {data.get('verdict', '?')})")
        except ValueError:
            words += f", beside an unreadable `{shown(report)}`"
    else:
        words += f", with no `{shown(report)}` beside it to name its run further"
    return words + f". That tree is at {tree_state(Path(path).resolve().parent)}."


# Finishing

def finish(results, text, out, place=lambda run: run.where, report=print):
    """Write the document, list the rows not met, and return the exit code of the sweep.

    A run that gave no value is a sweep that did not run, so it fails the target, while a row that
    was run and missed is only listed in the document.
    """
    path = ROOT / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    held = [result for result in results if result.row.holds_at(result.run.corner)]
    listed = [result for result in held if result.listed]
    failed = [result for result in held if result.failed]
    for result in listed:
        report(f"listed: {result.row.name} at {place(result.run)}: {result.status or 'failed'} {result.reason}")
    report(f"wrote {out}: {len(results)} row results, {len(listed)} not met, {len(failed)} without a value")
    return 1 if failed else 0
