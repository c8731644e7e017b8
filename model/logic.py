# Loop logic twin

STAGES = 32
CODE_WIDTH = 7
CODE_RANGE = 32
IIR_FRACTION = 8
FINE_INTEGER = 5
FINE_FRACTION = 12
ACCUMULATOR_FRACTION = 20
UNITS = 32


def signed(value, width):
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def unsigned(value, width):
    return value & ((1 << width) - 1)


def thermometer(units):
    return (1 << units) - 1


class TdcDecode:

    def __init__(self, stages=STAGES, code_width=CODE_WIDTH):
        self.stages = stages
        self.width = code_width
        self.reset()

    def reset(self):
        self.hold = 0
        self.hold_negative = 0
        self.last_negative = 0
        self.last_positive = 0

    def evaluate(self, q, offset):
        width = self.width

        # Count ones so that a bubble costs one code at most
        q = unsigned(q, self.stages)
        self.count = unsigned(bin(q).count("1"), 6)

        # Flag a pattern more than one bubble away from every thermometer, which takes two rising steps or
        # one with two lows below it and two highs above it
        rising = ~q & (q >> 1) & ((1 << (self.stages - 1)) - 1)
        wide_step = ~q & ~(q >> 1) & (q >> 2) & (q >> 3) & ((1 << (self.stages - 3)) - 1)
        self.garbled = int((rising & (rising - 1)) != 0 or wide_step != 0)

        raw = signed(self.count - offset, width)
        limit = signed(self.stages - offset, width)
        saturated = self.count == unsigned(self.stages, 6) or self.count == 0

        # Pick the side a new saturation keeps
        if self.last_negative:
            self.side_negative = 1
        elif self.last_positive:
            self.side_negative = 0
        else:
            self.side_negative = int(self.count == 0)

        # Release a hold only when a readable code crosses the offset from the far side
        release_hold = not saturated and not self.garbled and (raw <= 0 if self.hold_negative else raw >= 0)
        if self.hold and not release_hold:
            self.held = 1
            self.code = signed(-limit, width) if self.hold_negative else limit
        elif not self.hold and saturated:
            self.held = 1
            self.code = signed(-limit, width) if self.side_negative else limit
        else:
            self.held = 0
            self.code = raw
        return self.code

    def clock(self, enable):
        if not enable:
            return
        if self.held and not self.hold:
            self.hold_negative = self.side_negative
        self.hold = self.held
        if not self.garbled:
            self.last_negative = int(self.code < 0)
            self.last_positive = int(self.code > 0)


class LoopFilter:
    FREQUENCY = 0
    ACQUISITION = 1
    TRACKING = 2
    # A difference is kept no more than half the code range from zero, and no more than JUMP_LIMIT from the
    # difference before when both are readable
    DIFFERENCE_LIMIT = CODE_RANGE // 2
    JUMP_LIMIT = 12

    def __init__(self, preset_fine=16 << FINE_FRACTION, start_gear=2):
        self.preset_fine = preset_fine
        self.start_gear = start_gear
        self.width = FINE_INTEGER + ACCUMULATOR_FRACTION + 4
        self.iir_width = CODE_WIDTH + IIR_FRACTION + 2
        self.align = ACCUMULATOR_FRACTION - FINE_FRACTION
        self.fine_max = (1 << (FINE_INTEGER + ACCUMULATOR_FRACTION)) - 1
        self.word_width = FINE_INTEGER + FINE_FRACTION
        self.reset()

    def reset(self):
        self.first = 0
        self.second = 0
        self.change = 0
        self.previous_count = 0
        self.previous_valid = 0
        self.previous_readable = 0
        self.difference = 0
        self.difference_valid = 0
        self.pair_readable = 0
        self.update = 0
        self.update_delayed = 0
        self.accumulator = signed(self.preset_fine << self.align, self.width)
        self.gear = self.start_gear
        self.requested = self.start_gear
        self.present = None

    @property
    def fine_word(self):
        """The word is the accumulator's integer and top fraction."""
        return unsigned(self.accumulator >> self.align, self.word_width)

    def clamp(self, value):
        return 0 if value < 0 else min(value, self.fine_max)

    def shifted_pair(self, value, shift, second_shift):
        """Scale a change by one or two shifts, each rounded up: ((x - 1) >> s) + 1."""
        total = ((value - 1) >> shift) + 1
        if second_shift != 0:
            total = signed(total + ((value - 1) >> second_shift) + 1, self.width)
        return total

    def proportional_shifts(self, which, shifts):
        """A gear's two proportional shifts, or None in the frequency gear, which has no term."""
        if which == self.ACQUISITION:
            return shifts["acquisition_proportional"], shifts["acquisition_second_proportional"]
        if which == self.TRACKING:
            return shifts["tracking_proportional"], shifts["tracking_second_proportional"]
        return None

    def evaluate(self, code, count, count_readable, shifts, gear_request, hold, load, load_word,
                 load_gear, integrator_move, freeze=0):
        width = self.width
        iir = self.iir_width

        # Run both IIR stages on the registered code. The error changes by the second stage's step,
        # negated.
        input_scaled = signed(code << IIR_FRACTION, iir)
        self.first_next = signed(self.first + (signed(input_scaled - self.first, iir) >> shifts["iir_first"]), iir)
        second_step = signed(self.first_next - self.second, iir) >> shifts["iir_second"]
        self.second_next = signed(self.second + second_step, iir)
        self.change_next = signed(-second_step, iir)

        # Difference consecutive readable counts, dropping wraps, so a held code's count still counts. A
        # wrap moves the count by a period's codes less the drift, which half the range drops only while a
        # period spans more codes than the chain (the saturated codes between are not readable). Where it
        # spans fewer, 23 codes at the fast end, a wrap of a drift of 9 codes a cycle reads -14, so a
        # difference that jumps more than JUMP_LIMIT from a readable one before is dropped too: the drift
        # moves by a code or two a cycle, a wrap by a period.
        self.difference_next = signed(count - self.previous_count, CODE_WIDTH + 1)
        self.pair_readable_next = int(bool(self.previous_valid and self.previous_readable and count_readable))
        jump = self.difference_next - self.difference
        self.difference_valid_next = int(bool(self.pair_readable_next
                                              and -self.DIFFERENCE_LIMIT <= self.difference_next
                                              <= self.DIFFERENCE_LIMIT
                                              and (not self.pair_readable or -self.JUMP_LIMIT <= jump
                                                   <= self.JUMP_LIMIT)))

        # Turn the registered late-positive code and its change into a capacitance error
        error = signed(-(self.second << (ACCUMULATOR_FRACTION - IIR_FRACTION)), width)
        change = signed(self.change << (ACCUMULATOR_FRACTION - IIR_FRACTION), width)

        # Find the present gear's integral step from the registered error or difference
        self.update_next = 0
        if self.gear == self.FREQUENCY:
            if self.difference_valid:
                difference_scaled = signed(self.difference << ACCUMULATOR_FRACTION, width)
                self.update_next = signed(-(difference_scaled >> shifts["frequency"]), width)
        elif self.gear == self.ACQUISITION:
            self.update_next = error >> shifts["acquisition_integral"]
        else:
            self.update_next = error >> shifts["tracking_integral"]

        move = signed(integrator_move << self.align, width)
        self.load_value = signed(load_word << self.align, width)

        # Accumulate the integral step of two edges back, the present gear's proportional change and the
        # band step, so a gear shift changes the next step and never steps the output
        proportional = 0 if self.present is None else self.shifted_pair(change, *self.present)
        output_sum = signed(self.accumulator + self.update_delayed + proportional + move, width)
        self.accumulator_next = self.clamp(output_sum)
        filtered_word = unsigned(self.accumulator_next >> self.align, self.word_width)

        # Pick the word that leaves this edge
        if load:
            self.fine_word_next = load_word
        elif hold or freeze:
            self.fine_word_next = self.fine_word
        else:
            self.fine_word_next = filtered_word

        self.count = count
        self.count_readable = count_readable
        self.gear_request = gear_request
        self.hold = hold
        self.load = load
        self.load_word = load_word
        self.load_gear = load_gear
        self.freeze = freeze

        # The proportional shifts are registered for the gear that the next edge brings, held or not
        gear_next = load_gear if load else self.gear if hold else self.requested
        self.present_next = self.proportional_shifts(gear_next, shifts)
        return self.fine_word_next

    def clock(self):
        self.present = self.present_next
        if self.load:
            self.first = 0
            self.second = 0
            self.change = 0
            self.previous_count = 0
            self.previous_valid = 0
            self.previous_readable = 0
            self.difference = 0
            self.difference_valid = 0
            self.pair_readable = 0
            self.update = 0
            self.update_delayed = 0
            self.accumulator = self.load_value
            self.gear = self.load_gear
            self.requested = self.load_gear
        elif not self.hold:
            self.first = self.first_next
            self.second = self.second_next
            self.change = self.change_next
            self.previous_count = self.count
            self.previous_valid = 1
            self.previous_readable = self.count_readable
            self.difference = self.difference_next
            self.difference_valid = self.difference_valid_next
            self.pair_readable = self.pair_readable_next
            if self.freeze:
                # Keep the integrator and drop the frequency gear's steps, while the IIR and the
                # difference follow the code, so the next gear starts from the code of its first edge
                self.update_delayed = 0
                self.update = 0
            else:
                self.update_delayed = self.update
                self.update = self.update_next
                self.accumulator = self.accumulator_next
            self.gear = self.requested
            self.requested = self.gear_request


