"""Loop bench cycle count and code read-out"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/loop"))

import bench  # noqa: E402
from jujube.measure import MeasurementError  # noqa: E402
from jujube.spice import SimulationError  # noqa: E402


@pytest.mark.parametrize("entry, cycles", [(0, 23), (7, 30), (12, 35), (30, 53), (32, 55), (33, 55), (None, 55)])
def test_cycles_cover_entry_hold_and_spare(entry, cycles):
    print(f"entry {entry} runs {bench.run_cycles(entry)} cycles")
    assert bench.run_cycles(entry) == cycles


def test_negative_entry_fails():
    with pytest.raises(ValueError):
        bench.run_cycles(-1)


def cycle_log(rises_ps, codes):
    return {"rise_ps": np.asarray(rises_ps, dtype=float), "code": np.asarray(codes, dtype=float)}


def test_codes_follow_their_reference_edges():
    log = cycle_log([700.0, 3200.0, 5700.0], [10, 6, 3])
    edges = np.array([702e-12, 3198e-12, 5705e-12])
    assert bench.codes_at(log, edges).tolist() == [10, 6, 3]
    assert bench.codes_at(log, edges[::-1]).tolist() == [3, 6, 10]


def test_edge_with_no_logged_cycle_fails():
    log = cycle_log([700.0, 3200.0], [10, 6])
    with pytest.raises(MeasurementError):
        bench.codes_at(log, np.array([700e-12, 3200e-12, 5700e-12]))


# Model runs from the bench's fit

def slow_corner_record(first_count):
    """A fit like the slow corner's, where the chain spans more than a period."""
    return {"band": 21, "fine": 14, "fraction": 0.19, "kf_hz": 7.6e6, "stage_s": 11.54e-12, "zero_s": 7.7e-12,
            "offset": 16, "window": 3, "first_count": first_count, "corner": "ss_0p665v_105c",
            "registers": bench.logic_registers()}


def test_wrap_stays_at_zero_inside_a_period():
    record = dict(slow_corner_record(22), stage_s=7.5e-12, zero_s=13.1e-12)
    assert bench.model_wrap(record) == 0.0


def test_wrap_rises_past_the_earlier_edge():
    # count 27 is centred at 313.5 ps, 1.0 ps after the earlier ring edge
    wrap = bench.model_wrap(slow_corner_record(27))
    print(f"wrap {wrap * 1e12:.2f} ps")
    assert wrap == pytest.approx(1.0e-12 + 11.54e-12 / 2, abs=0.01e-12)


@pytest.mark.parametrize("first_count", [22, 27, 30])
def test_model_reads_the_first_code(first_count):
    codes = bench.model_codes(slow_corner_record(first_count), 10)
    print(f"first count {first_count}: {codes.tolist()}")
    assert codes[0] == first_count
    assert codes[-1] < first_count


def test_model_that_takes_the_earlier_edge_fails(monkeypatch):
    monkeypatch.setattr(bench, "model_wrap", lambda record: 0.0)
    with pytest.raises(MeasurementError, match="first code"):
        bench.model_codes(slow_corner_record(27), 10)


# Preset snapshot

PERIOD = 312.5e-12
VDD = 0.7


def write_phases(path, stop, first_stretch=0.0, phases=bench.PHASES, step=0.5e-12):
    """Eight ring phases 45 degrees apart, ph0 rising at 0.31 of a period, the first period stretched."""
    time = np.arange(0, stop, step)
    stretched = np.where(time < 1.31 * PERIOD, time * (1 - first_stretch), time - 1.31 * PERIOD * first_stretch)
    columns = []
    for k in range(phases):
        voltage = VDD / 2 * (1 + np.sin(2 * np.pi * (stretched / PERIOD - 0.31 - k / 8)))
        columns += [time, voltage]
    np.savetxt(path, np.column_stack(columns))


def test_snapshot_known_answer(tmp_path):
    print("snapshot of a 3.2 GHz ring with a stretched first period")
    path = tmp_path / "phases.txt"
    write_phases(path, 4.14 * PERIOD, first_stretch=0.01)
    voltages, period = bench.snapshot(path, VDD)
    print(f"period {period * 1e12:.3f} ps, ph2 at {voltages[2]:.3f} V")
    assert period == pytest.approx(PERIOD, rel=1e-4, abs=0)
    assert voltages[0] == pytest.approx(VDD / 2, abs=2e-3)
    assert voltages[2] == pytest.approx(0.0, abs=2e-3)
    assert voltages[6] == pytest.approx(VDD, abs=2e-3)


