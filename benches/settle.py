#!/usr/bin/env python3
"""Wake settling and decoded input from the channel's code waveform."""

import argparse
import os
import sys

import numpy as np

PERIOD = 1 / 10.24e6
STEP_MV = 10.0
MID_CODE = 15.5
WINDOW = 16
FINAL_CYCLES = 256


def sample_codes(times, values, first_edge=0.0):
    """Code at every rising clock edge, rounded to whole codes."""
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise ValueError("the code waveform has no rising time axis")
    edges = np.arange(first_edge, times[-1], PERIOD)
    codes = np.interp(edges, times, values)
    if np.any(np.abs(codes - np.round(codes)) > 0.25):
        raise ValueError("the code waveform is between codes at a clock edge")
    return edges, np.round(codes)


def settle_time(edges, codes, release, final_cycles=FINAL_CYCLES):
    """Time from release until the 16-cycle mean stays within one step of the final mean."""
    if codes.size < final_cycles + WINDOW:
        raise ValueError(f"{codes.size} cycles, fewer than {final_cycles + WINDOW}")
    final = codes[-final_cycles:].mean()
    average = np.convolve(codes, np.ones(WINDOW) / WINDOW, mode="valid")
    ends = edges[WINDOW - 1:]
    outside = np.nonzero(np.abs(average - final) > 1.0)[0]
    if outside.size == 0:
        return max(ends[0] - release, 0.0), final
    if outside[-1] == average.size - 1:
        return ends[-1] - release, final
    return ends[outside[-1] + 1] - release, final


def read_waveform(path):
    """Read two columns (time, code) written by wrdata with a header line."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise ValueError(f"{path}: no header line")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise ValueError(f"{path}: no data")
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "code.txt"))
    parser.add_argument("--release-us", type=float, default=1.0)
    parser.add_argument("--final-cycles", type=int, default=FINAL_CYCLES,
                        help="cycles at the end of the run that give the final code")
    args = parser.parse_args()
    try:
        times, values = read_waveform(args.waveform)
        edges, codes = sample_codes(times, values)
        settle, final = settle_time(edges, codes, args.release_us * 1e-6, args.final_cycles)
    except (OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"final_code = {final:.4f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"decoded_mv = {(final - MID_CODE) * STEP_MV:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
