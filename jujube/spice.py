"""ngspice runs for command benches"""

import concurrent.futures
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
LIMITS = ROOT / "signoff/jujube_strobe.limits.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# ngspice prints these and still exits 0
FAILURE_TEXT = (
    "simulation interrupted",
    "timestep too small",
    "doAnalyses: TRAN:",
    "error on line",
    "no such vector",
    "could not find a valid modelname",
    "unknown subckt",
    "fatal error",
    "cannot open",
    "measure failed",
    "noise simulation(s) aborted",
    "error: measure",
    "no such variable",
)


class SimulationError(RuntimeError):
    pass


def corner_environment():
    """Corner, header and netlist as given by signoff, or built here for a named corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (header and netlist and folder and corner):
        raise SimulationError("run this bench through signoff (make bench BLOCK= CORNER=)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    return {
        "corner": corner,
        "header": Path(header),
        "netlist": Path(netlist),
        "folder": Path(folder),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "cap_scale": float(os.environ["SIGNOFF_CAP_SCALE"]),
        "wire_cap": float(os.environ["SIGNOFF_WIRE_CAP"]),
        "vt_sigma_2fin": float(os.environ["SIGNOFF_VT_SIGMA_2FIN"]),
    }


def corners():
    """Corner table of the locked limits."""
    with open(LIMITS, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {OSDI}\n"
    )


def figures_of(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_deck(deck, folder, name="run", timeout=3600, expect=()):
    """Run one deck in its own folder; return the figures it printed."""
    folder = Path(folder)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    returncode = _run_ngspice(path, log, timeout)
    text = log.read_text(errors="replace")
    lowered = text.lower()
    if returncode != 0:
        raise SimulationError(f"{path}: ngspice exit {returncode}, see {log}")
    for phrase in FAILURE_TEXT:
        if phrase.lower() in lowered:
            raise SimulationError(f"{path}: '{phrase}' in {log}")
    values = figures_of(text)
    missing = [key for key in expect if key not in values]
    if missing:
        raise SimulationError(f"{path}: no figure {', '.join(missing)} in {log}")
    return values


def _run_ngspice(path, log, timeout):
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=path.parent,
            stdout=handle,
            stderr=subprocess.STDOUT,
            timeout=timeout,
        )
    return result.returncode


def jobs():
    """Parallel ngspice runs a bench may start.

    JUJUBE_JOBS gives a count, or "free" for the cores that the machine's load leaves idle
    at the time of asking, so that a bench that runs alone uses the idle cores.
    """
    count = os.environ.get("JUJUBE_JOBS")
    if count == "free":
        return free_cores()
    if count:
        return max(1, int(count))
    return max(1, min(4, (os.cpu_count() or 2) // 2))


def free_cores(loadavg=None, cores=None, most=4):
    """Cores left idle by the one-minute load and the running processes, from 1 to `most`.

    A missing or garbled /proc/loadavg gives 1, since the figures of a bench do not hang on it.
    """
    if cores is None:
        cores = len(os.sched_getaffinity(0))
    try:
        fields = (Path("/proc/loadavg").read_text() if loadavg is None else loadavg).split()
        one_minute = float(fields[0])
        running = int(fields[3].split("/")[0]) - 1
    except (OSError, ValueError, IndexError):
        return 1

    # Take the busier of the average and the running count, less the reader itself
    busy = max(one_minute, running)
    return max(1, min(most, int(cores - busy)))


def run_decks(decks, folder, expect=(), timeout=3600):
    """Run {name: deck} in parallel, one ngspice thread each."""
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {
            name: pool.submit(run_deck, deck, folder / name, name, timeout, expect)
            for name, deck in decks.items()
        }
        return {name: future.result() for name, future in futures.items()}


def read_columns(path):
    """Columns written by ngspice wrdata, as a list of (time, value) pairs merged into one array."""
    import numpy as np

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"missing waveform {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2:
        raise SimulationError(f"garbled waveform {path}")
    # wrdata repeats the time column before every vector
    return np.column_stack([data[:, 0]] + [data[:, k] for k in range(1, data.shape[1], 2)])


def prelude(env):
    """Header and cells of the corner, for a deck's first lines."""
    return f".include {env['header']}\n.include {env['netlist']}\n"
