"""Results table tests"""

import shutil
from pathlib import Path

import pytest

from jujube import tables

CASES = Path(__file__).resolve().parent / "cases" / "tables"
CONFIG = Path("tests/cases/tables/config.toml")
LABEL = "test run at commit 0000000"


def staged(tmp_path, values=None, drop=()):
    """A copy of the test run, with another values.csv or without some of its files."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    if values:
        shutil.copy(CASES / values, folder / "spec" / "values.csv")
    for name in drop:
        (folder / name).unlink()
    return folder


def load(folder, label=LABEL):
    return tables.load_run(folder, label, CONFIG)


def table_lines(text):
    return {line.split(" | ")[0]: line.split(" | ") for line in text.splitlines() if line.startswith("| ")}


def line_of(text, name):
    return next(cells for key, cells in table_lines(text).items() if f"(`{name}`)" in key)


# Configuration

def test_config_lists_included_rows_first():
    corners, rows = tables.load_config(CONFIG)
    print([row.name for row in rows])
    assert list(corners) == ["tt_0p70v_25c", "ss_0p665v_105c", "ff_0p735v_m40c"]
    assert [row.name for row in rows] == ["swing", "edge", "span", "route", "decode"]
    assert rows[2].corners == ("ss_0p665v_105c",)
    assert rows[0].corners == tuple(corners)


def test_limit_text_and_description():
    corners, rows = tables.load_config(CONFIG)
    by_name = {row.name: row for row in rows}
    assert by_name["swing"].limit_text == "1 to 5 V"
    assert by_name["edge"].limit_text == "at most 10 ps"
    assert by_name["span"].limit_text == "at least 1 periods"
    assert by_name["edge"].summary == "Edge of the test clock into 20 fF"
    assert by_name["edge"].basis == "clock buffer bench, transistors, schematic"
    assert by_name["route"].basis == ""


def test_missing_include_fails(tmp_path):
    broken = tmp_path / "config.toml"
    broken.write_text('include = "tests/cases/tables/nothing.toml"\n')
    with pytest.raises(tables.TableError, match="missing configuration"):
        tables.load_config(broken)


# Values by corner

def test_values_land_in_their_corner_columns(tmp_path):
    run = load(staged(tmp_path))
    text = tables.readme_table(run)
    print(text)
    header = text.splitlines()[0]
    assert header.startswith("| row | limit | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_m40c |")
    assert line_of(text, "swing")[2:5] == ["2 V", "1 V", "3 V"]
    assert line_of(text, "edge")[2:5] == ["5 ps", "9 ps", "4 ps"]
    assert line_of(text, "span")[2:5] == ["", "1.25 periods", ""]


def test_row_without_value_reads_not_run_with_reason(tmp_path):
    run = load(staged(tmp_path))
    route = run.result("route")
    assert route.values == {}
    assert route.status_text == "not measured (there is no [[bench]] named flow yet)"
    cells = line_of(tables.readme_table(run), "route")
    print(cells)
    assert cells[2] == "not run"
    assert "0" not in cells[2:5]


def test_corner_missing_from_run_reads_not_run(tmp_path):
    run = load(staged(tmp_path, "values_partial.csv"))
    assert run.result("swing").missing() == ["ff_0p735v_m40c"]
    assert line_of(tables.readme_table(run), "swing")[2:5] == ["2 V", "1 V", "not run"]


def test_status_is_the_run_own(tmp_path):
    run = load(staged(tmp_path))
    assert run.result("decode").status == "missed on the schematic"
    assert run.result("swing").status == "met on the schematic"
    assert run.result("decode").pending == "decode error of the test case"


def test_numbers():
    assert tables.number(2.65908) == "2.659"
    assert tables.number(-44.9) == "-44.9"
    assert tables.number(0.0) == "0"
    assert tables.number(12345.6) == "12346"


# Broken runs

@pytest.mark.parametrize("values, message", [
    ("values_garbled.csv", "not a number"),
    ("values_short.csv", "fields"),
    ("values_unknown_corner.csv", "not a corner"),
    ("values_unit.csv", "unit"),
    ("values_duplicate.csv", "second value"),
])
def test_broken_values_fail(tmp_path, values, message):
    with pytest.raises(tables.TableError, match=message):
        load(staged(tmp_path, values))


@pytest.mark.parametrize("missing", ["spec/values.csv", "spec/table.md", "report.json"])
def test_missing_file_fails(tmp_path, missing):
    with pytest.raises(tables.TableError, match="missing"):
        load(staged(tmp_path, drop=[missing]))


def test_table_out_of_order_fails(tmp_path):
    folder = staged(tmp_path)
    table = folder / "spec" / "table.md"
    lines = table.read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="stands where"):
        load(folder)


def test_main_fails_without_values(tmp_path, capsys):
    folder = staged(tmp_path, drop=["spec/values.csv"])
    readme = tmp_path / "readme.md"
    shutil.copy(CASES / "readme.md", readme)
    before = readme.read_text()
    code = tables.main(["--run", str(folder), "--label", LABEL, "--config", str(CONFIG), "--readme", str(readme)])
    assert code != 0
    assert "values.csv" in capsys.readouterr().err
    assert readme.read_text() == before


# README

def test_readme_keeps_its_prose(tmp_path):
    folder = staged(tmp_path)
    readme = tmp_path / "readme.md"
    shutil.copy(CASES / "readme.md", readme)
    code = tables.main(["--run", str(folder / "spec"), "--label", LABEL, "--config", str(CONFIG),
                        "--readme", str(readme)])
    assert code == 0
    text = readme.read_text()
    print(text)
    assert text.startswith("# Test project\n\nProse before the table stays as it is.\n\n" + tables.BEGIN)
    assert text.endswith(tables.END + "\n\nProse after the table stays as it is.\n")
    assert "hand-written" not in text
    assert "comes from the test run at commit 0000000, in which signoff 1.6c judged" in text
    assert "SIGNOFF OPEN" in text


def test_readme_without_markers_fails():
    with pytest.raises(tables.TableError, match="markers"):
        tables.replace_block("# Project\n\n| row |\n", "block")


def test_label_falls_back_to_the_tree_commit(tmp_path):
    run = tables.load_run(tables.ROOT / "tests" / "cases" / "tables" / "run", "", CONFIG)
    print(run.label)
    assert "no label was given" in run.label
    assert "commit" in run.label
