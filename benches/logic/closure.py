"""Analog side of the logic bench"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import logic as twin_logic  # noqa: E402
from model import parameters as model_parameters  # noqa: E402
from model.dco import Dco  # noqa: E402
from model.tdc import Tdc  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
EXAMPLE = "model_example.json"
RATIO = 8
UNITS = 32
STAGES = 32
FINE_MIDDLE = 16
EVEN_TAPS = 0x55555555


class BenchError(RuntimeError):
    pass


def parameter_files(folder=CASES, corners=CORNERS):
    """Parameter file of each corner, with the hand-made example standing in where a corner has none.

    A corner's file is model_tt.json or model_tt_<supply and temperature>.json, and two of them
    for one corner are an error.
    """
    folder = Path(folder)
    example = folder / EXAMPLE
    chosen = {}
    for corner in corners:
        fitted = sorted(set(folder.glob(f"model_{corner}.json")) | set(folder.glob(f"model_{corner}_*.json")))
        if len(fitted) > 1:
            raise BenchError(f"corner {corner} has {len(fitted)} parameter files: "
                             + ", ".join(path.name for path in fitted))
        if fitted:
            chosen[corner] = (fitted[0], False)
        elif example.is_file():
            chosen[corner] = (example, True)
        else:
            raise BenchError(f"no parameter file for corner {corner} in {folder}, and no {EXAMPLE}")
    return chosen


def load_parameters(path):
    """A corner's fitted parameters; a missing or garbled file raises."""
    try:
        return model_parameters.load(path)
    except model_parameters.ParameterError as error:
        raise BenchError(str(error)) from None


def raw_pattern(pattern):
    """TDC pattern as the chain's taps give it before alternate taps are inverted."""
    return (pattern ^ EVEN_TAPS) & ((1 << STAGES) - 1)


class Ring:
    """Ring phase and TDC of one case, stepped a reference cycle at a time.

    The phase counts ring cycles with a rising edge of phase 0 at each integer, taken at the
    reference edge that starts the cycle. The band and units set on that edge hold the period
    until the next one.
    """

    def __init__(self, case):
        parameters = load_parameters(case["parameters"])
        self.dco = Dco(parameters.table_hz, case.get("grid_shift", 0.0))
        self.tdc = Tdc(parameters.stage_s, parameters.zero_s, parameters.wrap_s, parameters.stages)
        self.reference_hz = case["reference_hz"]
        self.phase = case["start_phase"]
        self.previous_period = None
        self.scale = 1.0
        self.ramp = None

    def cycle(self, band, units):
        """TDC pattern of this reference edge and the ring's rising edges up to the next one."""
        self.follow_ramp()
        period = self.dco.period(band, units) / self.scale
        delta = self.tdc.resampled(self.phase, self.previous_period or period, period)
        pattern = self.tdc.pattern(self.tdc.code(delta))
        following = self.phase + 1 / (self.reference_hz * period)
        edges = ring_edges(self.phase, following)
        self.phase = following
        self.previous_period = period
        return pattern, edges

    def jump(self, cycles):
        self.phase += cycles

    def change_reference(self, share):
        """Move the reference frequency by a share of itself from the coming cycle on."""
        if not (math.isfinite(share) and share > -1):
            raise BenchError(f"reference step {share!r} must be a number above -1")
        self.reference_hz *= 1 + share

    def ramp_scale(self, last, cycles):
        """Divide the ring's periods by a scale that moves evenly to last over the coming cycles.

        The first cycle runs at the present scale and cycle number `cycles` reaches last, as
        ScaledLoop's scale(edge) does in the loop model.
        """
        if not (math.isfinite(last) and last > 0):
            raise BenchError(f"ring scale {last!r} must be a positive number")
        if cycles < 1:
            raise BenchError(f"a ramp needs one cycle or more, not {cycles}")
        self.ramp = dict(first=self.scale, last=last, cycles=cycles, done=0)

    def follow_ramp(self):
        if self.ramp is None:
            return
        ramp = self.ramp
        share = min(ramp["done"] / ramp["cycles"], 1.0)
        self.scale = ramp["first"] + (ramp["last"] - ramp["first"]) * share
        ramp["done"] += 1


