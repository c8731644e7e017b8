"""Sign-off configuration reading"""

import pytest

from jujube import config


def write(path, text):
    path.write_text(text)
    return path.name


def test_included_entries_come_first(tmp_path):
    print("a row of the included file comes before the including file's own")
    write(tmp_path / "limits.toml", '[[spec]]\nname = "locked"\nfigure = "dco.a"\nmax = 1\n')
    name = write(tmp_path / "top.toml", 'include = "limits.toml"\n[[spec]]\nname = "own"\nfigure = "tdc.b"\nmin = 0\n')
    tables = config.read_tables(name, root=tmp_path)
    assert [entry["name"] for entry in tables["spec"]] == ["locked", "own"]


def test_row_fields_read_bench_and_limits():
    print("a row's bench comes from its figure, and a missing bound stays None")
    fields = config.row_fields({"name": "span", "figure": "model.tdc_span_periods", "min": 1.0})
    assert (fields["bench"], fields["minimum"], fields["maximum"]) == ("model", 1.0, None)


@pytest.mark.parametrize("entry", [
    {"name": "bad", "figure": "nobench", "max": 1},
    {"name": "bad", "figure": "dco.a"},
])
def test_garbled_rows_fail(entry):
    print(f"row {entry} is refused")
    with pytest.raises(ValueError):
        config.row_fields(entry)


def test_missing_and_circular_configurations_fail(tmp_path):
    print("a missing file and a file that includes itself are refused")
    with pytest.raises(ValueError, match="missing"):
        config.read_tables("absent.toml", root=tmp_path)
    name = write(tmp_path / "loop.toml", 'include = "loop.toml"\n')
    with pytest.raises(ValueError, match="includes itself"):
        config.read_tables(name, root=tmp_path)


def test_garbled_toml_fails(tmp_path):
    print("text that is not TOML is refused with the error class given")
    name = write(tmp_path / "broken.toml", "[[spec]\n")
    with pytest.raises(KeyError):
        config.read_tables(name, root=tmp_path, error=KeyError)
