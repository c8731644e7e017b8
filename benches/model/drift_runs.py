"""Ring drift with supply and temperature, and the locked ramps"""

import re
import time
from pathlib import Path

from jujube import dco, spice
from model import drift, loop
from model.dco import Dco

STEP_PS = 2.0
PERIODS = 1
SKIP = 1

# A run measures the period that ends at the third rising crossing of ph0, 2.31 periods after the start-up
# snapshot. It stops at 2.45 periods of the fitted ring, which holds a ring 6% slower, and the run with the
# supply 5% down, which runs 8 to 9% slower, 10% longer still.
HELD_PERIODS = 2.45
SLOWER = {"supply_down": 1.1}
TEMPERATURE_RANGE_C = (-40.0, 105.0)
SUPPLY_LINE = re.compile(r"^\s*\.param\s+vdd\s*=.*$", re.IGNORECASE | re.MULTILINE)
TEMPERATURE_LINE = re.compile(r"^\s*\.temp\s+.*$", re.IGNORECASE | re.MULTILINE)


def header_variant(text, vdd, temperature):
    """The corner's header with its supply and temperature lines replaced, and nothing else."""
    for pattern, name in ((SUPPLY_LINE, ".param vdd="), (TEMPERATURE_LINE, ".temp")):
        found = len(pattern.findall(text))
        if found != 1:
            raise spice.SimulationError(f"the corner's header holds {found} '{name}' lines, need exactly one")
    text = SUPPLY_LINE.sub(f".param vdd={vdd:.6g}", text)
    return TEMPERATURE_LINE.sub(f".temp {temperature:.6g}", text)


def settings(env):
    """Supply and temperature of each ring run: the corner's own, supply +-5% and temperature +-20 C."""
    vdd, temperature = env["vdd"], env["temp"]
    return {
        "centre": (vdd, temperature),
        "supply_down": (vdd * (1 - drift.SUPPLY_STEP), temperature),
        "supply_up": (vdd * (1 + drift.SUPPLY_STEP), temperature),
        "temperature_down": (vdd, temperature - drift.TEMPERATURE_STEP_C),
        "temperature_up": (vdd, temperature + drift.TEMPERATURE_STEP_C),
    }


def ring_runs(env, folder, band, units, period_s):
    """Ring frequency at one code for each supply and temperature of settings()."""
    folder = Path(folder)
    base = Path(env["header"]).read_text()
    decks = {}
    for name, (vdd, temperature) in settings(env).items():
        header = folder / name / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(header_variant(base, vdd, temperature))
        stop = HELD_PERIODS * period_s * SLOWER.get(name, 1.0) * 1e9
        decks[name] = dco.ring_deck(dict(env, header=header, vdd=vdd), band, units, stop, step_ps=STEP_PS)
    spice.run_decks(decks, folder)
    found = read_runs(env, folder)
    for name, (vdd, temperature) in settings(env).items():
        print(f"drift: band {band}, {units} units at {vdd:.4f} V, {temperature:g} C runs at "
              f"{found[name] / 1e9:.5f} GHz", flush=True)
    return found


def read_runs(env, folder):
    """Frequency of each run's ph0 through its own mid-supply."""
    found = {}
    for name, (vdd, _) in settings(env).items():
        data = spice.read_columns(Path(folder) / name / "ring.txt")
        found[name] = dco.frequency_of(data[:, 0], data[:, 1], vdd / 2, skip=SKIP, periods=PERIODS)
    return found


def figures(env, folder, corner, ring):
    """Ring sensitivity to supply and temperature at the code nearest the target, then the locked ramps."""
    folder = Path(folder)
    band, position = Dco(corner.table_hz).nearest(corner.target_hz)
    units = int(min(max(round(position), 0), dco.FINE_UNITS))
    period = 1.0 / ring["fit"].frequency(band, units)
    low, high = env["temp"] - drift.TEMPERATURE_STEP_C, env["temp"] + drift.TEMPERATURE_STEP_C
    if low < TEMPERATURE_RANGE_C[0] or high > TEMPERATURE_RANGE_C[1]:
        print(f"drift: the ring runs at {low:g} and {high:g} C, beyond the specification's "
              f"{TEMPERATURE_RANGE_C[0]:g} to {TEMPERATURE_RANGE_C[1]:g} C", flush=True)

    # Measure the ring and fit its sensitivities
    found = ring_runs(env, folder, band, units, period)
    supply = drift.sensitivity(found["supply_down"], found["centre"], found["supply_up"], drift.SUPPLY_STEP)
    temperature = drift.sensitivity(found["temperature_down"], found["centre"], found["temperature_up"],
                                    drift.TEMPERATURE_STEP_C)
    print(f"drift: {supply.slope:.4f} % per % of supply (curvature {supply.curvature:.3f}), "
          f"{temperature.slope * 1e6:.1f} ppm per C (curvature {temperature.curvature * 1e6:.3f} ppm per C^2)",
          flush=True)

    # Ramp the model from lock
    started = time.monotonic()
    try:
        results = drift.runs(corner, supply, temperature)
    except loop.LoopError as error:
        raise drift.DriftError(f"ramp run: {error}") from error
    for name, run in results.items():
        print(f"drift: {name} ramp, first lock at edge {run.first_lock}, code error {run.code_error:g}, "
              f"{run.lock_drops} lock drops, {run.band_steps} band steps while locked, fine "
              f"{run.fine_min_units:.2f} to {run.fine_max_units:.2f} units, bands {list(run.bands)}", flush=True)
    print(f"drift: model ramps took {time.monotonic() - started:.1f} s", flush=True)

    # Compare the band_step register with the fitted steps beside the locked band
    register = drift.register_step_units()
    steps = drift.band_steps_units(corner, band)
    for (lower, upper), units_apart in steps.items():
        print(f"drift: bands {lower}/{upper} lie {units_apart:.2f} fine units apart at the target, "
              f"band_step moves {register:.2f}", flush=True)

    out = drift.figures(results, supply, temperature)
    out["drift_band_step_miss_units"] = max(abs(register - units_apart) for units_apart in steps.values())
    out["drift_ring_ghz"] = found["centre"] / 1e9
    return out
