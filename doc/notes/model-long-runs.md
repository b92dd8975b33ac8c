# Model on a long pulse train

The Verilog-A model was run alone on a seeded train of 10,000 photocurrent pulses at tt, and the
first 20 us of the same train was run once on the model and once on the transistor chain. In
each range the model then runs a train of equal pulses in a seeded input noise current.
`make long` first runs the model bench (`signoff sim signoff/temvor.toml model --corner tt`,
extracted core, restore and the followers on their schematics) and then
`python3 -m measure.long_run`, which writes the sources, runs ngspice on the decks `long*.sp` in
`benches/extra` and reads every pulse. Every deck includes `benches/extra/long_bench.spice`, which
holds the supply, the bias references, the loads and the drive of `lo` from the range. Its run
folder is `build/long`, which also holds the generated PWL source and noise samples.

The pulses are 20 ns wide with 200 ps edges, one every 100 ns, and their amplitudes are drawn
uniform in log from 1 uA to 50 uA with numpy from the seed named `long-train-a`. The average
photocurrent between the pulses ramps from 0 to 50 uA over the 1 ms train, well over a hundred
times slower than the restoration loop (5 us to 8 us at its 20 kHz to 32 kHz corner), and the
pulses add 2.6 uA to it on average. Every run is on one thread with gear integration and a
1 ns step limit (100 steps a period). On the linear model of commit e4a86d0, a 0.1 ns limit
moved no amplitude of the first 20 us by more than 1 ppm.

Each amplitude is the mean of the pulse's top over the second half of its width, less the mean
over the 10 ns before its rising edge, as in the pulse bench. It is compared with the pulse's
current times the deck's own transimpedance, the signed real part of v(outp) - v(outn) at 1 MHz
from an .ac at the deck's 0 uA operating point (4139 Ohm).

## Whole train on the model

The figures below are from `make long` on commit 1f9856e, whose model holds the pair's
compression as a tanh limit fitted in the model bench (0.44 V at tt). Over all 10,000 pulses the
largest error is 8.58% (a 49.3 uA pulse at 0.47 uA), the rms error 2.50% and the mean error
-1.88%. The whole train took 167 s of transient analysis. The next table gives the error by
pulse amplitude.

| amplitude | pulses | mean error | least | greatest |
|---|---|---|---|---|
| 1 uA to 2 uA | 1730 | -0.93% | -2.08% | -0.25% |
| 2 uA to 5 uA | 2395 | -0.98% | -1.48% | -0.65% |
| 5 uA to 10 uA | 1700 | -1.08% | -1.33% | -0.88% |
| 10 uA to 20 uA | 1794 | -1.52% | -2.33% | -1.10% |
| 20 uA to 30 uA | 1035 | -2.69% | -4.04% | -1.98% |
| 30 uA to 40 uA | 760 | -4.55% | -5.84% | -3.46% |
| 40 uA to 50 uA | 586 | -6.96% | -8.58% | -5.55% |

