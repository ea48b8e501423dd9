# CPU per bench

One ngspice thread a run. The seconds are the wall time of each run in the whole
`signoff run signoff/lna.toml` of 2026-12-23, which ran eight runs at a time on eight cores,
so they bound each run's CPU time from above. That run took 9 min 49 s of wall time and
44.6 CPU-minutes in all (user time of the command).

| bench | runs in one sign-off | seconds a run (tt, ss_cold, ff_hot) |
|---|---|---|
| sparam | 3 | 3, 6, 3 |
| noise | 3 | 1, 2, 1 |
| twotone (on and off pair) | 3 + 30 mismatch samples at tt | 62, 69, 72; samples about 60 each |
| idle | 3 | 180, 187, 189 |
| startup, 1 us ramp | 3 | 8, 7, 7 |
| startup, 1 ms ramp | 3 | 130, 128, 127 |
| poweron | 1 (tt) | 351 |
| replica | 3 | 1, 1, 1 |
| loops | 3 | 10, 14, 9 |

On a two-core machine the same run takes about 25 minutes, inside CI's 120.