def test_snapshot_of_a_long_run_keeps_the_last_three_periods(tmp_path):
    print("a 2.5 ns run averages its last three periods")
    path = tmp_path / "phases.txt"
    write_phases(path, 2.5e-9, first_stretch=0.05)
    assert bench.snapshot(path, VDD)[1] == pytest.approx(PERIOD, rel=1e-4, abs=0)


def test_snapshot_with_too_few_periods_fails(tmp_path):
    path = tmp_path / "phases.txt"
    write_phases(path, 2.9 * PERIOD)
    with pytest.raises(MeasurementError):
        bench.snapshot(path, VDD)


def test_snapshot_of_a_missing_or_short_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench.snapshot(tmp_path / "phases.txt", VDD)
    path = tmp_path / "phases.txt"
    write_phases(path, 4.14 * PERIOD, phases=7)
    with pytest.raises(MeasurementError):
        bench.snapshot(path, VDD)


# Aim runs

def tap_wave(late_rise, count, settle_count=None, stop=1.2e-9, step=1e-12):
    """Late rising at late_rise and taps latching `count` 30 ps later, after passing `settle_count`."""
    time = np.arange(0, stop, step)
    late = np.where(time >= late_rise, VDD, 0.0)
    taps = np.zeros((time.size, bench.TAPS))
    early = settle_count if settle_count is not None else count
    for k in range(bench.TAPS):
        taps[:, k] = np.where(time >= late_rise - 50e-12, VDD if k < early else 0.0, 0.0)
        taps[time >= late_rise + 30e-12, k] = VDD if k < count else 0.0
    return time, late, taps


def test_tap_code_reads_after_the_latch():
    print("taps that pass 23 ones read 27 after they latch")
    time, late, taps = tap_wave(0.9e-9, 27, settle_count=23)
    assert bench.tap_code(time, late, taps, 0.7e-9, VDD) == 27
    time, late, taps = tap_wave(0.9e-9, 5, settle_count=9)
    assert bench.tap_code(time, late, taps, 0.7e-9, VDD) == 5


def test_tap_code_ignores_late_before_the_edge():
    print("a start-up pulse of Late before the reference edge is not read")
    time, late, taps = tap_wave(0.9e-9, 27)
    late[(time > 2e-12) & (time < 18e-12)] = VDD
    taps[time < 0.5e-9] = VDD
    assert bench.tap_code(time, late, taps, 0.7e-9, VDD) == 27


def test_tap_code_of_a_run_that_ends_first_is_none():
    time, late, taps = tap_wave(1.15e-9, 27)
    assert bench.tap_code(time, late, taps, 0.7e-9, VDD) is None
    time, late, taps = tap_wave(0.5e-9, 27)
    assert bench.tap_code(time, late, taps, 0.7e-9, VDD) is None


def test_garbled_taps_fail():
    time, late, taps = tap_wave(0.9e-9, 20)
    taps[:, 25:28] = VDD
    with pytest.raises(ValueError):
        bench.tap_code(time, late, taps, 0.7e-9, VDD)


def test_ring_edge_seen_and_extrapolated():
    print("ring edges at 191.6 ps plus whole periods")
    edges = 191.6e-12 + PERIOD * np.arange(3)
    assert bench.ring_edge(edges, PERIOD, 0.4e-9) == pytest.approx(edges[1], rel=1e-6, abs=0)
    assert bench.ring_edge(edges, PERIOD, 0.6e-9) == pytest.approx(edges[2], rel=1e-6, abs=0)
    assert bench.ring_edge(edges, PERIOD, 0.9e-9) == pytest.approx(edges[2] + PERIOD, rel=1e-6, abs=0)
    assert bench.ring_edge(edges, PERIOD, 1.6e-9) == pytest.approx(edges[2] + 3 * PERIOD, rel=1e-6, abs=0)
    with pytest.raises(MeasurementError):
        bench.ring_edge(np.array([]), PERIOD, 0.4e-9)


