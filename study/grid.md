# IM3 improvement over process, temperature and supply

The two-tone pair of `benches/twotone.sp` (code 100, -30 dBm a tone, worse side, 4 ps steps) and
the auxiliary follower's current from `benches/replica.sp` (.op) at each process with the
passives the sign-off pairs it with, at -40, 27 and 85 C, and at the two crossings of passives
against transistors, each at 1.62, 1.8 and 1.98 V. lna_core, ds_out and ds_bias are extracted
with capacitance only, cgm_ref is the schematic.

| point | IM3 improvement, 1.62 V (dB) | IM3 improvement, 1.8 V (dB) | IM3 improvement, 1.98 V (dB) | auxiliary current, 1.62 V (uA) | auxiliary current, 1.8 V (uA) | auxiliary current, 1.98 V (uA) | IIP3, 1.62 V (dBm) | IIP3, 1.8 V (dBm) | IIP3, 1.98 V (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 (tt, -40 C, passives typical) | 15.12 | 16.83 | 9.81 | 17.1 | 18.8 | 20.2 | 4.54 | 5.66 | 2.54 |
| tt_p27 (tt, 27 C, passives typical) | 18.47 | 13.36 | 9.58 | 32.5 | 34.8 | 36.7 | 6.59 | 4.33 | 2.71 |
| tt_p85 (tt, 85 C, passives typical) | 17.71 | 19.86 | 18.93 | 48.1 | 50.9 | 53.2 | 6.08 | 7.38 | 6.80 |
| ss_m40 (ss, -40 C, passives high) | 13.66 | 30.09 | 14.31 | 15.3 | 16.9 | 18.2 | 4.10 | 12.68 | 5.23 |
| ss_p27 (ss, 27 C, passives high) | 22.29 | 16.77 | 11.19 | 29.8 | 31.9 | 33.7 | 9.07 | 6.71 | 4.10 |
| ss_p85 (ss, 85 C, passives high) | 25.38 | 16.84 | 15.19 | 44.5 | 47.2 | 49.3 | 10.77 | 6.65 | 6.03 |
| ff_m40 (ff, -40 C, passives low) | 9.17 | 10.58 | 18.66 | 19.1 | 20.9 | 22.4 | 3.21 | 3.51 | 6.87 |
| ff_p27 (ff, 27 C, passives low) | 11.45 | 10.40 | 8.37 | 35.6 | 38.0 | 40.1 | 2.84 | 2.01 | 0.52 |
| ff_p85 (ff, 85 C, passives low) | 15.74 | 19.13 | 20.20 | 52.1 | 55.1 | 57.7 | 5.94 | 7.29 | 7.16 |
| ff_rchigh (ff, 27 C, passives high) | 10.53 | 9.16 | 7.34 | 34.7 | 36.9 | 38.8 | 1.86 | 0.67 | -0.85 |
| ss_rclow (ss, 27 C, passives low) | 20.21 | 12.14 | 7.86 | 30.2 | 32.6 | 34.6 | 8.74 | 5.51 | 3.67 |

Least IM3 improvement: 7.34 dB at ff_rchigh, 1.98 V (33 of 33 points read).

Run of 2026-12-26 02:09 UTC: `make grid` (`python3 study/grid.py`), one
`signoff sim study/grid.toml twotone replica --at vdd=1.62,1.8,1.98 --samples 0`; 190.8
CPU-minutes. It simulates a copy of cells/ taken at the start; its files
(`git hash-object cells/*.spice`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 11ee5a66e729214f2d8e141cecd774d79066b477 |
| ds_out.spice | aaa5f0eeb1e25152c67f1e27906753cd9e78cc28 |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 6e95874e308f9099d2c623fee9dad0f1c0ec77b1 |
| lna_top.spice | 5cb670f4b3aa722fbb42df01f53608650ee3c563 |
