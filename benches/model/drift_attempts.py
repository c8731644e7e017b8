"""Recorded attempts on the locked ramps"""

import argparse
import contextlib
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import drift, figures, loop, parameters, transfer  # noqa: E402
from model import logic as logic_twin  # noqa: E402
from model.dco import Dco  # noqa: E402

CASES = ROOT / "tests" / "cases"
# Supply slope and curvature in %/% and temperature slope and curvature per C, from the model bench's ring runs
CORNERS = {
    "tt_0p70v_25c": ((1.5908, -1.278), (-890.7e-6, 3.448e-6)),
    "ss_0p665v_105c": ((1.5920, -0.929), (-431.8e-6, 2.339e-6)),
    "ff_0p735v_m40c": ((1.4666, -1.530), (-1309.4e-6, 4.382e-6)),
}
LOCK_WINDOW = 3
RAMP_CODE_LIMIT = 2.0
BAND_STEP_LSB = 1 << (logic_twin.FINE_FRACTION - 1)
SECOND_SHIFTS = range(10, 21)
RAMP_CYCLES_LIMIT = 128000
RAMP_RESOLUTION = 0.05
SCALE_RESOLUTION = 0.01


class AttemptError(ValueError):
    pass


# Ramp of the ring in fine units

def ramp_rate_units(parameters, slope, step, cycles):
    """Fine units a cycle that a ramp of `step` over `cycles` moves the ring through a slope."""
    if cycles < 1 or not math.isfinite(slope) or parameters.kf_hz <= 0:
        raise AttemptError(f"a ramp needs a finite slope and one cycle or more, got {slope!r} and {cycles}")
    return abs(step * slope) * parameters.target_hz / parameters.kf_hz / cycles


def steady_code(rate_units, integral_shift):
    """Code that holds the integrator moving by rate_units a cycle, code / 2^shift units a cycle."""
    return rate_units * 2.0 ** integral_shift


def integral_shift_for(rates, limit=RAMP_CODE_LIMIT):
    """Largest integral shift whose steady ramp code stays at or under the limit for every rate."""
    rates = list(rates)
    if not rates or any(isinstance(rate, bool) or not isinstance(rate, (int, float)) or not math.isfinite(rate)
                        or rate <= 0 for rate in rates):
        raise AttemptError(f"ramp rates must be positive numbers, got {rates!r}")
    shift = math.floor(math.log2(limit / max(rates)))
    if shift < 0:
        raise AttemptError(f"no integral shift holds {max(rates):.4g} units a cycle within {limit} codes")
    return shift


# Band step matched to each pair

def pair_step_units(dco, band, upward, frequency_hz):
    """Fine units that a step from `band` to its neighbour moves the word by at one frequency.

    Positive for a step up (slower band, lower word). A scaled ring at factor s runs the table's
    frequency f / s at the word that gives f, so the caller passes the target over the scale.
    """
    other = band + 1 if upward else band - 1
    if not (0 <= band < dco.bands and 0 <= other < dco.bands):
        raise AttemptError(f"band {band} has no neighbour {'above' if upward else 'below'}")
    return float(dco.position(band, frequency_hz) - dco.position(other, frequency_hz))


class SecondIntegratorFilter(logic_twin.LoopFilter):
    """Loop filter with a second integrator in the tracking gear, as a scratch variant.

    The second accumulator adds e >> shift each tracking cycle, and its value from the cycle
    before is added to the first integrator, so the controller gains K2 z^-1 / (1 - z^-1)^2.
    Its value goes in through the band-step move, which has a coarser fraction, and the
    dropped bits are carried to the next cycle so that no rate is lost.
    """

    def __init__(self, preset_fine, start_gear, second_shift):
        self.second_shift = second_shift
        super().__init__(preset_fine, start_gear)

    def reset(self):
        super().reset()
        self.ramp = 0
        self.carry = 0

    def evaluate(self, code, count, count_readable, shifts, gear_request, hold, load, load_word, load_gear,
                 integrator_move, freeze=0):
        # Add the ramp accumulator to the band-step move, keeping the bits below the move's fraction. A
        # freeze drops the move, so the ramp waits it out.
        tracking = self.gear == self.TRACKING and gear_request == self.TRACKING and not freeze
        total = self.ramp + self.carry if tracking else 0
        added = total >> self.align
        self.carry_next = total - (added << self.align) if tracking else self.carry
        word = super().evaluate(code, count, count_readable, shifts, gear_request, hold, load, load_word,
                                load_gear, integrator_move + added, freeze)

        # Accumulate the same error that feeds the first integrator
        error = -(self.second_next << (logic_twin.ACCUMULATOR_FRACTION - logic_twin.IIR_FRACTION))
        self.ramp_next = self.ramp + (error >> self.second_shift) if tracking else self.ramp
        return word

    def clock(self):
        load, hold = self.load, self.hold
        super().clock()
        if load:
            self.ramp = 0
            self.carry = 0
        elif not hold:
            self.ramp = self.ramp_next
            self.carry = self.carry_next


