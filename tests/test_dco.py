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




# Band search

def period_table(first_period, slope, carry=0.0, bands=64):
    """Mid-fine frequencies with the period linear in band, and heavier carries into bits 4 and 5."""
    periods = [first_period + slope * band + carry * ((band >= 16) + (band >= 32) + (band >= 48))
               for band in range(bands)]
    return {band: 1 / period for band, period in enumerate(periods)}


def search(table, target_hz, width=1):
    measured = {dco.FIRST_BAND: table[dco.FIRST_BAND]}
    runs = 1
    while bands := dco.next_bands(measured, target_hz, width):
        assert all(band not in measured for band in bands)
        measured.update({band: table[band] for band in bands})
        runs += 1
        assert len(measured) <= dco.SEARCH_RUNS
    return dco.chosen_band(measured, target_hz), runs


def nearest_band(table, target_hz):
    return min(table, key=lambda band: abs(table[band] - target_hz))


@pytest.mark.parametrize("first_period, slope, carry", [
    (118e-12, 4.1e-12, 1.0e-12),
    (176e-12, 7.0e-12, 1.2e-12),
    (264e-12, 11.5e-12, 0.5e-12),
])
def test_search_finds_the_nearest_band_in_few_runs(first_period, slope, carry):
    table = period_table(first_period, slope, carry)
    band, runs = search(table, 3.2 * GHZ)
    print(f"band 0 at {first_period * 1e12:.0f} ps, {slope * 1e12:.1f} ps a band: band {band} in {runs} runs")
    assert band == nearest_band(table, 3.2 * GHZ)
    assert runs <= 4


@pytest.mark.parametrize("width", [1, 2])
def test_search_over_the_window(width):
    print(f"every target from 2.8 to 3.6 GHz, {width} runs a round")
    table = period_table(176e-12, 7.0e-12, 1.2e-12)
    for target in np.linspace(2.8, 3.6, 41) * GHZ:
        band, runs = search(table, target, width)
        assert band == nearest_band(table, target)
        assert runs <= 5


def test_search_beyond_either_end():
    print("a target above band 0 takes band 0, one below band 63 takes band 63")
    table = period_table(176e-12, 7.0e-12)
    assert search(table, 1.1 * table[0])[0] == 0
    assert search(table, 0.9 * table[63])[0] == 63


def test_chosen_band_takes_the_nearer_in_both_orders():
    print("3.2 GHz between 3.26 and 3.19 GHz takes the lower, between 3.21 and 3.12 GHz the upper")
    assert dco.chosen_band({20: 3.26 * GHZ, 21: 3.19 * GHZ}, 3.2 * GHZ) == 21
    assert dco.chosen_band({20: 3.21 * GHZ, 21: 3.12 * GHZ}, 3.2 * GHZ) == 20


def test_chosen_band_needs_a_bracket():
    print("two bands on the same side of the target choose nothing")
    with pytest.raises(dco.MeasurementError):
        dco.chosen_band({20: 3.4 * GHZ, 22: 3.3 * GHZ}, 3.2 * GHZ)


def test_band_position_known_answer():
    print("200 ps between 160 ps at band 10 and 240 ps at band 30 is band 20")
    measured = {10: 1 / 160e-12, 30: 1 / 240e-12}
    assert dco.band_position(measured, 1 / 200e-12) == pytest.approx(20.0)
    assert dco.band_position(measured, 1 / 280e-12) == pytest.approx(40.0)


def test_band_position_from_one_band_follows_the_shape():
    print("from band 16 alone, the period at band 40 is placed by the band shape")
    first = 150e-12
    measured = {16: 1 / (first * (1 + 16 * dco.BAND_SHAPE))}
    assert dco.band_position(measured, 1 / (first * (1 + 40 * dco.BAND_SHAPE))) == pytest.approx(40.0)


def test_expected_period_known_answer():
    print("periods expected from one and from two measured bands")
    first = 150e-12
    one = {16: 1 / (first * (1 + 16 * dco.BAND_SHAPE))}
    assert dco.expected_period(one, 0) == pytest.approx(first, rel=1e-6, abs=0)
    two = {10: 1 / 160e-12, 30: 1 / 240e-12}
    assert dco.expected_period(two, 20) == pytest.approx(200e-12, rel=1e-6, abs=0)
    assert dco.expected_period(two, 40) == pytest.approx(280e-12, rel=1e-6, abs=0)
    assert dco.expected_period({}, 16) == dco.FIRST_PERIOD


@pytest.mark.parametrize(
    "measured",
    [
        {},
        {10: 3.3e9, 20: 3.4e9},
        {10: 3.3e9, 20: 3.3e9},
        {10: np.nan, 20: 3.1e9},
        {10: -3.3e9, 20: 3.1e9},
        {10: 3.3e9, 64: 3.1e9},
    ],
)
def test_garbled_search_fails(measured):
    print(f"search state {measured} is refused")
    with pytest.raises(dco.MeasurementError):
        dco.next_bands(measured, 3.2 * GHZ)


