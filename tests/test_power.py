"""Power bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/power"))

import logic_power  # noqa: E402
from jujube import power  # noqa: E402
from jujube.power import PowerError  # noqa: E402

PERIOD = 2.5e-9
TOP = ROOT / "circuits/top/analog.sp"
TOP_NAME = "jujube_strobe_analog"


# Charge over whole periods

def pulse_train(periods=6, dc=20e-6, charge_a_s=1e-15, width=100e-12):
    """A DC current with one triangular pulse of known charge early in each period."""
    times, currents = [0.0], [dc]
    peak = 2 * charge_a_s / width
    for k in range(periods):
        start = k * PERIOD + 0.2 * PERIOD
        times += [start, start + width / 2, start + width, (k + 1) * PERIOD]
        currents += [dc, dc + peak, dc, dc]
    return np.array(times), np.array(currents), dc + charge_a_s / PERIOD


def test_mean_current_of_a_pulse_train():
    time_s, current, expected = pulse_train()
    edges = np.arange(7) * PERIOD
    start, stop = power.whole_periods(edges, PERIOD, 1, 4)
    value = power.mean_current(time_s, current, start, stop)
    print(f"mean {value * 1e6:.6f} uA, expected {expected * 1e6:.6f} uA")
    assert value == pytest.approx(expected, rel=1e-9, abs=0)
    assert start == pytest.approx(PERIOD, rel=1e-6, abs=0) and stop == pytest.approx(5 * PERIOD, rel=1e-6, abs=0)


def test_charge_interpolates_the_window_ends():
    time_s = np.array([0.0, 1e-9, 3e-9, 4e-9])
    current = 1e-3 * time_s / 1e-9
    value = power.charge(time_s, current, 0.5e-9, 3.5e-9)
    assert value == pytest.approx(1e-3 / 2 * (3.5 ** 2 - 0.5 ** 2) * 1e-9, rel=1e-12, abs=0)


def test_edges_half_a_period_apart_fail():
    edges = np.array([0.0, 1.0, 2.0, 2.5, 3.5, 4.5]) * PERIOD
    with pytest.raises(PowerError, match="lasts"):
        power.whole_periods(edges, PERIOD, 0, 4)


def test_edges_at_twice_the_period_fail():
    edges = np.arange(6) * 2 * PERIOD
    with pytest.raises(PowerError, match="lasts"):
        power.whole_periods(edges, PERIOD, 0, 3)


def test_too_few_edges_fail():
    with pytest.raises(PowerError):
        power.whole_periods(np.arange(4) * PERIOD, PERIOD, 1, 3)


def test_current_flowing_back_fails():
    time_s, current, _ = pulse_train()
    with pytest.raises(PowerError, match="sign"):
        power.mean_current(time_s, -current, PERIOD, 5 * PERIOD)


@pytest.mark.parametrize("change", ["nan", "backwards", "outside", "short"])
def test_garbled_waveform_fails(change):
    time_s, current, _ = pulse_train()
    start, stop = PERIOD, 5 * PERIOD
    if change == "nan":
        current[7] = np.nan
    elif change == "backwards":
        time_s[5], time_s[6] = time_s[6], time_s[5]
    elif change == "outside":
        stop = 7 * PERIOD
    else:
        time_s, current = time_s[:1], current[:1]
    with pytest.raises(PowerError):
        power.charge(time_s, current, start, stop)


# Split by block

INSTANCES = {"xdco": ("ring", "vdda"), "xbuf0": ("clkbuf", "vdda"), "xbuf1": ("clkbuf", "vdda"),
             "xtdc": ("tdc", "vdd")}


def test_blocks_sum_their_instances():
    currents = {"xdco": 1e-3, "xbuf0": 0.2e-3, "xbuf1": 0.3e-3, "xtdc": 10e-6}
    blocks = power.block_power(currents, INSTANCES, 0.7)
    assert blocks["ring"] == pytest.approx(0.7e-3, rel=1e-6, abs=0)
    assert blocks["clkbuf"] == pytest.approx(0.35e-3, rel=1e-6, abs=0)
    assert blocks["tdc"] == pytest.approx(7e-6, rel=1e-6, abs=0)
    assert power.check_sum(blocks, 1.51e-3 * 0.7) < 1e-9


def test_missing_block_source_fails():
    currents = {"xdco": 1e-3, "xbuf0": 0.2e-3, "xtdc": 10e-6}
    with pytest.raises(PowerError, match="xbuf1"):
        power.block_power(currents, INSTANCES, 0.7)


def test_current_of_an_unknown_instance_fails():
    currents = {"xdco": 1e-3, "xbuf0": 0.2e-3, "xbuf1": 0.3e-3, "xtdc": 10e-6, "xnew": 1e-6}
    with pytest.raises(PowerError, match="xnew"):
        power.block_power(currents, INSTANCES, 0.7)


@pytest.mark.parametrize("whole", [1.51e-3 * 0.7 * 1.1, 1.51e-3 * 0.7 / 1.1, 1.51e-3 * 0.7 * 2])
def test_blocks_that_miss_the_whole_supply_fail(whole):
    blocks = {"ring": 0.7e-3, "clkbuf": 0.35e-3, "tdc": 7e-6}
    with pytest.raises(PowerError, match="add up"):
        power.check_sum(blocks, whole)


# Derived top

def test_derived_top_keeps_every_instance():
    text = TOP.read_text()
    derived, instances = power.split_top(text, TOP_NAME)
    original = power.instances_of(text, TOP_NAME)
    print(f"{len(original)} instances, {len(instances)} on ammeters")
    assert power.instances_of(derived, TOP_NAME) == original
    assert set(instances) == set(original)
    blocks = [block for block, _ in instances.values()]
    for block, count in (("ring", 1), ("clkbuf", 8), ("tdc", 1), ("resampler", 2), ("replica", 1),
                         ("refbuf", 1)):
        assert blocks.count(block) == count, block
    assert instances["xdco"] == ("ring", "vdda")
    assert instances["xckdummy"] == ("resampler", "vdd")


def test_derived_top_moves_each_supply_pin_behind_its_ammeter():
    derived, instances = power.split_top(TOP.read_text(), TOP_NAME)
    lines = [line.split() for line in derived.splitlines() if line.strip() and not line.startswith("*")]
    for instance, (_, supply) in instances.items():
        ammeter = next(words for words in lines if words[0] == f"vpower_{instance}")
        assert ammeter[1:] == [supply, f"{supply}_{instance}", "0"]
        element = next(words for words in lines if words[0].lower() == instance)
        assert f"{supply}_{instance}" in element and supply not in element[1:]
    body = [words for words in lines if words[0][0].lower() in "xc"]
    assert not any(word in ("vdd", "vdda") for words in body for word in words[1:])


SMALL_TOP = """* small top
.subckt small in out vdda vdd vss
Xa in mid vdd vss refbuf    $ inline comment
Xb mid out
+ vdda vss clkbuf
Cw mid vss 1f
.ends small
"""


def test_continuation_lines_are_joined():
    derived, instances = power.split_top(SMALL_TOP, "small")
    assert instances == {"xa": ("refbuf", "vdd"), "xb": ("clkbuf", "vdda")}
    assert "Xb mid out vdda_xb vss clkbuf" in derived


@pytest.mark.parametrize("line, message", [
    ("Xc mid out2 vdd vss mystery", "no block"),
    ("Cdecap vdd vss 1f", "outside any block"),
    ("Xd mid out3 vdd vdda clkbuf", "both"),
])
def test_uncounted_supply_load_fails(line, message):
    text = SMALL_TOP.replace(".ends small", f"{line}\n.ends small")
    with pytest.raises(PowerError, match=message):
        power.split_top(text, "small")


def test_missing_subcircuit_fails():
    with pytest.raises(PowerError, match="no subcircuit"):
        power.split_top(SMALL_TOP, "nokit_top")


# OpenSTA reports

POWER_REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.747500e-04 2.535403e-06 9.752139e-08 1.773829e-04  65.3%
Combinational        5.158871e-05 3.920882e-05 4.380069e-07 9.123554e-05  33.6%
Clock                9.605441e-08 2.903303e-06 2.557942e-11 2.999383e-06   1.1%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.264348e-04 4.464749e-05 5.355558e-07 2.716178e-04 100.0%
                            83.4%        16.4%         0.2%
"""