def test_placed_edge_takes_the_edge_near_three_periods():
    print("the delta before the ring edge after 2.5 periods, and one period on when that starts too early")
    edges = 191.6e-12 + PERIOD * np.arange(3)
    assert bench.placed_edge(edges, PERIOD, 144e-12) == pytest.approx(191.6e-12 + 2 * PERIOD - 144e-12, rel=1e-6, abs=0)
    late = 5e-12 + PERIOD * np.arange(1, 4)
    assert bench.placed_edge(late, PERIOD, 300e-12) == pytest.approx(5e-12 + 3 * PERIOD - 300e-12, rel=1e-6, abs=0)
    assert bench.placed_edge(late, PERIOD, 2.2 * PERIOD) == pytest.approx(5e-12 + 4 * PERIOD - 2.2 * PERIOD, rel=1e-6, abs=0)


class FakeLoop:
    """Aim runs of a ring whose phase and code offset differ from the stand-in's."""

    def __init__(self, shift, zero, stage, saturate=False):
        self.shift, self.zero, self.stage, self.saturate = shift, zero, stage, saturate
        self.edges = []

    def run_deck(self, deck, folder, name="run", **_):
        first_edge = None
        for line in deck.splitlines():
            if line.startswith("Vref "):
                first_edge = float(line.split()[5]) + 50e-12
            if line.startswith("tran "):
                stop = float(line.split()[2].rstrip("n")) * 1e-9
        self.edges.append(first_edge)
        time = np.arange(0, stop, 1e-12)
        ph0 = VDD / 2 * (1 + np.sin(2 * np.pi * ((time - self.shift) / PERIOD)))
        ring = self.shift + PERIOD * np.ceil((first_edge - self.shift) / PERIOD)
        count = int(np.clip(np.floor((ring - first_edge - self.zero) / self.stage) + 1, 0, 32))
        if self.saturate:
            count = 32
        _, late, taps = tap_wave(ring + 40e-12, count, stop=stop)
        np.savetxt(Path(folder) / "aim_wave.txt",
                   np.column_stack(sum(([time, column] for column in [ph0, late, *taps.T]), [])))
        return {}


def aim_with(monkeypatch, tmp_path, loop, zero, stage):
    monkeypatch.setattr(bench.spice, "run_deck", loop.run_deck)
    monkeypatch.setattr(bench.cosim, "build", lambda folder, parameters: Path(folder).mkdir(parents=True)
                        or Path(folder) / "loop_logic.vvp")
    env = {"vdd": VDD, "header": "h.spice", "netlist": "n.spice"}
    fit = {"band": 48, "fine": 10, "fraction": 0.243}
    return bench.aim(env, tmp_path, fit, [0.0] * bench.PHASES, PERIOD, zero, stage, {})


def test_aim_lands_a_shifted_ring_in_the_second_run(monkeypatch, tmp_path):
    print("a ring 120 ps early and a code offset of two stages")
    loop = FakeLoop(shift=191.6e-12 - PERIOD, zero=8.4e-12 - 2 * 5.45e-12, stage=5.2e-12)
    first_edge, code = aim_with(monkeypatch, tmp_path, loop, 8.4e-12, 5.45e-12)
    print(f"runs at {[f'{edge * 1e12:.1f}' for edge in loop.edges]} ps, code {code}")
    assert len(loop.edges) == 2
    assert bench.STEP_LOW <= code <= bench.STEP_HIGH
    assert abs(code - bench.STEP_CODES) <= 1
    assert first_edge == pytest.approx(loop.edges[-1], abs=0.01e-12)


def test_aim_lands_a_ring_in_phase_in_one_run(monkeypatch, tmp_path):
    loop = FakeLoop(shift=0.0, zero=8.4e-12, stage=5.45e-12)
    first_edge, code = aim_with(monkeypatch, tmp_path, loop, 8.4e-12, 5.45e-12)
    assert len(loop.edges) == 1
    assert code in (bench.STEP_CODES, bench.STEP_CODES + 1)


def test_aim_that_never_lands_fails(monkeypatch, tmp_path):
    loop = FakeLoop(shift=0.0, zero=8.4e-12, stage=5.45e-12, saturate=True)
    with pytest.raises(MeasurementError, match="not placed"):
        aim_with(monkeypatch, tmp_path, loop, 8.4e-12, 5.45e-12)
    assert len(loop.edges) == 2 * bench.AIM_RUNS


