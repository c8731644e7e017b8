"""TDC bench deck and step control"""

import importlib.util
import re
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "tdc_bench", Path(__file__).resolve().parents[1] / "benches/tdc/bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def stop_of(tmp_path, pulses):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt early_replica ref early vdd vss\n.ends\n")
    text = bench.deck({"header": header, "netlist": netlist}, pulses, "length")
    match = re.search(r"^tran 0\.5p (\S+) 0 ", text, re.M)
    assert match, "no tran line"
    return float(match.group(1))


def test_run_ends_after_the_last_fall_of_late(tmp_path):
    pulses = [(100e-12, 1.25e-9), (150e-12, 1.6e-9)]
    expected = bench.START + bench.PERIOD + 150e-12 + 1.6e-9 + bench.EDGE + bench.TAIL
    print(f"Late falls {(expected - bench.TAIL) * 1e9:.4f} ns into the run, which stops {bench.TAIL * 1e12:.0f} ps on")
    assert stop_of(tmp_path, pulses) == pytest.approx(expected, abs=1e-15)


def test_run_ends_after_the_last_read(tmp_path):
    pulses = [(20e-12, 0.3e-9)]
    expected = bench.START + bench.HIGH + bench.TAIL
    assert stop_of(tmp_path, pulses) == pytest.approx(expected, abs=1e-15)


def test_the_last_cycle_sets_the_length(tmp_path):
    early = stop_of(tmp_path, [(300e-12, 1.25e-9), (20e-12, 1.25e-9)])
    late = stop_of(tmp_path, [(20e-12, 1.25e-9), (300e-12, 1.25e-9)])
    assert late - early == pytest.approx(280e-12, abs=1e-15)


def deck_text(tmp_path, step=None):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt early_replica ref early vdd vss\n.ends\n")
    return bench.deck({"header": header, "netlist": netlist}, [(100e-12, 1.25e-9)], "step", step=step)


def test_step_control_sets_the_charge_and_voltage_tolerances(tmp_path):
    lines = deck_text(tmp_path).splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    print(f"step control: {' / '.join(lines[index - 2:index + 1])}")
    assert lines[index - 2:index] == ["option chgtol=3e-18", "option vntol=0.0001"]
    assert lines[index].split()[4] == "2.0e-11"


def test_fixed_step_keeps_the_default_tolerances(tmp_path):
    text = deck_text(tmp_path, step=1e-12)
    assert "chgtol" not in text
    assert "vntol" not in text
    assert re.search(r"^tran 0\.5p \S+ 0 1\.0e-12 uic$", text, re.M)


def test_every_capture_output_is_loaded(tmp_path):
    text = deck_text(tmp_path)
    loads = re.findall(r"^Ccaptured(\d+) captured(\d+) vss \{wire_cap\}$", text, re.M)
    assert sorted(int(a) for a, b in loads if a == b) == list(range(32))


class Runs:
    """Stand-in for spice.run_deck that aborts the first runs with the given log text."""

    def __init__(self, folder, failures):
        self.folder = folder
        self.failures = list(failures)
        self.steps = []

    def __call__(self, text, folder, name):
        step = re.search(r"^tran 0\.5p \S+ 0 (\S+) uic$", text, re.M).group(1)
        self.steps.append(("control " if "chgtol" in text else "fixed ") + step)
        if self.failures:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.log").write_text(self.failures.pop(0))
            raise bench.spice.SimulationError("aborted")
        return {"done": 1.0}


def retry(tmp_path, monkeypatch, failures):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt early_replica ref early vdd vss\n.ends\n")
    runs = Runs(tmp_path, failures)
    monkeypatch.setattr(bench.spice, "run_deck", runs)
    env = {"header": header, "netlist": netlist, "folder": tmp_path}
    return runs, lambda: bench.run_with_retries(env, [(100e-12, 1.25e-9)], "sweep_a")


def test_an_abort_reruns_at_1_ps_then_half(tmp_path, monkeypatch):
    stall = "doAnalyses: TRAN:  Timestep too small; time = 3.185e-09\n"
    runs, call = retry(tmp_path, monkeypatch, [stall, stall])
    assert call() == {"done": 1.0}
    print("runs: " + ", ".join(runs.steps))
    assert runs.steps == ["control 2.0e-11", "fixed 1.0e-12", "fixed 5.0e-13"]


def test_a_first_run_that_completes_is_not_rerun(tmp_path, monkeypatch):
    runs, call = retry(tmp_path, monkeypatch, [])
    call()
    assert runs.steps == ["control 2.0e-11"]


def test_other_failures_are_not_rerun(tmp_path, monkeypatch):
    runs, call = retry(tmp_path, monkeypatch, ["Error on line 12\n"])
    with pytest.raises(bench.spice.SimulationError):
        call()
    assert runs.steps == ["control 2.0e-11"]


def test_a_stall_at_every_step_fails(tmp_path, monkeypatch):
    stall = "Timestep too small\n"
    runs, call = retry(tmp_path, monkeypatch, [stall, stall, stall])
    with pytest.raises(bench.spice.SimulationError):
        call()
    assert len(runs.steps) == 3
