"""Transfer, parameter file, oscillator table and TDC of the model"""

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from model import dco, parameters, tdc, transfer

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "model_example.json"
CORNER_GAINS = {corner.split("_")[0]: parameters.load(CASES / f"model_{corner}.json").gain
                for corner in ("tt_0p70v_25c", "ss_0p665v_105c", "ff_0p735v_m40c")}
TRACKING = transfer.Gains(3, 9, 0, 0, 0)
ACQUISITION = transfer.Gains(3, 8, 4, 0, 0)


def delay_free(gain):
    return lambda omega: gain / (1 - transfer.delay(omega))


def one_delay(gain):
    return lambda omega: gain * transfer.delay(omega) / (1 - transfer.delay(omega))


# Loops worked by hand

@pytest.mark.parametrize("gain", [0.1, 0.2])
def test_first_order_loop_without_delay(gain):
    # T = K / (1 + K - z^-1) is a one-pole lowpass with a = 1 / (1 + K) and no peaking
    opened = delay_free(gain)
    closed = lambda omega: transfer.closed_loop(opened(omega))
    pole = 1 / (1 + gain)
    expected = math.acos((1 + pole ** 2 - 2 * (1 - pole) ** 2) / (2 * pole))
    found = transfer.bandwidth(closed)
    print(f"K {gain}: bandwidth {found:.6f} rad a cycle, by hand {expected:.6f}")
    assert found == pytest.approx(expected, rel=1e-6)
    assert transfer.crossover(opened) == pytest.approx(2 * math.asin(gain / 2), rel=1e-6)
    assert abs(transfer.peaking(closed)) < 1e-6


@pytest.mark.parametrize("gain, expected_db", [(0.25, 0.0), (1.5, 20 * math.log10(1.5 / 0.5))])
def test_first_order_loop_with_one_cycle_of_delay(gain, expected_db):
    # T = K z^-1 / (1 - (1 - K) z^-1); past K = 1 the pole is negative and T peaks at half the rate
    closed = lambda omega: transfer.closed_loop(one_delay(gain)(omega))
    peaking = transfer.peaking(closed)
    print(f"K {gain}: peaking {peaking:.4f} dB, by hand {expected_db:.4f} dB")
    assert peaking == pytest.approx(expected_db, abs=1e-3)
    if gain < 1:
        keep = 1 - gain
        expected = math.acos((1 + keep ** 2 - 2 * gain ** 2) / (2 * keep))
        assert transfer.bandwidth(closed) == pytest.approx(expected, rel=1e-6)


def proportional_only(proportional_cycles, integral_cycles):
    # An integral shift of 40 leaves Ki near 1e-12, far below anything the figures resolve
    return transfer.Gains(3, 40, 0, 0, 0, proportional_cycles, integral_cycles)


@pytest.mark.parametrize("cycles", [(2, 4), (4, 2), (0, 0)])
def test_proportional_loop_with_its_latency(cycles):
    # L = G Kp z^-(2 + p) / (1 - z^-1) crosses where 2 sin(w/2) = G Kp, and its phase there is
    # -90 degrees less the latency of 1.5 + p cycles at w
    gain = 0.47
    gains = proportional_only(*cycles)
    crossing = 2 * math.asin(gain / 8 / 2)
    latency = transfer.SAMPLE_TO_CODE_CYCLES + cycles[0]
    row = transfer.figures(gain, gains)
    expected = 90 - latency * math.degrees(crossing)
    print(f"{cycles}: margin {row['margin_deg']:.4f} deg, by hand {expected:.4f} deg")
    assert row["crossover_mhz"] == pytest.approx(crossing * transfer.REFERENCE_HZ / (2 * math.pi) / 1e6, rel=1e-6)
    assert row["margin_deg"] == pytest.approx(expected, abs=1e-4)


def test_latency_constants():
    assert (transfer.PROPORTIONAL_CYCLES, transfer.INTEGRAL_CYCLES) == (2, 4)
    assert transfer.latency_cycles() == {"proportional": 3.5, "integral": 5.5}
    assert transfer.latency_cycles(transfer.Gains(3, 9, 5, 0, 0, 4, 2)) == {"proportional": 5.5, "integral": 3.5}
    assert transfer.Gains(3, 9).proportional_cycles == 2 and transfer.Gains(3, 9).integral_cycles == 4


