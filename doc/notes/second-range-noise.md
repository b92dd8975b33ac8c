# Second range's noise above its limit at fast

The second range's input noise reads 351 nA and 353 nA at fast (0 and 50 uA), 260 nA at tt and
193 nA at slow, against the project's 300 nA (`signoff run signoff/temvor.toml` on commit
29a4ab0, extracted). The first range reads 132 nA at worst.

Cause: the input-referred density is flat at about 23 pA per root Hz from 10 MHz to 200 MHz at
fast, three times the first range's 7.7 pA. Two parts set it. The feedback is about 390 Ohm, in
the core and again in the replica, which gives about 10 pA. The post-amplifier pair's own noise,
about 3 nV per root Hz at its input, is referred to the photodiode through the core's
transimpedance, which the second range lowers from about 980 Ohm to 230 Ohm at fast, so it gives
about 13 pA where the first range gets 3 pA. The attempts below were run with the noise deck at
fast, 50 uA, second range, on the schematic with each change in a scratch copy of `design/`,
against 342 nA for the design with the switch's NMOS still at 24 um.

| change | noise (nA rms) |
|---|---|
| every Rf and Rf_lo unit noiseless | 297 |
| pair at 72 um a side, as before the full-scale change | 330 |
| 30 uA into ib_tail | 318 |
| 40 uA into ib_tail | 305 |
| 40 uA into ib_buf | 339 |
| switch as an ideal 70 Ohm resistor, noiseless | 331 |
| switch as an ideal 70 Ohm resistor, with its thermal noise | 336 |
| replica's sinks as ideal sources | 337 |

The switch, the followers and the replica's sinks count for little. Twice the pair's tail
current comes closest, and it would cost the tail mirror its headroom at slow and the followers
their input level. A higher Rf_lo would raise the core's transimpedance but lower the step,
which reads 10.68 dB at slow against the project's 10.5 dB, so the two rows pull the branch in
opposite directions. The row stands in `signoff/pending` with its best figure.
