# Model on a long pulse train

The Verilog-A model was run alone on a seeded train of 10,000 photocurrent pulses at tt, and the
first 20 us of the same train was run once on the model and once on the transistor chain.
`make long` first runs the model bench (`signoff sim signoff/temvor.toml model --corner tt`,
extracted core, restore and the followers on their schematics) and then
`python3 -m measure.long_run`, which writes the train, runs ngspice on `benches/extra/long.sp` and
reads every pulse. Its run folder is `build/long`, which also holds the generated PWL source. The
model, its bench and its fit are those of commit e4a86d0.

The pulses are 20 ns wide with 200 ps edges, one every 100 ns, and their amplitudes are drawn
uniform in log from 1 uA to 50 uA with numpy from the seed named `long-train-a`. The average
photocurrent between the pulses ramps from 0 to 50 uA over the 1 ms train, well over a hundred
times slower than the restoration loop (5 us to 8 us at its 20 kHz to 32 kHz corner), and the
pulses add 2.6 uA to it on average. Every run is on one thread with gear integration and a
1 ns step limit (100 steps a period). A 0.1 ns limit moved no amplitude of the first 20 us by
more than 1 ppm.

Each amplitude is the mean of the pulse's top over the second half of its width, less the mean
over the 10 ns before its rising edge, as in the pulse bench. It is compared with the pulse's
current times the deck's own transimpedance, the signed real part of v(outp) - v(outn) at 1 MHz
from an .ac at the deck's 0 uA operating point (4139 Ohm).

## Whole train on the model

The next table gives the figures over all 10,000 pulses. The gain error, its change with the
photocurrent and the offset are the terms of one least-squares fit of the amplitudes read.

| figure | value |
|---|---|
| largest error | 2.16% (a 1.01 uA pulse at 0.23 uA) |
| rms error | 0.99% |
| mean error | -0.98% |
| gain error | -1.03% |
| its change with the photocurrent | below 0.001% per 10 uA |
| offset | 8.3 uV |
| scatter about the fit | 15.5 uV rms |
| transient analysis time | 186 s |

The gain error is the reference's, not the model's. The loop's second pole (0.89 MHz in the
card) lifts the response near 1 MHz, so the value at 1 MHz is 1.0% above the flat band from 3
MHz to 50 MHz that a 20 ns top reads (4139 Ohm against about 4097 Ohm in the model bench's ac at
0 uA, and 4163 Ohm at 50 uA). The scatter is the loop still answering the pulses before, about
-1 uV for every uA of the previous pulse. It spreads the 1 uA to 2 uA pulses (4 mV to 8 mV) from
-2.16% to -0.18%, where every pulse above 20 uA reads between -1.07% and -0.99%. The
photocurrent leaves the gain unchanged and moves the offset from 6 uV to 10 uV over the sweep.
No pulse reads with the wrong sign.

## First 20 us on the model and the chain

Both runs use the train's source cut at 20 us, which holds 199 whole pulses on an average below
1 uA. The next table gives their figures.

| figure | model | chain |
|---|---|---|
| transimpedance at 1 MHz | 4139 Ohm | 4142.7 Ohm |
| largest pulse error | 2.16% | 8.41% |
| transient analysis time | 0.298 s | 17.09 s |
| wall time of the ngspice run | 0.330 s | 18.68 s |

The chain took 57 times as long as the model in transient analysis time (the CPU time that
ngspice reports with `rusage trantime`), and 57 times as long in wall time of the whole ngspice
process, which includes loading the kit's models. Each time is from one run on a machine shared
with other jobs, and an earlier run of the same target read 61. With the whole 40,002-point
source in place of the cut one, the model's 20 us took 1.09 s, so most of the whole train's time
goes to the PWL source rather than to the model.

The chain reads large pulses low, -6.9% on average from 40 uA to 50 uA against -1.03% for the
model, with a flat top (a 49.3 uA pulse tops out at 181.6 mV on the chain and 196.8 mV on the
model). The model is linear apart from its sink law and has no such compression, so it reads
that pulse 8.0% above the chain. Below 10 uA every pulse of the two runs agrees within 0.4%.
