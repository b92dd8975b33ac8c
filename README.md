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

The drawn core is 2647.5 um2 (50.2 um x 52.7 um, `signoff run signoff/core.toml`, lvs). It holds
one row of eight inverter fingers in the order dummy, C R R C R C C R, dummy (core C and replica
R share one centroid), an array of eight Rf units with the core's and the replica's interleaved,
the replica's 0.5 pF MIM and fixed sink, and the post-amplifier pair as a cross-coupled quad with
interleaved loads and a tail mirror of equal fingers.

## 2 Results

The next table gives the worst figure of each row over its photocurrents (0 and 50 uA, offset
also 25 uA) at each corner. Every figure is from `signoff run signoff/temvor.toml` as `.ci/run`
runs it, on the sources of commit 9b6f2ae. Every row ran on the extracted core, with restore and
the followers simulated from their schematics, as the specification asks (sign-off labels such a
mixed run "on the schematic" in its table). The limits are the specification's, except those of
the project rows loop_balance and ripple.

| row | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| zt, differential transimpedance | at least 66 | 72.3 | 74.7 | 68.9 | dBOhm |
| bw, -3 dB bandwidth | at least 200 | 1068 | 945 | 1028 | MHz |
| peaking | at most 2 | 0.11 | 0.34 | 0.10 | dB |
| noise, 1 kHz to 200 MHz | at most 200 | 107.5 | 94.0 | 130.1 | nA rms |
| loop_pm, restoration loop | at least 55 | 87.8 | 87.4 | 88.2 | deg |
| offset after the loop | within 15 | -0.34 | -0.33 | -0.35 | mV |
| offset_mismatch, 200 seeded runs | at least 0.98 | | 1.00 | | yield |
| supply current | at most 8 | 5.50 | | | mA |
| function_tt, pulse against AC | at most 10 | 1.34 | | | % |
| function, train from a supply ramp | at most 10 | 1.78 | 2.54 | 1.13 | % |
| startup, supply ramp to 15 mV | at most 200 | 26.8 | 28.0 | 27.4 | us |
| startup_offset, with -6 uA offset | at most 200 | 0 | 0 | 0 | us |
| core_pm, core shunt loop | at least 45 | 69.0 | 62.3 | 77.3 | deg |
| replica_pm, replica shunt loop | at least 45 | 72.2 | 65.4 | 79.7 | deg |
| loop_balance, loop bench operating point | at most 15 | 0.34 | 0.33 | 0.35 | mV |
| ripple, input-referred supply sensitivity | at most 20 | 12.4 | 38.4 | 38.0 | nA/mV |
| model_zt, model against chain | at most 0.5 | | | | dB |

The stretch rows read 949 MHz at slow (bw_stretch, at least 300) and 115.4 nA at fast
(noise_stretch, at most 120), both at 0 uA. A startup of 0 us means that the output stayed
within 15 mV through the whole supply ramp. The offset row is the systematic offset. Over the
200 seeded runs at slow the output offset has a sigma of 1.73 mV (largest 6.35 mV), with a
mismatch draw for every drawn finger, because the extraction keeps each finger as its own device.

The drawn core has its own configuration, `signoff/core.toml`, whose run on the same sources
ends SIGNOFF PASS: zero DRC errors in Magic and KLayout, an LVS match, an area of 2647.5 um2, the
planted layout fault caught by LVS, and the core's own transimpedance to `pa_p - pa_n` with
followers as its loads (core_zt, at least 67 dBOhm) at 73.5, 75.9 and 70.2 dBOhm at tt, slow and
fast (extracted, 0 uA).

The ripple row is missed at slow and fast and stands in `signoff/pending` after three recorded
attempts (`doc/notes/supply-ripple.md`). model_zt is not measured, because the Verilog-A model
is not written yet. Both are on the open list with the model, its fault, the datasheet and the
specification's later step, so the run ends SIGNOFF OPEN.

## 3 Ports

The top level `temvor` has the following ports. Bias currents flow from the supply into the
pins and count in the supply current.

| port | direction | function |
|---|---|---|
| in | input | photodiode anode, photocurrent flows into the pin |
| outp, outn | output | differential output, each for a 1 pF load |
| vdd, vss | supply | 1.62 V to 1.98 V, ground |
| ib_tail | bias input | 20 uA for the post-amplifier tail |
| ib_ota | bias input | 5 uA for the OTA and the replica's fixed sink |
| ib_buf | bias input | 20 uA for the two followers |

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

`.ci/run` installs what the checks use and runs `make test`.

## 5 Tools

The project needs:
- `signoff`, the sign-off command of this machine, which runs the benches at every corner and
  judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that every failing item is on the open list
  `signoff/pending`, which `make test` prints.
- ngspice (45 was used), Magic (8.3) and the SKY130 PDK (sky130A) under `PDK_ROOT`.
- Python 3.11 with numpy, scipy and pytest for the measurement code in `measure/`.
- matplotlib for `doc/plots.py`, and KLayout's Python module in the Python named by `PYTHON_EXE`
  for its layout view.