def test_aim_takes_a_step_below_the_offset_when_a_step_above_is_past_the_wrap(monkeypatch, tmp_path):
    print("13 ps stages from 25 ps read at most 23 within a period, so +10 is out of reach and -10 is taken")
    loop = FakeLoop(shift=0.0, zero=25e-12, stage=13.04e-12)
    first_edge, code = aim_with(monkeypatch, tmp_path, loop, 25e-12, 13.04e-12)
    assert -bench.STEP_HIGH <= code <= -bench.STEP_LOW
    assert len(loop.edges) > bench.AIM_RUNS
    assert first_edge == pytest.approx(loop.edges[-1], abs=0.01e-12)


@pytest.mark.parametrize("fine, reused", [(10, True), (11, True), (9, False), (12, False)])
def test_preset_reuses_a_refine_run_only_at_a_count_it_ran(monkeypatch, tmp_path, fine, reused):
    print(f"refine ran fine 10 and 11; fine {fine} {'reuses its run' if reused else 'runs its own preset'}")
    for count in (9, 10, 11, 12):
        (tmp_path / "refine" / f"fine{count}").mkdir(parents=True)
        write_phases(tmp_path / "refine" / f"fine{count}" / "phases.txt", 4.14 * PERIOD)
    runs = []
    monkeypatch.setattr(bench, "preset_snapshot", lambda env, folder, band, count: runs.append(count) or ([], 0.0))
    bench.refined_preset({"vdd": VDD}, tmp_path, {"band": 48, "fine": fine, "refined": (10, 11)})
    assert runs == ([] if reused else [fine])


# Refine runs

KF = 4.6e6


def fine_hz(count, centre=22.81):
    """Ring frequency at a fine count, falling KF a count and crossing 3.2 GHz at `centre` units."""
    return 3.2e9 + (centre - count) * KF


def test_refine_pair_interpolates_inside_the_pair():
    print("3.2 GHz at 22.81 units lies between fine 22 and 23")
    units, step, following = bench.refine_pair({22: fine_hz(22), 23: fine_hz(23)}, 22, 3.2e9)
    assert units == pytest.approx(22.81)
    assert step == pytest.approx(KF)
    assert following is None


@pytest.mark.parametrize("low, following", [(23, 22), (21, 22), (20, 21)])
def test_refine_pair_walks_towards_the_target(low, following):
    print(f"fine {low} and {low + 1} leave 22.81 units outside, so the next pair starts at {following}")
    units, _, found = bench.refine_pair({low: fine_hz(low), low + 1: fine_hz(low + 1)}, low, 3.2e9)
    assert units == pytest.approx(22.81)
    assert found == following


@pytest.mark.parametrize("low, centre", [(0, -0.4), (31, 32.3)])
def test_refine_pair_stops_at_the_ends_of_the_bank(low, centre):
    frequencies = {low: fine_hz(low, centre), low + 1: fine_hz(low + 1, centre)}
    assert bench.refine_pair(frequencies, low, 3.2e9)[2] is None


@pytest.mark.parametrize("high_hz", [fine_hz(22), fine_hz(22) + 1e6, float("nan")])
def test_refine_pair_that_does_not_fall_fails(high_hz):
    with pytest.raises(MeasurementError):
        bench.refine_pair({22: fine_hz(22), 23: high_hz}, 22, 3.2e9)


class FakeRing:
    """Refine runs of a ring crossing 3.2 GHz at `centre` fine units."""

    def __init__(self, centre):
        self.centre = centre
        self.counts = []

    def run_decks(self, decks, folder, **_):
        for name, deck in decks.items():
            count = int(deck.splitlines()[0].split()[-1])
            self.counts.append(count)
            period = 1 / fine_hz(count, self.centre)
            time = np.arange(0, 1.3e-9, 0.5e-12)
            voltage = VDD / 2 * (1 + np.sin(2 * np.pi * (time / period - 0.31)))
            (Path(folder) / name).mkdir(parents=True, exist_ok=True)
            np.savetxt(Path(folder) / name / "ring.txt", np.column_stack([time, voltage, voltage]))
        return {}


