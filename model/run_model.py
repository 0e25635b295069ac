#!/usr/bin/env python3
"""Build and run the channel model in Verilator."""

import argparse
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

import spectrum

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / name for name in (
    "model_params.sv", "gm1.sv", "idac.sv", "int1.sv", "int2.sv", "comp.sv",
    "channel_model.sv", "channel_tb.sv")] + [ROOT / "rtl" / "loopctl.sv"]
TOP = "channel_tb"
PERIOD = 1 / 10.24e6
MID_CODE = 15.5
STEP_MV = 10.0
TONE_HZ = 1000.9765625
SUMMARY = {"cycles": int, "captured": int, "offset_code": int, "capture_cycle": int,
           "out_acc_mean": float}


class ModelError(RuntimeError):
    """A build or a run of the model that failed."""


def tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])


def build(build_dir):
    """Compile the model and loopctl once; return the binary's path."""
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise ModelError(f"model sources missing: {', '.join(missing)}")

    # -O2 runs a record about 1.5 times faster than Verilator's default -Os
    command = ["verilator", "--binary", "-j", "1", "-CFLAGS", "-O2", "--top-module", TOP,
               "-Mdir", str(build_dir), *map(str, SOURCES)]
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("verilator is not on PATH") from None
    binary = build_dir / f"V{TOP}"
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed (exit {result.returncode}):\n"
                         f"{tail(result.stdout + result.stderr)}")
    print(f"run_model: built {binary} in {time.monotonic() - start:.1f} s",
          file=sys.stderr, flush=True)
    return binary


def parse_summary(text):
    """Read the name = value lines that the testbench prints at the end."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in SUMMARY:
            found[match.group(1)] = SUMMARY[match.group(1)](match.group(2))
    missing = [name for name in SUMMARY if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}:\n{tail(text)}")
    return found


def run_record(binary, params, stream, cycles, vin_dc, tone_vpp=0.0, tone_hz=TONE_HZ, seed=1,
               noise=True):
    """Run one record from power-down and return the summary as a dict."""
    if not Path(binary).is_file():
        raise ModelError(f"no model binary at {binary}")
    if not Path(params).is_file():
        raise ModelError(f"no parameter file at {params}")
    command = [str(binary), f"+params={params}", f"+stream={stream}", f"+cycles={int(cycles)}",
               f"+vin_dc={vin_dc!r}", f"+tone_vpp={tone_vpp!r}", f"+tone_hz={tone_hz!r}",
               f"+seed={int(seed)}", f"+noise={1 if noise else 0}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run failed (exit {result.returncode}), params {params}:\n"
                         f"{tail(result.stdout + result.stderr)}")
    summary = parse_summary(result.stdout)
    if summary["cycles"] != int(cycles):
        raise ModelError(f"model ran {summary['cycles']} cycles of {int(cycles)}")
    return summary


def read_codes(path):
    """Read a code stream file with the CIC script's reader, which checks header and length."""
    try:
        return spectrum.read_stream(path)
    except spectrum.SpectrumError as error:
        raise ModelError(str(error)) from None


def bench_cycles(tstop_s):
    """Clock periods of a transistor run of length tstop_s, as benches/settle.py samples it.

    settle.py reads the code at every rising edge from 0 to tstop; the first edge reads the
    reset code, and each later one the code after the falling edge before it.
    """
    return np.arange(0.0, tstop_s, PERIOD).size - 1


def decoded_dc(binary, params, vin, tstop_s, final_cycles=256, stream=None, seed=1):
    """Decoded input (mV) of a wake from power-down, as the transistor channel bench gives it."""
    cycles = bench_cycles(tstop_s)
    if cycles < final_cycles:
        raise ModelError(f"tstop {tstop_s * 1e6:.2f} us gives {cycles} cycles, "
                         f"fewer than the {final_cycles} averaged")
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(stream) if stream else Path(scratch) / "dc_stream.txt"
        run_record(binary, params, path, cycles, vin, seed=seed)
        codes = read_codes(path)
    return (codes[-final_cycles:].mean() - MID_CODE) * STEP_MV


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", required=True, help="build folder")
    parser.add_argument("--params", required=True)
    parser.add_argument("--stream", required=True)
    parser.add_argument("--cycles", type=int, default=(8 + 4096) * 512)
    parser.add_argument("--vin-dc", type=float, default=0.040)
    parser.add_argument("--tone-vpp", type=float, default=0.0)
    parser.add_argument("--tone-hz", type=float, default=TONE_HZ)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--no-noise", action="store_true")
    args = parser.parse_args()
    try:
        binary = build(args.build)
        start = time.monotonic()
        summary = run_record(binary, args.params, args.stream, args.cycles, args.vin_dc,
                             args.tone_vpp, args.tone_hz, args.seed, not args.no_noise)
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    print(f"run_model: {args.cycles} cycles in {time.monotonic() - start:.2f} s",
          file=sys.stderr)
    for name, value in summary.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
