"""Relock after disturbances and locked band steps"""

import math
import time

from model import loop

# Seeded starts of each disturbance and each band step direction
DISTURBANCE_STARTS = 4
BAND_STEP_STARTS = 2


def starts(count):
    """The first starts of the lock survey's seeded set."""
    return loop.lock_starts(max(32, 16 * math.ceil(count / 16)))[:count]


def relock_figures(corner):
    """Worst time back to a held lock over every disturbance and start, with band_fail never raised."""
    started = time.monotonic()
    worst = 0.0
    out = {}
    for disturbance in loop.DISTURBANCES:
        times = []
        for number, start in enumerate(starts(DISTURBANCE_STARTS)):
            run = loop.disturbed_run(corner, disturbance, start=start)
            outcome = ("band_fail" if run.band_fail else "no held lock" if run.held_edge is None
                       else f"held again {run.relock_time_s * 1e6:.3f} us after it" if run.dropped
                       else "lock held through it")
            print(f"relock: {disturbance.name}, start {number}, lock at edge {run.lock_edge}, "
                  f"{'dropped, ' if run.dropped else ''}{outcome}, largest code {run.code_error:g}", flush=True)
            times.append(run.relock_time_s)
        out[f"relock_{disturbance.name}_us"] = max(times) * 1e6
        worst = max(worst, max(times))
    out["relock_time_us"] = worst * 1e6
    print(f"relock: runs took {time.monotonic() - started:.1f} s", flush=True)
    return out


def band_step_figures(corner):
    """Largest code error through locked band steps both ways from the band nearest the target."""
    started = time.monotonic()
    out = {}
    errors = []
    for direction, name in ((1, "up"), (-1, "down")):
        for number, start in enumerate(starts(BAND_STEP_STARTS)):
            run = loop.band_step_run(corner, direction, start=start)
            print(f"band step: {name}, start {number}, locked in band {run.band_before} at {run.fine_units:.2f} "
                  f"units, ended in band {run.band_after} after {run.steps} locked band steps and {run.drops} "
                  f"lock drops, largest code {run.code_error:g}", flush=True)
            if run.steps < 1:
                raise ValueError(f"the {name} ramp of start {number} took no locked band step")
            errors.append(run.code_error)
            out[f"band_step_{name}_code_error"] = max(out.get(f"band_step_{name}_code_error", 0.0), run.code_error)
    out["band_step_code_error"] = max(errors)
    print(f"band step: runs took {time.monotonic() - started:.1f} s", flush=True)
    return out


def preset_figures(corner):
    """Preset starts from every first code in each gear whose lock is not held with the code inside the window."""
    started = time.monotonic()
    runs = loop.preset_survey(corner)
    missed = [run for run in runs if not run.holds()]
    for run in missed:
        outcome = ("no lock" if run.lock_edge is None
                   else f"lock at edge {run.lock_edge} fell at {run.fall_edge}" if run.fall_edge is not None
                   else f"lock at edge {run.lock_edge} held")
        print(f"preset: {run.gear} gear from code {run.first_code:+d}: {outcome}, largest code after the lock "
              f"{run.code_error:g}", flush=True)
    locked = [run for run in runs if run.lock_edge is not None]
    latest = max((run.lock_edge for run in locked), default=math.inf)
    print(f"preset: {len(runs)} starts in {', '.join(loop.PRESET_GEARS)} gears, {len(missed)} not held with the "
          f"code inside the window, latest lock at edge {latest}, runs took {time.monotonic() - started:.1f} s",
          flush=True)
    return {
        "preset_hold_starts": len(missed),
        "preset_code_error": max((run.code_error for run in locked), default=math.inf),
        "preset_lock_edge_max": latest,
    }