class Dsm:

    def __init__(self, preset_fine=16 << FINE_FRACTION):
        self.preset_units = unsigned(preset_fine >> FINE_FRACTION, FINE_INTEGER + 1)
        self.reset()

    def reset(self):
        self.residue = 0
        self.units = self.preset_units
        self.thermometer = thermometer(self.preset_units)

    def evaluate(self, word, dither=1):
        # Add the fraction and carry into the integer, or drop the fraction with dither off
        total = self.residue + unsigned(word, FINE_FRACTION) if dither else 0
        self.residue_next = unsigned(total, FINE_FRACTION)
        self.units_next = unsigned((word >> FINE_FRACTION) + (total >> FINE_FRACTION), FINE_INTEGER + 1)
        return self.units_next

    def clock(self, enable):
        if not enable:
            return
        self.residue = self.residue_next
        self.units = self.units_next
        self.thermometer = thermometer(min(self.units_next, UNITS))


class BandSearch:
    SEARCH_CYCLES = 32
    CHOICE_CYCLES = 64
    SETTLE_CYCLES = 3
    RAIL_CYCLES = 16
    END_BAND_CYCLES = 64
    STEP_LIMIT = 3

    LAST_BIT = 5
    CHOICE_FIRST = 6
    CHOICE_SECOND = 7
    CHECK = 8

    def __init__(self, reset_band=32, fine_width=FINE_INTEGER + FINE_FRACTION, count_width=9):
        self.reset_band = reset_band
        self.fine_width = fine_width
        self.count_width = count_width
        self.reset()

    def reset(self):
        self.busy = 0
        self.phase = 0
        self.tick = 0
        self.band = self.reset_band
        self.first_count = 0
        self.presc_en = 0
        self.count_clear = 1
        self.count = 0
        self.rail_count = 0
        self.rail_top = 0
        self.steps = 0
        self.beyond_end = 0

    def count_edges(self, edges):
        # Count the prescaler output, held at zero while the clear is high
        if not self.count_clear:
            self.count = min(self.count + edges, (1 << self.count_width) - 1)

    def cycles_of(self, which):
        return self.CHOICE_CYCLES if which in (self.CHOICE_FIRST, self.CHOICE_SECOND) else self.SEARCH_CYCLES

    def distance(self, value):
        return value - self.CHOICE_CYCLES if value >= self.CHOICE_CYCLES else self.CHOICE_CYCLES - value

    def evaluate(self, restart, halt, start_search, start_check, load, load_band, step_up_request,
                 step_down_request, rail_enable, fine_word, choice_up=0, choice_down=0, clear_steps=0):
        band = self.band
        count = self.count
        self.window_count = count

        # Time the count windows
        window_cycles = self.cycles_of(self.phase)
        window_end = self.busy and self.tick == window_cycles + self.SETTLE_CYCLES
        trial_bit = unsigned(1 << unsigned(self.LAST_BIT - self.phase, 4), 6)
        result = band if count >= self.SEARCH_CYCLES else band & ~trial_bit & 0x3F
        first_distance = self.distance(self.first_count)
        second_distance = self.distance(count)

        # Watch the fine word for a rail
        at_top = fine_word == (1 << self.fine_width) - 1
        at_bottom = fine_word == 0
        outward = (at_top and band == 63) or (at_bottom and band == 0)
        if self.rail_count != 0 and self.rail_top == at_top:
            rail_cycles = unsigned(self.rail_count + 1, 7)
        else:
            rail_cycles = 1

        busy_next = self.busy
        phase_next = self.phase
        tick_next = self.tick
        band_next = band
        first_count_next = self.first_count
        rail_count_next = 0
        rail_top_next = self.rail_top
        steps_next = self.steps
        beyond_end_next = self.beyond_end
        search_done = 0
        check_done = 0
        band_up = 0
        band_down = 0
        rail_fail = 0

        if restart:
            busy_next = 0
            steps_next = 0
        elif halt:
            busy_next = 0
        else:
            # Start, run and finish the count windows
            if load:
                band_next = load_band
            elif start_search:
                busy_next = 1
                phase_next = 0
                tick_next = 0
                band_next = 0b100000
            elif start_check:
                busy_next = 1
                phase_next = self.CHECK
                tick_next = 0
            elif self.busy and not window_end:
                tick_next = unsigned(self.tick + 1, 8)
            elif window_end:
                tick_next = 0
                if self.phase < self.LAST_BIT:
                    phase_next = self.phase + 1
                    band_next = result | (trial_bit >> 1)
                elif self.phase == self.LAST_BIT:
                    band_next = result
                    beyond_end_next = 0
                    if result == 63:
                        # Band 63 is kept only with the ring at 16 units faster than the target
                        busy_next = 0
                        search_done = 1
                        beyond_end_next = 1
                    else:
                        phase_next = self.CHOICE_FIRST
                elif self.phase == self.CHOICE_FIRST:
                    first_count_next = count
                    phase_next = self.CHOICE_SECOND
                    band_next = unsigned(band + 1, 6)
                elif self.phase == self.CHOICE_SECOND:
                    busy_next = 0
                    search_done = 1
                    if second_distance >= first_distance:
                        band_next = unsigned(band - 1, 6)
                        # Band 0 counted under the target is slower than it at 16 units
                        beyond_end_next = int(band_next == 0 and self.first_count < self.CHOICE_CYCLES)
                else:
                    busy_next = 0
                    check_done = 1

            # Step toward a rail held for 16 cycles, or fail at an end band or after three steps. A
            # choice step after the frequency gear counts as a step too, and a lock restarts the count.
            if rail_enable and (at_top or at_bottom):
                rail_top_next = int(at_top)
                rail_count_next = rail_cycles
                if outward:
                    if rail_cycles == self.END_BAND_CYCLES:
                        rail_fail = 1
                elif rail_cycles == self.RAIL_CYCLES:
                    rail_count_next = 0
                    if self.steps == self.STEP_LIMIT:
                        rail_fail = 1
                    else:
                        steps_next = unsigned(self.steps + 1, 2)
            if choice_up or choice_down:
                if self.steps == self.STEP_LIMIT:
                    rail_fail = 1
                else:
                    steps_next = unsigned(self.steps + 1, 2)
            if clear_steps:
                steps_next = 0

        # Step the band on a rail or on request, restart or not, as the load on the next edge replaces both
        rail_step = (rail_enable and (at_top or at_bottom) and not outward and rail_cycles == self.RAIL_CYCLES
                     and self.steps != self.STEP_LIMIT)
        choice_step = (choice_up or choice_down) and self.steps != self.STEP_LIMIT
        self.rail_step = int(bool(rail_step or choice_step))
        if not halt:
            if rail_step:
                band_up = int(at_top)
                band_down = int(at_bottom)
            if choice_step:
                band_up = int(bool(choice_up))
                band_down = int(bool(choice_down))
            if step_up_request:
                band_up = 1
            if step_down_request:
                band_down = 1
            if band_up:
                band_next = unsigned(band + 1, 6)
            elif band_down:
                band_next = unsigned(band - 1, 6)

        # Raise presc_en for exactly one window and clear the count while it is low
        window_cycles_next = self.cycles_of(phase_next)
        self.presc_en_next = int(bool(busy_next) and self.SETTLE_CYCLES <= tick_next
                                 < window_cycles_next + self.SETTLE_CYCLES)
        self.count_clear_next = int(not busy_next or tick_next == 0)

        self.busy_next = busy_next
        self.phase_next = phase_next
        self.tick_next = tick_next
        self.band_next = band_next
        self.first_count_next = first_count_next
        self.rail_count_next = rail_count_next
        self.rail_top_next = rail_top_next
        self.steps_next = steps_next
        self.beyond_end_next = beyond_end_next
        self.search_done = search_done
        self.check_done = check_done
        self.band_up = band_up
        self.band_down = band_down
        self.rail_fail = rail_fail

    def clock(self):
        self.busy = self.busy_next
        self.phase = self.phase_next
        self.tick = self.tick_next
        self.band = self.band_next
        self.first_count = self.first_count_next
        self.presc_en = self.presc_en_next
        self.count_clear = self.count_clear_next
        self.rail_count = self.rail_count_next
        self.rail_top = self.rail_top_next
        self.steps = self.steps_next
        self.beyond_end = self.beyond_end_next
        if self.count_clear:
            self.count = 0


