"""Recorded attempts on the locked ramps"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/model"))

import drift_attempts  # noqa: E402
from model import drift, figures, loop, transfer  # noqa: E402
from model.dco import Dco  # noqa: E402

TARGET = 3.2e9
STAGE = 7.41e-12
REFERENCE_PERIOD = 2.5e-9


def linear_ring(gain=0.47, units=16.0, band=20):
    kf = gain * TARGET * STAGE / REFERENCE_PERIOD
    return loop.parameters_from_fit(band, units, kf, STAGE, 0.0, "tt_0p70v_25c", "test case, not a simulation")


# Ramp rate and its steady code

def test_ramp_rate_of_a_known_ring():
    ring = loop.parameters_from_fit(20, 16.0, 4e6, STAGE, 0.0, "tt_0p70v_25c", "test case, not a simulation")
    rate = drift_attempts.ramp_rate_units(ring, 1.6, 0.05, 4000)
    print(f"rate {rate:.6f} units a cycle")
    assert rate == pytest.approx(0.016, rel=1e-9)
    assert drift_attempts.ramp_rate_units(ring, 1.6, -0.05, 4000) == pytest.approx(0.016, rel=1e-9)
    assert drift_attempts.ramp_rate_units(ring, 1.6, 0.05, 8000) == pytest.approx(0.008, rel=1e-9, abs=0)
    assert drift_attempts.steady_code(rate, 9) == pytest.approx(8.192, rel=1e-9)
    assert drift_attempts.steady_code(rate, 6) == pytest.approx(1.024, rel=1e-9)


def test_ramp_rate_refuses_a_garbled_ramp():
    ring = linear_ring()
    with pytest.raises(drift_attempts.AttemptError):
        drift_attempts.ramp_rate_units(ring, 1.6, 0.05, 0)
    with pytest.raises(drift_attempts.AttemptError):
        drift_attempts.ramp_rate_units(ring, math.nan, 0.05, 4000)


def test_integral_shift_follows_the_fastest_ramp_in_either_order():
    rates = [0.0142, 0.0084, 0.0237]
    for order in (rates, rates[::-1]):
        assert drift_attempts.integral_shift_for(order) == 6
    assert drift_attempts.integral_shift_for([0.0084]) == 7
    assert drift_attempts.integral_shift_for([0.0237], limit=4.0) == 7


@pytest.mark.parametrize("rates", [[], [math.nan], [0.01, None], [0.0, 0.01], [True]])
def test_integral_shift_refuses_missing_rates(rates):
    with pytest.raises(drift_attempts.AttemptError):
        drift_attempts.integral_shift_for(rates)


def test_integral_shift_refuses_a_ramp_no_shift_holds():
    with pytest.raises(drift_attempts.AttemptError):
        drift_attempts.integral_shift_for([3.0])


# Band step of each pair

def two_bands():
    """Band 0 from 300 ps at 1 ps a unit, band 1 from 310 ps at 2 ps a unit."""
    return Dco([[1 / 300e-12, 1 / 332e-12], [1 / 310e-12, 1 / 374e-12]])


def test_pair_step_matches_hand_positions():
    table = two_bands()
    assert drift_attempts.pair_step_units(table, 0, True, 1 / 320e-12) == pytest.approx(15.0, rel=1e-9)
    assert drift_attempts.pair_step_units(table, 1, False, 1 / 320e-12) == pytest.approx(-15.0, rel=1e-9)

    # A slower frequency lies further up both bands, and the unequal unit periods widen the step
    assert drift_attempts.pair_step_units(table, 0, True, 1 / 330e-12) == pytest.approx(20.0, rel=1e-9)


def test_pair_step_refuses_an_end_band():
    table = two_bands()
    with pytest.raises(drift_attempts.AttemptError):
        drift_attempts.pair_step_units(table, 1, True, 1 / 320e-12)
    with pytest.raises(drift_attempts.AttemptError):
        drift_attempts.pair_step_units(table, 0, False, 1 / 320e-12)


def test_matched_step_holds_a_locked_band_step():
    # Ramp at ff, where +20 C moves the word about 14 fine units and across a band step. At tt it moves about 9,
    # which stays inside the band.
    corner = "ff_0p735v_m40c"
    plain = drift_attempts.ramps(corner, names=("temperature_up",))["temperature_up"]
    matched = drift_attempts.ramps(corner, names=("temperature_up",), matched_step=True)["temperature_up"]
    print(f"measured pair steps: {plain}, matched: {matched}")

    # A locked step takes the measured pair's step, so the design as it is holds the step as well
    assert plain["band_steps"] == 1 and plain["drops"] == 0 and plain["code_error"] <= 1
    assert matched["band_steps"] >= 1 and matched["drops"] == 0 and matched["code_error"] <= 1


def test_matched_step_writes_the_pair_step():
    corner = drift_attempts.corner_parameters("tt_0p70v_25c")
    band, units = Dco(corner.table_hz).nearest(corner.target_hz)
    values = loop.preset_registers(band, units, "frequency")
    attempt = drift_attempts.AttemptLoop(corner, lambda edge: 1.0, values, matched_step=True)
    for _ in range(3):
        attempt.step()

    # The word sits below 16 units, so the next step is down, across the pair below the band
    steps = drift.band_steps_units(corner, band)
    written = attempt.logic.configuration.band_step
    print(f"band {band} at {units:.2f} units: band_step {written / drift_attempts.BAND_STEP_LSB:.3f} units, "
          f"pairs {steps}")
    assert units < 16
    assert written == round(steps[(band - 1, band)] * drift_attempts.BAND_STEP_LSB)


# Searches for a limit

def test_least_holding_finds_a_threshold():
    found = drift_attempts.least_holding(lambda value: value >= 1000, 100, 10000, 0.05)
    print(f"least holding {found:.1f}")
    assert 1000 <= found <= 1050
    assert drift_attempts.least_holding(lambda value: value >= 20000, 100, 10000, 0.05) is None


def test_greatest_holding_finds_a_threshold():
    found = drift_attempts.greatest_holding(lambda value: value <= 0.3, 1 / 256, 1.0, 0.01)
    print(f"greatest holding {found:.4f}")
    assert 0.297 <= found <= 0.3
    assert drift_attempts.greatest_holding(lambda value: value <= 0.001, 1 / 256, 1.0, 0.01) is None
    assert drift_attempts.greatest_holding(lambda value: True, 1 / 256, 1.0, 0.01) == 1.0


def test_searches_refuse_an_empty_range():
    for search in (drift_attempts.least_holding, drift_attempts.greatest_holding):
        with pytest.raises(drift_attempts.AttemptError):
            search(lambda value: True, 10, 10, 0.05)
        with pytest.raises(drift_attempts.AttemptError):
            search(lambda value: True, 0, 10, 0.05)


# Second integrator

def test_second_integrator_vanishes_at_a_huge_shift():
    gains = figures.register_gains()["tracking"]
    omega = np.array([1e-3, 0.05, 0.3])
    assert np.allclose(drift_attempts.second_open_loop(omega, 0.47, gains, 200), transfer.open_loop(omega, 0.47, gains))

    # The roots keep the type II poles and add one on z = 1
    roots = drift_attempts.second_poles(0.47, gains, 200)
    assert np.min(np.abs(roots - 1.0)) < 1e-6
    rest = np.delete(roots, np.argmin(np.abs(roots - 1.0)))
    assert np.allclose(np.sort_complex(rest), np.sort_complex(transfer.poles(0.47, gains)), atol=1e-9)


def test_second_integrator_adds_its_gain_to_the_open_loop():
    gains = figures.register_gains()["tracking"]
    omega = 0.02
    inverse = np.exp(-1j * omega)
    ratio = drift_attempts.second_open_loop(omega, 0.47, gains, 14) / transfer.open_loop(omega, 0.47, gains)
    expected = 1 + 2.0 ** -14 * inverse / (1 - inverse) ** 2 / transfer.controller(omega, gains)
    assert ratio == pytest.approx(expected, rel=1e-12)


def ramp_codes(rate, second_shift=None, cycles=2500, settle=500):
    """Codes over the last 500 cycles of a ramp that speeds the ring by rate fine units a cycle."""
    ring = linear_ring()
    change = rate * cycles * ring.kf_hz / ring.target_hz
    options = {} if second_shift is None else {"second_shift": second_shift}
    with drift_attempts.drift_loop(**options):
        run = loop.drift_run(ring, drift.profile(drift.Sensitivity(1.0), settle, cycles, change), settle + cycles)
    return np.array([record.code for record in run.cycles[-500:]])


def test_type_two_ramp_leaves_its_steady_code():
    rate = 0.004
    codes = ramp_codes(rate)
    print(f"type II mean code {codes.mean():.3f}, expected {-rate * 512:.3f}")
    assert codes.mean() == pytest.approx(-rate * 512, rel=0.2)


def test_second_integrator_removes_the_ramp_code():
    codes = ramp_codes(0.004, second_shift=17)
    print(f"type III mean code {codes.mean():.3f}")
    assert abs(codes.mean()) < 0.5
