"""Loop of the model: prescaler count, DSM, phase step and lock from reset"""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import figures, loop, parameters, tdc
from model import logic as logic_twin
from model.dco import Dco
from model.transfer import Gains

EXAMPLE = Path(__file__).parent / "cases/model_example.json"
TYPICAL = Path(__file__).parent / "cases/model_tt_0p70v_25c.json"
REFERENCE_PERIOD = 2.5e-9
STAGE = 7.41e-12


def fitted(gain, units=16.0, band=20):
    """A short fit whose fine step gives exactly G codes a unit at the target."""
    kf = gain * 3.2e9 * STAGE / REFERENCE_PERIOD
    return loop.parameters_from_fit(band, units, kf, STAGE, 0.0, "tt_0p70v_25c", "test case, not a simulation")


# Prescaler count

def ring_edges(period, offset_cycles, start_phase, cycles):
    """Ring rising edges inside a window of reference cycles, counted one by one."""
    edges = (np.arange(-2, int(cycles * REFERENCE_PERIOD / period) + 4) - start_phase) * period
    opening = offset_cycles * period
    return int(np.count_nonzero((edges > opening) & (edges <= cycles * REFERENCE_PERIOD + opening)))


@pytest.mark.parametrize("frequency", [3.2e9 * 1.03, 3.2e9 * 0.97, 3.2e9 + 1e6, 2.8e9])
@pytest.mark.parametrize("offset, start", [(0.0, 0.3), (0.7, 0.9), (0.25, 0.0)])
def test_prescaler_counts_a_window(frequency, offset, start):
    period = 1 / frequency
    prescaler = loop.Prescaler(offset)
    phase = start
    total = 0
    for _ in range(32):
        following = phase + REFERENCE_PERIOD / period
        total += prescaler.run(True, phase, following)
        phase = following
    expected = ring_edges(period, offset, start, 32) // 8
    print(f"{frequency / 1e9:.4f} GHz, offset {offset}: count {total}, by edges {expected}")
    assert total == expected
    assert prescaler.run(False, phase, phase + 8) == 0 and prescaler.released is None


def test_prescaler_resolves_one_ring_cycle():
    # 256 ring edges in a 32-cycle window read 32, and 8 more read 33, wherever the window opens
    for frequency, count in ((3.2e9, 32), (3.3e9, 33), (3.1e9, 31)):
        for offset in np.linspace(0, 0.95, 7):
            prescaler = loop.Prescaler(offset)
            phase = 0.13
            total = 0
            for _ in range(32):
                total += prescaler.run(True, phase, phase + REFERENCE_PERIOD * frequency)
                phase += REFERENCE_PERIOD * frequency
            assert total == count, f"{frequency} Hz at offset {offset}"


# DSM inside the logic

@pytest.mark.parametrize("dither, units", [(1, 14.375), (1, 14.0), (0, 14.375)])
def test_dsm_mean_is_its_fraction(dither, units):
    values = loop.preset_registers(20, units, registers={"control": dither << 3})
    logic = logic_twin.Logic(values)
    centre = tdc.Tdc(STAGE, 0.0, 0.0).pattern(loop.TDC_OFFSET)

    # Give the ratio count one count clock edge a cycle, as a ring at eight times the reference does
    thermometer, count_edges = [], 0
    for edge in range(4097):
        out = logic.step(centre if edge else None, count_edges)
        thermometer.append(loop.units_of(out["fine"]))
        count_edges = int(out["presc_en"])
    assert not out["band_fail"]
    mean = np.mean(thermometer[1:])
    expected = units if dither else math.floor(units)
    print(f"dither {dither}, word {units}: mean {mean:.5f} units over 4096 cycles")
    assert mean == pytest.approx(expected, abs=2 / 4096)
    assert set(thermometer[1:]) <= {math.floor(units), math.ceil(units)}


# Phase step

# Edges from a TDC read to the ring's first cycle at the word it moves: the decode register, the filter
# stage, the output stage and the edge that applies the word
LOOP_DELAY = 4


def solved_codes(step, product, cycles, delay=LOOP_DELAY):
    """Codes of x(n+d) = x(n+d-1) - G Kp code(n), x(0) .. x(d-1) = step, with code(n) = floor(x(n) + 1/2)."""
    phase = [float(step)] * delay
    while len(phase) < cycles:
        phase.append(phase[-1] - product * math.floor(phase[-delay] + 0.5))
    return np.array([math.floor(value + 0.5) for value in phase[:cycles]])


