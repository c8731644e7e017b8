"""Logic bench cases"""

import json
import os
import time
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

import closure

# The simulated reference period stays at 2.5 ns for every case, because the ring keeps the case's own
# reference period in physical time and the logic sees only edges.
PERIOD_PS = 2500
SETTLE_PS = 100
RELEASE_LEAD_PS = 625
PULSE_START_PS = 250
PULSE_SPAN_PS = 2000
PULSE_WIDTH_PS = 60
LOCK_LIMIT_S = 3e-6
HOLD_CYCLES = 64
# A locked band step moves the fine word by the measured step, plus one cycle's tracking update
STEP_TOLERANCE_UNITS = 0.25

CONFIGURATION = range(0x0, 0x9)
LOCK_WINDOW = 0x7
STATUS = 0x9
FINE_NOW = 0xA
PAIR_STEPS = 0xB
PAIR_BAND = 0xC
REFUSED = 1 << 2

STATE_RESET = 0
STATE_SEARCH = 1
STATE_FREQUENCY = 2
STATE_FAILED = 6
STATE_MEASURE = 7


class Loop:
    """RTL, twin and ring stepped together, one reference cycle a step."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.ring = closure.Ring(case)
        self.prescaler = closure.Prescaler()
        self.raw = case.get("raw_taps", False)
        self.twin = None
        self.cycle = 0
        self.pattern = 0
        self.pulses = 0
        self.pending_write = None
        self.mismatch_cycles = 0
        self.first_mismatch = None
        self.state = {}

    def idle(self):
        self.dut.cfg_we.value = 0
        self.dut.cfg_addr.value = FINE_NOW
        self.dut.cfg_wdata.value = 0

    async def start(self):
        """Hold reset across two reference edges and release it a quarter period before edge 0."""
        self.dut.rst_n.value = 0
        self.idle()
        self.dut.count_clk.value = 0
        await RisingEdge(self.dut.ref_clk)
        await RisingEdge(self.dut.ref_clk)
        await Timer(PERIOD_PS - RELEASE_LEAD_PS, "ps")
        self.dut.rst_n.value = 1

        # Start the twin and the prescaler with no capture and no count
        self.twin = closure.make_twin(self.case)
        self.prescaler = closure.Prescaler()
        self.pattern = None
        self.pulses = 0
        self.pending_write = None
        self.cycle = -1

    async def read(self, address):
        self.dut.cfg_addr.value = address
        await Timer(1, "ps")
        value = self.dut.cfg_rdata.value
        if not value.is_resolvable:
            raise closure.BenchError(f"cfg_rdata at 0x{address:x} is {value} in cycle {self.cycle}")
        return int(value)

    async def sample(self):
        """Read the RTL's outputs and the two live registers."""
        state = {}
        for name in ("band", "fine", "presc_en", "lock", "band_fail"):
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise closure.BenchError(f"{name} is {value} in cycle {self.cycle}")
            state[name] = int(value)
        state["units"] = bin(state["fine"]).count("1")
        state["fine_now"] = await self.read(FINE_NOW)
        state["status"] = await self.read(STATUS)
        state["state"] = (state["status"] >> 4) & 0x7
        self.dut.cfg_addr.value = FINE_NOW
        self.state = state
        return state

    def compare(self, outputs):
        """Hold the RTL against the twin on this edge; keep the first difference."""
        expected = closure.twin_view(self.twin, outputs)
        differences = [f"{name} {self.state[name]} against {value}"
                       for name, value in expected.items() if self.state[name] != value]
        if differences:
            self.mismatch_cycles += 1
            if self.first_mismatch is None:
                self.first_mismatch = f"cycle {self.cycle}: RTL against twin, " + ", ".join(differences)

    def prepare(self):
        """Step the ring over the coming reference period and drive the TDC and the count clock."""
        pattern, edges = self.ring.cycle(self.state["band"], self.state["units"])
        self.pattern = closure.raw_pattern(pattern) if self.raw else pattern
        self.dut.tdc_q.value = self.pattern
        self.pulses = self.prescaler.cycle(bool(self.state["presc_en"]), edges)

        # Spread the count pulses over the period rather than at their ring edges, since the counter
        # is read only after presc_en has fallen
        if self.pulses:
            cocotb.start_soon(self.pulse(closure.pulse_times(self.pulses, PULSE_START_PS, PULSE_SPAN_PS)))

    async def pulse(self, offsets):
        now = 0
        for offset in offsets:
            await Timer(offset - now, "ps")
            self.dut.count_clk.value = 1
            await Timer(PULSE_WIDTH_PS, "ps")
            self.dut.count_clk.value = 0
            now = offset + PULSE_WIDTH_PS

    async def step(self, write=None):
        """One reference edge: compare with the twin, then set up the next period."""
        self.prepare_bus(write)
        await RisingEdge(self.dut.ref_clk)
        await Timer(SETTLE_PS, "ps")
        self.cycle += 1
        self.idle()

        # Step the twin on the same inputs
        if self.pending_write is not None:
            self.twin.write(*self.pending_write)
            self.pending_write = None
        outputs = self.twin.step(self.pattern, self.pulses)
        await self.sample()
        self.compare(outputs)

        # Take the code that this edge used from the twin, since the twin is held to the RTL on every edge
        self.state["code"] = outputs["code"]

        self.prepare()
        return self.state

    def prepare_bus(self, write):
        if write is None:
            return
        address, data = write
        self.dut.cfg_we.value = 1
        self.dut.cfg_addr.value = address
        self.dut.cfg_wdata.value = data
        self.pending_write = (address, data)

    async def run_until(self, condition, limit):
        """Step until condition(state) holds; return the cycle or None after limit cycles."""
        for _ in range(limit):
            state = await self.step()
            if condition(state):
                return self.cycle
        return None

    async def registers(self):
        """Configuration registers as the RTL reads them, each checked against the twin."""
        values = {}
        for address in CONFIGURATION:
            values[address] = await self.read(address)
            expected = self.twin.read(address)
            if values[address] != expected:
                raise CheckFailed(f"register 0x{address:x} reads 0x{values[address]:04x}, "
                                  f"the twin 0x{expected:04x}")
        self.dut.cfg_addr.value = FINE_NOW
        return values

    async def pair_registers(self):
        """Measured pair steps and pair band as the RTL reads them, checked against the twin."""
        values = []
        for address in (PAIR_STEPS, PAIR_BAND):
            value = await self.read(address)
            expected = self.twin.read(address)
            if value != expected:
                raise CheckFailed(f"register 0x{address:x} reads 0x{value:04x}, the twin 0x{expected:04x}")
            values.append(value)
        self.dut.cfg_addr.value = FINE_NOW
        return tuple(values)

    def lock_time(self, cycle):
        """Time from reset release to an edge."""
        return (cycle + RELEASE_LEAD_PS / PERIOD_PS) / self.ring.reference_hz

    def twin_note(self):
        if self.first_mismatch is None:
            return None
        return f"{self.mismatch_cycles} cycles differ from the twin, first at {self.first_mismatch}"


