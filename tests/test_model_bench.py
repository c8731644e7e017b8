"""Model bench fits"""

import importlib.util
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/model"))

import band_table  # noqa: E402
import drift_runs  # noqa: E402
from jujube import phase_detector  # noqa: E402
from model import figures, parameters, transfer  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model/bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TARGET = 3.2e9
PERIOD = 312.5e-12
ZERO = 12e-12
STAGE = 7.4e-12

# Ring with heavy carries and a bent period, in ps
WEIGHTS = (7.1, 13.9, 28.0, 56.5, 113.9, 228.4)


def ring_period(band, units):
    bits = sum(weight * (band >> k & 1) for k, weight in enumerate(WEIGHTS))
    scaled = band / 63
    return (157.5 + bits + 0.437 * units - 9.0 * scaled**2 + 4.0 * scaled**3) * 1e-12


def ring_points(settings):
    return [(band, units, 1 / ring_period(band, units)) for band, units in settings]


SETTINGS = [(0, 0), (10, 32), (21, 0), (32, 32), (42, 0), (53, 32), (63, 32),
            (17, 0), (18, 32), (19, 0), (21, 32), (23, 0), (24, 32), (25, 0)]


# Band fit


def test_fit_recovers_a_ring_of_its_own_form():
    fit = band_table.BandFit(ring_points(SETTINGS))
    table = fit.table()
    truth = np.array([[1 / ring_period(b, 0), 1 / ring_period(b, 32)] for b in range(64)])
    error = np.max(np.abs(table / truth - 1))
    print(f"largest table error {error:.2e}")
    assert error < 1e-9
    assert fit.nearest_band(TARGET) == 21


def test_fit_table_falls_with_band_and_units():
    table = band_table.BandFit(ring_points(SETTINGS)).table()
    assert np.all(table[:, 0] > table[:, 1])
    assert table[0, 0] > 5e9 > 1.7e9 > table[63, 1]


def test_check_reads_the_miss_with_its_sign():
    fit = band_table.BandFit(ring_points(SETTINGS))
    truth = 1 / ring_period(20, 29)
    result = band_table.check(fit, 20, 29, truth - 10e6)
    spacing = (1 / ring_period(19, 29) - 1 / ring_period(21, 29)) / 2
    print(f"miss {result['miss_hz'] / 1e6:+.3f} MHz, {100 * result['miss_share']:+.2f}% of {spacing / 1e6:.2f} MHz")
    assert result["miss_hz"] == pytest.approx(10e6, abs=1e3)
    assert result["spacing_hz"] == pytest.approx(spacing, rel=1e-6)
    assert result["miss_share"] == pytest.approx(10e6 / spacing, rel=1e-4)


def test_check_refuses_a_point_of_the_fit():
    fit = band_table.BandFit(ring_points(SETTINGS))
    with pytest.raises(band_table.BandTableError):
        band_table.check(fit, 21, 0, 1 / ring_period(21, 0))


def test_weights_favour_the_window():
    # Bend the ring at the fast end, beyond what the form holds
    points = [(b, u, f * (1 + 0.004 * math.exp(-b / 4))) for b, u, f in ring_points(SETTINGS)]
    window = {(17, 0), (18, 32), (19, 0), (21, 32), (23, 0), (24, 32), (25, 0), (21, 0)}
    weights = [1.0 if (b, u) in window else 0.1 for b, u, _ in points]
    plain = band_table.BandFit(points)
    weighted = band_table.BandFit(points, weights=weights)
    print(f"window residual {plain.residual_hz(window) / 1e6:.3f} MHz plain, "
          f"{weighted.residual_hz(window) / 1e6:.3f} MHz weighted")
    assert weighted.residual_hz(window) < plain.residual_hz(window)


def test_fine_step_known_answer():
    kf = band_table.fine_step(1 / 300e-12, 1 / 314e-12, TARGET)
    print(f"Kf {kf / 1e6:.4f} MHz")
    assert kf == pytest.approx(TARGET**2 * 14e-12 / 32, rel=1e-9)
    assert kf == pytest.approx(4.48e6, rel=1e-3)


