"""Sweep tests"""

import shutil
from pathlib import Path

import pytest

from jujube import sweep

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = Path("tests/cases/sweep_config.toml")


@pytest.fixture
def config():
    return sweep.load_config(CONFIG)


def row_named(config, name):
    return next(row for row in config["rows"] if row.name == name)


def staged_run(tmp_path, log=None, values=None, bench="buffer", corner="ss_0p55v_120c"):
    run = sweep.Run(bench, corner, (("wire_cap", "7e-16"),), corner, tmp_path / bench / corner)
    run.values.parent.mkdir(parents=True)
    if log:
        shutil.copy(CASES / log, run.log)
    if values:
        run.values.write_text(values)
    return run


def move_of(config, name, estimated, doubled, corner="ss_0p55v_120c", status="met on the schematic"):
    run = sweep.Run("buffer", corner, (), corner, Path("unused"))
    result = sweep.Result(row_named(config, name), run, corner, doubled, "schematic", status)
    return sweep.Move(result, estimated)


# Margin

def test_margin_min_only():
    assert sweep.margin(5.35, minimum=3) == pytest.approx((2.35, 3))
    assert sweep.margin(2.0, minimum=3)[0] == pytest.approx(-1.0)
    assert sweep.percent_of(2.35, 3) == pytest.approx(78.333, abs=1e-3)


def test_margin_max_only():
    assert sweep.margin(12.347, maximum=16.5) == pytest.approx((4.153, 16.5))
    assert sweep.margin(20.45, maximum=16.5)[0] == pytest.approx(-3.95)
    assert sweep.percent_of(4.153, 16.5) == pytest.approx(25.17, abs=0.01)


def test_margin_both_takes_nearer_limit():
    assert sweep.margin(5.35, 3, 20) == pytest.approx((2.35, 3))
    assert sweep.margin(18.0, 3, 20) == pytest.approx((2.0, 20))
    assert sweep.margin(25.0, 3, 20) == pytest.approx((-5.0, 20))
    assert sweep.margin(1.0, 3, 20) == pytest.approx((-2.0, 3))


def test_margin_percent_of_negative_limit_keeps_sign():
    amount, limit = sweep.margin(-0.3, -0.5, 0.5)
    assert (amount, limit) == pytest.approx((0.2, -0.5))
    assert sweep.percent_of(amount, limit) == pytest.approx(40.0)
    outside, limit = sweep.margin(-0.7, -0.5, 0.5)
    assert sweep.percent_of(outside, limit) == pytest.approx(-40.0)


def test_margin_exact_limit_is_zero():
    assert sweep.margin(8.0, 8, 8) == (0.0, 8)


def test_margin_without_limit_fails():
    with pytest.raises(sweep.SweepError):
        sweep.margin(1.0)


def test_percent_of_zero_limit_is_none():
    assert sweep.percent_of(1.0, 0) is None


# Largest move

def test_largest_move_in_both_orders(config):
    small = move_of(config, "edge", 10.0, 10.5)
    large = move_of(config, "edge", 10.0, 13.0)
    assert large.move == pytest.approx(-3.0)
    assert large.move_percent == pytest.approx(-3.0 / 16.5 * 100)
    assert sweep.largest_moves([small, large])[0] is large
    assert sweep.largest_moves([large, small])[0] is large


def test_largest_move_counts_growth_of_margin_too(config):
    better = move_of(config, "edge", 14.0, 9.0)
    worse = move_of(config, "edge", 10.0, 11.0)
    assert better.move == pytest.approx(5.0)
    assert sweep.largest_moves([worse, better])[0] is better
    assert sweep.largest_moves([better, worse])[0] is better


def test_row_that_stops_being_met_comes_first(config):
    stops = move_of(config, "edge", 16.4, 16.6, status="missed on the schematic")
    large = move_of(config, "edge", 2.0, 12.0)
    assert stops.stops and not large.stops
    assert sweep.largest_moves([large, stops])[0] is stops
    assert sweep.largest_moves([stops, large])[0] is stops


