"""Loop logic twin against the RTL, cycle by cycle"""

import math
import random
import subprocess
from collections import namedtuple
from pathlib import Path

import pytest

from model import logic

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"

# Taps left uninverted in an inverter chain's pattern, the even ones
RAW_TAPS = 0x55555555


def pattern_of(count):
    return logic.thermometer(max(0, min(32, count)))


def two_bubbles(pattern, first=3, second=20):
    return pattern ^ (1 << first) ^ (1 << second)


def thermometer_distance(pattern):
    return min(bin(pattern ^ logic.thermometer(ones)).count("1") for ones in range(33))


def tdc_patterns(seed, cycles):
    """Codes that wander, saturate on both sides, wrap, carry bubbles and come as raw taps."""
    generator = random.Random(seed)
    count = generator.randrange(33)
    patterns = []
    for _ in range(cycles):
        roll = generator.random()
        if roll < 0.05:
            count = generator.choice([0, 32])
        elif roll < 0.1:
            count = generator.randrange(33)
        else:
            count = max(0, min(32, count + generator.randint(-3, 3)))
        pattern = pattern_of(count)
        roll = generator.random()
        if roll < 0.1 and 0 < count < 32:
            pattern ^= 1 << generator.randrange(max(0, count - 3), min(32, count + 3))
        elif roll < 0.13:
            pattern = generator.getrandbits(32)
        elif roll < 0.16:
            pattern ^= RAW_TAPS
        elif roll < 0.18:
            first = generator.randrange(30)
            pattern = two_bubbles(pattern, first, generator.randrange(first + 2, 32))
        patterns.append(pattern)
    return patterns


