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

The transistor figures are from simulations of the schematic: hand-written
SPICE on the kit's devices with estimated wire loads, in which the DAC unit
array is the netlist extracted from its drawn layout. The model figures are
from the real-number model of the channel, whose parameters come from block
runs of those cells at the same corner. All come from one whole `make test`
on a clean clone (`signoff run` of `signoff/idac_array.toml` and
`signoff/copdds.toml`) at commit 265904e, with C1 at 12 pF, R_Z1 at
100 kOhm and int2's doubled core. The noise figure is an estimate from
`.noise` integrated around the chopping frequency, because ngspice has no
periodic noise analysis, and the model's noise is sized from it. Corners are
tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 85 C) and ff_hot
(1.32 V, 85 C).

| Figure | Source | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|---|
| SNDR, 20 mVpp 1 kHz on 40 mV (dB) | model | 58.64 | 57.94 | 56.21 | 58.78 | at least 55 | `model` |
| Dynamic range (dB) | model | 74.51 | 74.75 | 73.86 | 74.59 | at least 68 (stretch) | `model` |
| THD, 80 mVpp 1 kHz on 40 mV (%) | model | 0.030 | 0.030 | 0.019 | 0.009 | at most 1 (stretch) | `model` |
| int2's output conductance (nS) | model's block run | 24.5 | 18.7 | 26.7 | 36.9 | at most 50 (project) | `model` |
| Decoded 40 mV, model less transistors (mV) | model and schematic | 0.235 | 0.312 | 0.078 | 0.000 | at most 1 | `channel` |
| Decoded input for 40 mV, whole channel (mV) | schematic | 39.61 | 44.92 | 33.28 | 31.56 | 38 to 42 at tt, 30 to 50 | `channel` |
| Wake settling after pd release (us) | schematic | 8.47 | 9.35 | 8.57 | 7.30 | at most 20 | `channel` |
| Analog supply power in conversion (uW) | schematic | 46.7 | 33.5 | 44.0 | 70.8 | at most 48 at tt | `channel` |
| Input-referred noise, 300 Hz to 10 kHz (uVrms, estimate) | schematic | 7.3 | 7.3 | 8.5 | 7.7 | at most 9 | `noise` |
| Power-down current (uA), mean from 3 to 6 us after the supplies ramp from zero, before the leakage has settled; the settled current is higher at ff_hot | schematic | 0.013 | 0.006 | 0.035 | 0.24 | at most 1 | `powerdown` |
| Bias start-up after pd release (us) | schematic | 1.8 | 1.4 | 1.6 | 1.6 | at most 5 | `bias_start` |
| Bias start-up after a 50 us supply ramp (us) | schematic | 0 | 0 | 0 | 0 | at most 5 | `bias_start` |
| Follower loop phase margin (deg) | schematic | 72 | 70 | 74 | 76 | at least 60 | `gm1_loops` |
| Common-mode loop phase margin (deg) | schematic | 98 | 98 | 99 | 97 | at least 60 | `gm1_loops` |
| Wake into +100 mV: settling (us), decoded (mV) | schematic | | 11.70, 110.31 | | | at most 20; 98.9 to 120.9 | `wake` |
| Wake into -100 mV: settling (us), decoded (mV) | schematic | | | | 9.45, -77.50 | at most 20; -92.2 to -75.4 | `wake` |
| Decoded input for 0 mV with mismatch, samples 1 and 2 (mV), **not met** | schematic | -0.125, stopped | | | | -0.3 to 0.3 | `offset` |
| Failed checks of the logic bench around the model; unknown outputs after reset | logic, model | 0; 0 | | | | 0; 0 | `logic` |
| Worst setup and hold slack, slow and fast Liberty, 5 % derate (ns) | routed logic | 8.39; 0.109 | | | | at least 0 | `flow` |
| Detailed-route violations of the logic | routed logic | 0 | | | | 0 | `flow` |

The DAC unit mismatch at ss_cold, the spread of the 31 unit currents about
their mean, is 0.37 % as the mean of ten fixed-seed samples of `dac_units`
(a DC solve) on the extracted array (limit 1.0 %); the array is 98.0 by
77.9 um and clean in DRC and LVS. The model's offset before and after
capture is in the datasheet.

