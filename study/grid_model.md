# The model against the transistors over process, temperature and supply

The model bench of `signoff/lna.toml` (`tiltproof.modelbench`: one-tone sweep at 2.44 GHz, fit
of K1 to K9, the Verilog-A module with K1, K3 and K5 held at -30 dBm per tone, and the same
two-tone transient at -30 dBm a tone and 2 ps steps on module and transistors, worse side) at the points of
`study/grid.md`. lna_core, ds_out and ds_bias are extracted with capacitance only, cgm_ref is
the schematic. The specification asks for the module within 2 dB of the transistors.

| point | supply (V) | transistors, two-tone (dBm) | one-tone K1 to K9 (dBm) | module K1, K3, K5, two-tone (dBm) | module less transistors (dB) | fit window top (dBm) |
|---|---|---|---|---|---|---|
| tt_m40 (tt, -40 C, passives typical) | 1.62 | +4.53 | +4.60 | +4.57 | +0.04 | -18 |
| tt_m40 (tt, -40 C, passives typical) | 1.8 | +5.80 | +6.03 | +6.02 | +0.23 | -17 |
| tt_m40 (tt, -40 C, passives typical) | 1.98 | +2.55 | +2.67 | +2.64 | +0.09 | -17 |
| tt_p27 (tt, 27 C, passives typical) | 1.62 | +6.58 | +6.90 | +6.88 | +0.29 | -18 |
| tt_p27 (tt, 27 C, passives typical) | 1.8 | +4.34 | +4.49 | +4.47 | +0.13 | -17 |
| tt_p27 (tt, 27 C, passives typical) | 1.98 | +2.75 | +2.82 | +2.79 | +0.04 | -17 |
| tt_p85 (tt, 85 C, passives typical) | 1.62 | +6.07 | +6.30 | +6.28 | +0.21 | -18 |
| tt_p85 (tt, 85 C, passives typical) | 1.8 | +7.38 | +7.65 | +7.63 | +0.25 | -18 |
| tt_p85 (tt, 85 C, passives typical) | 1.98 | +6.80 | +7.00 | +6.99 | +0.19 | -18 |
| ss_m40 (ss, -40 C, passives high) | 1.62 | +3.82 | +3.83 | +3.80 | -0.01 | -18 |
| ss_m40 (ss, -40 C, passives high) | 1.8 | +12.68 | +14.37 | +14.32 | +1.64 | -16 |
| ss_m40 (ss, -40 C, passives high) | 1.98 | +4.94 | +6.02 | +5.99 | +1.06 | -16 |
| ss_p27 (ss, 27 C, passives high) | 1.62 | +8.80 | +9.11 | +9.07 | +0.28 | -17 |
| ss_p27 (ss, 27 C, passives high) | 1.8 | +6.69 | +7.87 | +7.83 | +1.14 | -16 |
| ss_p27 (ss, 27 C, passives high) | 1.98 | +4.09 | +4.71 | +4.68 | +0.60 | -16 |
| ss_p85 (ss, 85 C, passives high) | 1.62 | +7.91 | +8.23 | +8.19 | +0.29 | -17 |
| ss_p85 (ss, 85 C, passives high) | 1.8 | +9.58 | +11.22 | +11.15 | +1.56 | -16 |
| ss_p85 (ss, 85 C, passives high) | 1.98 | +6.79 | +7.58 | +7.54 | +0.76 | -16 |
| ff_m40 (ff, -40 C, passives low) | 1.62 | +3.24 | +3.23 | +3.19 | -0.04 | -16 |
| ff_m40 (ff, -40 C, passives low) | 1.8 | +3.53 | +3.47 | +3.43 | -0.10 | -16 |
| ff_m40 (ff, -40 C, passives low) | 1.98 | +7.37 | +7.14 | +7.10 | -0.26 | -17 |
| ff_p27 (ff, 27 C, passives low) | 1.62 | +2.84 | +3.10 | +3.07 | +0.24 | -18 |
| ff_p27 (ff, 27 C, passives low) | 1.8 | +2.01 | +2.21 | +2.18 | +0.17 | -19 |
| ff_p27 (ff, 27 C, passives low) | 1.98 | +0.52 | +0.54 | +0.51 | -0.01 | -20 |
| ff_p85 (ff, 85 C, passives low) | 1.62 | +5.97 | +5.82 | +5.79 | -0.18 | -16 |
| ff_p85 (ff, 85 C, passives low) | 1.8 | +7.31 | +7.02 | +6.99 | -0.32 | -17 |
| ff_p85 (ff, 85 C, passives low) | 1.98 | +7.16 | +8.89 | +8.84 | +1.69 | -17 |
| ff_rchigh (ff, 27 C, passives high) | 1.62 | +1.86 | +1.87 | +1.84 | -0.03 | -19 |
| ff_rchigh (ff, 27 C, passives high) | 1.8 | +0.66 | +0.71 | +0.68 | +0.02 | -20 |
| ff_rchigh (ff, 27 C, passives high) | 1.98 | -0.85 | -0.79 | -0.82 | +0.04 | -20 |
| ss_rclow (ss, 27 C, passives low) | 1.62 | +8.32 | +8.82 | +8.80 | +0.48 | -16 |
| ss_rclow (ss, 27 C, passives low) | 1.8 | +5.54 | +5.25 | +5.23 | -0.30 | -16 |
| ss_rclow (ss, 27 C, passives low) | 1.98 | +3.69 | +3.47 | +3.45 | -0.24 | -15 |

Largest error: 1.69 dB at ff_p85, 1.98 V (33 of 33 points read); over 2 dB: none.

Run of 2026-12-26 12:05 UTC: `make grid-model` (`python3 study/grid.py --bench model`), one
`signoff sim study/grid.toml model --at vdd=1.62,1.8,1.98 --samples 0`; 251.4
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