def simulate(tmp_path, bench, sources, parameters, lines):
    """Run one lockstep testbench on the stimulus lines and return its record, one list of fields a cycle."""
    program = tmp_path / f"{bench}.vvp"
    stimulus = tmp_path / "stimulus.txt"
    record = tmp_path / "record.txt"
    stimulus.write_text("".join(line + "\n" for line in lines))
    command = ["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(program)]
    command += [f"-P{bench}.{name}={value}" for name, value in parameters.items()]
    command += [str(path) for path in sources] + [str(BENCHES / f"{bench}.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert "warning" not in compiled.stderr.lower(), compiled.stderr
    result = subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+record={record}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "FAIL" not in result.stdout, result.stdout
    assert f"cycles = {len(lines)}" in result.stdout, result.stdout
    return [line.split() for line in record.read_text().splitlines()]


# Twin alone

@pytest.mark.parametrize("word", [0x105A3, 0x03001, 0x00800, 0x1FFFF, 0x14000, 0x00001])
def test_dsm_mean_is_its_word(word):
    modulator = logic.Dsm()
    total = 0
    for _ in range(4096):
        modulator.evaluate(word)
        modulator.clock(1)
        assert modulator.thermometer == logic.thermometer(modulator.units)
        assert modulator.units in (word >> 12, (word >> 12) + 1)
        total += modulator.units
    print(f"word {word / 4096:.5f}: mean {total / 4096:.5f} over 4096 cycles")
    assert abs(total - word) <= 1


def test_dsm_without_dither_truncates():
    modulator = logic.Dsm()
    for word in (0x105A3, 0x1FFFF, 0x00FFF):
        modulator.evaluate(word, dither=0)
        modulator.clock(1)
        assert modulator.units == word >> 12
        assert modulator.thermometer == logic.thermometer(word >> 12)


@pytest.mark.parametrize("counts, codes, held", [
    ([5, 2, 32, 32, 20, 14], [-11, -14, -16, -16, -16, -2], [0, 0, 1, 1, 1, 0]),
    ([28, 32, 32, 3, 16, 10], [12, 16, 16, 16, 0, -6], [0, 1, 1, 1, 0, 0]),
    ([0, 25], [-16, -16], [1, 1]),
    ([32, 10], [16, 16], [1, 1]),
])
def test_decode_holds_the_side_it_saturated_from(counts, codes, held):
    decode = logic.TdcDecode()
    decoded = []
    flags = []
    for count in counts:
        decoded.append(decode.evaluate(pattern_of(count), 16))
        flags.append(decode.held)
        decode.clock(1)
    print(f"counts {counts}: codes {decoded}, held {flags}")
    assert decoded == codes
    assert flags == held


def test_twin_rejects_unknown_register():
    with pytest.raises(KeyError):
        logic.Logic({"tdc_ofset": 16})


def test_twin_rejects_negative_edge_count():
    with pytest.raises(ValueError):
        logic.Logic().step(pattern_of(16), -1)


def test_twin_refuses_bad_writes():
    twin = logic.Logic()
    twin.write(0x3, 0x0003)
    twin.step(pattern_of(16))
    assert twin.read(0x3) == 16
    assert twin.read(0x9) & 0x4
    twin.write(0x9, 0x0004)
    twin.step(pattern_of(16))
    assert not twin.read(0x9) & 0x4
    twin.write(0x3, 0x0015)
    twin.step(pattern_of(16))
    assert twin.read(0x3) == 16 and twin.read(0x9) & 0x4
    twin.write(0x9, 0x0004)
    twin.step(pattern_of(16))
    twin.write(0x3, 0x0014)
    twin.step(pattern_of(16))
    assert twin.read(0x3) == 20
    assert not twin.read(0x9) & 0x4


def test_difference_is_found_in_both_orders():
    rows = [["O", "0", "32", "0", "0000ffff", "0", "0", "1", "0", "16", "10000", "0"]]
    changed = [rows[0][:2] + ["33"] + rows[0][3:]]
    assert "band is 32 in the RTL and 33 in the twin" in first_difference(rows, changed)
    assert "band is 33 in the RTL and 32 in the twin" in first_difference(changed, rows)
    assert "records" in first_difference(rows, rows + rows)
    assert first_difference(rows, rows) is None


def test_decode_counts_bubbles():
    decode = logic.TdcDecode()
    assert decode.evaluate(logic.thermometer(12) & ~0x200 | 0x1000, 16) == -4
    assert decode.evaluate(0xBFFFFFFF, 16) == 15
    assert decode.held == 0
    assert decode.garbled == 0


def test_decode_flags_patterns_beyond_one_bubble():
    """The flag is set exactly when no thermometer lies within one bit of the pattern."""
    generator = random.Random(7)
    patterns = set()
    for ones in range(33):
        base = logic.thermometer(ones)
        patterns.add(base)
        for first in range(32):
            patterns.add(base ^ (1 << first))
            for second in range(first + 1, 32):
                patterns.add(two_bubbles(base, first, second))
        for _ in range(200):
            for bit in generator.sample(range(32), 3):
                base ^= 1 << bit
            patterns.add(base)
    patterns.update(generator.getrandbits(32) for _ in range(2000))
    decode = logic.TdcDecode()
    wrong = []
    flagged = 0
    for pattern in sorted(patterns):
        decode.evaluate(pattern, 16)
        flagged += decode.garbled
        if decode.garbled != (thermometer_distance(pattern) > 1):
            wrong.append(f"{pattern:08x}")
    print(f"{len(patterns)} patterns, {flagged} flagged, {len(wrong)} wrong: {' '.join(wrong[:8])}")
    assert not wrong
    assert 0 < flagged < len(patterns)


def test_decode_flags_raw_taps_at_every_phase():
    decode = logic.TdcDecode()
    for ones in range(33):
        code = decode.evaluate(logic.thermometer(ones) ^ RAW_TAPS, 16)
        assert decode.count == 16 - ones % 2 and code == -(ones % 2)
        assert decode.garbled == 1 and decode.held == 0
    print("raw taps decode to 0 or -1 at all 33 phases, every one flagged")


@pytest.mark.parametrize("patterns, codes, held, garbled", [
    ([pattern_of(28), pattern_of(32), pattern_of(16) ^ RAW_TAPS, pattern_of(17)], [12, 16, 16, 1], [0, 1, 1, 0],
     [0, 0, 1, 0]),
    ([pattern_of(30), pattern_of(13) ^ RAW_TAPS, pattern_of(0)], [14, -1, 16], [0, 0, 1], [0, 1, 0]),
])
def test_decode_keeps_hold_and_side_over_garbled(patterns, codes, held, garbled):
    decode = logic.TdcDecode()
    decoded = []
    flags = []
    marks = []
    for pattern in patterns:
        decoded.append(decode.evaluate(pattern, 16))
        flags.append(decode.held)
        marks.append(decode.garbled)
        decode.clock(1)
    print(f"codes {decoded}, held {flags}, garbled {marks}")
    assert (decoded, flags, marks) == (codes, held, garbled)


def test_frequency_gear_drops_garbled_code():
    """A garbled count of 26 between counts of 16 leaves the word alone, where a clean one moves it."""
    twin = logic.Logic(dict(control=0x01))
    for _ in range(6):
        twin.step(pattern_of(16))
    word = twin.filter.fine_word
    garbled = two_bubbles(pattern_of(28), 5, 15)
    twin.step(garbled)
    out = twin.step(pattern_of(16))
    assert out["garbled"] == 1 and out["count"] == 26 and out["gear"] == 0

    # Wait out the decode register, the difference, the update and the integrator
    for _ in range(5):
        twin.step(pattern_of(16))
    print(f"word {twin.filter.fine_word:05x} after the garbled count, {word:05x} before")
    assert twin.filter.fine_word == word
    for _ in range(5):
        twin.step(pattern_of(26))
    assert twin.control.state == logic.Sequencer.FREQUENCY
    print(f"word {twin.filter.fine_word:05x} after a clean count of 26")
    assert twin.filter.fine_word != word


def frequency_differences(counts):
    """Differences that the frequency gear keeps over a run of counts, None where it drops one.

    A count of 0 is saturated and so not readable.
    """
    loop_filter = logic.LoopFilter(16 << logic.FINE_FRACTION, logic.LoopFilter.FREQUENCY)
    shifts = dict(iir_first=0, iir_second=0, frequency=4, acquisition_proportional=2,
                  acquisition_second_proportional=0, acquisition_integral=8, tracking_proportional=3,
                  tracking_second_proportional=0, tracking_integral=10)
    kept = []
    for count in counts:
        loop_filter.evaluate(0, count, int(1 <= count <= logic.STAGES - 1), shifts, logic.LoopFilter.FREQUENCY, 0,
                             0, 0, 0, 0)
        kept.append(loop_filter.difference_next if loop_filter.difference_valid_next else None)
        loop_filter.clock()
    return kept[1:]


@pytest.mark.parametrize("drift", [9, -9])
def test_frequency_gear_drops_wraps_of_a_short_period(drift):
    """A period of 23 codes, shorter than the chain, wraps every few cycles with a readable count 14 the wrong
    way; the jump from the difference before drops each wrap and the difference after it."""
    start = 5 if drift > 0 else 15
    counts = [1 + (start + drift * n) % 23 for n in range(24)]
    kept = frequency_differences(counts)
    raw = [after - before for before, after in zip(counts, counts[1:])]
    print(f"drift {drift:+}: raw {raw}, kept {kept}")
    assert sorted(set(raw)) == sorted({drift, drift - 23 if drift > 0 else drift + 23})
    assert all(difference in (None, drift) for difference in kept)
    assert kept.count(drift) >= 5 and kept[0] == drift


def test_frequency_gear_keeps_a_first_wrap_by_its_size():
    """With no readable difference before it, a wrap of 14 is kept on its size alone; the drift after it
    jumps from it and is dropped."""
    assert frequency_differences([6, 20, 11, 2]) == [14, None, -9]


def test_frequency_gear_keeps_a_slow_drift():
    kept = frequency_differences([10 + 2 * n for n in range(8)])
    assert kept == [2] * 7


def test_frequency_gear_judges_a_difference_after_a_saturated_count_by_its_size():
    """After a saturated count there is no readable difference before, so 15 is kept; 1 then jumps by 14 from
    it and is dropped, and 2 after that is kept."""
    assert frequency_differences([10, 0, 5, 20, 21, 23]) == [None, None, 15, None, 2]
    assert frequency_differences([10, 0, 5, 22]) == [None, None, None]


def impulse_words(tracking_proportional=0, tracking_integral=15, edges=8):
    """Fine word change after each edge of a filter in the tracking gear, with a code of -8 entering on edge 0.

    Both IIR shifts are 0, so the error follows the code: 8 units of error on the edge after it enters.
    """
    preset = 16 << logic.FINE_FRACTION
    loop_filter = logic.LoopFilter(preset, logic.LoopFilter.TRACKING)
    shifts = dict(iir_first=0, iir_second=0, frequency=1, acquisition_proportional=2,
                  acquisition_second_proportional=0, acquisition_integral=8,
                  tracking_proportional=tracking_proportional, tracking_second_proportional=0,
                  tracking_integral=tracking_integral)
    words = []
    for edge in range(edges):
        code = -8 if edge == 0 else 0
        loop_filter.evaluate(code, 16 + code, 1, shifts, logic.LoopFilter.TRACKING, 0, 0, 0,
                             logic.LoopFilter.TRACKING, 0)
        loop_filter.clock()
        words.append(loop_filter.fine_word - preset)
    return words


def test_filter_lags_of_the_proportional_and_integral_paths():
    """The proportional term reaches the word one edge after the code enters, the integral step three."""
    words = impulse_words()
    print(f"word change in LSB after edges 0 to 7: {words}")
    # 8 units of error is 32768 word LSB through a proportional shift of 0, and 1 LSB through an integral shift of 15
    assert words == [0, 32768, 0, 1, 1, 1, 1, 1]
    assert impulse_words(tracking_proportional=15, tracking_integral=0) == [0, 1, 0, 32768, 32768, 32768, 32768,
                                                                          32768]


def test_proportional_change_rounds_up():
    """Each proportional term of a change is rounded up, in both signs."""
    loop_filter = logic.LoopFilter()
    assert loop_filter.shifted_pair(-3, 1, 0) == -1
    assert loop_filter.shifted_pair(3, 1, 0) == 2
    assert loop_filter.shifted_pair(-4096, 3, 5) == -512 - 128
    assert loop_filter.shifted_pair(4096, 3, 5) == 512 + 128


@pytest.mark.parametrize("seed", [1, 2])
def test_accumulator_is_integrator_plus_proportional_term(seed):
    """Away from the rails the accumulator's word is an integrator plus the present gear's proportional
    term, with the integrator taking the old term less the new at each gear shift."""
    generator = random.Random(seed)
    shifts = dict(iir_first=1, iir_second=1, frequency=1, acquisition_proportional=2,
                  acquisition_second_proportional=4, acquisition_integral=8, tracking_proportional=3,
                  tracking_second_proportional=5, tracking_integral=9)
    loop_filter = logic.LoopFilter(16 << logic.FINE_FRACTION, logic.LoopFilter.ACQUISITION)
    width = loop_filter.width
    scale = logic.ACCUMULATOR_FRACTION - logic.IIR_FRACTION

    def term(which, error):
        if which == logic.LoopFilter.ACQUISITION:
            pair = (shifts["acquisition_proportional"], shifts["acquisition_second_proportional"])
        else:
            pair = (shifts["tracking_proportional"], shifts["tracking_second_proportional"])
        return sum(error >> shift for shift in pair if shift)

    integrator = loop_filter.accumulator
    request = logic.LoopFilter.ACQUISITION
    shifted = 0
    for edge in range(400):
        if edge % 50 == 49:
            request = logic.LoopFilter.TRACKING if request == logic.LoopFilter.ACQUISITION else \
                logic.LoopFilter.ACQUISITION
        error = logic.signed(-(loop_filter.second << scale), width)
        code = generator.randrange(-5, 6)
        word = loop_filter.evaluate(code, 16 + code, 1, shifts, request, 0, 0, 0, 0, 0)
        expected = integrator + term(loop_filter.gear, error)
        assert 0 < expected < loop_filter.fine_max
        assert word == expected >> loop_filter.align, f"edge {edge}"
        integrator += loop_filter.update + term(loop_filter.gear, error) - term(loop_filter.requested, error)
        shifted += loop_filter.gear != loop_filter.requested
        loop_filter.clock()
    assert shifted == 7


def test_top_adds_the_decode_register():
    """A one-edge count of 24 from a centred preset moves the word three edges after its TDC read, by the
    proportional term alone, and the integral step follows two edges later."""
    twin = logic.Logic(dict(control=0x0D, iir=0x00, tracking=0x0F00, fine=0x8000))
    words = []
    for edge in range(8):
        # The pattern read on edge 1 is captured before edge 2
        out = twin.step(pattern_of(24 if edge == 2 else 16))
        words.append(out["fine_word"])
    print(f"fine words after edges 0 to 7: {[f'{word:05x}' for word in words]}")
    assert words[:4] == [0x10000] * 4
    assert words[4] == 0x10000 - 8 * 4096
    assert words[5:] == [0x10000 - 1 + (edge == 5) for edge in range(5, 8)]


# Lockstep against the top

TOP = [RTL / name for name in ("adders.sv", "tdc_decode.sv", "loop_filter.sv", "dsm.sv", "band_search.sv",
                               "pair_measure.sv", "lock_detect.sv", "sequencer.sv", "registers.sv",
                               "jujube_strobe.sv")]
EDGE_FIELDS = ["count", "code", "held", "garbled", "window_count"]
OUTPUT_FIELDS = ["band", "presc_en", "fine", "lock", "band_fail", "state", "gear", "fine_units", "fine_word",
                 "cfg_rdata"]


class Stimulus:
    """One line a reference cycle, with the twin stepped alongside so that closed-loop cases can be written."""

    def __init__(self, registers=None, frequency_cycles=40, acquisition_cycles=64):
        self.registers = dict(registers or {})
        self.frequency_cycles = frequency_cycles
        self.acquisition_cycles = acquisition_cycles
        self.twin = logic.Logic(self.registers, frequency_cycles, acquisition_cycles)
        self.lines = []
        self.address = 0
        self.out = self.twin.outputs()

    def cycle(self, pattern, edges=0, mode=0, write=None, address=None):
        write_enable, data = (0, 0) if write is None else (1, write[1])
        if write is not None:
            self.address = write[0]
        elif address is not None:
            self.address = address
        self.lines.append(f"{mode} {pattern:08x} {edges} {write_enable} {self.address:x} {data:x}")
        if mode:
            self.twin.reset()
        if write is not None:
            self.twin.write(*write)
        self.out = self.twin.step(None if mode == 2 else pattern, edges)
        return self.out

    def parameters(self):
        values = {f"RESET_{name.upper()}": value for name, value in self.twin.configuration.reset_values.items()}
        values.update(FREQUENCY_CYCLES=self.frequency_cycles, ACQUISITION_CYCLES=self.acquisition_cycles)
        return values


def twin_record(stimulus):
    """Replay the stimulus lines through a fresh twin and write the record the testbench writes."""
    twin = logic.Logic(stimulus.registers, stimulus.frequency_cycles, stimulus.acquisition_cycles)
    rows = []
    address = 0

    def outputs(tag, cycle):
        out = twin.outputs()
        return [tag, str(cycle), str(out["band"]), str(out["presc_en"]), f"{out['fine']:08x}", str(out["lock"]),
                str(out["band_fail"]), str(out["state"]), str(out["gear"]), str(out["fine_units"]),
                f"{out['fine_word']:05x}", str(twin.read(address))]

    for cycle, line in enumerate(stimulus.lines):
        mode, pattern, edges, write_enable, write_address, data = line.split()
        mode, edges = int(mode), int(edges)
        if mode:
            twin.reset()
            rows.append(outputs("R", cycle))
        address = int(write_address, 16)
        if int(write_enable):
            twin.write(address, int(data, 16))
        out = twin.step(None if mode == 2 else int(pattern, 16), edges)
        rows.append(["E", str(cycle)] + [str(out[name]) for name in EDGE_FIELDS])
        rows.append(outputs("O", cycle))
    return rows


def first_difference(rtl_rows, twin_rows):
    """Name the first cycle and field where the twin leaves the RTL, or return None."""
    names = {"E": ["tag", "cycle"] + EDGE_FIELDS, "R": ["tag", "cycle"] + OUTPUT_FIELDS,
             "O": ["tag", "cycle"] + OUTPUT_FIELDS}
    for rtl_row, twin_row in zip(rtl_rows, twin_rows):
        for name, rtl_value, twin_value in zip(names[rtl_row[0]], rtl_row, twin_row):
            if rtl_value != twin_value:
                return (f"cycle {rtl_row[1]} ({rtl_row[0]}): {name} is {rtl_value} in the RTL and {twin_value} "
                        f"in the twin\n  RTL  {' '.join(rtl_row)}\n  twin {' '.join(twin_row)}")
    if len(rtl_rows) != len(twin_rows):
        return f"the RTL wrote {len(rtl_rows)} records and the twin {len(twin_rows)}"
    return None


def run_lockstep(tmp_path, name, stimulus):
    print(f"{name}: {len(stimulus.lines)} cycles in Icarus")
    rtl_rows = simulate(tmp_path, "lockstep_tb", TOP, stimulus.parameters(), stimulus.lines)
    difference = first_difference(rtl_rows, twin_record(stimulus))
    print(f"{name}: {len(stimulus.lines)} cycles compared, {difference or 'no difference'}")
    assert difference is None


def random_case(seed, cycles):
    generator = random.Random(seed)
    registers = {}
    if seed % 2:
        registers = dict(control=0x0B, band=generator.randrange(64), fine=generator.getrandbits(16),
                         tdc_offset=generator.randrange(4, 21), iir=0x40, acquisition=0x0351,
                         tracking=0x0764, lock_window=15, band_step=generator.randrange(0x4000, 0xC001))
    stimulus = Stimulus(registers, frequency_cycles=generator.choice([1, 12, 40]),
                        acquisition_cycles=generator.choice([1, 20, 64]))
    writes = [(0x0, 0x0), (0x0, 0x1), (0x0, 0x3), (0x0, 0x5), (0x0, 0x9), (0x0, 0x6), (0x0, 0x10),
              (0x1, 0x3F), (0x1, 0x40), (0x2, 0xFFFF), (0x3, 0x1F), (0x3, 0x20), (0x3, 0x00), (0x4, 0x44),
              (0x4, 0x45), (0x4, 0x08), (0x5, 0xFFFF), (0x6, 0x0FFF), (0x6, 0x1000), (0x7, 0x1), (0x7, 0x0),
              (0x7, 0x10), (0x8, 0x0001), (0x8, 0x4000), (0x8, 0xC000), (0x8, 0xC001), (0x3, 0x04), (0x3, 0x14),
              (0x3, 0x15), (0x9, 0x0004), (0x9, 0x0001), (0xA, 0x0000), (0xB, 0x0000), (0xC, 0x0000),
              (0xF, 0x1234)]
    choices = [0, 0, 1, 1, 1, 2, 3, 6]
    window_choices = choices
    presc_en = 0
    for pattern in tdc_patterns(seed, cycles):
        roll = generator.random()
        mode = 0
        if roll < 0.003:
            mode = generator.choice([1, 2])
        write = None
        if generator.random() < 0.02:
            write = generator.choice(writes)
            if generator.random() < 0.3:
                write = (write[0], generator.getrandbits(16))
        # Pick each window's edge rates afresh, some fast enough to fill the counter
        if stimulus.out["presc_en"] and not presc_en:
            window_choices = generator.choice([choices, [0, 1], [4, 5, 6, 7]])
        presc_en = stimulus.out["presc_en"]
        edges = generator.choice(window_choices) if presc_en or roll > 0.9 else 0
        stimulus.cycle(pattern, edges, mode, write, address=generator.randrange(16))
    return stimulus


@pytest.mark.parametrize("seed", [11, 12, 13, 14])
def test_random_lockstep(tmp_path, seed):
    run_lockstep(tmp_path, f"random seed {seed}", random_case(seed, 3000))


# Structured cases

class Ring:
    """Ring period linear in band and fine units, a TDC of equal stages and the divide-by-8 prescaler."""

    def __init__(self, base_ps=254.5, band_ps=1.25, unit_ps=0.73, stage_ps=10.0, phase=0.3):
        self.base_ps = base_ps
        self.band_ps = band_ps
        self.unit_ps = unit_ps
        self.stage_ps = stage_ps
        self.phase = phase
        self.prescaler = 0

    def period_ps(self, band, units):
        return self.base_ps + self.band_ps * band + self.unit_ps * units

    def cycle(self, out):
        """Return the TDC pattern of the reference edge that opens this cycle and the count_clk edges in it."""
        period = self.period_ps(out["band"], bin(out["fine"]).count("1"))
        delay = (1.0 - self.phase) * period
        count = max(0, min(32, math.floor(delay / self.stage_ps) + 1))

        # Advance the ring to the next reference edge
        total = self.phase + 2500.0 / period
        ring_edges = math.floor(total)
        self.phase = total - ring_edges

        # Run the prescaler from the reference edge that raised presc_en
        if out["presc_en"]:
            count_edges = (self.prescaler + ring_edges) // 8 - self.prescaler // 8
            self.prescaler += ring_edges
        else:
            count_edges = 0
            self.prescaler = 0
        return pattern_of(count), count_edges


def run_ring(stimulus, ring, cycles, until=None, scale_edges=1, garble=None):
    """Close the loop around the twin for some cycles, or until a condition on its outputs holds."""
    for _ in range(cycles):
        pattern, edges = ring.cycle(stimulus.out)
        if garble is not None:
            pattern = garble(pattern)
        stimulus.cycle(pattern, edges * scale_edges)
        assert garble is None or stimulus.twin.decode.garbled
        if until is not None and until(stimulus.out):
            return True
    return until is None


Change = namedtuple("Change", "cycle state band word")


def run_path(stimulus, ring, cycles, until=None, drift_ps=0.0, garble=None):
    """Close the loop for some cycles, or until a condition holds, and return each change of state or band.

    A change holds the cycle and the state and band after it, with the fine word of the cycle before. The
    ring's base period moves by drift_ps before every cycle.
    """
    path = []
    for _ in range(cycles):
        previous = stimulus.out
        ring.base_ps += drift_ps
        run_ring(stimulus, ring, 1, garble=garble)
        out = stimulus.out
        if (out["state"], out["band"]) != (previous["state"], previous["band"]):
            path.append(Change(len(stimulus.lines), out["state"], out["band"], previous["fine_word"]))
        if until is not None and until(out):
            break
    return path


def states_of(path):
    return [change.state for index, change in enumerate(path) if index == 0 or change.state != path[index - 1].state]


def entries(path):
    """The cycle of the first entry into each state."""
    first = {}
    for change in path:
        first.setdefault(change.state, change.cycle)
    return first


def relock(stimulus, ring, cycles):
    """Run from a lock that has just fallen to the frequency gear until lock comes back, and return the cycles.

    The relock must pass through the frequency gear for 40 cycles, the pair measure, the acquisition gear
    for 64 cycles and tracking, take a new 32-cycle ratio count, and lock in the band it lost lock in.
    """
    assert stimulus.out["state"] == 2 and not stimulus.out["lock"]
    band = stimulus.out["band"]
    lost = len(stimulus.lines)
    path = [Change(lost, 2, band, None)]
    counting = 0
    for _ in range(cycles):
        path += run_path(stimulus, ring, 1)
        counting += stimulus.out["presc_en"]
        if stimulus.out["lock"]:
            break
    first = entries(path)
    print(f"  relock states {states_of(path)}, frequency gear {first.get(7, 0) - lost} cycles, acquisition "
          f"{first.get(4, 0) - first.get(3, 0)}, ratio count {counting} cycles reading "
          f"{stimulus.out['window_count']}, band {band} to {stimulus.out['band']}")
    assert states_of(path) == [2, 7, 3, 4, 5]
    assert first[7] - lost == 40 and first[4] - first[3] == 64
    assert counting == 32 and stimulus.out["window_count"] == 32
    assert stimulus.out["band"] == band
    return len(stimulus.lines) - lost


def case_search_and_lock():
    """Search a ring that crosses 3.2 GHz near band 37, lock, then lose lock twice and relock through the
    frequency gear and the pair measure."""
    stimulus = Stimulus()
    ring = Ring()
    path = run_path(stimulus, ring, 1200, until=lambda out: out["lock"])
    assert stimulus.out["lock"] and states_of(path) == [1, 2, 7, 3, 4, 5]
    assert stimulus.out["band"] in (36, 37, 38)
    print(f"  locked at cycle {len(stimulus.lines)} in band {stimulus.out['band']}")
    run_ring(stimulus, ring, 60)

    # Step the phase, then the frequency, each far enough to leave the window
    ring.phase = (ring.phase + 0.35) % 1.0
    assert run_ring(stimulus, ring, 20, until=lambda out: not out["lock"])
    cycles = relock(stimulus, ring, 400)
    print(f"  relocked {cycles} cycles after a phase step, at cycle {len(stimulus.lines)}")
    run_ring(stimulus, ring, 60)
    ring.base_ps += 1.0
    assert run_ring(stimulus, ring, 20, until=lambda out: not out["lock"])
    cycles = relock(stimulus, ring, 400)
    print(f"  relocked {cycles} cycles after a frequency step, at cycle {len(stimulus.lines)}")

    run_ring(stimulus, ring, 100)
    return stimulus


def locked_pairs(stimulus, ring, step, band):
    """Check both measured pair steps and the measured band through the pair registers, which the RTL reads too."""
    stimulus.cycle(*ring.cycle(stimulus.out), address=0xB)
    steps = stimulus.twin.read(0xB)
    pairs = stimulus.twin.read(0xC)
    print(f"  pair steps {steps >> 8} and {steps & 0xFF} quarter units about band {pairs & 0x3F}, "
          f"valid {pairs >> 8:02b}")
    # A part sums 24 readable code differences, so a step can read one quarter unit either side of the ring's
    assert abs((steps >> 8) - step) <= 1 and abs((steps & 0xFF) - step) <= 1
    assert pairs == 0x300 | band


def case_rail_steps():
    """Start in preset mode three bands too fast, so the fine word rails and the band steps up to lock."""
    registers = dict(control=0x09, band=25, fine=0xF000, band_step=0x4000, lock_window=2)
    stimulus = Stimulus(registers)
    # A band is worth 8 fine units on this ring, as band_step says. The lock points lie at 50, 42 and 34
    # units in bands 25 to 27, so three rail steps reach band 28, whose lock point of 26 units lies within
    # 10.5 units of 16, so the loop locks there. The frequency gear ends above the choice window of 7 to 25
    # units, but with all three steps spent and the word inside 5 to 27 it skips the choice, which would fail.
    ring = Ring(base_ps=130.0, band_ps=5.84)
    path = run_path(stimulus, ring, 600, until=lambda out: out["lock"] or out["band_fail"])
    assert stimulus.out["lock"]
    assert [(change.state, change.band) for change in path] == [
        (2, 25), (2, 26), (2, 27), (2, 28), (7, 27), (7, 28), (7, 29), (7, 28), (3, 28), (4, 28), (5, 28)]
    assert [change.word for change in path[1:4]] == [0x1FFFF] * 3
    assert abs(stimulus.out["fine_word"] - (26 << 12)) < 1 << 11
    print(f"  locked at cycle {len(stimulus.lines)} in band 28 after three rail steps up, word "
          f"{stimulus.out['fine_word'] / 4096:.3f}")
    locked_pairs(stimulus, ring, 32, 28)

    # Reset over the capture, then start from a band that rails toward band 0
    ring.base_ps = 45.3
    stimulus.cycle(pattern_of(16), 0, mode=2)
    stimulus.cycle(pattern_of(16), 0, write=(0x1, 48))
    stimulus.cycle(pattern_of(16), 0, write=(0x2, 0x1000))
    stimulus.cycle(pattern_of(16), 0, write=(0x0, 0x09))
    # Lock points lie at -18, -10 and -2 units in bands 48 to 46, so three rail steps down reach band 45,
    # whose lock point of 6 units lies within 10.5 units of 16, and the loop locks there
    path = run_path(stimulus, ring, 600, until=lambda out: out["lock"] or out["band_fail"])
    assert stimulus.out["lock"]
    assert [(change.state, change.band) for change in path] == [
        (2, 48), (2, 47), (2, 46), (2, 45), (7, 44), (7, 45), (7, 46), (7, 45), (3, 45), (4, 45), (5, 45)]
    assert [change.word for change in path[1:4]] == [0] * 3
    assert abs(stimulus.out["fine_word"] - (6 << 12)) < 1 << 11
    print(f"  locked at cycle {len(stimulus.lines)} in band 45 after three rail steps down, word "
          f"{stimulus.out['fine_word'] / 4096:.3f}")
    locked_pairs(stimulus, ring, 32, 45)

    # Lock from a preset in band 29 at 26 units, where band_step is the step of both its pairs
    ring.base_ps = 124.2
    stimulus.cycle(*ring.cycle(stimulus.out), write=(0x1, 29))
    stimulus.cycle(*ring.cycle(stimulus.out), write=(0x2, 0xD000))
    stimulus.cycle(*ring.cycle(stimulus.out), write=(0x0, 0x0D))
    path = run_path(stimulus, ring, 100, until=lambda out: out["lock"])
    assert stimulus.out["lock"] and states_of(path) == [4, 5] and stimulus.out["band"] == 29
    print(f"  locked from the preset at cycle {len(stimulus.lines)}")

    # Speed the ring up slowly, so the locked word passes 28 units and the band steps up by the pair's 8
    # units with lock held. The drift of 0.002 ps a cycle keeps the code within the window of 2.
    path = run_path(stimulus, ring, 1500, until=lambda out: out["band"] != 29 or not out["lock"], drift_ps=-0.002)
    assert [(change.state, change.band) for change in path] == [(5, 30)]
    moved = path[0].word - stimulus.out["fine_word"]
    print(f"  stepped to band 30 while locked at cycle {len(stimulus.lines)}, word {path[0].word / 4096:.3f} "
          f"down by {moved / 4096:.3f}")
    assert path[0].word > 28 << 12
    assert abs(moved - (8 << 12)) < 1 << 9

    # Drift on until the word passes 28 units again. Pair (30, 31) was not measured, so the loop relocks
    # through the frequency gear, which steps to band 31, and the measure about it.
    path = run_path(stimulus, ring, 4000, until=lambda out: out["state"] != 5, drift_ps=-0.002)
    assert [(change.state, change.band) for change in path] == [(2, 30)]
    assert path[0].word > 28 << 12
    assert stimulus.twin.control.unknown_step and not stimulus.twin.detector.drop
    print(f"  relocking at cycle {len(stimulus.lines)} from a step to a pair not measured")
    path += run_path(stimulus, ring, 400, until=lambda out: out["lock"])
    assert stimulus.out["lock"]
    assert [(change.state, change.band) for change in path] == [
        (2, 30), (2, 31), (7, 30), (7, 31), (7, 32), (7, 31), (3, 31), (4, 31), (5, 31)]
    print(f"  relocked at cycle {len(stimulus.lines)} in band 31")
    locked_pairs(stimulus, ring, 32, 31)
    run_ring(stimulus, ring, 50)
    return stimulus


def case_measure_moves():
    """A frequency gear that steps down onto a lock point out of reach keeps the band, and the measure moves
    back up and measures again there."""
    # Pairs 21 units apart, as band_step says. The lock point of band 30 lies at 6 units, so the frequency
    # gear ends below 7 units and steps down to band 29, whose lock point of 27 units it keeps, since it never
    # steps back. The measure about band 29 finds 27 units, 11 units above 16, and moves to band 30 at 6
    # units, measures again about band 30 and locks there.
    registers = dict(control=0x09, band=30, fine=0x3000, band_step=0xA800, lock_window=2)
    stimulus = Stimulus(registers)
    ring = Ring(base_ps=-151.78, band_ps=21 * 0.73)
    path = run_path(stimulus, ring, 1000, until=lambda out: out["lock"] or out["band_fail"])
    assert stimulus.out["lock"]
    assert [(change.state, change.band) for change in path] == [
        (2, 30), (2, 29), (7, 28), (7, 29), (7, 30), (7, 29), (7, 30), (7, 29), (7, 30), (7, 31), (7, 30), (3, 30),
        (4, 30), (5, 30)]
    assert abs(stimulus.out["fine_word"] - (6 << 12)) < 1 << 11
    print(f"  locked at cycle {len(stimulus.lines)} in band 30 after a move and a second measure, word "
          f"{stimulus.out['fine_word'] / 4096:.3f}")
    locked_pairs(stimulus, ring, 84, 30)
    run_ring(stimulus, ring, 50)
    return stimulus


def case_outside_every_band():
    """Rings 1% beyond either end of the range end in band_fail, and so does a word held at an end band's rail."""
    stimulus = Stimulus()
    ring = Ring(base_ps=207.0)
    assert run_ring(stimulus, ring, 1500, until=lambda out: out["band_fail"])
    print(f"  band_fail at cycle {len(stimulus.lines)} in band {stimulus.out['band']}")
    run_ring(stimulus, ring, 20)

    stimulus.cycle(pattern_of(16), 0, mode=1)
    ring.base_ps = 316.0
    assert run_ring(stimulus, ring, 2000, until=lambda out: out["band_fail"])
    print(f"  band_fail at cycle {len(stimulus.lines)} in band {stimulus.out['band']}")
    run_ring(stimulus, ring, 20)

    # Hold the code on one side in preset mode at each end band, pressing outward
    for band, count in [(63, 6), (0, 26)]:
        stimulus.cycle(pattern_of(16), 0, mode=1)
        stimulus.cycle(pattern_of(16), 0, write=(0x6, 0x0203))
        stimulus.cycle(pattern_of(16), 0, write=(0x1, band))
        stimulus.cycle(pattern_of(16), 0, write=(0x0, 0x0D))
        cycles = 0
        while not stimulus.out["band_fail"] and cycles < 400:
            stimulus.cycle(pattern_of(count), 0)
            cycles += 1
        assert stimulus.out["band_fail"] and stimulus.out["band"] == band
        assert stimulus.out["fine_word"] == (0x1FFFF if band else 0)
        print(f"  band_fail at cycle {len(stimulus.lines)} in band {band} from its rail")
        for _ in range(10):
            stimulus.cycle(pattern_of(count), 0)
    return stimulus


def case_ratio_and_writes():
    """Refuse bad writes, restart from a control write, and take the ratio check to its limits."""
    stimulus = Stimulus()
    ring = Ring()
    run_ring(stimulus, ring, 100)
    for write in [(0x7, 0x0000), (0x3, 0x0020), (0x4, 0x0005), (0xA, 0x0001), (0xC, 0x0000)]:
        stimulus.cycle(*ring.cycle(stimulus.out), write=write)
        assert stimulus.twin.read(0x9) & 4
        stimulus.cycle(*ring.cycle(stimulus.out), write=(0x9, 0x0004))
        assert not stimulus.twin.read(0x9) & 4
    stimulus.cycle(*ring.cycle(stimulus.out), write=(0x9, 0x0006))
    assert stimulus.twin.read(0x9) & 4
    print(f"  refused six writes by cycle {len(stimulus.lines)}")

    # Restart the search with new gains and a narrower window
    stimulus.cycle(*ring.cycle(stimulus.out), write=(0x6, 0x0923))
    stimulus.cycle(*ring.cycle(stimulus.out), write=(0x7, 0x0002))
    stimulus.cycle(*ring.cycle(stimulus.out), write=(0x0, 0x0008))
    assert stimulus.out["state"] == 0
    assert run_ring(stimulus, ring, 1200, until=lambda out: out["lock"])
    print(f"  locked after the restart at cycle {len(stimulus.lines)}")

    # Count twice the edges after the search, as a prescaler dividing by 4 would
    stimulus.cycle(*ring.cycle(stimulus.out), write=(0x0, 0x0008))
    assert run_ring(stimulus, ring, 600, until=lambda out: out["state"] >= 2)
    assert run_ring(stimulus, ring, 600, until=lambda out: out["band_fail"], scale_edges=2)
    assert stimulus.out["window_count"] > 32 and stimulus.twin.detector.ratio_fail
    print(f"  band_fail from the ratio check at cycle {len(stimulus.lines)}")
    run_ring(stimulus, ring, 20)

    # Move the ratio count by whole edges to both ends of the accepted range and just past them
    for offset, locks in [(1, True), (-1, True), (2, False), (-2, False)]:
        stimulus.cycle(*ring.cycle(stimulus.out), write=(0x0, 0x0008))
        assert run_ring(stimulus, ring, 1200, until=lambda out: stimulus.twin.detector.checking)
        remaining = offset
        while not (stimulus.out["lock"] or stimulus.out["band_fail"]):
            pattern, edges = ring.cycle(stimulus.out)
            if edges and remaining:
                change = max(remaining, -edges)
                edges += change
                remaining -= change
            stimulus.cycle(pattern, edges)
        count = stimulus.out["window_count"]
        assert stimulus.out["lock"] == locks and count == 32 + offset
        print(f"  ratio count {count} gives {'lock' if locks else 'band_fail'} at cycle {len(stimulus.lines)}")
        run_ring(stimulus, ring, 10)
    return stimulus


def case_counter_limits():
    """Fill the window counter to its limit in one choice window and read exactly 64 in the other, in both
    orders."""
    stimulus = Stimulus()
    # Nine edges a cycle for 64 cycles would wrap the 9-bit counter to exactly 64 and turn the choice
    for rates, counts, band in [({6: 9, 7: 1}, (511, 64), 1), ({6: 1, 7: 9}, (64, 511), 0)]:
        if stimulus.lines:
            stimulus.cycle(pattern_of(16), 0, mode=1)
        while stimulus.out["state"] in (0, 1):
            search = stimulus.twin.search
            edges = rates.get(search.phase, 0) if stimulus.out["presc_en"] else 0
            out = stimulus.cycle(pattern_of(16), edges)
        read = (stimulus.twin.search.first_count, out["window_count"])
        print(f"  choice windows read {read[0]} and {read[1]}, band {stimulus.out['band']} at cycle "
              f"{len(stimulus.lines)}")
        assert read == counts and stimulus.out["band"] == band
        for _ in range(50):
            stimulus.cycle(pattern_of(16), 1)
    return stimulus


def case_raw_taps():
    """Feed the chain's raw taps, which decode inside the window at every phase, so no lock comes and each
    timeout, 1,024 cycles outside the pair measure, sends the loop back to the frequency gear, after the
    search and after a preset start in tracking."""
    stimulus = Stimulus()
    ring = Ring()

    def raw(pattern):
        return pattern ^ RAW_TAPS

    # Run through two timeouts. No count is readable, so every part of the measure runs to its own limit,
    # and the timer holds while the measure runs
    path = run_path(stimulus, ring, 4600, until=lambda out: out["lock"] or out["band_fail"], garble=raw)
    states = states_of(path)
    entered = [(change.cycle, change.state, change.band) for index, change in enumerate(path)
               if index == 0 or change.state != path[index - 1].state]
    relocks = [cycle for cycle, state, _ in entered if state == 2]
    measures = [cycle for cycle, state, _ in entered if state == 7]
    acquisitions = [cycle for cycle, state, _ in entered if state == 3]
    bands = [band for _, state, band in entered if state == 2]
    print(f"  states {states} over {len(stimulus.lines)} cycles, frequency gear from cycles {relocks} in bands "
          f"{bands}, measures from {measures} to {acquisitions}")
    assert not stimulus.out["lock"] and not stimulus.out["band_fail"]
    assert states == [1] + [2, 7, 3, 4] * 2 + [2, 7]
    assert [measure - start for start, measure in zip(relocks, measures)] == [40] * 3
    lengths = [end - begin for begin, end in zip(measures, acquisitions)]
    assert lengths == [lengths[0]] * 2 and lengths[0] > 4 * logic.PairMeasure.TIMEOUT_CYCLES
    assert [later - earlier - length for earlier, later, length in zip(relocks, relocks[1:], lengths)] == [1024] * 2
    # Every measure ends in the band it started from, so each relock starts where the last one did
    assert len(set(bands)) == 1

    # Start in tracking from a preset, where the taps decode inside the window and are all dropped
    for write in [(0x1, 37), (0x0, 0x0D)]:
        pattern, edges = ring.cycle(stimulus.out)
        stimulus.cycle(raw(pattern), edges, write=write)
    start = len(stimulus.lines)
    tracking_cycles = 0
    inside = 0
    path = []
    for _ in range(2100):
        state = stimulus.out["state"]
        path += run_path(stimulus, ring, 1, garble=raw)
        out = stimulus.out
        assert not out["lock"] and not out["band_fail"]
        if state == 4:
            tracking_cycles += 1
            inside += -3 <= out["code"] <= 3 and out["garbled"] and not out["held"]
    relocks = [change.cycle - start for change in path if change.state == 2]
    print(f"  {inside} of {tracking_cycles} tracking cycles inside the window, then states {states_of(path)}, "
          f"frequency gear from cycles {relocks} after the preset")
    assert states_of(path) == [4, 2, 7]
    # The first tracking edge takes the held code that reset leaves in the decode register
    assert tracking_cycles == 1024 and inside == 1023
    assert relocks == [1025]
    run_ring(stimulus, ring, 20, garble=raw)
    return stimulus


def case_garbled_while_locked():
    """Hold lock through three garbled patterns of each kind, lose it on four, then relock through the
    frequency gear, the pair measure and a new ratio count."""
    stimulus = Stimulus()
    ring = Ring()
    generator = random.Random(5)
    assert run_ring(stimulus, ring, 1200, until=lambda out: out["lock"])
    run_ring(stimulus, ring, 40)
    print(f"  locked at cycle {len(stimulus.lines)} in band {stimulus.out['band']}")
    for name, garble in [("raw taps", lambda pattern: pattern ^ RAW_TAPS), ("two bubbles", two_bubbles),
                         ("noise", lambda pattern: generator.getrandbits(32))]:
        run_ring(stimulus, ring, 3, garble=garble)
        assert stimulus.out["lock"]
        run_ring(stimulus, ring, 12)
        assert stimulus.out["lock"]
        print(f"  lock held through three cycles of {name} at cycle {len(stimulus.lines)}")

    # Take one more edge, since the fourth pattern reaches the detector through the decode register
    run_ring(stimulus, ring, 4, garble=lambda pattern: pattern ^ RAW_TAPS)
    assert stimulus.out["lock"]
    run_ring(stimulus, ring, 1)
    assert stimulus.out["state"] == 2 and stimulus.twin.detector.drop
    print(f"  lock lost on the fourth raw pattern at cycle {len(stimulus.lines)}")
    cycles = relock(stimulus, ring, 400)
    print(f"  relocked {cycles} cycles later")
    run_ring(stimulus, ring, 50)
    return stimulus


STRUCTURED_CASES = {
    "search and lock": case_search_and_lock,
    "rail steps": case_rail_steps,
    "measure moves": case_measure_moves,
    "outside every band": case_outside_every_band,
    "ratio and writes": case_ratio_and_writes,
    "counter limits": case_counter_limits,
    "raw taps": case_raw_taps,
    "garbled while locked": case_garbled_while_locked,
}


@pytest.mark.parametrize("case", list(STRUCTURED_CASES))
def test_structured_lockstep(tmp_path, case):
    print(f"building {case} around the twin")
    stimulus = STRUCTURED_CASES[case]()
    run_lockstep(tmp_path, case, stimulus)