class PairMeasure:
    """Fine units between the chosen band and each neighbour, from the code's drift with the fine word held.

    With the fine word held at w in band b the code drifts by P(b, w) = k (w - L_b) over a fixed number
    of readable cycles, where L_b is the band's lock point and k the drift of one unit. Four holds give
    both pairs without knowing k:

        P0 = P(b-1, hi), P1 = P(b, hi), P2 = P(b, lo), P3 = P(b+1, lo), hi = lo + 16
        up step (b, b+1) = 16 (P3 - P2) / (P1 - P2), down step (b-1, b) = 16 (P1 - P0) / (P1 - P2)

    The holds sit 8 units either side of the lock point that the frequency gear left, so no drift is
    fast enough to alias a wrap. A drift counts only cycles whose count and the one before are
    readable (1 to 31 ones, not garbled) and no more than DIFF_LIMIT apart, so the wraps drop out.
    Each step is kept in quarter units, and one outside STEP_MIN to STEP_MAX is not kept.

    A lock point more than REACH from 16 units moves the lock to that neighbour, at L - step, and the
    measure runs once more around the new band, so both pairs of the band that locks are measured. The
    second measure never moves, and when it cannot read the lock point the moved one serves.
    """
    PARTS = 4
    DIVIDE = 4
    SETTLE_CYCLES = 4
    DIFFS = 24
    TIMEOUT_CYCLES = 255
    DIFF_LIMIT = 12
    HOLD_BELOW = 8
    HOLD_SPAN = 16
    LOW_MAX = 15
    QUOTIENT_BITS = 8
    STEP_MIN = 16
    STEP_MAX = 95
    MIDDLE = 16 << 2
    # Half the largest pair step that the coarse bank has given (20.6 units), in quarter units
    REACH = 42
    SUM_WIDTH = 11

    def __init__(self, reset_band=32, reset_step=72):
        self.reset_band = reset_band
        self.reset_step = reset_step
        self.reset()

    def reset(self):
        self.active = 0
        self.part = 0
        self.pending = 0
        self.second = 0
        self.moved_word = 0
        self.tick = 0
        self.valid = 0
        self.total = 0
        self.sums = [0, 0, 0, 0]
        self.low = 0
        self.centre = self.reset_band
        self.bit = 0
        self.remainder = 0
        self.quotient = 0
        self.overflow = 0
        self.negative = 0
        self.missed = 0
        self.previous_count = 0
        self.previous_ok = 0
        self.band = self.reset_band
        self.step_up = self.reset_step
        self.step_down = self.reset_step
        self.up_valid = 1
        self.down_valid = 1

    @property
    def holding(self):
        return int(bool(self.active and (self.part < self.PARTS or self.pending or self.second)))

    def hold_word(self):
        """The fine word held during the present part: hi for parts 0 and 1, lo for 2 and 3."""
        units = self.low + self.HOLD_SPAN if self.part < 2 else self.low
        return units << FINE_FRACTION

    def low_of(self, units):
        """The low hold for a word of so many whole units: 8 units below it, inside the fine range."""
        return min(max(units - self.HOLD_BELOW, 0), self.LOW_MAX)

    def pair_step(self, band, up):
        """Quarter units of the pair that a step from band takes, or None when that pair was not measured."""
        lower = band if up else band - 1
        if lower == self.band and self.up_valid:
            return self.step_up
        if lower == self.band - 1 and self.down_valid:
            return self.step_down
        return None

    def evaluate(self, restart, start, measuring, load, load_band, load_step, band, fine_word, count, garbled):
        # Take a readable count's move from the edge before, dropping wraps and saturated counts
        ok = int(1 <= count <= STAGES - 1 and not garbled)
        difference = count - self.previous_count
        readable = ok and self.previous_ok and -self.DIFF_LIMIT <= difference <= self.DIFF_LIMIT
        self.ok_next = ok
        self.count = count

        self.active_next = self.active
        self.part_next = self.part
        self.pending_next = 0
        self.second_next = self.second
        self.moved_word_next = self.moved_word
        self.tick_next = self.tick
        self.valid_next = self.valid
        self.total_next = self.total
        self.sums_next = list(self.sums)
        self.low_next = self.low
        self.centre_next = self.centre
        self.bit_next = self.bit
        self.remainder_next = self.remainder
        self.quotient_next = self.quotient
        self.overflow_next = self.overflow
        self.negative_next = self.negative
        self.missed_next = self.missed
        self.band_next = self.band
        self.step_up_next = self.step_up
        self.step_down_next = self.step_down
        self.up_valid_next = self.up_valid
        self.down_valid_next = self.down_valid
        self.band_up = 0
        self.band_down = 0
        self.done = 0
        self.recentre = 0
        self.lock_word = 0
        self.lock_known = 0

        if restart or (self.active and not measuring and not start):
            # Stop with the steps as they were when the sequencer leaves the measure or restarts
            self.active_next = 0
        elif load:
            # A preset start keeps the band_step register's value for both pairs of the preset band
            self.band_next = load_band
            self.step_up_next = load_step
            self.step_down_next = load_step
            self.up_valid_next = 1
            self.down_valid_next = 1
        elif start or self.pending:
            # Hold 8 units below and above the frequency gear's word, or the moved lock point, inside
            # the fine range
            if start:
                units = fine_word >> FINE_FRACTION
                self.low_next = self.low_of(units)
                self.centre_next = band
                self.second_next = 0
            self.active_next = 1
            self.tick_next = 0
            self.valid_next = 0
            self.total_next = 0
            self.sums_next = [0, 0, 0, 0]
            self.missed_next = 0
            self.bit_next = 0
            # Part 0 runs in the band below, or is skipped in band 0
            if band != 0:
                self.part_next = 0
                self.band_down = 1
            else:
                self.part_next = 1
        elif self.active and self.part < self.PARTS:
            # Count the drift of DIFFS readable cycles, or stop at the timeout with what was taken
            settled = self.tick >= self.SETTLE_CYCLES
            if settled and readable:
                self.total_next = signed(self.total + difference, self.SUM_WIDTH)
                self.valid_next = self.valid + 1
            finished = (settled and readable and self.valid == self.DIFFS - 1) or self.tick == self.TIMEOUT_CYCLES
            self.tick_next = unsigned(self.tick + 1, 8)
            if finished:
                # Note a part that timed out, since its drift was too fast, too slow or too garbled to read
                self.sums_next[self.part] = self.total_next
                if self.valid_next != self.DIFFS:
                    self.missed_next = self.missed | 1 << self.part
                self.tick_next = 0
                self.valid_next = 0
                self.total_next = 0
                if self.part == 0:
                    self.part_next = 1
                    self.band_up = 1
                elif self.part == 1:
                    self.part_next = 2
                elif self.part == 2:
                    if self.centre != 63:
                        self.part_next = 3
                        self.band_up = 1
                    else:
                        self.part_next = self.PARTS
                        self.bit_next = 0
                else:
                    self.part_next = self.PARTS
                    self.band_down = 1
                    self.bit_next = 0
        elif self.active:
            self.divide()
        return self.band_up, self.band_down

    def dividend(self, which):
        """Numerator and divisor of the up step, the down step or the lock point past lo, signed so the
        divisor is positive: 16 N / D units."""
        p0, p1, p2, p3 = self.sums
        divisor = p1 - p2
        numerator = (p3 - p2, p1 - p0, -p2)[which]
        if divisor < 0:
            divisor, numerator = -divisor, -numerator
        return numerator, divisor

    def divide(self):
        """One quotient bit a cycle: the up step's bits 7 to 0, then the down step's, then the lock point's."""
        which = self.bit >> 3
        position = self.QUOTIENT_BITS - 1 - (self.bit & 7)
        numerator, divisor = self.dividend(which)
        if self.bit & 7 == 0:
            # Start from 2 x 64 |N| so the quotient holds half-quarter units; refuse one of 256 or more.
            # Only the lock point may lie below lo, so only its numerator may be negative.
            negative = which == 2 and numerator < 0
            magnitude = -numerator if negative else numerator
            remainder = magnitude << 7 if magnitude > 0 else 0
            quotient = 0
            overflow = divisor == 0 or magnitude <= 0 or remainder >= divisor << self.QUOTIENT_BITS
            self.negative_next = int(negative)
        else:
            remainder, quotient, overflow = self.remainder, self.quotient, self.overflow
        if remainder >= divisor << position and not overflow:
            remainder -= divisor << position
            quotient |= 1 << position
        self.remainder_next = remainder
        self.quotient_next = quotient
        self.overflow_next = overflow
        self.bit_next = self.bit + 1
        if self.bit & 7 == 7:
            # Round the half-quarter units to quarter units and keep a step in range
            step = (quotient + 1) >> 1
            kept = not overflow and self.STEP_MIN <= step <= self.STEP_MAX
            skipped = self.centre == 63 if which == 0 else self.centre == 0
            # A step needs its own part and both parts in the band, whose difference scales it
            missed = self.missed & (0b1110 if which == 0 else 0b0111)
            kept = kept and not skipped and not missed
            if which == 0:
                self.step_up_next = step if kept else self.step_up
                self.up_valid_next = int(kept)
            elif which == 1:
                self.step_down_next = step if kept else self.step_down
                self.down_valid_next = int(kept)
            else:
                # Start the acquisition from the measured lock point. A first measure whose point lies
                # more than REACH from 16 units moves to that neighbour by the pair's step and measures
                # again around it, from the moved point, which serves when the second cannot read its
                # own. The word stays in range.
                self.band_next = self.centre
                point = (self.low << 2) - step if self.negative else (self.low << 2) + step
                known = not overflow and not self.missed & 0b0110
                if not known or self.second:
                    pass
                elif point - self.MIDDLE > self.REACH and self.up_valid_next:
                    point -= self.step_up_next
                    self.band_up = 1
                elif self.MIDDLE - point > self.REACH and self.down_valid_next:
                    point += self.step_down_next
                    self.band_down = 1
                word = point << (FINE_FRACTION - 2)
                self.lock_word = min(max(word, 0), (1 << (FINE_INTEGER + FINE_FRACTION)) - 1)
                self.lock_known = int(known)
                if self.second and not known:
                    self.lock_word = self.moved_word
                    self.lock_known = 1
                if self.band_up or self.band_down:
                    units = min(max(point >> 2, 0), (1 << FINE_INTEGER) - 1)
                    self.low_next = self.low_of(units)
                    self.centre_next = self.centre + 1 if self.band_up else self.centre - 1
                    self.second_next = 1
                    self.pending_next = 1
                    self.moved_word_next = self.lock_word
                    self.recentre = 1
                else:
                    self.active_next = 0
                    self.done = 1

    def clock(self):
        self.previous_count = self.count
        self.previous_ok = self.ok_next
        self.active = self.active_next
        self.part = self.part_next
        self.pending = self.pending_next
        self.second = self.second_next
        self.moved_word = self.moved_word_next
        self.tick = self.tick_next
        self.valid = self.valid_next
        self.total = self.total_next
        self.sums = self.sums_next
        self.low = self.low_next
        self.centre = self.centre_next
        self.bit = self.bit_next
        self.remainder = self.remainder_next
        self.quotient = self.quotient_next
        self.overflow = self.overflow_next
        self.negative = self.negative_next
        self.missed = self.missed_next
        self.band = self.band_next
        self.step_up = self.step_up_next
        self.step_down = self.step_down_next
        self.up_valid = self.up_valid_next
        self.down_valid = self.down_valid_next


