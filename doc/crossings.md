# Crossing runs

Every bench of the LNA at seven crossings of process, supply, temperature and passives, on the
lna_core, ds_out and ds_bias extracted with capacitance only (cgm_ref as schematic), outside CI. The sign-off corners are in `signoff/lna.limits.toml`; these
corners are in `study/crossings.toml`. The largest bias movement is the replica bench's DC supply
sweep (`move_*_pct`) of vb1, vg_main, vg_aux, vsink, iaux and the reference's ib1 node.
A settle time of 0 means that every bias was already within its 2 % band when VDD crossed 1.62 V.

| crossing | S21 (dB) | S11 (dB) | NF (dB) | mu | IIP3 (dBm) | IM3 improvement (dB) | replica ratio error (%) | loop overshoot (%) | settle, 1 us ramp (us) | settle, 1 ms ramp (us) | largest bias movement, 1.62 to 1.98 V (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_lv (ss, 85 C, 1.62 V, res/cap high) | 11.09 | -17.8 | 4.45 | 1.117 | 10.77 | 25.38 | 0.39 | 0.15 | 2.07 | 0.00 | +1.39 (iaux) |
| ff_hot_lv (ff, 85 C, 1.62 V, res/cap low) | 11.64 | -17.5 | 3.46 | 1.071 | 5.94 | 15.74 | 0.77 | 0.08 | 2.24 | 0.00 | -1.75 (vg_main) |
| ff_cold_lv (ff, -40 C, 1.62 V, res/cap low) | 12.50 | -17.4 | 2.41 | 1.058 | 3.21 | 9.17 | 0.32 | 7.62 | 2.57 | 0.00 | -1.37 (vg_main) |
| ff_cold_hv (ff, -40 C, 1.98 V, res/cap low) | 13.78 | -16.8 | 2.11 | 1.052 | 6.87 | 18.66 | 0.17 | 9.38 | 2.85 | 0.00 | -1.37 (vg_main) |
| ss_cold_hv (ss, -40 C, 1.98 V, res/cap high) | 12.57 | -20.0 | 2.93 | 1.106 | 5.23 | 14.31 | 0.04 | 9.00 | 2.15 | 4.58 | +2.32 (vg_main) |
| ss_rclow (ss, 27 C, 1.8 V, res/cap low) | 11.54 | -17.0 | 3.31 | 1.077 | 5.51 | 12.14 | 0.52 | 0.15 | 1.33 | 8.39 | +2.46 (vg_aux) |
| ff_rchigh (ff, 27 C, 1.8 V, res/cap high) | 13.39 | -18.8 | 3.03 | 1.089 | 0.67 | 9.16 | 0.39 | 4.41 | 2.11 | 0.00 | -1.58 (vg_main) |

Run of 2026-12-26 02:08 UTC: `make crossings` (`python3 study/crossings.py`), each run
`signoff sim study/crossings.toml BENCH --corner C` (twotone with `--samples 0`, startup with
`--at tramp=1e-6` and `--at tramp=1e-3`), three at once; 79.2 CPU-minutes in all. Every
run simulates a copy of cells/ taken at the start; its files (`git hash-object cells/*.spice`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 11ee5a66e729214f2d8e141cecd774d79066b477 |
| ds_out.spice | aaa5f0eeb1e25152c67f1e27906753cd9e78cc28 |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 6e95874e308f9099d2c623fee9dad0f1c0ec77b1 |
| lna_top.spice | 5cb670f4b3aa722fbb42df01f53608650ee3c563 |

## Misses

Specification rows (S21 >= 9 dB, NF <= 5 dB, S11 <= -6 dB, IIP3 >= -8 dBm, IM3 improvement
>= 6 dB, settle <= 10 us at both ramps, mu >= 1):

- none

Design targets (S21 >= 10.5 dB, NF <= 4.5 dB, IM3 improvement >= 12 dB, each bias moving at
most 1 % over 1.62 to 1.98 V):

- ss_hot_lv: vg_main movement over 1.62 to 1.98 V (%) 1.206 (-1 to 1)
- ss_hot_lv: vg_aux movement over 1.62 to 1.98 V (%) 1.21 (-1 to 1)
- ss_hot_lv: iaux movement over 1.62 to 1.98 V (%) 1.391 (-1 to 1)
- ff_hot_lv: vg_main movement over 1.62 to 1.98 V (%) -1.746 (-1 to 1)
- ff_hot_lv: iaux movement over 1.62 to 1.98 V (%) 1.483 (-1 to 1)
- ff_cold_lv: IM3 improvement 9.172 (at least 12)
- ff_cold_lv: vg_main movement over 1.62 to 1.98 V (%) -1.366 (-1 to 1)
- ff_cold_lv: iaux movement over 1.62 to 1.98 V (%) 1.325 (-1 to 1)
- ff_cold_hv: vg_main movement over 1.62 to 1.98 V (%) -1.366 (-1 to 1)
- ff_cold_hv: iaux movement over 1.62 to 1.98 V (%) 1.325 (-1 to 1)
- ss_cold_hv: vg_main movement over 1.62 to 1.98 V (%) 2.322 (-1 to 1)
- ss_cold_hv: vg_aux movement over 1.62 to 1.98 V (%) 2.041 (-1 to 1)
- ss_cold_hv: iaux movement over 1.62 to 1.98 V (%) 1.29 (-1 to 1)
- ss_rclow: vb1 movement over 1.62 to 1.98 V (%) 1.087 (-1 to 1)
- ss_rclow: vg_main movement over 1.62 to 1.98 V (%) 2.225 (-1 to 1)
- ss_rclow: vg_aux movement over 1.62 to 1.98 V (%) 2.461 (-1 to 1)
- ss_rclow: iaux movement over 1.62 to 1.98 V (%) 1.366 (-1 to 1)
- ff_rchigh: IM3 improvement 9.165 (at least 12)
- ff_rchigh: vg_main movement over 1.62 to 1.98 V (%) -1.584 (-1 to 1)
- ff_rchigh: iaux movement over 1.62 to 1.98 V (%) 1.352 (-1 to 1)