def test_zero_limit_move_comes_ahead(config):
    counted = move_of(config, "moves", 0.0, 1.0, status="met on the schematic")
    large = move_of(config, "edge", 2.0, 12.0)
    assert counted.move_percent is None
    assert sweep.largest_moves([large, counted])[0] is counted
    assert sweep.largest_moves([counted, large])[0] is counted


def test_two_sided_move_uses_nearer_limit(config):
    move = move_of(config, "duty", -0.3, -0.4)
    assert move.base == pytest.approx((0.2, -0.5))
    assert move.move == pytest.approx(-0.1)
    assert move.move_percent == pytest.approx(-20.0)


# values.csv

def test_read_values():
    values = sweep.read_values(CASES / "sweep_values.csv")
    assert [line["row"] for line in values] == ["edge", "duty"]
    assert values[0]["value"] == 12.5
    assert values[1]["value"] == -0.3
    assert values[0]["where"] == "ss_0p55v_120c wire_cap=7e-16"


def test_missing_values_fail(tmp_path):
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,value\nedge,12.5\n",
    "row,where,value,unit,netlist\nedge,ss_0p55v_120c,twelve,ps,schematic\n",
    "row,where,value,unit,netlist\nedge,ss_0p55v_120c,12.5\n",
    "row,where,value,unit,netlist\nedge,ss_0p55v_120c,nan,ps,schematic\n",
    "row,where,value,unit,netlist\n,ss_0p55v_120c,12.5,ps,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(sweep.SweepError, match="garbled"):
        sweep.read_values(path)


def test_estimated_figures_reject_unknown_row(tmp_path, config):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwidth,tt_0p60v_50c,1.0,um,schematic\n")
    with pytest.raises(sweep.SweepError, match="width"):
        sweep.estimated_figures(path, config["rows"])


def test_estimated_figures_reject_duplicate(tmp_path, config):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nedge,tt_0p60v_50c,1.0,ps,schematic\n"
                    "edge,tt_0p60v_50c,2.0,ps,schematic\n")
    with pytest.raises(sweep.SweepError, match="twice"):
        sweep.estimated_figures(path, config["rows"])


# Collecting a run

def test_met_run_collects_values(tmp_path, config):
    run = staged_run(tmp_path, "sweep_met.log", (CASES / "sweep_values.csv").read_text())
    results = sweep.collect(run, config["rows"], 0)
    assert [(result.row.name, result.value) for result in results] == [("edge", 12.5), ("duty", -0.3)]
    assert not any(result.listed for result in results)
    assert results[0].margin == pytest.approx((4.0, 16.5))


def test_failed_run_is_written_as_failed(tmp_path, config):
    run = staged_run(tmp_path, "sweep_failed.log", "row,where,value,unit,netlist\n")
    results = sweep.collect(run, config["rows"], 1)
    assert len(results) == 2
    assert all(result.failed and result.listed for result in results)
    assert all(result.status == "not measured" for result in results)
    assert "out_rise found nothing" in results[0].reason
    outcomes = {run: (1, 2.0)}
    text = sweep.wireload_document(config, results, outcomes, {}, CASES / "sweep_values.csv", {}, "`test`",
                                   2.0, 1)
    section = text.split("## Rows not met with doubled loads and runs that failed")[1].split("##")[0]
    assert "| edge | ss_0p55v_120c |" in section
    assert "failed: 1 of 1 runs gave no value" in section


def test_crashed_run_without_values_is_failed(tmp_path, config):
    run = staged_run(tmp_path, "sweep_failed.log")
    results = sweep.collect(run, config["rows"], 2)
    assert all(result.failed for result in results)
    assert "missing" in results[0].reason and "signoff exit 2" in results[0].reason


def test_run_without_log_is_failed(tmp_path, config):
    run = staged_run(tmp_path, values=(CASES / "sweep_values.csv").read_text())
    results = sweep.collect(run, config["rows"], 0)
    assert all(result.failed for result in results)
    assert "no log" in results[0].reason


