#!/usr/bin/env python3
"""Benches with every wire load doubled"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jujube import sweep  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(sweep.CONFIG))
    parser.add_argument("--jobs", type=int, default=sweep.default_jobs(), help="signoff sim runs at a time")
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--estimated", default="build/signoff/jujube_strobe/spec/values.csv",
                        help="values.csv of a whole signoff run with the estimated loads")
    parser.add_argument("--keep", action="append", default=[],
                        help="read this bench's finished runs in --work as they are")
    parser.add_argument("--work", default="build/sweeps/wireload", help="folder for the runs")
    parser.add_argument("--out", default="doc/wireload.md", help="document to write")
    args = parser.parse_args()

    # Read the estimated figures before any run
    config = sweep.load_config(args.config)
    estimated_path = Path(args.estimated)
    if not estimated_path.is_absolute():
        estimated_path = sweep.ROOT / estimated_path
    estimated = sweep.estimated_figures(estimated_path, config["rows"])
    print(f"estimated loads: {len(estimated)} figures from {args.estimated}")

    # Plan the runs
    runs, left_out = sweep.wire_load_runs(config, sweep.ROOT / args.work)
    if args.bench:
        unknown = sorted(set(args.bench) - {run.bench for run in runs})
        if unknown:
            parser.error(f"no bench with corners named {', '.join(unknown)}")
        skipped = {run.bench for run in runs if run.bench not in args.bench}
        left_out |= {bench: "left out by --bench on the command line" for bench in sorted(skipped)}
        runs = [run for run in runs if run.bench in args.bench]
    for bench, reason in left_out.items():
        print(f"not rerun: {bench}: {reason}")
    print(f"{len(runs)} runs, {args.jobs} at a time, in {args.work}")

    # Run them
    start = time.monotonic()
    outcomes = sweep.run_all(runs, args.config, args.jobs, keep=args.keep)
    wall = time.monotonic() - start
    results = [result for run in runs for result in sweep.collect(run, config["rows"], outcomes[run][0])]

    # Write the document
    command = sweep.command_text("wireload", "benches/sweeps/wireload.py", sys.argv[1:])
    text = sweep.wireload_document(config, results, outcomes, left_out, estimated_path, estimated, command, wall,
                                   args.jobs)
    return sweep.finish(results, text, args.out, place=lambda run: run.corner)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sweep.SweepError as error:
        sys.exit(f"sweep failed: {error}")
