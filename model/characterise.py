#!/usr/bin/env python3
"""Block characterisation for the channel model."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "char"
sys.path.insert(0, str(ROOT / "benches"))
import noise_classes  # noqa: E402

UNITS = 31
PERIOD = 97.66e-9
GRID = np.round(np.arange(-0.110, 0.1101, 0.005), 6)
SIDES = 3
SETTLE_CYCLES = 3
MEASURE_CYCLES = 16
V1_SPAN = 0.020
CHOP_BAND_HZ = 9700.0
BASEBAND_TOP_HZ = 10e3
BOLTZMANN = 1.380649e-23
STEP_MV = 10.0
MID_CODE = 15.5

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
FAILURE = re.compile(r"error|checkvalid|timestep too small|aborted|out of interval|"
                     r"no such|invalid|not found|cannot|singular matrix.*abort", re.IGNORECASE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)")


class CharError(Exception):
    pass


def report(text):
    print(f"characterise: {text}", flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDD_D"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharError(f"not set: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    values["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "").strip()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise CharError(f"{name} names no file: {values[name]}")
    return values


# run folder

def osdi_lines(header_text):
    """The kit's OSDI models, found beside the model files that the header names."""
    match = re.search(r"^\.lib\s+(\S+)/models/\S+", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharError("the header names no kit model file, so the OSDI folder is unknown")
    folder = Path(match.group(1)) / "osdi"
    files = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
    for name in files:
        if not (folder / name).is_file():
            raise CharError(f"missing OSDI model {folder / name}")
    return [f"osdi {folder / name}" for name in files]


def mismatch_header(header_text):
    """The header with the kit's mismatch sections and seed 1."""
    lines = []
    swapped = 0
    for line in header_text.splitlines():
        match = re.match(r"^\.lib\s+(\S+)\s+((?:mos|res|cap)_\w+)\s*$", line, re.IGNORECASE)
        if match and not match.group(2).lower().endswith("_mismatch"):
            line = f".lib {match.group(1)} {match.group(2)}_mismatch"
            swapped += 1
        if re.match(r"^\.options?\s+seed\s*=", line, re.IGNORECASE):
            continue
        lines.append(line)
    if swapped == 0:
        raise CharError("no mos, res or cap section in the header to swap for its mismatch one")
    return "\n".join(lines + [".option seed=1", ""])


def prepare(run, env, vin, seeded):
    run.mkdir(parents=True, exist_ok=True)
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    header_text = header.read_text()

    # ngspice start-up file
    init = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + osdi_lines(header_text)
    (run / ".spiceinit").write_text("\n".join(init) + "\n")

    # models and cells
    common = [f".include {netlist}", f".include {ROOT / 'cells' / 'idac.spice'}",
              f".param vin = {vin:.6g}", ".csparam vin = {vin}",
              f".param period = {PERIOD:.5e}", ".csparam period = {period}",
              ".csparam vdd_d = {vdd_d}"]
    (run / "setup.spice").write_text("\n".join([f".include {header}"] + common) + "\n")
    if not seeded:
        (run / "header_mismatch.spice").write_text(mismatch_header(header_text))
        (run / "setup_mismatch.spice").write_text(
            "\n".join([f".include {run / 'header_mismatch.spice'}"] + common) + "\n")


def run_deck(name, run, cpu):
    """Run one deck in the run folder and return its name = value figures."""
    source = DECKS / f"{name}.sp"
    if not source.is_file():
        raise CharError(f"missing deck {source}")
    shutil.copy(source, run / f"{name}.sp")
    report(f"running {name}.sp")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    with open(run / f"{name}.log", "w") as out, open(run / f"{name}.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=out, stderr=err)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    process_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = (run / f"{name}.log").read_text(errors="replace")
    errors = (run / f"{name}.err").read_text(errors="replace")

    # failures
    if result.returncode != 0:
        raise CharError(f"{name}.sp: ngspice exited with {result.returncode}, see {run / name}.err")
    bad = [line.strip() for line in (log + "\n" + errors).splitlines()
           if FAILURE.search(line) and not line.startswith("OSDI(debug)")]
    if bad:
        raise CharError(f"{name}.sp: {bad[0]} (and {len(bad) - 1} more lines), see {run / name}.err")

    # figures
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        key, text = match.groups()
        if key in figures:
            raise CharError(f"{name}.sp printed {key} twice")
        try:
            value = float(text)
        except ValueError:
            raise CharError(f"{name}.sp: {key} = {text} is not a number") from None
        if not math.isfinite(value):
            raise CharError(f"{name}.sp: {key} = {text}")
        figures[key] = value
    analysis = [float(m.group(1)) for m in map(ANALYSIS.match, log.splitlines()) if m]
    if not analysis:
        raise CharError(f"{name}.sp printed no rusage")
    cpu[name] = (analysis[-1], process_cpu)
    report(f"{name}.sp done: analysis {analysis[-1]:.1f} s, process {process_cpu:.1f} s CPU, "
           f"{time.time() - start:.1f} s wall")
    return figures


def pick(figures, deck, key):
    if key not in figures:
        raise CharError(f"{deck}.sp printed no {key}")
    return figures[key]


def series(figures, deck, prefix, count):
    return np.array([pick(figures, deck, f"{prefix}{k}") for k in range(count)])


# case files

def static_sels(code):
    lines = []
    for unit in range(UNITS):
        level = "{vdd_d}" if unit < code else "0"
        lines += [f"vsel{unit} sel{unit} 0 {level}", f"cw_sel{unit} sel{unit} 0 8f"]
    return lines


def dwa_patterns(code, cycles):
    """Units to int1p in each cycle: the pointer starts at 0 and advances by the code."""
    patterns = []
    pointer = 0
    for _ in range(cycles):
        patterns.append({(pointer + j) % UNITS for j in range(code)})
        pointer = (pointer + code) % UNITS
    return patterns


def dwa_sels(patterns, first):
    """Select lines with 0.5 ns edges at each falling clock edge from the first one on."""
    lines = []
    for unit in range(UNITS):
        def level(n):
            return "{vdd_d}" if unit in patterns[n] else "0"
        points = [f"0 {level(0)}"]
        for n in range(1, len(patterns)):
            if (unit in patterns[n]) != (unit in patterns[n - 1]):
                edge = first + (n - 1) * PERIOD
                points.append(f"{edge:.6e} {level(n - 1)} {edge + 0.5e-9:.6e} {level(n)}")
        lines += [f"vsel{unit} sel{unit} 0 pwl({' '.join(points)})", f"cw_sel{unit} sel{unit} 0 8f"]
    return lines


# analysis

def crossing(x, y, target):
    """x where y (rising) first reaches target, by linear interpolation."""
    above = np.nonzero(y >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise CharError(f"the curve does not cross {target:.4g} inside its sweep")
    k = above[0]
    return x[k - 1] + (target - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])


def tanh_amplitude(v, i, gm, v0):
    """Least-squares imax of imax * tanh(gm (v - v0) / imax) over the sweep."""
    def cost(imax):
        return np.sum((i - imax * np.tanh(gm * (v - v0) / imax)) ** 2)
    low, high = np.max(np.abs(i)) * 1.0001, np.max(np.abs(i)) * 100
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if cost(a) < cost(b):
            high = b
        else:
            low = a
    return (low + high) / 2


def limit(vout, current, direction):
    """Output voltage where the current falls 10 % below its value at vref."""
    centre = int(np.argmin(np.abs(vout)))
    target = 0.9 * current[centre]
    k = centre
    while 0 < k < len(vout) - 1 and current[k] > target:
        k += direction
    if current[k] > target:
        raise CharError("int2's output current stays within 10 % over the whole sweep")
    previous = k - direction
    return vout[previous] + (target - current[previous]) * (vout[k] - vout[previous]) / \
        (current[k] - current[previous])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="parameter file to write")
    parser.add_argument("--vin", required=True, type=float, help="case input (V)")
    args = parser.parse_args()

    try:
        env = environment()
        corner = env["SIGNOFF_CORNER"]
        temp = float(env["SIGNOFF_TEMP"])
        seeded = bool(env["SIGNOFF_SEED"])
        if not -0.1 <= args.vin <= 0.1:
            raise CharError(f"--vin {args.vin} lies outside gm1's characterised range")
        run = Path(env["SIGNOFF_DIR"]).resolve() / "char"
        report(f"{corner}, {temp:g} C, vdd {env['SIGNOFF_VDD']} V, case input "
               f"{args.vin * 1e3:.1f} mV{', mismatch sample ' + env['SIGNOFF_SEED'] if seeded else ''}"
               f", decks run in {run}")
        prepare(run, env, args.vin, seeded)
        cpu = {}
        params, sources, notes = characterise(run, args.vin, seeded, temp, cpu)
        write_files(args.out, corner, temp, params, sources, notes, cpu)
    except (CharError, OSError, ValueError) as error:
        print(f"characterise: FAILED: {error}", file=sys.stderr, flush=True)
        print(f"characterise: FAILED: {error}", flush=True)
        return 1
    return 0


def characterise(run, vin, seeded, temp, cpu):
    sources = {}
    notes = []

    # gm1 curve, units and leaks at DC
    dc = run_deck("dc", run, cpu)
    code = int(pick(dc, "dc", "case_code"))
    report(f"case code {code} for {vin * 1e3:.1f} mV")
    sides = series(dc, "dc", "gm1_i0_", len(GRID) * SIDES).reshape(len(GRID), SIDES)
    phases = [sides[:, 1], series(dc, "dc", "gm1_i1_", len(GRID))]
    outputs = np.concatenate([series(dc, "dc", "dac_i0_", len(GRID) * SIDES),
                              series(dc, "dc", "dac_i1_", len(GRID))])
    v1_lo, v1_hi = pick(dc, "dc", "int1_v1_lo"), pick(dc, "dc", "int1_v1_hi")
    table = (phases[0] + phases[1]) / 2
    if not np.all(np.diff(table) > 0):
        raise CharError("gm1's current does not rise with vid at every grid step")
    units = units_nominal(dc)
    leak = (sides[:, 2] - sides[:, 0]) / (v1_hi - v1_lo)

    # DAC polarity and unit sum
    signs = np.array([1.0 if k < code else -1.0 for k in range(UNITS)])
    unit_sum = float(np.sum(signs * units))
    measured = float(np.mean(outputs))
    if abs(measured - unit_sum) > 1e-3 * float(np.sum(units)):
        raise CharError(f"the DAC puts {measured:.6g} A into int1p less int1n, but its "
                        f"cascodes add up to {unit_sum:.6g} A")
    notes.append(f"DAC: with sel[k] high unit k feeds int1p; at code {code} the DAC puts "
                 f"{measured * 1e9:+.2f} nA into int1p less int1n (cascode sum {unit_sum * 1e9:+.2f} nA).")
    notes.append("gm1: i_gm = (current gm1 puts into int1n) - (current into int1p), which "
                 f"rises with vid ({table[0] * 1e6:+.3f} uA at -110 mV, {table[-1] * 1e6:+.3f} uA "
                 "at +110 mV); the loop settles where the DAC's current into int1p less int1n "
                 "equals it.")

    # unit errors of one fixed mismatch draw
    (run / "code.spice").write_text("\n".join(
        [f".param tedge = {3 * PERIOD:.5e}", ".csparam tedge = {tedge}"] + static_sels(code)) + "\n")
    if seeded:
        report("mismatch sample set: the units keep this sample's own draw")
        unit_note = "DC solve of this mismatch sample (header as given)"
    else:
        mismatch = run_deck("mismatch", run, cpu)
        drawn = series(mismatch, "mismatch", "mm_unit_", UNITS)
        units = units * drawn / np.mean(drawn)
        sigma = np.std(drawn, ddof=1) / np.mean(drawn) * 100
        report(f"unit mismatch of seed 1: {sigma:.3f} % sigma")
        unit_note = (f"cascode currents of the corner's DC solve, scaled by the relative unit errors "
                     f"of a DC solve with the kit's mismatch sections and seed 1 ({sigma:.3f} % sigma)")

    # chopped gm1 at 0 V and at the case input
    chop = run_deck("chop", run, cpu)
    chopped_zero = pick(chop, "chop", "chop_i_zero")
    chopped_case = pick(chop, "chop", "chop_i_case")
    static_zero = float(np.interp(0.0, GRID, table))
    static_case = float(np.interp(vin, GRID, table))
    if abs(static_case - static_zero) < 1e-9:
        raise CharError("the case input is too close to 0 V to separate the chopping loss")
    chop_loss = 1 - (chopped_case - chopped_zero) / (static_case - static_zero)
    chop_offset = chopped_zero - static_zero * (1 - chop_loss)

    # switching in the DWA pattern into R_Z1 and C1
    rz1, c1 = pick(dc, "dc", "rz1_ohm"), pick(dc, "dc", "c1_f")
    phase0 = phases[0]
    balance = crossing(GRID, phase0, unit_sum_static(dc, code))
    slope = float(np.interp(balance, GRID, np.gradient(phase0, GRID)))
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    first = PERIOD
    ramp = V1_SPAN / (MEASURE_CYCLES * PERIOD)
    branch = c1 * ramp
    start_v1 = -V1_SPAN / 2 - ramp * (first + SETTLE_CYCLES * PERIOD)
    leak_case = float(np.interp(vin, GRID, leak))
    offset = 2 * branch / slope
    c1_start = start_v1 - rz1 * (branch - leak_case * start_v1 / 2)
    cm = pick(dc, "dc", "vcm1_v")
    patterns = dwa_patterns(code, cycles + 1)
    (run / "dwa.spice").write_text("\n".join(
        [f".param vramp = {balance - offset:.8e}",
         f".ic v(xgm1.zp)={cm + c1_start / 2:.8e} v(xgm1.zn)={cm - c1_start / 2:.8e}",
         f".csparam tfirst = {first:.5e}", f".csparam ncycles = {cycles}",
         f".csparam tstop = {first + cycles * PERIOD + 1e-9:.6e}"] + dwa_sels(patterns, first)) + "\n")
    switching = run_deck("switching", run, cpu)
    currents = series(switching, "switching", "sw_i_", cycles)
    v1 = series(switching, "switching", "sw_v1_", cycles)
    expected = np.array([sum(units_nominal(dc)[k] * (1 if k in pattern else -1) for k in range(UNITS))
                         for pattern in patterns[1:cycles + 1]])
    error = (currents - expected)[SETTLE_CYCLES:]
    v1_used = v1[SETTLE_CYCLES:]
    if not v1_used.min() < 0 < v1_used.max():
        raise CharError(f"v1 stayed within {v1_used.min() * 1e3:.1f} to {v1_used.max() * 1e3:.1f} mV "
                        "in the switching run and never crossed zero")
    switch_slope, switch_error = np.polyfit(v1_used, error, 1)
    residual = error - (switch_error + switch_slope * v1_used)
    switching_units = len(patterns[0] ^ patterns[1])

    # int2 and the comparator
    int2 = run_deck("int2", run, cpu)
    sweep_v1 = np.round(np.arange(-0.4, 0.4001, 0.005), 6)
    transfer = series(int2, "int2", "int2_i_", len(sweep_v1))
    v1_zero = crossing(sweep_v1, transfer, 0.0)
    near = np.abs(sweep_v1 - v1_zero) <= 0.0201
    fit = np.polyfit(sweep_v1[near] - v1_zero, transfer[near], 3)
    int2_gm = fit[2]
    int2_imax = tanh_amplitude(sweep_v1, transfer, int2_gm, v1_zero)
    held = np.round(np.arange(-0.35, 0.7001, 0.005), 6)
    source = series(int2, "int2", "int2_src_", len(held))
    sink = series(int2, "int2", "int2_snk_", len(held))
    v_hi = limit(held, source, +1)
    v_lo = limit(held, sink, -1)
    int2_go = pick(int2, "int2", "int2_go_s")
    if not 0 < int2_go < int2_gm:
        raise CharError(f"int2's output conductance came out as {int2_go:.3g} S against gm2 "
                        f"{int2_gm:.3g} S")
    jump = pick(int2, "int2", "int2_step_jump_v")
    tau = pick(int2, "int2", "int2_step_area") / jump
    if not 0 < tau < 1e-6:
        raise CharError(f"int2's settling pole came out as {tau:.3g} s")
    half = float(os.environ["SIGNOFF_VDD_D"]) / 2
    for stage in ("coarse", "fine"):
        if pick(int2, "int2", f"comp_{stage}_q_start") > half or \
                pick(int2, "int2", f"comp_{stage}_q_end") < half:
            raise CharError(f"int2.sp, {stage} run: q did not go from low to high as int2 rose "
                            "past vref")
    before, after = pick(int2, "int2", "comp_fine_before"), pick(int2, "int2", "comp_fine_after")
    trip = (before + after) / 2
    resolution = after - before
    if not pick(int2, "int2", "comp_coarse_before") - 1e-3 < trip < \
            pick(int2, "int2", "comp_coarse_after") + 1e-3:
        raise CharError(f"int2.sp: the fine trip {trip * 1e3:.2f} mV lies outside the coarse bracket")
    hold = pick(int2, "int2", "comp_hold_c")
    comp_noise = 2 * math.sqrt(2 * BOLTZMANN * (temp + 273.15) / hold)
    notes.append(f"int2: its output current rises with v1 (gm2 {int2_gm * 1e6:+.3f} uS), so int2 "
                 "rises with v(int1p) - v(int1n).")
    notes.append("comp: q went from low to high as int2 rose past vref, so q = 1 means "
                 "int2 above vref. loopctl steps the code down on q = 1, which lowers the DAC's "
                 "current into int1p, lowers v1 and int2: the loop's feedback is negative.")

    # noise
    problems = noise_classes.problems(
        noise_classes.gm1_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text()),
        noise_classes.deck_classes((DECKS / "noise.sp").read_text()))
    if problems:
        raise CharError(f"noise.sp: {problems[0]}")
    noise = run_deck("noise", run, cpu)
    chopped = pick(noise, "noise", "vn_chopped_uvrms") * 1e-6 / math.sqrt(CHOP_BAND_HZ)
    unchopped_rms = pick(noise, "noise", "vn_unchopped_uvrms") * 1e-6
    count = sum(1 for key in noise if key.startswith("noise_f_"))
    frequency = series(noise, "noise", "noise_f_", count)
    density = series(noise, "noise", "noise_s_", count)
    top = np.exp(np.interp(math.log(BASEBAND_TOP_HZ), np.log(frequency[-2:]), np.log(density[-2:])))
    power = unchopped_rms ** 2 + (density[-1] + top) / 2 * (BASEBAND_TOP_HZ - frequency[-1])
    band = BASEBAND_TOP_HZ - frequency[0]
    corner = (power - band * top) / (math.log(BASEBAND_TOP_HZ / frequency[0]) * top
                                     - power / BASEBAND_TOP_HZ)
    if not 0 <= corner < 1e7:
        raise CharError(f"the unchopped spectrum gives a flicker corner of {corner:.3g} Hz")
    white = math.sqrt(top / (1 + corner / BASEBAND_TOP_HZ))
    noise_gain = pick(noise, "noise", "noise_gain_s")
    if not noise_gain > 0:
        raise CharError(f"noise.sp gives gm1 a baseband gain of {noise_gain:.3g} S")

    # parameter table
    params = {
        "gm1_vid": GRID, "gm1_i": table, "gm1_chop_loss": chop_loss, "gm1_offset_a": chop_offset,
        "gm1_leak_s": leak_case, "dac_unit": units, "dac_switch_error_a": switch_error,
        "dac_switch_slope_s": switch_slope, "rz1_ohm": rz1, "c1_f": c1,
        "int2_gm_s": int2_gm, "int2_v1_zero_v": v1_zero, "int2_imax_a": int2_imax,
        "int2_go_s": int2_go,
        "rz2_ohm": pick(dc, "dc", "rz2_ohm"), "c2_f": pick(dc, "dc", "c2_f"),
        "int2_tau_s": tau, "int2_vlo_v": v_lo, "int2_vhi_v": v_hi,
        "comp_trip_v": trip, "comp_noise_vrms": comp_noise,
        "noise_chopped_v_rthz": chopped, "noise_unchopped_v_rthz": white,
        "noise_flicker_corner_hz": corner, "noise_gain_s": noise_gain,
    }
    sources.update({
        "gm1_vid": "model/char/dc.sp, the grid of the dc sweep of vid",
        "gm1_i": "model/char/dc.sp, dc sweep of vid in each chopper phase with gm1 fed by the bias "
                 f"block, the DAC at code {code} on ib_dac and int1 held at vcm1; mean of the phases",
        "gm1_chop_loss": "model/char/chop.sp, tran with chop at fs/16 from 0.5 ns edges, one chopper "
                         f"period at 0 V and one at {vin * 1e3:.1f} mV, against the dc.sp table",
        "gm1_offset_a": "model/char/chop.sp, same tran: chopped mean at 0 V less the table's "
                        "static mean there times (1 - gm1_chop_loss)",
        "gm1_leak_s": "model/char/dc.sp, dc sweep in chopper phase 0 with int1p and int1n 10 mV "
                      f"apart either way about vcm1, at {vin * 1e3:.1f} mV",
        "dac_unit": f"model/char/dc.sp (op point of the dc sweep) and model/char/mismatch.sp (op): "
                    f"{unit_note}",
        "dac_switch_error_a": f"model/char/switching.sp, tran of {MEASURE_CYCLES} cycles after "
                              f"{SETTLE_CYCLES} in the DWA pattern of code {code} "
                              f"({switching_units} units change side a cycle) into R_Z1 and C1, gm1 "
                              "fed below its balance input so v1 ramps through zero; mean DAC "
                              "current less the static unit sum, fitted against v1, at v1 = 0",
        "dac_switch_slope_s": "model/char/switching.sp, same tran, slope of that fit against v1",
        "rz1_ohm": "model/char/dc.sp, r_dc of xgm1.xrzp plus xgm1.xrzn at the op point",
        "c1_f": "model/char/dc.sp, capacitance of xgm1.xc1a plus xgm1.xc1b at the op point",
        "int2_gm_s": "model/char/int2.sp, dc sweep of v1 about vcm1 with the output held at vref, "
                     "slope at the zero crossing",
        "int2_v1_zero_v": "model/char/int2.sp, same dc sweep, v1 at zero output current",
        "int2_imax_a": "model/char/int2.sp, same dc sweep over +-0.4 V, least-squares tanh amplitude",
        "int2_go_s": "model/char/int2.sp, dc sweep of the held output 20 mV either side of vref "
                     "with v1 at int2_v1_zero_v, slope of the output current",
        "rz2_ohm": "model/char/dc.sp, r_dc of xint2.xrz at the op point",
        "c2_f": "model/char/dc.sp, capacitance of xint2.xcint at the op point",
        "int2_tau_s": "model/char/int2.sp, tran: 20 mV step of v1 through 50 kOhm a side (the "
                      "halves of R_Z1) with the comparator as load, area of the shortfall from "
                      "the ideal jump and ramp over the jump",
        "int2_vlo_v": "model/char/int2.sp, dc sweep of the held output at v1 = -100 mV, where the "
                      "sunk current falls 10 % below its value at vref",
        "int2_vhi_v": "model/char/int2.sp, dc sweep of the held output at v1 = +100 mV, where the "
                      "sourced current falls 10 % below its value at vref",
        "comp_trip_v": "model/char/int2.sp, two trans with the 10.24 MHz clock and int2 held in "
                       "reset on a ramped level: a coarse ramp of v2 over +-30 mV, then a ramp at about "
                       "0.4 mV a cycle from 1 mV below that bracket; mean of v2 just before the "
                       f"rising edges either side of the first q high ({resolution * 1e3:.2f} mV apart)",
        "comp_noise_vrms": "estimate, not simulated (ngspice devices are silent in tran): twice the "
                           "sampled kT/C noise of the two hold capacitors, 2 sqrt(2 kT / C) with C "
                           "of xcomp.xcholdp from model/char/int2.sp, as in benches/noise.sp",
        "noise_chopped_v_rthz": "model/char/noise.sp, .noise at the case code with int_rst high: the "
                                "inside class over 640.3 to 650 kHz, rms over sqrt(9700 Hz)",
        "noise_unchopped_v_rthz": "model/char/noise.sp, .noise at baseband: white level of "
                                  "S(f) = N^2 (1 + fc/f) fitted to the outside class so that it "
                                  "matches the density at 10 kHz and the power from 300 Hz to "
                                  "10 kHz",
        "noise_flicker_corner_hz": "model/char/noise.sp, fc of the same fit",
        "noise_gain_s": "model/char/noise.sp, .noise at baseband: gm1's gain from the input to "
                        "the difference of its output currents (twice the current through the "
                        "short across int1), mean over 300 Hz to 10 kHz, which referred the "
                        "unchopped part to the input",
    })

    # predicted decoded input
    mean_unit = float(np.mean(units))
    table_only = MID_CODE + static_case / (2 * mean_unit)
    gm_eff = static_case * (1 - chop_loss) + chop_offset + leak_case * v1_zero
    with_chop = MID_CODE + (static_case * (1 - chop_loss) + chop_offset) / (2 * mean_unit)
    full = MID_CODE + (gm_eff - switch_error - switch_slope * v1_zero) / (2 * mean_unit)
    predictions = [(label, (mean - MID_CODE) * STEP_MV) for label, mean in
                   [("table alone", table_only), ("with chopping", with_chop),
                    ("with chopping, leaks and switching error", full)]]

    # summary
    report(f"gm1 at {vin * 1e3:.1f} mV: {static_case * 1e6:.4f} uA static, chopping loss "
           f"{chop_loss * 100:.3f} %, offset {chop_offset * 1e9:+.3f} nA, leak {leak_case * 1e6:.3f} uS")
    report(f"DAC: mean unit {mean_unit * 1e9:.3f} nA, switching error {switch_error * 1e9:+.2f} nA "
           f"at v1 = 0, slope {switch_slope * 1e9:+.3f} nA/V, fit residual "
           f"{np.std(residual) * 1e9:.2f} nA rms over v1 {v1_used.min() * 1e3:+.1f} to "
           f"{v1_used.max() * 1e3:+.1f} mV")
    report(f"int2: gm {int2_gm * 1e6:.4f} uS, output conductance {int2_go * 1e9:.2f} nS, "
           f"v1 zero {v1_zero * 1e3:+.3f} mV, imax {int2_imax * 1e9:.1f} nA, tau {tau * 1e9:.1f} ns, "
           f"limits {v_lo * 1e3:+.0f} and {v_hi * 1e3:+.0f} mV; comparator trip {trip * 1e3:+.3f} mV")
    report(f"noise: chopped {chopped * 1e9:.2f} nV/rtHz, unchopped {white * 1e9:.2f} nV/rtHz "
           f"with corner {corner:.0f} Hz, referred through {noise_gain * 1e6:.2f} uS")
    for label, decoded in predictions:
        report(f"predicted decoded input, {label}: {decoded:.3f} mV")
        notes.append(f"Predicted decoded input for {vin * 1e3:.1f} mV, {label}: {decoded:.3f} mV "
                     "(mean code less 15.5, times 10.0 mV; mean unit, v1 at int2_v1_zero_v).")
    print(f"case_code = {code}")
    print(f"predicted_table_mv = {predictions[0][1]:.4f}")
    print(f"predicted_chopped_mv = {predictions[1][1]:.4f}")
    print(f"predicted_mv = {predictions[2][1]:.4f}", flush=True)
    return params, sources, notes


