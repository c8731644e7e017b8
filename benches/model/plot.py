"""Model plots"""

import argparse
import csv
import io
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from jujube import spice  # noqa: E402
from model import figures, jitter, loop, parameters, transfer  # noqa: E402
from model import logic as logic_twin  # noqa: E402
from model.dco import DcoError  # noqa: E402
from model.tdc import TdcError  # noqa: E402

CASES = ROOT / "tests" / "cases"
GENERATOR = "benches/model/plot.py"
SLOW = "ss"
BENCH_FILE = "model_parameters.json"
TAIL_CYCLES = 160
DPI = 100
PALETTE_COLOURS = 128
ROW_LIMITS_MHZ = (3.0, 20.0)
SPAN_HZ = (1e5, 2e8)
NOISE_FOLDER = "noise"
NOISE_CSV = "phase_noise.csv"
POWER_ROW = ("power", "tt_0p70v_25c")

STATE_STYLE = {
    logic_twin.Sequencer.RESET: ("reset", "0.75"),
    logic_twin.Sequencer.SEARCH: ("search", "#dce6f2"),
    logic_twin.Sequencer.FREQUENCY: ("frequency", "#f6dfc4"),
    logic_twin.Sequencer.MEASURE: ("pair measure", "#f7f1c6"),
    logic_twin.Sequencer.ACQUISITION: ("acquisition", "#f3cfd2"),
    logic_twin.Sequencer.TRACKING: ("tracking", "#dbecd5"),
    logic_twin.Sequencer.LOCKED: ("locked", "#ece3f2"),
    logic_twin.Sequencer.FAILED: ("failed", "#f2b8b8"),
}


class PlotError(RuntimeError):
    pass


def parameter_paths(run=None):
    corners = spice.corners()
    if run is None:
        return {corner: CASES / f"model_{corner}.json" for corner in corners}
    return {corner: Path(run) / corner / BENCH_FILE for corner in corners}


def save(figure, out):
    """Write the figure as a PNG of a 128-colour palette.

    A line plot needs no more colours than that, and the palette keeps each file near a third
    of its full-colour size.
    """
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(PALETTE_COLOURS).save(out, optimize=True)
    print(f"wrote {out} ({Path(out).stat().st_size} bytes)", flush=True)


def source_line(corner):
    return f"model, {corner.corner}, drawn by {GENERATOR}, parameters from:\n{corner.made_by}"


def phase_spans(states):
    """Runs of equal state as (state, first index, index past the last)."""
    edges = np.flatnonzero(np.diff(states)) + 1
    firsts = np.concatenate(([0], edges))
    lasts = np.concatenate((edges, [states.size]))
    return [(int(states[first]), int(first), int(last)) for first, last in zip(firsts, lasts)]


