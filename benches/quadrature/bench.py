"""Quadrature mismatch bench"""

import argparse
import concurrent.futures
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np  # noqa: E402

from jujube import dco, netlist, quadrature, spice  # noqa: E402
from jujube.measure import MeasurementError  # noqa: E402
from jujube.usage import print_cpu_minutes  # noqa: E402

TOP = Path(__file__).resolve().parents[2] / "circuits/top/analog.sp"
TOP_NAME = "jujube_strobe_analog"
DROPPED = ("refbuf", "early_replica", "tdc")
PORTS = [f"band{k}" for k in range(6)] + [f"fine{k}" for k in range(dco.FINE_UNITS)] + [
    "presc_en", "count_clk", "ref_clk", "clk0", "clk90", "vdda", "vdd", "vss"]
LOAD = "20f"

TARGET_HZ = 3.2e9
SEEDS = range(1, 41)

# Keep 2 ps. At 3 and 4 ps, or under a charge tolerance, seeds moved by more than 0.05 degree or
# failed the settle check, and every charge tolerance that held them cost more (doc/notes/quadrature-bench-time.md).
STEP_PS = 2.0
# Converge each point to 0.1 mV rather than ngspice's 1 uV, which takes about a tenth fewer solver iterations
# (doc/notes/quadrature-bench-time.md)
VNTOL = 1e-4

# The ring settles within its first cycle from the snapshot, so one cycle of each edge is
# dropped and two are measured. The last falling pair ends by 3.2 periods at every corner, so a
# stop at 3.3 periods leaves some 35 degrees for a late clk90. A fall past the stop fails the seed.
SKIP_CYCLES = 1
CYCLES = 2
STOP_PERIODS = 3.3

# Run the search's matched codes over 3.4 periods, since its frequencies over 3.3 moved enough at ff
# to leave no code within half a fine step after its four runs
SEARCH_STOP_PERIODS = 3.4

# Bank units: a fine unit is 2.0/32 to 3.9/32 of a band step over the corners (dco bench with the
# MOS-capacitor unit), and the node's fixed capacitance is 25 to 27 band steps at every corner (first
# loop's band searches). Both only set the first guess and the step in band units.
FINE_UNIT = 2.7 / 32
FIXED_UNITS = 25.5
SEARCH_START = (16, 16)
SEARCH_START_PERIOD = 0.45e-9
SEARCH_RUNS = 6

# Devices whose offsets are read back, with their subcircuit and fins
PROBES = {
    "n.xclk.xdco.xs0.nmn1": ("dco_stage", 16),
    "n.xclk.xdco.xs2.nmn1": ("dco_stage", 16),
    "n.xclk.xdco.xk0.nb0": ("dco_slice", 2),
    "n.xclk.xdco.xk2.nb0": ("dco_slice", 2),
    "n.xclk.xbuf0.nmn1": ("clkbuf", 8),
    "n.xclk.xbuf2.nmn1": ("clkbuf", 8),
    "n.xclk.xresampler.nmn1": ("resampler", 2),
    "n.xclk.xckdummy.nmn1": ("resampler", 2),
}
PROBE = re.compile(r"^@(\S+)\[delvtrand\]\s*=\s*([-+0-9.eE]+)$")


def clock_top(path=TOP):
    """The analog top without its reference path: ring, eight buffers, their loads, the resamplers and the prescaler."""
    text = Path(path).read_text()
    body = netlist.subcircuits(text)[TOP_NAME]

    def cell(words):
        return [word for word in words[1:] if "=" not in word][-1].lower()

    kept = [words for words in body if not (words[0][0] in "xX" and cell(words) in DROPPED)]
    used = set()
    for words in kept:
        kind = words[0][0].lower()
        if kind == "x":
            used.update(word for word in words[1:-1] if "=" not in word)
        elif kind != "c":
            raise ValueError(f"unexpected element at the top: {' '.join(words)}")
    capacitors = [words for words in kept if words[0][0].lower() == "c"]
    kept = [words for words in kept if words[0][0].lower() != "c"]
    kept += [words for words in capacitors if words[1] in used]

    top_ports = set(netlist.ports(text)[TOP_NAME])
    missing = sorted((used & top_ports) - set(PORTS))
    if missing:
        raise ValueError(f"the kept top needs ports {missing}")
    lines = [".subckt analog_clocks " + " ".join(PORTS)]
    lines += [" ".join(words) for words in kept]
    lines.append(".ends analog_clocks")
    return "\n".join(lines) + "\n"