def make_twin(case):
    return twin_logic.Logic(case.get("registers"))


def twin_view(twin, outputs):
    """The twin's values under the names that the bench reads from the RTL."""
    return dict(band=outputs["band"], fine=outputs["fine"], presc_en=outputs["presc_en"], lock=outputs["lock"],
                band_fail=outputs["band_fail"], fine_now=twin.read(0xA), status=twin.read(0x9))


class Prescaler:
    """Divide-by-8 held in reset while its enable is low, counting ring rising edges."""

    def __init__(self):
        self.edges = 0

    def cycle(self, enabled, ring_edges):
        """Output rising edges in one reference cycle that brings ring_edges rising edges of the ring."""
        if ring_edges < 0:
            raise BenchError(f"negative ring edge count {ring_edges}")
        if not enabled:
            self.edges = 0
            return 0
        before = self.edges // RATIO
        self.edges += ring_edges
        return self.edges // RATIO - before


def ring_edges(phase_before, phase_after):
    """Rising edges of ring phase 0 in (before, after], phases in ring cycles with an edge at each integer."""
    if phase_after < phase_before:
        raise BenchError("the ring phase ran backwards")
    return math.floor(phase_after) - math.floor(phase_before)


def pulse_times(count, start_ps, span_ps):
    """Even spacing of count pulses inside one reference period, as offsets in ps from its rising edge."""
    if count < 0:
        raise BenchError(f"negative pulse count {count}")
    if count == 0:
        return []
    spacing = span_ps / count
    if spacing < 2:
        raise BenchError(f"{count} count pulses do not fit in {span_ps} ps")
    return [int(start_ps + index * spacing) for index in range(count)]


# Register fields by address and mask
FIELDS = (
    (0x0, 0x0001), (0x0, 0x0006), (0x0, 0x0008),
    (0x1, 0x003F), (0x2, 0xFFFF), (0x3, 0x003F),
    (0x4, 0x0007), (0x4, 0x0070),
    (0x5, 0x000F), (0x5, 0x00F0), (0x5, 0x0F00), (0x5, 0xF000),
    (0x6, 0x000F), (0x6, 0x00F0), (0x6, 0x0F00),
    (0x7, 0x000F), (0x8, 0xFFFF),
)
FIELD_LIMITS = {(0x0, 0x0006): (0, 2), (0x3, 0x003F): (4, 20), (0x4, 0x0007): (0, 4), (0x4, 0x0070): (0, 4),
                (0x7, 0x000F): (1, 15), (0x8, 0xFFFF): (0x4000, 0xC000)}
UNIT = 1 << 11


def field_value(registers, address, mask):
    shift = (mask & -mask).bit_length() - 1
    return (registers[address] & mask) >> shift, shift


def field_writes(registers):
    """A legal new value of every field, one step from the present one."""
    writes = []
    for address, mask in FIELDS:
        present, shift = field_value(registers, address, mask)
        low, high = FIELD_LIMITS.get((address, mask), (0, mask >> shift))
        step = UNIT if mask == 0xFFFF else 1
        value = present + step if present + step <= high else present - step
        if not low <= value <= high:
            raise BenchError(f"no legal neighbour of 0x{present:x} in field 0x{mask:04x} of 0x{address:x}")
        writes.append((address, mask, value << shift))
    return writes


def write_sequence(registers, band, fine):
    """Writes that change every field and put it back, as (address, data) pairs in order.

    The band and fine presets take the live band and fine word before the control fields
    change, because a control write restarts the loop and preset mode starts from them.
    """
    presets = {0x1: band if band != registers[0x1] else band ^ 1,
               0x2: fine if fine != registers[0x2] else fine ^ UNIT}
    sequence = [(address, value) for address, value in presets.items()]
    for address, mask, value in field_writes(registers):
        if address in presets:
            continue
        sequence.append((address, (registers[address] & ~mask) | value))
        sequence.append((address, registers[address]))
    control = [pair for pair in sequence if pair[0] == 0x0]
    others = [pair for pair in sequence if pair[0] not in (0x0, 0x1, 0x2)]
    restore = [(address, registers[address]) for address in presets]
    return sequence[:len(presets)] + control + restore + others