@pytest.mark.parametrize("cycles", [(-1, 4), (2, 1.5), (True, 4)])
def test_bad_latency_is_refused(cycles):
    with pytest.raises(transfer.TransferError):
        transfer.Gains(3, 9, 5, 0, 0, *cycles)


def test_swapped_latency_costs_margin():
    # Two more cycles on the proportional path cost about 2 w radians at the crossover, and the
    # two taken off the integral path give little back
    gain = CORNER_GAINS["tt"]
    normal = transfer.figures(gain, TRACKING)
    swapped = transfer.figures(gain, transfer.Gains(3, 9, 0, 0, 0, 4, 2))
    crossing = normal["crossover_mhz"] * 1e6 / transfer.REFERENCE_HZ * 2 * math.pi
    drop = normal["margin_deg"] - swapped["margin_deg"]
    print(f"margin {normal['margin_deg']:.2f} deg at 2 and 4 cycles, {swapped['margin_deg']:.2f} deg at 4 and 2; "
          f"2 w is {2 * math.degrees(crossing):.2f} deg")
    assert 1.5 * math.degrees(crossing) < drop < 2.5 * math.degrees(crossing)


def test_polynomial_phase_known_answers():
    omega = np.array([0.0, 0.3, math.pi / 2, math.pi])
    assert np.allclose(transfer.polynomial_phase([0.0, 0.0, 2.0], omega), -2 * omega)
    expected = np.arctan2(0.5 * np.sin(omega), 1 - 0.5 * np.cos(omega))
    assert np.allclose(transfer.polynomial_phase([1.0, -0.5], omega), expected)

    # -0.5 + z^-1 turns clockwise about -0.5 from +0.5, so it reaches -180 degrees, never +180
    phase = transfer.polynomial_phase([-0.5, 1.0], omega)
    assert phase[-1] == pytest.approx(-math.pi)
    assert phase[2] == pytest.approx(math.atan2(-1, -0.5))


@pytest.mark.parametrize("coefficients", [[1.0, -1.0], [math.nan, 1.0], [], [0.0, 0.0]])
def test_polynomial_phase_refuses_bad_input(coefficients):
    with pytest.raises(transfer.TransferError):
        transfer.polynomial_phase(coefficients, [0.1])


@pytest.mark.parametrize("gains", [
    TRACKING, ACQUISITION, transfer.Gains(3, 9, 5, 1, 1), transfer.Gains(3, 9, 5, 0, 0, 4, 2),
    transfer.Gains(3, 9, 5, 1, 1, 0, 0), transfer.Gains(1, 1, 0, 0, 2, 3, 7), transfer.Gains(8, 1, 0, 2, 2),
])
def test_phase_needs_no_unwrapping(gains):
    # The sum of factors must follow the unwrapped phase of L up to half the rate, also where
    # Ki > Kp / 4 turns the controller's numerator negative
    omega = np.linspace(1e-5, np.pi, 100001)
    phase = np.unwrap(np.angle(transfer.open_loop(omega, 0.47, gains)))
    phase -= np.round((phase[0] + np.pi) / (2 * np.pi)) * 2 * np.pi
    error = np.max(np.abs(transfer.open_loop_phase(omega, gains) - phase))
    print(f"{gains.describe()}: largest difference {error:.2e} rad")
    assert error < 1e-9


