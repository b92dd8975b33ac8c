# Crossings of the specification's ranges

The benches that judge the core, the loop and the second range were run once, outside CI, at five
crossings of the specification's process, supply, temperature and passive ranges, on the
extracted core with restore and the followers on their schematics. The corners are defined in
`benches/extra/extra.toml`, and `make crossings` runs each bench as
`signoff sim benches/extra/extra.toml BENCH --corner CORNER --samples 0` (no mismatch), in both
ranges where a row names the second, on the sources of commit 29a4ab0.

| crossing | process | supply | temp | passives |
|---|---|---|---|---|
| fast_hot_low       | ff | 1.62 V | 85 C  | low  |
| slow_passives_low  | ss | 1.62 V | -20 C | low  |
| fast_passives_high | ff | 1.98 V | 85 C  | high |
| slow_hot           | ss | 1.62 V | 85 C  | high |
| fast_cold_high     | ff | 1.98 V | -20 C | low  |

The next table gives the worst figure of each row over the five crossings, at 0 and 50 uA (the
offset also at 25 uA, the start-up rows also at -6 uA).

| row | worst | where |
|---|---|---|
| zt                | 67.81 dBOhm | fast_hot_low, 0 uA |
| zt_lo             | 55.07 dBOhm | fast_hot_low, 0 uA |
| range_step        | 10.71 to 13.00 dB | slow_passives_low, 0 uA; fast_cold_high, 50 uA |
| bw                | 648.3 MHz   | fast_passives_high, 50 uA |
| bw_lo             | 995.5 MHz   | slow_hot, 50 uA |
| peaking           | 0.123 dB    | slow_hot, 50 uA |
| peaking_lo        | 0.039 dB    | slow_hot, 50 uA |
| noise             | 132.8 nA    | fast_hot_low, 50 uA |
| noise_lo          | 350.6 nA    | fast_hot_low, 50 uA |
| loop_pm           | 87.95 deg   | fast_cold_high, 50 uA |
| loop_pm_lo        | 89.41 deg   | slow_passives_low, 50 uA |
| core_pm           | 67.91 deg   | slow_passives_low, 50 uA |
| core_pm_lo        | 74.46 deg   | slow_passives_low, 50 uA |
| replica_pm        | 69.28 deg   | slow_passives_low |
| replica_pm_lo     | 74.72 deg   | slow_passives_low |
| offset            | -0.43 mV    | slow_hot, 0 uA |
| offset_lo         | -0.42 mV    | slow_hot, 0 uA |
| function          | 1.76%       | slow_passives_low, 50 uA |
| function_offset   | 1.02%       | slow_passives_low, -6 uA |
| startup           | 34.9 us     | slow_hot, 50 uA |
| startup_offset    | 0 us        | every crossing, -6 uA |
| loop_balance      | 0.43 mV     | slow_hot, 0 uA |
| overload_gate     | 1.85 V      | slow_hot |
| overload_recovery | 1.88 ns     | slow_hot |
| ripple            | 48.9 nA/mV  | fast_passives_high, 0 uA |

Every locked row is met. On the first run the step read 10.34 dB at slow_passives_low, below the
project's 10.5 dB, and the range switch's NMOS was widened to mend it
(`doc/notes/range-switch.md`); the step is a row at every sign-off corner, and this crossing is
kept in `make crossings`. The ripple row is missed at every crossing (26.2 to 48.9 nA per mV,
against 20) and the second range's noise at fast_hot_low, as at slow and fast and for the same
causes (`doc/notes/supply-ripple.md`, `doc/notes/second-range-noise.md`). Both are listed in
`signoff/pending`. The overload gate voltage is highest at slow_hot, 0.1 V under its 1.95 V.
