# Temvor

Temvor is a photodiode transimpedance front end for a time-of-flight sensor on SKY130. It gives
at least 66 dBOhm of differential transimpedance over 200 MHz from a 0.5 pF photodiode, on a
1.62 V to 1.98 V supply from -20 C to 85 C. The input stage is a self-biased current-reuse
inverter held at its trip point by a res_high_po feedback resistor, so the NMOS and PMOS
transconductances add for one bias current. A full-size replica of the core sets the reference
level, an nfet_01v8_lvt differential pair makes the signal differential, two NMOS source followers
drive the 1 pF converter inputs, and a DC-restoration loop removes the average photocurrent and
every offset below a few tens of kHz.

## 1 Block diagram

```
              vdd                                                       vdd
               |                                                         |
  in --+--[tia_core]--- tia_out --+                             +--[out_buffer]-- outp -- 1 pF
       |     Rf                   +--[postamp]-- pa_p ----------+
  0.5 pF  [tia_replica]--- ref ---+   lvt pair   pa_n ----------+--[out_buffer]-- outn -- 1 pF
  + Iph    full copy, 0.5 pF                                    |        |
       |   10 uA fixed sink                                     |        |
       +----<---- sink ----[restore: two-stage Miller OTA]--<---+--------+
```

A photocurrent into `in` pulls `tia_out` down, and `outp` then rises above `outn`. The loop
senses the follower outputs, so the residual output offset is the OTA's own. The replica has the
core's dynamics, so `ref` follows the trip point's supply gain as `tia_out` does, and no low-pass
sits on `ref`. The core cell (`core`) holds the TIA core, the replica and the post-amplifier, and
is drawn by `layout/core.tcl`.

The blocks are in the following files.

| block | file |
|---|---|
| TIA core | design/tia_core.spice |
| replica | design/tia_replica.spice |
| post-amplifier | design/postamp.spice |
| DC restoration | design/restore.spice |
| output follower | design/out_buffer.spice |
| core cell | design/core.spice, drawn in layout/core.tcl |
| top level | design/temvor.spice |
| behavioural model | model/temvor.va |

The drawn core is 2647.5 um2 (50.2 um x 52.7 um, `signoff run signoff/core.toml` on commit
7c17acf). It holds one row of eight inverter fingers in the order dummy, C R R C R C C R, dummy
(core C and replica R share one centroid), an array of eight Rf units with the core's and the
replica's interleaved, the replica's 0.5 pF MIM and fixed sink, and the post-amplifier pair as a
cross-coupled quad with interleaved loads and a tail mirror of equal fingers.

## 2 Results

`doc/datasheet.rst` gives the pins, the electrical characteristics over the three corners with
the sign-off run that made them, the typical curves, the behavioural model, the device stress
and the area. Every locked row of the specification is met on the extracted core, the model
included. The project's ripple row (input-referred supply sensitivity, at most 20 nA/mV) is missed
at slow and fast after three recorded attempts (`doc/notes/supply-ripple.md`) and stands in
`signoff/pending` with its best figure, with the specification's later step (a programmable Rf
for a second gain range, its logic and its logic fault). `signoff run signoff/temvor.toml`
therefore ends SIGNOFF OPEN, and `signoff run signoff/core.toml` ends SIGNOFF PASS.

Every row runs on the extracted core, with restore and the followers simulated from their
schematics, as the specification asks. Sign-off labels such a mixed run "on the schematic" in its
table, and `signoff/core.toml` labels its own row "layout".

## 3 Behavioural model

`model/temvor.va` is a Verilog-A model of the whole chain with the pins of `temvor`, compiled by
OpenVAF. The sign-off bench `model` (`measure/model_bench.py`, decks in `benches/model/`) fits its
parameters at each corner from block simulations of the signed-off cells, compiles it into the
run folder, and compares it with the transistor chain in one ac deck. The fitted card is the run
folder's `model.spice`. Its row, model_zt, holds the difference of the two midband
transimpedances to 0.5 dB. The planted fault `tests/faults/follower_bias_net.patch` biases one
follower from the wrong pin, which no block simulation sees, and must make that row fail.

## 4 Use

The main commands are listed in the next table.

| command | what it does |
|---|---|
| make sim | the whole chain's pulse bench at tt, with its figures |
| make layout | draws the core with Magic from `layout/core.tcl` into `build/layout/core.gds` |
| make extracted | extracts the core (`signoff extract`) and checks that no kit resistor carries m= |
| make test | the open list, pytest, the layout, its extraction, then `signoff run` on each configuration in `signoff/` |
| make rails | outside CI, the loop's start-up from each OTA output rail at every corner |
| make crossings | outside CI, the core's benches at five crossings of the specification's ranges |
| make plots | outside CI, the datasheet's curves and layout view in `doc/plots/`, from the sign-off run in `build/signoff/temvor/spec` (`RUN=FOLDER` for another) |
| make stress | outside CI, peak and RMS Vds and Vgs of every device at each corner, into `doc/stress.rst` |
| make long | outside CI, a 10,000-pulse train on the model and its run time against the chain's |

`.ci/run` installs what the checks use and runs `make test`.

## 5 Tools

The project needs:
- `signoff`, the sign-off command of this machine, which runs the benches at every corner and
  judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that every failing item is on the open list
  `signoff/pending`, which `make test` prints.
- ngspice (45 was used), Magic (8.3), OpenVAF and the SKY130 PDK (sky130A) under `PDK_ROOT`.
- Python 3.11 with numpy, scipy and pytest for the measurement code in `measure/`.
- matplotlib for `doc/plots.py`, and KLayout's Python module in the Python named by `PYTHON_EXE`
  for its layout view.