def linear_entry(step, product, window, delay=LOOP_DELAY):
    """First n from which x(n+d) = x(n+d-1) - G Kp x(n), unrounded, stays within the window."""
    phase = [float(step)] * delay
    while len(phase) < 400:
        phase.append(phase[-1] - product * phase[-delay])
    outside = [n for n, value in enumerate(phase) if abs(value) > window]
    if outside[-1] == len(phase) - 1:
        raise AssertionError("linear loop never enters")
    return outside[-1] + 1


def test_linear_entry_of_a_known_loop():
    # With one edge of delay the loop is x(n+1) = 0.5 x(n), which halves 10 to 2.5 on the third edge
    assert linear_entry(10, 0.5, 3, delay=1) == 2
    assert linear_entry(-10, 0.5, 3, delay=1) == 2
    assert solved_codes(10, 0.5, 4, delay=1).tolist() == [10, 5, 3, 1]


PROPORTIONAL_ONLY = {"iir": 0x00, "tracking": 0x0F00}


@pytest.mark.parametrize("step", [10, -10])
def test_phase_step_of_a_solved_loop(step):
    # G = 0.2 and Kp = 1 with no IIR and a negligible integral: z^4 - z^3 + 0.2, roots of magnitude 0.851
    # and 0.526. The bank switches on the reference edge, so the rest of the ring cycle that the TDC reads
    # already runs at the new period, which puts the model up to a few tenths of a code ahead.
    result = loop.phase_step(fitted(0.2), 16 + step, 40, registers=PROPORTIONAL_ONLY)
    expected = solved_codes(step, 0.2, 40)
    print(f"step {step:+d}: model {result.codes[:16].tolist()}")
    print(f"          solved {expected[:16].tolist()}")
    assert result.counts[0] == 16 + step
    assert np.array_equal(result.codes[:LOOP_DELAY + 1], expected[:LOOP_DELAY + 1])
    assert np.all(np.abs(result.codes - expected) <= 1)
    entry = linear_entry(step, 0.2, loop.WINDOW)
    print(f"          enters at {result.entry()}, linear loop {entry}")
    assert abs(result.entry() - entry) <= 1


def test_phase_step_catches_a_doubled_gain():
    # Four edges of delay put G Kp = 0.4 close to the stability limit (roots of magnitude 0.978), so the
    # doubled gain rings and enters later, which takes a longer run to see
    normal = loop.phase_step(fitted(0.2), 26, 80, registers=PROPORTIONAL_ONLY).entry()
    doubled = loop.phase_step(fitted(0.4), 26, 80, registers=PROPORTIONAL_ONLY).entry()
    print(f"entry at G 0.2: {normal}, at G 0.4: {doubled}")
    assert doubled >= normal + 2


def test_step_sizes_the_transistor_run():
    corner = parameters.load(EXAMPLE)
    entry = loop.cycles_to_enter(corner, 26)
    print(f"example corner: a +10 code step stays in the window from cycle {entry}")
    assert 5 <= entry <= 40
    assert loop.transistor_cycles(corner, 26) == entry + 25


def test_fit_parameters_hold_the_gain():
    corner = fitted(0.47, units=14.19, band=21)
    assert corner.gain == pytest.approx(0.47)
    assert corner.dco_fit == {"band": 21, "units": 14.19}
    result = loop.phase_step(corner, 26, 3)
    assert (result.band, result.fine_units) == (21, 14.19)


def test_resampler_wrap_in_the_loop():
    # A ring edge 10 ps before the reference edge is taken only when the wrap lies before it
    for wrap, count in ((-20e-12, 3), (0.0, 32)):
        corner = loop.parameters_from_fit(20, 16.0, 4.46e6, STAGE, -25e-12, "tt_0p70v_25c", "test case",
                                          wrap_s=wrap)
        first = loop.Loop(corner, loop.preset_registers(20, 16.0), first_delta_s=-10e-12).step()
        print(f"wrap {wrap * 1e12:+.0f} ps: delta {first.delta_s * 1e12:.1f} ps, count {first.count}")
        assert first.count == count
    assert first.delta_s == pytest.approx(-10e-12 + 312.5e-12, abs=0.01e-12)


