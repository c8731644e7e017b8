"""Early replica measurement tests"""

import numpy as np
import pytest

from jujube.replica import (
    ReplicaError,
    capture_edges,
    clear_of_aperture,
    code_at_edge,
    crossings,
    thermometer_code,
)

SUPPLY = 0.7
PERIOD = 312.5e-12


def ramp_edges(time, rises, falls, width=10e-12):
    """Square wave with linear edges at the given rise and fall times."""
    voltage = np.zeros_like(time)
    for rise in rises:
        voltage += np.clip((time - rise) / width, 0, 1)
    for fall in falls:
        voltage -= np.clip((time - fall) / width, 0, 1)
    return SUPPLY * voltage


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-9, 2001)
    voltage = ramp_edges(time, [100e-12], [600e-12])
    # half supply is reached half an edge after each start
    assert crossings(time, voltage, SUPPLY / 2) == pytest.approx([105e-12], abs=1e-15)
    assert crossings(time, voltage, SUPPLY / 2, rising=False) == pytest.approx([605e-12], abs=1e-15)


def test_crossings_refuses_garbled_waveform():
    time = np.linspace(0, 1e-9, 11)
    voltage = np.full(11, 0.1)
    voltage[4] = np.nan
    with pytest.raises(ReplicaError):
        crossings(time, voltage, SUPPLY / 2)
    with pytest.raises(ReplicaError):
        crossings(time[::-1], np.zeros(11), SUPPLY / 2)
    with pytest.raises(ReplicaError):
        crossings(time, np.zeros(10), SUPPLY / 2)


def test_thermometer_code_counts_ones():
    levels = np.r_[np.full(13, 0.69), np.full(19, 0.01)]
    assert thermometer_code(levels, SUPPLY) == 13


def test_thermometer_code_tolerates_a_bubble():
    levels = np.r_[np.full(10, 0.69), [0.01, 0.69], np.full(20, 0.01)]
    assert thermometer_code(levels, SUPPLY) == 11


def test_thermometer_code_refuses_undecided_or_missing_outputs():
    levels = np.r_[np.full(10, 0.69), [0.35], np.full(21, 0.01)]
    with pytest.raises(ReplicaError, match="q10"):
        thermometer_code(levels, SUPPLY)
    with pytest.raises(ReplicaError):
        thermometer_code([], SUPPLY)
    with pytest.raises(ReplicaError):
        thermometer_code([0.7, np.nan], SUPPLY)


def clock_wave(time, first_rise):
    rises = first_rise + PERIOD * np.arange(8)
    return rises, ramp_edges(time, rises, rises + PERIOD / 2)


def test_capture_edges_take_the_clock_edge_before_late():
    time = np.linspace(0, 2e-9, 4001)
    data = ramp_edges(time, [400e-12], [])
    rises, clock = clock_wave(time, 100e-12)
    # Late follows the clock edge 12.5 ps after data by 30 ps
    late = ramp_edges(time, [rises[1] + 30e-12], [])
    data_edge, clock_edge, late_edge = capture_edges(time, data, clock, late, SUPPLY / 2)
    assert clock_edge - data_edge == pytest.approx(rises[1] - 400e-12, abs=1e-15)
    assert late_edge - clock_edge == pytest.approx(30e-12, abs=1e-15)


def test_capture_edges_of_a_missed_edge_span_almost_a_period():
    time = np.linspace(0, 2e-9, 4001)
    data = ramp_edges(time, [420e-12], [])
    rises, clock = clock_wave(time, 100e-12)
    late = ramp_edges(time, [rises[2] + 30e-12], [])
    data_edge, clock_edge, _ = capture_edges(time, data, clock, late, SUPPLY / 2)
    assert clock_edge - data_edge == pytest.approx(rises[2] - 420e-12, abs=1e-15)


def test_capture_edges_skip_late_edges_before_data():
    time = np.linspace(0, 2e-9, 4001)
    data = ramp_edges(time, [400e-12], [])
    rises, clock = clock_wave(time, 100e-12)
    # Late starts with a power-up pulse before data rises
    late = ramp_edges(time, [20e-12, rises[1] + 30e-12], [rises[0] + 30e-12])
    data_edge, clock_edge, late_edge = capture_edges(time, data, clock, late, SUPPLY / 2)
    assert clock_edge - data_edge == pytest.approx(rises[1] - 400e-12, abs=1e-15)
    assert late_edge - clock_edge == pytest.approx(30e-12, abs=1e-15)


