# Temvor

Temvor is a photodiode transimpedance front end for a time-of-flight sensor on SKY130. It converts
the current of a 0.5 pF photodiode into a differential voltage for a converter with 1 pF inputs,
with at least 66 dBOhm over 200 MHz in its first gain range and about 12 dB less in its second,
from a 1.62 V to 1.98 V supply and -20 C to 85 C. The input stage is a self-biased current-reuse
inverter held at its trip point by a res_high_po feedback resistor, so the NMOS and PMOS
transconductances add for one bias current. A switched branch in parallel with that resistor
selects the second range, and a clamp across it protects the input from strong returns. A
full-size replica sets the reference level, an nfet_01v8_lvt pair makes the signal
differential, two NMOS source followers drive the converter, and a DC-restoration loop removes
the average photocurrent and every offset below a few tens of kHz.

## 1 Block diagram

```
              vdd                                                        vdd
               |                                                          |
  in --+--[tia_core]--- tia_out --+                              +--[out_buffer]-- outp -- 1 pF
       |  Rf || (sw + Rf_lo)      +--[postamp]-- pa_p -----------+
  0.5 pF  clamp in to tia_out     |   lvt pair   pa_n -----------+--[out_buffer]-- outn -- 1 pF
  + Iph   [tia_replica]--- ref ---+                              |        |
       |   full copy, 0.5 pF,                                    |        |
       |   10 or 40 uA sink       lo (1: second range)           |        |
       +----<---- sink ----[restore: two-stage Miller OTA]--<----+--------+
```

A photocurrent into `in` pulls `tia_out` down, and `outp` then rises above `outn`. With `lo`
high, a transmission gate joins three Rf units in parallel with Rf, in the core and in the
replica alike, and the replica's fixed sink rises from 10 uA to 40 uA, so the standing current
keeps its multiple of the input-referred mismatch. A local inverter in the core makes the
switch's complement. The loop senses the follower outputs, so the residual output offset is the
OTA's own. The core cell (`core`) holds the TIA core, the replica, the post-amplifier and the
range inverter, and is drawn by `layout/core.tcl`.

## 2 Results

The next table gives the worst figure of every row over the three corners (tt, slow at ss,
1.62 V, -20 C, fast at ff, 1.98 V, 85 C) and the photocurrents each row names. Every figure is
from `signoff run signoff/temvor.toml` on commit 29a4ab0, with the core extracted (E) and restore
and the followers simulated from their schematics, or from the model against that chain (M).
The core's own rows are from `signoff run signoff/core.toml` on the same commit.

| row | limit | first range | second range | where (worst) | source |
|---|---|---|---|---|---|
| zt, zt_lo (dBOhm) | >= 66, >= 54 | 68.25 | 55.24 | fast, 0 uA | E |
| range_step (dB) | 10.5 to 13.5 | 10.98 to 13.04 | | slow, 0 uA; fast, 50 uA | E |
| bw, bw_lo (MHz) | >= 200 | 770.8 | 1134 | slow, 50 uA | E |
| peaking, peaking_lo (dB) | <= 2 | 0.106 | 0.041 | tt; slow, 50 uA | E |
| noise, noise_lo (nA rms) | <= 200, <= 300 | 131.8 | 353.1, missed | fast, 50 uA | E |
| loop_pm, loop_pm_lo (deg) | >= 55 | 87.6 | 89.3 | slow, 50 uA | E |
| core_pm, core_pm_lo (deg) | >= 45 | 68.2 | 72.7 | slow | E |
| replica_pm, replica_pm_lo (deg) | >= 45 | 70.7 | 74.3 | slow | E |
| offset, offset_lo (mV) | +-15 | -0.35 | -0.34 | fast, 0 uA | E |
| offset_mismatch, offset_mismatch_lo | >= 0.98 of 200 | 1.00 | 1.00 | slow | E |
| supply (mA) | <= 8, tt | 5.50 | | tt | E |
| function_tt, function_lo (%) | <= 10 | 1.20 | 0.31 | tt; slow | E |
| function (%) | <= 10 | 2.31 | | slow, 50 uA | E |
| startup (us) | <= 200 | 28.6 | | slow, 50 uA | E |
| model_zt, model_zt_lo (dB) | <= 0.5 | 0.017 | 0.004 | slow | M |
| bw_stretch (MHz), stretch | >= 300 | 770.8 | | slow, 50 uA | E |
| noise_stretch (nA rms), stretch | <= 120 | 131.8, missed | | fast, 50 uA | E |
| pulse_full, pulse_full_lo (%) | <= 10 | 8.66 (40 uA) | 7.86 (150 uA) | slow | E |
| overload_gate (V) | <= 1.95 | 1.69 | 1.60 | slow | E |
| overload_recovery (ns) | <= 20 | 1.75 | 1.02 | slow | E |
| function_offset (%) | <= 10 | 1.49 | | slow, -6 uA | E |
| startup_offset (us) | <= 200 | 0 | | every corner, -6 uA | E |
| loop_balance (mV) | <= 15 | 0.35 | | fast, 0 uA | E |
| ripple (nA/mV) | <= 20 | 40.7, missed | | slow, 0 uA | E |
| core_zt, core_zt_lo (dBOhm) | >= 67, >= 55 | 69.55 | 56.54 | fast, 0 uA | E |

