"""ngspice run tests"""

import pytest

from jujube import spice

GOOD = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
let half = v(b)
echo "vb = $&half"
.endc
.end
"""


def test_figures_of_a_good_run(tmp_path):
    values = spice.run_deck(GOOD, tmp_path, "good", expect=["vb"])
    assert values["vb"] == pytest.approx(0.75)


def test_a_failed_measure_fails(tmp_path):
    deck = GOOD.replace("op\n", "tran 1n 10n\nmeas tran late when v(b)=2 rise=1\necho \"late = $&late\"\n")
    with pytest.raises(spice.SimulationError):
        spice.run_deck(deck, tmp_path, "measure")


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_deck(GOOD, tmp_path, "missing", expect=["vb", "va"])


def test_an_unknown_subcircuit_fails(tmp_path):
    deck = GOOD.replace("R2 b 0 3k", "X2 b 0 nothing")
    with pytest.raises(spice.SimulationError):
        spice.run_deck(deck, tmp_path, "subcircuit")


def test_figures_of_reads_only_name_value_lines():
    text = "vb = 0.75\nnote: x = y\n  tpd_ps = -1.5e-3 \nbroken = \n"
    assert spice.figures_of(text) == {"vb": 0.75, "tpd_ps": -1.5e-3}


# Free cores for a bench's parallel runs

def test_free_cores_from_the_load():
    assert spice.free_cores("2.00 1.50 1.00 3/400 999", cores=8) == 4
    assert spice.free_cores("5.40 1.50 1.00 2/400 999", cores=8) == 2
    assert spice.free_cores("9.80 7.50 6.00 12/400 999", cores=8) == 1


def test_free_cores_takes_the_busier_figure_in_both_orders():
    assert spice.free_cores("1.00 1.00 1.00 7/400 999", cores=8) == 2
    assert spice.free_cores("6.00 1.00 1.00 2/400 999", cores=8) == 2


def test_free_cores_on_a_garbled_or_missing_load():
    assert spice.free_cores("", cores=8) == 1
    assert spice.free_cores("busy", cores=8) == 1
    assert spice.free_cores("1.0 1.0 1.0 x/400 1", cores=8) == 1


def test_jobs_free_reads_the_load(monkeypatch):
    monkeypatch.setenv("JUJUBE_JOBS", "free")
    monkeypatch.setattr(spice, "free_cores", lambda: 3)
    assert spice.jobs() == 3
    monkeypatch.setenv("JUJUBE_JOBS", "2")
    assert spice.jobs() == 2


# Shared runs within one sign-off run

CELLS = """* cells of one bench
.subckt lower a b
R1 a b 3k
.ends lower
.subckt spare a b
R1 a b 5k
.ends spare
"""

SHARED = """divider through a cell
.include {cells}
V1 a 0 1
R1 a b 1k
X2 b 0 lower
.control
op
let half = v(b)
echo "vb = $&half"
wrdata out.txt v(b)
.endc
.end
"""


def shared_run(tmp_path, folder, cells_text, monkeypatch, name="shared"):
    cells = tmp_path / f"{folder}_cells.spice"
    cells.write_text(cells_text)
    monkeypatch.setenv(spice.CACHE_VARIABLE, str(tmp_path / "cache"))
    return spice.run_deck(SHARED.format(cells=cells), tmp_path / folder, name, expect=["vb"], cache=True)


def test_a_shared_run_is_copied_with_its_outputs(tmp_path, monkeypatch):
    first = shared_run(tmp_path, "first", CELLS, monkeypatch)
    # Change only a comment and a subcircuit that the deck never uses, as another bench's cells would
    other = CELLS.replace("* cells of one bench", "* cells of another bench").replace("5k", "7k")
    second = shared_run(tmp_path, "second", other, monkeypatch)
    print(f"first {first['vb']}, second {second['vb']}")
    assert first["vb"] == pytest.approx(0.75)
    assert second == first
    assert (tmp_path / "second" / "out.txt").read_text() == (tmp_path / "first" / "out.txt").read_text()
    assert len([entry for entry in (tmp_path / "cache").iterdir() if entry.is_dir()]) == 1


def test_a_changed_used_cell_runs_again(tmp_path, monkeypatch):
    first = shared_run(tmp_path, "first", CELLS, monkeypatch)
    second = shared_run(tmp_path, "second", CELLS.replace("3k", "1k"), monkeypatch)
    print(f"first {first['vb']}, second {second['vb']}")
    assert first["vb"] == pytest.approx(0.75)
    assert second["vb"] == pytest.approx(0.5)


def test_an_input_file_in_the_folder_is_part_of_the_key(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_VARIABLE, str(tmp_path / "cache"))
    deck = GOOD.replace("op\n", "op\nload input.raw\n")
    keys = []
    for folder, content in (("first", "one"), ("second", "two")):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "input.raw").write_text(content)
        keys.append(spice.deck_key(deck, "good", tmp_path / folder))
    assert keys[0] != keys[1]


def test_a_shared_failure_still_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_VARIABLE, str(tmp_path / "cache"))
    deck = GOOD.replace("R2 b 0 3k", "X2 b 0 nothing")
    for folder in ("first", "second"):
        with pytest.raises(spice.SimulationError):
            spice.run_deck(deck, tmp_path / folder, "subcircuit", cache=True)


def test_a_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_VARIABLE, str(tmp_path / "cache"))
    deck = SHARED.format(cells=tmp_path / "absent.spice")
    with pytest.raises(spice.SimulationError):
        spice.run_deck(deck, tmp_path / "run", "shared", cache=True)


def test_without_a_shared_folder_every_run_runs(tmp_path, monkeypatch):
    monkeypatch.delenv(spice.CACHE_VARIABLE, raising=False)
    shared = tmp_path / "cells.spice"
    shared.write_text(CELLS)
    deck = SHARED.format(cells=shared)
    spice.run_deck(deck, tmp_path / "first", "shared", cache=True)
    assert not (tmp_path / "cache").exists()
    assert (tmp_path / "first" / "out.txt").is_file()