def test_fine_step_refuses_swapped_ends():
    with pytest.raises(band_table.BandTableError):
        band_table.fine_step(1 / 314e-12, 1 / 300e-12, TARGET)


def fake_ring_runs(actual_hz, decks_seen):
    """run_decks stand-in: a sine at the actual frequency, first rising at 0.31 of a period, to the deck's stop."""
    def run_decks(decks, folder):
        for name, deck in decks.items():
            words = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
            step, stop = float(words[1].rstrip("p")) * 1e-12, float(words[2].rstrip("n")) * 1e-9
            decks_seen.append((name, step, stop))
            band, units = int(name[1:3]), int(name[4:6])
            time = np.arange(0, stop, 0.5e-12)
            wave = 0.35 * (1 - np.cos(2 * np.pi * actual_hz[(band, units)] * time - 0.12 * np.pi))
            (Path(folder) / name).mkdir(parents=True, exist_ok=True)
            np.savetxt(Path(folder) / name / "ring.txt", np.column_stack([time, wave, time, wave]))
    return run_decks


def test_ring_runs_stop_at_their_margin_and_lengthen(monkeypatch, tmp_path):
    print("a fitted period runs 2.4 periods, a guess 2.99, and a ring slower than its guess runs again")
    actual = {(21, 0): 1 / 320e-12, (63, 32): 1 / 900e-12}
    seen = []
    monkeypatch.setattr(bench.spice, "run_decks", fake_ring_runs(actual, seen))
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}
    found = bench.ring_frequencies(env, tmp_path, {(21, 0): 320e-12})
    assert seen == [("b21f00", pytest.approx(2e-12, rel=1e-6, abs=0), pytest.approx(2.4 * 320e-12, rel=1e-6, abs=0))]
    assert found[(21, 0)] == pytest.approx(actual[(21, 0)], rel=1e-3)
    seen.clear()
    found = bench.ring_frequencies(env, tmp_path, {(63, 32): 600e-12}, held=bench.GUESS_PERIODS)
    assert [name for name, _, _ in seen] == ["b63f32", "b63f32"]
    assert [stop for _, _, stop in seen] == pytest.approx([2.99 * 600e-12, 2 * 2.99 * 600e-12], rel=1e-6, abs=0)
    assert seen[0][1] == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert found[(63, 32)] == pytest.approx(actual[(63, 32)], rel=1e-3)


def test_drift_runs_stop_where_each_ring_holds_its_period(monkeypatch, tmp_path):
    print("drift runs stop at 2.45 fitted periods, the slower supply run 10% later, and read each ring back")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    env = {"header": header, "netlist": "cells.spice", "vdd": 0.7, "temp": 25.0}
    actual = {"centre": 3.2e9, "supply_down": 2.94e9, "supply_up": 3.45e9, "temperature_down": 3.26e9,
              "temperature_up": 3.15e9}
    seen = []

    def run_decks(decks, folder):
        for name, deck in decks.items():
            seen.append((name, float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2]
                                     .rstrip("n")) * 1e-9))
            time = np.arange(0, seen[-1][1], 0.5e-12)
            vdd = drift_runs.settings(env)[name][0]
            wave = vdd / 2 * (1 - np.cos(2 * np.pi * actual[name] * time - 0.12 * np.pi))
            np.savetxt(Path(folder) / name / "ring.txt", np.column_stack([time, wave, time, wave]))

    monkeypatch.setattr(drift_runs.spice, "run_decks", run_decks)
    found = drift_runs.ring_runs(env, tmp_path, 21, 23, 1 / 3.2e9)
    stops = dict(seen)
    assert stops["centre"] == pytest.approx(2.45 / 3.2e9, rel=1e-6, abs=0)
    assert stops["supply_down"] == pytest.approx(1.1 * 2.45 / 3.2e9, rel=1e-6, abs=0)
    assert stops["temperature_up"] == pytest.approx(2.45 / 3.2e9, rel=1e-6, abs=0)
    for name, frequency in actual.items():
        assert found[name] == pytest.approx(frequency, rel=1e-3), name


