"""DCO measurement tests"""

import numpy as np
import pytest

from jujube import dco

GHZ = 1e9


def ring_wave(frequency, stop, vdd=0.7, delay=0.0, points=20000):
    time = np.linspace(0, stop, points)
    return time, vdd / 2 * (1 + np.sin(2 * np.pi * frequency * (time - delay)))


# Crossings and frequency

@pytest.mark.parametrize("frequency", [1.02 * GHZ, 3.2 * GHZ, 8.7 * GHZ])
def test_frequency_known_answer(frequency):
    print(f"frequency of a {frequency / GHZ:.2f} GHz wave")
    time, voltage = ring_wave(frequency, 6 / frequency, delay=0.1 / frequency)
    assert dco.frequency_of(time, voltage, 0.35) == pytest.approx(frequency, rel=1e-5)


def test_frequency_needs_periods_after_start():
    print("one period after the skipped crossing is refused when two are asked")
    time, voltage = ring_wave(3.2 * GHZ, 1.2 / (3.2 * GHZ) + 0.9 / (3.2 * GHZ))
    with pytest.raises(dco.MeasurementError):
        dco.frequency_of(time, voltage, 0.35, periods=2)


def test_stop_holds_the_periods():
    print("a run of stop_for length holds the periods that frequency_of needs")
    period = 1 / (3.2 * GHZ)
    stop = dco.stop_for(period, periods=2) * 1e-9
    time, voltage = ring_wave(3.2 * GHZ, stop, delay=0.35 * period)
    assert dco.frequency_of(time, voltage, 0.35, periods=2) == pytest.approx(3.2 * GHZ, rel=1e-5)


@pytest.mark.parametrize(
    "time, voltage",
    [
        ([], []),
        ([0.0], [0.0]),
        ([0.0, 1e-12, 2e-12], [0.0, 0.7]),
        ([0.0, 1e-12, 1e-12], [0.0, 0.7, 0.0]),
        ([0.0, 1e-12, 2e-12], [0.0, np.nan, 0.7]),
        ([[0.0, 1e-12]], [[0.0, 0.7]]),
    ],
)
def test_garbled_waveform_fails(time, voltage):
    print("garbled waveform is refused")
    with pytest.raises(dco.MeasurementError):
        dco.frequency_of(time, voltage, 0.35)


def test_flat_waveform_fails():
    print("a stopped ring gives no frequency")
    time = np.linspace(0, 2e-9, 100)
    with pytest.raises(dco.MeasurementError):
        dco.frequency_of(time, np.full(100, 0.7), 0.35)


# Band table

def test_overlap_known_answer():
    print("overlap of 3.3..3.1 and 3.25..3.0 GHz is 0.15 of 0.25")
    table = np.array([[3.3, 3.1], [3.25, 3.0]]) * GHZ
    assert dco.overlap(table, 0) == pytest.approx(0.6)
    assert dco.overlap(table[::-1], 0) == pytest.approx(0.6)
    assert dco.overlap(table[:, ::-1], 0) == pytest.approx(0.6)


def test_overlap_gap_is_negative():
    print("a gap between spans reads as negative overlap")
    table = np.array([[3.4, 3.3], [3.2, 3.1]]) * GHZ
    assert dco.overlap(table, 0) == pytest.approx(-1.0)


def test_overlap_min_picks_worst_in_both_orders():
    print("least overlap of three bands, read forward and backward")
    table = np.array([[3.4, 3.2], [3.3, 3.1], [3.15, 2.95]]) * GHZ
    assert dco.overlap_min(table) == pytest.approx(0.25)
    assert dco.overlap_min(table[::-1]) == pytest.approx(0.25)
    swapped = np.array([[3.4, 3.2], [3.25, 3.05], [3.2, 3.0]]) * GHZ
    assert dco.overlap_min(swapped) == pytest.approx(0.25)


def test_span_max_covers_window_only():
    print("widest span in the window ignores a wider band far above it")
    table = np.array([[9.0, 8.4], [3.5, 3.3], [3.3, 3.0], [2.0, 1.95]]) * GHZ
    assert dco.span_max(table) == pytest.approx(0.3 * GHZ)
    assert dco.span_max(table[::-1]) == pytest.approx(0.3 * GHZ)
    assert dco.spans(table).max() == pytest.approx(0.6 * GHZ)


def test_band_reaching_into_window_counts():
    print("a band from 3.7 down to 3.55 GHz reaches into the window")
    table = np.array([[3.7, 3.55], [3.9, 3.8], [2.85, 2.7], [2.79, 2.6]]) * GHZ
    assert list(dco.in_window(table)) == [True, False, True, False]


@pytest.mark.parametrize(
    "table",
    [
        [[3.3e9, 3.1e9]],
        [[3.3e9, 3.1e9], [np.nan, 3.0e9]],
        [[3.3e9, 3.1e9], [-3.2e9, 3.0e9]],
        [[3.3e9], [3.2e9]],
        [3.3e9, 3.1e9],
    ],
)
def test_garbled_table_fails(table):
    print("garbled band table is refused")
    with pytest.raises(dco.MeasurementError):
        dco.overlap_min(table)


def test_window_with_no_band_fails():
    print("a table that misses the window has no figure")
    table = np.array([[5.0, 4.8], [4.9, 4.7]]) * GHZ
    with pytest.raises(dco.MeasurementError):
        dco.span_max(table)


# Fine code

def test_fine_code_known_answer():
    print("3.2 GHz at 40% of a 3.3 to 3.05 GHz band")
    code = dco.fine_code(9, 3.3e9, 3.05e9, 3.2e9)
    assert code["band"] == 9
    assert code["fine"] == 12
    assert code["fraction"] == pytest.approx(0.8)
    assert code["kf_hz"] == pytest.approx(0.25e9 / 32)


def test_fine_code_refuses_rising_span():
    print("a span that rises with fine code is refused")
    with pytest.raises(dco.MeasurementError):
        dco.fine_code(9, 3.05e9, 3.3e9, 3.2e9)