class AttemptLoop(loop.ScaledLoop):
    """Drift loop with a matched band step, a second integrator, or both."""

    def __init__(self, parameters, scale, registers=None, start=loop.Start(), first_delta_s=None,
                 matched_step=False, second_shift=None):
        super().__init__(parameters, scale, registers, start, first_delta_s)
        self.matched_step = matched_step
        if second_shift is not None:
            old = self.logic.filter
            self.logic.filter = SecondIntegratorFilter(old.preset_fine, old.start_gear, second_shift)

    def step(self):
        if self.matched_step:
            # Write band_step straight into the register before each edge, standing in for a per-pair
            # table in the logic, so that a step on this edge moves the word by the pair's own step
            logic = self.logic
            band = logic.search.band
            upward = logic.filter.fine_word >= logic_twin.Sequencer.SEARCH_FINE
            if 0 <= band + (1 if upward else -1) < self.dco.bands:
                aim = self.parameters.target_hz / float(self.scale(self.edge))
                units = abs(pair_step_units(self.dco.dco, band, upward, aim))
                value = int(round(units * BAND_STEP_LSB))
                if not 0 < value < 1 << 16:
                    raise AttemptError(f"a band step of {units:.2f} units does not fit band_step")
                logic.configuration.store("band_step", value)
        return super().step()


@contextlib.contextmanager
def drift_loop(**options):
    """Let loop.drift_run build an AttemptLoop with these options.

    drift_run builds its own loop, so the module's ScaledLoop is swapped for the duration and
    restored after, which keeps its code error, drops and band steps exactly the bench's.
    """
    original = loop.ScaledLoop
    loop.ScaledLoop = lambda *args, **kwargs: AttemptLoop(*args, **kwargs, **options)
    try:
        yield
    finally:
        loop.ScaledLoop = original


# Runs of the four ramps

def corner_parameters(corner):
    return parameters.load(CASES / f"model_{corner}.json")


def curves(corner, supply_factor=1.0):
    supply, temperature = CORNERS[corner]
    return (drift.Sensitivity(supply[0] * supply_factor, supply[1] * supply_factor),
            drift.Sensitivity(*temperature))


def ramps(corner, registers=None, supply_factor=1.0, names=drift.RAMPS, supply_cycles=drift.SUPPLY_RAMP_CYCLES,
          **options):
    """Code error and lock drops of the chosen ramps from lock."""
    corner_values = corner_parameters(corner)
    supply, temperature = curves(corner, supply_factor)
    plan = {
        "supply_down": (supply, supply_cycles, drift.SUPPLY_HOLD_CYCLES, -drift.SUPPLY_STEP),
        "supply_up": (supply, supply_cycles, drift.SUPPLY_HOLD_CYCLES, drift.SUPPLY_STEP),
        "temperature_up": (temperature, drift.TEMPERATURE_RAMP_CYCLES, drift.TEMPERATURE_HOLD_CYCLES,
                           drift.TEMPERATURE_STEP_C),
        "temperature_down": (temperature, drift.TEMPERATURE_RAMP_CYCLES, drift.TEMPERATURE_HOLD_CYCLES,
                             -drift.TEMPERATURE_STEP_C),
    }
    found = {}
    with drift_loop(**options):
        for name in names:
            curve, cycles, hold, change = plan[name]
            run = loop.drift_run(corner_values, drift.profile(curve, drift.SETTLE_CYCLES, cycles, change),
                                 drift.SETTLE_CYCLES + cycles + hold, registers=registers)
            found[name] = {"code_error": run.code_error,
                           "drops": run.lock_drops + (run.first_lock is None),
                           "band_steps": run.band_steps}
    return found


def holds(found):
    return all(run["code_error"] <= LOCK_WINDOW and run["drops"] == 0 for run in found.values())


def report(title, corner, found):
    cells = ", ".join(f"{name} {run['code_error']:g} codes, {run['drops']} drops, {run['band_steps']} steps"
                      for name, run in found.items())
    print(f"{title}: {corner}: {cells}", flush=True)


