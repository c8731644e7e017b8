# Supply and temperature drift while locked

import math
from dataclasses import dataclass

from model import logic as logic_twin
from model import loop
from model.dco import Dco

SUPPLY_STEP = 0.05
TEMPERATURE_STEP_C = 20.0
# The ramps start after the first lock, which a preset start in the frequency gear reaches after the
# pair measure, about 450 cycles in
SETTLE_CYCLES = 800
SUPPLY_RAMP_CYCLES = 4000
SUPPLY_HOLD_CYCLES = 2000
TEMPERATURE_RAMP_CYCLES = 40000
TEMPERATURE_HOLD_CYCLES = 4000
RAMPS = ("supply_down", "supply_up", "temperature_up", "temperature_down")


class DriftError(ValueError):
    pass


@dataclass(frozen=True)
class Sensitivity:
    """Relative ring frequency f(x) / f(0) = 1 + slope x + curvature x^2, with x the change in its unit."""

    slope: float
    curvature: float = 0.0

    def scale(self, change):
        return 1.0 + self.slope * change + self.curvature * change ** 2


def frequency(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DriftError(f"ring frequency {name} is missing or not a number: {value!r}")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise DriftError(f"ring frequency {name} = {value!r} is not a positive number")
    return value


def sensitivity(below_hz, centre_hz, above_hz, step):
    """Slope and curvature of the relative frequency through runs at -step, 0 and +step.

    slope = (f+ - f-) / (2 step f0) and curvature = (f+ - 2 f0 + f-) / (2 step^2 f0), so the
    curve passes through all three runs.
    """
    below = frequency(below_hz, "below")
    centre = frequency(centre_hz, "centre")
    above = frequency(above_hz, "above")
    if not (math.isfinite(step) and step > 0):
        raise DriftError(f"step {step!r} must be positive")
    return Sensitivity(slope=(above - below) / (2 * step * centre),
                       curvature=(above - 2 * centre + below) / (2 * step ** 2 * centre))


def ramp(settle, cycles, change):
    """Change at each edge: zero while settling, linear over the ramp, then held."""
    if settle < 0 or cycles < 1:
        raise DriftError(f"a ramp needs a settle of 0 or more and 1 cycle or more, got {settle} and {cycles}")

    def at(edge):
        return change * min(max((edge - settle) / cycles, 0.0), 1.0)

    return at


def profile(curve, settle, cycles, change):
    """Ring scale at each edge for a ramp of the given change through a sensitivity curve."""
    moved = ramp(settle, cycles, change)
    return lambda edge: curve.scale(moved(edge))


def runs(parameters, supply, temperature, settle=SETTLE_CYCLES, supply_cycles=SUPPLY_RAMP_CYCLES,
         supply_hold=SUPPLY_HOLD_CYCLES, temperature_cycles=TEMPERATURE_RAMP_CYCLES,
         temperature_hold=TEMPERATURE_HOLD_CYCLES, registers=None, **preset):
    """The four ramps from lock: supply by -step and +step, temperature by +step and -step."""
    plan = {
        "supply_down": (supply, supply_cycles, supply_hold, -SUPPLY_STEP),
        "supply_up": (supply, supply_cycles, supply_hold, SUPPLY_STEP),
        "temperature_up": (temperature, temperature_cycles, temperature_hold, TEMPERATURE_STEP_C),
        "temperature_down": (temperature, temperature_cycles, temperature_hold, -TEMPERATURE_STEP_C),
    }
    results = {}
    for name, (curve, cycles, hold, change) in plan.items():
        results[name] = loop.drift_run(parameters, profile(curve, settle, cycles, change),
                                       settle + cycles + hold, registers=registers, **preset)
    return results


def register_step_units(registers=None):
    """Fine units that the band_step register moves the integrator by, at reset or as given."""
    values = dict(logic_twin.Registers.RESET_VALUES, **(registers or {}))
    return (values["band_step"] << 1) / (1 << logic_twin.FINE_FRACTION)


def band_steps_units(parameters, band):
    """Fine units between each band beside `band` and `band` itself, at the target frequency."""
    table = Dco(parameters.table_hz)
    pairs = [(lower, lower + 1) for lower in (band - 1, band) if 0 <= lower < table.bands - 1]
    if not pairs:
        raise DriftError(f"band {band} has no neighbour")
    return {(lower, upper): float(table.position(lower, parameters.target_hz)
                                  - table.position(upper, parameters.target_hz)) for lower, upper in pairs}


def worst(values):
    """Largest of named values, refusing an empty or non-numeric set."""
    if not values:
        raise DriftError("no ramp results")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise DriftError(f"ramp {name} has no code error: {value!r}")
    name = max(values, key=lambda key: values[key])
    return name, float(values[name])


def bound(pick, values):
    """Least or greatest of the runs that locked, NaN when none did."""
    kept = [value for value in values if math.isfinite(value)]
    return float(pick(kept)) if kept else math.nan


def figures(results, supply, temperature):
    """Figures of the four ramps and the sensitivities they ran with."""
    missing = [name for name in RAMPS if name not in results]
    if missing:
        raise DriftError(f"missing ramp runs: {', '.join(missing)}")
    errors = {name: results[name].code_error for name in RAMPS}
    _, largest = worst(errors)
    out = {f"drift_{name}_code_error": float(errors[name]) for name in RAMPS}
    out.update({
        "drift_code_error_max": largest,
        "drift_lock_drops": sum(results[name].lock_drops + (results[name].first_lock is None) for name in RAMPS),
        "drift_band_steps": sum(results[name].band_steps for name in RAMPS),
        "drift_fine_min_units": bound(min, [results[name].fine_min_units for name in RAMPS]),
        "drift_fine_max_units": bound(max, [results[name].fine_max_units for name in RAMPS]),
        "drift_supply_pct_per_pct": supply.slope,
        "drift_temperature_ppm_per_c": temperature.slope * 1e6,
    })
    return out
