# Figures of a parameter file

import argparse
import sys

from model import figures, loop, parameters


def describe(start):
    return (f"reference phase {start.reference_phase:.3f}, prescaler phase {start.prescaler_phase:.3f}, "
            f"grid shift {start.grid_shift:+.4f}")


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m model", description="Figures of a parameter file")
    arguments.add_argument("parameter_file")
    arguments.add_argument("--starts", type=int, default=64, help="seeded starts from reset (32 or more)")
    options = arguments.parse_args(argv)

    try:
        corner = parameters.load(options.parameter_file)
    except parameters.ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model of {corner.corner}, from {corner.made_by}", flush=True)

    # Run the starts from reset at every reference, each held past its lock
    starts = loop.lock_starts(options.starts)
    print(f"lock from reset over {len(starts)} starts at {len(loop.SURVEY_REFERENCES_HZ)} references", flush=True)
    surveys = figures.reference_survey(corner, starts)
    for name, runs in surveys.items():
        print(f"ring at {name}", flush=True)
        for number, run in enumerate(runs):
            outcome = f"lock at {run.lock_time_s * 1e6:.3f} us" if run.lock_edge is not None else (
                "band_fail" if run.band_fail else "no lock")
            if run.fell:
                outcome += f", fell at edge {run.fall_edge}"
            error = "no search" if run.search_error_hz is None else f"{run.search_error_hz / 1e6:+.1f} MHz"
            print(f"  start {number:2d} ({describe(run.start)}): search left {error}, {outcome}", flush=True)
        worst = max(runs, key=lambda run: run.lock_time_s)
        print(f"  worst start: {describe(worst.start)}")

    # Print the figures
    for name, value in figures.corner_figures(corner, starts, surveys=surveys).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