def refused_writes():
    """Writes that must be refused: out of range, outside the fields, or to a read-only register."""
    return [
        (0x3, 0x0000), (0x3, 0x0003), (0x3, 0x0015), (0x3, 0x0020),
        (0x8, 0x3FFF), (0x8, 0xC001),
        (0x4, 0x0005), (0x4, 0x0050), (0x4, 0x0008),
        (0x7, 0x0000),
        (0x0, 0x000E), (0x0, 0x0010),
        (0x1, 0x0040),
        (0xA, 0x1234), (0xB, 0x1234), (0xC, 0x0100),
    ]


# Locked band steps

# Locked, the band steps up past 28 fine units and down below 4
STEP_UP_UNITS = 28
STEP_DOWN_UNITS = 4
RAMP_RATE_UNITS = 1e-3
RAMP_PAST_UNITS = 1.5


def band_step_ramp(dco, band, units, direction, rate=RAMP_RATE_UNITS, past=RAMP_PAST_UNITS):
    """Ring scale and ramp cycles that move a band's lock point from units to past units beyond
    the locked threshold, up (direction +1) or down (-1), at rate units a cycle.

    A ring made faster by s holds a period with the table's period s times longer, so the scale
    is the ratio of the table's periods at the two lock points.
    """
    if direction not in (1, -1):
        raise BenchError(f"direction {direction!r} must be +1 or -1")
    target = (STEP_UP_UNITS if direction > 0 else STEP_DOWN_UNITS) + direction * past
    if not 0 <= target <= UNITS:
        raise BenchError(f"lock point {target} outside the fine range")
    if not 0 <= units <= UNITS or (target - units) * direction <= 0:
        raise BenchError(f"a lock point at {units} units cannot ramp to {target}")
    last = dco.period(band, target) / dco.period(band, units)
    return last, max(1, math.ceil(abs(target - units) / rate))


def measured_step(steps, pairs, band, up):
    """Quarter units that a locked step from band takes, from the step and pair registers (0xB, 0xC),
    or None for a pair that was not measured."""
    step_up, step_down = steps & 0xFF, (steps >> 8) & 0xFF
    centre, up_valid, down_valid = pairs & 0x3F, (pairs >> 8) & 1, (pairs >> 9) & 1
    lower = band if up else band - 1
    if lower == centre and up_valid:
        return step_up
    if lower == centre - 1 and down_valid:
        return step_down
    return None


# Case plan

# A declared lock holds this long, and a disturbance comes after a shorter hold
HELD_CYCLES = 1000
SETTLE_CYCLES = 200
RAMP_HOLD_CYCLES = 300
# References that put the ring at 2.8 and 3.6 GHz
SURVEY_REFERENCES_HZ = (3.5e8, 4.5e8)
REFERENCE_STEPS = (("tt", 0.02), ("tt", -0.02), ("ff", 0.005))
TDC_OFFSET_ENDS = (4, 20)


def range_ends(dco):
    """Lowest and highest frequency that the bank reaches."""
    bands = range(dco.bands)
    return (min(dco.frequency(band, UNITS) for band in bands), max(dco.frequency(band, 0) for band in bands))


def end_bands(dco):
    """Slowest and fastest band by their middle frequency."""
    middles = [dco.frequency(band, FINE_MIDDLE) for band in range(dco.bands)]
    return middles.index(min(middles)), middles.index(max(middles))


