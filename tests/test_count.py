"""Prescaler count window tests"""

import numpy as np
import pytest

from jujube.count import count_windows
from jujube.measure import MeasurementError

VDD = 0.7
PERIOD = 312.5e-12
REFERENCE = 2.5e-9
STEP = 0.5e-12
STOP = 20e-9
FIRST_INPUT = 100e-12
SLEW = 6e-12
ENABLE_SLEW = 20e-12
SETUP = 15e-12
GATE_DELAY = 8e-12
DIVIDER_DELAY = 40e-12
HIGH = 4 * PERIOD

# Three reference periods on, one off, two on
CLEAN = ((REFERENCE, 4 * REFERENCE), (5 * REFERENCE, 7 * REFERENCE))


def pulses(time, rises, falls, slew=SLEW, peak=VDD):
    """Trapezoid pulses whose edges are centred on the given rise and fall times."""
    corners = [(time[0], 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - slew / 2, 0.0), (rise + slew / 2, peak), (fall - slew / 2, peak), (fall + slew / 2, 0.0)]
    corners.append((time[-1] + 1, 0.0))
    times, levels = zip(*corners)
    return np.interp(time, times, levels)


def input_rises():
    return FIRST_INPUT + PERIOD * np.arange(int((STOP - FIRST_INPUT) / PERIOD) - 1)


def passed(rises, window):
    """Input edges that an ideal enable latch and gate pass in one window."""
    rise, fall = window
    return rises[(rises >= rise + SETUP) & (rises < fall + SETUP)]


def prescaler_run(windows=CLEAN, ratios=(8, 8), dropped=None, late=None, highs=(HIGH,)):
    """Waveforms of an ideal prescaler run.

    dropped is a (window, edge) gated edge left out, late a (window, count, delay) count edge moved later,
    and highs the high times of count_clk in turn.
    """
    time = np.arange(int(STOP / STEP) + 1) * STEP
    rises = input_rises()

    # Gate and divide each window
    gated_rises = []
    count_rises = []
    for index, (window, ratio) in enumerate(zip(windows, ratios)):
        edges = passed(rises, window) + GATE_DELAY
        if dropped is not None and dropped[0] == index:
            edges = np.delete(edges, dropped[1])
        gated_rises.extend(edges)
        counts = list(edges[ratio - 1::ratio] + DIVIDER_DELAY)
        if late is not None and late[0] == index:
            counts[late[1]] += late[2]
        count_rises.extend(counts)

    # Draw the waveforms
    gated_rises = np.array(gated_rises)
    count_rises = np.array(count_rises)
    count_highs = np.resize(np.array(highs), count_rises.size)
    opens = [rise for rise, _ in windows]
    closes = [fall for _, fall in windows]
    return dict(
        time=time,
        count_in=pulses(time, rises, rises + PERIOD / 2),
        gated=pulses(time, gated_rises, gated_rises + PERIOD / 2),
        count_clk=pulses(time, count_rises, count_rises + count_highs, slew=8e-12),
        enable=pulses(time, opens, closes, slew=ENABLE_SLEW),
        vdd=VDD,
    )


def measured(waveforms):
    result = count_windows(**waveforms)
    print(" ".join(f"{key} {value}" for key, value in result.items() if key != "details"))
    for detail in result["details"]:
        print(f"  window at {detail['enable_rise_s'] * 1e9:.3f} ns: {detail['gated_edges']} gated edges, "
              f"ratios {detail['ratios']}")
    return result


# Clean windows


