#!/usr/bin/env python3
"""Block benches at the corner crossings"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jujube import sweep  # noqa: E402

# Shortest bench of each block
BENCHES = ("dco", "clkbuf", "resampler", "tdc", "early_replica", "refbuf", "prescaler")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(sweep.CONFIG))
    parser.add_argument("--jobs", type=int, default=sweep.default_jobs(), help="signoff sim runs at a time")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run only these benches")
    parser.add_argument("--keep", action="append", default=[], choices=BENCHES,
                        help="read this bench's finished runs in --work as they are")
    parser.add_argument("--work", default="build/sweeps/crossings", help="folder for the runs")
    parser.add_argument("--out", default="doc/crossings.md", help="document to write")
    args = parser.parse_args()

    # Plan the runs
    config = sweep.load_config(args.config)
    benches = args.bench or list(BENCHES)
    left_out = {name: "left out by --bench on the command line" for name in BENCHES if name not in benches}
    runs = sweep.crossing_runs(config, benches, sweep.ROOT / args.work)
    for name, base, _, changes in sweep.crossings(config["corners"]):
        settings = " ".join(f"{key}={value}" for key, value in changes)
        print(f"crossing {name}: {base['name']} {settings}")
    print(f"{len(runs)} runs, {args.jobs} at a time, in {args.work}")

    # Run them
    start = time.monotonic()
    outcomes = sweep.run_all(runs, args.config, args.jobs, keep=args.keep)
    wall = time.monotonic() - start
    results = [result for run in runs for result in sweep.collect(run, config["rows"], outcomes[run][0])]

    # Write the document
    command = sweep.command_text("crossings", "benches/sweeps/crossings.py", sys.argv[1:])
    text = sweep.crossings_document(config, results, outcomes, left_out, command, wall, args.jobs)
    return sweep.finish(results, text, args.out, place=lambda run: run.label)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sweep.SweepError as error:
        sys.exit(f"sweep failed: {error}")