# Limits found by bisection

def least_holding(holds_at, low, high, resolution):
    """Least value in (low, high] at which holds_at is true, to a relative resolution.

    holds_at is taken to be false at low and true from some point on. None when it is still
    false at high, so the caller can say the limit lies beyond the range.
    """
    if not 0 < low < high:
        raise AttemptError(f"a search needs 0 < low < high, got {low} and {high}")
    if not holds_at(high):
        return None
    while high / low > 1 + resolution:
        middle = math.sqrt(low * high)
        if holds_at(middle):
            high = middle
        else:
            low = middle
    return high


def greatest_holding(holds_at, low, high, resolution):
    """Greatest value in [low, high] at which holds_at is true, when it is true up to some point.

    None when it is already false at low.
    """
    if not 0 < low < high:
        raise AttemptError(f"a search needs 0 < low < high, got {low} and {high}")
    if not holds_at(low):
        return None
    if holds_at(high):
        return high
    while high / low > 1 + resolution:
        middle = math.sqrt(low * high)
        if holds_at(middle):
            low = middle
        else:
            high = middle
    return low


# Tracking gains for a ramp

def gain_rows(gains, corner_gains):
    rows = {}
    for corner, gain in corner_gains.items():
        try:
            rows[corner] = transfer.figures(gain, gains)
        except transfer.TransferError:
            return None
    return rows


def within_specification(rows):
    return all(3.0 <= row["bandwidth_mhz"] <= 20.0 and row["peaking_db"] < 2.0 for row in rows.values())


def within_review(rows):
    low, high = transfer.TRACKING_LIMITS_MHZ
    return all(low <= row["bandwidth_mhz"] <= high and row["peaking_db"] < transfer.TRACKING_PEAKING_DB
               and transfer.ZERO_RATIO[0] <= row["zero_ratio"] <= transfer.ZERO_RATIO[1] for row in rows.values())


def fast_gains(corner_gains, integral_limit):
    """Stable tracking shifts with an integral shift at most integral_limit, best first.

    A setting inside the review's window wins, then one inside the specification's rows, then one
    that peaks under 2 dB at every corner, and among equals the least worst-corner bandwidth.
    """
    ranked = []
    for gains in transfer.tracking_candidates(integral_shifts=range(1, integral_limit + 1)):
        if any(np.abs(transfer.poles(gain, gains)).max() >= 1 for gain in corner_gains.values()):
            continue
        rows = gain_rows(gains, corner_gains)
        if rows is None:
            continue
        flat = all(row["peaking_db"] < 2.0 for row in rows.values())
        widest = max(row["bandwidth_mhz"] for row in rows.values())
        ranked.append(((not within_review(rows), not within_specification(rows), not flat, widest), gains, rows))
    if not ranked:
        raise AttemptError(f"no tracking setting with an integral shift of {integral_limit} or less has a bandwidth")
    ranked.sort(key=lambda item: item[0])
    return ranked


def nearest_misses(ranked):
    """Settings that come nearest the specification's rows from either side.

    The first has the least worst-corner bandwidth among those that peak under 2 dB at every
    corner, and the second the least worst-corner peaking among those at or under 20 MHz.
    """
    flat = [(gains, rows) for _, gains, rows in ranked
            if all(row["peaking_db"] < 2.0 for row in rows.values())]
    narrow = [(gains, rows) for _, gains, rows in ranked
              if all(row["bandwidth_mhz"] <= 20.0 for row in rows.values())]
    least_bandwidth = min(flat, key=lambda item: max(row["bandwidth_mhz"] for row in item[1].values()), default=None)
    least_peaking = min(narrow, key=lambda item: max(row["peaking_db"] for row in item[1].values()), default=None)
    return least_bandwidth, least_peaking


def tracking_register(gains):
    return gains.integral_shift << 8 | gains.second_proportional_shift << 4 | gains.proportional_shift


def iir_register(gains):
    return gains.iir_second << 4 | gains.iir_first


# Second integrator in the z domain

def second_open_loop(omega, gain, gains, second_shift):
    """L of the tracking gear with K2 z^-1 / (1 - z^-1)^2 added to the controller."""
    inverse = transfer.delay(omega)
    extra = 2.0 ** -second_shift * inverse / (1 - inverse) ** 2
    return transfer.open_loop(omega, gain, gains) * (1 + extra / transfer.controller(omega, gains))


