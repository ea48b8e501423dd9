# Crossing runs

Every bench of the LNA at six crossings of process, supply, temperature and passives, on the
schematic netlists, outside CI. The sign-off corners are in `signoff/lna.limits.toml`; these
corners are in `study/crossings.toml`. The largest bias movement is the replica bench's DC supply
sweep (`move_*_pct`) of vb1, vg_main, vg_aux, vsink, vsink_aux and the reference's ib1 node.
A settle time of 0 means that every bias was already within its 2 % band when VDD crossed 1.62 V.

| crossing | S21 (dB) | S11 (dB) | NF (dB) | mu | IIP3 (dBm) | IM3 improvement (dB) | replica ratio error (%) | loop overshoot (%) | settle, 1 us ramp (us) | settle, 1 ms ramp (us) | largest bias movement, 1.62 to 1.98 V (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_lv (ss, 85 C, 1.62 V, res/cap high) | 10.78 | -27.6 | 4.47 | 1.111 | 2.54 | 8.29 | 0.58 | 0.24 | 2.78 | 0.00 | +2.07 (vg_main) |
| ff_hot_lv (ff, 85 C, 1.62 V, res/cap low) | 11.39 | -11.8 | 3.46 | 1.063 | 4.92 | 12.84 | 0.96 | 2.67 | 3.33 | 0.00 | -1.20 (vg_main) |
| ff_cold_hv (ff, -40 C, 1.98 V, res/cap low) | 13.55 | -10.7 | 2.04 | 1.045 | 6.52 | 17.55 | 0.24 | 6.27 | 3.18 | 0.00 | +0.94 (vsink) |
| ss_cold_hv (ss, -40 C, 1.98 V, res/cap high) | 12.29 | -23.2 | 2.86 | 1.092 | 2.93 | 8.97 | 0.13 | 4.02 | 3.13 | 16.26 | +2.90 (vg_main) |
| ss_rclow (ss, 27 C, 1.8 V, res/cap low) | 11.53 | -11.3 | 3.19 | 1.066 | 8.75 | 17.58 | 0.90 | 2.73 | 2.81 | 16.94 | +3.08 (vg_main) |
| ff_rchigh (ff, 27 C, 1.8 V, res/cap high) | 12.79 | -23.2 | 3.10 | 1.080 | 0.21 | 6.61 | 0.54 | 3.23 | 3.06 | 0.00 | -1.19 (vg_main) |

Run of 2026-12-24 03:43 UTC: `make crossings` (`python3 study/crossings.py`), each run
`signoff sim study/crossings.toml BENCH --corner C` (twotone with `--samples 0`, startup with
`--at tramp=1e-6` and `--at tramp=1e-3`), three at once; 21.4 CPU-minutes in all. Every
run simulates a copy of cells/ taken at the start; its files (`git hash-object cells/*.spice`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 9706a1a1b0777993b997c8de68ded74818ddb790 |
| ds_out.spice | c6c625eb2341ad6932b3c6b6f76f7c3e2ed08881 |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 8a665267d62900004ffd650b6bb9dd971cef184f |
| lna_top.spice | 32cce0064048221374a24ae55931b3926fed20e3 |

lna_core.spice changed in cells/ after the run started; the figures are of the hashes above.

## Misses

Specification rows (S21 >= 9 dB, NF <= 5 dB, S11 <= -6 dB, IIP3 >= -8 dBm, IM3 improvement
>= 6 dB, settle <= 10 us at both ramps, mu >= 1):

- ss_cold_hv: settle at the 1 ms ramp 16.26 (at most 10)
- ss_rclow: settle at the 1 ms ramp 16.94 (at most 10)

Design targets (S21 >= 10.5 dB, NF <= 4.5 dB, IM3 improvement >= 12 dB, each bias moving at
most 1 % over 1.62 to 1.98 V):

- ss_hot_lv: IM3 improvement 8.294 (at least 12)
- ss_hot_lv: vg_main movement over 1.62 to 1.98 V (%) 2.071 (-1 to 1)
- ss_hot_lv: vg_aux movement over 1.62 to 1.98 V (%) 1.793 (-1 to 1)
- ff_hot_lv: vg_main movement over 1.62 to 1.98 V (%) -1.199 (-1 to 1)
- ss_cold_hv: IM3 improvement 8.969 (at least 12)
- ss_cold_hv: vg_main movement over 1.62 to 1.98 V (%) 2.898 (-1 to 1)
- ss_cold_hv: vg_aux movement over 1.62 to 1.98 V (%) 2.229 (-1 to 1)
- ss_rclow: vg_main movement over 1.62 to 1.98 V (%) 3.075 (-1 to 1)
- ss_rclow: vg_aux movement over 1.62 to 1.98 V (%) 2.991 (-1 to 1)
- ff_rchigh: IM3 improvement 6.607 (at least 12)
- ff_rchigh: vg_main movement over 1.62 to 1.98 V (%) -1.189 (-1 to 1)