def unit_sum_static(dc, code):
    units = units_nominal(dc)
    return float(sum(units[k] * (1 if k < code else -1) for k in range(UNITS)))


def units_nominal(dc):
    return series(dc, "dc", "dac_unit_", UNITS)


ORDER = ["corner", "temp_c", "gm1_vid", "gm1_i", "gm1_chop_loss", "gm1_offset_a", "gm1_leak_s",
         "dac_unit", "dac_switch_error_a", "dac_switch_slope_s", "rz1_ohm", "c1_f", "int2_gm_s",
         "int2_v1_zero_v", "int2_imax_a", "int2_go_s", "rz2_ohm", "c2_f", "int2_tau_s",
         "int2_vlo_v", "int2_vhi_v", "comp_trip_v", "comp_noise_vrms", "noise_chopped_v_rthz",
         "noise_unchopped_v_rthz", "noise_flicker_corner_hz", "noise_gain_s"]
COUNTS = {"gm1_vid": 45, "gm1_i": 45, "dac_unit": 31}


def write_files(out, corner, temp, params, sources, notes, cpu):
    lines = [f"# copdds model parameters at {corner}, from model/characterise.py",
             f"corner {corner}", f"temp_c {temp:g}"]
    for name in ORDER[2:]:
        values = np.atleast_1d(np.asarray(params[name], dtype=float))
        if values.size != COUNTS.get(name, 1) or not np.all(np.isfinite(values)):
            raise CharError(f"{name} has {values.size} values or one that is not finite")
        lines.append(" ".join([name] + [f"{value:.10g}" for value in values]))
    out = out.resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")

    # sources
    text = [f"# Sources of the model parameters at {corner} ({temp:g} C)", ""]
    text += ["corner: SIGNOFF_CORNER", "temp_c: SIGNOFF_TEMP"]
    text += [f"{name}: {sources[name]}" for name in ORDER[2:]]
    text += ["", "# Polarities found in the cells, and predictions"] + notes
    text += ["", "# CPU of each deck (ngspice analysis time, process time), s"]
    text += [f"{name}.sp: {analysis:.1f}, {process:.1f}" for name, (analysis, process) in cpu.items()]
    total = sum(process for _, process in cpu.values())
    text.append(f"total: {total:.1f}")
    (out.parent / "params_sources.txt").write_text("\n".join(text) + "\n")
    report(f"wrote {out} and params_sources.txt; decks took {total:.1f} s CPU in all")
    print(f"char_cpu_s = {total:.1f}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