def second_poles(gain, gains, second_shift):
    """Closed-loop poles with the second integrator, the roots of the denominator plus the numerator of L.

    In d = z^-1, C = (N(d) (1 - d) + K2 d) / (1 - d)^2 with N = Kp d^p (1 - d) + Ki d^i the
    controller's numerator, so L has (1 - d)^3 below.
    """
    controller = np.convolve(transfer.controller_numerator(gains), [1.0, -1.0])
    controller[1] += 2.0 ** -second_shift
    top = np.convolve([0.0, 0.0, gain], controller)
    bottom = np.array([1.0, -3.0, 3.0, -1.0])
    for shift in (gains.iir_first, gains.iir_second):
        weight = 2.0 ** -shift
        top = np.convolve(top, [weight])
        bottom = np.convolve(bottom, [1.0, -(1 - weight)])
    width = max(top.size, bottom.size)
    return np.roots(np.pad(top, (0, width - top.size)) + np.pad(bottom, (0, width - bottom.size)))


def second_figures(gain, gains, second_shift):
    opened = lambda omega: second_open_loop(omega, gain, gains, second_shift)
    closed = lambda omega: transfer.closed_loop(opened(omega))
    to_mhz = transfer.REFERENCE_HZ / (2 * np.pi) / 1e6
    return {"bandwidth_mhz": transfer.bandwidth(closed) * to_mhz, "peaking_db": float(transfer.peaking(closed)),
            "pole_max": float(np.abs(second_poles(gain, gains, second_shift)).max())}


def second_choice(corner_gains, gains, shifts=SECOND_SHIFTS):
    """Smallest second-integrator shift that keeps every corner stable with peaking under 2 dB."""
    table = {}
    for shift in shifts:
        try:
            rows = {corner: second_figures(gain, gains, shift) for corner, gain in corner_gains.items()}
        except transfer.TransferError:
            continue
        table[shift] = rows
        if all(row["pole_max"] < 1 and row["peaking_db"] < 2.0 for row in rows.values()):
            return shift, table
    return None, table


# Attempts

def attempt_table(title, registers=None, **options):
    results = {}
    for corner in CORNERS:
        started = time.monotonic()
        results[corner] = ramps(corner, registers, **options)
        report(title, corner, results[corner])
        print(f"{title}: {corner} took {time.monotonic() - started:.1f} s", flush=True)
    return results


def supply_ramp_limit(corner, registers=None, **options):
    """Shortest 5% supply ramp, in cycles, that both supply ramps hold within the window."""
    def holds_at(cycles):
        found = ramps(corner, registers, names=("supply_down", "supply_up"), supply_cycles=int(round(cycles)),
                      **options)
        print(f"limits: {corner}: 5% in {cycles / 400:.1f} us, "
              f"{max(run['code_error'] for run in found.values()):g} codes, "
              f"{sum(run['drops'] for run in found.values())} drops", flush=True)
        return holds(found)

    return least_holding(holds_at, drift.SUPPLY_RAMP_CYCLES, RAMP_CYCLES_LIMIT, RAMP_RESOLUTION)