def clock_deck(env, cells, band, fine_count, stop_ns, seed, enable, probes=(), wave="wave.txt"):
    """The ring and its buffers at a static band and fine count, with mismatch drawn from a seed."""
    bits = ["vdd" if band >> k & 1 else "0" for k in range(6)]
    fine = ["vdd" if k < fine_count else "0" for k in range(dco.FINE_UNITS)]
    ic = " ".join(
        f"v(xclk.ph{k})={{vdd}}" if k in dco.START_HIGH else f"v(xclk.ph{k})=0" for k in range(dco.PHASES)
    )
    if seed is None:
        lines = [f"quadrature without mismatch, band {band}, fine {fine_count}"]
    else:
        lines = [
            f"quadrature seed {seed}, band {band}, fine {fine_count}",
            "* The first seed option read is the one used, so this line sits above the corner's header.",
            f".option seed={seed}",
        ]
    lines += [
        f".include {env['header']}",
        f".include {Path(cells).resolve()}",
        enable,
        f".include {Path(cells).resolve().parent / 'clocks.spice'}",
        "",
        "Vdda vdda 0 {vdd}",
        "Vdd vdd 0 {vdd}",
        "* ref_clk is held low, so the resampler on clk0 loads it with its clock input alone, like the one on clk90,",
        "* and presc_en is low, as in lock",
        f"Xclk {' '.join(bits + fine)} 0 count_clk 0 clk0 clk90 vdda vdd 0 analog_clocks",
        f"Cclk0 clk0 0 {LOAD}",
        f"Cclk90 clk90 0 {LOAD}",
        "",
        ".ic " + ic,
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"option vntol={VNTOL:g}",
        f"tran {STEP_PS:g}p {stop_ns:.4f}n 0 {STEP_PS:g}p uic",
        f"wrdata {wave} v(clk0) v(clk90)",
    ]
    for name in probes:
        lines.append(f"print @{name}[delvtrand]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def frequency_of(path, vdd):
    data = spice.read_columns(path)
    return 1 / quadrature.period_of(data[:, 0], data[:, 1], data[:, 2], vdd / 2, SKIP_CYCLES)


def code_of(units):
    """Band and fine count for a bank setting in band units, with the fine bank near its middle."""
    band = int(round(units - FINE_UNIT * dco.FINE_UNITS / 2))
    band = min(max(band, 0), dco.BANDS - 1)
    fine = int(round((units - band) / FINE_UNIT))
    return band, min(max(fine, 0), dco.FINE_UNITS)


def run_matched(env, folder, cells, enable, band, fine, period_s):
    """A run without mismatch; returns its frequency and waveform, lengthened if it holds too few periods."""
    name = f"b{band:02d}f{fine:02d}"
    for attempt in range(3):
        stop_ns = SEARCH_STOP_PERIODS * period_s * 1e9 * 2**attempt
        spice.run_deck(clock_deck(env, cells, band, fine, stop_ns, None, enable), folder / name, name)
        wave = folder / name / "wave.txt"
        try:
            return frequency_of(wave, env["vdd"]), wave
        except MeasurementError:
            print(f"search: band {band}, fine {fine} holds too few periods, lengthening", flush=True)
    raise MeasurementError(f"band {band}, fine {fine}: too few periods")


def search(env, folder, cells, enable):
    """Code nearest the target, by secant steps of the period over bank units, without mismatch.

    The period is close to linear in bank capacitance, so the first guess scales
    the first period by the node's fixed capacitance. Later guesses step from
    the run nearest the target with the slope of the two nearest runs. The search
    ends at a code within half a fine step of the target.
    """
    target = 1 / TARGET_HZ
    runs = {}

    def run(code, period_s):
        if code not in runs:
            frequency, wave = run_matched(env, folder, cells, enable, *code, period_s)
            runs[code] = (code[0] + FINE_UNIT * code[1], 1 / frequency, wave)
            print(f"search: band {code[0]}, fine {code[1]} at {frequency / 1e9:.5f} GHz", flush=True)
        return runs[code]

    units, period, _ = run(SEARCH_START, SEARCH_START_PERIOD)
    guess = (FIXED_UNITS + units) * target / period - FIXED_UNITS
    for _ in range(SEARCH_RUNS):
        code = code_of(guess)
        if code in runs:
            # Step one fine unit toward the target, as the guess brings nothing new
            band, fine = min(runs, key=lambda key: abs(runs[key][1] - target))
            code = (band, min(max(fine + (1 if runs[(band, fine)][1] < target else -1), 0), dco.FINE_UNITS))
        units, period, wave = run(code, target)

        # Slope of the two runs nearest the target
        (u1, p1, _), (u2, p2, _) = sorted(runs.values(), key=lambda entry: abs(entry[1] - target))[:2]
        if u1 == u2 or (p2 - p1) * (u2 - u1) <= 0:
            raise MeasurementError(f"search: runs at {u1:.3f} and {u2:.3f} units give no rising period")
        slope = (p2 - p1) / (u2 - u1)
        step_hz = 1 / period - 1 / (period + slope * FINE_UNIT)
        error_hz = 1 / period - TARGET_HZ
        if abs(error_hz) <= 0.5 * step_hz:
            print(f"search: band {code[0]}, fine {code[1]} is {error_hz / 1e6:+.2f} MHz from the target, "
                  f"fine step {step_hz / 1e6:.2f} MHz, {len(runs)} runs", flush=True)
            return code[0], code[1], 1 / period, step_hz, wave
        guess = u1 + (target - p1) / slope
    raise MeasurementError(f"search: no code within half a fine step after {len(runs)} runs")


def offsets_of(log):
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = PROBE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def check_offsets(offsets, vt_sigma_2fin, matched=()):
    """Mismatch must be drawn per instance and per seed, at about the stated sigma."""
    probes = {name: fins for name, (subckt, fins) in PROBES.items() if subckt not in matched}
    if not probes or not offsets:
        raise MeasurementError("no probed device carries mismatch")
    table = np.array([[offsets[seed][name] for name in probes] for seed in sorted(offsets)])
    if np.any(table == 0):
        raise MeasurementError("a probed device has no threshold offset")
    for seed, row in zip(sorted(offsets), table):
        if np.unique(row).size != row.size:
            raise MeasurementError(f"seed {seed}: instances share a threshold offset")
    for k, name in enumerate(probes):
        if np.unique(table[:, k]).size != table.shape[0]:
            raise MeasurementError(f"{name}: seeds share a threshold offset")
    scaled = table / np.array([quadrature.mismatch_sigma(vt_sigma_2fin, fins) for fins in probes.values()])
    sigma = float(np.sqrt(np.mean(scaled**2)))
    print(f"mismatch: {table.size} probed offsets, all distinct, rms {sigma:.3f} of their own sigma "
          f"over {len(probes)} devices and {table.shape[0]} seeds", flush=True)
    if not 0.7 < sigma < 1.3:
        raise MeasurementError(f"probed offsets spread {sigma:.3f} of their stated sigma")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--matched", default="", help="comma-separated subcircuits run without mismatch")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="number of seeds, for diagnosis")
    arguments = parser.parse_args()

    env = spice.corner_environment()
    folder = env["folder"]
    started = time.monotonic()
    print(f"quadrature bench at {env['corner']}, {STEP_PS:g} ps max step", flush=True)

    # Copy the cells with a threshold offset on every MOSFET
    text, enable, counts = quadrature.with_mismatch(env["netlist"].read_text())
    cells = folder / "cells_mismatch.spice"
    cells.write_text("* Generated by benches/quadrature/bench.py from the corner's cell netlist\n" + text)
    top = clock_top()
    (folder / "clocks.spice").write_text(
        "* Generated by benches/quadrature/bench.py from circuits/top/analog.sp\n" + top)
    kinds = [line.split()[0][0].lower() for line in top.splitlines()[1:-1]]
    print(f"clock top: {kinds.count('x')} instances and {kinds.count('c')} capacitors of {TOP.name}, "
          f"without {', '.join(DROPPED)}", flush=True)
    names = sorted(counts)
    off = ".param " + " ".join(f"mismatch_{name}=0" for name in names)
    matched = [name for name in arguments.matched.split(",") if name]
    unknown = sorted(set(matched) - set(names))
    if unknown:
        raise SystemExit(f"no subcircuit {', '.join(unknown)} in the cells")
    if matched:
        enable = ".param " + " ".join(f"mismatch_{name}={0 if name in matched else 1}" for name in names)
        print(f"diagnosis: {', '.join(matched)} without mismatch", flush=True)
    devices = netlist.mosfet_count(text + (folder / "clocks.spice").read_text(), "analog_clocks")
    print(f"{devices} MOSFETs, each with delvtrand at {env['vt_sigma_2fin'] * 1e3:g} mV "
          f"times sqrt(2 / nfin)", flush=True)

    # Find the code and the error without mismatch
    band, fine, frequency, step_hz, wave = search(env, folder / "search", cells, off)
    data = spice.read_columns(wave)
    period = 1 / frequency
    stop_ns = STOP_PERIODS * period * 1e9
    systematic = quadrature.seed_errors(data[:, 0], data[:, 1], data[:, 2], env["vdd"] / 2,
                                        SKIP_CYCLES, CYCLES)
    print(f"matched: rise {systematic['rise_deg']:+.3f} deg, fall {systematic['fall_deg']:+.3f} deg", flush=True)

    # Run the seeds
    seeds = list(SEEDS)[:arguments.seeds]
    decks = {f"seed{seed:02d}": clock_deck(env, cells, band, fine, stop_ns, seed, enable, probes=PROBES)
             for seed in seeds}
    failures = {}
    rise, fall, offsets = [], [], {}

    def measured(seed):
        name = f"seed{seed:02d}"
        spice.run_deck(decks[name], folder / name, name)
        data = spice.read_columns(folder / name / "wave.txt")
        errors = quadrature.seed_errors(data[:, 0], data[:, 1], data[:, 2], env["vdd"] / 2,
                                        SKIP_CYCLES, CYCLES)
        return errors, offsets_of(folder / name / f"{name}.log")

    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        futures = {seed: pool.submit(measured, seed) for seed in seeds}
        for seed, future in futures.items():
            try:
                errors, probed = future.result()
            except (spice.SimulationError, MeasurementError) as error:
                failures[seed] = str(error)
                print(f"seed {seed}: failed, {error}", flush=True)
                continue
            missing = [name for name in PROBES if name not in probed]
            if missing:
                failures[seed] = f"no delvtrand printed for {', '.join(missing)}"
                print(f"seed {seed}: failed, {failures[seed]}", flush=True)
                continue
            rise.append(errors["rise_deg"])
            fall.append(errors["fall_deg"])
            offsets[seed] = probed
            print(f"seed {seed}: rise {errors['rise_deg']:+.3f} deg, fall {errors['fall_deg']:+.3f} deg, "
                  f"period {errors['period_s'] * 1e12:.2f} ps", flush=True)
    if failures:
        print(f"{len(failures)} of {len(seeds)} seeds failed: {sorted(failures)}", flush=True)
        return 1
    check_offsets(offsets, env["vt_sigma_2fin"], matched)

    # Report
    results = quadrature.summary(rise, fall)
    figures = {
        "error_3sigma_deg": results["error_3sigma_deg"],
        "samples": results["samples"],
        "rise_mean_deg": results["rise_mean_deg"],
        "rise_sigma_deg": results["rise_sigma_deg"],
        "fall_mean_deg": results["fall_mean_deg"],
        "fall_sigma_deg": results["fall_sigma_deg"],
        "systematic_rise_deg": systematic["rise_deg"],
        "systematic_fall_deg": systematic["fall_deg"],
        "frequency_ghz": frequency / 1e9,
        "fine_step_mhz": step_hz / 1e6,
        "band": band,
        "fine": fine,
        "mosfets": devices,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"{(time.monotonic() - started) / 60:.2f} minutes of wall time", flush=True)
    print_cpu_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
