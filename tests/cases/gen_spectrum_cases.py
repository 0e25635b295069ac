#!/usr/bin/env python3
"""Code streams for the spectrum tests."""

import argparse
from pathlib import Path

import numpy as np

CLOCK_HZ = 10_240_000
RATIO = 512
POINTS = 4096
SKIP = 8
TONE_BIN = 205
TONE_HZ = TONE_BIN * CLOCK_HZ / RATIO / POINTS
FULL_CYCLES = (SKIP + POINTS) * RATIO
TOP_CODE = 31
HERE = Path(__file__).resolve().parent


def header(cycles):
    return f"# copdds code stream fs_hz={CLOCK_HZ} cycles={cycles}"


def stream_text(codes, cycles=None):
    """Return the file text of a stream, with a header count of cycles if given."""
    codes = np.asarray(codes, dtype=np.int64)
    count = codes.size if cycles is None else cycles
    if codes.size == 0 or codes.min() < 0 or codes.max() > 99:
        return "\n".join([header(count)] + [str(code) for code in codes]) + "\n"

    # lay out one or two digits and a newline per code
    wide = codes >= 10
    size = 2 + wide
    end = np.cumsum(size)
    text = np.full(end[-1], ord("\n"), dtype=np.uint8)
    text[end[wide] - 3] = ord("0") + codes[wide] // 10
    text[end - 2] = ord("0") + codes % 10
    return header(count) + "\n" + text.tobytes().decode("ascii")


def write_stream(path, codes, cycles=None):
    Path(path).write_text(stream_text(codes, cycles))
    return Path(path)


def shaped_round(levels):
    """Round to integer codes with first-order error feedback.

    Plain rounding of a tone that moves a few hundredths of a code per clock
    leaves rounding error that follows the tone, which is distortion, not
    white noise. Rounding the running sum pushes the error above the band
    instead (it is shaped by 1 - z^-1, about 44 dB down at 10 kHz).
    """
    base = np.floor(levels.mean())
    running = np.round(np.cumsum(levels - base))
    return (np.diff(running, prepend=0.0) + base).astype(np.int64)


def tone_stream(amplitude, center, sigma, harmonic=0.0, cycles=FULL_CYCLES, seed=1):
    """Return the codes of a tone on a DC level with white Gaussian noise.

    The tone sits on bin 205 of the record. harmonic is the second harmonic's
    amplitude as a fraction of the tone's. The second value returned counts the
    codes that had to be clipped into 0 to 31.
    """
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * TONE_HZ * np.arange(cycles) / CLOCK_HZ
    levels = (center + amplitude * np.sin(phase + 0.3)
              + harmonic * amplitude * np.sin(2 * phase + 1.1)
              + sigma * rng.standard_normal(cycles))
    codes = shaped_round(levels)
    clipped = int(np.count_nonzero((codes < 0) | (codes > TOP_CODE)))
    return np.clip(codes, 0, TOP_CODE), clipped


def small_cases():
    """Return the committed cases as file name and text."""
    codes, _ = tone_stream(amplitude=8.0, center=19.5, sigma=0.3, cycles=1500, seed=7)
    garbled_word = stream_text(codes).split("\n")
    garbled_word[700] = "17.5"
    garbled_code = stream_text(codes).split("\n")
    garbled_code[900] = "40"
    short, _ = tone_stream(amplitude=8.0, center=19.5, sigma=0.3, cycles=3 * RATIO, seed=7)
    return {
        "spectrum_truncated.txt": stream_text(codes[:1200], cycles=codes.size),
        "spectrum_garbled_word.txt": "\n".join(garbled_word),
        "spectrum_garbled_code.txt": "\n".join(garbled_code),
        "spectrum_no_header.txt": stream_text(codes).split("\n", 1)[1],
        "spectrum_bad_header.txt": stream_text(codes).replace(" cycles=", " count=", 1),
        "spectrum_short.txt": stream_text(short),
    }


def main():
    parser = argparse.ArgumentParser(description="Write the spectrum test cases.")
    parser.add_argument("--full", metavar="FILE",
                        help="also write a full record (tone and noise, 6 MB) to FILE")
    options = parser.parse_args()

    for name, text in small_cases().items():
        (HERE / name).write_text(text)
        print(f"wrote {HERE / name} ({len(text)} bytes)")

    if options.full:
        codes, clipped = tone_stream(amplitude=9.0, center=19.5, sigma=0.25)
        write_stream(options.full, codes)
        print(f"wrote {options.full}: {codes.size} codes, tone {TONE_HZ} Hz, {clipped} clipped")


if __name__ == "__main__":
    main()
