"""TDC decode and fit"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jujube import tdc  # noqa: E402


def thermometer(code):
    return [1] * code + [0] * (tdc.STAGES - code)


def raw_chain(code):
    """Uncorrected taps: odd stages read 1 after the edge has passed, even stages before."""
    return [k % 2 if k < code else 1 - k % 2 for k in range(tdc.STAGES)]


def staircase(delays, stage, zero):
    """Codes of an ideal chain: code n from zero + (n - 1) stages on, saturating at 32."""
    return [min(tdc.STAGES, max(0, math.floor((d - zero) / stage) + 1)) for d in delays]


# Decode


@pytest.mark.parametrize("code", [0, 1, 5, 15, 25, 31, 32])
def test_decode_thermometer(code):
    print(f"decode of code {code}")
    assert tdc.decode(thermometer(code)) == code


def test_decode_with_bubble():
    bits = thermometer(15)
    bits[13], bits[15] = 0, 1
    print(f"bubble pattern {tdc.pattern(bits)}")
    assert tdc.decode(bits) == 15


def test_decode_saturated():
    assert tdc.decode([1] * tdc.STAGES) == tdc.STAGES


@pytest.mark.parametrize("code", [4, 5, 15, 25])
def test_raw_alternate_taps_are_refused(code):
    bits = raw_chain(code)
    print(f"raw chain at {code} stages: {tdc.pattern(bits)}, ones {sum(bits)}")
    assert sum(bits) == 16 - code % 2
    with pytest.raises(tdc.DecodeError):
        tdc.decode(bits)


def test_two_bubbles_are_refused():
    bits = thermometer(15)
    bits[10], bits[12], bits[17], bits[19] = 0, 0, 1, 1
    with pytest.raises(tdc.DecodeError):
        tdc.decode(bits)


@pytest.mark.parametrize(
    "bits",
    [
        [1] * 31,
        [1] * 33,
        [],
        [1] * 16 + [2] + [0] * 15,
        [1] * 16 + [None] + [0] * 15,
    ],
)
def test_decode_refuses_garbled_input(bits):
    with pytest.raises(tdc.DecodeError):
        tdc.decode(bits)


# Levels


def test_bits_of_reads_half_supply():
    levels = [0.69] * 10 + [0.36, 0.34] + [0.01] * 20
    assert tdc.bits_of(levels, 0.7) == [1] * 11 + [0] * 21


@pytest.mark.parametrize(
    "levels, vdd",
    [
        ([0.7] * 31, 0.7),
        ([0.7] * 31 + [float("nan")], 0.7),
        ([0.7] * 31 + [7.0], 0.7),
        ([0.7] * 32, 0.0),
        ([0.7] * 32, float("nan")),
    ],
)
def test_bits_of_refuses_garbled_input(levels, vdd):
    with pytest.raises(tdc.DecodeError):
        tdc.bits_of(levels, vdd)


# Stage-delay fit


def test_fit_known_stage_and_zero():
    stage, zero = 10.5e-12, 22e-12
    delays = [(20 + 40 * k) * 1e-12 for k in range(8)]
    codes = staircase(delays, stage, zero)
    print(f"codes {codes}")
    fitted, fitted_zero = tdc.fit_stage_delay(delays, codes)
    print(f"fitted {fitted * 1e12:.2f} ps, zero {fitted_zero * 1e12:.1f} ps")
    assert fitted == pytest.approx(stage, rel=0.05, abs=0)
    assert fitted_zero == pytest.approx(zero, abs=0.5 * stage)


def test_fit_ignores_saturated_points():
    stage, zero = 5.5e-12, 15e-12
    delays = [(20 + 40 * k) * 1e-12 for k in range(8)]
    codes = staircase(delays, stage, zero)
    assert codes[-1] == tdc.STAGES
    fitted, _ = tdc.fit_stage_delay(delays, codes)
    assert fitted == pytest.approx(stage, rel=0.05, abs=0)


def test_fit_does_not_depend_on_order():
    delays = [(20 + 40 * k) * 1e-12 for k in range(8)]
    codes = staircase(delays, 7.6e-12, 20e-12)
    forward = tdc.fit_stage_delay(delays, codes)
    backward = tdc.fit_stage_delay(delays[::-1], codes[::-1])
    assert forward == pytest.approx(backward, rel=1e-6, abs=0)


def test_fit_refuses_falling_codes():
    delays = [(20 + 40 * k) * 1e-12 for k in range(6)]
    codes = staircase(delays, 10e-12, 0.0)[::-1]
    with pytest.raises(ValueError):
        tdc.fit_stage_delay(delays, codes)


@pytest.mark.parametrize(
    "delays, codes",
    [
        ([1e-11, 2e-11], [1, 2]),
        ([1e-11, 2e-11, 3e-11], [1, 2]),
        ([1e-11, 2e-11, 3e-11, 4e-11], [0, 32, 32, 32]),
        ([1e-11, 1e-11, 1e-11], [3, 3, 3]),
        ([1e-11, float("nan"), 3e-11, 4e-11], [1, 2, 3, 4]),
    ],
)
def test_fit_refuses_missing_or_garbled_input(delays, codes):
    with pytest.raises(ValueError):
        tdc.fit_stage_delay(delays, codes)


# Worst code error


def test_code_error_max_picks_worst_in_either_order():
    assert tdc.code_error_max([5, 13, 26], [5, 15, 25]) == 2
    assert tdc.code_error_max([26, 13, 5], [25, 15, 5]) == 2
    assert tdc.code_error_max([4, 15, 25], [5, 15, 25]) == 1
    assert tdc.code_error_max([5, 15, 24], [5, 15, 25]) == 1


def test_code_error_max_refuses_missing_input():
    with pytest.raises(ValueError):
        tdc.code_error_max([], [])
    with pytest.raises(ValueError):
        tdc.code_error_max([5, 15], [5, 15, 25])


# Distance from the rails


def test_rail_error_of_known_levels():
    levels = [0.69] * 10 + [0.33] + [0.02] * 21
    error = tdc.rail_error(levels, 0.7)
    print(f"rail error {error * 1e3:.1f} mV")
    assert error == pytest.approx(0.33)


def test_rail_error_counts_overshoot_past_either_rail():
    assert tdc.rail_error([0.75] + [0.7] * 31, 0.7) == pytest.approx(0.05)
    assert tdc.rail_error([0.7] * 31 + [-0.04], 0.7) == pytest.approx(0.04)


def test_rail_error_picks_worst_in_either_order():
    levels = [0.7] * 16 + [0.0] * 16
    levels[3], levels[20] = 0.62, 0.15
    forward = tdc.rail_error(levels, 0.7)
    backward = tdc.rail_error(levels[::-1], 0.7)
    assert forward == pytest.approx(0.15)
    assert backward == pytest.approx(0.15)


@pytest.mark.parametrize(
    "levels, vdd",
    [
        ([0.7] * 31, 0.7),
        ([0.7] * 31 + [float("nan")], 0.7),
        ([0.7] * 31 + [None], 0.7),
        ([0.7] * 32, 0.0),
    ],
)
def test_rail_error_refuses_garbled_input(levels, vdd):
    with pytest.raises(tdc.DecodeError):
        tdc.rail_error(levels, vdd)


# Moves while Late is high

SUPPLY = 0.7
RAMP = 10e-12


def ramps(time, rises=(), falls=(), start_high=False):
    """Rail-to-rail wave with linear edges that cross half the supply exactly at the given times."""
    voltage = np.full_like(time, 1.0 if start_high else 0.0)
    for rise in rises:
        voltage += np.clip((time - rise) / RAMP + 0.5, 0, 1)
    for fall in falls:
        voltage -= np.clip((time - fall) / RAMP + 0.5, 0, 1)
    return SUPPLY * voltage


def record(late_rises, late_falls, moves, stages=4):
    """Late and outputs that each flip once at a given time: moves is {output index: [crossing times]}."""
    time = np.arange(0, 3001) * 1e-12
    late = ramps(time, late_rises, late_falls)
    outputs = np.zeros((time.size, stages))
    for index, times in moves.items():
        level = ramps(time)
        for count, when in enumerate(times):
            level = level + (1 if count % 2 == 0 else -1) * ramps(time, [when])
        outputs[:, index] = level
    return time, late, outputs


def test_moves_known_record():
    # Late high from 500 to 1750 ps: q0 settles inside the window, q1 moves at 650 ps and q2 at 1600 ps,
    # q3 moves after Late falls
    time, late, outputs = record([500e-12], [1750e-12], {0: [550e-12], 1: [650e-12], 2: [1600e-12], 3: [1800e-12]})
    moves = tdc.moves_while_closed(time, late, outputs, SUPPLY, 100e-12)
    print("moves " + ", ".join(f"q{index} at {when * 1e12:.1f} ps" for when, index, _ in moves))
    assert [index for _, index, _ in moves] == [1, 2]
    assert [when for when, _, _ in moves] == pytest.approx([650e-12, 1600e-12], abs=0.1e-12)
    assert [after for _, _, after in moves] == pytest.approx([150e-12, 1100e-12], abs=0.1e-12)


def test_moves_window_is_not_doubled():
    time, late, outputs = record([500e-12], [1750e-12], {1: [650e-12]})
    assert len(tdc.moves_while_closed(time, late, outputs, SUPPLY, 100e-12)) == 1
    assert len(tdc.moves_while_closed(time, late, outputs, SUPPLY, 200e-12)) == 0


def test_moves_ignore_late_low():
    # Late low from 1000 to 2000 ps only: the move at 1500 ps is not while closed
    time, _, outputs = record([], [], {2: [1500e-12]})
    late = ramps(time, [2000e-12], [1000e-12], start_high=True)
    assert tdc.moves_while_closed(time, late, outputs, SUPPLY, 0.0) == []


def test_moves_count_a_glitch_twice():
    time, late, outputs = record([200e-12], [2500e-12], {5: [1200e-12, 1230e-12]}, stages=8)
    moves = tdc.moves_while_closed(time, late, outputs, SUPPLY, 100e-12)
    assert [(index, round(when * 1e12)) for when, index, _ in moves] == [(5, 1200), (5, 1230)]


def test_moves_in_every_pulse_either_order():
    # Two Late pulses, a move in one of them
    time, late, outputs = record([200e-12, 1700e-12], [1200e-12, 2700e-12], {0: [2400e-12]})
    first = tdc.moves_while_closed(time, late, outputs, SUPPLY, 100e-12)
    time, late, outputs = record([200e-12, 1700e-12], [1200e-12, 2700e-12], {0: [900e-12]})
    second = tdc.moves_while_closed(time, late, outputs, SUPPLY, 100e-12)
    assert [round(after * 1e12) for _, _, after in first] == [700]
    assert [round(after * 1e12) for _, _, after in second] == [700]


def test_moves_watch_a_pulse_open_at_the_end():
    time, late, outputs = record([2000e-12], [], {3: [2900e-12]})
    assert len(tdc.moves_while_closed(time, late, outputs, SUPPLY, 100e-12)) == 1


@pytest.mark.parametrize(
    "change",
    ["no late rise", "nan output", "short late", "flat outputs", "time reversed", "bad supply", "bad window"],
)
def test_moves_refuse_missing_or_garbled_input(change):
    time, late, outputs = record([500e-12], [1750e-12], {1: [650e-12]})
    vdd, window = SUPPLY, 100e-12
    if change == "no late rise":
        late = np.zeros_like(time)
    elif change == "nan output":
        outputs[40, 2] = np.nan
    elif change == "short late":
        late = late[:-1]
    elif change == "flat outputs":
        outputs = outputs[:, 0]
    elif change == "time reversed":
        time = time[::-1]
    elif change == "bad supply":
        vdd = 0.0
    elif change == "bad window":
        window = float("nan")
    print(f"garbled: {change}")
    with pytest.raises(ValueError):
        tdc.moves_while_closed(time, late, outputs, vdd, window)


# Read window


def test_read_window_known_record():
    # Reference falls at 1250 ps, q2 moves at 1290 ps; a move at 300 ps follows the rise, not a fall
    time = np.arange(0, 3001) * 1e-12
    reference = ramps(time, [250e-12, 2750e-12], [1250e-12])
    _, _, outputs = record([], [], {1: [300e-12], 2: [1290e-12]})
    windows = tdc.read_windows(time, reference, outputs, SUPPLY)
    print("windows " + ", ".join(f"{window * 1e12:.1f} ps" for _, window, _ in windows))
    assert len(windows) == 1
    fall, window, moved = windows[0]
    assert fall == pytest.approx(1250e-12, abs=0.1e-12)
    assert window == pytest.approx(40e-12, abs=0.1e-12)
    assert moved


def test_read_window_worst_in_either_order():
    time = np.arange(0, 3001) * 1e-12
    reference = ramps(time, [100e-12, 1600e-12], [600e-12, 2100e-12])
    for first, second in ((40e-12, 90e-12), (90e-12, 40e-12)):
        _, _, outputs = record([], [], {0: [600e-12 + first], 3: [2100e-12 + second]})
        windows = tdc.read_windows(time, reference, outputs, SUPPLY)
        print(f"windows {[round(w * 1e12, 1) for _, w, _ in windows]}")
        assert [w for _, w, _ in windows] == pytest.approx([first, second], abs=0.1e-12)
        assert min(w for _, w, _ in windows) == pytest.approx(40e-12, abs=0.1e-12)


def test_read_window_without_a_move_runs_to_the_next_rise():
    time = np.arange(0, 3001) * 1e-12
    reference = ramps(time, [100e-12, 1600e-12], [600e-12])
    _, _, outputs = record([], [], {0: [1700e-12]})
    windows = tdc.read_windows(time, reference, outputs, SUPPLY)
    assert windows == [(pytest.approx(600e-12, abs=0.1e-12), pytest.approx(1000e-12, abs=0.1e-12), False)]


@pytest.mark.parametrize("change", ["no fall", "nan reference", "short reference", "empty", "bad supply"])
def test_read_window_refuses_missing_or_garbled_input(change):
    time = np.arange(0, 3001) * 1e-12
    reference = ramps(time, [250e-12], [1250e-12])
    _, _, outputs = record([], [], {2: [1290e-12]})
    vdd = SUPPLY
    if change == "no fall":
        reference = ramps(time, [250e-12])
    elif change == "nan reference":
        reference[7] = np.nan
    elif change == "short reference":
        reference = reference[1:]
    elif change == "empty":
        time, reference, outputs = time[:0], reference[:0], outputs[:0]
    elif change == "bad supply":
        vdd = -0.7
    with pytest.raises(ValueError):
        tdc.read_windows(time, reference, outputs, vdd)
