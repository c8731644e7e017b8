"""Phase detector runs and fits"""

import numpy as np

from jujube import spice, tdc

REFERENCE_PERIOD = 2.5e-9
RATIO = 8
TAPS = 32
LOAD = "20f"
FIT_DELTAS = (50e-12, 80e-12, 110e-12, 140e-12, 170e-12)
WRAP_OPENINGS = ((0.0, -0.125), (-0.25, -0.375))
WRAP_ROUNDS = 2
MARGIN_CODES = 2
FIT_READ_AFTER = 0.2e-9
BANDS = 64
BAND_BITS = 6
FINE_UNITS = 32
STAND_IN_FINE = 16

# Stop each run 10 ps after its read. The fixed 1 ps step makes every point up to the read the same
# whatever the stop, so a longer tail only costs time.
TAIL = 0.01e-9


class PhaseDetectorError(ValueError):
    pass


def reference_source(first_edge_s):
    """400 MHz reference with 100 ps edges behind 1 kOhm and a pad."""
    rise = 100e-12
    delay = first_edge_s - rise / 2
    high = REFERENCE_PERIOD / 2 - rise
    return "\n".join([
        "* Reference through its source impedance",
        f"Vref ref_source 0 pulse(0 {{vdd}} {delay:.6e} {rise:.3e} {rise:.3e} {high:.6e} {REFERENCE_PERIOD:.6e})",
        "Rref ref_source ref_in 1k",
        "Cpad ref_in 0 2f",
    ])


def bank_levels(band, fine=STAND_IN_FINE):
    """Driver outputs of the dco's bank at a band and fine count, active low as the dco's drivers leave them."""
    if not 0 <= band < BANDS:
        raise PhaseDetectorError(f"band {band} outside 0 to {BANDS - 1}")
    if not 0 <= fine <= FINE_UNITS:
        raise PhaseDetectorError(f"fine count {fine} outside 0 to {FINE_UNITS}")
    coarse = ["0" if band >> bit & 1 else "{vdd}" for bit in range(BAND_BITS)]
    units = ["0" if unit < fine else "{vdd}" for unit in range(FINE_UNITS)]
    return coarse, units


def stand_in(band):
    """One ring stage driven by complementary pulses, with the loads of a ring node at the band."""
    coarse, units = bank_levels(band)
    controls = [f"bn{bit}" for bit in range(BAND_BITS)] + [f"fn{unit}" for unit in range(FINE_UNITS)]
    lines = ["* Bank levels of the band, fine at the middle of its span"]
    lines += [f"V{name} {name} 0 {level}" for name, level in zip(controls, coarse + units)]
    lines += [
        "* The stage's own devices drive phases 0 and 4, each loaded by the next stage, its bank slice, its",
        "* wire and its buffer, as in the ring",
        "Xstage clock clockb ph0 ph4 vdda 0 dco_stage",
        "Xnext ph0 ph4 next5 next1 vdda 0 dco_stage",
        f"Xbank0 ph0 {' '.join(controls)} vdda 0 dco_slice",
        f"Xbank4 ph4 {' '.join(controls)} vdda 0 dco_slice",
        "Cw0 ph0 0 {wire_cap}",
        "Cw4 ph4 0 {wire_cap}",
        "Cw5 next5 0 {wire_cap}",
        "Cw1 next1 0 {wire_cap}",
        "Xbuf0 ph0 clk0 vdda 0 clkbuf",
        f"Cload clk0 0 {LOAD}",
        "Xbuf4 ph4 clk4 vdda 0 clkbuf",
        f"Cload4 clk4 0 {LOAD}",
    ]
    return lines