class CheckFailed(Exception):
    pass


# Cases

def cycles_within(loop, seconds=LOCK_LIMIT_S):
    """Reference cycles that fit in a time from reset release."""
    return int(seconds * loop.ring.reference_hz - RELEASE_LEAD_PS / PERIOD_PS) + 1


async def lock_from_reset(loop, hold=None):
    """Lock within 3 us of reset, hold it, and run eight ring cycles a reference cycle."""
    hold = hold or loop.case.get("hold_cycles", HOLD_CYCLES)
    limit = cycles_within(loop)
    locked = await loop.run_until(lambda state: state["lock"] or state["band_fail"], limit)
    if locked is None:
        raise CheckFailed(f"no lock in {limit} cycles ({LOCK_LIMIT_S * 1e6:g} us), "
                          f"state {loop.state['state']}, band {loop.state['band']}")
    if loop.state["band_fail"]:
        raise CheckFailed(f"band_fail in cycle {locked} instead of lock")
    start = loop.ring.phase
    for _ in range(hold):
        state = await loop.step()
        if not state["lock"] or state["band_fail"]:
            raise CheckFailed(f"lock at {loop.lock_time(locked) * 1e6:.3f} us dropped in cycle {loop.cycle}")
    ring_cycles = loop.ring.phase - start
    if abs(ring_cycles - closure.RATIO * hold) > 1:
        raise CheckFailed(f"{ring_cycles:.2f} ring cycles in {hold} locked reference cycles")

    # Read back the reset values and the measured pairs
    await loop.registers()
    await loop.pair_registers()
    return locked, (f"lock at {loop.lock_time(locked) * 1e6:.3f} us in band {loop.state['band']}, "
                    f"held {hold} cycles at {ring_cycles / hold:.4f} ring cycles a reference cycle")


