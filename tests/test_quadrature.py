"""Quadrature measurement tests"""

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jujube import quadrature
from jujube.measure import MeasurementError

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
VDD = 0.7
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

SPEC = importlib.util.spec_from_file_location(
    "quadrature_bench", Path(__file__).resolve().parents[1] / "benches/quadrature/bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


EDGE = 12e-12


def clock(time, period, rise_at, high):
    """Clock of linear edges that crosses VDD/2 rising at rise_at and falling high later, every period."""
    phase = np.mod(time - rise_at + EDGE, period) - EDGE
    up = np.clip(0.5 + phase / EDGE, 0, 1)
    down = np.clip(0.5 - (phase - high) / EDGE, 0, 1)
    return VDD * np.minimum(up, down)


def clocks(rise_skew=0.0, fall_skew=0.0, period=PERIOD, stop=4.0, step=0.25e-12):
    """clk0 and clk90 with clk90 late by a quarter period plus the given skew on each edge."""
    time = np.arange(0, stop * period, step)
    clk0 = clock(time, period, 0.3 * period, period / 2)
    clk90 = clock(time, period, 0.55 * period + rise_skew, period / 2 + fall_skew - rise_skew)
    return time, clk0, clk90


# Known skew

@pytest.mark.parametrize("rise_skew, fall_skew", [(2e-12, -0.7e-12), (-1.3e-12, 3.1e-12)])
def test_known_skew_gives_known_degrees(rise_skew, fall_skew):
    print(f"clk90 late by {rise_skew * 1e12:+.1f} ps rising and {fall_skew * 1e12:+.1f} ps falling")
    time, clk0, clk90 = clocks(rise_skew, fall_skew)
    result = quadrature.seed_errors(time, clk0, clk90, VDD / 2, skip=1, cycles=2)
    assert result["period_s"] == pytest.approx(PERIOD, rel=1e-4, abs=0)
    assert result["rise_deg"] == pytest.approx(360 * rise_skew / PERIOD, abs=2e-3)
    assert result["fall_deg"] == pytest.approx(360 * fall_skew / PERIOD, abs=2e-3)


def test_no_skew_reads_zero():
    print("exact quadrature reads zero on both edges")
    time, clk0, clk90 = clocks()
    result = quadrature.seed_errors(time, clk0, clk90, VDD / 2, skip=1, cycles=2)
    assert abs(result["rise_deg"]) < 2e-3
    assert abs(result["fall_deg"]) < 2e-3


def test_swapped_clocks_fail():
    print("clk90 given as clk0 leads by 270 degrees and is refused")
    time, clk0, clk90 = clocks(2e-12)
    with pytest.raises(MeasurementError):
        quadrature.seed_errors(time, clk90, clk0, VDD / 2, skip=1, cycles=2)


def test_inverted_clock_fails():
    print("an inverted clk90 sits 90 degrees off and is refused")
    time, clk0, clk90 = clocks()
    with pytest.raises(MeasurementError):
        quadrature.seed_errors(time, clk0, VDD - clk90, VDD / 2, skip=1, cycles=2)


# Missing and garbled input

def test_missing_clk90_edge_fails():
    print("a clk90 pulse lost inside the window is refused")
    time, clk0, clk90 = clocks()
    lost = (time > 1.5 * PERIOD) & (time < 2.2 * PERIOD)
    clk90 = np.where(lost, 0.0, clk90)
    with pytest.raises(MeasurementError):
        quadrature.seed_errors(time, clk0, clk90, VDD / 2, skip=1, cycles=2)


def test_missing_clk0_edge_fails():
    print("a clk0 pulse lost inside the window is refused")
    time, clk0, clk90 = clocks()
    lost = (time > 2.2 * PERIOD) & (time < 2.9 * PERIOD)
    clk0 = np.where(lost, 0.0, clk0)
    with pytest.raises(MeasurementError):
        quadrature.seed_errors(time, clk0, clk90, VDD / 2, skip=1, cycles=2)


def test_short_run_fails():
    print("a run that ends before the last falling pair is refused")
    time, clk0, clk90 = clocks(stop=2.9)
    with pytest.raises(MeasurementError):
        quadrature.seed_errors(time, clk0, clk90, VDD / 2, skip=1, cycles=2)


def test_unsettled_cycles_fail():
    print("a clk90 that slips by 1 ps a cycle is refused")
    time, clk0, _ = clocks()
    cycle = np.floor((time - 0.3 * PERIOD) / PERIOD)
    phase = np.mod(time - (0.55 * PERIOD + cycle * 1e-12) + EDGE, PERIOD) - EDGE
    up = np.clip(0.5 + phase / EDGE, 0, 1)
    down = np.clip(0.5 - (phase - PERIOD / 2) / EDGE, 0, 1)
    slipping = VDD * np.minimum(up, down)
    with pytest.raises(MeasurementError):
        quadrature.seed_errors(time, clk0, slipping, VDD / 2, skip=1, cycles=2)


@pytest.mark.parametrize("garble", ["nan", "flat", "short", "reversed"])
def test_garbled_waveform_fails(garble):
    print(f"garbled waveform ({garble}) is refused")
    time, clk0, clk90 = clocks()
    if garble == "nan":
        clk0 = clk0.copy()
        clk0[100] = np.nan
    elif garble == "flat":
        clk90 = np.zeros_like(clk90)
    elif garble == "short":
        clk90 = clk90[:-10]
    elif garble == "reversed":
        time = time[::-1]
    with pytest.raises(MeasurementError):
        quadrature.seed_errors(time, clk0, clk90, VDD / 2, skip=1, cycles=2)


# Statistics over seeds

def test_summary_known_answer():
    print("mean, sample sigma and |mean| + 3 sigma of each edge")
    rise = [1.0, 2.0, 3.0, 4.0]
    fall = [-1.0, -1.0, 1.0, 1.0]
    result = quadrature.summary(rise, fall)
    assert result["rise_mean_deg"] == pytest.approx(2.5)
    assert result["rise_sigma_deg"] == pytest.approx(np.sqrt(5 / 3))
    assert result["fall_mean_deg"] == pytest.approx(0.0, rel=1e-6, abs=0)
    assert result["fall_sigma_deg"] == pytest.approx(np.sqrt(4 / 3))
    assert result["error_3sigma_deg"] == pytest.approx(2.5 + 3 * np.sqrt(5 / 3))
    assert result["samples"] == 4


@pytest.mark.parametrize("wide_edge", ["rise", "fall"])
def test_summary_picks_the_worse_edge(wide_edge):
    print(f"the {wide_edge} edge has the wider spread and sets the figure")
    narrow = [0.1, -0.1, 0.2, -0.2]
    wide = [1.5, -1.5, 0.5, -0.5]
    rise, fall = (wide, narrow) if wide_edge == "rise" else (narrow, wide)
    result = quadrature.summary(rise, fall)
    assert result["error_3sigma_deg"] == pytest.approx(result[f"{wide_edge}_3sigma_deg"])
    assert result["error_3sigma_deg"] == pytest.approx(3 * np.std(wide, ddof=1))


@pytest.mark.parametrize("offset_edge", ["rise", "fall"])
def test_summary_counts_a_negative_mean(offset_edge):
    print(f"a negative mean on the {offset_edge} edge counts by its size")
    offset = [-3.0, -3.1, -2.9, -3.0]
    spread = [1.0, -1.0, 0.5, -0.5]
    rise, fall = (offset, spread) if offset_edge == "rise" else (spread, offset)
    result = quadrature.summary(rise, fall)
    assert result["error_3sigma_deg"] == pytest.approx(3.0 + 3 * np.std(offset, ddof=1))


@pytest.mark.parametrize("rise, fall", [([1.0], [1.0]), ([1.0, np.nan], [1.0, 2.0]), ([1.0, 2.0], [1.0, 2.0, 3.0])])
def test_summary_refuses_bad_seeds(rise, fall):
    print("one seed, a missing value or unequal counts are refused")
    with pytest.raises(MeasurementError):
        quadrature.summary(rise, fall)


# Threshold mismatch

@pytest.mark.parametrize("fins, sigma", [(1, 0.015 * np.sqrt(2)), (2, 0.015), (8, 0.0075), (32, 0.00375)])
def test_mismatch_sigma(fins, sigma):
    print(f"{fins}-fin device at 15 mV for 2 fins")
    assert quadrature.mismatch_sigma(0.015, fins) == pytest.approx(sigma, rel=1e-9, abs=0)


@pytest.mark.parametrize("fins", [0, -2, 2.5])
def test_mismatch_sigma_refuses_bad_fins(fins):
    print(f"fin count {fins} is refused")
    with pytest.raises(ValueError):
        quadrature.mismatch_sigma(0.015, fins)


CELLS = """* test cells
.subckt pair a y vdd vss
Nn y a vss vss nmos_rvt l=20n
+ nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=8    $ wide
C1 y vss 1f
.ends pair
.subckt outer a y vdd vss
Xp a y vdd vss pair
Nk y a vss vss nmos_rvt l=20n nfin=4
.ends outer
"""


def test_with_mismatch_scales_each_device():
    print("each MOSFET gets its own agauss, scaled by its fins and its subcircuit's switch")
    text, enable, counts = quadrature.with_mismatch(CELLS)
    assert counts == {"pair": 2, "outer": 1}
    assert enable == ".param mismatch_outer=1 mismatch_pair=1"
    found = re.findall(
        r"^(N\w+) .*delvtrand=\{mismatch_(\w+)\*agauss\(0, vt_sigma_2fin\*([0-9.]+), 1\)\}$", text, re.M
    )
    sigmas = {name: (subckt, 0.015 * float(scale)) for name, subckt, scale in found}
    assert sigmas["Nn"][0] == "pair" and sigmas["Nn"][1] == pytest.approx(0.015, rel=1e-6)
    assert sigmas["Np"][0] == "pair" and sigmas["Np"][1] == pytest.approx(0.0075, rel=1e-6, abs=0)
    assert sigmas["Nk"][0] == "outer" and sigmas["Nk"][1] == pytest.approx(0.015 / np.sqrt(2), rel=1e-6)
    assert "C1 y vss 1f" in text


@pytest.mark.parametrize(
    "cells",
    [
        ".subckt a y vss\nNn y y vss vss nmos_rvt l=20n\n.ends a\n",
        ".subckt a y vss\nNn y y vss vss nmos_rvt l=20n nfin=2 delvtrand=0.01\n.ends a\n",
        ".subckt a y vss\nNn y y vss vss nmos_rvt l=20n nfin=2 m=2\n.ends a\n",
        "Nn y y 0 0 nmos_rvt l=20n nfin=2\n",
        ".subckt a y vss\nC1 y vss 1f\n.ends a\n",
    ],
)
def test_with_mismatch_refuses(cells):
    print("a device it cannot scale, or no device at all, is refused")
    with pytest.raises(ValueError):
        quadrature.with_mismatch(cells)


# Mismatch in ngspice

def offsets(folder, seed, copies=200):
    text, enable, _ = quadrature.with_mismatch(CELLS)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n"
    )
    instances = "\n".join(f"Xo{k} a y{k} vdd 0 outer" for k in range(copies))
    probes = "\n".join(
        f"print @n.xo{k}.xp.nn[delvtrand] @n.xo{k}.xp.np[delvtrand] @n.xo{k}.nk[delvtrand]"
        for k in range(copies)
    )
    deck = (
        f"mismatch draw\n.option seed={seed}\n.include {PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm\n"
        f".param vt_sigma_2fin=0.015\n{text}{enable}\nVdd vdd 0 0.7\nVa a 0 0.35\n{instances}\n"
        f".control\nset num_threads=1\nop\n{probes}\n.endc\n.end\n"
    )
    (folder / "draw.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "draw.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300).stdout
    values = {}
    for name, value in re.findall(r"^@n\.(\S+)\[delvtrand\] = (\S+)$", log, re.M):
        values[name] = float(value)
    assert len(values) == 3 * copies, log[-2000:]
    table = np.array([[values[f"xo{k}.xp.nn"], values[f"xo{k}.xp.np"], values[f"xo{k}.nk"]]
                      for k in range(copies)])
    return table