def phase_detector_deck(env, delta_s, read_after_s=None, band=None):
    """Reference path and TDC, clocked by a 3.2 GHz stand-in for ring phase 0 at a band of the bank.

    delta_s is the time from the reference source's rising edge to the next
    rising edge of the stand-in phase. The taps are read where the logic reads
    them, half a reference period after the edge, or read_after_s after the
    stand-in edge, which ends the run sooner.
    """
    if band is None:
        raise PhaseDetectorError("the stand-in needs the band that its bank holds")
    first_edge = 0.6e-9
    clock_edge = first_edge + delta_s
    period = REFERENCE_PERIOD / RATIO
    rise = 30e-12
    # the inverter below turns the source's falling edge into the phase's rising edge
    # run the clock from the start, so Late is low before the reference edge
    delay = (clock_edge - rise / 2 - 3e-12) % period
    q = " ".join(f"q{k}" for k in range(TAPS))
    sample = first_edge + REFERENCE_PERIOD / 2
    if read_after_s is not None:
        sample = clock_edge + read_after_s
    lines = [
        "phase detector fit",
        spice.prelude(env).rstrip(),
        "* The run starts with uic, because ngspice finds no operating point for the TDC's latches.",
        "Vdd vdd 0 {vdd}",
        "Vdda vdda 0 {vdd}",
        reference_source(first_edge),
        "Xrefbuf ref_in ref_clk vdd 0 refbuf",
        "Xresampler ref_clk clk0 late vdd 0 resampler",
        "Xreplica ref_clk early vdd 0 early_replica",
        f"Xtdc early late {q} vdd 0 tdc",
        "* Ring phase stand-in",
        f"Vclock clock 0 pulse({{vdd}} 0 {delay:.6e} {rise:.3e} {rise:.3e} {period / 2 - rise:.6e} {period:.6e})",
        f"Vclockb clockb 0 pulse(0 {{vdd}} {delay:.6e} {rise:.3e} {rise:.3e} {period / 2 - rise:.6e} {period:.6e})",
        *stand_in(band),
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 1p {(sample + TAIL) * 1e9:.4f}n 0 1p uic",
        "meas tran tphase when v(ph0)={vdd}/2 rise=1 td=%.6e" % first_edge,
    ]
    for k in range(TAPS):
        lines.append(f"meas tran tap{k} find v(q{k}) at={sample:.6e}")
    lines.append("let delta = tphase - %.6e" % first_edge)
    lines.append('echo "delta = $&delta"')
    for k in range(TAPS):
        lines.append(f'echo "tap{k} = $&tap{k}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_points(env, folder, deltas, band, prefix="pd", read_after_s=None):
    """Measured phase offset in s and decoded code of each requested offset, the stand-in at a band."""
    decks = {f"{prefix}{k}": phase_detector_deck(env, delta, read_after_s, band) for k, delta in enumerate(deltas)}
    results = spice.run_decks(decks, folder, expect=["delta"] + [f"tap{k}" for k in range(TAPS)])
    offsets, codes = [], []
    for name in decks:
        values = results[name]
        bits = tdc.bits_of([values[f"tap{k}"] for k in range(TAPS)], env["vdd"])
        offsets.append(values["delta"])
        codes.append(tdc.decode(bits))
        print(f"phase detector: offset {offsets[-1] * 1e12:.1f} ps gives code {codes[-1]}", flush=True)
    return offsets, codes


def fit_phase_detector(env, folder, band):
    """Code against phase offset with the stand-in at a band: returns (offset of code 0 in s, stage delay in s)."""
    offsets, codes = run_points(env, folder, np.array(FIT_DELTAS), band, read_after_s=FIT_READ_AFTER)
    stage, zero = tdc.fit_stage_delay(offsets, codes)
    return zero, stage


def model_code(delta_s, zero_s, stage_s, stages=TAPS):
    """Code of a captured edge delta_s after the reference source's edge, as the model reads it."""
    return int(np.clip(np.floor((delta_s - zero_s) / stage_s) + 1, 0, stages))


def edge_codes(delta_s, zero_s, stage_s, period_s, stages=TAPS):
    """Model codes of the ring edge at delta_s and of the one a period later."""
    values = np.array([delta_s, zero_s, stage_s, period_s], dtype=float)
    if not np.all(np.isfinite(values)) or stage_s <= 0 or period_s <= 0:
        raise PhaseDetectorError(f"bad offset or fit: {values.tolist()}")
    return (model_code(delta_s, zero_s, stage_s, stages),
            model_code(delta_s + period_s, zero_s, stage_s, stages))


def decisive(delta_s, zero_s, stage_s, period_s, stages=TAPS):
    """Whether the two edges' codes lie far enough apart for a read code to tell them apart."""
    own, later = edge_codes(delta_s, zero_s, stage_s, period_s, stages)
    return abs(later - own) > 2 * MARGIN_CODES


def captured_next_edge(delta_s, code, zero_s, stage_s, period_s, stages=TAPS):
    """Whether a code was read from the ring edge one period after delta_s rather than from delta_s.

    The code is taken for the edge whose model code lies nearer. A point whose
    two edges read within 2 * MARGIN_CODES of each other, or a code as near one
    as the other, decides nothing and is refused.
    """
    if not (np.isfinite(code) and 0 <= code <= stages):
        raise PhaseDetectorError(f"code {code!r} is outside 0 to {stages}")
    if not decisive(delta_s, zero_s, stage_s, period_s, stages):
        raise PhaseDetectorError(f"both ring edges at {delta_s * 1e12:.1f} ps read nearly the same code")
    own, later = edge_codes(delta_s, zero_s, stage_s, period_s, stages)
    if abs(code - own) == abs(code - later):
        raise PhaseDetectorError(
            f"code {code} at {delta_s * 1e12:.1f} ps lies midway between {own} and {later}"
        )
    return abs(code - later) < abs(code - own)


def wrap_bracket(points):
    """Highest delta that took the next edge and lowest that took its own, from (delta, next edge) points.

    The wrap is a single step, so a point that took the next edge above one
    that took its own is refused.
    """
    points = list(points)
    if any(not np.isfinite(delta) for delta, _ in points):
        raise PhaseDetectorError(f"garbled points {points}")
    later = [delta for delta, next_edge in points if next_edge]
    own = [delta for delta, next_edge in points if not next_edge]
    if not later or not own:
        raise PhaseDetectorError(f"{len(later)} points took the next edge and {len(own)} their own, need both")
    low, high = max(later), min(own)
    if low >= high:
        raise PhaseDetectorError(
            f"the next edge was taken at {low * 1e12:.1f} ps, above the own edge at {high * 1e12:.1f} ps"
        )
    return low, high


def unwrap(measured_s, requested_s, period_s):
    """Measured offset moved by whole periods to the one nearest the requested offset."""
    if not np.all(np.isfinite([measured_s, requested_s, period_s])) or period_s <= 0:
        raise PhaseDetectorError(f"cannot unwrap {measured_s!r} against {requested_s!r} by {period_s!r}")
    return measured_s + period_s * round((requested_s - measured_s) / period_s)


def find_wrap(probe, zero_s, stage_s, period_s, known, openings=WRAP_OPENINGS, rounds=WRAP_ROUNDS):
    """Bracket of the offset at which the resampler moves to the next ring edge.

    probe(deltas) runs the phase detector at the requested offsets and returns
    (measured offset, code) pairs. known holds (offset, code) pairs already run.
    The openings, in periods, are tried a pair at a time until a probe takes the
    next edge, then each round places two probes at the thirds of the bracket.
    The probes of a pair run one at a time from the highest, and those below a
    probe that took the next edge are not run, since the wrap is a single step
    and they could only take the next edge too.
    """
    points = []
    shifts = []

    def run(requested):
        results = list(probe(requested))
        if len(results) != len(requested):
            raise PhaseDetectorError(f"{len(results)} results for {len(requested)} probes")
        for wanted, (measured, code) in zip(requested, results):
            delta = unwrap(measured, wanted, period_s)
            shifts.append(delta - wanted)
            next_edge = captured_next_edge(delta, code, zero_s, stage_s, period_s)
            points.append((delta, next_edge))
            print(f"wrap: {delta * 1e12:+.1f} ps reads code {code}, "
                  f"{'the next' if next_edge else 'its own'} edge", flush=True)

    def run_from_top(requested):
        for wanted in sorted(requested, reverse=True):
            run([wanted])
            if points[-1][1]:
                break

    for measured, code in known:
        if decisive(measured, zero_s, stage_s, period_s):
            points.append((measured, captured_next_edge(measured, code, zero_s, stage_s, period_s)))

    # Look below the known points for the next edge
    for opening in openings:
        if any(next_edge for _, next_edge in points):
            break
        run_from_top([fraction * period_s for fraction in opening])

    # Narrow the bracket by thirds
    low, high = wrap_bracket(points)
    for _ in range(rounds):
        shift = float(np.mean(shifts)) if shifts else 0.0
        width = high - low
        run_from_top([low + width / 3 - shift, low + 2 * width / 3 - shift])
        low, high = wrap_bracket(points)
    return low, high
