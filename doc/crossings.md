# Crossing runs

Every bench of the LNA at six crossings of process, supply, temperature and passives, on the
extracted lna_core, ds_out and ds_bias (cgm_ref as schematic), outside CI. The sign-off corners are in `signoff/lna.limits.toml`; these
corners are in `study/crossings.toml`. The largest bias movement is the replica bench's DC supply
sweep (`move_*_pct`) of vb1, vg_main, vg_aux, vsink, vsink_aux and the reference's ib1 node.
A settle time of 0 means that every bias was already within its 2 % band when VDD crossed 1.62 V.

| crossing | S21 (dB) | S11 (dB) | NF (dB) | mu | IIP3 (dBm) | IM3 improvement (dB) | replica ratio error (%) | loop overshoot (%) | settle, 1 us ramp (us) | settle, 1 ms ramp (us) | largest bias movement, 1.62 to 1.98 V (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_lv (ss, 85 C, 1.62 V, res/cap high) | 10.86 | -12.4 | 4.87 | 1.125 | 5.12 | 13.00 | 0.32 | 12.63 | 5.44 | 0.00 | +1.02 (vg_main) |
| ff_hot_lv (ff, 85 C, 1.62 V, res/cap low) | 10.90 | -25.0 | 3.79 | 1.071 | 5.88 | 13.66 | 0.72 | 17.34 | 6.53 | 0.00 | -1.94 (vg_main) |
| ff_cold_hv (ff, -40 C, 1.98 V, res/cap low) | 13.07 | -22.7 | 2.30 | 1.052 | 3.66 | 10.48 | 0.16 | 23.69 | 5.83 | 0.00 | -1.65 (vg_main) |
| ss_cold_hv (ss, -40 C, 1.98 V, res/cap high) | 12.39 | -13.8 | 3.22 | 1.106 | 8.25 | 19.85 | 0.02 | 24.12 | 8.21 | 0.90 | +2.11 (vg_main) |
| ss_rclow (ss, 27 C, 1.8 V, res/cap low) | 10.87 | -24.1 | 3.60 | 1.076 | 5.41 | 10.10 | 0.56 | 18.35 | 6.27 | 7.35 | +2.28 (vg_aux) |
| ff_rchigh (ff, 27 C, 1.8 V, res/cap high) | 13.17 | -13.4 | 3.37 | 1.090 | 0.02 | 6.69 | 0.40 | 16.35 | 6.67 | 0.00 | -1.79 (vg_main) |

Run of 2026-12-24 05:33 UTC: `make crossings` (`python3 study/crossings.py`), each run
`signoff sim study/crossings.toml BENCH --corner C` (twotone with `--samples 0`, startup with
`--at tramp=1e-6` and `--at tramp=1e-3`), three at once; 100.9 CPU-minutes in all. Every
run simulates a copy of cells/ taken at the start; its files (`git hash-object cells/*.spice`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | f0e8bd6b704494d120f49ded94bf6fe8326bd945 |
| ds_out.spice | 3b59f184f62fb49b6dba9746e64bb0e0070fce6a |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 0eecc916a12865ae069eb9240e8c46dfef587c84 |
| lna_top.spice | e7f508beb7477f46e3e5867fd357887e4fd574de |

## Misses

Specification rows (S21 >= 9 dB, NF <= 5 dB, S11 <= -6 dB, IIP3 >= -8 dBm, IM3 improvement
>= 6 dB, settle <= 10 us at both ramps, mu >= 1):

- none

Design targets (S21 >= 10.5 dB, NF <= 4.5 dB, IM3 improvement >= 12 dB, each bias moving at
most 1 % over 1.62 to 1.98 V):

- ss_hot_lv: NF 4.874 (at most 4.5)
- ss_hot_lv: vg_main movement over 1.62 to 1.98 V (%) 1.018 (-1 to 1)
- ff_hot_lv: vg_main movement over 1.62 to 1.98 V (%) -1.943 (-1 to 1)
- ff_cold_hv: IM3 improvement 10.48 (at least 12)
- ff_cold_hv: vg_main movement over 1.62 to 1.98 V (%) -1.655 (-1 to 1)
- ss_cold_hv: vg_main movement over 1.62 to 1.98 V (%) 2.105 (-1 to 1)
- ss_cold_hv: vg_aux movement over 1.62 to 1.98 V (%) 1.795 (-1 to 1)
- ss_rclow: IM3 improvement 10.1 (at least 12)
- ss_rclow: vb1 movement over 1.62 to 1.98 V (%) 1.087 (-1 to 1)
- ss_rclow: vg_main movement over 1.62 to 1.98 V (%) 2.041 (-1 to 1)
- ss_rclow: vg_aux movement over 1.62 to 1.98 V (%) 2.278 (-1 to 1)
- ff_rchigh: IM3 improvement 6.692 (at least 12)
- ff_rchigh: vg_main movement over 1.62 to 1.98 V (%) -1.794 (-1 to 1)

## Loop overshoot after the trim dump switches

The table above was run before the switched-off trim groups were dumped to vss (XSd1..3 in
ds_bias, `doc/failures.md`), when a trim step kicked the auxiliary loop by 12 to 24 %. Only the
loops bench depends on that change (the operating point and every other bench are the same), so it
alone was run again on 2026-12-24 at 06:25 UTC, `signoff sim study/crossings.toml loops --corner C`
with the drawn blocks as committed:

| crossing | auxiliary loop (%) | main loop (%) |
|---|---|---|
| ss_hot_lv | 0.03 | 0.11 |
| ff_hot_lv | 0.00 | 0.01 |
| ff_cold_hv | 0.00 | 0.00 |
| ss_cold_hv | 0.02 | 0.01 |
| ss_rclow | 0.00 | 0.01 |
| ff_rchigh | 0.02 | 0.02 |

This section was added by hand below the part that `study/crossings.py` writes.
