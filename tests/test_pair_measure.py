"""Pair measure of the loop logic twin"""

import itertools
import math
from dataclasses import dataclass

import pytest

from model import logic

UNIT = 1 << logic.FINE_FRACTION
BAND = 20
UP_UNITS = 12.0
DOWN_UNITS = 20.5
LOCK_UNITS = 18.0
# Pairs beyond the neighbours, which a second measure after a move reads
FAR_UP_UNITS = 15.0
FAR_DOWN_UNITS = 11.0
QUARTER = 0.25


@dataclass
class Measured:
    block: logic.PairMeasure
    lock_units: float
    lock_known: int
    band_up: int
    band_down: int
    holds: list
    cycles: int
    moves: list

    @property
    def up_units(self):
        return self.block.step_up / 4

    @property
    def down_units(self):
        return self.block.step_down / 4


def measure(codes_per_unit, up_units=UP_UNITS, down_units=DOWN_UNITS, lock_units=LOCK_UNITS, word_units=16.0,
            band=BAND, unreadable=None, limit=2000):
    """Run the pair measure on a linear ring whose count drifts by codes_per_unit times the word's distance
    from the band's lock point each cycle, from a start at word_units in band.

    The lock point of band + 1 lies up_units below the band's and that of band - 1 down_units above it, and
    those of band + 2 and band - 2 FAR_UP_UNITS and FAR_DOWN_UNITS beyond. Counts of the part numbered
    unreadable come garbled in the first measure. holds lists each hold as (band, units, cycles), and moves
    each move to a second measure as (band moved to, units it starts from).
    """
    block = logic.PairMeasure()
    points = {band - 2: lock_units + down_units + FAR_DOWN_UNITS, band - 1: lock_units + down_units,
              band: lock_units, band + 1: lock_units - up_units, band + 2: lock_units - up_units - FAR_UP_UNITS}
    phase = 16.5
    now = band

    # Start from the frequency gear's word
    block.evaluate(0, 1, 0, 0, 0, 0, band, int(word_units * UNIT), 16, 0)
    now += block.band_up - block.band_down
    block.clock()

    # Hold and divide, moving the band as the block asks
    held = []
    moves = []
    for cycle in range(limit):
        units = block.hold_word() / UNIT
        if block.holding:
            held.append((now, units))
            if now not in points:
                raise AssertionError(f"the measure held band {now}, which has no lock point")
        phase += codes_per_unit * (units - points.get(now, 0.0))
        garbled = int(block.holding and block.part == unreadable and not block.second)
        block.evaluate(0, 0, 1, 0, 0, 0, now, 0, math.floor(phase) % logic.STAGES, garbled)
        done = block.done
        found = dict(lock_units=block.lock_word / UNIT, lock_known=block.lock_known, band_up=block.band_up,
                     band_down=block.band_down)
        now += block.band_up - block.band_down
        if block.recentre:
            moves.append((now, block.lock_word / UNIT))
        block.clock()
        if done:
            holds = [(key[0], key[1], len(list(group))) for key, group in itertools.groupby(held)]
            print(f"k {codes_per_unit:+}: sums {block.sums}, up {block.step_up / 4} ({block.up_valid}), "
                  f"down {block.step_down / 4} ({block.down_valid}), lock {found['lock_units']} "
                  f"({found['lock_known']}), holds {holds}")
            return Measured(block=block, holds=holds, cycles=cycle + 1, moves=moves, **found)
    raise AssertionError(f"the measure did not end in {limit} cycles")


# Steps and lock point of a known ring

@pytest.mark.parametrize("codes_per_unit", [0.5, -0.5, 0.47, -0.3])
def test_steps_and_lock_point_of_a_linear_ring(codes_per_unit):
    found = measure(codes_per_unit)
    assert [(band, units) for band, units, _ in found.holds] == [(19, 24.0), (20, 24.0), (20, 8.0), (21, 8.0)]
    assert found.up_units == pytest.approx(UP_UNITS, abs=QUARTER)
    assert found.down_units == pytest.approx(DOWN_UNITS, abs=QUARTER)
    assert found.block.up_valid and found.block.down_valid
    assert found.lock_known and found.lock_units == pytest.approx(LOCK_UNITS, abs=QUARTER)
    assert (found.band_up, found.band_down, found.block.band) == (0, 0, BAND)
    assert found.moves == []


@pytest.mark.parametrize("lock_units", [26.0, 6.0])
def test_lock_point_within_reach_stays(lock_units):
    """10 units from 16 lies within the reach of 10.5, so the band stays, however small the pair's step."""
    found = measure(0.4, lock_units=lock_units)
    assert found.moves == [] and found.block.band == BAND
    assert found.lock_known and found.lock_units == pytest.approx(lock_units, abs=QUARTER)


@pytest.mark.parametrize("lock_units, band, units, holds, up, down", [
    (27.0, BAND + 1, 27.0 - UP_UNITS, [(20, 23.0), (21, 23.0), (21, 7.0), (22, 7.0), (21, 7.0)], FAR_UP_UNITS,
     UP_UNITS),
    (5.0, BAND - 1, 5.0 + DOWN_UNITS, [(18, 31.0), (19, 31.0), (19, 15.0), (20, 15.0), (19, 15.0)], DOWN_UNITS,
     FAR_DOWN_UNITS)])
