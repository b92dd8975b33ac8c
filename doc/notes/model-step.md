# Model on an ambient step

The restoration OTA's 375 nA tail into its 10 pF Miller capacitor limits how fast the sink's gate
can move, and a 0 to 50 uA ambient step drives its pair well past its linear range. The linear
model recovered too soon: in the model bench's step deck at tt, first range, it was back within
15 mV 14.8 us after the step against the chain's 17.5 us, and 5 us after the step it read 92 mV
against 117 mV (the card of the run below with its slew limit lifted to 1e12 V/s).

The model's integrator now takes its rate as slew * tanh(linear / slew), with one slew for each
direction. The restore block steps its input difference by 0.2 V up and then down from balance,
and the gate's slope from 1 us to 5.5 us after each edge gives the slew for which the model's own
integrator would ramp at that slope. The next table gives the fitted slews.

| corner | up (mV/us) | down (mV/us) |
|---|---|---|
| tt | 37.7 | 36.6 |
| slow | 33.6 | 32.8 |
| fast | 42.4 | 41.1 |

## Output offset in the second range

The first run with the slew limit met the settle row, but the second range read its edges
unevenly, model over chain 1.009 up and 0.962 down at tt, 0.994 and 0.964 at slow, 1.034 and
0.945 at fast (`signoff sim signoff/temvor.toml model` at each corner, on the sources before commit
685e6ba).

Cause: the card left the model's output offset at zero, where the chain balances at the OTA's
systematic offset of -0.35 mV. In the second range a 50 uA step gives only 25 mV to 53 mV, which
crosses 15 mV on a slope of about 0.5 mV/us, so 0.35 mV moves each crossing by about 0.7 us, one
edge sooner and the other later.

Fix: the card takes `offset` from the restore block's servo level at balance, which is the input
difference that holds the sink at its balance current. The ratios then read as in the next table.

## Figures

The next table gives the settle times from each edge to the last exit of |outp - outn| from
15 mV, chain / model, from `signoff sim signoff/temvor.toml model --corner CORNER` on commit
685e6ba.

| corner | range | up (us) | down (us) | settle_ratio | zt_error_db |
|---|---|---|---|---|---|
| tt | 0 | 17.48 / 17.55 | 18.77 / 19.10 | 1.017 | 0.010 |
| tt | 1 | 25.08 / 24.77 | 23.77 / 23.38 | 0.983 | 0.002 |
| slow | 0 | 17.31 / 17.31 | 18.39 / 18.76 | 1.020 | 0.017 |
| slow | 1 | 24.34 / 23.86 | 24.68 / 24.11 | 0.977 | 0.013 |
| fast | 0 | 19.05 / 19.14 | 20.26 / 20.52 | 1.013 | 0.004 |
| fast | 1 | 21.53 / 21.46 | 16.46 / 16.29 | 0.990 | 0.002 |
