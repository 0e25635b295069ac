#!/usr/bin/env python3
"""Loop study of the delta-modulation loop."""

import argparse
import sys

import numpy as np

PERIOD = 1 / 10.24e6
SUBSTEPS = 64
WAIT_CYCLES = 64
KELVIN = 273.15


def corner_values(name, step_mv, pstep_mv):
    """Return the loop elements of one corner (kit sheet spreads and tempcos)."""
    process, temp = {"tt": ("tt", 27), "ss_cold": ("ss", 0),
                     "ss_hot": ("ss", 85), "ff_hot": ("ff", 85)}[name]
    spread = {"tt": 1.0, "ss": 1.1, "ff": 0.9}[process]
    rhigh = {"tt": 1.0, "ss": 1.25, "ff": 0.75}[process] * (1 - 2300e-6 * (temp - 27))
    rppd = spread * (1 + 170e-6 * (temp - 27))
    cap = spread
    ptat = (temp + KELVIN) / (27 + KELVIN)
    iu = step_mv * 1e-3 / 30e3 * ptat / rppd
    rz1 = 100e3 * rppd
    rz2 = 820e3 * rhigh
    gm2 = pstep_mv * 1e-3 / (step_mv * 1e-3 / 30e3 * 100e3 * 820e3)
    return dict(iu=iu, r1=30e3 * rppd, rz1=rz1, c1=12e-12 * cap,
                rz2=rz2, c2=1.5e-12 * cap, gm2=gm2, step=iu * 30e3 * rppd)


def run(corner, vin_dc, phase, cycles, tau1, tau2, tone_mv=10.0):
    """Wake from code 16 into each input; return the code of every cycle."""
    n = vin_dc.size
    code = np.full(n, 16)
    vc1 = np.zeros(n)
    v1 = np.zeros(n)
    vc2 = np.zeros(n)
    v2 = np.zeros(n)
    over = np.zeros(n, dtype=int)
    reset_left = np.zeros(n, dtype=int)
    history = np.zeros((cycles, n))
    late_resets = np.zeros(n, dtype=int)
    dt = PERIOD / SUBSTEPS
    for k in range(cycles):
        decision = None
        for s in range(SUBSTEPS):
            t = (k + s / SUBSTEPS) * PERIOD

            # decide at the rising edge
            if s == 0:
                decision = v2 > 0

            # integrate error current through R_Z1-C1, then gm2 into R_Z2-C2
            vid = vin_dc + tone_mv * 1e-3 * np.sin(2 * np.pi * 1e3 * t + phase)
            branch = ((2 * code - 31) * corner["iu"] - 2 * vid / corner["r1"]) / 2
            vc1 += branch / corner["c1"] * dt
            target1 = np.clip(vc1 + branch * corner["rz1"], -0.4, 0.4)
            v1 += (target1 - v1) * dt / tau1
            current2 = corner["gm2"] * 0.2 * np.tanh(v1 / 0.2)
            vc2 += current2 / corner["c2"] * dt
            target2 = np.clip(vc2 + current2 * corner["rz2"], -0.30, 0.20)
            vc2 = np.clip(vc2, -0.30, 0.20)
            v2 += (target2 - v2) * dt / tau2

            # hold both integrators while int_rst is high
            held = reset_left > 0
            vc1[held] = v1[held] = vc2[held] = v2[held] = 0.0

            # step the code at the falling edge, held while int_rst is high
            if s == SUBSTEPS // 2:
                proposed = np.where(held, code, code + np.where(decision, -1, 1))
                pushed = (proposed < 0) | (proposed > 31)
                over = np.where(pushed, over + 1, 0)
                code = np.clip(proposed, 0, 31)
                fire = over >= 4
                reset_left = np.where(fire, 2, np.maximum(reset_left - 1, 0))
                if k >= cycles // 2:
                    late_resets += fire
                over[fire] = 0
        history[k] = code
    return history, late_resets


def settle_cycles(history, ideal_codes):
    """First cycle after which the 16-cycle mean stays within one step of the ideal."""
    kernel = np.ones(16) / 16
    result = []
    for column, ideal in zip(history.T, ideal_codes.T):
        mean = np.convolve(column, kernel, mode="valid")
        error = np.abs(mean - ideal[15:])
        outside = np.nonzero(error > 1.0)[0]
        result.append(0 if outside.size == 0 else outside[-1] + 1 + 15)
    return np.array(result)


def study(args):
    phases = np.radians(np.arange(0, 360, 360 // args.phases))
    inputs = np.arange(-100, 101, 10) * 1e-3
    vin, phase = [a.ravel() for a in np.meshgrid(inputs, phases)]
    failures = 0
    print(f"step {args.step_mv} mV/code at 27 C, proportional step {args.pstep_mv} mV, "
          f"node poles {args.tau1_ns} and {args.tau2_ns} ns, {args.cycles} cycles")
    print(f"{'corner':8} {'alpha':>6} {'beta':>6} {'step_mV':>8} {'worst_cyc':>9} "
          f"{'worst_at_mV':>11} {'settle_us':>9} {'locked':>7}")
    for name in args.corners:
        corner = corner_values(name, args.step_mv, args.pstep_mv)
        history, late_resets = run(corner, vin, phase, args.cycles, args.tau1_ns * 1e-9, args.tau2_ns * 1e-9)
        time = np.arange(args.cycles)[:, None] * PERIOD
        ideal_vid = vin + 10e-3 * np.sin(2 * np.pi * 1e3 * time + phase)
        ideal = np.clip(15.5 + ideal_vid / corner["step"], 0, 31)
        cycles = settle_cycles(history, ideal)
        locked = (cycles < args.cycles - 64) & (late_resets == 0)
        worst = int(np.argmax(cycles))
        settle_us = (WAIT_CYCLES + cycles[worst]) * PERIOD * 1e6
        alpha = PERIOD / (corner["rz1"] * corner["c1"])
        beta = PERIOD / (corner["rz2"] * corner["c2"])
        print(f"{name:8} {alpha:6.3f} {beta:6.3f} {corner['step'] * 1e3:8.2f} "
              f"{cycles[worst]:9d} {vin[worst] * 1e3:11.0f} {settle_us:9.2f} "
              f"{'yes' if locked.all() else 'NO':>7}")
        if not locked.all():
            failures += 1
            for bad in np.nonzero(~locked)[0][:5]:
                print(f"  not locked: {vin[bad] * 1e3:.0f} mV, phase "
                      f"{np.degrees(phase[bad]):.0f} deg, {late_resets[bad]} late resets, last codes "
                      f"{history[-8:, bad].astype(int).tolist()}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-mv", type=float, default=10.0)
    parser.add_argument("--pstep-mv", type=float, default=50.0)
    parser.add_argument("--tau1-ns", type=float, default=10.0)
    parser.add_argument("--tau2-ns", type=float, default=35.0)
    parser.add_argument("--cycles", type=int, default=400)
    parser.add_argument("--phases", type=int, default=4)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ss_hot", "ff_hot"])
    args = parser.parse_args()
    failures = study(args)
    print("loop study: every case locked" if failures == 0
          else f"loop study: {failures} corner(s) with cases that did not lock")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
