#!/usr/bin/env python3
"""Plot the model's SNDR against input level from a model bench log."""

import argparse
import re
import sys

import plotting

LEVEL = re.compile(r"^sndr_(m?)(\d+)_dbfs = (\S+)$")
DYNAMIC_RANGE = re.compile(r"^dr_db = (\S+)$")


def read_levels(path):
    """Return the (level dBFS, SNDR dB) pairs and the dynamic range of one log."""
    points, dynamic_range = [], None
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"plot_sndr_level: cannot read {path}: {error.strerror}")
    for line in lines:
        match = LEVEL.match(line.strip())
        if match:
            level = -float(match.group(2)) if match.group(1) else float(match.group(2))
            points.append((level, float(match.group(3))))
        match = DYNAMIC_RANGE.match(line.strip())
        if match:
            dynamic_range = float(match.group(1))
    if len(points) < 3 or dynamic_range is None:
        sys.exit(f"plot_sndr_level: {path} lacks the SNDR levels or dr_db")
    return sorted(points), dynamic_range


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", metavar="CORNER=LOG",
                        help="command.log of the model bench at a corner")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()

    # one curve a corner
    plt = plotting.pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for entry in args.logs:
        corner, _, path = entry.partition("=")
        if not path:
            sys.exit(f"plot_sndr_level: give CORNER=LOG, not {entry}")
        points, dynamic_range = read_levels(path)
        levels, sndr = zip(*points)
        axes.plot(levels, sndr, marker="o", markersize=3,
                  label=f"{corner}, DR {dynamic_range:.1f} dB")

    # the 0 dB line gives the dynamic range
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("tone level on 40 mV (dBFS, full scale 120 mVpp)")
    axes.set_ylabel("SNDR, 300 Hz to 10 kHz (dB)")
    axes.set_title("Model SNDR against input level", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_sndr_level: wrote {args.output}")


if __name__ == "__main__":
    main()