def test_power_report_total():
    rows = power.read_power_report(POWER_REPORT)
    assert rows["Total"][3] == pytest.approx(2.716178e-4, rel=1e-6, abs=0)
    assert rows["Sequential"][0] == pytest.approx(1.7475e-4, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", [
    "",
    POWER_REPORT.replace("Total  ", "Totl   "),
    POWER_REPORT.replace("2.716178e-04", "5.432356e-04"),
    POWER_REPORT.replace("Total                2.264348e-04", "Total                -2.264348e-04"),
    POWER_REPORT.split("Total")[0],
])
def test_missing_or_garbled_power_report_fails(text):
    with pytest.raises(PowerError):
        power.read_power_report(text)


ANNOTATION = "vcd         16315\nunannotated     0\n"


def test_annotation_counts():
    assert power.read_annotation(ANNOTATION) == (16315, 16315)
    assert power.read_annotation("vcd 900\nconstant 20\nunannotated 80\n") == (1000, 900)


@pytest.mark.parametrize("text", ["", "unannotated 10\n", "vcd 10\n", "vcd ten\nunannotated 0\n",
                                  "vcd 0\nunannotated 0\n", "vcd 5\nvcd 5\nunannotated 0\n"])
def test_missing_or_garbled_annotation_fails(text):
    with pytest.raises(PowerError):
        power.read_annotation(text)