@pytest.mark.parametrize("band, offsets, expected", [
    (21, (-4, -3, -2, 0, 2, 3, 4), [17, 18, 19, 21, 23, 24, 25]),
    (1, (-4, -3, -2, 0, 2, 3, 4), [0, 1, 2, 4, 6, 7, 8]),
    (62, (-4, -3, -2, 0, 2, 3, 4), [55, 56, 57, 59, 61, 62, 63]),
])
def test_window_stays_inside_the_bands(band, offsets, expected):
    assert band_table.window(band, offsets) == expected


def test_check_point_skips_taken_points():
    fit = band_table.BandFit(ring_points(SETTINGS))
    band, units = band_table.check_point(fit, [20, 22], TARGET)
    print(f"check point band {band}, {units} units at {fit.frequency(band, units) / 1e9:.4f} GHz")
    assert abs(fit.frequency(band, units) - TARGET) < fit.spacing_hz(band, units) / 32 * 2
    other = band_table.check_point(fit, [20, 22], TARGET, taken={(band, units)})
    assert other != (band, units)


@pytest.mark.parametrize("points", [
    [(21, 0, float("nan"))] + ring_points(SETTINGS[1:]),
    [(64, 0, 3e9)] + ring_points(SETTINGS[1:]),
    [(21, 40, 3e9)] + ring_points(SETTINGS[1:]),
    [(21, 0, -3e9)] + ring_points(SETTINGS[1:]),
    [(21, 0)] + ring_points(SETTINGS[1:]),
    ring_points(SETTINGS[:9]),
    ring_points([(21, units) for units in range(0, 33, 2)]),
    [],
])
def test_fit_refuses_garbled_points(points):
    with pytest.raises(band_table.BandTableError):
        band_table.BandFit(points)


def test_fit_refuses_mismatched_weights():
    with pytest.raises(band_table.BandTableError):
        band_table.BandFit(ring_points(SETTINGS), weights=[1.0] * 3)
    with pytest.raises(band_table.BandTableError):
        band_table.BandFit(ring_points(SETTINGS), weights=[0.0] * len(SETTINGS))


# Phase detector


@pytest.mark.parametrize("delta, code", [
    (ZERO - 1e-12, 0), (ZERO + 0.5 * STAGE, 1), (ZERO + 15.5 * STAGE, 16), (ZERO + 40 * STAGE, 32),
])
def test_model_code_known_answers(delta, code):
    assert phase_detector.model_code(delta, ZERO, STAGE) == code


@pytest.mark.parametrize("delta, code, later", [
    (-5e-12, 32, True), (-5e-12, 0, False), (5e-12, 0, False), (5e-12, 31, True), (60e-12, 7, False),
])
def test_captured_edge_known_answers(delta, code, later):
    assert phase_detector.captured_next_edge(delta, code, ZERO, STAGE, PERIOD) is later


@pytest.mark.parametrize("delta, code", [
    (-5e-12, 16), (-5e-12, 40), (-5e-12, float("nan")), (250e-12, 32),
])
def test_captured_edge_refuses_undecided_points(delta, code):
    with pytest.raises(phase_detector.PhaseDetectorError):
        phase_detector.captured_next_edge(delta, code, ZERO, STAGE, PERIOD)


def test_wrap_bracket_in_both_orders():
    points = [(-20e-12, True), (-8e-12, True), (4e-12, False), (50e-12, False)]
    assert phase_detector.wrap_bracket(points) == (-8e-12, 4e-12)
    assert phase_detector.wrap_bracket(points[::-1]) == (-8e-12, 4e-12)


@pytest.mark.parametrize("points", [
    [(-20e-12, True), (4e-12, False), (10e-12, True)],
    [(-20e-12, True), (-8e-12, True)],
    [(4e-12, False)],
    [(float("nan"), True), (4e-12, False)],
])
def test_wrap_bracket_refuses_contradictions(points):
    with pytest.raises(phase_detector.PhaseDetectorError):
        phase_detector.wrap_bracket(points)


def test_unwrap_known_answers():
    assert phase_detector.unwrap(308e-12, -4e-12, PERIOD) == pytest.approx(-4.5e-12, rel=1e-6, abs=0)
    assert phase_detector.unwrap(4e-12, 0.0, PERIOD) == pytest.approx(4e-12, rel=1e-6, abs=0)