@pytest.mark.parametrize("gains", [TRACKING, transfer.Gains(3, 9, 5, 1, 1), transfer.Gains(3, 9, 5, 0, 0, 4, 2)])
def test_loop_against_its_polynomials(gains):
    for gain in CORNER_GAINS.values():
        figures = transfer.figures(gain, gains)

        # Evaluate T = N / (D + N) directly on a fine grid
        top, bottom = transfer.polynomials(gain, gains)
        omega = np.linspace(1e-4, np.pi, 400001)
        _, response = signal.freqz(top, bottom + top, worN=omega)
        magnitude = np.abs(response)
        edge = omega[np.nonzero(magnitude >= magnitude[0] / np.sqrt(2))[0][-1]]
        to_mhz = transfer.REFERENCE_HZ / (2 * np.pi) / 1e6
        print(f"G {gain:.3f}: bandwidth {figures['bandwidth_mhz']:.4f} MHz, direct {edge * to_mhz:.4f} MHz")
        assert figures["bandwidth_mhz"] == pytest.approx(edge * to_mhz, rel=2e-4)
        assert figures["peaking_db"] == pytest.approx(20 * np.log10(magnitude.max() / magnitude[0]), abs=1e-3)

        # Read the margin from an unwrapped phase that starts two integrators down
        opened = transfer.open_loop(omega, gain, gains)
        assert np.allclose(signal.freqz(top, bottom, worN=omega)[1], opened, rtol=1e-6)
        phase = np.unwrap(np.angle(opened))
        phase -= np.round((phase[0] + np.pi) / (2 * np.pi)) * 2 * np.pi
        crossing = np.argmin(np.abs(np.abs(opened) - 1))
        assert figures["margin_deg"] == pytest.approx(180 + np.degrees(phase[crossing]), abs=0.05)
        assert np.all(np.abs(transfer.poles(gain, gains)) < 1)


def test_gain_doubles_the_crossover():
    low = transfer.figures(0.3, TRACKING)["crossover_mhz"]
    high = transfer.figures(0.6, TRACKING)["crossover_mhz"]
    print(f"crossover {low:.3f} MHz at G 0.3, {high:.3f} MHz at G 0.6")
    assert 1.8 < high / low < 2.1


def print_table(table):
    for (corner, scale), row in sorted(table.items()):
        print(f"  {corner} G x{scale:.1f} = {row['gain']:.3f}: crossover {row['crossover_mhz']:.2f} MHz, "
              f"bandwidth {row['bandwidth_mhz']:.2f} MHz, peaking {row['peaking_db']:.2f} dB, "
              f"margin {row['margin_deg']:.1f} deg, zero ratio {row['zero_ratio']:.2f}")


def test_tracking_choice_meets_its_rules():
    chosen, table = transfer.choose_tracking(CORNER_GAINS, "tt", 7.7)
    print(chosen.describe())
    print_table(table)
    assert chosen == TRACKING
    for corner in CORNER_GAINS:
        row = table[corner, 1.0]
        assert 3.75 <= row["bandwidth_mhz"] <= 16.0
        assert row["peaking_db"] < 1.6
        assert row["margin_deg"] >= 55.0
        for scale in (0.8, 1.2):
            assert table[corner, scale]["peaking_db"] < 2.0
            assert table[corner, scale]["margin_deg"] >= 55.0
    assert 4.0 <= table["tt", 1.0]["zero_ratio"] <= 6.0

    # The nearest setting that meets every rule lies 1.64 MHz above the plan's 7.7 MHz at tt
    assert table["tt", 1.0]["bandwidth_mhz"] == pytest.approx(9.34, abs=0.05)


def test_todays_tracking_gains_miss_with_the_added_latency():
    # Both IIR stages at a shift of 1 leave tt and ff under 55 degrees at their own G
    assert transfer.meets_tracking(transfer.Gains(3, 9, 0, 1, 1), CORNER_GAINS, "tt") is None
    assert transfer.meets_tracking(transfer.Gains(3, 9, 0, 1, 1, 0, 0), CORNER_GAINS, "tt") is not None


def test_acquisition_keeps_its_shifts():
    chosen, table = transfer.choose_acquisition(CORNER_GAINS, ACQUISITION)
    print(chosen.describe())
    print_table(table)
    assert chosen == ACQUISITION
    assert len(table) == 9
    for row in table.values():
        assert row["crossover_mhz"] <= 12.0
        assert row["margin_deg"] >= 45.0


