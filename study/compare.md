# Comparison: tracking follower gates against fixed gates

Not part of the IP. With lna_core, ds_out and ds_bias extracted from their layouts with capacitance only (cgm_ref as schematic), the two-tone pair of `benches/twotone.sp` (IM3 improvement `im3_gain_db`
and IIP3 `iip3_dbm`, read by `python3 -m tiltproof.twotone`) on the circuit as built, and on
the same circuit with both follower gates driven from fixed voltages through ds_bias's gate
filters (`study/compare_fixed.sp`); the sinks, the input stage and aux_en come from the real
ds_bias. With aux_en low the fixed auxiliary gate goes to 0 V, as ds_bias parks it.

Fixed gates: vg_main 1.4822 V, vg_aux 1.0379 V, the built circuit's .op at tt 27 C.

| condition | improvement built (dB) | improvement fixed (dB) | IIP3 built (dBm) | IIP3 fixed (dBm) |
|---|---|---|---|---|
| tt -40 C | 16.83 | 4.73 | 5.66 | -0.65 |
| tt 27 C | 13.36 | 13.50 | 4.33 | 4.39 |
| tt 85 C | 19.86 | 7.65 | 7.38 | 1.68 |
| ss_cold | 13.66 | 3.55 | 4.10 | -1.40 |
| ff_hot | 20.20 | 3.93 | 7.16 | 0.78 |

Run of 2026-12-26 02:08 UTC: `make compare` (`python3 study/compare.py`), each pair
`signoff sim study/compare.toml twotone|fixed --corner C --samples 0` (63.1 CPU-minutes), on a
copy of cells/ taken at the start. Cells as run (`git hash-object`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 11ee5a66e729214f2d8e141cecd774d79066b477 |
| ds_out.spice | aaa5f0eeb1e25152c67f1e27906753cd9e78cc28 |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 6e95874e308f9099d2c623fee9dad0f1c0ec77b1 |
| lna_top.spice | 5cb670f4b3aa722fbb42df01f53608650ee3c563 |

![compare](compare.png)
