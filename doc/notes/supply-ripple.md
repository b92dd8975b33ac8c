# Supply ripple reached the output through the replica's filter

The first cut took `ref` from the quarter-size replica through a 10 kOhm, 5 pF low-pass to vss.
A ripple bench (`benches/ripple.sp`, supply fed through 0.5 Ohm and 1 nH) read an input-referred
sensitivity of 437 nA per mV at 200 MHz and 109 nA per mV at 1 MHz at tt
(`signoff sim signoff/temvor.toml ripple --corner tt`, schematic), against a project row of
20 nA per mV from 1 kHz to 200 MHz.

Cause: tia_out moves with the inverter's trip point, 0.41 V/V at slow to 0.49 V/V at fast, and
above 10 MHz this supply gain rises and leads in phase (0.50 V/V at 17 degrees at 100 MHz at tt),
because the core's loop gain falls there. The capacitor held `ref` still above 3 MHz, so the pair
saw the whole of tia_out's ripple. The replica's own output follows tia_out to 200 MHz, because
it has the core's dynamics.

Three attempts were recorded, each run with the ripple and noise benches at the three corners
(`signoff sim signoff/temvor.toml ripple|noise --corner C`, schematic).

| attempt | ripple, worst (nA/mV) | noise, worst (nA) | replica_pm, slow |
|---|---|---|---|
| filter capacitor split 0.45 to vdd, 0.55 to vss | 265 (fast) | 121 (fast) | 84 deg |
| quarter replica, `ref` straight from its output | 50 (slow) | 161 (fast) | 48.7 deg |
| full-size replica, `ref` straight from its output | 54.6 (fast, 50 uA) | 130 (fast, 50 uA) | 64.6 deg |

A fixed split cannot follow the trip point's spread over corners (0.41 to 0.49), nor its phase
lead above 10 MHz. Without the filter, a quarter replica drives the pair's 57 fF gate with a
quarter of the core's gm, so its loop margin fell to 48.7 degrees and its noise is four times the
core's in power.

Fix: the replica is a whole copy of the core (four fingers, the same Rf, 0.5 pF at its input and
a 10 uA fixed sink), and `ref` is its output. This costs 1.1 mA (5.58 mA at tt against the
specification's 8 mA) and keeps the noise within 10 nA of the first cut.

On the drawn core the row reads 12.4, 38.4 and 38.0 nA per mV at tt, slow and fast, and the
noise 107.5, 94.0 and 130.1 nA (`signoff run signoff/temvor.toml` on commit 9b6f2ae, extracted).
The ripple row is still missed at slow and fast. With an ideal 0.5 pF in place of the replica's
MIM capacitor the same bench reads 12.6 nA per mV at slow and 14.1 nA per mV at fast, so the
remainder is the MIM's process spread against the photodiode's fixed capacitance, which no
on-chip element tracks. The row stands in `signoff/pending` with its best figure.

## Extracted capacitance of the replica's input

The extraction adds wiring capacitance to the replica's input that the core's input does not
carry: 86.8 fF on the replica's input against 57.7 fF on `in` on the core drawn with the second
range (`signoff extract signoff/core.toml core`, capacitances summed from
`build/extracted/core.spice`). The replica's input therefore carries about 29 fF more than the
photodiode side, which the schematic does not see. On that layout the row reads 11.3, 40.7 and
36.1 nA per mV at tt, slow and fast (`signoff run signoff/temvor.toml`, extracted, worst of 0 and
50 uA).

The replica's MIM was trimmed once by that difference, from 15.7 um to 15.25 um a side (about
30 fF less). The same bench then read 18.8, 24.6 and 51.3 nA per mV at tt, slow and fast
(`signoff sim signoff/temvor.toml ripple --corner C`), so the worst figure rose from 40.7 to
51.3. The trim moves the balance between slow and fast rather than the spread that sets the miss,
and the MIM stays at 15.7 um.

## Second range

The row runs in both ranges since commit 64c915e. In `signoff run` on commit 00f5664 the second
range reads 12.4 to 13.8 nA per mV at tt, 35.4 to 37.2 at slow and 28.1 to 31.4 at fast, against
11.3 to 12.9, 37.2 to 40.7 and 29.0 to 36.1 in the first range, so the second range is missed for
the same cause and by a little less.
