#!/usr/bin/env python3
"""Model bench: SNDR, dynamic range, THD and offsets of the channel model at one corner."""

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_model  # noqa: E402

ROOT = run_model.ROOT
VIN_DC = 0.040
TONE_HZ = 1000.9765625
SKIP = 8
POINTS = 4096
RECORD_CYCLES = (SKIP + POINTS) * 512
OFFSET_CYCLES = 4096
FULL_SCALE_VPP = 0.120
LEVELS_DBFS = (-80, -60, -40, -20, -6, 0)
WORKERS = 2


class BenchError(RuntimeError):
    """A step of the bench that failed."""


def report(text):
    print(f"model_bench: {text}", file=sys.stderr, flush=True)


def level_name(level):
    return f"sndr_{'m' if level < 0 else ''}{abs(level)}_dbfs"


def characterise(params):
    """Make this corner's parameter file from its block runs."""
    script = ROOT / "model" / "characterise.py"
    if not script.is_file():
        raise BenchError(f"{script} is missing, so there is no parameter file")
    report(f"characterising into {params}")
    result = subprocess.run([sys.executable, str(script), "--out", str(params),
                             "--vin", f"{VIN_DC:.3f}"], cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"characterise.py failed (exit {result.returncode})")
    if not params.is_file():
        raise BenchError(f"characterise.py wrote no {params}")


def parameter(params, name):
    """One value of the parameter file."""
    for line in params.read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            if len(words) != 2:
                raise BenchError(f"{params}: {name} has {len(words) - 1} values, expected 1")
            return float(words[1])
    raise BenchError(f"{params} gives no {name}")


def records():
    """Name, tone amplitude (Vpp), input and length of every run."""
    runs = [("sndr", 0.020, VIN_DC, RECORD_CYCLES), ("thd_80", 0.080, VIN_DC, RECORD_CYCLES)]
    runs += [(level_name(level), FULL_SCALE_VPP * 10 ** (level / 20), VIN_DC, RECORD_CYCLES)
             for level in LEVELS_DBFS]
    runs += [("offset_0", 0.0, 0.0, OFFSET_CYCLES), ("offset_40", 0.0, VIN_DC, OFFSET_CYCLES)]
    return runs


def run_one(binary, params, folder, spectrum, seed, name, tone_vpp, vin_dc, cycles):
    """Run one record and analyse its stream if it carries a tone."""
    stream = folder / f"{name}.txt"
    start = time.monotonic()
    summary = run_model.run_record(binary, params, stream, cycles, vin_dc, tone_vpp, TONE_HZ,
                                   seed)
    seconds = time.monotonic() - start
    result = {"summary": summary}
    if tone_vpp > 0:
        decimated = spectrum.decimate(spectrum.read_stream(stream))
        result["figures"] = spectrum.analyse(decimated, TONE_HZ, SKIP)
        if name != "sndr":
            stream.unlink()
    report(f"{name}: {cycles} cycles in {seconds:.1f} s")
    return result


def figures(results):
    """Collect the printed figures from every run."""
    values = {"sndr_db": results["sndr"]["figures"]["sndr_db"],
              "thd_80_pct": results["thd_80"]["figures"]["thd_pct"]}
    for level in LEVELS_DBFS:
        values[level_name(level)] = results[level_name(level)]["figures"]["sndr_db"]

    # dr_db is the SNDR at -60 dBFS plus 60: how far below full scale the low-level SNDR
    # line, one dB per dB of level, would reach 0 dB
    values["dr_db"] = values[level_name(-60)] + 60
    values["dr_fullscale_mvpp"] = FULL_SCALE_VPP * 1e3

    for name in ("0", "40"):
        summary = results[f"offset_{name}"]["summary"]
        if summary["captured"] != 1:
            raise BenchError(f"offset run at {name} mV did not capture in {OFFSET_CYCLES} cycles")
        values[f"offset_before_{name}_mv"] = ((summary["offset_code"] - run_model.MID_CODE)
                                              * run_model.STEP_MV)
        values[f"offset_after_{name}_mv"] = (summary["out_acc_mean"] - 128) * run_model.STEP_MV
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path,
                        help="use this parameter file and skip the characterisation "
                             "(development only, the sign-off never passes it)")
    args = parser.parse_args()
    started = time.monotonic()
    try:
        if "SIGNOFF_DIR" not in os.environ:
            raise BenchError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        spectrum = run_model.spectrum

        # parameters of this corner
        if args.params:
            params = args.params.resolve()
            if not params.is_file():
                raise BenchError(f"no parameter file at {params}")
            report(f"using {params} (development run, no characterisation)")
        else:
            params = folder / "params.txt"
            characterise(params)

        # build once, then run the records two at a time, each with its own seed
        binary = run_model.build(folder / "model_build")
        pool = ThreadPoolExecutor(max_workers=WORKERS)
        try:
            futures = {run[0]: pool.submit(run_one, binary, params, folder, spectrum, seed, *run)
                       for seed, run in enumerate(records(), start=1)}
            results = {name: future.result() for name, future in futures.items()}
        finally:
            pool.shutdown(cancel_futures=True)

        values = figures(results)
        values["int2_go_ns"] = parameter(params, "int2_go_s") * 1e9
        csv = folder / "model_spectrum.csv"
        spectrum.write_spectrum(csv, results["sndr"]["figures"])
        report(f"wrote {csv}")
    except (BenchError, run_model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"model_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    bad = [name for name, value in values.items() if not math.isfinite(value)]
    for name, value in values.items():
        if name not in bad:
            print(f"{name} = {value:.6g}")
    cpu = sum(getattr(resource.getrusage(who), field)
              for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
              for field in ("ru_utime", "ru_stime"))
    report(f"{cpu:.1f} CPU seconds, {time.monotonic() - started:.1f} s of wall time")
    print(f"cpu_bench_s = {cpu:.0f}")
    if bad:
        print(f"model_bench: figures not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