def lock_transient(corner, out):
    # Find the worst start at the corner
    starts = loop.lock_starts()
    runs = figures.lock_survey(corner, starts)
    times = np.array([run.lock_time_s for run in runs])
    worst = int(np.argmax(times))
    run = runs[worst]
    start = run.start
    print(f"lock: worst of {len(starts)} starts at {corner.corner} is start {worst}, "
          f"{'no lock' if run.lock_edge is None else f'{run.lock_time_s * 1e6:.3f} us'}", flush=True)

    # Run the same start past its end to show the state it settles in
    twin = loop.Loop(corner, None, start)
    records = [twin.step() for _ in range(len(run.cycles) + TAIL_CYCLES)]
    if records[:len(run.cycles)] != run.cycles:
        raise PlotError(f"a rerun of start {worst} departs from the survey's run")

    # Read the offset and window the logic starts with
    registers = logic_twin.Logic()
    offset = registers.read(logic_twin.Registers.TDC_OFFSET) & 0x3F
    window = registers.read(logic_twin.Registers.LOCK_WINDOW) & 0xF

    edges = np.array([record.edge for record in records])
    time_us = (edges + loop.RESET_LEAD) * corner.reference_period_s * 1e6
    band = np.array([record.band for record in records])
    word = np.array([record.fine_word for record in records]) / (1 << logic_twin.FINE_FRACTION)
    units = np.array([record.units for record in records])
    code = np.array([record.count for record in records]) - offset
    states = np.array([record.state for record in records])
    lock = np.array([record.lock for record in records])
    band_fail = np.array([record.band_fail for record in records])

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.8, 5.8), dpi=DPI,
                                gridspec_kw={"height_ratios": (1, 1.2, 1.2)})

    # Shade the sequencer's phases
    step = corner.reference_period_s * 1e6
    seen = []
    for state, first, last in phase_spans(states):
        colour = STATE_STYLE[state][1]
        for axis in axes:
            axis.axvspan(time_us[first] - step / 2, time_us[last - 1] + step / 2, color=colour, lw=0, zorder=0)
        if state not in seen:
            seen.append(state)

    # Draw the three traces
    axes[0].step(time_us, band, where="post", color="C0", lw=1.2)
    axes[0].set_ylabel("band")
    axes[1].step(time_us, units, where="post", color="0.55", lw=0.6, label="thermometer (dithered)")
    axes[1].step(time_us, word, where="post", color="C1", lw=1.3, label="fine word")
    axes[1].set_ylabel("fine (units)")
    axes[1].set_ylim(-1, 33)
    axes[1].legend(loc="lower left", fontsize=7, framealpha=0.9)
    axes[2].axhspan(-window, window, color="0.6", alpha=0.35, lw=0, zorder=1, label=f"lock window \u00b1{window}")
    axes[2].step(time_us, code, where="post", color="C2", lw=1.0, label=f"count \u2212 TDCos ({offset})")
    axes[2].set_ylabel("TDC code")
    axes[2].set_ylim(-offset - 1, 32 - offset + 1)
    axes[2].legend(loc="lower left", fontsize=7, framealpha=0.9)
    axes[2].set_xlabel("time from reset release (\u00b5s)")

    # Mark lock and band_fail
    marks = []
    if lock.any():
        at = time_us[np.argmax(lock)]
        for axis in axes:
            axis.axvline(at, color="k", lw=1.0, ls="--", zorder=3)
        axes[0].annotate(f"lock at {at:.3f} \u00b5s", (at, 1.0), xycoords=("data", "axes fraction"),
                         xytext=(-4, -12), textcoords="offset points", ha="right", fontsize=8)
        marks.append(f"lock at {at:.3f} \u00b5s")
    else:
        marks.append("lock stays low")
    if band_fail.any():
        at = time_us[np.argmax(band_fail)]
        for axis in axes:
            axis.axvline(at, color="red", lw=1.2, zorder=3)
        marks.append(f"band_fail at {at:.3f} \u00b5s")
    else:
        marks.append("band_fail stays low")

    for axis in axes:
        axis.grid(alpha=0.3)
        axis.set_axisbelow(True)
    axes[-1].set_xlim(0, time_us[-1])
    handles = [Patch(color=STATE_STYLE[state][1], label=STATE_STYLE[state][0]) for state in seen]
    figure.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, 0.915), ncol=len(handles),
                  fontsize=8, frameon=False, handlelength=1.5, columnspacing=1.2)

    # Name the start, the corner and the source run
    figure.suptitle(f"Lock from reset at {corner.corner} (model), worst of {len(starts)} seeded starts: start {worst}",
                    fontsize=10, y=0.985)
    figure.text(0.5, 0.935, f"reference phase {start.reference_phase:.3f}, prescaler phase "
                f"{start.prescaler_phase:.3f}, grid shift {start.grid_shift:+.4f};  " + ", ".join(marks),
                ha="center", fontsize=8)
    figure.text(0.01, 0.008, source_line(corner), fontsize=6, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.035, 1, 0.9))
    figure.subplots_adjust(top=0.86)
    save(figure, out)


