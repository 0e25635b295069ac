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
the kit's devices with estimated wire loads, in which the DAC unit array is the
netlist extracted from its drawn layout. All come from one whole `make test`
on a clean clone (`signoff run` of `signoff/idac_array.toml` and
`signoff/copdds.toml`) at commit 3dd457a. The noise figure is an estimate from
`.noise` integrated around the chopping frequency, because ngspice has no
periodic noise analysis. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C),
ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C).

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| Decoded input for 40 mV, whole channel (mV) | 39.53 | 45.08 | 32.81 | 31.25 | 38 to 42 at tt, 30 to 50 | `channel` |
| Wake settling after pd release (us) | 8.67 | 9.35 | 8.67 | 7.20 | at most 20 | `channel` |
| Analog supply power in conversion (uW) | 45.9 | 32.9 | 43.3 | 69.7 | at most 48 at tt | `channel` |
| Input-referred noise, 300 Hz to 10 kHz (uVrms, estimate) | 7.2 | 7.2 | 8.4 | 7.7 | at most 9 | `noise` |
| Power-down current (uA) | 0.013 | 0.005 | 0.034 | 0.24 | at most 1 | `powerdown` |
| Bias start-up after pd release (us) | 1.8 | 1.4 | 1.6 | 1.6 | at most 5 | `bias_start` |
| Bias start-up after a 50 us supply ramp (us) | 0 | 0 | 0 | 0 | at most 5 | `bias_start` |
| Follower loop phase margin (deg) | 72 | 70 | 74 | 75 | at least 60 | `gm1_loops` |
| Common-mode loop phase margin (deg) | 98 | 98 | 100 | 94 | at least 60 | `gm1_loops` |
| Wake into +100 mV: settling (us), decoded (mV) | | 11.11, 112.5 | | | at most 20; 98.9 to 120.9 | `wake` |
| Wake into -100 mV: settling (us), decoded (mV) | | | | 9.35, -77.58 | at most 20; -92.2 to -75.4 | `wake` |
| Decoded input for 0 mV with mismatch, samples 1 and 2 (mV), **not met** | +0.25, -0.75 | 0.00, -0.75 | 0.00, -1.00 | +0.25, -0.75 | -0.3 to 0.3 | `offset` |

The DAC unit mismatch at ss_cold, the spread of the 31 unit currents about
their mean, is 0.37 % as the mean of ten fixed-seed samples of
`dac_units` on the extracted array (limit 1.0 %); the array is 98.0 by 77.9 um
and clean in DRC and LVS.

The offset row is not met. Its second mismatch sample decodes 0 mV as -0.75 to
-1.0 mV at every corner. The row stands on the pending list with its figures.
Its cause is not found yet. The offset record in `doc/offset.rst` gives what was
ruled out and what was tried. It also shows where the error comes from. int1 holds
int2's input offset, about 10 mV either way. Two leaks turn that into input
offset: gm1's M3 output conductance and the DAC's switching. Since this landing the
channel deck runs with ngspice's KLU solver. All fourteen channel, wake and
offset runs reached their end (channel note in `doc/notes/channel.rst`).

![Wake-up at 40 mV, tt](doc/plots/wake_tt.png)

The plot shows the feedback code of the `channel` run at tt of the sign-off at
commit f58375d, whose channel figures this sign-off repeated to the digits given here,
and its 16-cycle mean; `doc/plots/plot_wake.py` (which needs matplotlib)
generated it from that run's `code.txt`. The datasheet in `doc/datasheet.rst`
gives the block figures, and `signoff/pending` lists every row and part that
is not met or not built yet.

## Using it

You need the machine's tools on PATH: ngspice 45, Icarus Verilog, KLayout with
the IHP kit under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the
project's sign-off command. `signoff` is a tool that the project needs and does
not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make          # builds the logic for co-simulation and runs the channel at typical
make layout   # draws the DAC unit array into build/gds/idac_array.gds
make test     # runs the project's tests, draws the array, then signs off both configurations
make offset   # the offset row's runs alone: 0 mV, two mismatch samples at each corner
make crossed  # each block's shortest bench at the crossed corners
make sweep    # more inputs and more mismatch samples at typical
```

One whole-channel run takes about 36 minutes of one core at reltol 1e-4 on
the machine of this landing. `make test` signs off `signoff/idac_array.toml`
(about 2 minutes of wall time on 8 cores) and then `signoff/copdds.toml`,
whose fourteen channel, wake and offset runs fill the 8 cores twice, so it
took 76 minutes, against the 30 minutes that CI aims at
(`doc/cpu_time.rst`). The crossed-corner and sweep targets are not part of
CI; their results are recorded in `doc/crossed_corners.rst`. `make study`
runs the loop study alone.

## Files

| Folder | Holds |
|---|---|
| `cells/` | one subcircuit a block, the DAC parent `idac.spice` and its generator, and `channel.spice`, the top netlist |
| `benches/` | ngspice testbenches, the settle measure, the electrode noise and its generator, the crossed-corner configuration |
| `rtl/` | `loopctl.sv` and its d_cosim wrapper |
| `layout/` | `idac_array.py`, the KLayout script that draws the DAC unit array |
| `model/` | the loop study |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `doc/` | datasheet, design review, design notes, offset and crossed-corner records, CPU times, plots |
| `tests/` | the project's tests, planted faults |
