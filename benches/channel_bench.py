#!/usr/bin/env python3
"""Channel on transistors against the model at the same corner."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

LEAF_CELLS = {"bias", "gm1", "idac_array", "idac_steer", "int2", "comp"}
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
PARAMETERS = ("vin", "tstop")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def flatten(path):
    """Deck text with its relative includes inlined; a leaf cell file is refused."""
    lines = []
    for line in path.read_text().splitlines()[1:] if path.suffix == ".sp" else path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not match.group(1).startswith("/"):
            target = (path.parent / match.group(1)).resolve()
            if target.parent == ROOT / "cells" and target.stem in LEAF_CELLS:
                raise RuntimeError(f"{path.name} includes the leaf cell {target.name}")
            lines.append(f"* from {target.relative_to(ROOT)}")
            lines.extend(flatten(target))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(folder):
    """Transistor deck on the sign-off's header and netlist."""
    body = [line for line in flatten(ROOT / "benches" / "channel.sp")
            if line.strip().lower() != ".end"]
    overrides = [f".param {name}={os.environ[f'SIGNOFF_{name.upper()}']}"
                 for name in PARAMETERS if f"SIGNOFF_{name.upper()}" in os.environ]
    deck = ["copdds channel on transistors",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            *body,
            "* the row's own input and run length",
            *overrides,
            ".end"]
    path = folder / "channel.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def start_transistors(folder):
    """Start the channel deck in the background; return the process and its log."""
    deck = write_deck(folder)
    print("channel: running the transistor channel", flush=True)
    log = folder / "channel.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
    return process, log


def finish_transistors(process, log):
    """Wait for the channel deck; return its printed figures and analysis time."""
    status = process.wait()
    text = log.read_text()
    for marker in ("Error", "error:", "Timestep too small", "interrupted"):
        if marker in text:
            raise RuntimeError(f"the transistor run stopped ({marker}); see {log}")
    if status != 0:
        raise RuntimeError(f"ngspice exited with {status}; see {log}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    seconds = re.findall(r"Total analysis time \(seconds\) = ([\d.]+)", text)
    if not seconds:
        raise RuntimeError(f"no analysis time in {log}")
    figures["cpu_transistor_s"] = seconds[-1]
    return figures


def settle(folder):
    """Settle time and decoded input of the transistor run."""
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py"),
                             str(folder / "code.txt")], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"settle measure failed: {result.stderr.strip()}")
    return dict(FIGURE.match(line).groups() for line in result.stdout.splitlines()
                if FIGURE.match(line))


def model_decoded(folder, vin, tstop):
    """Decoded input of the model at this corner, from this corner's block runs."""
    import run_model

    params = folder / "params.txt"
    print("channel: characterising the blocks for the model", flush=True)
    subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"),
                    "--out", str(params), "--vin", str(vin)], check=True)
    print("channel: building and running the model", flush=True)
    binary = run_model.build(folder / "model_build")
    return run_model.decoded_dc(binary, params, vin, tstop)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vin = float(os.environ.get("SIGNOFF_VIN", "0.040"))
    start = time.process_time()
    process = None
    try:
        tstop_text = os.environ.get("SIGNOFF_TSTOP")
        tstop = float(tstop_text) if tstop_text else float(
            re.search(r"^\.param tstop = ([\d.]+)u", (ROOT / "benches" / "channel.sp").read_text(),
                      re.M).group(1)) * 1e-6
        # The model needs nothing from the transistor run, so its block runs and its
        # record go on beside it (one ngspice run at a time each, in folders of their own).
        process, log = start_transistors(folder)
        model_mv = model_decoded(folder, vin, tstop)
        figures = finish_transistors(process, log)
        figures.update(settle(folder))
        transistor_mv = float(figures["decoded_mv"])
    except (OSError, RuntimeError, KeyError, AttributeError, ValueError, ImportError,
            subprocess.CalledProcessError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    finally:
        # a failure of the model's part must not leave the transistor run behind
        if process is not None and process.poll() is None:
            process.kill()
            process.wait()

    for name in ("settle_us", "decoded_mv", "final_code", "p_analog_uw", "p_drivers_uw",
                 "int1_cm_err_mv", "cm_reg_ua", "cpu_transistor_s"):
        if name not in figures:
            print(f"channel: the run printed no {name}", file=sys.stderr)
            return 1
        print(f"{name} = {figures[name]}")
    print(f"model_decoded_mv = {model_mv:.3f}")
    print(f"dc_agree_mv = {abs(model_mv - transistor_mv):.3f}")
    children = os.times()
    print(f"cpu_bench_s = {time.process_time() - start + children.children_user:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
