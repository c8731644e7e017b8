# Loop stepped once a reference cycle

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

from model import logic as logic_twin
from model.dco import Dco, FINE_UNITS
from model.parameters import BANDS, FREQUENCY_RANGE_HZ, STAGES, from_json
from model.tdc import Tdc

# Reset is released this many reference cycles before edge 0
RESET_LEAD = 0.25
LOCK_CYCLES = 4000
SETTLE_CYCLES = 300
WINDOW = 3
HELD_CYCLES = 20
SPARE_CYCLES = 5
TDC_OFFSET = 16
FINE_PRESET_FRACTION = 11
PRESCALER_RATIO = 8
GEARS = {"frequency": 0, "acquisition": 1, "tracking": 2}
DITHER_RESET = 1
# The step dict's code is the one registered on the edge before, from the pattern read an edge earlier
DECODE_EDGES = 2


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Start:
    """One start of the loop.

    reference_phase is the ring's phase at reference edge 0, in cycles past its last rising
    edge. prescaler_phase is added to the ring's phase at each window's release, in cycles,
    and stands for the delay from presc_en to the prescaler's gate. grid_shift moves the band
    table by that fraction of the local band spacing.
    """
    reference_phase: float = 0.0
    prescaler_phase: float = 0.0
    grid_shift: float = 0.0


@dataclass
class Cycle:
    edge: int
    delta_s: float
    count: int
    band: int
    units: int
    fine_word: int
    presc_en: int
    count_edges: int
    lock: int
    band_fail: int
    state: int
    gear: int
    code: int
    period_s: float


def units_of(thermometer):
    return bin(thermometer).count("1")


class Prescaler:
    """Divide-by-8 of ring edges, held in reset while presc_en is low.

    It leaves reset on the reference edge that raises presc_en, at the ring's phase there
    plus `offset` cycles, and its output rises on the 8th, 16th, ... ring edge after that.
    The gate closes at the same offset past the edge that drops presc_en, so a window that
    holds n ring edges gives floor(n / 8) count-clock edges.
    """

    def __init__(self, offset=0.0):
        self.offset = offset
        self.released = None

    def run(self, enabled, phase_before, phase_after):
        """Count-clock edges while the ring's phase moves from phase_before to phase_after."""
        if not enabled:
            self.released = None
            return 0
        if self.released is None:
            self.released = math.floor(phase_before + self.offset)
        before = math.floor(phase_before + self.offset) - self.released
        after = math.floor(phase_after + self.offset) - self.released
        return after // PRESCALER_RATIO - before // PRESCALER_RATIO


class Loop:
    """Ring phase, TDC and prescaler around the logic twin.

    Reference edge n falls at t_n = n Tref. The logic steps on edge n with the pattern captured
    at n - 0.5 and the count clock's edges of the cycle before, and the band and thermometer it
    sets hold the ring's period over [t_n, t_n+1). The ring's phase (cycles, rising edge of
    phase 0 at each integer) then advances by Tref over that period.
    """

    def __init__(self, parameters, registers=None, start=Start(), first_delta_s=None):
        self.parameters = parameters
        self.dco = Dco(parameters.table_hz, start.grid_shift)
        self.tdc = Tdc(parameters.stage_s, parameters.zero_s, parameters.wrap_s, parameters.stages)
        self.logic = logic_twin.Logic(registers)
        self.start = start
        self.reference_period = parameters.reference_period_s
        self.phase = start.reference_phase % 1.0
        self.first_delta_s = first_delta_s
        self.previous_period = None
        self.pattern = None
        self.count_edges = 0
        self.prescaler = Prescaler(start.prescaler_phase)
        self.edge = 0

    def step(self):
        out = self.logic.step(self.pattern, self.count_edges)
        band = int(out["band"])
        units = units_of(int(out["fine"]))
        period = self.dco.period(band, units)

        # Place the first ring edge where a preset start asks for it
        if self.edge == 0 and self.first_delta_s is not None:
            self.phase = (-self.first_delta_s / period) % 1.0

        # Read the TDC
        delta = self.tdc.resampled(self.phase, self.previous_period or period, period)
        count = self.tdc.code(delta)
        self.pattern = self.tdc.pattern(count)

        # Advance the ring and count its edges past the prescaler's release
        following = self.phase + self.reference_period / period
        count_edges = self.prescaler.run(out["presc_en"], self.phase, following)

        record = Cycle(edge=self.edge, delta_s=delta, count=count, band=band, units=units,
                       fine_word=int(out["fine_word"]), presc_en=int(out["presc_en"]),
                       count_edges=count_edges, lock=int(out["lock"]), band_fail=int(out["band_fail"]),
                       state=int(out["state"]), gear=int(out["gear"]), code=int(out["code"]),
                       period_s=period)
        self.count_edges = count_edges
        self.previous_period = period
        self.phase = following
        self.edge += 1
        return record