VCD = """$timescale 1ps $end
$scope module dut $end
$var wire 1 ! ref_clk $end
$upscope $end
$enddefinitions $end
#0
0!
#1250
1!
"""


def test_vcd_signals(tmp_path):
    path = tmp_path / "activity.vcd"
    path.write_text(VCD)
    assert power.vcd_signals(path) == 1


@pytest.mark.parametrize("text", [None, "", VCD.split("#0")[0], VCD.replace("$enddefinitions $end\n", "")])
def test_missing_or_empty_vcd_fails(tmp_path, text):
    path = tmp_path / "activity.vcd"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PowerError):
        power.vcd_signals(path)


# Logic stimulus and kit files

class Record:
    def __init__(self, edge, band, units, lock, presc_en, count_edges):
        self.edge, self.band, self.units, self.lock = edge, band, units, lock
        self.presc_en, self.count_edges = presc_en, count_edges


def test_stimulus_word_fields():
    records = [Record(0, 21, 14, 0, 1, 9), Record(1, 5, 32, 1, 0, 0)]
    words = logic_power.stimulus_words(records, [0x0000FFFF, 0xAAAA5555]).split()
    assert words == ["0000ffff09150e01", "aaaa555500052002"]


def test_missing_pattern_fails():
    with pytest.raises(logic_power.LogicPowerError):
        logic_power.stimulus_words([Record(0, 21, 14, 0, 1, 0)], [None])


def fake_platform(tmp_path, names):
    platform = tmp_path / "platforms/asap7"
    (platform / "lib/NLDM").mkdir(parents=True)
    lines = " \\\n    ".join(f"$(LIB_DIR)/{name}" for name in names)
    (platform / "config.mk").write_text(f"export TC_NLDM_LIB_FILES_T = {lines}\nexport OTHER = 1\n")
    return platform


def test_typical_liberty_follows_config(tmp_path):
    names = [f"cells_{group}_PLACEHOLDERVT_TT.lib" for group in ("AO", "INVBUF", "OA", "SEQ", "SIMPLE")]
    platform = fake_platform(tmp_path, names)
    for name in names:
        (platform / "lib/NLDM" / name.replace("PLACEHOLDER", "R")).write_text("library (x) {}\n")
    files = logic_power.typical_liberty(platform)
    assert [path.name for path in files] == [name.replace("PLACEHOLDER", "R") for name in names]


def test_missing_liberty_fails(tmp_path):
    names = [f"cells_{group}_PLACEHOLDERVT_TT.lib" for group in ("AO", "INVBUF", "OA", "SEQ", "SIMPLE")]
    platform = fake_platform(tmp_path, names)
    with pytest.raises(logic_power.LogicPowerError, match="missing Liberty"):
        logic_power.typical_liberty(platform)


def test_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(logic_power.LogicPowerError, match="FLOW_HOME"):
        logic_power.flow_home()


@pytest.mark.parametrize("corner, vdd, temp", [("ss_0p665v_105c", 0.665, 105.0), ("tt_0p70v_25c", 0.735, 25.0),
                                               ("tt_0p70v_25c", 0.7, -40.0), ("ff_0p70v_25c", 0.7, 25.0)])
def test_logic_outside_the_typical_corner_fails(corner, vdd, temp):
    with pytest.raises(logic_power.LogicPowerError, match="typical"):
        logic_power.check_corner({"corner": corner, "vdd": vdd, "temp": temp})


def test_logic_at_the_typical_corner_passes():
    logic_power.check_corner({"corner": "tt_0p70v_25c", "vdd": 0.7, "temp": 25.0})
