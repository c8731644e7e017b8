"""Loop measurement tests"""

import numpy as np
import pytest
from scipy.special import jv

from jujube.measure import (
    MeasurementError,
    edges_per_period,
    falling_edges,
    hold_cycles,
    rising_edges,
    sideband_levels,
    spur_dbc,
)

REFERENCE = 2.5e-9
CARRIER = 3.2e9


def clock_edges(cycles, slip_at=None):
    edges = np.arange(cycles * 8) / CARRIER + 0.1e-9
    if slip_at is not None:
        # one extra edge inside reference period slip_at
        extra = slip_at * REFERENCE + 0.05e-9
        edges = np.sort(np.append(edges, extra))
    return edges


def reference_edges(cycles):
    return np.arange(cycles + 1) * REFERENCE


def test_rising_edges_interpolates():
    time = np.linspace(0, 1e-9, 1001)
    voltage = 0.35 + 0.35 * np.sin(2 * np.pi * 3.2e9 * time)
    edges = rising_edges(time, voltage, 0.35)
    # sin rises through its mean at whole periods
    assert edges[0] == pytest.approx(1 / 3.2e9, abs=1e-14)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1 / 3.2e9), abs=1e-14)


def test_falling_edges_half_a_period_on():
    time = np.linspace(0, 1e-9, 1001)
    voltage = 0.35 + 0.35 * np.sin(2 * np.pi * 3.2e9 * time)
    edges = falling_edges(time, voltage, 0.35)
    assert edges[0] == pytest.approx(0.5 / 3.2e9, abs=1e-14)


def test_falling_edges_are_not_rising():
    time = np.linspace(0, 1e-9, 1001)
    voltage = 0.35 - 0.35 * np.sin(2 * np.pi * 3.2e9 * time)
    edges = rising_edges(time, voltage, 0.35)
    assert edges[0] == pytest.approx(0.5 / 3.2e9, abs=1e-14)


def test_hold_counts_every_cycle_of_a_clean_lock():
    codes = np.full(30, 16)
    assert hold_cycles(reference_edges(30), clock_edges(30), codes, 16) == 30


def test_hold_stops_at_a_slipped_cycle():
    codes = np.full(30, 16)
    counts = edges_per_period(reference_edges(30), clock_edges(30, slip_at=11))
    assert counts[11] == 9
    assert hold_cycles(reference_edges(30), clock_edges(30, slip_at=11), codes, 16) == 18


def test_hold_stops_at_a_code_outside_the_window():
    codes = np.full(30, 16)
    codes[24] = 20
    assert hold_cycles(reference_edges(30), clock_edges(30), codes, 16) == 5
    codes[24] = 12
    assert hold_cycles(reference_edges(30), clock_edges(30), codes, 16) == 5
    codes[24] = 13
    assert hold_cycles(reference_edges(30), clock_edges(30), codes, 16) == 30


def test_hold_is_zero_when_the_last_cycle_misses():
    codes = np.full(30, 16)
    codes[-1] = 0
    assert hold_cycles(reference_edges(30), clock_edges(30), codes, 16) == 0


@pytest.mark.parametrize("frequency", [6.4e9, 1.6e9, 3.6e9])
def test_hold_needs_exactly_eight_edges(frequency):
    edges = np.arange(int(30 * REFERENCE * frequency) + 2) / frequency + 0.1e-9
    assert hold_cycles(reference_edges(30), edges, np.full(30, 16), 16) == 0


def test_hold_stops_where_the_clock_dies():
    edges = clock_edges(30)
    edges = edges[edges < 27 * REFERENCE]
    assert hold_cycles(reference_edges(30), edges, np.full(30, 16), 16) == 0


def test_hold_rejects_missing_or_garbled_input():
    with pytest.raises(MeasurementError):
        hold_cycles(reference_edges(30), clock_edges(30), np.full(10, 16), 16)
    with pytest.raises(MeasurementError):
        hold_cycles([], clock_edges(30), np.full(30, 16), 16)
    codes = np.full(30, 16.0)
    codes[3] = np.nan
    with pytest.raises(MeasurementError):
        hold_cycles(reference_edges(30), clock_edges(30), codes, 16)
    with pytest.raises(MeasurementError):
        hold_cycles(reference_edges(30)[::-1], clock_edges(30), np.full(30, 16), 16)


def phase_modulated_square(beta, periods=20, step=1e-12):
    time = np.arange(0, periods * REFERENCE, step)
    phase = 2 * np.pi * CARRIER * time + beta * np.sin(2 * np.pi * time / REFERENCE)
    # steep but smooth edges, so sampling adds no error at the reference rate
    return time, 0.35 + 0.35 * np.tanh(20 * np.sin(phase))


def test_spur_of_a_phase_modulated_clock():
    beta = 0.05
    time, voltage = phase_modulated_square(beta)
    expected = 20 * np.log10(jv(1, beta) / jv(0, beta))
    assert spur_dbc(time, voltage, REFERENCE, 8, 16) == pytest.approx(expected, abs=0.3)


def test_spur_of_a_clean_clock_is_low():
    time, voltage = phase_modulated_square(0.0)
    assert spur_dbc(time, voltage, REFERENCE, 8, 16) < -60


def two_sideband_signal(lower, upper, periods=20):
    time = np.arange(0, periods * REFERENCE, 1e-12)
    offset = 1 / REFERENCE
    voltage = (
        np.cos(2 * np.pi * CARRIER * time)
        + lower * np.cos(2 * np.pi * (CARRIER - offset) * time)
        + upper * np.cos(2 * np.pi * (CARRIER + offset) * time)
    )
    return time, voltage


@pytest.mark.parametrize("lower, upper", [(0.02, 0.005), (0.005, 0.02)])
def test_spur_takes_the_larger_sideband_in_either_order(lower, upper):
    time, voltage = two_sideband_signal(lower, upper)
    low_db, high_db = sideband_levels(time, voltage, REFERENCE, 8, 16)
    assert low_db == pytest.approx(20 * np.log10(lower), abs=0.1)
    assert high_db == pytest.approx(20 * np.log10(upper), abs=0.1)
    assert spur_dbc(time, voltage, REFERENCE, 8, 16) == pytest.approx(20 * np.log10(0.02), abs=0.1)


def test_spur_window_can_end_before_the_record():
    time, voltage = two_sideband_signal(0.02, 0.0, periods=20)
    # a late burst outside the window must not count
    voltage = voltage + np.where(time > 18 * REFERENCE, np.cos(2 * np.pi * (CARRIER + 1 / REFERENCE) * time), 0)
    inside = spur_dbc(time, voltage, REFERENCE, 8, 16, stop=18 * REFERENCE)
    assert inside == pytest.approx(20 * np.log10(0.02), abs=0.1)


def test_spur_rejects_short_or_garbled_records():
    time, voltage = two_sideband_signal(0.01, 0.01, periods=4)
    with pytest.raises(MeasurementError):
        spur_dbc(time, voltage, REFERENCE, 8, 16)
    with pytest.raises(MeasurementError):
        spur_dbc(time[:10], voltage[:9], REFERENCE, 8, 2)
    with pytest.raises(MeasurementError):
        spur_dbc(time, voltage, REFERENCE, 8, 2, stop=time[-1] + REFERENCE)
    voltage = voltage.copy()
    voltage[5] = np.inf
    with pytest.raises(MeasurementError):
        spur_dbc(time, voltage, REFERENCE, 8, 2)
