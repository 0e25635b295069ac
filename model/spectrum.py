#!/usr/bin/env python3
"""CIC and FFT of the channel's code stream."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

CLOCK_HZ = 10_240_000
RATIO = 512
ORDER = 3
OUTPUT_HZ = CLOCK_HZ / RATIO
FILL = ORDER - 1
BAND_HZ = (300.0, 10e3)
HARMONICS = range(2, 10)
BIN_TOLERANCE = 1e-6
MV_PER_CODE = 10.0
MID_CODE = 15.5
TOP_CODE = 31
HEADER = "# copdds code stream fs_hz={} cycles={}"
HEADER_PATTERN = re.compile(r"# copdds code stream fs_hz=(\d+) cycles=(\d+)")
FIGURES = ("sndr_db", "thd_pct", "tone_mv", "mean_mv", "noise_uvrms")


class SpectrumError(Exception):
    """A stream or a request that cannot be analysed."""


def read_stream(path):
    """Return the codes of a code stream file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpectrumError(f"no such file: {path}") from None
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None

    # check the header
    if not data:
        raise SpectrumError(f"{path} is empty")
    first, _, body = data.partition(b"\n")
    if not first.startswith(b"#"):
        raise SpectrumError(f"{path} has no header: line 1 is {shown(first)}")
    match = HEADER_PATTERN.fullmatch(first.decode("ascii", "replace"))
    if not match:
        raise SpectrumError(f"{path}: malformed header {shown(first)}, "
                            f"expected '{HEADER.format(CLOCK_HZ, 'N')}'")
    if int(match.group(1)) != CLOCK_HZ:
        raise SpectrumError(f"{path}: stream clock is {match.group(1)} Hz, "
                            f"the CIC is set for {CLOCK_HZ} Hz")
    cycles = int(match.group(2))

    # parse the codes
    codes = parse_codes(path, body)
    if codes.size != cycles:
        kind = "truncated" if codes.size < cycles else "too long"
        raise SpectrumError(f"{path} is {kind}: header says {cycles} codes, "
                            f"file holds {codes.size}")
    return codes


def shown(line):
    """Quote at most 60 characters of a line."""
    text = line.decode("ascii", "backslashreplace")
    return repr(text if len(text) <= 60 else text[:57] + "...")


def parse_codes(path, body):
    """Parse the lines after the header and name the first bad one."""
    raw = np.frombuffer(body, dtype=np.uint8)
    if raw.size == 0:
        return np.zeros(0, dtype=np.int64)

    # find line ends, last line may lack its newline
    newline = raw == ord("\n")
    ends = np.flatnonzero(newline)
    if not newline[-1]:
        ends = np.append(ends, raw.size)
    starts = np.concatenate(([0], ends[:-1] + 1))
    lengths = ends - starts

    # read lines of one or two digits at array speed
    ones = raw[ends - 1].astype(np.int64) - ord("0")
    tens = np.where(lengths == 2, raw[np.maximum(ends - 2, 0)].astype(np.int64) - ord("0"), 0)
    codes = 10 * tens + ones
    odd = (lengths < 1) | (lengths > 2) | (codes > TOP_CODE)
    stray = np.flatnonzero(~newline & ((raw < ord("0")) | (raw > ord("9"))))
    odd[np.searchsorted(ends, stray)] = True
    if not odd.any():
        return codes

    # read the rest line by line from the first odd one
    first = int(np.argmax(odd))
    lines = body[starts[first]:].split(b"\n")
    if lines[-1] == b"":
        lines.pop()
    for index, line in enumerate(lines, start=first):
        number = index + 2
        if not re.fullmatch(rb"[+-]?[0-9]+", line):
            raise SpectrumError(f"{path} line {number} is not an integer: {shown(line)}")
        code = int(line)
        if not 0 <= code <= TOP_CODE:
            raise SpectrumError(f"{path} line {number}: code {code} is outside 0 to {TOP_CODE}")
        codes[index] = code
    return codes


def cic_kernel():
    """Return the CIC's impulse response in integers (gain RATIO**ORDER)."""
    kernel = np.ones(RATIO, dtype=np.int64)
    for _ in range(ORDER - 1):
        kernel = np.convolve(kernel, np.ones(RATIO, dtype=np.int64))
    return kernel


def decimate(codes):
    """Third-order CIC by 512, in codes, starting from an empty filter."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise SpectrumError("decimate needs a one-dimensional array of integer codes")
    frames = codes.size // RATIO
    if frames == 0:
        raise SpectrumError(f"{codes.size} codes are fewer than one output sample ({RATIO})")

    # split the kernel into one phase per delayed frame
    padded = np.zeros(ORDER * RATIO, dtype=np.int64)
    kernel = cic_kernel()
    padded[:kernel.size] = kernel
    phases = padded.reshape(ORDER, RATIO)[:, ::-1]

    # sum exactly in int64
    # The running sums of an integrator CIC wrap int64 on a full record, so the
    # kernel is applied frame by frame instead; the largest sum is 31 * 2**27.
    blocks = codes[:frames * RATIO].astype(np.int64).reshape(frames, RATIO)
    sums = np.zeros(frames, dtype=np.int64)
    for delay, phase in enumerate(phases):
        part = blocks @ phase
        sums[delay:] += part[:frames - delay]
    return sums / float(RATIO ** ORDER)


def cic_power(frequency_hz):
    """Return the CIC's power response at each frequency."""
    angle = np.pi * np.asarray(frequency_hz, dtype=float) / CLOCK_HZ
    small = np.abs(np.sin(angle)) < 1e-12
    safe = np.where(small, 1.0, np.sin(angle))
    gain = np.where(small, 1.0, np.sin(RATIO * angle) / (RATIO * safe))
    return gain ** (2 * ORDER)


