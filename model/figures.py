# Figures of one corner

import math

import numpy as np

from model import logic as logic_twin
from model import loop, transfer

# Starts at each end of the tdc_offset range
OFFSET_STARTS = 16

IIR = 0x4
ACQUISITION = 0x5
TRACKING = 0x6


def field(value, low, width):
    return (value >> low) & ((1 << width) - 1)


def register_gains(registers=None):
    """Acquisition and tracking shifts held in the logic's registers, at reset or as given."""
    logic = logic_twin.Logic(registers)
    iir = logic.read(IIR)
    first, second = field(iir, 0, 3), field(iir, 4, 3)
    gears = {}
    for name, address in (("acquisition", ACQUISITION), ("tracking", TRACKING)):
        value = logic.read(address)
        gears[name] = transfer.Gains(proportional_shift=field(value, 0, 4), integral_shift=field(value, 8, 4),
                                     second_proportional_shift=field(value, 4, 4), iir_first=first,
                                     iir_second=second)
    return gears


def lock_survey(parameters, starts=None, registers=None, hold=0):
    """Runs from reset over the seeded starts, each held `hold` cycles past its lock."""
    return [loop.lock_from_reset(parameters, start, registers, hold=hold) for start in starts or loop.lock_starts()]


def ghz_label(reference_hz, ratio):
    return f"{ratio * reference_hz / 1e9:.1f}".replace(".", "p")


def reference_survey(parameters, starts=None, registers=None, references=loop.SURVEY_REFERENCES_HZ,
                     hold=loop.HOLD_CHECK_CYCLES):
    """Runs from reset at each reference of the survey, each held past its lock, by name."""
    return {f"{ghz_label(reference, parameters.ratio)}ghz": lock_survey(loop.at_reference(parameters, reference),
                                                                        starts, registers, hold)
            for reference in references}


def offset_survey(parameters, starts=None, registers=None, hold=loop.HOLD_CHECK_CYCLES):
    """Runs from reset with tdc_offset at each end of its accepted range, by name."""
    starts = starts or loop.lock_starts(32)[:OFFSET_STARTS]
    ends = (logic_twin.Registers.TDC_OFFSET_LOW, logic_twin.Registers.TDC_OFFSET_HIGH)
    return {f"offset_{offset}": lock_survey(parameters, starts, dict(registers or {}, tdc_offset=offset), hold)
            for offset in ends}


def corner_figures(parameters, starts=None, registers=None, surveys=None):
    """Bandwidth, peaking, lock time and TDC span of a corner's parameters, with the fitted figures.

    Lock is timed from reset over every run of the surveys (by default the seeded starts at every
    reference), and a start whose lock falls within the held cycles counts as a lock drop.
    """
    gears = register_gains(registers)
    gain = parameters.gain
    tracking = transfer.figures(gain, gears["tracking"], parameters.reference_hz)
    acquisition = transfer.figures(gain, gears["acquisition"], parameters.reference_hz)
    latency = transfer.latency_cycles()

    # Time each start from reset to lock at every reference
    surveys = surveys if surveys is not None else reference_survey(parameters, starts, registers)
    if not surveys or not all(surveys.values()):
        raise ValueError("the lock survey holds no runs")
    runs = [run for reference in surveys for run in surveys[reference]]
    times = np.array([run.lock_time_s for run in runs])
    out = {
        "bandwidth_mhz": tracking["bandwidth_mhz"],
        "peaking_db": tracking["peaking_db"],
        "lock_time_us": float(times.max() * 1e6),
        "lock_drops": int(sum(1 for run in runs if run.fell)),
        "tdc_span_periods": parameters.tdc_span_periods,
        "gain_codes_per_unit": gain,
        "kf_mhz": parameters.kf_hz / 1e6,
        "stage_ps": parameters.stage_s * 1e12,
        "crossover_mhz": tracking["crossover_mhz"],
        "margin_deg": tracking["margin_deg"],
        "zero_ratio": tracking["zero_ratio"],
        "acquisition_crossover_mhz": acquisition["crossover_mhz"],
        "acquisition_margin_deg": acquisition["margin_deg"],
        "proportional_latency_cycles": latency["proportional"],
        "integral_latency_cycles": latency["integral"],
        "lock_time_median_us": float(np.median(times) * 1e6),
        "lock_starts": len(runs),
        "lock_failures": int(sum(1 for run in runs if not math.isfinite(run.lock_time_s))),
    }
    for name, named_runs in surveys.items():
        out[f"lock_time_{name}_us"] = float(max(run.lock_time_s for run in named_runs) * 1e6)
        out[f"lock_drops_{name}"] = int(sum(1 for run in named_runs if run.fell))
    return out