The SNDR at ss_hot meets its row by 1.2 dB. gm1's output conductance puts
1.4 to 2.1 uS across the first integrator. C1 is 12 pF and R_Z1 100 kOhm,
with int2's transconductance doubled to keep the loop, so that this leak
costs half as much in band as it would with 6 pF. The model carries int2's
own output conductance, which bench `model` prints and the project's row
`int2_go` holds (model note in `doc/notes/model.rst`).

The offset row is not met. Mismatch sample 1 decodes 0 mV as -0.125 mV at
tt. The run of sample 2 stopped with "Timestep too small" at 21.1 of its
28 us, so it gave no figure; the same cells with the channel deck's
`convabsstep` alone (clean-clone `make test` of commit 8ca55c0) decoded it
as +0.625 mV. The offset record in `doc/offset.rst` gives where the error
comes from: int2's input offset, held on int1 by the loop, turned into
input offset by the leak across int1 at about 0.03 mV per mV. Two fixes
were tried and not kept.

![Model output spectrum at tt](doc/plots/model_spectrum_tt.png)

![Model SNDR against input level](doc/plots/model_sndr_level.png)

![Wake-up at 40 mV, tt](doc/plots/wake_tt.png)

The plots show the model's spectrum of the SNDR record at tt, its SNDR
against tone level on 40 mV, and the feedback code of the transistor
`channel` run at tt after power-down release with its 16-cycle mean. The
scripts in `doc/plots/` make them from the runs of a sign-off (`make plots`,
which installs matplotlib when it is missing). The datasheet in
`doc/datasheet.rst` is the user guide: pins, operation, every figure with its
source, the model's parameters and the open items. `signoff/pending` lists
every row and part that is not met.

## Using it

You need the machine's tools on PATH: ngspice 45, Icarus Verilog, Verilator,
Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout with the
IHP kit under `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off
command. `signoff` is a tool that the project needs and does
not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
The make targets install the Python packages they import (NumPy and pytest)
with pip when they are missing.

```
make          # draws the DAC array, then runs the model at typical: block runs, SNDR, DR, THD
make channel  # the whole channel on transistors at typical, and its agreement with the model
make layout   # draws the DAC unit array into build/gds/idac_array.gds
make test     # runs the project's tests, draws the array, then signs off both configurations
make offset   # the offset row's runs at ss_cold, ss_hot and ff_hot: 0 mV, two mismatch samples
make int2_offset  # int2's input offset over 40 mismatch samples at typical
make crossed  # each block's shortest bench at the crossed corners
make sweep    # more inputs and more mismatch samples at typical
make plots    # the datasheet's plots from the runs of the last sign-off
```

`make` takes 2 to 3 CPU-minutes, most of them the block runs. One
whole-channel run with its block runs and model takes 20 to 23 CPU-minutes on
the machine of this landing.
`make test` took 29 minutes on 8 cores and 172 CPU-minutes, against the 40
minutes and 210 CPU-minutes that the project allows itself and the 30
minutes that CI aims at, but one of its long runs stopped early (CPU time of
the sign-off, in `doc/`). The crossed-corner and
sweep targets are not part of CI; their results are recorded in
`doc/crossed_corners.rst`. `make study` runs the loop study alone.

## Files

| Folder | Holds |
|---|---|
| `cells/` | one subcircuit a block, the DAC parent `idac.spice` and its generator, and `channel.spice`, the top netlist |
| `benches/` | ngspice testbenches, the settle measure, the electrode noise and its generator, the logic bench and reset test, the crossed-corner configuration |
| `rtl/` | `loopctl.sv` and its d_cosim wrapper |
| `flow/` | the OpenROAD flow set-up of the loop logic and its bench |
| `layout/` | `idac_array.py`, the KLayout script that draws the DAC unit array |
| `model/` | the loop study, the real-number model and its Verilator runner, the block characterisation and its decks, the CIC and FFT script |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `doc/` | datasheet, design review, design notes, offset and crossed-corner records, CPU times, plots |
| `tests/` | the project's tests, their cases, planted faults |