def test_value_without_status_line_is_listed(tmp_path, config):
    run = staged_run(tmp_path, values=(CASES / "sweep_values.csv").read_text())
    run.log.write_text("$ signoff sim\n")
    results = sweep.collect(run, config["rows"], 0)
    assert results[0].value == 12.5
    assert results[0].listed and results[0].status == "no row line"


def test_row_missing_from_values_is_failed(tmp_path, config):
    values = "row,where,value,unit,netlist\nedge,ss_0p55v_120c wire_cap=7e-16,12.5,ps,schematic\n"
    run = staged_run(tmp_path, "sweep_met.log", values)
    results = {result.row.name: result for result in sweep.collect(run, config["rows"], 0)}
    assert not results["edge"].failed
    assert results["duty"].failed


# Planning

def test_wire_load_override_is_twice_the_corner(config, tmp_path):
    runs, left_out = sweep.wire_load_runs(config, tmp_path)
    at = {(run.bench, run.corner): dict(run.at)["wire_cap"] for run in runs}
    assert at[("buffer", "ss_0p55v_120c")] == "7e-16"
    assert at[("buffer", "tt_0p60v_50c")] == "4e-16"
    assert at[("chain", "ff_0p65v_m20c")] == "4e-16"
    assert len(runs) == 6
    assert "logic runs in a logic simulator" in left_out["logic"]
    run = next(run for run in runs if run.corner == "ss_0p55v_120c" and run.bench == "buffer")
    assert run.command(CONFIG)[-4:-2] == ["--at", "wire_cap=7e-16"]


def test_crossings_override_only_what_differs(config):
    found = {name: (base["name"], dict(changes)) for name, base, _, changes in sweep.crossings(config["corners"])}
    assert found["slow and cold"] == ("ss_0p55v_120c", {"temp": "-20"})
    assert found["fast and hot at low supply"] == ("ff_0p65v_m20c", {"vdd": "0.55", "temp": "120"})
    assert found["slow with capacitors low"] == ("ss_0p55v_120c", {"cap_scale": "0.8"})
    assert found["fast with capacitors high"] == ("ff_0p65v_m20c", {"cap_scale": "1.2"})


def test_row_outside_its_corners(config):
    span = row_named(config, "span")
    assert span.holds_at("ss_0p55v_120c")
    assert not span.holds_at("ff_0p65v_m20c")
    assert row_named(config, "edge").holds_at("ff_0p65v_m20c")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.load_config(tmp_path / "absent.toml", root=tmp_path)


# Documents

def test_crossings_document_lists_misses_and_failures(tmp_path, config):
    met = staged_run(tmp_path / "met", "sweep_met.log", (CASES / "sweep_values.csv").read_text())
    failed = staged_run(tmp_path / "failed", "sweep_failed.log", "row,where,value,unit,netlist\n")
    missed = sweep.Result(row_named(config, "edge"), met, met.where, 17.0, "schematic", "missed on the schematic")
    results = sweep.collect(met, config["rows"], 0) + sweep.collect(failed, config["rows"], 1) + [missed]
    outcomes = {met: (0, 1.0), failed: (1, 1.0)}
    text = sweep.crossings_document(config, results, outcomes, {}, "`test`", 2.0, 1)
    assert text.startswith("<!-- Generated by `test`.")
    section = text.split("## Rows missed and runs that failed")[1].split("##")[0]
    assert "3 of 5 row results" in section
    assert "| edge | ss_0p55v_120c | at most 16.5 | 17 | -0.5 | ps | missed on the schematic |" in section
    assert section.count("not measured") == 2