@pytest.mark.parametrize("second_rise, release, ratios", [
    (5 * REFERENCE, 1, [[8, 8, 8], [8, 8]]),
    (12.59e-9, 2, [[8, 8, 8], [8]]),
])
def test_clean_run_reads_eight(second_rise, release, ratios):
    # The second rise lands well clear of an input edge, or inside its setup time.
    result = measured(prescaler_run(windows=(CLEAN[0], (second_rise, CLEAN[1][1]))))
    assert result["windows"] == 2
    assert result["input_period_s"] == pytest.approx(PERIOD, abs=0.1e-12)
    assert result["ratio_worst"] == 8
    assert result["missing_counts"] == 0
    assert result["gate_errors"] == 0
    assert result["gated_off_edges"] == 0
    assert result["runts"] == 0
    assert result["release_edges_max"] == release
    assert [detail["ratios"] for detail in result["details"]] == ratios
    assert result["count_edges"] == sum(len(window) for window in ratios)


def test_clean_run_details():
    result = measured(prescaler_run())
    first, second = result["details"]
    assert first["enable_rise_s"] == pytest.approx(CLEAN[0][0], abs=0.1e-12)
    assert first["enable_fall_s"] == pytest.approx(CLEAN[0][1], abs=0.1e-12)
    assert (first["gated_edges"], first["count_edges"], first["ratios"]) == (24, 3, [8, 8, 8])
    assert (second["gated_edges"], second["count_edges"], second["ratios"]) == (16, 2, [8, 8])


# Other dividers


@pytest.mark.parametrize("ratio", [7, 9])
def test_other_dividers_read_their_ratio(ratio):
    result = measured(prescaler_run(ratios=(ratio, ratio)))
    assert result["ratio_worst"] == ratio
    assert all(set(detail["ratios"]) == {ratio} for detail in result["details"])


def test_divide_by_nine_misses_counts():
    # 24 edges give 2 counts where 3 are due, and 16 give 1 where 2 are due.
    assert measured(prescaler_run(ratios=(9, 9)))["missing_counts"] == 2


@pytest.mark.parametrize("ratios, worst", [
    ((8, 10), 10), ((10, 8), 10),
    ((8, 7), 7), ((7, 8), 7),
    ((7, 9), 9), ((9, 7), 9),
])
def test_worst_ratio_in_either_order(ratios, worst):
    assert measured(prescaler_run(ratios=ratios))["ratio_worst"] == worst


def test_late_count_edge_widens_the_first_interval():
    # Delay the first count edge
    result = measured(prescaler_run(late=(0, 0, PERIOD + 20e-12)))
    assert result["details"][0]["ratios"] == [9, 7, 8]
    assert result["ratio_worst"] == 9


# Runts


def test_low_count_pulse_is_a_runt():
    # Add a 60% pulse
    waveforms = prescaler_run()
    waveforms["count_clk"] = waveforms["count_clk"] + pulses(waveforms["time"], [11.6e-9], [11.8e-9], peak=0.6 * VDD)
    assert measured(waveforms)["runts"] == 1


def test_narrow_gated_glitch_is_a_runt():
    # Add a 30 ps glitch
    waveforms = prescaler_run()
    waveforms["gated"] = waveforms["gated"] + pulses(waveforms["time"], [11.6e-9], [11.63e-9], slew=4e-12)
    assert measured(waveforms)["runts"] == 1


def test_narrow_count_pulse_is_a_runt():
    # Narrow the second count pulse
    result = measured(prescaler_run(highs=(HIGH, PERIOD / 3, HIGH, HIGH, HIGH)))
    assert result["runts"] == 1
    assert result["ratio_worst"] == 8


# Gate


def test_count_edge_with_enable_low_is_gated_off():
    waveforms = prescaler_run()
    waveforms["count_clk"] = waveforms["count_clk"] + pulses(waveforms["time"], [11.5e-9], [11.9e-9])
    result = measured(waveforms)
    assert result["gated_off_edges"] == 1
    assert result["count_edges"] == 6
    assert result["ratio_worst"] == 8