class LockDetect:
    LOCK_CYCLES = 16
    LOSS_CYCLES = 4
    RATIO_LOW = 31
    RATIO_HIGH = 33

    def __init__(self):
        self.reset()

    def reset(self):
        self.inside_cycles = 0
        self.outside_cycles = 0
        self.checking = 0
        self.verified = 0

    def evaluate(self, tracking, locked, code, code_held, code_garbled, window, band_step_pending=0):
        # Treat a saturated or garbled code as outside whatever the window
        self.inside_window = not code_held and not code_garbled and -window <= code <= window

        # Count in-window cycles in tracking with no band step pending, outside cycles while locked
        counting = tracking and not self.checking and self.inside_window and not band_step_pending
        self.enough_inside = counting and self.inside_cycles == self.LOCK_CYCLES - 1
        self.inside_cycles_next = self.inside_cycles + 1 if counting and not self.enough_inside else 0
        outside = locked and not self.inside_window
        last_outside = self.outside_cycles == self.LOSS_CYCLES - 1
        self.outside_cycles_next = self.outside_cycles + 1 if outside and not last_outside else 0
        self.drop = int(outside and last_outside)

        # Check the ratio before each lock, a preset start's too
        self.start_check = int(self.enough_inside and not self.verified)
        self.tracking = tracking
        self.band_step_pending = band_step_pending
        return self.start_check

    def conclude(self, restart, check_done, window_count, forget=0):
        # Accept one ring edge either way of 256, since a locked edge at the release point can cross it
        ratio_right = self.RATIO_LOW <= window_count <= self.RATIO_HIGH
        finished = self.checking and self.tracking and check_done
        settled = self.inside_window and not self.band_step_pending
        self.declare = int((self.enough_inside and self.verified)
                           or (finished and ratio_right and settled))
        self.ratio_fail = int(finished and not ratio_right)

        self.checking_next = self.checking
        self.verified_next = self.verified
        if restart or forget:
            self.checking_next = 0
            self.verified_next = 0
        elif self.start_check:
            self.checking_next = 1
        elif check_done or not self.tracking:
            self.checking_next = 0
            if self.declare:
                self.verified_next = 1
        self.restart = restart

    def clock(self):
        if self.restart:
            self.inside_cycles = 0
            self.outside_cycles = 0
        else:
            self.inside_cycles = self.inside_cycles_next
            self.outside_cycles = self.outside_cycles_next
        self.checking = self.checking_next
        self.verified = self.verified_next