def closed_loop_plot(corners, out):
    tracking = figures.register_gains()["tracking"]
    frequency = np.logspace(np.log10(SPAN_HZ[0]), np.log10(SPAN_HZ[1]), 600)

    figure, axis = plt.subplots(figsize=(6.8, 4.4), dpi=DPI)

    # Draw the row's limits
    for limit in ROW_LIMITS_MHZ:
        axis.axvline(limit * 1e6, color="0.35", lw=1.0, ls=":", zorder=1)
    axis.axvspan(SPAN_HZ[0], ROW_LIMITS_MHZ[0] * 1e6, color="0.92", lw=0, zorder=0)
    axis.axvspan(ROW_LIMITS_MHZ[1] * 1e6, SPAN_HZ[1], color="0.92", lw=0, zorder=0)
    axis.axhline(-3, color="0.5", lw=0.8, ls="--", zorder=1)
    axis.text(ROW_LIMITS_MHZ[0] * 1e6, 3.2, " 3 MHz", fontsize=7, color="0.3")
    axis.text(ROW_LIMITS_MHZ[1] * 1e6, 3.2, " 20 MHz", fontsize=7, color="0.3")
    axis.text(np.sqrt(np.prod(ROW_LIMITS_MHZ)) * 1e6, -33.5, "bandwidth row", fontsize=7, color="0.3", ha="center")
    axis.text(SPAN_HZ[0] * 1.1, -2.7, "\u22123 dB", fontsize=7, color="0.3", va="bottom")

    # Draw each corner's closed loop and its bandwidth
    for number, (name, corner) in enumerate(corners.items()):
        omega = 2 * np.pi * frequency / corner.reference_hz
        closed = transfer.closed_loop(transfer.open_loop(omega, corner.gain, tracking))
        magnitude = 20 * np.log10(np.abs(closed))
        result = transfer.figures(corner.gain, tracking, corner.reference_hz)
        bandwidth_hz = result["bandwidth_mhz"] * 1e6
        colour = f"C{number}"
        label = (f"{name.split('_')[0]}: G {corner.gain:.3f}, \u22123 dB at {result['bandwidth_mhz']:.2f} MHz, "
                 f"peaking {result['peaking_db']:.2f} dB")
        axis.semilogx(frequency, magnitude, color=colour, lw=1.4, label=label)
        axis.plot(bandwidth_hz, -3, "o", color=colour, ms=5, mfc="white", mew=1.4, zorder=4)
        axis.axvline(bandwidth_hz, color=colour, lw=0.7, ls="--", alpha=0.7)
        print(f"closed loop: {name} G {corner.gain:.4f}, bandwidth {result['bandwidth_mhz']:.3f} MHz, "
              f"peaking {result['peaking_db']:.3f} dB", flush=True)

    axis.set_xlim(*SPAN_HZ)
    axis.set_ylim(-35, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|T| (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower left", fontsize=7.5, framealpha=0.95)
    axis.set_title(f"Closed-loop transfer at every corner (model)\ntracking gains {tracking.describe()}",
                   fontsize=9)
    sources = "\n".join(f"{name}: {corner.made_by}" for name, corner in corners.items())
    figure.text(0.01, 0.008, f"model, drawn by {GENERATOR}, parameters from:\n" + sources, fontsize=6, color="0.35",
                va="bottom")
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    save(figure, out)


def read_phase_noise(path):
    """Frequency and each source's output spectrum from a jitter run's CSV, with its first line."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("#") or "estimate" not in lines[0]:
        raise PlotError(f"{path} does not begin with the line that names its run as an estimate")
    names = lines[1].split(",")
    if names[0] != "frequency_hz" or names[-1] != "total" or len(names) < 3:
        raise PlotError(f"{path}: unexpected columns {names}")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=2, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise PlotError(f"{path}: garbled rows")
    return lines[0].lstrip("# "), data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k}


def power_mw(values_path, row=POWER_ROW):
    """The power row of a run's values.csv in mW, or None when the row is not there."""
    values_path = Path(values_path)
    if not values_path.is_file():
        return None
    with open(values_path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if (entry.get("row"), entry.get("where")) == row:
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise PlotError(f"{values_path}: power row reads {entry.get('value')!r}") from None
                if not math.isfinite(value) or value <= 0:
                    raise PlotError(f"{values_path}: power row reads {value}")
                if entry.get("unit") not in ("mW", "mw"):
                    raise PlotError(f"{values_path}: power row is in {entry.get('unit')!r}, not mW")
                return value
    return None


def figure_of_merit(jitter_s, power):
    return 10 * math.log10(jitter_s**2 * power)


def phase_noise_plot(csv_path, values_path, corner_name, out):
    source, frequency, spectra = read_phase_noise(csv_path)
    total = spectra.pop("total")
    figure, axis = plt.subplots(figsize=(6.8, 4.6), dpi=DPI)

    # Draw each source with its share, then the total
    for number, (name, spectrum) in enumerate(spectra.items()):
        share = jitter.seconds(jitter.integrate(frequency, spectrum)) * 1e12
        level = 10 * np.log10(np.maximum(spectrum, 1e-30) / 2)
        axis.semilogx(frequency, level, color=f"C{number}", lw=1.1, label=f"{name}: {share:.3f} ps")
    total_s = jitter.seconds(jitter.integrate(frequency, total))
    axis.semilogx(frequency, 10 * np.log10(total / 2), color="k", lw=1.8, label=f"total: {total_s * 1e12:.3f} ps")
    print(f"phase noise: {corner_name}, {total_s * 1e12:.3f} ps from {csv_path}", flush=True)

    # Add the figure of merit, or say why it is missing
    power = power_mw(values_path)
    if power is None:
        merit = "FOM: power not run"
    else:
        merit = (f"FOM {figure_of_merit(total_s, power):.1f} dB with {power:.2f} mW "
                 f"(power bench, {POWER_ROW[1]}, schematic)")
    print(f"phase noise: {merit}", flush=True)
    axis.text(0.98, 0.97, merit, transform=axis.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7", "alpha": 0.9})

    floor = np.min(10 * np.log10(np.maximum(total, 1e-30) / 2))
    axis.set_ylim(max(floor - 40, -200), None)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("offset from the 3.2 GHz carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower left", fontsize=7, framealpha=0.95, ncol=2)
    axis.set_title(f"Output phase noise, estimate from device noise, model, slow corner ({corner_name})\n"
                   f"jitter integrated from {frequency[0] / 1e3:g} kHz to {frequency[-1] / 1e6:g} MHz", fontsize=9)
    figure.text(0.01, 0.008, f"drawn by {GENERATOR} from {source}", fontsize=5.5, color="0.35", va="bottom",
                wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, out)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--run", help=f"folder of a model bench run, holding <corner>/{BENCH_FILE}")
    arguments.add_argument("--out-dir", required=True, help="folder for the PNGs")
    options = arguments.parse_args(argv)

    try:
        # Load every corner before drawing anything
        corners = {}
        for name, path in parameter_paths(options.run).items():
            corners[name] = parameters.load(path)
            if corners[name].corner != name:
                raise PlotError(f"{path} holds corner {corners[name].corner}, not {name}")
            print(f"{name}: {path}", flush=True)

        out_dir = Path(options.out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        slow = [name for name in corners if name.split("_")[0] == SLOW]
        if len(slow) != 1:
            raise PlotError(f"the corner table holds {len(slow)} {SLOW} corners, not one")
        lock_transient(corners[slow[0]], out_dir / "lock_from_reset.png")
        closed_loop_plot(corners, out_dir / "closed_loop.png")

        # Draw the slow corner's phase noise from the same run
        if options.run is None:
            print("phase noise: not drawn, as the test cases hold no jitter run (give --run)", flush=True)
        else:
            run = Path(options.run)
            phase_noise_plot(run / slow[0] / NOISE_FOLDER / NOISE_CSV, run.parent / "values.csv", slow[0],
                             out_dir / "phase_noise.png")
    except (parameters.ParameterError, PlotError, loop.LoopError, transfer.TransferError, DcoError,
            TdcError, jitter.JitterError) as error:
        print(f"model plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
