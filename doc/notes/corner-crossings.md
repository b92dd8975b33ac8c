# Crossings of the specification's ranges

The benches that judge the core and the loop were run once, outside CI, at five crossings of the
specification's process, supply, temperature and passive ranges, on the extracted core with
restore and the followers on their schematics. The corners are defined in
`benches/extra/extra.toml`, and `make crossings` runs each bench as
`signoff sim benches/extra/extra.toml BENCH --corner CORNER --samples 0` (no mismatch), on the
sources of commit 1100edf.

| crossing | process | supply | temp | passives |
|---|---|---|---|---|
| fast_hot_low       | ff | 1.62 V | 85 C  | low  |
| slow_passives_low  | ss | 1.62 V | -20 C | low  |
| fast_passives_high | ff | 1.98 V | 85 C  | high |
| slow_hot           | ss | 1.62 V | 85 C  | high |
| fast_cold_high     | ff | 1.98 V | -20 C | low  |

The next table gives the worst figure of each row over the five crossings, at 0 and 50 uA.
Every locked row is met.

| row | worst | where |
|---|---|---|
| zt           | 68.47 dBOhm | fast_hot_low, 0 uA |
| bw           | 842.5 MHz   | fast_passives_high, 50 uA |
| peaking      | 0.260 dB    | slow_passives_low, 0 uA |
| noise        | 130.9 nA    | fast_hot_low, 50 uA |
| loop_pm      | 87.8 deg    | fast_cold_high, 50 uA |
| core_pm      | 63.1 deg    | slow_passives_low, 50 uA |
| replica_pm   | 64.5 deg    | slow_passives_low |
| offset       | -0.43 mV    | slow_hot, 0 uA |
| function     | 1.93%       | slow_passives_low, 50 uA |
| startup      | 34.0 us     | slow_hot, 50 uA |
| loop_balance | 0.43 mV     | slow_hot, 0 uA |
| ripple       | 47.3 nA/mV  | fast_passives_high, 0 uA |

No block stopped working at a crossing, so no crossing was added as a row. The ripple row is
missed at every crossing (28.0 to 47.3 nA per mV, against 20), as it is at slow and fast, and
for the same cause (doc/notes/supply-ripple.md). It is listed in `signoff/pending`.