def test_mismatch_in_ngspice(tmp_path):
    print("ngspice draws per instance, repeats a seed and scales sigma by the fins")
    first = offsets(tmp_path / "first", 3)
    again = offsets(tmp_path / "again", 3)
    other = offsets(tmp_path / "other", 4)
    assert np.array_equal(first, again)
    assert not np.any(first == other)
    assert np.unique(first[:, 0]).size == first.shape[0]
    sigma = first.std(axis=0)
    print(f"sigma {sigma * 1e3} mV for 2, 8 and 4 fins over {first.shape[0]} instances")
    assert sigma[0] == pytest.approx(0.015, rel=0.15)
    assert sigma[1] == pytest.approx(0.0075, rel=0.15, abs=0)
    assert sigma[2] == pytest.approx(0.015 / np.sqrt(2), rel=0.15)


# Period of a search run

def test_period_known_answer():
    print("the period of a 3.1 GHz pair is read from all four edge trains")
    time, clk0, clk90 = clocks(1e-12, -1e-12, period=1 / 3.1e9)
    assert quadrature.period_of(time, clk0, clk90, VDD / 2, skip=1) == pytest.approx(1 / 3.1e9, rel=1e-5, abs=0)


def test_period_refuses_a_lost_edge():
    print("a clk90 pulse lost after start-up is refused")
    time, clk0, clk90 = clocks(stop=5.0)
    clk90 = np.where((time > 2.5 * PERIOD) & (time < 3.1 * PERIOD), 0.0, clk90)
    with pytest.raises(MeasurementError):
        quadrature.period_of(time, clk0, clk90, VDD / 2, skip=1)


