# CPU per bench

One ngspice thread a run. The seconds are the wall time of each run in the whole
`signoff run signoff/lna.toml` of 2026-12-23, which ran eight runs at a time on eight cores,
so they bound each run's CPU time from above. That run took 9 min 43 s of wall time and
48.5 CPU-minutes in all (user time of the command).

| bench | runs in one sign-off | seconds a run (tt, ss_cold, ff_hot) |
|---|---|---|
| sparam | 3 | 2, 4, 1 |
| noise | 3 | 1, 2, 1 |
| twotone (on and off pair) | 3 + 30 mismatch samples at tt | 49, 56, 49; samples 46 to 53 |
| idle | 3 | 166, 163, 166 |
| startup, 1 us ramp | 3 | 6, 8, 7 |
| startup, 1 ms ramp | 3 | 113, 116, 118 |
| poweron (4 ps, tones at 5 us; from the clean-clone CI run of 2026-12-24) | 1 (tt) | 1355 |
| replica | 3 | 1, 2, 1 |
| loops | 3 | 7, 7, 7 |

On a two-core machine the same run should take about 25 minutes (48.5 CPU-minutes over two cores; not run on such a machine), inside CI's 120.

The clean-clone CI run of 2026-12-24, with the power-on bench at 4 ps, took 1585 s for its spec check on eight cores; the power-on run alone took 1355 s of it.