# Runs that hold one steady period

class FakeRing:
    """Writes the ring.txt a deck asks for, from a sine at a fixed frequency."""

    def __init__(self, frequency):
        self.frequency = frequency
        self.stops = []

    def run_deck(self, deck, folder, name="run", **_):
        line = next(line for line in deck.splitlines() if line.startswith("tran "))
        stop = float(line.split()[2].rstrip("n")) * 1e-9
        self.stops.append(stop)
        if self.frequency:
            time, voltage = ring_wave(self.frequency, stop, delay=0.31 / self.frequency, points=4000)
        else:
            time, voltage = np.linspace(0, stop, 4000), np.full(4000, 0.7)
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "ring.txt", np.column_stack([time, voltage, time, voltage]))
        return {}


def test_steady_frequency_lengthens_for_a_slow_ring(monkeypatch, tmp_path):
    print("a ring at half the expected frequency is run again, longer")
    ring = FakeRing(1.6 * GHZ)
    monkeypatch.setattr(dco.spice, "run_deck", ring.run_deck)
    env = {"vdd": 0.7, "header": "h.spice", "netlist": "n.spice"}
    found = dco.steady_frequency(env, tmp_path, 20, 16, 1 / (3.2 * GHZ), step_ps=2.0)
    assert found == pytest.approx(1.6 * GHZ, rel=1e-4)
    assert len(ring.stops) == 2 and ring.stops[1] == pytest.approx(2 * ring.stops[0], rel=1e-6, abs=0)


def test_steady_frequency_of_a_stopped_ring_fails(monkeypatch, tmp_path):
    print("a ring that never crosses fails after every lengthening")
    ring = FakeRing(0)
    monkeypatch.setattr(dco.spice, "run_deck", ring.run_deck)
    env = {"vdd": 0.7, "header": "h.spice", "netlist": "n.spice"}
    with pytest.raises(dco.MeasurementError):
        dco.steady_frequency(env, tmp_path, 20, 16, 1 / (3.2 * GHZ))
    assert len(ring.stops) == dco.LENGTHENINGS


def test_expected_period_never_runs_below_zero():
    print("a steep line from bands 40 and 41 falls back on band 40's period at band 0")
    measured = {40: 1 / 300e-12, 41: 1 / 320e-12}
    assert dco.expected_period(measured, 0) == pytest.approx(300e-12, rel=1e-6, abs=0)


# Whole search on a table

class FakeBands:
    """Frequencies of a band table with a linear fine span, in place of ring runs."""

    def __init__(self, table, span=0.024):
        self.table, self.span, self.runs = table, span, []

    def steady_frequency(self, env, folder, band, fine_count, period_s, step_ps=1.0):
        self.runs.append((band, fine_count))
        return self.table[band] * (1 + self.span * (0.5 - fine_count / dco.FINE_UNITS))


def test_nearest_known_answer(monkeypatch, tmp_path):
    print("3.2 GHz in a table with band 48 at 3.2051 GHz mid fine and a 2.4% span")
    bands = FakeBands(period_table(120e-12, 4e-12))
    monkeypatch.setattr(dco, "steady_frequency", bands.steady_frequency)
    monkeypatch.setenv("JUJUBE_JOBS", "1")
    code = dco.nearest({"vdd": 0.7}, tmp_path, 3.2 * GHZ, step_ps=2.0)
    middle = 1 / 312e-12
    position = (middle * (1 + 0.012) - 3.2 * GHZ) / (middle * 0.024 / 32)
    print(f"band {code['band']}, fine {code['fine']} + {code['fraction']:.3f} in runs {bands.runs}")
    assert code["band"] == 48
    assert code["fine"] + code["fraction"] == pytest.approx(position, abs=1e-6)
    assert code["f_band_hi"] == pytest.approx(middle * 1.012)
    assert code["f_band_lo"] == pytest.approx(middle * 0.988)
    assert len(bands.runs) <= 6


def test_search_that_does_not_settle_fails(monkeypatch, tmp_path):
    print("a search held to two runs fails instead of guessing")
    bands = FakeBands(period_table(120e-12, 4e-12))
    monkeypatch.setattr(dco, "steady_frequency", bands.steady_frequency)
    monkeypatch.setattr(dco, "SEARCH_RUNS", 2)
    monkeypatch.setenv("JUJUBE_JOBS", "1")
    with pytest.raises(dco.MeasurementError, match="not settled"):
        dco.nearest({"vdd": 0.7}, tmp_path, 3.2 * GHZ)