class Sequencer:
    RESET = 0
    SEARCH = 1
    FREQUENCY = 2
    ACQUISITION = 3
    TRACKING = 4
    LOCKED = 5
    FAILED = 6
    MEASURE = 7

    TIMEOUT_CYCLES = 1024
    SEARCH_FINE = 16 << FINE_FRACTION
    # Locked, a band steps when the word passes 28 or 4 units
    STEP_UP_ABOVE = 28 << FINE_FRACTION
    STEP_DOWN_BELOW = 4 << FINE_FRACTION
    # Before lock the band is kept only with its lock point within 5 to 27 units, 16 plus or minus 11,
    # which is wider than the largest pair step (20.6 units) and clears the locked thresholds by a unit
    KEEP_ABOVE = 27 << FINE_FRACTION
    KEEP_BELOW = 5 << FINE_FRACTION
    # The frequency gear keeps a band with its word within 7 to 25 units, so few lock points lie past
    # the pair measure's reach, and never steps back the way it last stepped
    CHOICE_ABOVE = 25 << FINE_FRACTION
    CHOICE_BELOW = 7 << FINE_FRACTION

    def __init__(self, frequency_cycles=40, acquisition_cycles=64):
        self.frequency_cycles = frequency_cycles
        self.acquisition_cycles = acquisition_cycles
        self.reset()

    def reset(self):
        self.state = self.RESET
        self.cycles = 0
        self.timer = 0
        self.chosen_up = 0
        self.chosen_down = 0
        self.searched = 0

    def gear_of(self, which, otherwise):
        if which == self.FREQUENCY:
            return 0
        if which == self.ACQUISITION:
            return 1
        if which in (self.TRACKING, self.LOCKED):
            return 2
        return otherwise

    def acquiring_in(self, which):
        return which in (self.FREQUENCY, self.MEASURE, self.ACQUISITION, self.TRACKING)

    def evaluate(self, preset_mode, start_gear, fine_preset, band, fine_word, step_up_known=1,
                 step_down_known=1, steps_spent=0, beyond_end=0):
        state = self.state

        # Decode the state
        self.running = int(state != self.RESET)
        self.searching = int(state == self.SEARCH)
        self.tracking = int(state == self.TRACKING)
        self.locked = int(state == self.LOCKED)
        self.failed = int(state == self.FAILED)
        self.measuring = int(state == self.MEASURE)
        self.frequency = int(state == self.FREQUENCY)
        self.acquiring = int(self.acquiring_in(state))
        self.rail_enable = int(state in (self.FREQUENCY, self.ACQUISITION, self.TRACKING))

        # Leave reset into the preset gear, or into the search
        self.start_state = {0: self.FREQUENCY, 1: self.ACQUISITION}.get(start_gear, self.TRACKING)
        self.start_search = int(state == self.RESET and not preset_mode)
        self.load_band = int(state == self.RESET and bool(preset_mode))
        self.filter_load = int(state == self.RESET)
        self.filter_load_word = fine_preset << 1 if preset_mode else self.SEARCH_FINE
        self.filter_load_gear = self.gear_of(self.start_state, 2) if preset_mode else 0

        # Start the frequency gear from the outer rail of an end band that the search left with the ring at
        # 16 units on the outer side of the target. A reference beyond the range then holds the word on the
        # rail, where the rail count raises band_fail, while one inside the band's span pulls it back. From
        # 16 units a reference far beyond can drift the count too fast to read.
        if state == self.FREQUENCY and self.searched and beyond_end:
            self.filter_load = 1
            self.filter_load_word = (1 << (FINE_INTEGER + FINE_FRACTION)) - 1 if band == 63 else 0
            self.filter_load_gear = 0

        self.filter_hold = int(self.searching or self.failed)
        self.filter_freeze = self.measuring

        # Step the band before the word reaches a rail: locked past 28 or 4 units, and in tracking, where
        # lock is not yet declared, past the band's own window of 27 and 5, so lock is declared only
        # with the word clear of the locked thresholds
        above = self.STEP_UP_ABOVE if self.locked else self.KEEP_ABOVE
        below = self.STEP_DOWN_BELOW if self.locked else self.KEEP_BELOW
        pending_up = fine_word > above and band != 63
        pending_down = fine_word < below and band != 0
        self.band_step_pending = int(pending_up or pending_down)

        # Take a step whose pair was measured; any other is a relock
        stepping = self.tracking or self.locked
        self.step_up_request = int(stepping and pending_up and bool(step_up_known))
        self.step_down_request = int(stepping and pending_down and bool(step_down_known))
        self.unknown_step = int(stepping and ((pending_up and not step_up_known)
                                              or (pending_down and not step_down_known)))

        # At the end of the frequency gear keep the band only with the word within 7 to 25 units, or after a
        # step the other way. An end band with the word on its outer rail stays in the frequency gear, where
        # the rail count ends in band_fail.
        frequency_end = state == self.FREQUENCY and self.cycles == unsigned(self.frequency_cycles - 1, 8)
        outward = ((fine_word == (1 << (FINE_INTEGER + FINE_FRACTION)) - 1 and band == 63)
                   or (fine_word == 0 and band == 0))
        # With every step before a lock spent, a word inside 5 to 27 units skips the choice, which would fail
        self.choice_up = int(frequency_end and fine_word > self.CHOICE_ABOVE and band != 63
                             and not self.chosen_down and not (steps_spent and fine_word <= self.KEEP_ABOVE))
        self.choice_down = int(frequency_end and fine_word < self.CHOICE_BELOW and band != 0
                               and not self.chosen_up and not (steps_spent and fine_word >= self.KEEP_BELOW))
        self.start_measure = int(frequency_end and not self.choice_up and not self.choice_down and not outward)
        self.stay = int(frequency_end and outward)
        self.preset_mode = preset_mode


    def measured(self, done, lock_known, lock_word):
        """Load the measured lock point into the integrator as the measure ends, in the acquisition gear."""
        if self.state == self.MEASURE and done and lock_known:
            self.filter_load = 1
            self.filter_load_word = lock_word
            self.filter_load_gear = 1

    def advance(self, restart, search_done, declare, drop, ratio_fail, rail_fail, measure_done, band_moved=0):
        state = self.state

        # Go back to the frequency gear when no lock comes 1,024 cycles after the search or the last lock
        timeout = self.acquiring and not self.measuring and self.timer == self.TIMEOUT_CYCLES - 1

        state_next = state
        again = 0
        if state == self.RESET:
            state_next = self.start_state if self.preset_mode else self.SEARCH
        elif state == self.SEARCH:
            if search_done:
                state_next = self.FREQUENCY
        elif state == self.FREQUENCY:
            # Give the frequency gear its whole count again after any band step
            if self.start_measure:
                state_next = self.MEASURE
            elif self.choice_up or self.choice_down or self.stay or band_moved:
                again = 1
        elif state == self.MEASURE:
            if measure_done:
                state_next = self.ACQUISITION
        elif state == self.ACQUISITION:
            if self.cycles == unsigned(self.acquisition_cycles - 1, 8):
                state_next = self.TRACKING
        elif state == self.TRACKING:
            if declare:
                state_next = self.LOCKED
        elif state == self.LOCKED:
            if drop:
                state_next = self.FREQUENCY

        # A step to a pair not measured relocks, and so does a timeout before lock
        if (self.tracking or self.locked) and self.unknown_step:
            state_next = self.FREQUENCY
        if timeout and state_next != self.LOCKED:
            state_next = self.FREQUENCY
        if self.acquiring and (rail_fail or ratio_fail):
            state_next = self.FAILED
        if restart:
            state_next = self.RESET

        # A relock forgets the ratio check; a timeout or a choice step starts the frequency gear's count again
        self.relock = int(state_next == self.FREQUENCY and state in (self.MEASURE, self.ACQUISITION, self.TRACKING,
                                                                     self.LOCKED))
        self.timeout = int(bool(timeout))
        self.again = int(bool(again) or (timeout and state == self.FREQUENCY and state_next == self.FREQUENCY))
        self.state_next = state_next
        self.acquiring_next = int(self.acquiring_in(state_next))
        self.gear_request = self.gear_of(state_next, self.gear_of(state, 0))
        return self.gear_request

    def clock(self):
        if self.state_next != self.state or self.again:
            self.cycles = 0
        elif self.cycles != 0xFF:
            self.cycles += 1
        # Hold the timer while measuring, so a timeout never leaves the band on a measured neighbour
        restart_timer = self.relock or self.timeout or not (self.acquiring and self.acquiring_next)
        if restart_timer:
            self.timer = 0
        elif not self.measuring:
            self.timer = unsigned(self.timer + 1, 10)
        # Note the first edge in the frequency gear after the search, and remember its choice steps until it ends
        self.searched = int(self.state_next == self.FREQUENCY and self.state == self.SEARCH)
        if self.state_next != self.FREQUENCY:
            self.chosen_up = 0
            self.chosen_down = 0
        elif self.choice_up or self.choice_down:
            self.chosen_up = self.choice_up
            self.chosen_down = self.choice_down
        self.state = self.state_next


