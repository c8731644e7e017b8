"""Phase detector fit decks"""

import re

import numpy as np
import pytest

from jujube import phase_detector

ENV = {"vdd": 0.7, "header": "h.spice", "netlist": "n.spice"}
BAND = 21


def timing(deck):
    """Source edge, tap read time and stop of a phase detector deck, in s."""
    source = re.search(r"^Vref ref_source 0 pulse\(0 \{vdd\} (\S+)", deck, re.M)
    read = re.search(r"^meas tran tap0 find v\(q0\) at=(\S+)$", deck, re.M)
    stop = re.search(r"^tran 1p (\S+)n 0 1p uic$", deck, re.M)
    return float(source.group(1)) + 50e-12, float(read.group(1)), float(stop.group(1)) * 1e-9


def test_default_deck_reads_where_the_logic_reads():
    print("taps read half a reference period after a source edge at 0.6 ns, and the run stops 10 ps later")
    edge, read, stop = timing(phase_detector.phase_detector_deck(ENV, 110e-12, band=BAND))
    assert edge == pytest.approx(0.6e-9, rel=1e-6, abs=0)
    assert read == pytest.approx(0.6e-9 + 1.25e-9, rel=1e-6, abs=0)
    assert stop == pytest.approx(read + 0.01e-9, abs=0.1e-12)


@pytest.mark.parametrize("delta", [50e-12, 170e-12])
def test_fit_deck_reads_soon_after_the_captured_edge(delta):
    print(f"fit deck at {delta * 1e12:.0f} ps reads 200 ps after the stand-in edge")
    deck = phase_detector.phase_detector_deck(ENV, delta, phase_detector.FIT_READ_AFTER, BAND)
    edge, read, stop = timing(deck)
    assert edge == pytest.approx(0.6e-9, rel=1e-6, abs=0)
    assert read == pytest.approx(0.6e-9 + delta + 0.2e-9, rel=1e-6, abs=0)
    assert stop == pytest.approx(read + 0.01e-9, abs=0.1e-12)


@pytest.mark.parametrize("read_after", [None, 0.2e-9])
def test_stand_in_edge_follows_the_delta(read_after):
    print("the stand-in's falling source edge sits delta after the reference edge, less the inverter allowance")
    deck = phase_detector.phase_detector_deck(ENV, 80e-12, read_after, BAND)
    fields = re.search(r"^Vclock clock 0 pulse\(\{vdd\} 0 (\S+) (\S+)", deck, re.M)
    delay, rise = float(fields.group(1)), float(fields.group(2))
    period = 2.5e-9 / 8
    edges = delay + rise / 2 + period * np.arange(8)
    assert np.min(np.abs(edges - (0.6e-9 + 80e-12 - 3e-12))) == pytest.approx(0.0, abs=1e-15)


def test_stand_in_holds_the_band_on_both_phases():
    """Band 21 (010101) turns on coarse bits 0, 2 and 4, whose active-low driver outputs sit at 0, and the
    lower 16 fine units."""
    deck = phase_detector.phase_detector_deck(ENV, 80e-12, band=BAND)
    levels = dict(re.findall(r"^V(bn\d+|fn\d+) \S+ 0 (\S+)$", deck, re.M))
    assert [levels[f"bn{bit}"] for bit in range(6)] == ["0", "{vdd}", "0", "{vdd}", "0", "{vdd}"]
    assert [levels[f"fn{unit}"] for unit in range(32)] == ["0"] * 16 + ["{vdd}"] * 16
    assert re.search(r"^Xbank0 ph0 bn0 .* fn31 vdda 0 dco_slice$", deck, re.M)
    assert re.search(r"^Xbank4 ph4 bn0 .* fn31 vdda 0 dco_slice$", deck, re.M)
    assert "Xstage clock clockb ph0 ph4 vdda 0 dco_stage" in deck


@pytest.mark.parametrize("band", [None, -1, 64])
def test_stand_in_refuses_a_missing_or_impossible_band(band):
    with pytest.raises(phase_detector.PhaseDetectorError):
        phase_detector.phase_detector_deck(ENV, 80e-12, band=band)


def test_fit_uses_the_short_decks(monkeypatch):
    print("the fit runs the five deltas with the short decks and fits their codes")
    asked = {}

    def run_points(env, folder, deltas, band, prefix="pd", read_after_s=None):
        asked.update(deltas=list(deltas), read_after=read_after_s, band=band)
        offsets = [delta + 3.7e-12 for delta in deltas]
        return offsets, [int(np.floor((offset - 8.4e-12) / 5.45e-12)) + 1 for offset in offsets]

    monkeypatch.setattr(phase_detector, "run_points", run_points)
    zero, stage = phase_detector.fit_phase_detector(ENV, "unused", BAND)
    assert asked == {"deltas": list(phase_detector.FIT_DELTAS), "read_after": 0.2e-9, "band": BAND}
    assert stage == pytest.approx(5.45e-12, rel=0.03, abs=0)
    assert zero == pytest.approx(8.4e-12, abs=2e-12)


# Wrap search

ZERO = 13.1e-12
STAGE = 7.5e-12
PERIOD = 312.5e-12
SHIFT = 4.4e-12


def ideal_probe(wrap):
    """Phase detector whose resampler takes the first ring edge at or after the wrap, with the calls it got."""
    calls = []

    def probe(deltas):
        deltas = list(deltas)
        calls.append(deltas)
        results = []
        for requested in deltas:
            edge = requested + SHIFT
            edge += PERIOD * np.ceil((wrap - edge) / PERIOD)
            results.append(((requested + SHIFT) % PERIOD, phase_detector.model_code(edge, ZERO, STAGE)))
        return results

    return probe, calls


def fit_points():
    return [(delta + SHIFT, phase_detector.model_code(delta + SHIFT, ZERO, STAGE)) for delta in phase_detector.FIT_DELTAS]


def all_pairs_bracket(wrap):
    """Bracket of the thirds search with both probes of every pair run, from its own arithmetic."""
    low, high = -PERIOD / 8 + SHIFT, SHIFT
    for _ in range(phase_detector.WRAP_ROUNDS):
        width = high - low
        for probe in (low + width / 3, low + 2 * width / 3):
            if probe < wrap:
                low = max(low, probe)
            else:
                high = min(high, probe)
    return low, high


@pytest.mark.parametrize("wrap, runs", [(-2e-12, 5), (-6e-12, 5), (1.5e-12, 4), (-30e-12, 6)])
def test_wrap_probes_run_one_at_a_time_from_the_top(wrap, runs):
    print(f"wrap at {wrap * 1e12:+.1f} ps: one probe a call, the lower probe only when the upper took its own edge")
    probe, calls = ideal_probe(wrap)
    low, high = phase_detector.find_wrap(probe, ZERO, STAGE, PERIOD, fit_points())
    assert all(len(call) == 1 for call in calls)
    assert len(calls) == runs
    assert low < wrap <= high
    assert (low, high) == pytest.approx(all_pairs_bracket(wrap), abs=1e-15)


@pytest.mark.parametrize("answer", [lambda delta: [], lambda delta: [(float("nan"), 0)], lambda delta: [(delta, 40)]])
def test_wrap_search_refuses_a_garbled_probe(answer):
    print("a probe that answers nothing, a garbled offset or a code beyond the chain is refused")
    probe, calls = ideal_probe(-2e-12)

    def garbled(deltas):
        if len(calls) == 2:
            return answer(deltas[0])
        return probe(deltas)

    with pytest.raises(phase_detector.PhaseDetectorError):
        phase_detector.find_wrap(garbled, ZERO, STAGE, PERIOD, fit_points())
