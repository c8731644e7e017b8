"""DCO fine step against the wire load"""

import math

import pytest

from jujube import dco

GHZ = 1e9
HEADER = """* tt_0p70v_25c
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param cap_scale=1.0
.param wire_cap=1.5e-16
.param vt_sigma_2fin=0.015
"""


# Step at the target

def test_unit_step_known_answer():
    print("a band from 310 to 326 ps holds 0.5 ps a unit, 5.12 MHz at 3.2 GHz")
    step = dco.unit_step_hz(1 / 310e-12, 1 / 326e-12)
    assert step == pytest.approx(3.2**2 * 0.5e6, rel=1e-9)


def test_unit_step_follows_the_units_not_the_band():
    print("the same 0.5 ps units on a band 10 ps slower give the same step at 3.2 GHz")
    fast = dco.unit_step_hz(1 / 310e-12, 1 / 326e-12)
    slow = dco.unit_step_hz(1 / 320e-12, 1 / 336e-12)
    assert slow == pytest.approx(fast, rel=1e-9)
    assert (1 / 320e-12 - 1 / 336e-12) < 0.95 * (1 / 310e-12 - 1 / 326e-12)


def test_unit_step_takes_the_target():
    print("at 1.6 GHz the same units give a quarter of the step")
    assert dco.unit_step_hz(1 / 310e-12, 1 / 326e-12, 1.6 * GHZ) == pytest.approx(3.2**2 * 0.5e6 / 4, rel=1e-9)


@pytest.mark.parametrize("fine0, fine32", [
    (3.1 * GHZ, 3.3 * GHZ),
    (3.2 * GHZ, 3.2 * GHZ),
    (math.nan, 3.1 * GHZ),
    (3.3 * GHZ, 0.0),
    (3.3 * GHZ, -3.1 * GHZ),
    (math.inf, 3.1 * GHZ),
])
def test_garbled_fine_ends_fail(fine0, fine32):
    print(f"fine ends {fine0} and {fine32} Hz are refused")
    with pytest.raises(dco.MeasurementError):
        dco.unit_step_hz(fine0, fine32)


# Move

def test_move_known_answer_in_both_directions():
    print("5.0 to 4.8 MHz is -4%, and 4.8 to 5.0 MHz is +4.17%")
    assert dco.move_pct(5.0e6, 4.8e6) == pytest.approx(-4.0, abs=1e-9)
    assert dco.move_pct(4.8e6, 5.0e6) == pytest.approx(100 * (5.0 / 4.8 - 1), abs=1e-9)


@pytest.mark.parametrize("estimated, doubled", [
    (0.0, 4.8e6),
    (5.0e6, -4.8e6),
    (math.nan, 4.8e6),
    (5.0e6, math.inf),
    (None, 4.8e6),
    ("5e6", 4.8e6),
    (True, 4.8e6),
])
def test_garbled_move_fails(estimated, doubled):
    print(f"a move from {estimated!r} to {doubled!r} is refused")
    with pytest.raises(dco.MeasurementError):
        dco.move_pct(estimated, doubled)


# Band nearest the target

def test_nearest_band_in_both_orders():
    print("band 21, centred at 3.17 GHz, lies nearer 3.2 GHz than band 20 at 3.25 GHz")
    rows = {20: (3.35 * GHZ, 3.15 * GHZ), 21: (3.27 * GHZ, 3.07 * GHZ), 22: (3.19 * GHZ, 2.99 * GHZ)}
    assert dco.nearest_band(rows) == 21
    assert dco.nearest_band(dict(reversed(rows.items()))) == 21
    rows[20] = (3.31 * GHZ, 3.11 * GHZ)
    print("moved to 3.21 GHz, band 20 is the nearer one")
    assert dco.nearest_band(rows) == 20
    assert dco.nearest_band(dict(reversed(rows.items()))) == 20


@pytest.mark.parametrize("rows", [
    {},
    {20: (3.3 * GHZ, math.nan)},
    {20: (3.3 * GHZ,)},
    {20: (3.3 * GHZ, -3.1 * GHZ)},
])
def test_garbled_rows_fail(rows):
    print(f"rows {rows} are refused")
    with pytest.raises(dco.MeasurementError):
        dco.nearest_band(rows)


# Header with another wire load

def test_header_takes_the_new_wire_cap_only():
    print("the header's wire_cap line reads 3e-16 and every other line is kept")
    text = dco.header_with_wire_cap(HEADER, 3e-16)
    assert ".param wire_cap=3e-16" in text.splitlines()
    assert "1.5e-16" not in text
    assert [line for line in text.splitlines() if "wire_cap" not in line] == \
        [line for line in HEADER.splitlines() if "wire_cap" not in line]


@pytest.mark.parametrize("header, wire_cap", [
    (HEADER.replace(".param wire_cap=1.5e-16\n", ""), 3e-16),
    (HEADER + ".param wire_cap=1.5e-16\n", 3e-16),
    (HEADER, 0.0),
    (HEADER, math.nan),
    (HEADER, None),
    (HEADER, "3e-16"),
])
def test_garbled_header_or_wire_cap_fails(header, wire_cap):
    print("a header without one wire_cap line, or a wire_cap that is not positive, is refused")
    with pytest.raises(dco.MeasurementError):
        dco.header_with_wire_cap(header, wire_cap)


def test_wire_environment_leaves_the_bench_environment(tmp_path):
    print("the copy reads its own header with twice the wire load, and the bench's stays as it was")
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    env = {"corner": "tt_0p70v_25c", "header": header, "folder": tmp_path, "wire_cap": 1.5e-16, "vdd": 0.7}
    doubled = dco.wire_environment(env, tmp_path / "doubled", 3e-16)
    assert doubled["wire_cap"] == 3e-16 and env["wire_cap"] == 1.5e-16
    assert doubled["header"] != header and header.read_text() == HEADER
    assert ".param wire_cap=3e-16" in doubled["header"].read_text().splitlines()
    assert doubled["vdd"] == 0.7 and doubled["corner"] == env["corner"]


def test_missing_header_fails(tmp_path):
    print("a bench environment whose header is gone fails")
    env = {"header": tmp_path / "gone.spice", "folder": tmp_path, "wire_cap": 1.5e-16}
    with pytest.raises(OSError):
        dco.wire_environment(env, tmp_path / "doubled", 3e-16)