def test_lock_point_out_of_reach_moves_and_measures_again(lock_units, band, units, holds, up, down):
    found = measure(0.4, lock_units=lock_units)
    assert [(moved, pytest.approx(start, abs=QUARTER)) for moved, start in found.moves] == [(band, units)]

    # The second measure holds about the band moved to, from the moved point, and holds lo in that band while
    # it divides, and it never moves again
    second = [(held_band, held_units) for held_band, held_units, _ in found.holds][5:]
    assert second == holds
    assert (found.band_up, found.band_down, found.block.band) == (0, 0, band)
    assert found.up_units == pytest.approx(up, abs=QUARTER)
    assert found.down_units == pytest.approx(down, abs=QUARTER)
    assert found.lock_known and found.lock_units == pytest.approx(units, abs=QUARTER)


def test_band_ends_skip_the_missing_neighbour():
    bottom = measure(0.5, band=0)
    assert [band for band, _, _ in bottom.holds] == [0, 0, 1]
    assert bottom.block.up_valid and not bottom.block.down_valid
    assert bottom.up_units == pytest.approx(UP_UNITS, abs=QUARTER)

    top = measure(0.5, band=63)
    assert [band for band, _, _ in top.holds] == [62, 63, 63]
    assert top.block.down_valid and not top.block.up_valid
    assert top.down_units == pytest.approx(DOWN_UNITS, abs=QUARTER)


# Counts the measure cannot use

def test_unreadable_part_times_out():
    found = measure(0.5, unreadable=0)
    reset = logic.PairMeasure().step_down
    assert found.holds[0] == (19, 24.0, logic.PairMeasure.TIMEOUT_CYCLES + 1)
    assert found.block.sums[0] == 0 and found.block.missed == 0b0001

    # Only the down step needs the band below
    assert not found.block.down_valid and found.block.step_down == reset
    assert found.block.up_valid and found.up_units == pytest.approx(UP_UNITS, abs=QUARTER)
    assert found.lock_known and found.lock_units == pytest.approx(LOCK_UNITS, abs=QUARTER)


def test_unreadable_part_in_the_band_keeps_nothing():
    found = measure(0.5, unreadable=1)
    assert found.block.missed == 0b0010
    assert not found.block.up_valid and not found.block.down_valid
    assert not found.lock_known and (found.band_up, found.band_down) == (0, 0)


def test_unreadable_band_above_leaves_the_down_step():
    found = measure(-0.5, unreadable=3)
    assert found.block.missed == 0b1000
    assert not found.block.up_valid and found.block.down_valid
    assert found.down_units == pytest.approx(DOWN_UNITS, abs=QUARTER)
    assert found.lock_known


def test_zero_divisor_keeps_the_steps_and_marks_them_not_valid():
    found = measure(0.0)
    reset = logic.PairMeasure().step_up
    assert found.block.sums == [0, 0, 0, 0]
    assert not found.block.up_valid and not found.block.down_valid and not found.lock_known
    assert found.block.step_up == reset and found.block.step_down == reset


@pytest.mark.parametrize("up_units, down_units, valid", [
    (3.0, 24.5, (0, 0)),
    (24.5, 3.0, (0, 0)),
    (3.5, 20.5, (0, 1)),
    (12.0, 24.0, (1, 0)),
    (4.0, 23.75, (1, 1)),
])
def test_step_outside_the_range_is_not_kept(up_units, down_units, valid):
    found = measure(0.5, up_units=up_units, down_units=down_units, lock_units=16.0)
    assert (found.block.up_valid, found.block.down_valid) == valid
    reset = logic.PairMeasure().step_up / 4
    assert found.up_units == (pytest.approx(up_units, abs=QUARTER) if valid[0] else reset)
    assert found.down_units == (pytest.approx(down_units, abs=QUARTER) if valid[1] else reset)


# Pair of a band step

def test_pair_step_picks_the_measured_pair():
    block = measure(0.5).block
    up, down = block.step_up, block.step_down
    assert up != down
    assert block.pair_step(BAND, True) == up and block.pair_step(BAND + 1, False) == up
    assert block.pair_step(BAND, False) == down and block.pair_step(BAND - 1, True) == down
    for band, upward in ((BAND + 1, True), (BAND - 1, False), (BAND + 2, False), (BAND - 2, True)):
        assert block.pair_step(band, upward) is None, (band, upward)

    # Take away one pair and keep the other
    block.up_valid = 0
    assert block.pair_step(BAND, True) is None and block.pair_step(BAND + 1, False) is None
    assert block.pair_step(BAND, False) == down


def test_preset_gives_both_pairs_the_band_step():
    twin = logic.Logic(dict(control=0x05, band=33, band_step=0xA000))
    twin.step(None)
    step = 0xA000 >> 9
    assert twin.pairs.pair_step(33, True) == step and twin.pairs.pair_step(33, False) == step
    assert twin.read(0xB) == step << 8 | step
    assert twin.read(0xC) == 3 << 8 | 33


# Register ranges

@pytest.mark.parametrize("address, value, accepted", [
    (0x3, 3, False), (0x3, 4, True), (0x3, 20, True), (0x3, 21, False),
    (0x8, 0x3FFF, False), (0x8, 0x4000, True), (0x8, 0xC000, True), (0x8, 0xC001, False),
])
def test_register_ranges(address, value, accepted):
    registers = logic.Registers()
    name = {0x3: "tdc_offset", 0x8: "band_step"}[address]
    before = getattr(registers, name)
    assert before != value
    registers.evaluate(1, address, value)
    registers.clock()
    print(f"{name} {value:#06x}: holds {getattr(registers, name):#06x}, refused {registers.refused}")
    assert getattr(registers, name) == (value if accepted else before)
    assert registers.refused == int(not accepted)
