#!/usr/bin/env python3
"""Logic bench: loopctl closed around the channel model in Verilator, and its reset test in Icarus."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOOPCTL = ROOT / "rtl" / "loopctl.sv"
LOGIC_TB = ROOT / "benches" / "logic_tb.sv"
RESET_TB = ROOT / "benches" / "reset_tb.sv"
MODEL_SOURCES = [ROOT / "model" / name for name in (
    "model_params.sv", "gm1.sv", "idac.sv", "int1.sv", "int2.sv", "comp.sv", "channel_model.sv")]
PARAMS = ROOT / "tests" / "cases" / "params_tt.txt"
SUMMARY = re.compile(r"^(\w+) = (-?\d+)$", re.M)


class BenchError(RuntimeError):
    """A build or a run of the bench that failed."""


def report(text):
    print(f"logic_bench: {text}", file=sys.stderr, flush=True)


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def build(command, log, what):
    """Run a compiler, keep its output in log, and stop on a failure."""
    report(f"building {what}")
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} failed to build (exit {result.returncode}), see {log}:\n"
                         f"{tail(result.stdout + result.stderr)}")
    report(f"built {what} in {time.monotonic() - start:.1f} s")


def run_streamed(command, log, name):
    """Run a testbench, echo each line to stderr as it comes, and return its output."""
    report(f"running {name}")

    # Echoed lines carry the testbench's name in front, so that the sign-off reads the
    # figures only from the lines that this script prints itself.
    lines = []
    with open(log, "w") as keep:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not on PATH") from None
        for line in process.stdout:
            keep.write(line)
            lines.append(line)
            print(f"{name}| {line.rstrip()}", file=sys.stderr, flush=True)
        code = process.wait()
    text = "".join(lines)
    if code != 0:
        raise BenchError(f"{name} exited with {code}, see {log}")
    return text


def summary(text, names, name):
    """Read the testbench's closing figures; each must be printed exactly once."""
    found = {}
    for key, value in SUMMARY.findall(text):
        if key in names:
            if key in found:
                raise BenchError(f"{name} printed {key} twice")
            found[key] = int(value)
    missing = [key for key in names if key not in found]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vin-mv", type=float, default=40.0, help="input DC (mV)")
    parser.add_argument("--pulse-mv", type=float, default=120.0,
                        help="pulse on the input DC (mV); its sign picks the end of the code")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--params", type=Path, default=PARAMS)
    args = parser.parse_args()
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report(f"working in {folder}")

    try:
        # inputs
        missing = [str(path) for path in [LOOPCTL, LOGIC_TB, RESET_TB, *MODEL_SOURCES, args.params]
                   if not path.is_file()]
        if missing:
            raise BenchError(f"missing: {', '.join(missing)}")

        # channel model and loopctl in Verilator
        logic_build = folder / "logic_build"
        binary = logic_build / "Vlogic_tb"
        build(["verilator", "--binary", "-j", "1", "--top-module", "logic_tb", "-Mdir",
               str(logic_build), *map(str, MODEL_SOURCES), str(LOGIC_TB), str(LOOPCTL)],
              folder / "logic_build.log", "logic_tb in Verilator")
        if not binary.is_file():
            raise BenchError(f"Verilator wrote no {binary}")
        text = run_streamed([str(binary), f"+params={args.params.resolve()}",
                             f"+vin_dc={args.vin_mv * 1e-3!r}",
                             f"+pulse_v={args.pulse_mv * 1e-3!r}", f"+seed={args.seed}"],
                            folder / "logic_tb.log", "logic_tb")
        logic = summary(text, ["failures"], "logic_tb")

        # reset test of loopctl alone in Icarus
        reset_binary = folder / "reset_tb.vvp"
        build(["iverilog", "-g2012", "-Wall", "-o", str(reset_binary), str(RESET_TB),
               str(LOOPCTL)], folder / "reset_build.log", "reset_tb in Icarus")
        text = run_streamed(["vvp", "-n", str(reset_binary)], folder / "reset_tb.log", "reset_tb")
        reset = summary(text, ["reset_unknowns", "failures"], "reset_tb")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr, flush=True)
        return 1

    # figures; the reset test's failed checks add to the bench's
    cpu = sum(getattr(resource.getrusage(who), field)
              for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
              for field in ("ru_utime", "ru_stime"))
    report(f"logic_tb failed {logic['failures']} checks, reset_tb {reset['failures']}; "
           f"{cpu:.1f} CPU seconds, {time.monotonic() - started:.1f} s of wall time")
    print(f"failures = {logic['failures'] + reset['failures']}", flush=True)
    print(f"reset_unknowns = {reset['reset_unknowns']}", flush=True)
    print(f"cpu_bench_s = {cpu:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