async def ends_in_band_fail(loop):
    """band_fail within the case's limit, and lock never."""
    limit = loop.case["limit_cycles"]
    ended = await loop.run_until(lambda state: state["band_fail"] or state["lock"], limit)
    if ended is None:
        raise CheckFailed(f"neither band_fail nor lock in {limit} cycles, state {loop.state['state']}, "
                          f"band {loop.state['band']}, fine {loop.state['fine_now'] / 2048:.3f}")
    if loop.state["lock"]:
        raise CheckFailed(f"lock in cycle {ended} in band {loop.state['band']}")
    for _ in range(16):
        state = await loop.step()
        if not state["band_fail"] or state["lock"]:
            raise CheckFailed(f"band_fail from cycle {ended} did not hold")
    return ended, f"band_fail in cycle {ended} ({loop.lock_time(ended) * 1e6:.3f} us) in band {loop.state['band']}"


async def never_locks(loop):
    """No lock over the case's limit; band_fail may end it."""
    limit = loop.case["limit_cycles"]
    ended = await loop.run_until(lambda state: state["band_fail"] or state["lock"], limit)
    if ended is not None and loop.state["lock"]:
        raise CheckFailed(f"lock in cycle {ended} in band {loop.state['band']}")
    if ended is None:
        return limit, f"no lock in {limit} cycles, state {loop.state['state']}"
    return ended, f"band_fail in cycle {ended}, no lock"


def relock_path(states):
    """Path of a relock, failing one that skipped the frequency gear or the pair measure after it, or
    passed reset, search or band_fail."""
    wrong = sorted(set(states) & {STATE_RESET, STATE_SEARCH, STATE_FAILED})
    if wrong:
        raise CheckFailed(f"the relock passed state {', '.join(map(str, wrong))}")
    if STATE_FREQUENCY not in states or STATE_MEASURE not in states[states.index(STATE_FREQUENCY):]:
        raise CheckFailed(f"the relock missed the frequency gear or the pair measure, states {path(states)}")
    return path(states)


def path(states):
    """States in the order first entered, each change once."""
    changes = [state for index, state in enumerate(states) if index == 0 or state != states[index - 1]]
    return " ".join(map(str, changes))


async def phase_jump(loop):
    """Lose lock on a jump of half a ring period, then lock again through the frequency gear."""
    locked, _ = await lock_from_reset(loop)
    loop.ring.jump(0.5)
    jumped = loop.cycle
    lost = await loop.run_until(lambda state: not state["lock"], 32)
    if lost is None:
        raise CheckFailed("lock held through a jump of half a period")
    states = [loop.state["state"]]
    again = await relock(loop, "the jump", states)
    return again, (f"lock at {loop.lock_time(locked) * 1e6:.3f} us, lost {lost - jumped} cycles after the "
                   f"jump, back {again - jumped} cycles after it through states {relock_path(states)}")


async def reference_step(loop):
    """Step the reference while locked; lock back within 3 us of the step and hold, never band_fail."""
    share = loop.case["reference_step"]
    hold = loop.case["hold_cycles"]
    await lock_from_reset(loop, loop.case["settle_cycles"])

    # Move the reference from the period after the coming edge on
    loop.ring.change_reference(share)
    stepped = loop.cycle + 1
    latest = stepped + int(LOCK_LIMIT_S * loop.ring.reference_hz)
    rise = stepped
    lost = None
    states = []
    while rise is None or loop.cycle - rise < hold:
        if rise is None and loop.cycle >= latest:
            raise CheckFailed(f"no lock held {hold} cycles from within {LOCK_LIMIT_S * 1e6:g} us of the "
                              f"step, states {path(states)}")
        state = await loop.step()
        if state["band_fail"]:
            raise CheckFailed(f"band_fail in cycle {loop.cycle}, {loop.cycle - stepped} cycles after the step")
        if not state["lock"]:
            lost = lost or loop.cycle
            rise = None
            states.append(state["state"])
        elif rise is None:
            rise = loop.cycle

    # Time the relock at the new reference
    what = f"{share * 100:+g}% step"
    if lost is None:
        return rise, f"lock held through the {what} and {hold} cycles past it in band {loop.state['band']}"
    back = (rise - stepped) / loop.ring.reference_hz
    return rise, (f"lock lost {lost - stepped} cycles after the {what}, back at {back * 1e6:.3f} us through "
                  f"states {relock_path(states)}, held {hold} cycles in band {loop.state['band']}")


