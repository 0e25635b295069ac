# copdds

copdds is one recording channel of an implantable neural probe: a DC-coupled
delta-delta-sigma converter on IHP SG13G2 with sg13_lv devices, from a 1.2 V
analog supply `vdd` and a logic supply `vdd_d`. A chopped transconductor turns
the electrode voltage into a current. A 31-unit current DAC, driven by a
feedback accumulator with data-weighted averaging, subtracts the electrode
offset and the slow field potential from that current. The remainder is shaped
by two integrators and a clocked comparator, and each decision moves the
accumulator by one step, so the accumulated code is the channel's output. The
architecture follows "A 77-dB DR 16-Ch 2nd-order Δ-ΔΣ Neural Recording Chip
with 0.0077 mm²/Ch" (section "Proposed Neural Recording Chip Architecture").

```
 inp ─┐                  int1p/int1n               int2
 inn ─┴─[chop]─ gm1 ─[chop]─┬── R_Z1+C1 ──┬─ int2 (5T OTA) ── R_Z2+C2 ──┬── comp ── q ──► loopctl ─┬─ sel[30:0] ─► idac
                            └──────◄──────┴───────────── idac ◄───────┘   (StrongARM)  (FB-ACC,   ├─ chop, int_rst, cmp_en
            bias (beta multiplier, start-up, pd) ──► every block              vref ──┘   DWA, wake) └─ code[4:0]
```

The clock is 10.24 MHz, the band 300 Hz to 10 kHz (OSR 512). One DAC code is
10.0 mV at the input at 27 C and follows absolute temperature, so the decoded
input is (mean code − 15.5) × 10.0 mV.

## Results

Every figure below is from a simulation of the schematic: hand-written SPICE on
the kit's devices with estimated wire loads and no layout, taken from one whole
`signoff run signoff/copdds.toml` on a clean clone (the run that `make test`
makes). The noise figure is an estimate from `.noise`
integrated around the chopping frequency, because ngspice has no periodic noise
analysis. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V,
85 C) and ff_hot (1.32 V, 85 C).

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| Decoded input for 40 mV, whole channel (mV) | 40.0 | 44.9 | 33.1 | 31.8 | 38 to 42 at tt, 30 to 50 | `channel` |
| Wake settling after pd release (us) | 8.6 | 9.3 | 8.8 | 7.3 | at most 20 | `channel` |
| Analog supply power in conversion (uW) | 45.5 | 32.4 | 42.8 | 69.2 | at most 48 at tt | `channel` |
| Input-referred noise, 300 Hz to 10 kHz (uVrms, estimate) | 7.0 | 7.0 | 8.2 | 7.5 | at most 9 | `noise` |
| Power-down current (uA) | 0.012 | 0.001 | 0.043 | 0.28 | at most 1 | `powerdown` |
| Bias start-up after pd release (us) | 1.8 | 1.4 | 1.6 | 1.6 | at most 5 | `bias_start` |
| Bias start-up after a 50 us supply ramp (us) | 0 | 0 | 0 | 0 | at most 5 | `bias_start` |
| Follower loop phase margin (deg) | 80 | 76 | 81 | 85 | at least 60 | `gm1_loops` |
| Common-mode loop phase margin (deg) | 66 | 65 | 69 | 68 | at least 60 | `gm1_loops` |

The DAC unit mismatch at ss_cold, the spread of the 31 unit currents about
their mean, is 0.39 % as the mean of ten fixed-seed samples of `dac_units` in
`signoff run` (limit 1.0 %). The specification holds it on the extracted array,
which is not drawn yet, so this figure is from the schematic too.

![Wake-up at 40 mV, tt](doc/plots/wake_tt.png)

The plot shows the feedback code of the `channel` run at tt and its 16-cycle
mean; `doc/plots/plot_wake.py` (which needs matplotlib) generated it from the
run's `code.txt`. The
datasheet in `doc/datasheet.rst` gives the block figures, and `signoff/pending`
lists every row and part that is not met or not built yet.

## Using it

You need the machine's tools on PATH: ngspice 45, Icarus Verilog, Python 3
with NumPy, and `signoff`, the project's sign-off command. `signoff` is a tool
that the project needs and does not contain. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

```
make          # builds the logic for co-simulation and runs the channel at typical
make test     # runs the project's tests, then signoff run signoff/copdds.toml
```

`make` prints the settle time, the decoded input and the analog power of the
whole channel at typical, which takes about 10 minutes of one core. `make test`
takes about 50 minutes of CPU time over the four corners, most of it in the four
whole-channel runs, which `signoff run` starts side by side (11 minutes of wall
time on 8 cores). `make study` runs
the loop study alone.

## Files

| Folder | Holds |
|---|---|
| `cells/` | one subcircuit a block, and `channel.spice`, the top netlist |
| `benches/` | ngspice testbenches and the settle measure |
| `rtl/` | `loopctl.sv` and its d_cosim wrapper |
| `model/` | the loop study |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, design notes, CPU times |
| `tests/` | the project's tests, planted faults |
