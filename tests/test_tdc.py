"""TDC decode and fit"""

import math
import sys
from pathlib import Path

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
    assert fitted == pytest.approx(stage, rel=0.05)
    assert fitted_zero == pytest.approx(zero, abs=0.5 * stage)


def test_fit_ignores_saturated_points():
    stage, zero = 5.5e-12, 15e-12
    delays = [(20 + 40 * k) * 1e-12 for k in range(8)]
    codes = staircase(delays, stage, zero)
    assert codes[-1] == tdc.STAGES
    fitted, _ = tdc.fit_stage_delay(delays, codes)
    assert fitted == pytest.approx(stage, rel=0.05)


def test_fit_does_not_depend_on_order():
    delays = [(20 + 40 * k) * 1e-12 for k in range(8)]
    codes = staircase(delays, 7.6e-12, 20e-12)
    forward = tdc.fit_stage_delay(delays, codes)
    backward = tdc.fit_stage_delay(delays[::-1], codes[::-1])
    assert forward == pytest.approx(backward)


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