def test_period_refuses_a_short_run():
    print("a run with one edge of a kind after start-up is refused")
    time, clk0, clk90 = clocks(stop=1.5)
    with pytest.raises(MeasurementError):
        quadrature.period_of(time, clk0, clk90, VDD / 2, skip=1)


# Length of a seed run

# The slow corner's clk0 first crosses rising 0.44 periods into a run
SLOW_RISE = 0.44


def bench_clocks(fall_deg, stop=None):
    """clk0 and clk90 placed as at the slow corner, with clk90's fall late by fall_deg, over a bench run."""
    stop = bench.STOP_PERIODS if stop is None else stop
    time = np.arange(0, stop * PERIOD, 0.25e-12)
    skew = fall_deg / 360 * PERIOD
    clk0 = clock(time, PERIOD, SLOW_RISE * PERIOD, PERIOD / 2)
    clk90 = clock(time, PERIOD, (SLOW_RISE + 0.25) * PERIOD, PERIOD / 2 + skew)
    return time, clk0, clk90


@pytest.mark.parametrize("fall_deg", [30.0, -30.0])
def test_bench_stop_holds_a_late_last_fall(fall_deg):
    print(f"a bench run of {bench.STOP_PERIODS} periods measures a fall {fall_deg:+.0f} deg off")
    time, clk0, clk90 = bench_clocks(fall_deg)
    result = quadrature.seed_errors(time, clk0, clk90, VDD / 2, bench.SKIP_CYCLES, bench.CYCLES)
    assert result["fall_deg"] == pytest.approx(fall_deg, abs=2e-3)
    assert abs(result["rise_deg"]) < 2e-3


def test_bench_stop_refuses_a_fall_past_the_run():
    print("a clk90 fall 42 deg late lands after the stop and is refused, not paired with an earlier edge")
    time, clk0, clk90 = bench_clocks(42.0)
    with pytest.raises(MeasurementError):
        quadrature.seed_errors(time, clk0, clk90, VDD / 2, bench.SKIP_CYCLES, bench.CYCLES)
    time, clk0, clk90 = bench_clocks(42.0, stop=bench.STOP_PERIODS + 0.1)
    result = quadrature.seed_errors(time, clk0, clk90, VDD / 2, bench.SKIP_CYCLES, bench.CYCLES)
    assert result["fall_deg"] == pytest.approx(42.0, abs=2e-3)
