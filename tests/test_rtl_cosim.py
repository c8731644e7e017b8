"""Co-simulation helpers and the logic inside ngspice"""

import numpy as np
import pytest

from jujube import cosim, measure, spice

INPUTS = ["ref", "rst_n"] + [f"q{k}" for k in range(32)] + ["count_clk"]
OUTPUTS = [f"band{k}" for k in range(6)] + [f"fine{k}" for k in range(32)] + ["presc_en"]


def test_instance_orders_vectors_from_the_top_bit():
    text = cosim.instance("logic", INPUTS, OUTPUTS, 0.7, 18, "loop_logic.vvp", cycle_log="cycles.txt")
    print(text)
    adc = next(line for line in text.splitlines() if line.startswith("alogic_adc"))
    dac = next(line for line in text.splitlines() if line.startswith("alogic_dac"))
    assert adc.split("]")[0].split()[1:5] == ["[ref", "rst_n", "q31", "q30"]
    assert adc.split("]")[0].split()[-2:] == ["q0", "count_clk"]
    assert dac.split("[")[2].split()[:2] == ["band5", "band4"]
    assert dac.split("[")[2].split()[6] == "fine31"
    assert dac.split("]")[1].split()[-2:] == ["fine0", "presc_en"]
    assert "in_low=0.35 in_high=0.35" in text
    assert "t_rise=1.8e-11 t_fall=1.8e-11" in text
    assert '"+cycle_log:cycles.txt"' in text


def test_instance_rejects_bad_nodes_and_paths():
    with pytest.raises(cosim.CosimError):
        cosim.instance("logic", INPUTS[:-1], OUTPUTS, 0.7, 18, "loop_logic.vvp")
    with pytest.raises(cosim.CosimError):
        cosim.instance("logic", INPUTS, OUTPUTS + ["extra"], 0.7, 18, "loop_logic.vvp")
    with pytest.raises(cosim.CosimError):
        cosim.instance("logic", INPUTS, OUTPUTS, 0.7, 18, "/tmp/loop_logic.vvp")
    with pytest.raises(cosim.CosimError):
        cosim.instance("logic", INPUTS, OUTPUTS, 0.7, 18, "loop_logic.vvp", cycle_log="a=b.txt")


def test_build_rejects_unknown_parameter(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, {"PRESET_BANDS": 3})
    for name, value in (("PRESET_BAND", 64), ("START_GEAR", 3), ("START_GEAR", "locked"), ("TDC_OFFSET", 0),
                        ("PRESET_FINE", 1 << 16)):
        with pytest.raises(cosim.CosimError):
            cosim.build(tmp_path, {name: value})
    with pytest.raises(cosim.CosimError):
        cosim.fine_word(32.0)


def test_read_cycle_log_reads_columns(tmp_path):
    path = tmp_path / "cycles.txt"
    path.write_text("# header\n0 1011.0 20 4 0 16.25 16 2 20 4 0\n1 3511.0 17 1 0 16.2 16 2 20 5 1\n")
    cycles = cosim.read_cycle_log(path)
    assert list(cycles["code"]) == [4, 1]
    assert list(cycles["state"]) == [4, 5]
    assert list(cycles["lock"]) == [0, 1]


def test_gains_come_from_the_top(tmp_path):
    values = cosim.reset_values()
    assert cosim.DEFAULTS["TRACKING_INTEGRAL_SHIFT"] == (values["RESET_TRACKING"] >> 8) & 15
    text = cosim.LOGIC.read_text()
    changed = tmp_path / "top.sv"
    changed.write_text(text.replace(f"RESET_TRACKING = 16'h{values['RESET_TRACKING']:04x}",
                                    "RESET_TRACKING = 16'h0c54"))
    fields = cosim.gains(cosim.reset_values(changed))
    assert (fields["TRACKING_PROPORTIONAL_SHIFT"], fields["TRACKING_SECOND_PROPORTIONAL_SHIFT"],
            fields["TRACKING_INTEGRAL_SHIFT"]) == (4, 5, 12)
    missing = tmp_path / "missing.sv"
    missing.write_text(text.replace("RESET_IIR", "RESET_FILTER"))
    with pytest.raises(cosim.CosimError):
        cosim.reset_values(missing)
    with pytest.raises(cosim.CosimError):
        cosim.reset_values(tmp_path / "absent.sv")
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, {"TRACKING_INTEGRAL_SHIFT": 9})


