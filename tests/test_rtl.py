"""Loop logic testbenches in Icarus"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("tdc_decode.sv", "loop_filter.sv", "dsm.sv", "jujube_strobe_core.sv")]
BENCHES = ROOT / "tests" / "rtl"


def simulate(tmp_path, bench, sources, parameters=None):
    """Compile one testbench, run it and return its output; fail on any FAIL line."""
    program = tmp_path / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(program)]
    command += [f"-P{bench}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(path) for path in sources] + [str(BENCHES / f"{bench}.sv")]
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
    output = simulate(tmp_path, "tdc_decode_tb", [ROOT / "rtl/tdc_decode.sv"])
    assert output.count("ok negative:") == 5
    assert output.count("ok positive:") == 4
    assert "ok bubble:" in output


def test_gear_shift_is_bumpless(tmp_path):
    output = simulate(tmp_path, "gear_shift_tb", [ROOT / "rtl/loop_filter.sv"])
    assert output.count("shift to gear") == 2


@pytest.mark.parametrize("first_count", [20, 2])
def test_frequency_gear_survives_wrap(tmp_path, first_count):
    output = simulate(tmp_path, "frequency_wrap_tb", RTL, {"FIRST_COUNT": first_count})
    assert f"cycle 0: count {first_count}," in output


def test_dsm_mean_and_thermometer(tmp_path):
    output = simulate(tmp_path, "dsm_tb", [ROOT / "rtl/dsm.sv"])
    assert output.count("ok word") == 5


def test_core_holds_preset_from_reset(tmp_path):
    output = simulate(tmp_path, "core_reset_tb", RTL)
    assert "ok time zero" in output