def tone_bin(tone_hz, points):
    """Return the odd bin of a coherent in-band tone."""
    position = tone_hz * points / OUTPUT_HZ
    nearest = round(position)
    if abs(position - nearest) > BIN_TOLERANCE:
        raise SpectrumError(f"tone {tone_hz} Hz is not coherent: it falls on bin {position:.6f} "
                            f"of {points}, {abs(position - nearest):.2e} from bin {nearest}")
    if nearest % 2 == 0:
        raise SpectrumError(f"tone {tone_hz} Hz falls on even bin {nearest}, it must be odd")
    if not BAND_HZ[0] <= tone_hz <= BAND_HZ[1] or nearest >= points // 2:
        raise SpectrumError(f"tone {tone_hz} Hz is outside {BAND_HZ[0]:g} Hz to {BAND_HZ[1]:g} Hz")
    return nearest


def analyse(decimated, tone_hz, skip=8, points=4096):
    """Return SNDR, THD and level figures of one record, referred to the input."""
    decimated = np.asarray(decimated, dtype=float)
    if points < 16 or points % 2:
        raise SpectrumError(f"points must be even and at least 16, not {points}")
    if skip < FILL:
        raise SpectrumError(f"skip {skip} leaves CIC fill in the record, use at least {FILL}")
    signal = tone_bin(tone_hz, points)
    if decimated.size < skip + points:
        raise SpectrumError(f"record too short: {decimated.size} decimated samples, "
                            f"the analysis needs {skip} + {points} "
                            f"({(skip + points) * RATIO} codes)")

    # take one-sided power per bin (codes squared)
    record = decimated[skip:skip + points]
    output = np.abs(np.fft.rfft(record)) ** 2 / points ** 2
    output[1:-1] *= 2
    frequency = np.arange(output.size) * OUTPUT_HZ / points

    # refer to the input through the CIC
    response = cic_power(frequency)
    referred = output / response

    # sum the band
    low = math.ceil(BAND_HZ[0] * points / OUTPUT_HZ - BIN_TOLERANCE)
    high = math.floor(BAND_HZ[1] * points / OUTPUT_HZ + BIN_TOLERANCE)
    harmonics = [order * signal for order in HARMONICS if order * signal <= high]
    tone_power = referred[signal]
    rest = referred[low:high + 1].sum() - tone_power
    harmonic_power = referred[harmonics].sum()

    return {
        "sndr_db": 10 * math.log10(tone_power / rest),
        "thd_pct": 100 * math.sqrt(harmonic_power / tone_power) if harmonics else math.nan,
        "tone_mv": math.sqrt(2 * tone_power) * MV_PER_CODE,
        "mean_mv": (record.mean() - MID_CODE) * MV_PER_CODE,
        "noise_uvrms": math.sqrt(rest) * MV_PER_CODE * 1e3,
        "tone_bin": signal,
        "band_bins": (low, high),
        "harmonic_bins": harmonics,
        "frequency_hz": frequency,
        "output_power": output,
        "cic_power": response,
        "input_power": referred,
    }


def write_spectrum(path, result):
    """Write every bin of a record as CSV, in mV squared."""
    low, high = result["band_bins"]
    parts = {result["tone_bin"]: "tone"}
    parts.update({index: "harmonic" for index in result["harmonic_bins"]})
    lines = ["bin,frequency_hz,cic_db,output_mv2,input_mv2,part"]
    for index, frequency in enumerate(result["frequency_hz"]):
        if index == 0:
            part = "dc"
        elif index < low or index > high:
            part = "out"
        else:
            part = parts.get(index, "noise")
        lines.append(f"{index},{frequency:.6f},{10 * math.log10(result['cic_power'][index]):.4f},"
                     f"{result['output_power'][index] * MV_PER_CODE ** 2:.6e},"
                     f"{result['input_power'][index] * MV_PER_CODE ** 2:.6e},{part}")
    try:
        Path(path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise SpectrumError(f"cannot write {path}: {error.strerror}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR and THD of a copdds code stream.")
    parser.add_argument("stream", help="code stream file")
    parser.add_argument("--tone-hz", type=float, required=True,
                        help="tone frequency, on an odd bin (1000.9765625 is bin 205)")
    parser.add_argument("--skip", type=int, default=8,
                        help="leading decimated samples to drop (CIC fill and wake)")
    parser.add_argument("--points", type=int, default=4096, help="FFT length")
    parser.add_argument("--write-spectrum", metavar="FILE.csv", help="write every bin to a CSV file")
    options = parser.parse_args(arguments)

    try:
        codes = read_stream(options.stream)
        print(f"read {codes.size} codes from {options.stream}", flush=True)
        decimated = decimate(codes)
        print(f"decimated to {decimated.size} samples at {OUTPUT_HZ:g} Hz", flush=True)
        result = analyse(decimated, options.tone_hz, options.skip, options.points)
        if options.write_spectrum:
            write_spectrum(options.write_spectrum, result)
            print(f"wrote {options.write_spectrum}", flush=True)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
