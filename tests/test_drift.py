"""Supply and temperature drift while locked"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/model"))

import drift_runs  # noqa: E402
from jujube import measure, spice  # noqa: E402
from model import drift, logic, loop, parameters  # noqa: E402
from model.dco import Dco  # noqa: E402

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "model_tt_0p70v_25c.json"
TARGET = 3.2e9
STAGE = 7.41e-12
REFERENCE_PERIOD = 2.5e-9

# A band_step register of 16 units, the placeholder spacing of parameters_from_fit
BAND_STEP_16 = {"band_step": 16 << 11}


def linear_ring(gain=0.47, units=16.0, band=20):
    """A short fit whose placeholder bands sit exactly 16 fine units apart."""
    kf = gain * TARGET * STAGE / REFERENCE_PERIOD
    return loop.parameters_from_fit(band, units, kf, STAGE, 0.0, "tt_0p70v_25c", "test case, not a simulation")


# Sensitivity from three runs

def test_sensitivity_recovers_a_linear_slope():
    centre = 3.2e9
    below, above = centre * (1 - 0.05 * 1.6), centre * (1 + 0.05 * 1.6)
    curve = drift.sensitivity(below, centre, above, 0.05)
    print(f"slope {curve.slope:.6f}, curvature {curve.curvature:.3g}")
    assert curve.slope == pytest.approx(1.6, rel=1e-9)
    assert curve.curvature == pytest.approx(0.0, abs=1e-9)

    # Swap the runs and the sign must follow
    swapped = drift.sensitivity(above, centre, below, 0.05)
    assert swapped.slope == pytest.approx(-1.6, rel=1e-9)


def test_sensitivity_curve_passes_through_all_three_runs():
    centre = 3.2e9
    slope, curvature = -900e-6, 3.4e-6

    def ring(change):
        return centre * (1 + slope * change + curvature * change ** 2)

    curve = drift.sensitivity(ring(-20), centre, ring(20), 20.0)
    assert curve.slope * 1e6 == pytest.approx(-900, rel=1e-9)
    assert curve.curvature == pytest.approx(curvature, rel=1e-9, abs=0)
    for change in (-20, -7, 0, 20):
        assert curve.scale(change) == pytest.approx(ring(change) / centre, rel=1e-12)


@pytest.mark.parametrize("runs", [(None, 3.2e9, 3.3e9), (3.1e9, math.nan, 3.3e9), (3.1e9, 3.2e9, 0.0),
                                  (3.1e9, "3.2e9", 3.3e9), (True, 3.2e9, 3.3e9)])
def test_sensitivity_refuses_a_missing_run(runs):
    with pytest.raises(drift.DriftError):
        drift.sensitivity(*runs, 0.05)


def test_ramp_profile():
    moved = drift.ramp(100, 400, -0.05)
    assert [moved(edge) for edge in (0, 100, 300, 500, 9000)] == pytest.approx([0, 0, -0.025, -0.05, -0.05], rel=1e-6, abs=0)
    with pytest.raises(drift.DriftError):
        drift.ramp(100, 0, 0.05)


# Scaled ring

def test_scaled_ring_moves_every_band_by_the_factor():
    table = parameters.load(TYPICAL).table_hz
    plain = Dco(table)
    scaled = loop.ScaledDco(Dco(table))
    scaled.scale = 1.02
    for band, units in ((0, 0), (21, 14), (63, 32)):
        assert scaled.frequency(band, units) == pytest.approx(1.02 * plain.frequency(band, units), rel=1e-12)


def test_scaled_loop_refuses_a_bad_factor():
    corner = parameters.load(TYPICAL)
    with pytest.raises(loop.LoopError):
        loop.drift_run(corner, lambda edge: 0.0 if edge > 5 else 1.0, 10)


# Ramps from lock

def test_zero_slope_leaves_the_plain_lock():
    corner = parameters.load(TYPICAL)
    cycles = 600
    run = loop.drift_run(corner, drift.profile(drift.Sensitivity(0.0), 100, 300, -0.05), cycles)
    plain = loop.phase_step(corner, loop.TDC_OFFSET, cycles - loop.DECODE_EDGES, gear="frequency")
    codes = np.array([record.code for record in run.cycles[loop.DECODE_EDGES:]])
    states = [record.state for record in run.cycles]
    print(f"first lock {run.first_lock}, code error {run.code_error}, plain codes up to {np.abs(plain.codes).max()}")
    assert np.array_equal(codes, plain.codes)

    # Lock only after the pairs beside the band are measured
    assert run.first_lock is not None and run.lock_drops == 0 and run.band_steps == 0
    assert logic.Sequencer.MEASURE in states[:run.first_lock]
    assert run.code_error == np.abs(plain.codes[run.first_lock - loop.DECODE_EDGES:]).max()
    assert run.code_error <= 1


def test_ramp_past_the_rail_takes_one_band_step():
    ring = linear_ring()
    curve = drift.Sensitivity(1e-3)

    # A 2% rise in 20,000 cycles moves the word by 14.3 units from 16, past the step at 28
    run = loop.drift_run(ring, drift.profile(curve, 500, 20000, 20.0), 22000, registers=BAND_STEP_16)
    print(f"bands {run.bands}, {run.band_steps} steps, {run.lock_drops} drops, code error {run.code_error}, "
          f"fine {run.fine_min_units:.2f} to {run.fine_max_units:.2f}")
    assert run.band_steps == 1
    assert run.bands == (20, 21)
    assert run.lock_drops == 0 and run.code_error <= loop.WINDOW
    assert run.fine_max_units > 27.9 and run.fine_min_units < 13


def test_falling_ramp_steps_the_band_down():
    ring = linear_ring()
    run = loop.drift_run(ring, drift.profile(drift.Sensitivity(1e-3), 500, 20000, -20.0), 22000,
                         registers=BAND_STEP_16)
    assert run.band_steps == 1 and run.bands == (19, 20)
    assert run.lock_drops == 0 and run.code_error <= loop.WINDOW


def test_steep_ramp_reports_a_lock_drop():
    ring = linear_ring()

    # 5% in 100 cycles is 0.36 units a cycle, far past what the integrator follows. The ramp starts
    # at edge 600, after the lock that follows the pair measure.
    run = loop.drift_run(ring, drift.profile(drift.Sensitivity(1.0), 600, 100, 0.05), 1400, registers=BAND_STEP_16)
    print(f"first lock {run.first_lock}, {run.lock_drops} drops, code error {run.code_error}")
    assert run.first_lock is not None and run.first_lock < 600
    assert run.lock_drops >= 1
    assert run.code_error > loop.WINDOW
    assert not run.held


def test_register_step_in_fine_units():
    assert drift.register_step_units() == 18.0
    assert drift.register_step_units(BAND_STEP_16) == 16.0


def test_band_steps_beside_the_locked_band():
    steps = drift.band_steps_units(linear_ring(), 20)
    assert list(steps) == [(19, 20), (20, 21)]
    assert steps[(19, 20)] == pytest.approx(16.0, rel=1e-9) and steps[(20, 21)] == pytest.approx(16.0, rel=1e-9)
    assert list(drift.band_steps_units(linear_ring(), 63)) == [(62, 63)]


# Worst of the ramps

def result(code_error, drops=0, steps=0, low=10.0, high=20.0, first_lock=16):
    return loop.DriftRun(first_lock=first_lock, code_error=code_error, lock_drops=drops, band_steps=steps,
                         fine_min_units=low, fine_max_units=high, bands=(20,))


@pytest.mark.parametrize("order", [drift.RAMPS, tuple(reversed(drift.RAMPS))])
def test_figures_pick_the_worst_in_either_order(order):
    values = dict(zip(order, ((1.0, 0, 0, 9.0, 20.0), (4.0, 1, 2, 5.0, 22.0), (2.0, 0, 1, 11.0, 27.0),
                              (3.0, 2, 0, 7.5, 19.0))))
    results = {name: result(*values[name]) for name in order}
    out = drift.figures(results, drift.Sensitivity(1.5), drift.Sensitivity(-900e-6))
    assert out["drift_code_error_max"] == 4.0
    assert out[f"drift_{order[1]}_code_error"] == 4.0
    assert out["drift_lock_drops"] == 3 and out["drift_band_steps"] == 3
    assert out["drift_fine_min_units"] == 5.0 and out["drift_fine_max_units"] == 27.0
    assert out["drift_supply_pct_per_pct"] == 1.5
    assert out["drift_temperature_ppm_per_c"] == pytest.approx(-900)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 3.0}, {"b": 3.0, "a": 1.0}])
def test_worst_in_either_order(values):
    assert drift.worst(values) == ("b", 3.0)


def test_a_run_that_never_locks_counts_as_a_drop():
    results = {name: result(1.0) for name in drift.RAMPS}
    results["supply_up"] = result(math.inf, low=math.nan, high=math.nan, first_lock=None)
    out = drift.figures(results, drift.Sensitivity(1.5), drift.Sensitivity(-900e-6))
    assert out["drift_code_error_max"] == math.inf and out["drift_lock_drops"] == 1
    assert out["drift_fine_min_units"] == 10.0


def test_figures_refuse_a_missing_ramp():
    results = {name: result(1.0) for name in drift.RAMPS[:3]}
    with pytest.raises(drift.DriftError):
        drift.figures(results, drift.Sensitivity(1.5), drift.Sensitivity(-900e-6))
    with pytest.raises(drift.DriftError):
        drift.worst({"supply_up": math.nan})


# Ring runs

HEADER = """* tt_0p70v_25c
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param cap_scale=1.0
"""
ENVIRONMENT = {"vdd": 0.7, "temp": 25.0}


def test_header_variant_changes_supply_and_temperature_only():
    text = drift_runs.header_variant(HEADER, 0.665, 45.0)
    changed = [(old, new) for old, new in zip(HEADER.splitlines(), text.splitlines()) if old != new]
    assert changed == [(".temp 25", ".temp 45"), (".param vdd=0.7", ".param vdd=0.665")]


@pytest.mark.parametrize("text", [HEADER.replace(".temp 25\n", ""), HEADER + ".param vdd=0.8\n"])
def test_header_variant_refuses_a_missing_or_doubled_line(text):
    with pytest.raises(spice.SimulationError):
        drift_runs.header_variant(text, 0.665, 45.0)


def test_settings_cover_both_signs():
    runs = drift_runs.settings(ENVIRONMENT)
    assert runs["supply_down"] == pytest.approx((0.665, 25.0)) and runs["supply_up"] == pytest.approx((0.735, 25.0))
    assert runs["temperature_down"] == (0.7, 5.0) and runs["temperature_up"] == (0.7, 45.0)


def write_ring(path, frequency, vdd, periods=4.6):
    """A wrdata file of ph0 and ph2 as sines at a known frequency."""
    time = np.linspace(0, periods / frequency, 4000)
    ph0 = vdd / 2 * (1 - np.cos(2 * np.pi * frequency * time + 0.3))
    ph2 = vdd / 2 * (1 - np.sin(2 * np.pi * frequency * time + 0.3))
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([time, ph0, time, ph2]))


FREQUENCIES = {"centre": 3.2e9, "supply_down": 2.94e9, "supply_up": 3.45e9, "temperature_down": 3.26e9,
               "temperature_up": 3.15e9}


def test_read_runs_gives_each_frequency(tmp_path):
    for name, (vdd, _) in drift_runs.settings(ENVIRONMENT).items():
        write_ring(tmp_path / name / "ring.txt", FREQUENCIES[name], vdd)
    found = drift_runs.read_runs(ENVIRONMENT, tmp_path)
    for name, value in FREQUENCIES.items():
        assert found[name] == pytest.approx(value, rel=1e-4), name


def test_read_runs_refuses_a_missing_ring_run(tmp_path):
    for name, (vdd, _) in drift_runs.settings(ENVIRONMENT).items():
        if name != "temperature_up":
            write_ring(tmp_path / name / "ring.txt", FREQUENCIES[name], vdd)
    with pytest.raises(spice.SimulationError):
        drift_runs.read_runs(ENVIRONMENT, tmp_path)


def test_read_runs_refuses_a_short_ring_run(tmp_path):
    for name, (vdd, _) in drift_runs.settings(ENVIRONMENT).items():
        write_ring(tmp_path / name / "ring.txt", FREQUENCIES[name], vdd, periods=2.2 if name == "centre" else 4.6)
    with pytest.raises(measure.MeasurementError):
        drift_runs.read_runs(ENVIRONMENT, tmp_path)