class Registers:
    CONTROL = 0x0
    BAND = 0x1
    FINE = 0x2
    TDC_OFFSET = 0x3
    IIR = 0x4
    ACQUISITION = 0x5
    TRACKING = 0x6
    LOCK_WINDOW = 0x7
    BAND_STEP = 0x8
    STATUS = 0x9
    FINE_NOW = 0xA
    PAIR_STEPS = 0xB
    PAIR_BAND = 0xC

    # band_step moves the integrator by value / 2048 units; it accepts 8 to 24 units, since a step of more
    # than 24 would land past the opposite locked threshold and step back
    BAND_STEP_LOW = 8 << 11
    BAND_STEP_HIGH = 24 << 11
    # tdc_offset accepts the offsets with which the loop locks at every corner. At ss, where the chain
    # spans 1.18 periods, offsets of 24 and more end in band_fail, and at tt and ff an offset of 2 lets
    # a lock fall; the range keeps a code or two from each.
    TDC_OFFSET_LOW = 4
    TDC_OFFSET_HIGH = 20

    RESET_VALUES = dict(control=0x000C, band=0x0020, fine=0x8000, tdc_offset=0x0010, iir=0x0000,
                        acquisition=0x2843, tracking=0x0903, lock_window=0x0003, band_step=0x9000)

    def __init__(self, reset_values=None):
        self.reset_values = dict(self.RESET_VALUES)
        unknown = set(reset_values or {}) - set(self.reset_values)
        if unknown:
            raise KeyError(f"no such register: {', '.join(sorted(unknown))}")
        self.reset_values.update(reset_values or {})
        self.reset()

    def reset(self):
        self.refused = 0
        for name, value in self.reset_values.items():
            self.store(name, unsigned(value, 16))

    def store(self, name, value):
        if name == "control":
            self.preset_mode = value & 1
            self.start_gear = (value >> 1) & 3
            self.dither_enable = (value >> 3) & 1
        elif name == "band":
            self.band_preset = value & 0x3F
        elif name == "fine":
            self.fine_preset = value
        elif name == "tdc_offset":
            self.tdc_offset = value & 0x3F
        elif name == "iir":
            self.iir_shift_first = value & 7
            self.iir_shift_second = (value >> 4) & 7
        elif name == "acquisition":
            self.acquisition_proportional_shift = value & 0xF
            self.acquisition_second_proportional_shift = (value >> 4) & 0xF
            self.acquisition_integral_shift = (value >> 8) & 0xF
            self.frequency_shift = (value >> 12) & 0xF
        elif name == "tracking":
            self.tracking_proportional_shift = value & 0xF
            self.tracking_second_proportional_shift = (value >> 4) & 0xF
            self.tracking_integral_shift = (value >> 8) & 0xF
        elif name == "lock_window":
            self.lock_window = value & 0xF
        elif name == "band_step":
            self.band_step = value

    def allowed(self, where, value):
        if where == self.CONTROL:
            return value >> 4 == 0 and (value >> 1) & 3 != 3
        if where == self.BAND:
            return value >> 6 == 0
        if where == self.TDC_OFFSET:
            return self.TDC_OFFSET_LOW <= value <= self.TDC_OFFSET_HIGH
        if where == self.IIR:
            return value >> 7 == 0 and not value & 8 and value & 7 <= 4 and (value >> 4) & 7 <= 4
        if where == self.TRACKING:
            return value >> 12 == 0
        if where == self.LOCK_WINDOW:
            return value >> 4 == 0 and value & 0xF != 0
        if where == self.STATUS:
            return value & ~0x0004 == 0
        if where == self.BAND_STEP:
            return self.BAND_STEP_LOW <= value <= self.BAND_STEP_HIGH
        return where in (self.FINE, self.ACQUISITION)

    def evaluate(self, write_enable, address, write_data):
        self.write_enable = write_enable
        self.address = address
        self.write_data = write_data
        self.valid = self.allowed(address, write_data)
        self.accepted = bool(write_enable and self.valid)
        self.restart = int(self.accepted and address == self.CONTROL)
        return self.restart

    def clock(self):
        # Keep only the fields, since a write that sets any other bit is refused
        if self.write_enable and not self.valid:
            self.refused = 1
        elif self.accepted:
            names = {self.CONTROL: "control", self.BAND: "band", self.FINE: "fine",
                     self.TDC_OFFSET: "tdc_offset", self.IIR: "iir", self.ACQUISITION: "acquisition",
                     self.TRACKING: "tracking", self.LOCK_WINDOW: "lock_window", self.BAND_STEP: "band_step"}
            if self.address in names:
                self.store(names[self.address], self.write_data)
            elif self.address == self.STATUS and self.write_data & 4:
                self.refused = 0

    def read_data(self, address, lock, band_fail, state, band, fine_now, pairs=(0, 0, 0, 0, 0)):
        if address == self.CONTROL:
            return self.dither_enable << 3 | self.start_gear << 1 | self.preset_mode
        if address == self.BAND:
            return self.band_preset
        if address == self.FINE:
            return self.fine_preset
        if address == self.TDC_OFFSET:
            return self.tdc_offset
        if address == self.IIR:
            return self.iir_shift_second << 4 | self.iir_shift_first
        if address == self.ACQUISITION:
            return (self.frequency_shift << 12 | self.acquisition_integral_shift << 8
                    | self.acquisition_second_proportional_shift << 4 | self.acquisition_proportional_shift)
        if address == self.TRACKING:
            return (self.tracking_integral_shift << 8 | self.tracking_second_proportional_shift << 4
                    | self.tracking_proportional_shift)
        if address == self.LOCK_WINDOW:
            return self.lock_window
        if address == self.BAND_STEP:
            return self.band_step
        if address == self.STATUS:
            return band << 8 | state << 4 | self.refused << 2 | band_fail << 1 | lock
        if address == self.FINE_NOW:
            return fine_now
        step_up, step_down, pair_band, up_valid, down_valid = pairs
        if address == self.PAIR_STEPS:
            return step_down << 8 | step_up
        if address == self.PAIR_BAND:
            return down_valid << 9 | up_valid << 8 | pair_band
        return 0


