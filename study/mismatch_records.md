# Mismatch records at the extremes

Outside CI and not part of the IP. The two-tone pair of `benches/twotone.sp` (capacitance-only
extraction of lna_core, ds_out and ds_bias, as the sign-off) at the nominal trim code, at each
corner with no mismatch (sample 0) and in 30 fixed-seed mismatch samples
(`study/mismatch_records.toml`, its row asks the specification's 6 dB of each sample).

Run of 2026-12-25 12:05 UTC: `python3 study/mismatch_records.py` (`signoff sim study/mismatch_records.toml twotone --corner C -D cell_dir=build/mismatch_records_cells -D gds=build/gds -j 4 --out build/mismatch_records/C` for each corner C),
83.5 minutes wall, 247.4 CPU-minutes.

| corner | no mismatch, dB | worst of 30, dB (sample) | median, dB | samples under 6 dB | samples under 12 dB | worst IIP3 of 30, dBm |
|---|---|---|---|---|---|---|
| ss_cold | 15.38 | 10.94 (18) | 14.50 | 0 | 7 | 2.35 |
| ff_hot | 18.69 | 10.99 (20) | 16.76 | 0 | 3 | 1.83 |
| ff_rchigh | 6.60 | 4.74 (20) | 6.24 | 13 | 30 | -2.29 |

Every figure of each sample is in `study/mismatch_records.csv` (93 rows).

Cells simulated (`git hash-object`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 23f71741b865573175a36a8458f6b9236b2a90af |
| ds_out.spice | aaa5f0eeb1e25152c67f1e27906753cd9e78cc28 |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 6e95874e308f9099d2c623fee9dad0f1c0ec77b1 |
| lna_top.spice | 5cb670f4b3aa722fbb42df01f53608650ee3c563 |
