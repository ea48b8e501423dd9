# Wire resistance against the sign-off extraction

The short benches with lna_core, ds_out and ds_bias extracted with wire resistance, and the
two-tone pair with lna_core and ds_out extracted with wire resistance (ds_bias with capacitance
only, as in the sign-off), each beside the same bench on the sign-off's capacitance-only
extraction of the same layout in the same run. cgm_ref is simulated from its schematic.
The design targets hold the difference to 0.3 dB (S21), 0.2 dB (NF), 1.5 dB (IM3
improvement) and 0.5 % (replica ratio).

| figure | corner | capacitance only | with wire resistance | difference | target | blocks with wire resistance |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | tt | 13.24 | 12.16 | -1.08 | missed (0.3) | lna_core, ds_out, ds_bias |
| S21 at 2.44 GHz (dB) | ss_cold | 11.64 | 10.52 | -1.12 | missed (0.3) | lna_core, ds_out, ds_bias |
| S21 at 2.44 GHz (dB) | ff_hot | 12.61 | 11.67 | -0.94 | missed (0.3) | lna_core, ds_out, ds_bias |
| NF, worst over 2.40 to 2.48 GHz (dB) | tt | 2.94 | 3.74 | +0.80 | missed (0.2) | lna_core, ds_out, ds_bias |
| NF, worst over 2.40 to 2.48 GHz (dB) | ss_cold | 3.24 | 4.12 | +0.88 | missed (0.2) | lna_core, ds_out, ds_bias |
| NF, worst over 2.40 to 2.48 GHz (dB) | ff_hot | 3.13 | 4.03 | +0.90 | missed (0.2) | lna_core, ds_out, ds_bias |
| S11, worst (dB) | tt | -23.8 | -22.9 | +0.94 |  | lna_core, ds_out, ds_bias |
| S11, worst (dB) | ss_cold | -17.7 | -19.1 | -1.47 |  | lna_core, ds_out, ds_bias |
| S11, worst (dB) | ff_hot | -17.4 | -16.1 | +1.31 |  | lna_core, ds_out, ds_bias |
| replica ratio error (%) | tt | 0.14 | 0.24 | +0.11 | within 0.5 | lna_core, ds_out, ds_bias |
| replica ratio error (%) | ss_cold | 0.69 | 0.60 | -0.08 | within 0.5 | lna_core, ds_out, ds_bias |
| replica ratio error (%) | ff_hot | 1.91 | 2.07 | +0.16 | within 0.5 | lna_core, ds_out, ds_bias |
| replica ratio error at code 000 (%) | tt | 0.19 | 0.28 | +0.10 | within 0.5 | lna_core, ds_out, ds_bias |
| replica ratio error at code 000 (%) | ss_cold | 0.60 | 0.52 | -0.08 | within 0.5 | lna_core, ds_out, ds_bias |
| replica ratio error at code 000 (%) | ff_hot | 2.05 | 2.20 | +0.15 | within 0.5 | lna_core, ds_out, ds_bias |
| replica ratio error at code 111 (%) | tt | 0.11 | 0.22 | +0.11 | within 0.5 | lna_core, ds_out, ds_bias |
| replica ratio error at code 111 (%) | ss_cold | 0.74 | 0.65 | -0.09 | within 0.5 | lna_core, ds_out, ds_bias |
| replica ratio error at code 111 (%) | ff_hot | 1.84 | 2.01 | +0.17 | within 0.5 | lna_core, ds_out, ds_bias |
| sink current into ds_out (uA) | tt | 370.0 | 358.3 | -11.73 |  | lna_core, ds_out, ds_bias |
| sink current into ds_out (uA) | ss_cold | 366.3 | 352.8 | -13.46 |  | lna_core, ds_out, ds_bias |
| sink current into ds_out (uA) | ff_hot | 377.8 | 366.6 | -11.21 |  | lna_core, ds_out, ds_bias |
| trim current into ds_out (uA) | tt | 11.83 | 11.86 | +0.03 |  | lna_core, ds_out, ds_bias |
| trim current into ds_out (uA) | ss_cold | 5.77 | 5.88 | +0.10 |  | lna_core, ds_out, ds_bias |
| trim current into ds_out (uA) | ff_hot | 18.80 | 18.70 | -0.10 |  | lna_core, ds_out, ds_bias |
| two-tone gain (dB) | tt | 13.24 | 11.93 | -1.31 |  | lna_core, ds_out |
| two-tone gain (dB) | ss_cold | 11.61 | 10.20 | -1.41 |  | lna_core, ds_out |
| two-tone gain (dB) | ff_hot | 12.61 | 11.46 | -1.15 |  | lna_core, ds_out |
| IIP3 (dBm) | tt | 6.40 | 5.23 | -1.17 |  | lna_core, ds_out |
| IIP3 (dBm) | ss_cold | 3.34 | 4.28 | +0.94 |  | lna_core, ds_out |
| IIP3 (dBm) | ff_hot | 4.39 | 13.55 | +9.16 |  | lna_core, ds_out |
| IM3 improvement (dB) | tt | 17.51 | 13.77 | -3.74 | missed (1.5) | lna_core, ds_out |
| IM3 improvement (dB) | ss_cold | 12.15 | 13.27 | +1.12 | within 1.5 | lna_core, ds_out |
| IM3 improvement (dB) | ff_hot | 14.69 | 30.82 | +16.14 | missed (1.5) | lna_core, ds_out |

CPU of each two-tone pair (signoff sim, one thread, seconds):

| corner | capacitance only | lna_core and ds_out with wire resistance | ratio |
|---|---|---|---|
| tt | 130 | 528 | 4.07 |
| ss_cold | 151 | 533 | 3.53 |
| ff_hot | 136 | 557 | 4.09 |

## Misses of the design targets

- S21 at 2.44 GHz (dB) at tt: -1.08 against 0.3
- S21 at 2.44 GHz (dB) at ss_cold: -1.12 against 0.3
- S21 at 2.44 GHz (dB) at ff_hot: -0.94 against 0.3
- NF, worst over 2.40 to 2.48 GHz (dB) at tt: +0.80 against 0.2
- NF, worst over 2.40 to 2.48 GHz (dB) at ss_cold: +0.88 against 0.2
- NF, worst over 2.40 to 2.48 GHz (dB) at ff_hot: +0.90 against 0.2
- IM3 improvement (dB) at tt: -3.74 against 1.5
- IM3 improvement (dB) at ff_hot: +16.14 against 1.5

Run of 2026-12-25 06:58 UTC: `make wire` (`python3 study/wire.py`), each run
`signoff sim CONFIG BENCH --corner C` on study/wire_signoff.toml, study/wire.toml and
study/wire_pair.toml (twotone with `--samples 0`, the replica also at codes 000 and 111 by
`--at`), three at once. Every run simulates a copy of
cells/ taken at the start; its files (`git hash-object cells/*.spice`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 046540b85de949a33439e0130abd885149e8850e |
| ds_out.spice | aaa5f0eeb1e25152c67f1e27906753cd9e78cc28 |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 6e95874e308f9099d2c623fee9dad0f1c0ec77b1 |
| lna_top.spice | 5cb670f4b3aa722fbb42df01f53608650ee3c563 |