@pytest.mark.parametrize("searched, centre, counts", [
    (22, 22.81, [22, 23]),
    (23, 22.81, [23, 24, 22]),
    (21, 22.81, [21, 22, 23]),
    (20, 22.81, [20, 21, 22, 23]),
])
def test_refine_ends_on_a_pair_that_ran_around_the_target(monkeypatch, tmp_path, searched, centre, counts):
    print(f"search at fine {searched}, target at {centre} units: runs {counts}")
    ring = FakeRing(centre)
    monkeypatch.setattr(bench.spice, "run_decks", ring.run_decks)
    fit = bench.refine({"vdd": VDD, "header": "h.spice", "netlist": "n.spice"}, tmp_path,
                       {"band": 21, "fine": searched, "fraction": 0.1}, 3.2e9)
    assert ring.counts == counts
    assert fit["fine"] == 22 and fit["fraction"] == pytest.approx(0.81, abs=2e-3)
    assert fit["kf_hz"] == pytest.approx(KF, rel=1e-3)
    assert fit["fine"] in fit["refined"]


def test_refine_stops_walking_after_its_limit(monkeypatch, tmp_path):
    print(f"a target seven counts away is extrapolated after {bench.REFINE_WALKS} walks")
    ring = FakeRing(15.5)
    monkeypatch.setattr(bench.spice, "run_decks", ring.run_decks)
    fit = bench.refine({"vdd": VDD, "header": "h.spice", "netlist": "n.spice"}, tmp_path,
                       {"band": 21, "fine": 22, "fraction": 0.1}, 3.2e9)
    assert ring.counts == [22, 23, 21, 20]
    assert fit["fine"] + fit["fraction"] == pytest.approx(15.5, abs=0.01)
    assert fit["fine"] not in fit["refined"]


def test_far_start_reads_both_settings_or_neither():
    assert bench.far_start({}) == (None, None)
    targets, cycles = bench.far_start({"JUJUBE_LOOP_STEP": "-14", "JUJUBE_LOOP_CYCLES": "72"})
    print(f"far start: {targets}, {cycles} cycles")
    assert targets == ((-14, -15, -13),) and cycles == 72
    for environ in ({"JUJUBE_LOOP_STEP": "-14"}, {"JUJUBE_LOOP_STEP": "x", "JUJUBE_LOOP_CYCLES": "72"},
                    {"JUJUBE_LOOP_STEP": "17", "JUJUBE_LOOP_CYCLES": "72"},
                    {"JUJUBE_LOOP_STEP": "0", "JUJUBE_LOOP_CYCLES": "72"},
                    {"JUJUBE_LOOP_STEP": "9", "JUJUBE_LOOP_CYCLES": "0"}):
        with pytest.raises(MeasurementError):
            bench.far_start(environ)


def test_aim_takes_a_far_step_below_the_offset(monkeypatch, tmp_path):
    loop = FakeLoop(shift=0.0, zero=8.4e-12, stage=5.45e-12)
    monkeypatch.setattr(bench.spice, "run_deck", loop.run_deck)
    monkeypatch.setattr(bench.cosim, "build", lambda folder, parameters: Path(folder).mkdir(parents=True)
                        or Path(folder) / "loop_logic.vvp")
    env = {"vdd": VDD, "header": "h.spice", "netlist": "n.spice"}
    fit = {"band": 48, "fine": 10, "fraction": 0.243}
    first_edge, code = bench.aim(env, tmp_path, fit, [0.0] * bench.PHASES, PERIOD, 8.4e-12, 5.45e-12, {},
                                 targets=((-14, -15, -13),))
    print(f"far step read {code:+d} codes")
    assert -15 <= code <= -13


@pytest.mark.parametrize("lock, edges", [
    ([0, 0, 1, 1, 1, 0, 0, 1], (2, 5)),
    ([0, 0, 0, 1, 1, 1, 1, 1], (3, None)),
    ([1, 1, 0, 0, 0, 0, 0, 0], (0, 2)),
    ([0, 0, 0, 0, 0, 0, 0, 0], (None, None)),
])
def test_lock_edges_find_the_first_rise_and_the_fall_after_it(lock, edges):
    assert bench.lock_edges({"lock": np.array(lock, dtype=float)}) == edges
