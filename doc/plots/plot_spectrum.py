#!/usr/bin/env python3
"""Plot the model's output spectrum of the SNDR record."""

import argparse
import csv
import math
import sys

import plotting

BAND_HZ = (300.0, 10e3)


def read_spectrum(path):
    """Return frequency, input-referred power (mV^2) and part of every bin."""
    rows = []
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                rows.append((float(row["frequency_hz"]), float(row["input_mv2"]), row["part"]))
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"plot_spectrum: cannot read {path}: {error}")
    if not rows:
        sys.exit(f"plot_spectrum: {path} holds no bins")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectrum", help="model_spectrum.csv written by the model bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--sndr", type=float, help="SNDR that the bench printed, for the title")
    parser.add_argument("--title", default="Model output spectrum, tt, 20 mVpp at 1 kHz on 40 mV")
    args = parser.parse_args()
    rows = read_spectrum(args.spectrum)

    # levels in dB against full scale (120 mVpp, 42.4 mVrms)
    full_scale_mv2 = (60.0 / math.sqrt(2)) ** 2
    frequency = [f for f, _, part in rows if part != "dc"]
    level = [10 * math.log10(max(p, 1e-30) / full_scale_mv2) for _, p, part in rows if part != "dc"]

    # draw the bins and the band
    plt = plotting.pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency, level, color="C0", linewidth=0.7)
    axes.axvspan(*BAND_HZ, color="C2", alpha=0.08, label="signal band")
    title = args.title if args.sndr is None else f"{args.title}, SNDR {args.sndr:.1f} dB"
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("bin power, input-referred (dBFS)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_spectrum: wrote {args.output}")


if __name__ == "__main__":
    main()