def supply_factor_limit(corner, registers=None, **options):
    """Greatest share of the measured supply sensitivity at which the 5% in 10 us ramps hold."""
    def holds_at(factor):
        found = ramps(corner, registers, supply_factor=factor, names=("supply_down", "supply_up"), **options)
        print(f"limits: {corner}: sensitivity x {factor:.4f}, "
              f"{max(run['code_error'] for run in found.values()):g} codes, "
              f"{sum(run['drops'] for run in found.values())} drops", flush=True)
        return holds(found)

    return greatest_holding(holds_at, 1.0 / 256, 1.0, SCALE_RESOLUTION)


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--out", type=Path, default=ROOT / "build" / "drift_attempts")
    arguments.add_argument("--skip-limits", action="store_true", help="leave out the ramp-time and sensitivity searches")
    options = arguments.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    out = {"made_by": "benches/model/drift_attempts.py, model fitted to the schematic (tests/cases/model_<corner>.json)",
           "sensitivities": {corner: {"supply_pct_per_pct": supply[0], "temperature_ppm_per_c": temperature[0] * 1e6}
                             for corner, (supply, temperature) in CORNERS.items()}}

    # Relate each corner's supply ramp to the integral path
    corner_gains = {corner: corner_parameters(corner).gain for corner in CORNERS}
    present = figures.register_gains()["tracking"]
    rates = {}
    for corner in CORNERS:
        rates[corner] = ramp_rate_units(corner_parameters(corner), CORNERS[corner][0][0], drift.SUPPLY_STEP,
                                        drift.SUPPLY_RAMP_CYCLES)
        print(f"ramp: {corner}: G {corner_gains[corner]:.4f}, {rates[corner]:.4f} units a cycle, steady code "
              f"{steady_code(rates[corner], present.integral_shift):.2f} at integral shift {present.integral_shift}",
              flush=True)
    out["gain"] = corner_gains
    out["rate_units"] = rates

    # Attempt 1, the design as it is
    out["attempt_1"] = attempt_table("attempt 1")

    # Attempt 2, each pair's own band step
    out["attempt_2"] = attempt_table("attempt 2", matched_step=True)

    # Attempt 3, tracking shifts fast enough for the supply ramp
    limit = integral_shift_for(rates.values())
    ranked = fast_gains(corner_gains, limit)
    best_key, best, rows = ranked[0]
    print(f"attempt 3: integral shift {limit} or less, {len(ranked)} settings, "
          f"{sum(1 for key, _, _ in ranked if not key[0])} inside the review's window, "
          f"{sum(1 for key, _, _ in ranked if not key[1])} inside the specification's rows", flush=True)
    print(f"attempt 3: best {best.describe()}", flush=True)
    for corner, row in rows.items():
        print(f"attempt 3: {corner}: bandwidth {row['bandwidth_mhz']:.2f} MHz, peaking {row['peaking_db']:.2f} dB, "
              f"margin {row['margin_deg']:.1f} deg, zero ratio {row['zero_ratio']:.2f}", flush=True)
    misses = {}
    for name, found in zip(("least_bandwidth_under_2_db", "least_peaking_under_20_mhz"), nearest_misses(ranked)):
        if found is None:
            print(f"attempt 3: no setting for {name}", flush=True)
            continue
        gains, corner_rows = found
        misses[name] = {"describe": gains.describe(), "rows": corner_rows}
        print(f"attempt 3: {name}: {gains.describe()}: " + ", ".join(
            f"{corner} {row['bandwidth_mhz']:.2f} MHz {row['peaking_db']:.2f} dB {row['margin_deg']:.1f} deg"
            for corner, row in corner_rows.items()), flush=True)
    registers = {"tracking": tracking_register(best), "iir": iir_register(best)}
    out["attempt_3_gains"] = {"describe": best.describe(), "registers": registers,
                              "within_review": not best_key[0], "within_specification": not best_key[1],
                              "rows": rows, "nearest_misses": misses,
                              "steady_code": {corner: steady_code(rate, best.integral_shift)
                                              for corner, rate in rates.items()}}
    out["attempt_3"] = attempt_table("attempt 3", registers, matched_step=True)

    # Attempt 3 with a second integrator on the present gains
    shift, table = second_choice(corner_gains, present)
    for tried, corner_rows in table.items():
        print(f"second integrator: shift {tried}: " + ", ".join(
            f"{corner} {row['bandwidth_mhz']:.2f} MHz {row['peaking_db']:.2f} dB |z| {row['pole_max']:.4f}"
            for corner, row in corner_rows.items()), flush=True)
    out["second_integrator_table"] = {str(key): value for key, value in table.items()}
    out["second_integrator_shift"] = shift
    if shift is None:
        print("second integrator: no shift keeps every corner stable under 2 dB", flush=True)
    else:
        out["second_integrator"] = attempt_table(f"second integrator, shift {shift}", matched_step=True,
                                                 second_shift=shift)

    # Ramp time and ring sensitivity that hold
    if not options.skip_limits:
        out["limits"] = {}
        for corner in CORNERS:
            found = {}
            for design, extra in (("as_is", {}), ("matched_step", {"matched_step": True})):
                cycles = supply_ramp_limit(corner, **extra)
                factor = supply_factor_limit(corner, **extra)
                found[design] = {"ramp_us": None if cycles is None else cycles / 400.0,
                                 "supply_factor": factor,
                                 "supply_pct_per_pct": None if factor is None else factor * CORNERS[corner][0][0]}
                print(f"limits: {corner}, {design}: 5% ramp holds from "
                      f"{'beyond ' + str(RAMP_CYCLES_LIMIT / 400) if cycles is None else f'{cycles / 400:.1f}'} us, "
                      f"10 us ramp holds at sensitivity x {factor if factor is None else round(factor, 4)}",
                      flush=True)
            out["limits"][corner] = found

    path = options.out / "drift_attempts.json"
    path.write_text(json.dumps(out, indent=1, default=float) + "\n")
    print(f"drift attempts: wrote {path} in {time.monotonic() - started:.0f} s", flush=True)


if __name__ == "__main__":
    main()