def test_bad_step_fails():
    corner = parameters.load(EXAMPLE)
    for first, cycles in ((33, 10), (-1, 10), (26, 0)):
        with pytest.raises(loop.LoopError):
            loop.phase_step(corner, first, cycles)


# Lock from reset

def test_starts_cover_both_signs():
    starts = loop.lock_starts()
    shifts = np.array([start.grid_shift for start in starts])
    assert len(starts) >= 32
    assert shifts.min() < -0.4 and shifts.max() > 0.4 and np.count_nonzero(shifts > 0) == len(starts) // 2
    assert loop.lock_starts() == starts
    with pytest.raises(loop.LoopError):
        loop.lock_starts(16)


def test_lock_from_reset_on_the_example():
    corner = parameters.load(EXAMPLE)
    runs = figures.lock_survey(corner)
    times = np.array([run.lock_time_s for run in runs]) * 1e6
    errors = np.array([run.search_error_hz for run in runs])
    print(f"{len(runs)} starts: worst {times.max():.3f} us, median {np.median(times):.3f} us, "
          f"search left {errors.min() / 1e6:+.1f} to {errors.max() / 1e6:+.1f} MHz")
    assert np.all(np.isfinite(times))
    assert (errors > 0).any() and (errors < 0).any()
    assert 1.2 < times.max() < 3.0


def test_locked_ring_passes_the_ratio_count():
    # The example with a 9.42 ps stage (G 0.37): start 36 locks its phase 130 ps after the reference
    # edge, and its release offset of 0.42 cycle puts the prescaler's release 2 ps before a ring edge
    corner = dataclasses.replace(parameters.load(EXAMPLE), stage_s=9.42e-12)
    run = loop.lock_from_reset(corner, loop.lock_starts()[36])
    counted = sum(cycle.count_edges for cycle in run.cycles[-34:])
    print(f"start 36: band_fail {run.band_fail}, last window counted {counted}")
    assert run.lock_edge is not None and not run.band_fail


def test_lock_from_reset_holds_past_its_rise():
    corner = parameters.load(TYPICAL)
    start = loop.lock_starts()[0]
    run = loop.lock_from_reset(corner, start, hold=loop.HOLD_CHECK_CYCLES)
    locks = [cycle.lock for cycle in run.cycles]
    print(f"start 0: lock at edge {run.lock_edge}, fall {run.fall_edge}, last edge {run.cycles[-1].edge}")
    assert run.lock_edge is not None and not run.band_fail
    assert not run.fell and run.fall_edge is None
    assert run.cycles[-1].edge == run.lock_edge + loop.HOLD_CHECK_CYCLES
    assert all(locks[run.lock_edge:]) and not any(locks[:run.lock_edge])

    # Without a hold the run ends on the rise
    plain = loop.lock_from_reset(corner, start)
    assert plain.lock_edge == run.lock_edge and plain.cycles[-1].edge == run.lock_edge and not plain.fell


def test_lock_from_reset_notes_a_fall():
    # An IIR shift of 7, which the iir register refuses, lags the locked loop until it rings out of the window
    assert not logic_twin.Registers().allowed(logic_twin.Registers.IIR, 0x07)
    corner = parameters.load(TYPICAL)

    # From the fourth start the lagging loop never declares lock, so no fall is noted
    run = loop.lock_from_reset(corner, loop.lock_starts()[3], registers={"iir": 0x07}, hold=loop.HOLD_CHECK_CYCLES)
    print(f"iir 0x07, start 3: lock at edge {run.lock_edge}, fall {run.fall_edge}, band_fail {run.band_fail}")
    assert run.lock_edge is None and not run.fell and not run.band_fail

    # From the first it locks, and lock falls within the held cycles
    run = loop.lock_from_reset(corner, loop.lock_starts()[0], registers={"iir": 0x07}, hold=loop.HOLD_CHECK_CYCLES)
    print(f"iir 0x07, start 0: lock at edge {run.lock_edge}, fall {run.fall_edge}, band_fail {run.band_fail}")
    assert run.lock_edge is not None and not run.band_fail
    assert run.fell and run.lock_edge < run.fall_edge < run.lock_edge + loop.HOLD_CHECK_CYCLES
    assert run.cycles[-1].edge == run.fall_edge and not run.cycles[-1].lock
    assert all(cycle.lock for cycle in run.cycles[run.lock_edge:run.fall_edge])


