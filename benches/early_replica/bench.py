"""Early replica bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from jujube import netlist, replica, spice
from jujube.usage import print_cpu_minutes

CLOCK_PERIOD = 312.5e-12
REFERENCE_PERIOD = 2.5e-9
REFERENCE_EDGE = 1.0e-9
STAGES = 32
SOURCE_EDGE = 8e-12
# Let the truncation error set the step, with chgtol near a tap's charge rather than the default 1e-14 C,
# which never cuts the step on these nets. The edges then take steps of about 1 ps and the idle stretches 20 ps.
MAX_STEP = "20p"
CHARGE_TOLERANCE = "3e-18"
# Converge each point to 0.1 mV rather than ngspice's 1 uV, which sets the last iterations at nodes near a rail
# (doc/notes/early-replica-bench-time.md)
VNTOL = "1e-4"

# Clock edge against the reference edge at the sources, in ps. The drivers move each point by 10 to
# 20 ps. A point that misses its clock edge is read one clock period later, and the fit keeps it only
# where the chain has not saturated.
OFFSETS_PS = (-20, -10, 5, 12, 19, 26, 33, 40, 47, 54, 61)


def deck(env, offset):
    """Resampler, replica and TDC on one reference edge, clock edge offset in seconds."""
    taps = " ".join(f"q{k}" for k in range(STAGES))
    sample = REFERENCE_EDGE + REFERENCE_PERIOD / 2

    # Clock source edge that the driver turns into the wanted rising edge
    clock_delay = (REFERENCE_EDGE + offset) % CLOCK_PERIOD
    high = CLOCK_PERIOD / 2 - SOURCE_EDGE
    low_reference = REFERENCE_PERIOD / 2 - SOURCE_EDGE
    vectors = " ".join(["v(ref)", "v(ck)", "v(late)", "v(early)"] + [f"v(q{k})" for k in range(STAGES)])

    return "\n".join([
        f"early replica at {offset * 1e12:.1f} ps",
        spice.prelude(env).rstrip(),
        "* Ramp the supply with uic, because the operating point fails with the TDC at tt and ff",
        "Vdd vdd 0 pwl(0 0 50p {vdd})",
        "Vss vss 0 0",
        "",
        "* Clock through a clock-buffer output stage into 20 fF",
        f"Vck ckin 0 pulse({{vdd}} 0 {clock_delay:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {high:.6e} {CLOCK_PERIOD:.6e})",
        "Nmnc ck ckin vss vss nmos_rvt l=20n nfin=16",
        "Nmpc ck ckin vdd vdd pmos_rvt l=20n nfin=16",
        "Cck ck vss {20f*cap_scale}",
        "",
        "* Reference through a reference-buffer output stage, with the logic clock load",
        f"Vref refin 0 pulse({{vdd}} 0 {REFERENCE_EDGE:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {low_reference:.6e} {REFERENCE_PERIOD:.6e})",
        "Nmnr ref refin vss vss nmos_rvt l=20n nfin=12",
        "Nmpr ref refin vdd vdd pmos_rvt l=20n nfin=16",
        "Cref ref vss {2f*cap_scale}",
        "",
        "* Phase detector",
        "Xresampler ref ck late vdd vss resampler",
        "Xreplica ref early vdd vss early_replica",
        f"Xtdc early late {taps} vdd vss tdc",
        "",
        ".options method=trap",
        f".options chgtol={CHARGE_TOLERANCE}",
        f".options vntol={VNTOL}",
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran 0.5p {sample + 0.1e-9:.6e} 0 {MAX_STEP} uic",
        "set wr_singlescale",
        f"wrdata waves.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def read_point(folder, supply):
    """Capture offset in ps, Late's delay after its clock edge in ps, and the code."""
    path = Path(folder) / "waves.txt"
    if not path.is_file():
        raise spice.SimulationError(f"missing waveform {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4 + STAGES + 1:
        raise spice.SimulationError(f"garbled waveform {path}")
    time, ref, clock, late = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    taps = data[:, 5:]
    half = supply / 2

    # Offset of the clock edge that made Late
    data_edge, clock_edge, late_edge = replica.capture_edges(time, ref, clock, late, half)

    # Read the code at the reference's falling edge
    falls = replica.crossings(time, ref, half, rising=False)
    if falls.size == 0:
        raise spice.SimulationError("reference never falls")
    levels = [np.interp(falls[0], time, taps[:, k]) for k in range(STAGES)]
    code = replica.thermometer_code(levels, supply)
    return (clock_edge - data_edge) * 1e12, (late_edge - clock_edge) * 1e12, code


def main():
    env = spice.corner_environment()
    folder = env["folder"]
    print(f"early replica at {env['corner']}, {len(OFFSETS_PS)} clock offsets", flush=True)

    # Run one deck a clock offset
    decks = {f"offset_{k}": deck(env, offset * 1e-12) for k, offset in enumerate(OFFSETS_PS)}
    spice.run_decks(decks, folder)

    # Read each point
    offsets, delays, codes = [], [], []
    for k, nominal in enumerate(OFFSETS_PS):
        offset, delay, code = read_point(folder / f"offset_{k}", env["vdd"])
        print(f"clock {nominal:+d} ps at the source: {offset:.1f} ps after the reference at d, "
              f"Late {delay:.1f} ps after the clock, code {code}", flush=True)
        offsets.append(offset)
        delays.append(delay)
        codes.append(code)

    # Fit the points clear of the flop's aperture
    clear = replica.clear_of_aperture(delays)
    intercept, stage = replica.code_at_edge(np.array(offsets)[clear], np.array(codes)[clear], STAGES)
    mosfets = netlist.mosfet_count(env["netlist"].read_text(), "early_replica")

    print(f"code_at_edge = {intercept:.3f}")
    print(f"replica_error_codes = {abs(intercept):.3f}")
    print(f"stage_ps = {stage:.2f}")
    print(f"mosfets = {mosfets}")
    print_cpu_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, replica.ReplicaError) as error:
        print(f"early replica bench failed: {error}", file=sys.stderr)
        sys.exit(1)
