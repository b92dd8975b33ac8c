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
runs it, on the sources of commit 6bc2e49, with every block simulated from its schematic (the
core is not drawn yet). The limits are the specification's.

| row | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| zt, differential transimpedance | at least 66 | 72.5 | 74.9 | 69.0 | dBOhm |
| bw, -3 dB bandwidth | at least 200 | 1184 | 1125 | 1075 | MHz |
| peaking | at most 2 | 0.12 | 0.13 | 0.11 | dB |
| noise, 1 kHz to 200 MHz | at most 200 | 95.8 | 80.4 | 120.6 | nA rms |
| loop_pm, restoration loop | at least 55 | 87.7 | 87.3 | 88.2 | deg |
| offset after the loop | within 15 | -0.34 | -0.33 | -0.35 | mV |
| offset_mismatch, 200 seeded runs | at least 0.98 | | 1.00 | | yield |
| supply current | at most 8 | 4.47 | | | mA |
| function_tt, pulse against AC | at most 10 | 2.0 | | | % |
| function, train from a supply ramp | at most 10 | 2.9 | 3.4 | 1.8 | % |
| startup, supply ramp to 15 mV | at most 200 | 26.4 | 27.4 | 27.3 | us |
| startup_offset, with -6 uA offset | at most 200 | 10.0 | 10.0 | 0.0 | us |
| core_pm, core shunt loop | at least 45 | 67.5 | 59.8 | 76.2 | deg |
| replica_pm, replica shunt loop | at least 45 | 86.8 | 84.1 | 90.9 | deg |
| model_zt, model against chain | at most 0.5 | | | | dB |

model_zt is not measured, because the Verilog-A model is not written yet. It stands in
`signoff/pending` with the drawn core, its layout fault, the model, its fault and the datasheet,
so the run ends SIGNOFF OPEN. The stretch rows read 1075 MHz (bw_stretch, at least 300) and
103.6 nA at 0 uA (noise_stretch, at most 120). A startup of 0 us means that the output stayed
within 15 mV through the whole supply ramp. The offset row is the systematic offset, and the
output offset has a sigma of 1.68 mV over the 200 seeded runs at slow (largest 4.6 mV).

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

The two commands are:

```
make sim     # the whole chain's pulse bench at tt, with its figures
make test    # pytest, then signoff run on each configuration in signoff/
```

`.ci/run` installs what the checks use and runs `make test`. `make rails` runs the loop's
start-up from each OTA output rail at every corner, outside CI.

## 5 Tools

The project needs:
- `signoff`, the sign-off command of this machine, which runs the benches at every corner and
  judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that every failing item is on the open list
  `signoff/pending`, which `make test` prints.
- ngspice (45 was used) and the SKY130 PDK (sky130A) under `PDK_ROOT`.
- Python 3.11 with numpy, scipy and pytest for the measurement code in `measure/`.
