"""Jitter budget runs of the model bench"""

from pathlib import Path

import numpy as np

from jujube import dco, ring_noise, switching_noise
from model import figures as model_figures
from model import jitter
from model import logic as logic_twin

GENERATOR = "benches/model/jitter_runs.py"
CSV = "phase_noise.csv"


def nearest_code(fit, target_hz):
    """Band and whole fine units whose fitted frequency lies nearest the target."""
    best = None
    for band in range(dco.BANDS):
        for units in range(dco.FINE_UNITS + 1):
            miss = abs(fit.frequency(band, units) - target_hz)
            if best is None or miss < best[0]:
                best = (miss, band, units)
    return best[1], best[2]


def chain_stages():
    """Stages the Early edge passes before Late at lock, TDCos at reset."""
    return logic_twin.Logic().read(logic_twin.Registers.TDC_OFFSET) & 0x3F


def write_csv(path, frequency, spectra, made_by):
    names = list(spectra)
    total = sum(spectra.values())
    columns = np.column_stack([frequency] + [spectra[name] for name in names] + [total])
    header = (f"# estimate from device noise, {made_by}, written by {GENERATOR}; "
              "output phase noise in rad^2/Hz at the 3.2 GHz carrier, BSIM-CMG default noise parameters\n"
              + ",".join(["frequency_hz"] + names + ["total"]))
    np.savetxt(path, columns, delimiter=",", header=header, comments="", fmt="%.6e")
    return path


def figures(env, folder, corner, ring):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Measure the ring nearest the carrier
    band, units = nearest_code(ring["fit"], corner.target_hz)
    print(f"jitter: ring noise at band {band}, {units} units", flush=True)
    oscillator = ring_noise.measure(env, folder / "ring", band, units)
    print(f"jitter: ring white {oscillator['white_rad2_hz']:.4g} rad^2 Hz, "
          f"flicker {oscillator['flicker_rad2_hz2']:.4g} rad^2 Hz^2; {oscillator['note']}", flush=True)

    # Measure the reference path and the clock buffer
    stages = chain_stages()
    gates = switching_noise.measure(env, folder / "switching", stages, band)
    print(f"jitter: switching noise from {gates['note']}", flush=True)

    # Apply the loop
    edges = gates["edges_s"]
    noise = jitter.Noise(
        ring_white_rad2_hz=oscillator["white_rad2_hz"], ring_flicker_rad2_hz2=oscillator["flicker_rad2_hz2"],
        kf_hz=corner.kf_hz, stage_s=corner.stage_s,
        edges_s={name: edges[name] for name in jitter.REFERENCE_PATH}, clock_buffer_s=edges["clkbuf"])
    tracking = model_figures.register_gains()["tracking"]
    loop = jitter.Loop(corner.gain, tracking, corner.reference_hz, corner.target_hz)
    frequency = jitter.grid()
    spectra = jitter.output_spectra(frequency, loop, noise)
    shares = jitter.budget(frequency, spectra, corner.target_hz)
    path = write_csv(folder / CSV, frequency, spectra, corner.made_by)
    print(f"jitter: estimate from device noise, {shares['total'] * 1e12:.3f} ps over "
          f"{jitter.BAND_HZ[0]:g} to {jitter.BAND_HZ[1]:g} Hz, spectra in {path}", flush=True)

    results = {"jitter_ps": shares["total"] * 1e12}
    results.update({f"jitter_{name}_ps": value * 1e12 for name, value in shares.items() if name != "total"})
    results.update({"jitter_ring_band": band, "jitter_ring_units": units, "jitter_tdc_stages": stages})
    return results
