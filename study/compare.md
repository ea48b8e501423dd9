# Comparison: tracking follower gates against fixed gates

Not part of the IP. With lna_core, ds_out and ds_bias extracted from their layouts (cgm_ref as schematic), the two-tone pair of `benches/twotone.sp` (IM3 improvement `im3_gain_db`
and IIP3 `iip3_dbm`, read by `python3 -m tiltproof.twotone`) on the circuit as built, and on
the same circuit with both follower gates driven from fixed voltages through ds_bias's gate
filters (`study/compare_fixed.sp`); the sinks, the input stage and aux_en come from the real
ds_bias. With aux_en low the fixed auxiliary gate goes to 0 V, as ds_bias parks it.

Fixed gates: vg_main 1.4841 V, vg_aux 1.0401 V, the built circuit's .op at tt 27 C.

| condition | improvement built (dB) | improvement fixed (dB) | IIP3 built (dBm) | IIP3 fixed (dBm) |
|---|---|---|---|---|
| tt -40 C | 16.20 | 3.96 | 6.23 | -0.00 |
| tt 27 C | 17.50 | 17.57 | 7.39 | 7.42 |
| tt 85 C | 18.23 | 10.40 | 7.27 | 3.78 |
| ss_cold | 14.83 | 4.32 | 5.41 | -0.28 |
| ff_hot | 14.80 | 4.69 | 5.39 | 2.09 |

Run of 2026-12-24 05:33 UTC: `make compare` (`python3 study/compare.py`), each pair
`signoff sim study/compare.toml twotone|fixed --corner C --samples 0` (49.4 CPU-minutes), on a
copy of cells/ taken at the start. Cells as run (`git hash-object`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | f0e8bd6b704494d120f49ded94bf6fe8326bd945 |
| ds_out.spice | 3b59f184f62fb49b6dba9746e64bb0e0070fce6a |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 0eecc916a12865ae069eb9240e8c46dfef587c84 |
| lna_top.spice | e7f508beb7477f46e3e5867fd357887e4fd574de |

![compare](compare.png)
