"""Jitter budget"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/model"))

import jitter_runs  # noqa: E402
from jujube import ring_noise, switching_noise  # noqa: E402
from jujube.measure import MeasurementError  # noqa: E402
from model import figures, jitter, parameters, transfer  # noqa: E402

CASES = ROOT / "tests/cases"
TRACKING = figures.register_gains()["tracking"]
EDGES = {"tdc": 0.5e-12, "resampler": 0.2e-12, "early_replica": 0.15e-12, "refbuf": 0.3e-12}


def slow_loop():
    corner = parameters.load(CASES / "model_ss_0p665v_105c.json")
    return corner, jitter.Loop(corner.gain, TRACKING, corner.reference_hz)


def noise(**changes):
    values = dict(ring_white_rad2_hz=1e3, ring_flicker_rad2_hz2=1e8, kf_hz=7.6e6, stage_s=11.5e-12,
                  edges_s=dict(EDGES), clock_buffer_s=0.07e-12)
    values.update(changes)
    return jitter.Noise(**values)


# Integration against closed forms

def test_white_through_a_first_order_low_pass():
    # S0 / (1 + (f/fc)^2) over f1..f2 integrates to S0 fc (atan(f2/fc) - atan(f1/fc))
    frequency = jitter.grid()
    corner_hz, density = 5e6, 1e-12
    spectrum = density / (1 + (frequency / corner_hz) ** 2)
    expected = density * corner_hz * (math.atan(2e8 / corner_hz) - math.atan(1e4 / corner_hz))
    found = jitter.integrate(frequency, spectrum)
    print(f"integral {found:.6e} against {expected:.6e}")
    assert found == pytest.approx(expected, rel=1e-4, abs=0)


def test_flicker_end_integrates_exactly():
    frequency = jitter.grid()
    found = jitter.integrate(frequency, 1e8 / frequency**3)
    assert found == pytest.approx(1e8 / 2 * (1e4**-2 - 2e8**-2), rel=1e-4)


def test_white_timing_keeps_its_variance():
    # Over 0 to rate/2 the density must give back sigma^2 in time
    rate = 4e8
    frequency = np.linspace(1.0, rate / 2, 20001)
    spectrum = jitter.white_timing(frequency, 1e-12, rate)
    variance = np.trapezoid(spectrum, frequency) / (2 * np.pi * jitter.CARRIER_HZ) ** 2
    assert math.sqrt(variance) == pytest.approx(1e-12, rel=1e-3, abs=0)


def test_seconds_converts_at_the_carrier():
    assert jitter.seconds((2 * np.pi * 3.2e9 * 2e-12) ** 2) == pytest.approx(2e-12, rel=1e-12, abs=0)


# Quantization terms

def test_dsm_sigma_closed_form():
    found = jitter.dsm_sigma(7.6e6, 4e8)
    expected = 7.6e6 * 2.5e-9 / (3.2e9 * math.sqrt(12))
    print(f"DSM {found * 1e12:.4f} ps a cycle")
    assert found == pytest.approx(expected, rel=1e-12, abs=0)
    assert found == pytest.approx(1.714e-12, rel=1e-3, abs=0)


def test_tdc_sigma_closed_form():
    assert jitter.tdc_sigma(11.5e-12) == pytest.approx(3.3198e-12, rel=1e-4, abs=0)


def test_quantization_shares_at_a_known_gain():
    # Through T the TDC term keeps the share of the band that the loop passes, and the DSM term
    # through 1 - T the rest; each is checked against its own integral of |T|^2 or |1 - T|^2
    corner, loop = slow_loop()
    frequency = jitter.grid()
    shares = jitter.budget(frequency, jitter.output_spectra(frequency, loop, noise(kf_hz=corner.kf_hz,
                                                                                   stage_s=corner.stage_s)))
    nyquist = corner.reference_hz / 2
    passed = jitter.integrate(frequency, loop.response(frequency, jitter.THROUGH_T)) / nyquist
    stopped = jitter.integrate(frequency, loop.response(frequency, jitter.THROUGH_ONE_MINUS_T)) / nyquist
    tdc = corner.stage_s / math.sqrt(12) * math.sqrt(passed)
    dsm = corner.kf_hz / (corner.reference_hz * 3.2e9 * math.sqrt(12)) * math.sqrt(stopped)
    print(f"G {corner.gain:.4f}: TDC {shares['tdc_quantization'] * 1e12:.3f} ps, DSM {shares['dsm'] * 1e12:.3f} ps")
    assert shares["tdc_quantization"] == pytest.approx(tdc, rel=1e-6, abs=0)
    assert shares["dsm"] == pytest.approx(dsm, rel=1e-6, abs=0)
    assert 0.5e-12 < shares["tdc_quantization"] < 1.0e-12
    assert 1.5e-12 < shares["dsm"] < 2.0e-12


def test_quantization_moves_with_its_cause():
    _, loop = slow_loop()
    frequency = jitter.grid()
    single = jitter.budget(frequency, jitter.output_spectra(frequency, loop, noise()))
    double = jitter.budget(frequency, jitter.output_spectra(frequency, loop, noise(kf_hz=2 * 7.6e6,
                                                                                   stage_s=2 * 11.5e-12)))
    assert double["dsm"] / single["dsm"] == pytest.approx(2, rel=1e-9)
    assert double["tdc_quantization"] / single["tdc_quantization"] == pytest.approx(2, rel=1e-9)


# Shape of the loop

def filtered_loop():
    # Fix the gains of the shape tests, the second IIR stage at a shift of 1, so that they do not follow the registers
    return jitter.Loop(0.52, transfer.Gains(3, 9, 5, 0, 1), 4e8)


def test_tracking_is_a_low_pass():
    loop = filtered_loop()
    low, high = loop.response(np.array([1e4, 2e8]), jitter.THROUGH_T)
    assert low == pytest.approx(1, abs=1e-3)
    assert high < 1e-3


def test_error_is_a_high_pass():
    loop = filtered_loop()
    low, high = loop.response(np.array([1e4, 2e8]), jitter.THROUGH_ONE_MINUS_T)
    assert low < 1e-6
    assert high == pytest.approx(1, abs=0.05)


def test_tracking_and_error_add_to_one():
    corner, _ = slow_loop()
    frequency = np.logspace(4, np.log10(2e8), 50)
    tracking = transfer.tracking_response(frequency, corner.gain, TRACKING, corner.reference_hz)
    error = transfer.error_response(frequency, corner.gain, TRACKING, corner.reference_hz)
    assert np.max(np.abs(tracking + error - 1)) < 1e-9


@pytest.mark.xfail(strict=True, reason="listed miss jitter_test_top_end in signoff/pending: the ring noise's share "
                   "at 200 MHz is 0.931 of the free ring's with the present gains")
def test_ring_noise_is_suppressed_inside_the_loop():
    _, loop = slow_loop()
    frequency = jitter.grid()
    spectra = jitter.output_spectra(frequency, loop, noise())
    free = jitter.ring_spectrum(frequency, 1e3, 1e8)
    assert spectra["ring"][0] < 1e-6 * free[0]
    assert spectra["ring"][-1] == pytest.approx(free[-1], rel=0.05, abs=0)


def test_responses_refuse_frequencies_past_nyquist():
    with pytest.raises(transfer.TransferError):
        transfer.tracking_response([3e8], 0.5, TRACKING, 4e8)
    with pytest.raises(transfer.TransferError):
        transfer.error_response([0.0], 0.5, TRACKING, 4e8)


# Missing or garbled noise

@pytest.mark.parametrize("changes", [
    {"ring_white_rad2_hz": float("nan")},
    {"ring_white_rad2_hz": 0.0},
    {"ring_flicker_rad2_hz2": -1.0},
    {"clock_buffer_s": 0.0},
    {"edges_s": {name: value for name, value in EDGES.items() if name != "resampler"}},
    {"edges_s": dict(EDGES, tdc=None)},
    {"stage_s": "11.5p"},
])
def test_missing_or_garbled_noise_fails(changes):
    _, loop = slow_loop()
    with pytest.raises(jitter.JitterError):
        jitter.output_spectra(jitter.grid(), loop, noise(**changes))


def test_reference_profile_scales_by_the_ratio_squared():
    _, loop = slow_loop()
    frequency = jitter.grid()
    profile = ([1e3, 1e9], [1e-14, 1e-14])
    spectra = jitter.output_spectra(frequency, loop, noise(reference_profile=profile))
    assert spectra["reference"][0] == pytest.approx(64e-14, rel=1e-3, abs=0)
    with pytest.raises(jitter.JitterError):
        jitter.output_spectra(frequency, loop, noise(reference_profile=([1e3], [1e-14])))


# Switching-point noise

def test_plateau_reads_current_over_capacitance():
    # A node of 1 fF with 1e-24 A^2/Hz of noise current and a pole at 10 GHz
    frequency = np.logspace(11, 13, 11)
    rate = 1e-24 / (1e-15) ** 2
    pole = 1e10
    density = np.sqrt(rate / ((2 * np.pi * pole) ** 2 + (2 * np.pi * frequency) ** 2))
    assert switching_noise.plateau(frequency, density) == pytest.approx(rate, rel=0.02)


def test_plateau_refuses_a_spectrum_that_is_not_flat():
    frequency = np.logspace(11, 13, 11)
    with pytest.raises(MeasurementError):
        switching_noise.plateau(frequency, np.full(frequency.shape, 1e-9))
    with pytest.raises(MeasurementError):
        switching_noise.plateau(frequency, np.full(frequency.shape, np.nan))


def test_edge_jitter_known_answer():
    # 1e6 V^2/s over a 0.35 V / 50 V/ns window of 7 ps: sqrt(1e6 * 7e-12 / 2) / 5e10 = 37.4 fs
    found = switching_noise.edge_jitter(1e6, -5e10, 0.7)
    assert found == pytest.approx(math.sqrt(1e6 * 7e-12 / 2) / 5e10, rel=1e-12, abs=0)
    assert found == pytest.approx(37.42e-15, rel=1e-3, abs=0)
    with pytest.raises(MeasurementError):
        switching_noise.edge_jitter(1e6, 0.0, 0.7)


@pytest.mark.parametrize("rising, falling", [(40e9, -60e9), (60e9, -40e9)])
def test_worst_slope_takes_the_slower_direction(rising, falling):
    values = [rising, falling, rising, falling]
    assert switching_noise.worst_slope(values) == pytest.approx(min(abs(rising), abs(falling)))


def test_slopes_read_sign_and_size():
    time = np.linspace(0.5e-9, 1.0e-9, 501)
    voltage = np.clip((time - 0.7e-9) * 50e9, 0, 0.7)
    found = switching_noise.slopes(time, voltage, 0.35)
    assert found.size == 1 and found[0] == pytest.approx(50e9, rel=1e-6)
    found = switching_noise.slopes(time, 0.7 - voltage, 0.35)
    assert found[0] == pytest.approx(-50e9, rel=1e-6)
    with pytest.raises(MeasurementError):
        switching_noise.worst_slope(switching_noise.slopes(time, np.zeros_like(time), 0.35))


def test_crossing_interpolates_and_fails_without_one():
    sweep = np.linspace(0, 0.7, 8)
    assert switching_noise.crossing(sweep, 0.7 - sweep, 0.35) == pytest.approx(0.35)
    with pytest.raises(MeasurementError):
        switching_noise.crossing(sweep, np.zeros_like(sweep), 0.35)


def test_chain_adds_each_stage_in_quadrature():
    slopes = {"a": 5e10, "b": 5e10, "c": 5e10}
    one = switching_noise.edge_jitter(1e6, 5e10, 0.7)
    found = switching_noise.block_jitter({"a": 1e6}, slopes, 0.7, chain=("a", ["a", "b", "c"]))
    assert found == pytest.approx(math.sqrt(3) * one, rel=1e-12, abs=0)


# Model bench call

def test_bench_call_fails_cleanly_when_ring_noise_raises(monkeypatch, tmp_path):
    def broken(*arguments):
        raise MeasurementError("kick transient held no crossings")

    monkeypatch.setattr(ring_noise, "measure", broken)
    monkeypatch.setattr(switching_noise, "measure", lambda *arguments: pytest.fail("ran past the ring"))
    corner = parameters.load(CASES / "model_ss_0p665v_105c.json")
    fit = SimpleNamespace(frequency=lambda band, units: 3.3e9 - 20e6 * band - 2e6 * units)
    with pytest.raises(MeasurementError):
        jitter_runs.figures({"vdd": 0.665}, tmp_path, corner, {"fit": fit})
    assert not (tmp_path / jitter_runs.CSV).exists()


def test_bench_call_returns_every_share(monkeypatch, tmp_path):
    ring = {"white_rad2_hz": 6e3, "flicker_rad2_hz2": 3e9, "note": "stand-in"}
    edges = dict(EDGES, clkbuf=0.07e-12)
    monkeypatch.setattr(ring_noise, "measure", lambda *arguments: ring)
    monkeypatch.setattr(switching_noise, "measure", lambda *arguments: {"edges_s": edges, "note": "stand-in"})
    corner = parameters.load(CASES / "model_ss_0p665v_105c.json")
    fit = SimpleNamespace(frequency=lambda band, units: 3.3e9 - 20e6 * band - 2e6 * units)
    results = jitter_runs.figures({"vdd": 0.665}, tmp_path, corner, {"fit": fit})
    names = ["ring", "dsm", "tdc_quantization", "tdc", "resampler", "early_replica", "refbuf", "clkbuf"]
    shares = [results[f"jitter_{name}_ps"] for name in names]
    print(", ".join(f"{name} {share:.3f} ps" for name, share in zip(names, shares)))
    assert results["jitter_ps"] == pytest.approx(math.sqrt(sum(share**2 for share in shares)), rel=1e-9)
    assert (tmp_path / jitter_runs.CSV).read_text().startswith("# estimate from device noise")


def test_nearest_code_picks_the_closest_point():
    fit = SimpleNamespace(frequency=lambda band, units: 3.3e9 - 20e6 * band - 2e6 * units)
    band, units = jitter_runs.nearest_code(fit, 3.2e9)
    assert abs(fit.frequency(band, units) - 3.2e9) < 1e6


# Phase noise plot inputs

def plot_module():
    import plot
    return plot


def test_csv_round_trip(tmp_path):
    plot = plot_module()
    frequency = jitter.grid(points=11)
    spectra = {"ring": np.full(11, 1e-12), "dsm": np.full(11, 3e-12)}
    path = jitter_runs.write_csv(tmp_path / "phase_noise.csv", frequency, spectra,
                                 "model bench (benches/model/bench.py) at ss_0p665v_105c, schematic")
    source, read_frequency, read = plot.read_phase_noise(path)
    assert "estimate" in source and "ss_0p665v_105c" in source
    assert np.allclose(read_frequency, frequency, rtol=1e-6)
    assert np.allclose(read["total"], 4e-12, rtol=1e-6)
    assert list(read) == ["ring", "dsm", "total"]


def test_csv_without_its_estimate_line_fails(tmp_path):
    plot = plot_module()
    path = tmp_path / "phase_noise.csv"
    path.write_text("frequency_hz,ring,total\n1e4,1e-12,1e-12\n1e5,1e-12,1e-12\n")
    with pytest.raises(plot.PlotError):
        plot.read_phase_noise(path)
    with pytest.raises(plot.PlotError):
        plot.read_phase_noise(tmp_path / "missing.csv")


def test_figure_of_merit_known_answer():
    # 1 ps and 10 mW: 10 log10(1e-24 * 10) = -230 dB
    assert plot_module().figure_of_merit(1e-12, 10.0) == pytest.approx(-230.0, abs=1e-9)


def test_power_row_is_read_or_reported_missing(tmp_path):
    plot = plot_module()
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\njitter,ss_0p665v_105c,2.1,ps,schematic\n")
    assert plot.power_mw(values) is None
    assert plot.power_mw(tmp_path / "none.csv") is None
    values.write_text("row,where,value,unit,netlist\npower,tt_0p70v_25c,6.5,mW,schematic\n"
                      "power,ss_0p665v_105c,9.0,mW,schematic\n")
    assert plot.power_mw(values) == pytest.approx(6.5)
    values.write_text("row,where,value,unit,netlist\npower,tt_0p70v_25c,nan,mW,schematic\n")
    with pytest.raises(plot.PlotError):
        plot.power_mw(values)


# TDC input cut

def test_tdc_input_cut_keeps_the_input_gates_and_their_loads():
    from jujube import switching_noise
    text = (Path(__file__).resolve().parents[1] / "circuits/tdc.sp").read_text()
    lines = switching_noise.tdc_input_cut(text)
    names = [line.split()[0] for line in lines[1:-1]]
    assert lines[0] == ".subckt tdc_input early late vdd vss"
    assert lines[-1] == ".ends tdc_input"
    assert {"Nmn_early0", "Nmp_early0", "Nmn_hold", "Nmp_hold", "Nmn_early1", "Nmp_early1",
            "Nmn_stage0", "Nmp_stage0", "Ctrim_in", "Ctap_in"} <= set(names)
    assert not any(name.startswith(("Nmn_stage1", "Nmn_late")) for name in names)


def test_tdc_input_cut_fails_without_the_tdc():
    from jujube import switching_noise
    with pytest.raises(MeasurementError):
        switching_noise.tdc_input_cut(".subckt other a b\nR1 a b 1k\n.ends other\n")