def test_read_cycle_log_rejects_garbled(tmp_path):
    path = tmp_path / "cycles.txt"
    with pytest.raises(cosim.CosimError):
        cosim.read_cycle_log(path)
    path.write_text("# header\n0 1011.0 20 4 0 16.25 16 2 20 4\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_cycle_log(path)
    path.write_text("# header\n0 1011.0 20 x 0 16.25 16 2 20 4 0\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_cycle_log(path)
    path.write_text("# header\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_cycle_log(path)


def test_logic_runs_inside_ngspice(tmp_path):
    """A TDC pattern of 20 ones, 21 from edge 2, must reach the logic as those counts on their own edges."""
    cosim.build(tmp_path, {"PRESET_BAND": 20, "PRESET_FINE": cosim.fine_word(16.25), "TDC_OFFSET": 16})
    patterns = "\n".join(f"vq{k} q{k} 0 {0.7 if k < 20 else 0}" for k in range(32) if k != 20)
    patterns += "\nvq20 q20 0 pwl(0 0 5n 0 5.02n 0.7)\nvcount count_clk 0 0"
    logic = cosim.instance("logic", INPUTS, OUTPUTS, 0.7, 18, "loop_logic.vvp", cycle_log="cycles.txt")
    deck = f"""logic through d_cosim with a fixed TDC pattern
vref ref 0 pulse(0 0.7 1n 20p 20p 1.23n 2.5n)
vreset rst_n 0 pwl(0 0 0.5n 0 0.52n 0.7)
{patterns}
{logic}
.control
set num_threads=1
tran 1p 16n
meas tran fine15_start find v(fine15) at=0.1n
meas tran fine16_start find v(fine16) at=0.1n
meas tran band_high find v(band4) at=0.1n
meas tran band_low find v(band3) at=0.1n
meas tran fine15_end find v(fine15) at=10.9n
.endc
.end
"""
    figures = spice.run_deck(deck, tmp_path, "logic", timeout=300,
                             expect=("fine15_start", "fine16_start", "band_high", "band_low"))
    print(figures)
    assert figures["fine15_start"] > 0.6 and figures["fine16_start"] < 0.1
    assert figures["band_high"] > 0.6 and figures["band_low"] < 0.1
    cycles = cosim.read_cycle_log(tmp_path / "cycles.txt")
    print(cycles)
    assert len(cycles["cycle"]) == 5
    assert list(cycles["count"]) == [20, 20, 21, 21, 21]
    assert np.all(cycles["code"] == cycles["count"] - 16)
    assert np.all(cycles["state"] == 4) and np.all(cycles["lock"] == 0)
    assert np.allclose(cycles["rise_ps"], 1011 + 2500 * np.arange(5), atol=2)
    # A late code lowers the word, so the ring speeds up, from the third edge after the first code. The
    # proportional path moves it by 4 >> 3, half a unit, and the integral path has not reached it by the fifth edge.
    assert list(cycles["fine_word"]) == [16.25, 16.25, 16.25, 15.75, 15.75]


@pytest.mark.parametrize("count_period, band", [(2.5e-9, 48), (3.3e-9, 16)])
def test_search_counts_the_count_clock_inside_ngspice(tmp_path, count_period, band):
    """From reset, presc_en must open one 32-cycle window, and its count must set the first coarse bit."""
    cosim.build(tmp_path, {"PRESET_MODE": 0})
    patterns = "\n".join(f"vq{k} q{k} 0 {0.7 if k < 16 else 0}" for k in range(32))
    logic = cosim.instance("logic", INPUTS, OUTPUTS, 0.7, 18, "loop_logic.vvp", cycle_log="cycles.txt")
    deck = f"""band search through d_cosim with an ideal count clock
vref ref 0 pulse(0 0.7 1n 20p 20p 1.23n 2.5n)
vreset rst_n 0 pwl(0 0 0.5n 0 0.52n 0.7)
vcount count_clk 0 pulse(0 0.7 0.1n 20p 20p {count_period / 2 - 20e-12:.4e} {count_period:.4e})
{patterns}
{logic}
.control
set num_threads=1
tran 10p 97n 0 10p
wrdata search.txt v(presc_en) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.endc
.end
"""
    spice.run_deck(deck, tmp_path, "search", timeout=300)
    data = spice.read_columns(tmp_path / "search.txt")
    time_s, enable = data[:, 0], data[:, 1]
    rises = measure.rising_edges(time_s, enable, 0.35)
    falls = measure.falling_edges(time_s, enable, 0.35)
    print(f"presc_en rises at {rises * 1e9} ns and falls at {falls * 1e9} ns")

    # Check one window of 32 reference periods, opened three edges after the first
    assert rises.size == 1 and falls.size == 1
    assert rises[0] == pytest.approx(8.5e-9, abs=0.1e-9)
    assert falls[0] - rises[0] == pytest.approx(32 * 2.5e-9, abs=0.05e-9)

    # Read the band after the window: 32 count edges keep bit 5, 24 clear it
    index = np.searchsorted(time_s, 95e-9)
    read = sum(int(data[index, 2 + bit] > 0.35) << bit for bit in range(6))
    print(f"band after the first window: {read}")
    assert read == band
