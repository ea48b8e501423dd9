# Crossing runs

Every bench of the LNA at six crossings of process, supply, temperature and passives, on the
extracted lna_core, ds_out and ds_bias (cgm_ref as schematic), outside CI. The sign-off corners are in `signoff/lna.limits.toml`; these
corners are in `study/crossings.toml`. The largest bias movement is the replica bench's DC supply
sweep (`move_*_pct`) of vb1, vg_main, vg_aux, vsink, iaux and the reference's ib1 node.
A settle time of 0 means that every bias was already within its 2 % band when VDD crossed 1.62 V.

| crossing | S21 (dB) | S11 (dB) | NF (dB) | mu | IIP3 (dBm) | IM3 improvement (dB) | replica ratio error (%) | loop overshoot (%) | settle, 1 us ramp (us) | settle, 1 ms ramp (us) | largest bias movement, 1.62 to 1.98 V (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_lv (ss, 85 C, 1.62 V, res/cap high) | 11.04 | -17.8 | 4.47 | 1.116 | 4.12 | 12.13 | 0.28 | 0.07 | 2.23 | 0.00 | +1.21 (vg_main) |
| ff_hot_lv (ff, 85 C, 1.62 V, res/cap low) | 11.62 | -17.5 | 3.47 | 1.072 | 8.51 | 20.89 | 0.82 | 0.01 | 2.49 | 0.00 | -1.75 (vg_main) |
| ff_cold_hv (ff, -40 C, 1.98 V, res/cap low) | 13.79 | -16.8 | 2.10 | 1.052 | 4.34 | 13.59 | 0.17 | 8.72 | 2.97 | 0.00 | -1.37 (vg_main) |
| ss_cold_hv (ss, -40 C, 1.98 V, res/cap high) | 12.55 | -20.0 | 2.93 | 1.107 | 11.36 | 26.81 | 0.03 | 10.46 | 3.15 | 4.59 | +2.32 (vg_main) |
| ss_rclow (ss, 27 C, 1.8 V, res/cap low) | 11.56 | -17.0 | 3.30 | 1.076 | 4.30 | 9.66 | 0.54 | 0.01 | 1.70 | 4.12 | +2.22 (vg_main) |
| ff_rchigh (ff, 27 C, 1.8 V, res/cap high) | 13.35 | -18.8 | 3.04 | 1.090 | -1.17 | 5.54 | 0.42 | 6.11 | 2.28 | 0.00 | -1.58 (vg_main) |

Run of 2026-12-25 07:24 UTC: `make crossings` (`python3 study/crossings.py`), each run
`signoff sim study/crossings.toml BENCH --corner C` (twotone with `--samples 0`, startup with
`--at tramp=1e-6` and `--at tramp=1e-3`), three at once; 27.5 CPU-minutes in all. Every
run simulates a copy of cells/ taken at the start; its files (`git hash-object cells/*.spice`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 046540b85de949a33439e0130abd885149e8850e |
| ds_out.spice | aaa5f0eeb1e25152c67f1e27906753cd9e78cc28 |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 6e95874e308f9099d2c623fee9dad0f1c0ec77b1 |
| lna_top.spice | 5cb670f4b3aa722fbb42df01f53608650ee3c563 |

## Misses

Specification rows (S21 >= 9 dB, NF <= 5 dB, S11 <= -6 dB, IIP3 >= -8 dBm, IM3 improvement
>= 6 dB, settle <= 10 us at both ramps, mu >= 1):

- ff_rchigh: IM3 improvement 5.539 (at least 6)

Design targets (S21 >= 10.5 dB, NF <= 4.5 dB, IM3 improvement >= 12 dB, each bias moving at
most 1 % over 1.62 to 1.98 V):

- ss_hot_lv: vg_main movement over 1.62 to 1.98 V (%) 1.206 (-1 to 1)
- ff_hot_lv: vg_main movement over 1.62 to 1.98 V (%) -1.746 (-1 to 1)
- ff_cold_hv: vg_main movement over 1.62 to 1.98 V (%) -1.366 (-1 to 1)
- ss_cold_hv: vg_main movement over 1.62 to 1.98 V (%) 2.322 (-1 to 1)
- ss_cold_hv: vg_aux movement over 1.62 to 1.98 V (%) 1.379 (-1 to 1)
- ss_rclow: IM3 improvement 9.659 (at least 12)
- ss_rclow: vb1 movement over 1.62 to 1.98 V (%) 1.087 (-1 to 1)
- ss_rclow: vg_main movement over 1.62 to 1.98 V (%) 2.225 (-1 to 1)
- ss_rclow: vg_aux movement over 1.62 to 1.98 V (%) 2.092 (-1 to 1)
- ff_rchigh: IM3 improvement 5.539 (at least 12)
- ff_rchigh: vg_main movement over 1.62 to 1.98 V (%) -1.584 (-1 to 1)
- ff_rchigh: vg_aux movement over 1.62 to 1.98 V (%) -1.027 (-1 to 1)
