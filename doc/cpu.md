# CPU per bench

One ngspice thread a run. The seconds are the wall time of each run in the clean-clone CI run of
2026-12-24 (commit c961c0a), read from the run folders' file times; up to eight runs went at once on
eight cores, so they bound each run's CPU time from above. The whole `.ci/run` took 61.5 minutes of
wall time and 228 CPU-minutes (user time); `signoff run signoff/lna.toml` alone took 3635 s, and the
three block configurations (DRC, LVS, extraction, their row, the layout fault) under 30 s each.

| bench | runs in one sign-off | seconds a run (tt, ss_cold, ff_hot) |
|---|---|---|
| sparam | 3 | 7, 16, 6 |
| noise | 4 (with ss_cold at 85 C) | 4, 6, 4; 4 at 85 C |
| twotone (on and off pair) | 3 + 30 mismatch samples at tt | 255, 251, 250; samples 198 to 237 |
| idle | 3 | 744, 718, 697 |
| startup, 1 us ramp | 3 | 35, 29, 37 |
| startup, 1 ms ramp | 3 | 519, 505, 515 |
| poweron (4 ps from the ramp, tones at 5 us) | 1 (tt) | over 2700: stopped at its 45-minute limit |
| replica | 3 | 5, 7, 3 |
| loops | 3 | 26, 27, 26 |

signoff started the power-on run 16 minutes into the run, after the two-tone pairs, and it did not
finish in 45 minutes; on the schematics it took 1355 s. The extracted blocks make every transient
about three times slower. CI's target of 30 minutes is missed: the run took 61.5 minutes.
