"""Loop logic testbenches in Icarus"""

import re
import subprocess
from pathlib import Path

import pytest

from jujube import cosim

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"


def simulate(tmp_path, bench, sources=RTL, parameters=None):
    """Compile one testbench, run it and return its output; fail on any FAIL line."""
    program = tmp_path / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(program)]
    command += [f"-P{bench}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(path) for path in sources] + [str(BENCHES / f"{bench}.sv")]
    print(f"compiling {bench} {parameters or ''}", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert "warning" not in compiled.stderr.lower(), compiled.stderr
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    failures = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert failures, "testbench printed no failure count"
    assert int(failures.group(1)) == 0
    assert "FAIL" not in result.stdout
    return result.stdout


def test_decode_holds_saturated_sign(tmp_path):
    output = simulate(tmp_path, "tdc_decode_tb", [ROOT / "rtl/tdc_decode.sv", ROOT / "rtl/adders.sv"])
    assert output.count("ok negative:") == 5
    assert output.count("ok positive:") == 4
    assert "ok bubble:" in output


def test_decode_flags_patterns_beyond_one_bubble(tmp_path):
    output = simulate(tmp_path, "tdc_decode_tb", [ROOT / "rtl/tdc_decode.sv", ROOT / "rtl/adders.sv"])
    assert output.count("ok clean:") == 5
    assert output.count("ok one bubble:") == 5
    assert output.count("ok raw taps:") == 33
    assert output.count("ok two bubbles:") == 4
    assert "ok reversed:" in output
    assert "ok garbled hold release: count 17 code 1 held 0" in output
    assert "ok garbled side: count 0 code 16 held 1" in output


def test_gear_shift_is_bumpless(tmp_path):
    output = simulate(tmp_path, "gear_shift_tb", [ROOT / "rtl/loop_filter.sv", ROOT / "rtl/adders.sv"])
    assert output.count("shift to gear") == 2


def test_filter_load_hold_freeze_move_and_second_term(tmp_path):
    output = simulate(tmp_path, "filter_controls_tb", [ROOT / "rtl/loop_filter.sv", ROOT / "rtl/adders.sv"])
    assert output.count("ok ") == 17
    assert "ok third edge after a freeze, one frequency step: -1.000000 units" in output


@pytest.mark.parametrize("first_count", [20, 2])
def test_frequency_gear_survives_wrap(tmp_path, first_count):
    output = simulate(tmp_path, "frequency_wrap_tb", parameters={"FIRST_COUNT": first_count})
    assert f"cycle 0: count {first_count}," in output


def test_dsm_mean_and_thermometer(tmp_path):
    output = simulate(tmp_path, "dsm_tb", [ROOT / "rtl/dsm.sv", ROOT / "rtl/adders.sv"])
    assert output.count("ok word") == 5
    assert output.count("ok plain word") == 2


def test_top_holds_preset_from_reset(tmp_path):
    output = simulate(tmp_path, "preset_reset_tb")
    assert "ok time zero" in output
    assert "ok after release" in output


# Ring profiles of band_search_tb: plain, neighbour nearer, tie, all fast, all slow
@pytest.mark.parametrize("profile, band", [(0, 40), (1, 22), (2, 10), (3, 63), (4, 0)])
def test_band_search_picks_band(tmp_path, profile, band):
    output = simulate(tmp_path, "band_search_tb", [ROOT / "rtl/band_search.sv", ROOT / "rtl/adders.sv"], {"PROFILE": profile})
    assert f"ok profile {profile} chose band {band}" in output
    assert output.count("32 cycles high") == 6
    assert output.count("64 cycles high") == (0 if band == 63 else 2)


def test_pair_measure_known_drifts(tmp_path):
    """Steps and lock points from drifts of known codes an edge, over both signs of the divisor, a lock point
    out of reach either way, which moves and measures again, and a part that times out."""
    output = simulate(tmp_path, "pair_measure_tb", [ROOT / "rtl/pair_measure.sv", ROOT / "rtl/adders.sv"])
    assert "ok positive divisor: up step in quarter units: 48" in output
    assert "ok positive divisor: down step in quarter units: 80" in output
    assert "ok negative divisor: up step in quarter units: 56" in output
    assert "ok negative divisor: down step in quarter units: 40" in output
    assert "ok negative divisor: lock word: 98304" in output
    assert "ok negative divisor: band move: 0" in output
    assert "ok move up: move to the second measure: 1" in output
    assert "ok move up: up step in quarter units: 64" in output
    assert "ok move up: down step in quarter units: 48" in output
    assert "ok move up: measured band: 21" in output
    assert "ok move down: move to the second measure: -1" in output
    assert "ok move down: up step in quarter units: 80" in output
    assert "ok move down: down step in quarter units: 60" in output
    assert "ok move down: lock word: 98304" in output
    assert "ok move down: measured band: 19" in output
    assert "ok timeout: part 3 edges: 256" in output
    assert "ok timeout: valid flags: 1" in output
    assert "ok timeout: lock word: 24576" in output
    assert output.count("measures run again: 1") == 2 and output.count("measures run again: 0") == 3
    assert output.count("edges off the hold band or word: 0") == 5


def test_rail_and_choice_steps_and_band_fail(tmp_path):
    output = simulate(tmp_path, "rail_steps_tb", [ROOT / "rtl/band_search.sv", ROOT / "rtl/adders.sv"])
    assert "ok fourth rail failure cycle: 16" in output
    assert "ok choice failure: 1" in output
    assert "ok band after one measure step up and two down: 38" in output
    assert "ok failure cycle of the fourth step after the lock: 16" in output
    assert "ok failure on cycle 64 at band 63: 1" in output
    assert "ok failure cycle at band 0: 64" in output


# Ring frequency in MHz, the count it must read in 32 reference cycles, and whether that locks
@pytest.mark.parametrize("ring_mhz, count, locks", [
    (3200, 32, True), (3100, 31, True), (3300, 33, True),
    (2800, 28, False), (3600, 36, False), (3000, 30, False), (3400, 34, False),
])
def test_lock_needs_a_ratio_of_8(tmp_path, ring_mhz, count, locks):
    sources = [ROOT / "rtl/lock_detect.sv", ROOT / "rtl/band_search.sv", ROOT / "rtl/tdc_decode.sv",
               ROOT / "rtl/adders.sv"]
    output = simulate(tmp_path, "lock_detect_tb", sources, {"RING_MHZ": ring_mhz})
    assert f"ratio count: {count}\n" in output
    assert f"lock declared: {int(locks)}\n" in output
    assert ("ok relock after a new count: 36" in output) == locks


def test_lock_waits_for_a_settled_code(tmp_path):
    sources = [ROOT / "rtl/lock_detect.sv", ROOT / "rtl/band_search.sv", ROOT / "rtl/tdc_decode.sv",
               ROOT / "rtl/adders.sv"]
    output = simulate(tmp_path, "lock_detect_tb", sources)
    assert "ok declare or check with a band step pending: 0" in output
    assert "ok lock or band_fail after a count the code left: 0" in output
    assert "ok check on the 16th in-window code" in output
    assert "lock declared: 1\n" in output


def test_raw_taps_never_lock(tmp_path):
    sources = [ROOT / "rtl/lock_detect.sv", ROOT / "rtl/band_search.sv", ROOT / "rtl/tdc_decode.sv",
               ROOT / "rtl/adders.sv"]
    output = simulate(tmp_path, "lock_detect_tb", sources)
    assert "ok declare or check after raw taps: 0" in output
    assert "ok lock until the 4th raw pattern is clocked: 1" in output
    assert "ok loss on the 4th raw pattern" in output


def test_registers_reset_and_refuse(tmp_path):
    output = simulate(tmp_path, "registers_tb", [ROOT / "rtl/registers.sv"])
    assert output.count("ok reset value") == 9
    assert output.count("ok refused") == 23
    assert "ok pair steps: address b reads 4a35" in output
    assert "ok pair band: address c reads 011b" in output


def test_top_register_reset_values(tmp_path):
    """Every register of the top reads its parameter's default after reset, and the fixed ones their map values."""
    output = simulate(tmp_path, "register_reset_tb")
    reads = {int(address): int(value, 16)
             for address, value in re.findall(r"^address (\d+) reads ([0-9a-f]{4})$", output, re.MULTILINE)}
    assert sorted(reads) == list(range(16))
    values = cosim.reset_values()
    names = ["RESET_CONTROL", "RESET_BAND", "RESET_FINE", "RESET_TDC_OFFSET", "RESET_IIR",
             "RESET_ACQUISITION", "RESET_TRACKING", "RESET_LOCK_WINDOW", "RESET_BAND_STEP"]
    for address, name in enumerate(names):
        assert reads[address] == values[name], name
    fixed = {0: 0x000C, 1: 32, 2: 16 << 11, 3: 16, 4: 0x0000, 7: 3, 8: 18 << 11}
    for address, value in fixed.items():
        assert reads[address] == value, address
    # Status in reset: state 0, band 32, and fine_now 16.0
    assert reads[9] == 32 << 8
    assert reads[10] == 16 << 11
    # Both pairs of the reset band hold the band_step register's 18 units, 72 quarter units, as measured
    step = values["RESET_BAND_STEP"] >> 9
    assert reads[11] == step << 8 | step == 72 << 8 | 72
    assert reads[12] == 3 << 8 | values["RESET_BAND"] == 3 << 8 | 32
    assert all(reads[address] == 0 for address in range(13, 16))


def test_sequencer_preset_timeout_rail_fail_and_restart(tmp_path):
    output = simulate(tmp_path, "sequencer_tb")
    assert "ok edges in acquisition: 64" in output
    assert "ok edges before the timeout: 1024" in output
    assert "ok state after the timeout: 2" in output
    assert "ok band_fail after the rail at band 63: 1" in output


def test_search_then_lock_after_a_count_of_32(tmp_path):
    output = simulate(tmp_path, "strobe_loop_tb", parameters={"SCENARIO": 0})
    assert "ok search: locked" in output


def test_ninth_harmonic_raises_band_fail(tmp_path):
    output = simulate(tmp_path, "strobe_loop_tb", parameters={"SCENARIO": 1})
    assert "after a count of 36, with no lock" in output


@pytest.mark.parametrize("scenario, band", [(2, 21), (3, 19)])
def test_locked_band_step_moves_the_integrator(tmp_path, scenario, band):
    output = simulate(tmp_path, "strobe_loop_tb", parameters={"SCENARIO": scenario})
    assert f"ok supply: one step to band {band}" in output
