"""Logic bench helpers"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import closure  # noqa: E402

PERIOD = 312.5e-12
UNIT_PERIOD = 1e-12


def write_parameters(path, stage_s=10e-12, zero_s=0.0, wrap_s=0.0):
    """Every band at exactly 312.5 ps with 16 units, one ps a unit, and a plain TDC."""
    row = [1 / (PERIOD - 16 * UNIT_PERIOD), 1 / (PERIOD + 16 * UNIT_PERIOD)]
    path.write_text(json.dumps({
        "corner": "tt", "made_by": "test", "reference_hz": 4e8, "ratio": 8,
        "dco": {"table_hz": [row] * 64, "kf_hz": 1e7, "fit": {}, "check": {}},
        "tdc": {"stage_s": stage_s, "zero_s": zero_s, "wrap_s": wrap_s, "stages": 32}}))
    return path


def ring_case(path, phase, reference_hz=4e8):
    return dict(parameters=str(path), reference_hz=reference_hz, start_phase=phase)


# Prescaler

def test_prescaler_counts_whole_eighths_of_a_window():
    prescaler = closure.Prescaler()
    counts = [prescaler.cycle(True, edges) for edges in (3, 4, 1, 7, 9, 0, 8)]
    assert counts == [0, 0, 1, 0, 2, 0, 1]
    assert sum(counts) == (3 + 4 + 1 + 7 + 9 + 0 + 8) // 8


def test_prescaler_restarts_when_released():
    prescaler = closure.Prescaler()
    assert prescaler.cycle(True, 7) == 0
    assert prescaler.cycle(False, 30) == 0
    assert prescaler.cycle(True, 7) == 0
    assert prescaler.cycle(True, 1) == 1


def test_window_count_decides_to_one_ring_cycle():
    """32 reference cycles at 3.2 GHz give 256 ring edges and a count of 32; one edge fewer gives 31."""
    for total, expected in ((256, 32), (255, 31), (263, 32), (264, 33)):
        prescaler = closure.Prescaler()
        per_cycle = [total // 32 + (1 if index < total % 32 else 0) for index in range(32)]
        assert sum(prescaler.cycle(True, edges) for edges in per_cycle) == expected


def test_ring_edges_between_phases():
    assert closure.ring_edges(0.2, 8.1) == 8
    assert closure.ring_edges(0.9, 1.0) == 1
    assert closure.ring_edges(1.0, 1.9) == 0
    with pytest.raises(closure.BenchError):
        closure.ring_edges(2.0, 1.5)


def test_pulses_fit_the_period():
    assert closure.pulse_times(0, 250, 2000) == []
    assert closure.pulse_times(4, 250, 2000) == [250, 750, 1250, 1750]
    with pytest.raises(closure.BenchError):
        closure.pulse_times(-1, 250, 2000)


# Ring and TDC

@pytest.mark.parametrize("phase, code", [(0.5, 16), (0.9, 4), (0.1, 29), (0.0, 1), (0.005, 32)])
def test_ring_reads_the_next_edge(tmp_path, phase, code):
    """At 312.5 ps the next ring edge lies (1 - phase) periods after the reference edge."""
    ring = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), phase))
    pattern, edges = ring.cycle(band=5, units=16)
    assert pattern == (1 << code) - 1
    assert edges == 8
    assert ring.phase == pytest.approx(phase + 8)


def test_ring_follows_its_period(tmp_path):
    """20 units add 4 ps, so a 400 MHz cycle holds 2500 / 316.5 ring cycles."""
    ring = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.0))
    counts = [ring.cycle(band=0, units=20)[1] for _ in range(100)]
    assert ring.phase == pytest.approx(100 * 2500 / 316.5)
    assert sum(counts) == int(100 * 2500 / 316.5)
    assert set(counts) == {7, 8}



@pytest.mark.parametrize("units, count", [(16, 32), (20, 31), (8, 32), (0, 33)])
def test_window_count_of_the_ring(tmp_path, units, count):
    """A 32-cycle window counts floor(32 Tref / (8 T)) with T = 312.5 ps + (units - 16) ps."""
    ring = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.5))
    prescaler = closure.Prescaler()
    total = sum(prescaler.cycle(True, ring.cycle(band=0, units=units)[1]) for _ in range(32))
    assert total == count
    assert total == int(32 * 2500 / (312.5 + units - 16) // 8)

def test_ring_jump_moves_the_code(tmp_path):
    ring = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.5))
    ring.cycle(band=0, units=16)
    ring.jump(0.25)
    pattern, _ = ring.cycle(band=0, units=16)
    assert pattern == (1 << 8) - 1


def test_reference_step_moves_the_ring_cycles(tmp_path):
    """A 2% faster reference holds 2500 / 1.02 ps, so 100 cycles at 312.5 ps hold 784.31 ring cycles."""
    for share in (0.02, -0.02):
        ring = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.0))
        ring.change_reference(share)
        assert ring.reference_hz == pytest.approx(4e8 * (1 + share))
        counts = [ring.cycle(band=0, units=16)[1] for _ in range(100)]
        assert ring.phase == pytest.approx(100 * 2500 / (1 + share) / 312.5)
        assert sum(counts) == int(100 * 8 / (1 + share))


def test_reference_step_below_minus_one_fails(tmp_path):
    ring = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.0))
    for share in (-1.0, -2.0, math.nan):
        with pytest.raises(closure.BenchError):
            ring.change_reference(share)
    assert ring.reference_hz == 4e8


def test_scale_ramp_divides_the_period(tmp_path):
    """A ramp to 1.25 over 4 cycles runs 1, 1.0625, 1.125, 1.1875, then holds 1.25."""
    ring = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.0))
    ring.ramp_scale(1.25, 4)
    scales = []
    for _ in range(6):
        before = ring.phase
        ring.cycle(band=0, units=16)
        scales.append((ring.phase - before) * 312.5 / 2500)
        assert scales[-1] == pytest.approx(ring.scale)
    assert scales == pytest.approx([1.0, 1.0625, 1.125, 1.1875, 1.25, 1.25])


def test_scale_ramp_starts_from_the_present_scale(tmp_path):
    ring = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.0))
    ring.ramp_scale(0.5, 1)
    ring.cycle(band=0, units=16)
    ring.cycle(band=0, units=16)
    ring.ramp_scale(1.0, 2)
    for expected in (0.5, 0.75, 1.0):
        ring.cycle(band=0, units=16)
        assert ring.scale == pytest.approx(expected)


@pytest.mark.parametrize("last, cycles", [(0.0, 10), (-1.0, 10), (math.inf, 10), (1.1, 0)])
def test_bad_scale_ramp_fails(tmp_path, last, cycles):
    ring = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.0))
    with pytest.raises(closure.BenchError):
        ring.ramp_scale(last, cycles)


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(closure.BenchError):
        closure.load_parameters(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "dco": ')
    with pytest.raises(closure.BenchError):
        closure.load_parameters(garbled)
    data = json.loads(write_parameters(tmp_path / "p.json").read_text())
    del data["tdc"]["stage_s"]
    garbled.write_text(json.dumps(data))
    with pytest.raises(closure.BenchError):
        closure.load_parameters(garbled)


# TDC taps

@pytest.mark.parametrize("code", range(33))
def test_raw_pattern_counts_sixteen_less_odd_code(code):
    pattern = (1 << code) - 1
    raw = closure.raw_pattern(pattern)
    assert bin(raw).count("1") == 16 - code % 2
    assert closure.raw_pattern(raw) == pattern


def test_raw_pattern_inverts_even_taps():
    assert closure.raw_pattern(0) == 0x55555555
    assert closure.raw_pattern(0xFFFFFFFF) == 0xAAAAAAAA
    assert closure.raw_pattern(0x00000001) == 0x55555554


# Locked band steps

def test_band_step_ramp_moves_the_lock_point_past_the_threshold(tmp_path):
    """One ps a unit and 312.5 ps at 16: up to 29.5 units needs 326 / 312.5, down to 2.5 units 299 / 312.5,
    and from 20 units to 2 past 28 needs 326.5 / 316.5 over 1000 cycles at a hundredth a cycle."""
    dco = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.0)).dco
    last, cycles = closure.band_step_ramp(dco, 7, 16.0, 1)
    assert last == pytest.approx(326.0 / 312.5)
    assert cycles == 13500
    last, cycles = closure.band_step_ramp(dco, 7, 16.0, -1)
    assert last == pytest.approx(299.0 / 312.5)
    assert cycles == 13500
    last, cycles = closure.band_step_ramp(dco, 7, 20.0, 1, rate=0.01, past=2.0)
    assert last == pytest.approx(326.5 / 316.5)
    assert cycles == 1000


def test_band_step_ramp_holds_the_locked_period(tmp_path):
    """At the final scale the target units give the period that the start units gave."""
    ring = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.0))
    for direction in (1, -1):
        last, _ = closure.band_step_ramp(ring.dco, 3, 14.25, direction)
        target = 29.5 if direction > 0 else 2.5
        assert ring.dco.period(3, target) / last == pytest.approx(ring.dco.period(3, 14.25), rel=1e-6, abs=0)


@pytest.mark.parametrize("units, direction", [(16.0, 0), (16.0, 2), (30.0, 1), (2.0, -1), (-1.0, 1), (40.0, -1)])
def test_band_step_ramp_refuses_a_wrong_start(tmp_path, units, direction):
    dco = closure.Ring(ring_case(write_parameters(tmp_path / "p.json"), 0.0)).dco
    with pytest.raises(closure.BenchError):
        closure.band_step_ramp(dco, 7, units, direction)


@pytest.mark.parametrize("band, up, expected", [
    (20, True, 0x3A), (19, True, 0x40), (21, False, 0x3A), (20, False, 0x40),
    (21, True, None), (19, False, None), (18, True, None), (22, False, None)])
def test_measured_step_reads_the_pair_registers(band, up, expected):
    """Band 20 measured: up pair (20, 21) of 14.5 units, down pair (19, 20) of 16 units."""
    assert closure.measured_step(0x403A, 0x0300 | 20, band, up) == expected


def test_measured_step_skips_a_pair_not_kept():
    assert closure.measured_step(0x403A, 0x0200 | 20, 20, True) is None
    assert closure.measured_step(0x403A, 0x0200 | 20, 20, False) == 0x40
    assert closure.measured_step(0x403A, 0x0100 | 20, 20, False) is None
    assert closure.measured_step(0x403A, 0x0100 | 20, 21, False) == 0x3A


# Parameter files

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(closure.BenchError):
        closure.parameter_files(tmp_path)


def test_example_stands_in_for_a_missing_corner(tmp_path):
    (tmp_path / "model_example.json").write_text("{}")
    (tmp_path / "model_ss.json").write_text("{}")
    files = closure.parameter_files(tmp_path)
    assert files["ss"] == (tmp_path / "model_ss.json", False)
    assert files["tt"] == (tmp_path / "model_example.json", True)
    assert files["ff"] == (tmp_path / "model_example.json", True)


def test_corner_file_may_name_supply_and_temperature(tmp_path):
    (tmp_path / "model_example.json").write_text("{}")
    (tmp_path / "model_ff_0p735v_m40c.json").write_text("{}")
    files = closure.parameter_files(tmp_path)
    assert files["ff"] == (tmp_path / "model_ff_0p735v_m40c.json", False)
    (tmp_path / "model_ff.json").write_text("{}")
    with pytest.raises(closure.BenchError):
        closure.parameter_files(tmp_path)


# Register writes

RESET = {0x0: 0x000C, 0x1: 32, 0x2: 16 << 11, 0x3: 16, 0x4: 0x0010, 0x5: 0x2902, 0x6: 0x0A03, 0x7: 3,
         0x8: 18 << 11}


def test_field_writes_change_one_field_within_range():
    writes = closure.field_writes(RESET)
    assert len(writes) == len(closure.FIELDS)
    for address, mask, value in writes:
        assert value & ~mask == 0
        assert value != RESET[address] & mask
    assert (0x3, 0x003F, 17) in writes
    assert (0x0, 0x0006, 0x0002) in writes
    assert (0x7, 0x000F, 4) in writes
    assert (0x2, 0xFFFF, 17 << 11) in writes


def test_field_writes_step_down_at_the_top():
    registers = {**RESET, 0x3: 20, 0x7: 15, 0x4: 0x0044}
    writes = closure.field_writes(registers)
    assert (0x3, 0x003F, 19) in writes
    assert (0x7, 0x000F, 14) in writes
    assert (0x4, 0x0007, 3) in writes
    assert (0x4, 0x0070, 0x30) in writes


def test_field_writes_fail_on_an_offset_outside_the_range():
    for offset in (31, 2):
        with pytest.raises(closure.BenchError):
            closure.field_writes({**RESET, 0x3: offset})


def test_refused_writes_break_a_rule_each():
    for address, data in closure.refused_writes():
        fields = [mask for field_address, mask in closure.FIELDS if field_address == address]
        if not fields:
            assert address in (0xA, 0xB, 0xC)
            continue
        outside = data & ~sum(fields)
        limits = [closure.FIELD_LIMITS.get((address, mask)) for mask in fields]
        out_of_range = any(
            limit is not None and not limit[0] <= (data & mask) >> ((mask & -mask).bit_length() - 1) <= limit[1]
            for mask, limit in zip(fields, limits))
        assert outside or out_of_range, f"write of 0x{data:04x} to 0x{address:x} breaks no rule"


def test_refused_writes_hold_both_ends_of_the_limited_ranges():
    refused = closure.refused_writes()
    for address, data in ((0x3, 3), (0x3, 21), (0x8, 0x3FFF), (0x8, 0xC001), (0x3, 0), (0x3, 32)):
        assert (address, data) in refused
    assert closure.FIELD_LIMITS[(0x3, 0x003F)] == (4, 20)
    assert closure.FIELD_LIMITS[(0x8, 0xFFFF)] == (0x4000, 0xC000)


def test_field_writes_stay_inside_the_limited_ranges():
    for offset, band_step in ((20, 0xC000), (4, 0x4000), (16, 0x9000)):
        registers = {**RESET, 0x3: offset, 0x8: band_step}
        writes = dict(((address, mask), value) for address, mask, value in closure.field_writes(registers))
        assert 4 <= writes[(0x3, 0x003F)] <= 20 and writes[(0x3, 0x003F)] != offset
        assert 0x4000 <= writes[(0x8, 0xFFFF)] <= 0xC000 and writes[(0x8, 0xFFFF)] != band_step


def test_write_sequence_sets_presets_first_and_restores_everything():
    sequence = closure.write_sequence(RESET, band=20, fine=0x7a31)
    assert sequence[:2] == [(0x1, 20), (0x2, 0x7a31)]
    controls = [index for index, (address, _) in enumerate(sequence) if address == 0x0]
    assert controls and min(controls) > 1
    assert len(sequence) == 2 * len(closure.FIELDS)
    final = dict(RESET)
    for address, data in sequence:
        final[address] = data
    assert final == RESET
    changed = {(address, mask) for address, mask in closure.FIELDS
               if any(address == where and (data ^ RESET[where]) & mask for where, data in sequence)}
    assert changed == set(closure.FIELDS)


def test_write_sequence_moves_a_preset_that_already_matches():
    sequence = closure.write_sequence(RESET, band=RESET[0x1], fine=RESET[0x2])
    assert sequence[0] == (0x1, RESET[0x1] ^ 1)
    assert sequence[1] == (0x2, RESET[0x2] ^ closure.UNIT)


# Plan

def test_plan_places_references_against_the_range():
    path = ROOT / "tests" / "cases" / "model_example.json"
    files = {corner: (path, True) for corner in closure.CORNERS}
    corners = {corner: closure.load_parameters(path) for corner in closure.CORNERS}
    plan = closure.plan(files, corners)
    cases = {case["name"]: case for case in plan["cases"]}
    dco = closure.Dco(corners["tt"].table_hz)
    lowest, highest = closure.range_ends(dco)
    assert len(cases) == len(plan["cases"]) >= 6
    assert 8 * cases["outside_below"]["reference_hz"] < lowest
    assert 8 * cases["outside_above"]["reference_hz"] > highest
    assert 8 * cases["below_range_2pct_ff"]["reference_hz"] == pytest.approx(0.98 * lowest)
    assert 8 * cases["above_range_0p5pct_ff"]["reference_hz"] == pytest.approx(1.005 * highest)
    ninth = cases["ninth_in_bottom_band"]["reference_hz"]
    assert dco.frequency(63, 32) < 9 * ninth < dco.frequency(63, 0) and 8 * ninth < lowest
    seventh = cases["seventh_in_top_band"]["reference_hz"]
    assert dco.frequency(0, 32) < 7 * seventh < dco.frequency(0, 0) and 8 * seventh > highest

    # Preset starts sit half a spacing either side of the preset band's middle
    fast, slow = cases["start_fast_ff"], cases["start_slow_ff"]
    band = fast["registers"]["band"]
    middle = dco.frequency(band, 16)
    assert 8 * fast["reference_hz"] < middle < 8 * slow["reference_hz"]
    assert 8 * (slow["reference_hz"] - fast["reference_hz"]) == pytest.approx(dco.spacing_hz(band))
    assert plan["builds"]["preset_ff"] == {"RESET_CONTROL": 0x9, "RESET_BAND": band, "RESET_FINE": 0x8000}


def test_plan_holds_the_new_cases():
    path = ROOT / "tests" / "cases" / "model_example.json"
    files = {corner: (path, True) for corner in closure.CORNERS}
    corners = {corner: closure.load_parameters(path) for corner in closure.CORNERS}
    plan = closure.plan(files, corners)
    cases = {case["name"]: case for case in plan["cases"]}
    assert len(cases) == len(plan["cases"])
    for corner in closure.CORNERS:
        assert cases[f"lock_{corner}"]["hold_cycles"] == 1000
        for reference_hz in (3.5e8, 4.5e8):
            case = cases[f"lock_{reference_hz / 1e6:.0f}mhz_{corner}"]
            assert (case["check"], case["reference_hz"], case["hold_cycles"]) == ("lock", reference_hz, 1000)
        for offset in (4, 20):
            case = cases[f"lock_offset_{offset}_{corner}"]
            assert case["group"] == f"offset_{offset}" and case["registers"] == {"tdc_offset": offset}
            assert plan["builds"][f"offset_{offset}"] == {"RESET_TDC_OFFSET": offset}
    steps = {name: case["reference_step"] for name, case in cases.items() if case["check"] == "reference_step"}
    assert steps == {"reference_up_2pct_tt": 0.02, "reference_down_2pct_tt": -0.02,
                     "reference_up_0p5pct_ff": 0.005}
    assert cases["reference_up_0p5pct_ff"]["corner"] == "ff"
    assert cases["band_step_up_tt"]["direction"] == 1 and cases["band_step_down_tt"]["direction"] == -1


def test_bench_stops_without_icarus(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "iverilog is not on the PATH" in result.stdout
    assert "failures =" not in result.stdout
