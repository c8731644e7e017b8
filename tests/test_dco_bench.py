"""DCO bench step size"""

import importlib.util
from pathlib import Path

import pytest

from jujube import dco

SPEC = importlib.util.spec_from_file_location(
    "dco_bench", Path(__file__).resolve().parents[1] / "benches/dco/bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_bands_near_the_target_keep_the_checked_step():
    print("a 3.2 GHz band and anything faster run at the checked 2 ps")
    assert bench.max_step_ps(1 / 3.2e9, True) == pytest.approx(2.0, abs=0.01)
    assert bench.max_step_ps(1 / 9e9, True) == 2.0


def test_slow_bands_keep_the_steps_a_period():
    print("a 1 GHz band runs 156 steps a period, 6.41 ps, not twice or half that")
    assert bench.max_step_ps(1e-9, True) == pytest.approx(1000 / 156, rel=1e-6)


def test_runs_without_a_period_keep_the_checked_step():
    print("the end runs, whose periods are guesses, keep 2 ps")
    assert bench.max_step_ps(1e-9, False) == 2.0


@pytest.mark.parametrize("period", [0.0, -1e-9, float("nan")])
def test_garbled_periods_fail(period):
    print(f"a predicted period of {period} is refused")
    with pytest.raises(dco.MeasurementError):
        bench.max_step_ps(period, True)