def fake_run(microseconds):
    edge = round(microseconds * 1e-6 / REFERENCE_PERIOD - loop.RESET_LEAD)
    return loop.LockRun(start=loop.Start(), lock_edge=edge, band_fail=False,
                        reference_period_s=REFERENCE_PERIOD, search_error_hz=0.0)


def test_worst_lock_time_in_either_order():
    corner = parameters.load(EXAMPLE)
    short, long = fake_run(1.0), fake_run(2.5)
    for runs in ([short, long], [long, short]):
        result = figures.corner_figures(corner, surveys={"3p2ghz": runs})
        assert result["lock_time_us"] == pytest.approx(long.lock_time_s * 1e6)
    failed = loop.LockRun(start=loop.Start(), lock_edge=None, band_fail=True, reference_period_s=REFERENCE_PERIOD,
                          search_error_hz=None)
    result = figures.corner_figures(corner, surveys={"3p2ghz": [short, failed]})
    assert math.isinf(result["lock_time_us"]) and result["lock_failures"] == 1

    # The worst over every survey, in either order of the surveys
    for surveys in ({"2p8ghz": [long], "3p2ghz": [short]}, {"3p2ghz": [short], "2p8ghz": [long]}):
        result = figures.corner_figures(corner, surveys=surveys)
        assert result["lock_time_us"] == pytest.approx(long.lock_time_s * 1e6)
        assert result["lock_time_3p2ghz_us"] == pytest.approx(short.lock_time_s * 1e6)
        assert result["lock_starts"] == 2


def test_lock_drops_count_the_runs_that_fell():
    corner = parameters.load(EXAMPLE)
    held, fell = fake_run(1.0), fake_run(1.2)
    fell.fall_edge = fell.lock_edge + 40
    for surveys in ({"2p8ghz": [held, fell], "3p2ghz": [held]}, {"2p8ghz": [held], "3p2ghz": [fell, held]}):
        result = figures.corner_figures(corner, surveys=surveys)
        assert result["lock_drops"] == 1
        assert sum(result[name] for name in ("lock_drops_2p8ghz", "lock_drops_3p2ghz")) == 1


def test_empty_survey_is_refused():
    corner = parameters.load(EXAMPLE)
    for surveys in ({}, {"3p2ghz": []}):
        with pytest.raises(ValueError):
            figures.corner_figures(corner, surveys=surveys)


def test_corner_figures_of_the_example():
    corner = parameters.load(EXAMPLE)
    result = figures.corner_figures(corner, surveys={"3p2ghz": [fake_run(1.6)]})
    print(", ".join(f"{name} {value:.4g}" for name, value in result.items()))
    assert result["gain_codes_per_unit"] == pytest.approx(0.4702, abs=1e-4)
    assert result["tdc_span_periods"] == pytest.approx(0.7588, abs=1e-4)
    assert 3.0 < result["bandwidth_mhz"] < 20.0 and result["peaking_db"] < 2.0
    assert set(result) >= {"bandwidth_mhz", "peaking_db", "lock_time_us", "tdc_span_periods"}


def test_register_gains_follow_the_registers():
    gears = figures.register_gains({"tracking": 0x0953, "iir": 0x0011})
    assert gears["tracking"] == Gains(3, 9, 5, 1, 1)
    assert gears["acquisition"] == Gains(3, 8, 4, 1, 1)


# Disturbances from lock

def ring_frequency(cycles):
    """Mean ring frequency over whole reference cycles."""
    return float(np.mean([1.0 / cycle.period_s for cycle in cycles]))


@pytest.mark.parametrize("name", ["reference_up_2pct", "reference_down_2pct", "phase_jump_half"])
def test_disturbed_run_relocks(name):
    corner = parameters.load(TYPICAL)
    disturbance = {item.name: item for item in loop.DISTURBANCES}[name]
    run = loop.disturbed_run(corner, disturbance)
    after = run.cycles[run.disturbed_edge:]
    states = {cycle.state for cycle in after}
    frequency = ring_frequency(run.cycles[-500:])
    expected = corner.target_hz * (1 + disturbance.reference_step)
    print(f"{name}: lock {run.lock_edge}, disturbed {run.disturbed_edge}, held from {run.held_edge}, "
          f"relock {run.relock_time_s * 1e9:.1f} ns, ring {frequency / 1e9:.5f} GHz against {expected / 1e9:.5f}")
    assert run.dropped and not run.band_fail and run.held_edge is not None
    assert not any(cycle.band_fail for cycle in after)

    # Relock through the frequency gear and the pair measure
    assert {logic_twin.Sequencer.FREQUENCY, logic_twin.Sequencer.MEASURE} <= states

    # Lock rises on the held edge and stays up to the end
    assert not run.cycles[run.held_edge - 1].lock and all(cycle.lock for cycle in run.cycles[run.held_edge:])
    assert run.cycles[-1].edge == run.held_edge + loop.HOLD_CHECK_CYCLES
    period = corner.reference_period_s / (1 + disturbance.reference_step)
    assert run.relock_time_s == pytest.approx((run.held_edge - run.disturbed_edge) * period, rel=1e-12, abs=0)
    assert run.relock_time_s > 0
    assert frequency == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("step", [1e-5, -1e-5])
