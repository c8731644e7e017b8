"""Early replica bench deck"""

import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location(
    "early_replica_bench", Path(__file__).resolve().parents[1] / "benches/early_replica/bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def deck_lines(tmp_path):
    env = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    return bench.deck(env, 12e-12).splitlines()


def test_deck_sets_the_step_control_and_the_voltage_tolerance(tmp_path):
    lines = deck_lines(tmp_path)
    options = [line for line in lines if line.startswith(".options")]
    print("options: " + " / ".join(options))
    assert options == [".options method=trap", ".options chgtol=3e-18", ".options vntol=1e-4"]
    assert lines.index(options[-1]) < lines.index(".control")


def test_transient_keeps_the_20_ps_maximum(tmp_path):
    tran = [line for line in deck_lines(tmp_path) if line.startswith("tran ")]
    assert len(tran) == 1
    assert tran[0].split()[3:] == ["0", "20p", "uic"]