Two rows are missed and stand in `signoff/pending` with their best figures. The ripple row
(input-referred supply sensitivity) is missed at slow and fast after three recorded attempts and
one trim (`doc/notes/supply-ripple.md`). The second range's noise is missed at fast
(`doc/notes/second-range-noise.md`), where the post-amplifier pair's noise, referred through the
core's lower transimpedance, and the 390 Ohm feedback set the floor. The stretch noise row is
missed too, and is printed without gating anything. The open list also holds the parts of the
specification's later step that are not built yet: the model's pin `lo` with its slew limit, the
gain-select logic with its bench, reset test, flow and fault, and the range bench that runs the
logic as transistors. `signoff run signoff/temvor.toml` therefore ends SIGNOFF OPEN, and
`signoff run signoff/core.toml` ends SIGNOFF PASS. The drawn core is 64.2 um by 52.7 um,
3385.6 um2.

Every row runs on the extracted core, with restore and the followers simulated from their
schematics, as the specification asks. Sign-off labels such a mixed run "on the schematic" in its
table, and `signoff/core.toml` labels its own row "layout". `doc/datasheet.rst` gives the pins,
the characteristics by corner, the curves, the absolute maximum ratings, the model, the device
stress and the layout.

## 3 Blocks

The blocks are in the following files.

| block | file |
|---|---|
| TIA core, second-range branch and clamp | design/tia_core.spice |
| replica | design/tia_replica.spice |
| post-amplifier | design/postamp.spice |
| DC restoration | design/restore.spice |
| output follower | design/out_buffer.spice |
| core cell | design/core.spice, drawn in layout/core.tcl |
| top level | design/temvor.spice |
| behavioural model | model/temvor.va |

Every bench deck has `.param range=0` and drives `lo` from it through 1 kOhm, so a row with
`at = {range = ["1"]}` runs the same bench in the second range, and command benches read it as
`SIGNOFF_RANGE`.

## 4 Behavioural model

`model/temvor.va` is a Verilog-A model of the whole chain with the pins of `temvor`, compiled by
OpenVAF. The sign-off bench `model` (`measure/model_bench.py`, decks in `benches/model/`) fits its
parameters at each corner from block simulations of the signed-off cells, compiles it into the
run folder, and compares it with the transistor chain in one ac deck. The fitted card is the run
folder's `model.spice`. Its row, model_zt, holds the difference of the two midband
transimpedances to 0.5 dB. In the second range (model_zt_lo) the bench fits a card of its own
from the blocks simulated with `lo` high. The model has no pin `lo` yet, so it does not switch
ranges within a run. The planted fault `tests/faults/follower_bias_net.patch` biases one
follower from the wrong pin, which no block simulation sees, and must make that row fail.

## 5 Use

The main commands are listed in the next table.

| command | what it does |
|---|---|
| make sim | draws the core, then runs the whole chain's pulse bench at tt, with its figures |
| make layout | draws the core with Magic from `layout/core.tcl` into `build/layout/core.gds` |
| make extracted | extracts the core (`signoff extract`) and checks that no kit resistor carries m= |
| make test | the open list, pytest, the layout, its extraction, then `signoff run` on each configuration in `signoff/` |
| make rails | outside CI, the loop's start-up from each OTA output rail at every corner |
| make crossings | outside CI, the core's benches at five crossings of the specification's ranges |
| make ir | outside CI, the worst supply drop from the core's pins to a finger's source, from a resistive extraction at fast |
| make plots | outside CI, the datasheet's curves and layout view in `doc/plots/`, from the sign-off run in `build/signoff/temvor/spec` (`RUN=FOLDER` for another) |
| make stress | outside CI, peak and RMS Vds and Vgs of every device at each corner, into `doc/stress.rst` |
| make long | outside CI, a 10,000-pulse train on the model and its run time against the chain's |

`.ci/run` installs what the checks use and runs `make test`.

## 6 Tools

The project needs:
- `signoff`, the sign-off command of this machine, which runs the benches at every corner and
  judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that every failing item is on the open list
  `signoff/pending`, which `make test` prints.
- ngspice (45 was used), Magic (8.3), OpenVAF and the SKY130 PDK (sky130A) under `PDK_ROOT`.
- Python 3.11 with numpy, scipy and pytest for the measurement code in `measure/`.
- matplotlib for `doc/plots.py`, and KLayout's Python module in the Python named by `PYTHON_EXE`
  for its layout view.