class JujubeStrobe:

    def __init__(self, registers=None, frequency_cycles=40, acquisition_cycles=64):
        self.configuration = Registers(registers)
        reset_values = self.configuration.reset_values
        preset_fine = unsigned(reset_values["fine"], 16) << 1
        start_gear = (reset_values["control"] >> 1) & 3
        self.decode = TdcDecode()
        self.filter = LoopFilter(preset_fine, 2 if start_gear == 3 else start_gear)
        self.modulator = Dsm(preset_fine)
        self.search = BandSearch(reset_values["band"] & 0x3F)
        self.pairs = PairMeasure(reset_values["band"] & 0x3F, unsigned(reset_values["band_step"], 16) >> 9)
        self.detector = LockDetect()
        self.control = Sequencer(frequency_cycles, acquisition_cycles)
        self.captured_q = 0
        self.reset()

    def reset(self):
        # Keep the capture, which has no reset
        self.bus = (0, 0, 0)
        self.hold_decode()
        for block in (self.configuration, self.decode, self.filter, self.modulator, self.search, self.pairs,
                      self.detector, self.control):
            block.reset()

    def write(self, address, data):
        """Drive one bus write for the next rising edge only."""
        self.bus = (1, unsigned(address, 4), unsigned(data, 16))

    def read(self, address):
        state = self.control.state
        pairs = self.pairs
        return self.configuration.read_data(unsigned(address, 4), int(state == Sequencer.LOCKED),
                                            int(state == Sequencer.FAILED), state, self.search.band,
                                            self.filter.fine_word >> 1,
                                            (pairs.step_up, pairs.step_down, pairs.band, pairs.up_valid,
                                             pairs.down_valid))

    def hold_decode(self):
        """Set the decode register to a held code 0, as the reset edge leaves it."""
        self.tdc_count = 0
        self.tdc_code = 0
        self.tdc_held = 1
        self.tdc_garbled = 0

    def step(self, tdc_q, count_edges=0):
        """Run one rising edge of ref_clk.

        tdc_q is the pattern captured on the falling edge before this edge, or None when no falling edge has
        passed since reset. count_edges counts the count_clk rising edges since the previous rising edge.
        count, code, held, garbled and window_count are the values this edge used, the decode being the one
        registered on the edge before; the rest are the registers after it.
        """
        registers = self.configuration
        control = self.control
        search = self.search
        detector = self.detector

        # Capture on the falling edge and count between the rising edges
        if count_edges < 0:
            raise ValueError(f"count_edges must not be negative, got {count_edges}")
        if tdc_q is not None:
            self.captured_q = unsigned(tdc_q, STAGES)
        search.count_edges(count_edges)

        # Decode the bus, the state and the TDC
        pairs = self.pairs
        band = search.band
        restart = registers.evaluate(*self.bus)
        self.bus = (0, 0, 0)
        control.evaluate(registers.preset_mode, registers.start_gear, registers.fine_preset, band,
                         self.filter.fine_word, pairs.pair_step(band, True) is not None,
                         pairs.pair_step(band, False) is not None, search.steps == BandSearch.STEP_LIMIT,
                         search.beyond_end)
        self.decode.evaluate(self.captured_q, registers.tdc_offset)
        code = self.tdc_code
        held = self.tdc_held
        garbled = self.tdc_garbled

        # Measure the pairs beside the chosen band, moving the band while the sequencer measures
        measure_up, measure_down = pairs.evaluate(restart, control.start_measure, control.measuring,
                                                  control.load_band, registers.band_preset,
                                                  registers.band_step >> 9, band, self.filter.fine_word,
                                                  self.tdc_count, garbled)
        control.measured(pairs.done, pairs.lock_known, pairs.lock_word)

        # Run the search and the lock detector on the registered decode, then pick the next state
        start_check = detector.evaluate(control.tracking, control.locked, code, held, garbled,
                                        registers.lock_window, control.band_step_pending)
        search.evaluate(restart, control.failed, control.start_search, start_check, control.load_band,
                        registers.band_preset, control.step_up_request or measure_up,
                        control.step_down_request or measure_down, control.rail_enable, self.filter.fine_word,
                        control.choice_up, control.choice_down, control.locked)
        detector.conclude(restart, search.check_done, search.window_count, control.frequency)
        gear_request = control.advance(restart, search.search_done, detector.declare, detector.drop,
                                       detector.ratio_fail, search.rail_fail, pairs.done,
                                       search.band_up or search.band_down)

        # Move the integrator against each band step: by the measured pair's step while tracking or
        # locked, by the band_step register on a rail or choice step, and not at all while measuring
        word = FINE_INTEGER + FINE_FRACTION
        if control.step_up_request:
            move = pairs.pair_step(band, True) << 10
        elif control.step_down_request:
            move = pairs.pair_step(band, False) << 10
        else:
            move = registers.band_step << 1
        if measure_up or measure_down:
            integrator_move = 0
        elif search.band_up:
            integrator_move = signed(-move, word + 1)
        elif search.band_down:
            integrator_move = signed(move, word + 1)
        else:
            integrator_move = 0

        # Filter and modulate
        shifts = dict(iir_first=registers.iir_shift_first, iir_second=registers.iir_shift_second,
                      frequency=registers.frequency_shift,
                      acquisition_proportional=registers.acquisition_proportional_shift,
                      acquisition_second_proportional=registers.acquisition_second_proportional_shift,
                      acquisition_integral=registers.acquisition_integral_shift,
                      tracking_proportional=registers.tracking_proportional_shift,
                      tracking_second_proportional=registers.tracking_second_proportional_shift,
                      tracking_integral=registers.tracking_integral_shift)

        # Give the frequency gear the readable counts, and the PI gears the decoded code
        readable = int(1 <= self.tdc_count <= STAGES - 1 and not garbled)
        fine_word_next = self.filter.evaluate(code, self.tdc_count, readable, shifts, gear_request,
                                              control.filter_hold, control.filter_load, control.filter_load_word,
                                              control.filter_load_gear, integrator_move, control.filter_freeze)
        if pairs.holding:
            fine_word_next = pairs.hold_word()
        self.modulator.evaluate(fine_word_next, registers.dither_enable and not control.searching)

        # Clock every register on the rising edge
        out = dict(count=self.tdc_count, code=code, held=held, garbled=garbled,
                   window_count=search.window_count)
        running = control.running
        registers.clock()
        self.decode.clock(running)
        if running:
            self.tdc_count = self.decode.count
            self.tdc_code = self.decode.code
            self.tdc_held = self.decode.held
            self.tdc_garbled = self.decode.garbled
        else:
            self.hold_decode()
        self.filter.clock()
        self.modulator.clock(not control.failed)
        search.clock()
        pairs.clock()
        detector.clock()
        control.clock()
        out.update(self.outputs())
        return out

    def outputs(self):
        state = self.control.state
        return dict(band=self.search.band, fine=self.modulator.thermometer, fine_units=self.modulator.units,
                    fine_word=self.filter.fine_word, presc_en=self.search.presc_en,
                    lock=int(state == Sequencer.LOCKED), band_fail=int(state == Sequencer.FAILED), state=state,
                    gear=self.filter.gear)


Logic = JujubeStrobe
