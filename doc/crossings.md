# Crossing runs

Every bench of the LNA at six crossings of process, supply, temperature and passives, on the
lna_core, ds_out and ds_bias extracted with capacitance only (cgm_ref as schematic), outside CI. The sign-off corners are in `signoff/lna.limits.toml`; these
corners are in `study/crossings.toml`. The largest bias movement is the replica bench's DC supply
sweep (`move_*_pct`) of vb1, vg_main, vg_aux, vsink, iaux and the reference's ib1 node.
A settle time of 0 means that every bias was already within its 2 % band when VDD crossed 1.62 V.

| crossing | S21 (dB) | S11 (dB) | NF (dB) | mu | IIP3 (dBm) | IM3 improvement (dB) | replica ratio error (%) | loop overshoot (%) | settle, 1 us ramp (us) | settle, 1 ms ramp (us) | largest bias movement, 1.62 to 1.98 V (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_lv (ss, 85 C, 1.62 V, res/cap high) | 11.06 | -17.8 | 4.46 | 1.117 | 5.75 | 15.37 | 0.33 | 0.06 | 2.20 | 0.00 | +1.21 (vg_main) |
| ff_hot_lv (ff, 85 C, 1.62 V, res/cap low) | 11.65 | -17.5 | 3.46 | 1.071 | 5.86 | 15.57 | 0.77 | 0.01 | 2.48 | 0.00 | -1.75 (vg_main) |
| ff_cold_hv (ff, -40 C, 1.98 V, res/cap low) | 13.81 | -16.9 | 2.10 | 1.052 | 2.45 | 9.77 | 0.16 | 7.97 | 2.97 | 0.00 | -1.37 (vg_main) |
| ss_cold_hv (ss, -40 C, 1.98 V, res/cap high) | 12.56 | -20.0 | 2.93 | 1.107 | 7.80 | 19.48 | 0.03 | 9.61 | 2.98 | 4.59 | +2.32 (vg_main) |
| ss_rclow (ss, 27 C, 1.8 V, res/cap low) | 11.59 | -17.0 | 3.28 | 1.076 | 3.18 | 7.40 | 0.58 | 0.01 | 1.64 | 3.93 | +2.22 (vg_main) |
| ff_rchigh (ff, 27 C, 1.8 V, res/cap high) | 13.37 | -18.8 | 3.03 | 1.090 | -0.63 | 6.60 | 0.41 | 5.52 | 2.24 | 0.00 | -1.58 (vg_main) |

Run of 2026-12-25 11:12 UTC: `make crossings` (`python3 study/crossings.py`), each run
`signoff sim study/crossings.toml BENCH --corner C` (twotone with `--samples 0`, startup with
`--at tramp=1e-6` and `--at tramp=1e-3`), three at once; 51.5 CPU-minutes in all. Every
run simulates a copy of cells/ taken at the start; its files (`git hash-object cells/*.spice`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 23f71741b865573175a36a8458f6b9236b2a90af |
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
- ff_hot_lv: vg_main movement over 1.62 to 1.98 V (%) -1.746 (-1 to 1)
- ff_cold_hv: IM3 improvement 9.772 (at least 12)
- ff_cold_hv: vg_main movement over 1.62 to 1.98 V (%) -1.366 (-1 to 1)
- ss_cold_hv: vg_main movement over 1.62 to 1.98 V (%) 2.322 (-1 to 1)
- ss_cold_hv: vg_aux movement over 1.62 to 1.98 V (%) 1.379 (-1 to 1)
- ss_rclow: IM3 improvement 7.403 (at least 12)
- ss_rclow: vb1 movement over 1.62 to 1.98 V (%) 1.087 (-1 to 1)
- ss_rclow: vg_main movement over 1.62 to 1.98 V (%) 2.225 (-1 to 1)
- ss_rclow: vg_aux movement over 1.62 to 1.98 V (%) 2.087 (-1 to 1)
- ff_rchigh: IM3 improvement 6.602 (at least 12)
- ff_rchigh: vg_main movement over 1.62 to 1.98 V (%) -1.584 (-1 to 1)
- ff_rchigh: vg_aux movement over 1.62 to 1.98 V (%) -1.006 (-1 to 1)