# Lock from reset

# A declared lock must hold this many cycles with the reference steady
HOLD_CHECK_CYCLES = 1000
# References of the lock survey: the ring at 2.8, 3.2 and 3.6 GHz
SURVEY_REFERENCES_HZ = (3.5e8, 4e8, 4.5e8)


def at_reference(parameters, reference_hz):
    """The same blocks with another reference, so the ring locks at ratio times it."""
    if not (math.isfinite(reference_hz) and reference_hz > 0):
        raise LoopError(f"reference {reference_hz!r} Hz must be a positive number")
    return dataclasses.replace(parameters, reference_hz=float(reference_hz))


@dataclass
class LockRun:
    start: Start
    lock_edge: int | None
    band_fail: bool
    reference_period_s: float
    search_error_hz: float | None
    fall_edge: int | None = None
    cycles: list = field(default_factory=list, repr=False)

    @property
    def lock_time_s(self):
        if self.lock_edge is None:
            return math.inf
        return (self.lock_edge + RESET_LEAD) * self.reference_period_s

    @property
    def fell(self):
        """Lock fell within the cycles run past its rise."""
        return self.fall_edge is not None


def lock_from_reset(parameters, start, registers=None, cycles=LOCK_CYCLES, hold=0):
    """Run from reset release, band search included, until lock, band_fail or the cycle limit.

    With hold, the run goes on for that many cycles past the lock's rise and notes the first edge
    on which lock is low again, or band_fail rises.
    """
    loop = Loop(parameters, registers, start)
    records = []
    lock_edge = None
    fall_edge = None
    failed = False
    search_error = None
    for _ in range(cycles):
        record = loop.step()
        records.append(record)

        # Note the frequency error that the search leaves, at fine 16
        if search_error is None and record.state >= 2:
            search_error = loop.dco.frequency(record.band, FINE_UNITS // 2) - parameters.target_hz
        if lock_edge is None and record.lock:
            lock_edge = record.edge
        elif lock_edge is not None and fall_edge is None and (not record.lock or record.band_fail):
            fall_edge = record.edge
        if record.band_fail and lock_edge is None:
            failed = True
            break
        if lock_edge is not None and (record.edge >= lock_edge + hold or fall_edge is not None):
            break
    return LockRun(start=start, lock_edge=lock_edge, band_fail=failed,
                   reference_period_s=parameters.reference_period_s, search_error_hz=search_error,
                   fall_edge=fall_edge, cycles=records)


def lock_starts(count=64, seed=1, shifts=16):
    """Seeded starts: grid shifts spread over one band spacing in both signs, random phases."""
    if count < 32 or count % shifts:
        raise LoopError(f"{count} starts must be 32 or more and a multiple of {shifts}")
    generator = np.random.default_rng(seed)
    phases = generator.random((count, 2))
    grid = (np.arange(shifts) + 0.5) / shifts - 0.5
    return [Start(reference_phase=float(phases[k, 0]), prescaler_phase=float(phases[k, 1]),
                  grid_shift=float(grid[k % shifts])) for k in range(count)]


# Phase step from a preset start

def preset_registers(band, fine_units, gear="tracking", tdc_offset=TDC_OFFSET, registers=None):
    """Register reset values for preset mode at a band and fine word, over any given ones."""
    if not 0 <= band < BANDS:
        raise LoopError(f"preset band {band} outside 0 to {BANDS - 1}")
    word = int(round(fine_units * (1 << FINE_PRESET_FRACTION)))
    if not 0 <= word < FINE_UNITS << FINE_PRESET_FRACTION:
        raise LoopError(f"preset fine word {fine_units} outside 0 to {FINE_UNITS} units")
    values = dict(registers or {})
    dither = (values["control"] >> 3) & 1 if "control" in values else DITHER_RESET
    values.update(control=1 | GEARS[gear] << 1 | dither << 3, band=band, fine=word, tdc_offset=tdc_offset)
    return values


@dataclass
class PhaseStep:
    counts: np.ndarray
    codes: np.ndarray
    units: np.ndarray
    words: np.ndarray
    lock: np.ndarray
    band: int
    fine_units: float

    def entry(self, window=WINDOW):
        """First cycle from which every code stays within the window to the end of the run."""
        outside = np.nonzero(np.abs(self.codes) > window)[0]
        if outside.size == 0:
            return 0
        if outside[-1] == self.codes.size - 1:
            return None
        return int(outside[-1] + 1)


def preset_loop(parameters, first_count, gear, band=None, fine_units=None, registers=None, tdc_offset=TDC_OFFSET):
    """A loop preset at a band and fine word with edge 0 mid-code at first_count, and that band and word.

    The band and word default to those of a short fit (parameters_from_fit), else to the table's
    nearest to the target.
    """
    if not 0 <= first_count <= STAGES:
        raise LoopError(f"first count {first_count} outside 0 to {STAGES}")
    if band is None or fine_units is None:
        if {"band", "units"} <= set(parameters.dco_fit):
            band, fine_units = int(parameters.dco_fit["band"]), float(parameters.dco_fit["units"])
        else:
            band, fine_units = Dco(parameters.table_hz).nearest(parameters.target_hz)
    values = preset_registers(band, fine_units, gear, tdc_offset, registers)
    tdc = Tdc(parameters.stage_s, parameters.zero_s, parameters.wrap_s, parameters.stages)
    return Loop(parameters, values, first_delta_s=tdc.centre(first_count)), band, fine_units


def phase_step(parameters, first_count, cycles, band=None, fine_units=None, registers=None,
               tdc_offset=TDC_OFFSET, gear="tracking"):
    """Preset start whose edge 0 sits mid-code at first_count, run for a number of edges.

    The preset band and fine word default as in preset_loop. Counts are the TDC's counts and
    codes the logic's decoded codes (count - TDCos, with held saturation) of edges 0 .. cycles - 1.
    """
    if cycles < 1:
        raise LoopError("a phase step needs one cycle or more")
    loop, band, fine_units = preset_loop(parameters, first_count, gear, band, fine_units, registers, tdc_offset)

    # Step two edges more, since edge n's code is decoded on edge n + 1 and used on edge n + 2
    records = [loop.step() for _ in range(cycles + DECODE_EDGES)]
    return PhaseStep(
        counts=np.array([record.count for record in records[:cycles]]),
        codes=np.array([record.code for record in records[DECODE_EDGES:]]),
        units=np.array([record.units for record in records[:cycles]]),
        words=np.array([record.fine_word for record in records[:cycles]]),
        lock=np.array([record.lock for record in records[:cycles]]),
        band=band,
        fine_units=fine_units,
    )


def cycles_to_enter(parameters, first_count, window=WINDOW, cycles=SETTLE_CYCLES, **preset):
    """Cycles a phase step needs before its code stays within the lock window."""
    entry = phase_step(parameters, first_count, cycles, **preset).entry(window)
    if entry is None:
        raise LoopError(f"a step to count {first_count} does not settle within {cycles} cycles")
    return entry


def transistor_cycles(parameters, first_count, held=HELD_CYCLES, spare=SPARE_CYCLES, **preset):
    """Reference cycles for a transistor run of the step: entry, the held cycles and a spare."""
    return cycles_to_enter(parameters, first_count, **preset) + held + spare


# Preset starts from every phase

PRESET_GEARS = ("frequency", "acquisition", "tracking")
PRESET_LIMIT = 3000


@dataclass(frozen=True)
class PresetHold:
    """A preset start's lock: first locked edge, first edge that lost it (or raised band_fail), largest code after."""
    gear: str
    first_code: int
    lock_edge: int | None
    fall_edge: int | None
    code_error: float

    def holds(self, window=WINDOW):
        """Locks, keeps its lock, and keeps every code inside the window's edge from the lock on."""
        return self.lock_edge is not None and self.fall_edge is None and self.code_error < window


def preset_hold(parameters, first_count, gear, hold=HOLD_CHECK_CYCLES, limit=PRESET_LIMIT, registers=None,
                tdc_offset=TDC_OFFSET):
    """Preset start in the fitted band and code with edge 0 mid-code at first_count, held `hold` cycles past its lock."""
    loop, _, _ = preset_loop(parameters, first_count, gear, registers=registers, tdc_offset=tdc_offset)

    # Step to the lock, then through the hold
    lock_edge = fall_edge = None
    error = 0.0
    for _ in range(limit):
        record = loop.step()
        if lock_edge is None and record.lock:
            lock_edge = record.edge
        if lock_edge is not None:
            error = max(error, abs(record.code))
            if not record.lock or record.band_fail:
                fall_edge = record.edge
                break
            if record.edge >= lock_edge + hold:
                break
        elif record.band_fail:
            break
    return PresetHold(gear=gear, first_code=first_count - tdc_offset, lock_edge=lock_edge, fall_edge=fall_edge,
                      code_error=error)


def preset_survey(parameters, gears=PRESET_GEARS, first_counts=range(STAGES + 1), **options):
    """Preset starts from first codes of -TDCos to 32 - TDCos in each gear."""
    return [preset_hold(parameters, count, gear, **options) for gear in gears for count in first_counts]


def parameters_from_fit(band, units, kf_hz, stage_s, zero_s, corner, made_by, wrap_s=0.0,
                        reference_hz=4e8, ratio=8):
    """Parameters from a short fit: the band puts the target at `units` with kf_hz a unit.

    The other bands are placeholders, each half a fine span of period from the next, or closer
    where that would leave the frequency range, so only a preset start in the fitted band means
    anything. The band and units go in dco.fit, where phase_step finds them.
    """
    target = ratio * reference_hz
    unit = kf_hz / target ** 2
    first = 1.0 / target - units * unit
    spacing = FINE_UNITS / 2 * unit

    # Pack the placeholders closer when a steep fine gain would run band 0 out of range
    shortest = 1.05 / FREQUENCY_RANGE_HZ[1]
    if band > 0:
        spacing = min(spacing, (first - shortest) / band)
    periods = first + (np.arange(BANDS) - band) * spacing
    if spacing <= 0 or periods[0] <= 0:
        raise LoopError(f"placeholder bands below band {band} would run faster than any ring")
    table = [[1.0 / period, 1.0 / (period + FINE_UNITS * unit)] for period in periods]
    return from_json({
        "corner": corner, "made_by": made_by, "reference_hz": reference_hz, "ratio": ratio,
        "dco": {"table_hz": table, "kf_hz": kf_hz, "fit": {"band": band, "units": units}, "check": {}},
        "tdc": {"stage_s": stage_s, "zero_s": zero_s, "wrap_s": wrap_s, "stages": STAGES},
    })


# Ring drift while locked

class ScaledDco:
    """A band table whose every frequency is multiplied by one factor, set once a cycle.

    Supply and temperature are taken to move the ring's stage delay alone, so one factor,
    measured at the code nearest the target, serves every band and fine unit. The capacitor
    banks are ideal and hold their value, while the TDC stage, its offsets and the reference
    path stay at the corner's values.
    """

    def __init__(self, dco):
        self.dco = dco
        self.bands = dco.bands
        self.scale = 1.0

    def period(self, band, units):
        return self.dco.period(band, units) / self.scale

    def frequency(self, band, units):
        return 1.0 / self.period(band, units)


class ScaledLoop(Loop):
    """Loop whose ring frequency follows scale(edge) over [t_edge, t_edge+1)."""

    def __init__(self, parameters, scale, registers=None, start=Start(), first_delta_s=None):
        super().__init__(parameters, registers, start, first_delta_s)
        self.dco = ScaledDco(self.dco)
        self.scale = scale

    def step(self):
        factor = float(self.scale(self.edge))
        if not (math.isfinite(factor) and factor > 0):
            raise LoopError(f"ring scale {factor!r} at edge {self.edge} is not a positive number")
        self.dco.scale = factor
        return super().step()


@dataclass
class DriftRun:
    first_lock: int | None
    code_error: float
    lock_drops: int
    band_steps: int
    fine_min_units: float
    fine_max_units: float
    bands: tuple
    cycles: list = field(default_factory=list, repr=False)

    @property
    def held(self):
        return self.first_lock is not None and self.lock_drops == 0


def drift_run(parameters, scale, cycles, band=None, fine_units=None, registers=None, tdc_offset=TDC_OFFSET,
              gear="frequency"):
    """Preset start at the fitted code, on code 0, with the ring following scale(edge).

    The start is in the frequency gear, so the logic measures the pairs beside the band before it
    locks, as it does after a search; gear="tracking" starts locked on the preset's own steps.

    The code error is the largest decoded |code| from the first locked edge on, and a run
    that never locks reads infinite. Band steps count the band changes on edges that start
    locked, and the fine word's range is read from the first lock on.
    """
    if cycles < 1:
        raise LoopError("a drift run needs one cycle or more")
    if band is None or fine_units is None:
        if {"band", "units"} <= set(parameters.dco_fit):
            band, fine_units = int(parameters.dco_fit["band"]), float(parameters.dco_fit["units"])
        else:
            band, fine_units = Dco(parameters.table_hz).nearest(parameters.target_hz)
    values = preset_registers(band, fine_units, gear, tdc_offset, registers)
    tdc = Tdc(parameters.stage_s, parameters.zero_s, parameters.wrap_s, parameters.stages)
    loop = ScaledLoop(parameters, scale, values, first_delta_s=tdc.centre(tdc_offset))
    records = [loop.step() for _ in range(cycles)]

    # Read everything from the first locked edge on
    locks = np.array([record.lock for record in records])
    locked = np.nonzero(locks)[0]
    if locked.size == 0:
        return DriftRun(first_lock=None, code_error=math.inf, lock_drops=0, band_steps=0,
                        fine_min_units=math.nan, fine_max_units=math.nan,
                        bands=tuple(sorted({record.band for record in records})), cycles=records)
    first = int(locked[0])
    after = records[first:]
    codes = np.array([record.code for record in after])
    words = np.array([record.fine_word for record in after]) / float(1 << logic_twin.FINE_FRACTION)
    drops = int(np.count_nonzero((locks[first:-1] == 1) & (locks[first + 1:] == 0)))
    steps = sum(1 for before, now in zip(after, after[1:]) if before.lock and now.band != before.band)
    return DriftRun(first_lock=first, code_error=float(np.abs(codes).max()), lock_drops=drops, band_steps=steps,
                    fine_min_units=float(words.min()), fine_max_units=float(words.max()),
                    bands=tuple(sorted({record.band for record in after})), cycles=records)


# Disturbances from lock

# Cycles held in lock before a disturbance, and the longest run after one
LOCK_SETTLE_CYCLES = 200
DISTURBED_CYCLES = 4000
FROM_LOCK_LIMIT = 3000


@dataclass(frozen=True)
class Disturbance:
    """A reference frequency step (relative) or a jump of the ring's phase (cycles) while locked."""
    name: str
    reference_step: float = 0.0
    phase_jump: float = 0.0


DISTURBANCES = (
    Disturbance("reference_up_0p5pct", reference_step=0.005),
    Disturbance("reference_down_0p5pct", reference_step=-0.005),
    Disturbance("reference_up_2pct", reference_step=0.02),
    Disturbance("reference_down_2pct", reference_step=-0.02),
    Disturbance("phase_jump_half", phase_jump=0.5),
)


def nearest_start(parameters, registers=None, tdc_offset=TDC_OFFSET):
    """Preset register values that start the frequency gear in the band nearest the target, at fine 16."""
    band, _ = Dco(parameters.table_hz).nearest(parameters.target_hz)
    return preset_registers(band, FINE_UNITS // 2, "frequency", tdc_offset, registers)


def run_to_lock(loop, limit=FROM_LOCK_LIMIT):
    """Step a loop until lock, and return its records; a loop that does not lock is an error."""
    records = []
    for _ in range(limit):
        record = loop.step()
        records.append(record)
        if record.band_fail:
            raise LoopError(f"band_fail at edge {record.edge} before the first lock")
        if record.lock:
            return records
    raise LoopError(f"no lock in {limit} cycles from the preset start")


@dataclass
class DisturbedRun:
    disturbance: Disturbance
    lock_edge: int
    disturbed_edge: int
    held_edge: int | None
    dropped: bool
    band_fail: bool
    reference_period_s: float
    code_error: float
    cycles: list = field(default_factory=list, repr=False)

    @property
    def relock_time_s(self):
        """Time from the disturbance to the rise of the lock that then held; zero if lock never fell."""
        if self.held_edge is None or self.band_fail:
            return math.inf
        return (self.held_edge - self.disturbed_edge) * self.reference_period_s


def disturbed_run(parameters, disturbance, registers=None, start=Start(), settle=LOCK_SETTLE_CYCLES,
                  cycles=DISTURBED_CYCLES, hold=HOLD_CHECK_CYCLES):
    """Lock from a frequency-gear start in the band nearest the target, hold, then disturb.

    The run ends once a lock has held `hold` cycles past the disturbance, or after `cycles`. The
    code error is the largest |code| from the disturbance on, for reading, not a row.
    """
    loop = Loop(parameters, nearest_start(parameters, registers), start)
    records = run_to_lock(loop)
    lock_edge = records[-1].edge
    for _ in range(settle):
        records.append(loop.step())
        if not records[-1].lock:
            raise LoopError(f"lock fell at edge {records[-1].edge}, before the disturbance")

    # Move the reference or the ring's phase on the coming edge
    disturbed_edge = loop.edge
    loop.reference_period = parameters.reference_period_s / (1.0 + disturbance.reference_step)
    loop.phase += disturbance.phase_jump

    dropped = False
    failed = False
    rise = disturbed_edge
    held = None
    after = []
    for _ in range(cycles):
        record = loop.step()
        after.append(record)
        if record.band_fail:
            failed = True
            break
        if not record.lock:
            dropped = True
            rise = None
        elif rise is None:
            rise = record.edge
        if rise is not None and record.edge - rise >= hold:
            held = rise
            break
    records.extend(after)
    codes = [abs(record.code) for record in after]
    return DisturbedRun(disturbance=disturbance, lock_edge=lock_edge, disturbed_edge=disturbed_edge, held_edge=held,
                        dropped=dropped, band_fail=failed, reference_period_s=loop.reference_period,
                        code_error=float(max(codes)) if codes else math.nan, cycles=records)


# Locked band steps

# The ramp moves the lock point past the threshold at a thousandth of a unit a cycle, slow enough that
# the tracking gear follows it within about half a code, so the code error is the band step's own
BAND_STEP_RATE_UNITS = 1e-3
BAND_STEP_PAST_UNITS = 1.5


@dataclass
class BandStepRun:
    direction: int
    lock_edge: int
    band_before: int
    band_after: int
    steps: int
    drops: int
    code_error: float
    fine_units: float
    cycles: list = field(default_factory=list, repr=False)


def band_step_run(parameters, direction, registers=None, start=Start(), settle=LOCK_SETTLE_CYCLES,
                  rate=BAND_STEP_RATE_UNITS, hold=HOLD_CHECK_CYCLES, past=BAND_STEP_PAST_UNITS):
    """A locked band step from the band nearest the target, up (direction +1) or down (-1).

    The loop locks from a frequency-gear start in that band, then the ring's scale ramps at `rate`
    units a cycle until the lock point lies `past` units beyond the locked threshold (28 units up, 4
    down), and holds for `hold` cycles. A ring made faster by s holds the locked period with the
    table's period s times longer, so the final scale is the ratio of the table's periods at the two
    lock points. The code error is the largest |code| from the end of the settle to the end of the run.
    """
    if direction not in (1, -1):
        raise LoopError(f"direction {direction!r} must be +1 or -1")
    ramp = {"edge": None, "cycles": 1, "last": 1.0}

    def scale(edge):
        if ramp["edge"] is None:
            return 1.0
        share = min(max((edge - ramp["edge"]) / ramp["cycles"], 0.0), 1.0)
        return 1.0 + (ramp["last"] - 1.0) * share

    loop = ScaledLoop(parameters, scale, nearest_start(parameters, registers), start)
    records = run_to_lock(loop)
    lock_edge = records[-1].edge
    for _ in range(settle):
        records.append(loop.step())
        if not records[-1].lock:
            raise LoopError(f"lock fell at edge {records[-1].edge}, before the ramp")
    band = records[-1].band
    units = records[-1].fine_word / float(1 << logic_twin.FINE_FRACTION)
    threshold = (logic_twin.Sequencer.STEP_UP_ABOVE if direction > 0
                 else logic_twin.Sequencer.STEP_DOWN_BELOW) / float(1 << logic_twin.FINE_FRACTION)
    target = threshold + direction * past
    table = loop.dco.dco
    ramp.update(edge=loop.edge, cycles=max(1, math.ceil(abs(target - units) / rate)),
                last=table.period(band, min(max(target, 0.0), FINE_UNITS)) / table.period(band, units))

    after = [loop.step() for _ in range(ramp["cycles"] + hold)]
    records.extend(after)
    steps = sum(1 for before, now in zip(after, after[1:]) if now.band != before.band)
    drops = sum(1 for before, now in zip(after, after[1:]) if before.lock and not now.lock)
    return BandStepRun(direction=direction, lock_edge=lock_edge, band_before=band, band_after=after[-1].band,
                       steps=steps, drops=drops, code_error=float(max(abs(record.code) for record in after)),
                       fine_units=units, cycles=records)