def test_acquisition_search_replaces_shifts_that_miss():
    # With both IIR stages at 1 and the added latency the present shifts give 44 degrees at ss
    present = transfer.Gains(2, 8, 0, 1, 1)
    assert transfer.meets_acquisition(present, CORNER_GAINS) is None
    chosen, table = transfer.choose_acquisition(CORNER_GAINS, present)
    print(chosen.describe())
    print_table(table)
    assert chosen != present and (chosen.iir_first, chosen.iir_second) == (1, 1)
    assert all(row["crossover_mhz"] <= 12.0 and row["margin_deg"] >= 45.0 for row in table.values())


def test_bad_gain_is_refused():
    for gain in (0.0, -0.4, math.nan):
        with pytest.raises(transfer.TransferError):
            transfer.figures(gain, transfer.Gains(3, 9))


# Parameter file

def example_json():
    return json.loads(EXAMPLE.read_text())


def write(folder, data, name="corner.json"):
    path = Path(folder) / name
    path.write_text(json.dumps(data))
    return path


def test_example_file_reads():
    corner = parameters.load(EXAMPLE)
    print(f"example: G {corner.gain:.4f}, span {corner.tdc_span_periods:.3f} period")
    assert "not a simulation" in corner.made_by
    assert corner.gain == pytest.approx(4.46e6 * 2.5e-9 / (3.2e9 * 7.41e-12), rel=1e-9)
    assert corner.tdc_span_periods == pytest.approx(32 * 7.41e-12 * 3.2e9, rel=1e-9)
    assert corner.table_hz.shape == (64, 2)


def test_round_trip(tmp_path):
    corner = parameters.load(EXAMPLE)
    again = parameters.load(parameters.save(corner, tmp_path / "copy.json"))
    assert np.array_equal(again.table_hz, corner.table_hz)
    assert (again.stage_s, again.kf_hz, again.corner) == (corner.stage_s, corner.kf_hz, corner.corner)


def test_missing_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="missing parameter file"):
        parameters.load(tmp_path / "absent.json")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(EXAMPLE.read_text()[:-40])
    with pytest.raises(parameters.ParameterError, match="not JSON"):
        parameters.load(path)


@pytest.mark.parametrize("section, key", [(None, "corner"), (None, "reference_hz"), ("dco", "kf_hz"),
                                          ("dco", "table_hz"), ("tdc", "stage_s"), ("tdc", "wrap_s"), (None, "tdc")])
def test_missing_key_fails(tmp_path, section, key):
    data = example_json()
    del (data[section] if section else data)[key]
    with pytest.raises(parameters.ParameterError, match=f"missing key .*{key}"):
        parameters.load(write(tmp_path, data))


@pytest.mark.parametrize("section, key, value", [
    ("tdc", "stage_s", float("nan")),
    ("tdc", "stage_s", float("inf")),
    ("tdc", "stage_s", 1e-9),
    ("tdc", "stage_s", -7.41e-12),
    ("tdc", "stages", 16),
    ("tdc", "wrap_s", 400e-12),
    ("dco", "kf_hz", 0.0),
    ("dco", "kf_hz", "4.46e6"),
    (None, "reference_hz", True),
    (None, "ratio", 8.5),
])
def test_bad_value_fails(tmp_path, section, key, value):
    data = example_json()
    (data[section] if section else data)[key] = value
    with pytest.raises(parameters.ParameterError):
        parameters.load(write(tmp_path, data))


def test_bad_table_fails(tmp_path):
    for change in ("short", "swapped", "nan", "zero"):
        data = example_json()
        table = data["dco"]["table_hz"]
        if change == "short":
            table.pop()
        elif change == "swapped":
            table[20].reverse()
        elif change == "nan":
            table[5][1] = float("nan")
        else:
            table[63][1] = 0.0
        with pytest.raises(parameters.ParameterError):
            parameters.load(write(tmp_path, data))
        print(f"table {change}: refused")


# Oscillator table

