# CPU per bench

One ngspice thread a run. The seconds are the wall time of each run in the clean-clone CI run of
2026-12-24 (commit 8270e7d, 17:36 to 18:57 UTC), read from the run folders' file times; up to eight
runs went at once on eight cores, beside other work on the machine, so they bound each run's CPU
time from above. The whole `.ci/run` took 4839 s (80.7 minutes) of wall time; the spec check of
`signoff run signoff/lna.toml` took 4587 s, its faults 190 s, and the three block configurations
(DRC, LVS, extraction, their row, the layout fault) under 30 s each. CPU time was not recorded.

| bench | runs in one sign-off | seconds a run (tt, ss_cold, ff_hot) |
|---|---|---|
| sparam | 3 | 23, 49, 17 |
| noise | 4 (with ss_cold at 85 C) | 7, 14, 5; 5 at 85 C |
| twotone (on and off pair) | 3 + 30 mismatch samples at tt | 401, 420, 363; samples 294 to 460 |
| idle | 3 | 975, 773, 793 |
| startup, 1 us ramp | 3 | 74, 92, 55 |
| startup, 1 ms ramp | 3 | 622, 603, 523 |
| model (one-tone sweep, fit, model and transistor two-tone, noise) | 3 | 338, 377, 335 |
| poweron (4 ps from the ramp, tones at 3 us) | 1 (tt) | stopped at its 45-minute limit |
| replica | 3 | 7, 10, 4 |
| loops | 3 | 36, 36, 35 |

signoff started the power-on run 33 minutes into the sign-off, after the two-tone pairs and the
model bench, and stopped it 45 minutes later, which sets CI's wall time. Run alone outside CI the
same deck took 73 CPU-minutes (`doc/failures.md`). The extracted blocks make every transient about
three times slower than the schematics. CI's aim of 30 minutes is missed.