def test_wireload_document_marks_row_that_stops(tmp_path, config):
    run = staged_run(tmp_path, "sweep_met.log", (CASES / "sweep_values.csv").read_text())
    results = sweep.collect(run, config["rows"], 0)
    estimated = {("edge", "ss_0p55v_120c"): (12.0, "schematic")}
    text = sweep.wireload_document(config, results, {run: (0, 1.0)}, {"logic": "no corners: none bears"},
                                   CASES / "sweep_values.csv", estimated, "`test`", 1.0, 1)
    moves = text.split("## Margin moves")[1].split("##")[0]
    assert "| edge | ss_0p55v_120c | at most 16.5 | 12 | 12.5 | ps | +4.5 | +4 | -0.5 | -3.03 |" in moves
    unmatched = text.split("## Figures not compared")[1].split("##")[0]
    assert "| duty | ss_0p55v_120c | at least -0.5, at most 0.5 | none in that run | -0.3 |" in unmatched
    assert "| logic | no corners: none bears |" in text


def test_wire_load_skips_corners_no_row_holds_at(config, tmp_path):
    print("a bench whose rows hold at one corner is rerun at that corner alone")
    rows = [row for row in config["rows"] if row.bench == "buffer"]
    only = sweep.Row(name="typical_only", bench="typical_bench", unit="mW", minimum=None, maximum=1.0,
                     corners=("tt_0p60v_50c",))
    narrowed = dict(config, rows=config["rows"] + [only],
                    benches=dict(config["benches"], typical_bench={"name": "typical_bench"}))
    runs, left_out = sweep.wire_load_runs(narrowed, tmp_path)
    assert [run.corner for run in runs if run.bench == "typical_bench"] == ["tt_0p60v_50c"]
    assert left_out["typical_bench at ss_0p55v_120c"] == "no row of this bench is held at this corner"
    assert len([run for run in runs if run.bench == "buffer"]) == 3 and rows


def test_kept_runs_are_read_and_others_rerun(config, tmp_path):
    print("a kept bench's finished point is read back, and a garbled record fails")
    runs = sweep.crossing_runs(config, ["buffer"], tmp_path)
    first = runs[0]
    first.values.parent.mkdir(parents=True)
    first.values.write_text((CASES / "sweep_values.csv").read_text())
    (first.folder / "exit_code").write_text("0 12.5\n")
    assert sweep.kept_outcome(first) == (0, 12.5)
    assert sweep.kept_outcome(runs[1]) is None
    (first.folder / "exit_code").write_text("zero\n")
    with pytest.raises(sweep.SweepError):
        sweep.kept_outcome(first)


def test_finish_writes_and_fails_only_on_a_missing_value(config, tmp_path, monkeypatch):
    print("a missed row is listed with exit 0, a run without a value gives exit 1")
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    run = sweep.crossing_runs(config, ["buffer"], tmp_path)[0]
    row = next(row for row in config["rows"] if row.bench == "buffer" and row.holds_at(run.corner))
    missed = sweep.Result(row=row, run=run, where=run.where, value=20.0, status="missed on the schematic")
    empty = sweep.Result(row=row, run=run, where=run.where, value=None, reason="no value")
    lines = []
    assert sweep.finish([missed], "text", "doc/a.md", report=lines.append) == 0
    assert (tmp_path / "doc/a.md").read_text() == "text"
    assert any(line.startswith(f"listed: {row.name}") for line in lines)
    assert sweep.finish([missed, empty], "text", "doc/b.md", report=lines.append) == 1


def test_run_all_reads_kept_points_and_runs_the_rest(config, tmp_path, monkeypatch):
    print("a kept point with a missed row is read as it is, a point with no record is run")
    runs = sweep.crossing_runs(config, ["buffer"], tmp_path)[:2]
    runs[0].values.parent.mkdir(parents=True)
    runs[0].values.write_text((CASES / "sweep_values.csv").read_text())
    (runs[0].folder / "exit_code").write_text("1 3.0\n")
    ran = []
    monkeypatch.setattr(sweep, "run_one", lambda run, config, root=sweep.ROOT: ran.append(run) or (0, 1.0))
    monkeypatch.setattr(sweep, "load_config", lambda config, root=sweep.ROOT: {"benches": {}})
    outcomes = sweep.run_all(runs, CONFIG, 1, keep=("buffer",), report=lambda text: None)
    assert ran == [runs[1]]
    assert outcomes[runs[0]] == (1, 3.0)