def test_period_is_linear_in_units():
    table = parameters.load(EXAMPLE).table_hz
    ring = dco.Dco(table)
    low, high = 1 / table[20, 0], 1 / table[20, 1]
    assert ring.period(20, 0) == pytest.approx(low, rel=1e-6, abs=0)
    assert ring.period(20, 32) == pytest.approx(high, rel=1e-6, abs=0)
    assert ring.period(20, 8) == pytest.approx(low + (high - low) / 4, rel=1e-6, abs=0)
    assert ring.frequency(20, 10) > ring.frequency(20, 11) > ring.frequency(21, 11)


def test_gain_near_target():
    ring = dco.Dco(parameters.load(EXAMPLE).table_hz)
    band, units = ring.nearest(3.2e9)
    print(f"3.2 GHz at band {band}, {units:.3f} units, Kf {ring.gain_hz(3.2e9) / 1e6:.4f} MHz")
    assert ring.frequency(band, units) == pytest.approx(3.2e9, rel=1e-12)
    assert ring.gain_hz(3.2e9) == pytest.approx(4.46e6, rel=1e-3)


def test_grid_shift_moves_by_the_spacing():
    table = parameters.load(EXAMPLE).table_hz
    plain = dco.Dco(table)
    for shift, neighbour in ((0.5, 21), (-0.5, 19)):
        moved = dco.Dco(table, shift)
        step = moved.frequency(20, 16) - plain.frequency(20, 16)
        print(f"grid shift {shift:+}: band 20 moves {step / 1e6:+.2f} MHz")
        assert moved.period(20, 16) == pytest.approx((plain.period(20, 16) + plain.period(neighbour, 16)) / 2, rel=1e-6, abs=0)
        assert np.sign(step) == -np.sign(shift)
    assert dco.Dco(table, 0.25).frequency(63, 32) < plain.frequency(63, 32)
    assert dco.Dco(table, -0.25).frequency(0, 0) > plain.frequency(0, 0)


def test_out_of_range_codes_fail():
    ring = dco.Dco(parameters.load(EXAMPLE).table_hz)
    for band, units in ((64, 0), (-1, 0), (10, 33), (10, -1)):
        with pytest.raises(dco.DcoError):
            ring.period(band, units)


# TDC

def test_code_at_known_delays():
    converter = tdc.Tdc(stage_s=10e-12, zero_s=5e-12, wrap_s=-20e-12)
    cases = [(4.9e-12, 0), (5.1e-12, 1), (14.9e-12, 1), (15.1e-12, 2), (160e-12, 16), (400e-12, 32)]
    for delta, code in cases:
        assert converter.code(delta) == code, f"{delta * 1e12} ps"
    assert converter.code(converter.centre(11)) == 11
    assert converter.pattern(3) == 0b111
    assert converter.pattern(0) == 0 and converter.pattern(32) == 0xFFFFFFFF


def test_wrap_picks_the_resampled_edge():
    late = tdc.Tdc(stage_s=10e-12, zero_s=0.0, wrap_s=0.0)
    early = tdc.Tdc(stage_s=10e-12, zero_s=0.0, wrap_s=-20e-12)
    edges = [-10e-12, 302e-12]
    assert late.delta(edges) == pytest.approx(302e-12, rel=1e-6, abs=0)
    assert early.delta(edges) == pytest.approx(-10e-12, rel=1e-6, abs=0)
    assert early.delta(list(reversed(edges))) == pytest.approx(-10e-12, rel=1e-6, abs=0)
    with pytest.raises(tdc.TdcError):
        late.delta([-30e-12, -5e-12])


def test_resampled_edge_follows_phase_and_both_periods():
    # A ring 0.25 of a cycle past its edge: the last edge ran at the old 400 ps, the next comes at the new 300 ps
    late = tdc.Tdc(stage_s=10e-12, zero_s=0.0, wrap_s=0.0)
    early = tdc.Tdc(stage_s=10e-12, zero_s=0.0, wrap_s=-150e-12)
    assert late.resampled(3.25, 400e-12, 300e-12) == pytest.approx(225e-12, rel=1e-6, abs=0)
    assert early.resampled(3.25, 400e-12, 300e-12) == pytest.approx(-100e-12, rel=1e-6, abs=0)
    assert late.resampled(3.25, 300e-12, 400e-12) == pytest.approx(300e-12, rel=1e-6, abs=0)
