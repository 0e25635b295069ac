#!/usr/bin/env python3
"""Plot the feedback code after power-down release from a channel bench run."""

import argparse
import sys
from pathlib import Path

import numpy as np

import plotting

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import settle  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="code.txt written by benches/channel.sp")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Wake-up at 40 mV, tt, schematic")
    args = parser.parse_args()

    # sample the code and its 16-cycle mean
    edges, codes = settle.sample_codes(*settle.read_waveform(args.waveform))
    settle_time, final = settle.settle_time(edges, codes, 1e-6)
    mean = np.convolve(codes, np.ones(settle.WINDOW) / settle.WINDOW, mode="valid")

    # draw the code, its mean and the one-step band
    plt = plotting.pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.step(edges * 1e6, codes, where="post", color="0.7", linewidth=0.8, label="code")
    axes.plot(edges[settle.WINDOW - 1:] * 1e6, mean, color="C0", label="16-cycle mean")
    axes.axhspan(final - 1, final + 1, color="C2", alpha=0.15, label="final mean +-1 step")
    axes.axvline((1e-6 + settle_time) * 1e6, color="C3", linestyle="--",
                 label=f"settled, {settle_time * 1e6:.1f} us after release")
    axes.set_xlabel("time (us), power-down released at 1 us")
    axes.set_ylabel("feedback code")
    axes.set_title(args.title, fontsize=10)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_wake: wrote {args.output}")


if __name__ == "__main__":
    main()