def test_capture_edges_need_late_and_data():
    time = np.linspace(0, 2e-9, 4001)
    data = ramp_edges(time, [400e-12], [])
    _, clock = clock_wave(time, 100e-12)
    with pytest.raises(ReplicaError, match="Late"):
        capture_edges(time, data, clock, np.zeros_like(time), SUPPLY / 2)
    late = ramp_edges(time, [240e-12], [])
    with pytest.raises(ReplicaError, match="Late"):
        capture_edges(time, data, clock, late, SUPPLY / 2)
    with pytest.raises(ReplicaError, match="data"):
        capture_edges(time, np.zeros_like(time), clock, late, SUPPLY / 2)


def test_capture_edges_allow_a_clock_edge_just_before_data():
    time = np.linspace(0, 2e-9, 4001)
    data = ramp_edges(time, [416.5e-12], [])
    rises, clock = clock_wave(time, 100e-12)
    late = ramp_edges(time, [rises[1] + 35e-12], [])
    data_edge, clock_edge, _ = capture_edges(time, data, clock, late, SUPPLY / 2)
    assert clock_edge - data_edge == pytest.approx(-4e-12, abs=1e-15)


def test_clear_of_aperture_drops_slow_captures_in_either_order():
    assert list(clear_of_aperture([30.0, 31.0, 40.0, 30.5])) == [True, True, False, True]
    assert list(clear_of_aperture([40.0, 30.5, 31.0, 30.0])) == [False, True, True, True]
    # the bound is 10% of the fastest, not an absolute margin
    assert list(clear_of_aperture([20.0, 21.9, 22.1])) == [True, True, False]


def test_clear_of_aperture_refuses_garbled_delays():
    with pytest.raises(ReplicaError):
        clear_of_aperture([])
    with pytest.raises(ReplicaError):
        clear_of_aperture([30.0, np.nan])
    with pytest.raises(ReplicaError):
        clear_of_aperture([30.0, -1.0])


def test_code_at_edge_of_a_matched_replica():
    offsets = np.array([10.0, 20.0, 30.0, 40.0])
    codes = offsets / 10.0
    intercept, stage = code_at_edge(offsets, codes)
    assert intercept == pytest.approx(0.0, abs=1e-9)
    assert stage == pytest.approx(10.0)


def test_code_at_edge_keeps_the_sign_of_the_error():
    offsets = np.array([10.0, 20.0, 30.0, 40.0])
    # a replica 15 ps short reads 3 codes high at 5 ps a stage
    intercept, stage = code_at_edge(offsets, offsets / 5.0 + 3.0)
    assert intercept == pytest.approx(3.0)
    assert stage == pytest.approx(5.0)
    intercept, _ = code_at_edge(offsets, offsets / 5.0 - 1.5)
    assert intercept == pytest.approx(-1.5)


def test_code_at_edge_ignores_saturated_codes_either_side():
    offsets = np.array([-20.0, 5.0, 15.0, 25.0, 300.0])
    codes = np.array([32.0, 1.0, 3.0, 5.0, 32.0])
    intercept, stage = code_at_edge(offsets, codes)
    assert intercept == pytest.approx(0.0, abs=1e-9)
    assert stage == pytest.approx(5.0)
    codes = np.array([0.0, 2.0, 4.0, 6.0, 32.0])
    intercept, _ = code_at_edge(offsets, codes)
    assert intercept == pytest.approx(1.0)


def test_code_at_edge_refuses_too_few_or_garbled_points():
    with pytest.raises(ReplicaError):
        code_at_edge([10.0, 20.0, 30.0], [0.0, 32.0, 5.0])
    with pytest.raises(ReplicaError):
        code_at_edge([10.0, 20.0], [1.0])
    with pytest.raises(ReplicaError):
        code_at_edge([10.0, np.nan, 30.0], [1.0, 2.0, 3.0])
    with pytest.raises(ReplicaError):
        code_at_edge([10.0, 20.0, 30.0], [5.0, 3.0, 1.0])
    with pytest.raises(ReplicaError):
        code_at_edge([10.0, 20.0], [1.0, 40.0])
