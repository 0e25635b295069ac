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

Every figure below is from a simulation of the schematic (hand-written SPICE
on the kit's devices, estimated wire loads, no layout), at typical (tt: 1.2 V,
27 C) unless the table says otherwise. The run that made it is named beside it.
Figures at the other corners, and every row that is not met yet, are listed in
`signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Decoded input for 40 mV (whole channel) | see `signoff/pending` | 38 to 42 mV | `channel` bench, `signoff sim` |
| Wake settling from power-down release | see `signoff/pending` | at most 20 us | `channel` bench |
| Analog supply power in conversion | see `signoff/pending` | at most 48 uW | `channel` bench |
| Power-down current, ff_hot | 0.56 uA | at most 1 uA | `powerdown` bench, `signoff sim --corner ff_hot` |
| DAC unit sigma, ss_cold, mean of 10 seeds | 0.585 % | at most 1.0 % | `dac_units` bench, `signoff sim --samples` |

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
whole channel at typical. `make test` takes most of an hour of CPU time over
the four corners. `make study` runs the loop study alone.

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