def plan(files, corners):
    """Every case of the bench, with the reset values that each build needs."""
    cases = []
    builds = {"reset": {}}
    dcos = {corner: Dco(parameters.table_hz) for corner, parameters in corners.items()}

    def add(name, corner, check, reference_hz=None, group="reset", **settings):
        case = dict(name=name, corner=corner, check=check, group=group, parameters=str(files[corner][0]),
                    reference_hz=float(reference_hz or corners[corner].reference_hz),
                    start_phase=(len(cases) * 0.618034) % 1.0, limit_cycles=2400)
        case.update(settings)
        cases.append(case)

    # Lock from reset at each corner
    for corner in corners:
        add(f"lock_{corner}", corner, "lock", hold_cycles=HELD_CYCLES)

    # Put the reference outside every band
    lowest, highest = range_ends(dcos["tt"])
    add("outside_below", "tt", "band_fail", 0.9 * lowest / RATIO)
    add("outside_above", "tt", "band_fail", 1.1 * highest / RATIO)

    # Step just beyond each end of the range
    lowest, highest = range_ends(dcos["ff"])
    for percent in (0.5, 1, 2):
        label = f"{percent:g}".replace(".", "p")
        add(f"below_range_{label}pct_ff", "ff", "band_fail", (1 - percent / 100) * lowest / RATIO)
        add(f"above_range_{label}pct_ff", "ff", "band_fail", (1 + percent / 100) * highest / RATIO)

    # Move the band grid by half a spacing
    add("shifted_grid_ff", "ff", "lock", grid_shift=0.5)

    # Start half a spacing fast and slow of the preset band
    for corner in ("ss", "ff"):
        dco = dcos[corner]
        band, _ = dco.nearest(corners[corner].target_hz)
        middle = dco.frequency(band, FINE_MIDDLE)
        half = dco.spacing_hz(band) / 2
        group = f"preset_{corner}"
        registers = {"control": 0x1 | 0x8, "band": band, "fine": FINE_MIDDLE << 11}
        builds[group] = {f"RESET_{name.upper()}": value for name, value in registers.items()}
        add(f"start_fast_{corner}", corner, "lock", (middle - half) / RATIO, group=group, registers=registers)
        add(f"start_slow_{corner}", corner, "lock", (middle + half) / RATIO, group=group, registers=registers)

    # Put the seventh or ninth multiple in an end band
    dco = dcos["tt"]
    slowest, fastest = end_bands(dco)
    add("ninth_in_bottom_band", "tt", "band_fail", dco.frequency(slowest, FINE_MIDDLE) / 9)
    add("seventh_in_top_band", "tt", "band_fail", dco.frequency(fastest, FINE_MIDDLE) / 7)

    # Feed raw taps at each corner
    for corner in corners:
        add(f"raw_taps_{corner}", corner, "no_lock", raw_taps=True, limit_cycles=1600)

    # Jump the phase, reset in the search and use the registers
    add("phase_jump", "tt", "phase_jump")
    add("reset_in_search", "tt", "reset_in_search", reset_cycle=100)
    add("register_writes", "tt", "register_writes")
    add("refused_writes", "tt", "refused_writes")

    # Lock with the ring at 2.8 and 3.6 GHz and hold
    for reference_hz in SURVEY_REFERENCES_HZ:
        for corner in corners:
            add(f"lock_{reference_hz / 1e6:.0f}mhz_{corner}", corner, "lock", reference_hz,
                hold_cycles=HELD_CYCLES)

    # Step the reference while locked
    for corner, share in REFERENCE_STEPS:
        label = f"{'up' if share > 0 else 'down'}_{abs(share) * 100:g}".replace(".", "p")
        add(f"reference_{label}pct_{corner}", corner, "reference_step", reference_step=share,
            settle_cycles=SETTLE_CYCLES, hold_cycles=HELD_CYCLES)

    # Ramp the ring through a locked band step each way
    for direction, label in ((1, "up"), (-1, "down")):
        add(f"band_step_{label}_tt", "tt", "band_step", direction=direction, settle_cycles=SETTLE_CYCLES,
            hold_cycles=RAMP_HOLD_CYCLES)

    # Lock at each end of the tdc_offset range
    for offset in TDC_OFFSET_ENDS:
        group = f"offset_{offset}"
        registers = {"tdc_offset": offset}
        builds[group] = {"RESET_TDC_OFFSET": offset}
        for corner in corners:
            add(f"lock_offset_{offset}_{corner}", corner, "lock", group=group, registers=registers,
                hold_cycles=HELD_CYCLES)
    return dict(cases=cases, builds=builds)