def resampler(wrap, shift=4.4e-12):
    """Probe of an ideal phase detector: the first ring edge at or after the wrap is read."""
    runs = []

    def probe(deltas):
        results = []
        for requested in deltas:
            edge = requested + shift
            edge += PERIOD * math.ceil((wrap - edge) / PERIOD)
            results.append(((requested + shift) % PERIOD, phase_detector.model_code(edge, ZERO, STAGE)))
            runs.append(requested)
        return results

    return probe, runs


def known_points(wrap):
    return [(delta + 4.4e-12, phase_detector.model_code(delta + 4.4e-12, ZERO, STAGE))
            for delta in phase_detector.FIT_DELTAS]


@pytest.mark.parametrize("wrap", [-60e-12, -10e-12, -2e-12, 3e-12, 20e-12])
def test_find_wrap_brackets_the_step(wrap):
    probe, runs = resampler(wrap)
    low, high = phase_detector.find_wrap(probe, ZERO, STAGE, PERIOD, known_points(wrap))
    print(f"wrap {wrap * 1e12:+.1f} ps found between {low * 1e12:+.2f} and {high * 1e12:+.2f} ps in {len(runs)} runs")
    assert low < wrap <= high
    assert high - low < 7e-12
    assert len(runs) <= 8


def test_find_wrap_refuses_a_probe_that_never_takes_the_next_edge():
    def probe(deltas):
        return [(delta % PERIOD, 0) for delta in deltas]

    with pytest.raises(phase_detector.PhaseDetectorError):
        phase_detector.find_wrap(probe, ZERO, STAGE, PERIOD, known_points(0.0))


def test_find_wrap_refuses_missing_results():
    def probe(deltas):
        return []

    with pytest.raises(phase_detector.PhaseDetectorError):
        phase_detector.find_wrap(probe, ZERO, STAGE, PERIOD, known_points(0.0))


def test_phase_detector_deck_holds_the_stand_in_and_taps():
    env = {"header": Path("header.spice"), "netlist": Path("cells.spice")}
    deck = phase_detector.phase_detector_deck(env, 80e-12, band=21)
    assert "Xbuf0 ph0 clk0 vdda 0 clkbuf" in deck
    assert sum(1 for line in deck.splitlines() if line.startswith("meas tran tap")) == 32
    assert "set num_threads=1" in deck


# Printed figures of the loop


def typical_figures():
    corner = parameters.load(ROOT / "tests/cases/model_tt_0p70v_25c.json")
    return corner, figures.corner_figures(corner, surveys={"3p2ghz": [SimpleNamespace(lock_time_s=1.6e-6, fell=False)]})


def test_bench_prints_the_latency_and_both_gears_first(capsys):
    corner, results = typical_figures()
    bench.print_figures(results)
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    print("\n".join(lines[:6]))
    assert [line.split(" = ")[0] for line in lines[:6]] == list(bench.LOOP_FIGURES)
    assert len(printed) == len(lines) == len(results)
    assert float(printed["proportional_latency_cycles"]) == 3.5
    assert float(printed["integral_latency_cycles"]) == 5.5

    # Each gear's crossover and margin are those of the transfer at the corner's G
    gears = figures.register_gains()
    for prefix, gear in (("", "tracking"), ("acquisition_", "acquisition")):
        row = transfer.figures(corner.gain, gears[gear])
        assert float(printed[f"{prefix}crossover_mhz"]) == pytest.approx(row["crossover_mhz"], rel=1e-5)
        assert float(printed[f"{prefix}margin_deg"]) == pytest.approx(row["margin_deg"], rel=1e-5)
    assert float(printed["bandwidth_mhz"]) == pytest.approx(results["bandwidth_mhz"], rel=1e-5)


def test_bench_refuses_a_missing_loop_figure():
    _, results = typical_figures()
    del results["integral_latency_cycles"]
    with pytest.raises(ValueError, match="integral_latency_cycles"):
        bench.print_figures(results)


def test_bench_refuses_a_garbled_figure():
    _, results = typical_figures()
    results["margin_deg"] = "57.4"
    with pytest.raises(ValueError):
        bench.print_figures(results)
