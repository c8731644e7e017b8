"""Preset figures of the model bench"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches/model"))

import lock_runs  # noqa: E402
from model import loop  # noqa: E402


def survey(*runs):
    return lambda corner: list(runs)


def test_preset_figures_count_misses_and_take_the_worst_either_way(monkeypatch):
    held = loop.PresetHold("tracking", 0, 17, None, 1.0)
    edge = loop.PresetHold("tracking", -16, 34, None, 3.0)
    fell = loop.PresetHold("acquisition", 12, 90, 120, 4.0)
    for order in ((held, edge, fell), (fell, edge, held)):
        monkeypatch.setattr(lock_runs.loop, "preset_survey", survey(*order))
        figures = lock_runs.preset_figures(None)
        print(figures)
        assert figures == {"preset_hold_starts": 2, "preset_code_error": 4.0, "preset_lock_edge_max": 90}


def test_preset_figures_without_any_lock_read_infinite(monkeypatch):
    monkeypatch.setattr(lock_runs.loop, "preset_survey", survey(loop.PresetHold("frequency", 5, None, None, 0.0)))
    figures = lock_runs.preset_figures(None)
    assert figures["preset_hold_starts"] == 1
    assert math.isinf(figures["preset_code_error"]) and math.isinf(figures["preset_lock_edge_max"])
