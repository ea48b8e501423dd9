# Comparison: tracking follower gates against fixed gates

Not part of the IP. With lna_core, ds_out and ds_bias extracted from their layouts (cgm_ref as schematic), the two-tone pair of `benches/twotone.sp` (IM3 improvement `im3_gain_db`
and IIP3 `iip3_dbm`, read by `python3 -m tiltproof.twotone`) on the circuit as built, and on
the same circuit with both follower gates driven from fixed voltages through ds_bias's gate
filters (`study/compare_fixed.sp`); the sinks, the input stage and aux_en come from the real
ds_bias. With aux_en low the fixed auxiliary gate goes to 0 V, as ds_bias parks it.

Fixed gates: vg_main 1.4822 V, vg_aux 1.0404 V, the built circuit's .op at tt 27 C.

| condition | improvement built (dB) | improvement fixed (dB) | IIP3 built (dBm) | IIP3 fixed (dBm) |
|---|---|---|---|---|
| tt -40 C | 17.15 | 3.82 | 6.55 | -0.14 |
| tt 27 C | 18.50 | 18.48 | 7.78 | 7.76 |
| tt 85 C | 17.49 | 10.89 | 6.86 | 3.97 |
| ss_cold | 14.37 | 3.49 | 5.04 | -0.83 |
| ff_hot | 14.70 | 4.60 | 5.33 | 2.03 |

Run of 2026-12-24 17:36 UTC: `make compare` (`python3 study/compare.py`), each pair
`signoff sim study/compare.toml twotone|fixed --corner C --samples 0` (47.6 CPU-minutes), on a
copy of cells/ taken at the start. Cells as run (`git hash-object`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 3d5cdf681c18cc8772c955b8ed2203b79830857d |
| ds_out.spice | 3b59f184f62fb49b6dba9746e64bb0e0070fce6a |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 0eecc916a12865ae069eb9240e8c46dfef587c84 |
| lna_top.spice | e7f508beb7477f46e3e5867fd357887e4fd574de |

![compare](compare.png)
