"""DCO tuning curves"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNER = re.compile(r"(tt|ss|ff)_[0-9p]+v_m?[0-9]+c")
WINDOW_GHZ = (2.8, 3.6)


def read_bands(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no bands")
    try:
        bands = [int(row["band"]) for row in rows]
        fine0 = [float(row["f_fine0_hz"]) / 1e9 for row in rows]
        fine32 = [float(row["f_fine32_hz"]) / 1e9 for row in rows]
    except (KeyError, ValueError) as error:
        raise SystemExit(f"{path}: garbled band table ({error})")
    return bands, fine0, fine32


def label_of(path):
    match = CORNER.search(str(Path(path).resolve()))
    return match.group(0) if match else Path(path).parent.name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", nargs="+", help="dco_bands.csv of each corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    axes.axhspan(*WINDOW_GHZ, color="0.88", zorder=0, label="2.8 to 3.6 GHz")

    # Draw one pair of curves a corner
    for index, path in enumerate(args.csv):
        bands, fine0, fine32 = read_bands(path)
        color = f"C{index}"
        label = label_of(path)
        print(f"{label}: {len(bands)} bands from {path}", flush=True)
        axes.plot(bands, fine0, color=color, lw=1.2, label=f"{label}, fine 0")
        axes.plot(bands, fine32, color=color, lw=1.2, ls="--", label=f"{label}, fine 32")

    axes.set_xlabel("band")
    axes.set_ylabel("frequency (GHz)")
    axes.set_yscale("log")
    axes.set_yticks([1, 1.5, 2, 2.8, 3.6, 5, 8])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlim(0, 63)
    axes.grid(True, which="major", lw=0.4, color="0.75")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out)
    size = Path(args.out).stat().st_size
    print(f"wrote {args.out}, {size / 1024:.0f} kB", flush=True)
    if size > 100 * 1024:
        sys.exit(f"{args.out} is over 100 kB")


if __name__ == "__main__":
    main()