async def band_step(loop):
    """Ramp the ring slowly through one locked band step, with lock held and the code in the window."""
    direction = loop.case["direction"]
    up = direction > 0
    await lock_from_reset(loop, loop.case["settle_cycles"])
    window = (await loop.registers())[LOCK_WINDOW]
    steps, pairs = await loop.pair_registers()

    # Ramp the lock point 1.5 units past the locked threshold, then hold
    band, word = loop.state["band"], loop.state["fine_now"]
    last, cycles = closure.band_step_ramp(loop.ring.dco, band, word / closure.UNIT, direction)
    loop.ring.ramp_scale(loop.ring.scale * last, cycles)
    started = loop.cycle
    largest = abs(loop.state["code"])
    changes = []
    for _ in range(cycles + loop.case["hold_cycles"]):
        before = loop.state
        state = await loop.step()
        if not state["lock"] or state["band_fail"]:
            raise CheckFailed(f"lock fell in cycle {loop.cycle}, {loop.cycle - started} cycles into the ramp, "
                              f"band {state['band']}, fine {state['fine_now'] / closure.UNIT:.3f}")
        largest = max(largest, abs(state["code"]))
        if state["band"] != before["band"]:
            changes.append((loop.cycle, before["band"], state["band"], before["fine_now"], state["fine_now"]))

    # Check one step of one band, by the measured pair's step
    if len(changes) != 1:
        raise CheckFailed(f"{len(changes)} band changes while locked, bands "
                          + ", ".join(f"{old} to {new} in cycle {cycle}" for cycle, old, new, _, _ in changes))
    cycle, old, new, word_before, word_after = changes[0]
    if new != old + direction:
        raise CheckFailed(f"band {old} went to {new} in cycle {cycle}, not one band {'up' if up else 'down'}")
    quarters = closure.measured_step(steps, pairs, old, up)
    if quarters is None:
        raise CheckFailed(f"band {old} stepped {'up' if up else 'down'} on a pair that was not measured "
                          f"(0x{steps:04x}, 0x{pairs:04x})")
    moved = (word_after - word_before) / closure.UNIT
    if abs(moved + direction * quarters / 4) > STEP_TOLERANCE_UNITS:
        raise CheckFailed(f"the band step moved the fine word {moved:+.3f} units, the measured step is "
                          f"{quarters / 4:.2f}")
    if largest > window:
        raise CheckFailed(f"|code| reached {largest}, outside the lock window of {window}")
    return cycle, (f"band {old} to {new} {cycle - started} cycles into a {cycles}-cycle ramp, fine word moved "
                   f"{moved:+.3f} units on a measured {quarters / 4:.2f}, |code| at most {largest}, lock held")


async def reset_in_search(loop):
    """Reset in the middle of band search, then lock from the second release."""
    cycles = loop.case["reset_cycle"]
    for _ in range(cycles):
        await loop.step()
    if loop.state["state"] != STATE_SEARCH:
        raise CheckFailed(f"state {loop.state['state']} in cycle {cycles}, not band search")
    await loop.start()
    locked, detail = await lock_from_reset(loop)
    return locked, f"reset in cycle {cycles} of the search, then {detail}"


