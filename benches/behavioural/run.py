#!/usr/bin/env python3
"""Behavioural closed loop around the loop logic"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jujube import cosim, measure, spice  # noqa: E402

VDD = 0.7
REFERENCE_PERIOD = 2.5e-9
FIRST_RISE = 1.0e-9
EDGE = 20e-12
CENTRE_FREQUENCY = 3.2e9
CENTRE_BAND = 20
CENTRE_UNITS = 16
BAND_STEP = 86e6
FINE_STEP = 7e6
STAGE_DELAY = 8e-12
FLOP_DELAY = 20e-12
STAGES = 32
TDC_OFFSET = 16
CYCLES = 55


def deck(step_codes, program, cycle_log):
    """Deck text of the behavioural loop started with a phase step in codes."""
    # Place the oscillator edge step_codes away from the offset, mid-stage
    reference_edge = FIRST_RISE + EDGE / 2
    lag = (TDC_OFFSET + step_codes + 0.5) * STAGE_DELAY
    phase_start = (-CENTRE_FREQUENCY * (reference_edge + lag)) % 1.0

    # Tie the count clock low, since a preset start in the tracking gear never counts
    nodes_in = ["ref", "rst_n"] + [f"q{k}" for k in range(STAGES)] + ["0"]
    nodes_out = [f"band{k}" for k in range(6)] + [f"fine{k}" for k in range(32)] + ["presc_en"]
    logic = cosim.instance("loop", nodes_in, nodes_out, VDD, 18, program, cycle_log=cycle_log)

    band = " + ".join(f"{1 << k}*v(band{k})" for k in range(6))
    units = " + ".join(f"v(fine{k})" for k in range(32))
    frequency = (f"{CENTRE_FREQUENCY:.6g} + {BAND_STEP:.6g}*({CENTRE_BAND} - ({band})/{VDD})"
                 f" + {FINE_STEP:.6g}*({CENTRE_UNITS} - ({units})/{VDD})")

    chain = []
    for k in range(STAGES):
        source = "early_d" if k == 0 else f"tap{k - 1}_d"
        chain.append(f"astage{k} {source} tap{k}_d stage")
        chain.append(f"alatch{k} tap{k}_d ~late_d null null q{k}_d null latch")
    chain_lines = "\n".join(chain)
    taps = " ".join(f"q{k}_d" for k in range(STAGES))
    analog_taps = " ".join(f"q{k}" for k in range(STAGES))
    stop = FIRST_RISE + (CYCLES + 0.6) * REFERENCE_PERIOD

    return f"""behavioural loop with the loop logic through d_cosim

* reference and reset
vref ref 0 pulse(0 {VDD} {FIRST_RISE:.6g} {EDGE:.6g} {EDGE:.6g} {REFERENCE_PERIOD / 2 - EDGE:.6g} {REFERENCE_PERIOD:.6g})
vreset rst_n 0 pwl(0 0 0.5n 0 0.52n {VDD})

* ring as a phase integrator; hold the centre frequency until the logic drives its outputs
bfrequency 0 phase i = time < 60p ? {CENTRE_FREQUENCY:.6g} : {frequency}
cphase phase 0 1 ic={phase_start:.9f}
bring osc 0 v = {VDD / 2}*(1 + tanh(6*sin(2*pi*v(phase))))

* bridges into the digital stand-ins
adigital [osc ref] [osc_d ref_d] threshold
.model threshold adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1e-12 fall_delay=1e-12

* resampler, Early replica, delay chain and latches transparent while Late is low
aresample ref_d osc_d null null late_d null flop
.model flop d_dff clk_delay={FLOP_DELAY - 1e-12:.6g} rise_delay=1e-12 fall_delay=1e-12
areplica ref_d early_d replica
.model replica d_buffer rise_delay={FLOP_DELAY:.6g} fall_delay={FLOP_DELAY:.6g}
.model stage d_buffer rise_delay={STAGE_DELAY:.6g} fall_delay={STAGE_DELAY:.6g}
.model latch d_dlatch data_delay=1e-12 enable_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
{chain_lines}
aoutputs [{taps}] [{analog_taps}] levels
.model levels dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=15p t_fall=15p

{logic}
.control
set num_threads=1
save v(osc) v(phase)
tran 1p {stop:.6g} 0 1p uic
wrdata oscillator.txt v(osc)
let final_phase = v(phase)[length(v(phase)) - 1]
echo "ring_cycles = $&final_phase"
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=float, default=10.0, help="phase step in codes")
    parser.add_argument("--folder", default=None, help="work folder")
    arguments = parser.parse_args()

    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR")
                  or Path(__file__).resolve().parents[2] / "build/behavioural")
    run_folder = folder / "loop"
    run_folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # Build the logic in the tracking gear at the centre word
    print(f"building the loop logic in {run_folder}", flush=True)
    cosim.build(run_folder, {
        "PRESET_BAND": CENTRE_BAND,
        "PRESET_FINE": cosim.fine_word(CENTRE_UNITS),
        "TDC_OFFSET": TDC_OFFSET,
        "START_GEAR": "tracking",
    })
    log = run_folder / "cycles.txt"
    log.unlink(missing_ok=True)

    # Run the loop
    print(f"running {CYCLES} reference cycles with a step of {arguments.step:g} codes", flush=True)
    figures = spice.run_deck(deck(arguments.step, "loop_logic.vvp", "cycles.txt"), run_folder,
                             "loop", expect=("ring_cycles",))

    # Judge the final cycles
    cycles = cosim.read_cycle_log(log)
    waveform = spice.read_columns(run_folder / "oscillator.txt")
    edges = measure.rising_edges(waveform[:, 0], waveform[:, 1], VDD / 2)
    rises = cycles["rise_ps"] * 1e-12
    held = measure.hold_cycles(rises, edges, cycles["code"], 0)
    settled = len(cycles["code"]) - 1 - held
    elapsed = time.monotonic() - started

    for index in range(len(cycles["cycle"])):
        print(f"cycle {int(cycles['cycle'][index]):3d}: count {int(cycles['count'][index]):2d}"
              f" code {int(cycles['code'][index]):+3d} fine {cycles['fine_word'][index]:8.4f}"
              f" units {int(cycles['units'][index]):2d}")
    print(f"ring_cycles = {figures['ring_cycles']:.4f}")
    print(f"logged_cycles = {len(cycles['cycle'])}")
    print(f"first_code = {int(cycles['code'][0])}")
    print(f"settled_cycle = {settled}")
    print(f"final_code_max = {int(np.max(np.abs(cycles['code'][-20:])))}")
    print(f"hold_cycles = {held}")
    print(f"wall_s = {elapsed:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