Below 10 uA the error is the reference's. The loop's second pole (0.89 MHz in the card) lifts
the response near 1 MHz, so the value at 1 MHz is 1.0% above the flat band from 3 MHz to 50 MHz
that a 20 ns top reads (4139 Ohm against about 4097 Ohm in the model bench's ac at 0 uA). The
spread of the smallest pulses is the loop still answering the pulses before, about -1 uV for
every uA of the previous pulse. Above 10 uA the pair compresses, as the transistors' pair does.
The photocurrent leaves the error unchanged: pulses of 40 uA to 50 uA read -6.92%, -6.95% and
-6.97% at average photocurrents of 0 uA to 10 uA, 20 uA to 30 uA and 40 uA to 50 uA. No pulse
reads with the wrong sign.

## First 20 us on the model and the chain

Both runs use the train's source cut at 20 us, which holds 199 whole pulses on an average below
1 uA. The next table gives their figures.

| figure | model | chain |
|---|---|---|
| transimpedance at 1 MHz | 4139 Ohm | 4142.7 Ohm |
| largest pulse error | 8.58% | 8.41% |
| transient analysis time | 0.415 s | 16.56 s |
| wall time of the ngspice run | 0.450 s | 17.99 s |

Pulse by pulse the model reads within 0.41% of the chain (largest at a 1.36 uA pulse). The
chain took 40 times as long as the model in transient analysis time (the CPU time that ngspice
reports with `rusage trantime`) and in wall time of the whole ngspice process, which includes
loading the kit's models. Each time is from one run on a machine shared with other jobs. With the
whole 40,002-point source in place of the cut one the model's 20 us take about 1 s, so most of
the whole train's time goes to the PWL source rather than to the model.

## Pulses in noise

The model's noise sources act in `.noise` only, so its transient runs are noiseless unless a
current is added at the input. For each range, `benches/extra/long_noise.sp` runs `.noise` on the
model at the noise train's mean photocurrent, and the input-referred rms over 1 kHz to 200 MHz
(trapezoidal rule over 40 points a decade, as in the model bench) sizes a current that is white
over that band with the same rms. Its density is that rms squared over the band's width.

The current is drawn with numpy from the seeds named `long-noise-first-range` and
`long-noise-second-range`, as Gaussian bins on the run's own frequency grid, empty outside the
band, and written as one sample a nanosecond. Each bin in the band is raised by the inverse of
sinc^2(f x 1 ns) because ngspice interpolates linearly between samples, so the current in the run
is flat up to 200 MHz. An XSPICE file source reads the samples, because ngspice searches a PWL
source from its first point at every time step, so that a PWL source's cost grows with the square
of its length. The run reads the added current back through a 0 V source and fails when its rms
is more than 10% off the size.

Each range runs 2,000 equal pulses of 20 ns with 200 ps edges every 100 ns, 10 uA in the first
range and 40 uA in the second, with gear integration and a 0.25 ns step limit. The restoration
loop nulls the mean of the output, not the level between pulses, so a current equal to the
train's mean (0.202 of the pulse current) flows until the first edge and the loop starts
balanced. The noise is read over quiet windows from 20 ns after each falling edge to the next
rising edge (59.6 ns in every 100 ns), as the rms deviation from their common mean level. A pulse
is found when v(outp) - v(outn) passes a threshold half the pulse's amplitude beyond that level,
anywhere from its rising edge to the start of the next quiet window. The amplitude is the pulse
current times the deck's transimpedance at 1 MHz at the same operating point. A false crossing is
an excursion past the same threshold inside a quiet window.

The figures below are from `make long` on commit 4754af5, on the model with the pin `lo` and one
card for both ranges (`signoff sim signoff/temvor.toml model --corner tt`, then
`python3 -m measure.long_run --bench build/signoff/temvor.sim.model/spec/model/tt --decks benches/extra --folder build/long`).
The next table gives them for each range.

| figure | first range | second range |
|---|---|---|
| pulse current | 10 uA | 40 uA |
| transimpedance at 1 MHz | 3809 Ohm | 882.1 Ohm |
| input noise from .noise, 1 kHz to 200 MHz | 99.80 nA | 259.2 nA |
| added current, read back in the run | 99.79 nA | 259.3 nA |
| output noise from .noise | 354.0 uV | 223.2 uV |
| the added current at the output, from .noise | 374.5 uV | 227.0 uV |
| rms between pulses, read in the run | 375.7 uV | 231.5 uV |
| rms between pulses over the .noise output | 1.061 | 1.037 |
| threshold beyond the level | 19.05 mV | 17.64 mV |
| pulses found | 2000 of 2000 | 2000 of 2000 |
| false crossings | 0 | 0 |
| transient analysis time | 12.29 s | 14.11 s |
| wall time of the ngspice run | 13.10 s | 15.49 s |

The rms read between pulses is within 0.4% and 2% of what the added current gives through the
model's own transfer. It reads 6.1% and 3.7% above the model's `.noise` output because part of
the model's input-referred noise lies below the restoration loop's high-pass corner (12% of the
power below 100 kHz in the first range and 5% in the second, in the `.noise` sweeps of the run on
commit 479bba5), where little of it reaches the output, while the added current spreads the same
rms evenly over the band. The threshold lies 51 and 76 times the rms beyond the level, so every
pulse was found and nothing crossed between them. With no miss in 2,000 pulses the miss rate is
below 0.15% at 95% confidence. On commit 479bba5 a second ngspice run of the first range's pulses
gave an identical output file.

The same run gave, for the seeded train, a largest error of 7.34% (a 49.3 uA pulse at 0.47 uA of
average), an rms error of 2.19%, a mean error of -1.68% and 164 s of transient analysis. On the
first 20 us the model read every pulse within 0.57% of the chain (largest at a 1.01 uA pulse),
and the chain took 55 times as long as the model (22.9 s against 0.41 s of transient analysis).

## Without the pair's compression

The model of commit e4a86d0 was linear apart from its sink law. On the same train it read every
pulse between -2.16% and -0.18%, but the chain reads 40 uA to 50 uA pulses 6.9% low with a flat
top, so that model read a 49.3 uA pulse 8.0% above the chain (196.8 mV against 181.6 mV). The
tanh limit of the post-amplifier, fitted from a slow photocurrent ramp on the core block, closed
that gap.
