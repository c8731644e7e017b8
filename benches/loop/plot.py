"""Lock transient plot"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OFFSET = 16
WINDOW = 3


def read_codes(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no cycles")
    try:
        return [int(row["cycle"]) for row in rows], [int(row["code"]) for row in rows]
    except (KeyError, ValueError) as error:
        raise SystemExit(f"{path}: garbled lock transient ({error})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="lock_transient.csv of a loop run")
    parser.add_argument("--label", required=True, help="the run, for the title")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args()

    cycles, codes = read_codes(args.csv)
    print(f"{len(cycles)} cycles from {args.csv}", flush=True)

    # Draw the code against the lock window
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    axes.axhspan(OFFSET - WINDOW, OFFSET + WINDOW, color="0.88", zorder=0, label="TDCos \u00b1 3")
    axes.axhline(OFFSET, color="0.5", lw=0.8)
    axes.step(cycles, codes, where="mid", color="C0", lw=1.4, label="decoded TDC code")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("TDC code")
    axes.set_ylim(0, 32)
    axes.set_title(f"Lock transient, transistors, {args.label}", fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out} ({Path(args.out).stat().st_size} bytes)", flush=True)


if __name__ == "__main__":
    main()