def test_gated_edges_with_enable_low_are_gated_off():
    # Pass two edges while low
    waveforms = prescaler_run()
    rises = input_rises()
    extra = rises[(rises > 11e-9) & (rises < 11.5e-9)] + GATE_DELAY
    assert extra.size == 2
    waveforms["gated"] = waveforms["gated"] + pulses(waveforms["time"], extra, extra + PERIOD / 2)
    result = measured(waveforms)
    assert result["gated_off_edges"] == 2
    assert result["gate_errors"] == 0


def test_gated_edges_before_the_first_window_are_gated_off():
    waveforms = prescaler_run()
    rises = input_rises()[:2] + GATE_DELAY
    waveforms["gated"] = waveforms["gated"] + pulses(waveforms["time"], rises, rises + PERIOD / 2)
    assert measured(waveforms)["gated_off_edges"] == 2


def test_missing_gated_edge_is_a_gate_error():
    # Drop gated edge 12
    result = measured(prescaler_run(dropped=(0, 11)))
    assert result["gate_errors"] == 1
    assert result["details"][0]["ratios"] == [8, 9]
    assert result["ratio_worst"] == 9


def test_shut_gate_reads_a_late_release():
    # Drop every gated edge of the second window
    result = measured(prescaler_run(dropped=(1, slice(None))))
    assert result["details"][1]["gated_edges"] == 0
    assert result["release_edges_max"] == 18
    assert result["ratio_worst"] == 8


def test_gated_edge_off_the_input_is_a_gate_error():
    # Add a pulse between inputs
    waveforms = prescaler_run()
    rise = passed(input_rises(), CLEAN[0])[4] + PERIOD * 0.6
    waveforms["gated"] = waveforms["gated"] + pulses(waveforms["time"], [rise], [rise + 100e-12])
    assert measured(waveforms)["gate_errors"] == 1


# Edge choice


def test_count_falling_edges_are_not_counted():
    # Vary the high time
    waveforms = prescaler_run(highs=(1.5 * PERIOD, 6.5 * PERIOD, 3.5 * PERIOD))
    result = measured(waveforms)
    assert [detail["ratios"] for detail in result["details"]] == [[8, 8, 8], [8, 8]]
    assert result["ratio_worst"] == 8
    assert result["gated_off_edges"] == 0
    assert result["runts"] == 0

    # Read the falling edges instead
    inverted = measured(dict(waveforms, count_clk=VDD - waveforms["count_clk"]))
    assert inverted["ratio_worst"] == 13


# Garbled input


def garbled(change):
    waveforms = prescaler_run()
    change(waveforms)
    return waveforms


def shorten(waveforms):
    waveforms["gated"] = waveforms["gated"][:-1]


def spoil(waveforms):
    waveforms["count_in"][1000] = np.nan


def stall(waveforms):
    waveforms["time"][5000] = waveforms["time"][4999]


def flatten(waveforms):
    waveforms["enable"] = np.zeros_like(waveforms["time"])


def hold_high(waveforms):
    waveforms["enable"] = pulses(waveforms["time"], [REFERENCE], [STOP + 1e-9], slew=ENABLE_SLEW)


def silence(waveforms):
    waveforms["count_clk"] = np.zeros_like(waveforms["time"])


def stop_input(waveforms):
    waveforms["count_in"] = np.zeros_like(waveforms["time"])


def fold(waveforms):
    waveforms["gated"] = np.stack([waveforms["gated"], waveforms["gated"]])


def unpower(waveforms):
    waveforms["vdd"] = 0.0


@pytest.mark.parametrize("change, message", [
    (shorten, "differ in length"),
    (spoil, "count_in: values are not finite"),
    (stall, "time does not increase"),
    (flatten, "no complete enable window"),
    (hold_high, "no complete enable window"),
    (silence, "no enable window holds a count_clk edge"),
    (stop_input, "count_in rises 0 times"),
    (fold, "gated: need a 1-D array"),
    (unpower, "not positive"),
])
def test_garbled_input_is_refused(change, message):
    with pytest.raises(MeasurementError, match=message):
        count_windows(**garbled(change))