def test_disturbance_that_keeps_lock_relocks_in_no_time(step):
    corner = parameters.load(TYPICAL)
    run = loop.disturbed_run(corner, loop.Disturbance("reference_tiny", reference_step=step))
    print(f"step {step:+g}: held from {run.held_edge}, disturbed {run.disturbed_edge}, code error {run.code_error}")
    assert not run.dropped and not run.band_fail
    assert run.held_edge == run.disturbed_edge and run.relock_time_s == 0.0
    assert all(cycle.lock for cycle in run.cycles[run.lock_edge:])
    assert run.cycles[-1].edge == run.disturbed_edge + loop.HOLD_CHECK_CYCLES
    assert run.code_error <= loop.WINDOW


# Locked band steps

@pytest.mark.parametrize("direction", [1, -1])
def test_band_step_run_takes_one_locked_step(direction):
    corner = parameters.load(TYPICAL)
    run = loop.band_step_run(corner, direction)
    after = run.cycles[run.lock_edge:]
    moves = [(before, now) for before, now in zip(after, after[1:]) if now.band != before.band]
    print(f"direction {direction:+d}: bands {run.band_before} to {run.band_after}, {run.steps} steps, "
          f"{run.drops} drops, code error {run.code_error}")
    assert run.steps == 1 and len(moves) == 1 and run.drops == 0
    assert run.band_after == run.band_before + direction
    assert all(cycle.lock for cycle in after)
    assert run.code_error <= loop.WINDOW

    # The word lands where the new band runs at the old band's frequency
    before, now = moves[0]
    table = Dco(corner.table_hz)
    unit = 1 << logic_twin.FINE_FRACTION
    landing = table.position(now.band, table.frequency(before.band, before.fine_word / unit))
    print(f"word {before.fine_word / unit:.3f} in band {before.band} to {now.fine_word / unit:.3f} in band "
          f"{now.band}, table {landing:.3f}")
    assert now.fine_word / unit == pytest.approx(landing, abs=0.5)


def test_band_step_run_refuses_a_direction():
    corner = parameters.load(TYPICAL)
    for direction in (0, 2):
        with pytest.raises(loop.LoopError):
            loop.band_step_run(corner, direction)


# Preset starts from every phase

@pytest.mark.parametrize("lock_edge, fall_edge, code_error, held", [
    (40, None, 2.0, True),
    (40, None, 3.0, False),
    (40, 90, 1.0, False),
    (None, None, 0.0, False),
])
def test_preset_hold_needs_a_kept_lock_inside_the_window_edge(lock_edge, fall_edge, code_error, held):
    run = loop.PresetHold("tracking", -14, lock_edge, fall_edge, code_error)
    assert run.holds() is held


def test_preset_start_near_the_offset_locks_after_its_ratio_count():
    """Edge 16 in the window starts the 36-edge count, and lock rises on the edge after it."""
    corner = parameters.load(TYPICAL)
    run = loop.preset_hold(corner, loop.TDC_OFFSET, "tracking", hold=200)
    print(run)
    assert run.first_code == 0 and run.fall_edge is None and run.code_error <= 1
    assert run.lock_edge == 16 + 36 + 1


def test_preset_survey_runs_every_first_code_in_each_gear():
    corner = parameters.load(TYPICAL)
    runs = loop.preset_survey(corner, gears=("tracking",), first_counts=(2, 30), hold=50)
    assert [(run.gear, run.first_code) for run in runs] == [("tracking", -14), ("tracking", 14)]
    with pytest.raises(loop.LoopError):
        loop.preset_hold(corner, 33, "tracking")
