"""Ring frequency at 1 ps and 2 ps steps"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np  # noqa: E402

from jujube import dco, measure, spice  # noqa: E402

STOP_NS = 3.0


def main():
    env = spice.corner_environment()
    folder = env["folder"] / "step_check"
    print(f"step check at {env['corner']}", flush=True)

    # Find the code nearest 3.2 GHz
    code = dco.nearest(env, folder / "nearest", 3.2e9, step_ps=1.0)
    print(f"nearest 3.2 GHz: band {code['band']}, fine {code['fine']}", flush=True)

    # Run the same code at both steps, saving the ring's supply current
    found = {}
    for step in (1.0, 2.0):
        name = f"step{step:g}ps"
        deck = dco.ring_deck(env, code["band"], code["fine"], STOP_NS, step_ps=step,
                             extra="wrdata supply.txt i(Vdda)")
        spice.run_deck(deck, folder / name, name)
        wave = spice.read_columns(folder / name / "ring.txt")
        found[step] = dco.frequency_of(wave[:, 0], wave[:, 1], env["vdd"] / 2)
        print(f"{step:g} ps: {found[step] / 1e9:.6f} GHz", flush=True)

    # Average the ring's power over whole periods of the 1 ps run
    wave = spice.read_columns(folder / "step1ps" / "ring.txt")
    supply = spice.read_columns(folder / "step1ps" / "supply.txt")
    crossings = measure.rising_edges(wave[:, 0], wave[:, 1], env["vdd"] / 2)[1:]
    inside = (supply[:, 0] >= crossings[0]) & (supply[:, 0] <= crossings[-1])
    charge = np.trapezoid(supply[inside, 1], supply[inside, 0])
    power = -charge * env["vdd"] / (supply[inside, 0][-1] - supply[inside, 0][0])

    error = 100 * (found[2.0] - found[1.0]) / found[1.0]
    print(f"band = {code['band']}")
    print(f"fine = {code['fine']}")
    print(f"f_step1ps_ghz = {found[1.0] / 1e9:.6f}")
    print(f"f_step2ps_ghz = {found[2.0] / 1e9:.6f}")
    print(f"step_error_pct = {error:.4f}")
    print(f"ring_power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