async def relock(loop, after, states=None):
    """Wait for lock again, if a write or a jump dropped it, noting the states on the way."""
    if loop.state["lock"]:
        return loop.cycle

    def back(state):
        if states is not None and not state["lock"]:
            states.append(state["state"])
        return state["lock"] or state["band_fail"]

    again = await loop.run_until(back, cycles_within(loop))
    if again is None or loop.state["band_fail"]:
        raise CheckFailed(f"no lock within {LOCK_LIMIT_S * 1e6:g} us after {after}, state {loop.state['state']}")
    return again


async def register_writes(loop):
    """Write every field while locked, read it back, put it back, and keep the loop locking."""
    await lock_from_reset(loop)
    original = await loop.registers()
    sequence = closure.write_sequence(original, loop.state["band"], loop.state["fine_now"])
    relocks = 0
    for address, data in sequence:
        what = f"a write of 0x{data:04x} to 0x{address:x}"
        if not loop.state["lock"]:
            await relock(loop, what)
            relocks += 1
        await loop.step(write=(address, data))
        values = await loop.registers()
        if values[address] != data:
            raise CheckFailed(f"register 0x{address:x} reads 0x{values[address]:04x} after {what}")
        if loop.state["status"] & REFUSED:
            raise CheckFailed(f"{what} was refused")
        for _ in range(8):
            state = await loop.step()
            if state["band_fail"]:
                raise CheckFailed(f"band_fail after {what}")
    await relock(loop, "the last write")
    if await loop.registers() != original:
        raise CheckFailed("registers differ from their first values after the writes")
    return loop.cycle, (f"{len(sequence)} writes over {len(closure.FIELDS)} fields read back, "
                        f"lock regained {relocks} times")


async def refused_writes(loop):
    """Refuse out-of-range writes, flag them and change nothing."""
    await lock_from_reset(loop)
    refused = closure.refused_writes()
    for address, data in refused:
        what = f"write of 0x{data:04x} to 0x{address:x}"
        before = await loop.registers()
        await loop.step(write=(address, data))
        after = await loop.registers()
        if not loop.state["status"] & REFUSED:
            raise CheckFailed(f"{what} not flagged")
        if after != before:
            changed = [f"0x{key:x}" for key in before if before[key] != after[key]]
            raise CheckFailed(f"{what} changed {', '.join(changed)}")
        if not loop.state["lock"]:
            raise CheckFailed(f"lock dropped after the {what}")

        # Clear the flag
        await loop.step(write=(STATUS, REFUSED))
        if loop.state["status"] & REFUSED:
            raise CheckFailed(f"status[2] did not clear after the {what}")
    return loop.cycle, f"{len(refused)} writes refused and flagged, nothing else changed, lock held"


CHECKS = {
    "lock": lock_from_reset,
    "band_fail": ends_in_band_fail,
    "no_lock": never_locks,
    "phase_jump": phase_jump,
    "reset_in_search": reset_in_search,
    "register_writes": register_writes,
    "refused_writes": refused_writes,
    "reference_step": reference_step,
    "band_step": band_step,
}


def record(path, entry):
    with open(path, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


@cocotb.test()
async def cases(dut):
    plan = json.loads(Path(os.environ["JUJUBE_LOGIC_PLAN"]).read_text())
    group = os.environ["JUJUBE_LOGIC_GROUP"]
    results = os.environ["JUJUBE_LOGIC_RESULTS"]
    cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, "ps").start())

    for case in plan["cases"]:
        if case["group"] != group:
            continue
        started = time.process_time()
        entry = dict(name=case["name"])
        loop = None
        try:
            loop = Loop(dut, case)
            await loop.start()
            _, detail = await CHECKS[case["check"]](loop)
            verdict = "PASS"
        except CheckFailed as failure:
            verdict, detail = "FAIL", str(failure)
        except Exception as error:
            verdict, detail = "ERROR", f"{type(error).__name__}: {error}"
            entry["traceback"] = traceback.format_exc()

        # Fail a case whose RTL left the twin on any edge
        note = loop.twin_note() if loop else None
        if note is not None and verdict == "PASS":
            verdict = "FAIL"
        entry.update(verdict=verdict, detail=detail, twin=note, cycles=loop.cycle if loop else 0,
                     cpu_s=round(time.process_time() - started, 2))
        record(results, entry)
        print(f"case {case['name']}: {verdict} ({detail})" + (f"; {note}" if note else ""), flush=True)
