# Idle and 1 ms start-up benches, before and after shortening

The idle bench ran one 8 us transient at 50 ps steps from the supply ramp and read the last
microsecond. It now runs the ramp at the solver's own steps to 7 us (`benches/ramp.sp`) and the
last microsecond at 50 ps from the ramp's state (`benches/idle.sp`, `tiltproof/handoff.py`).
The start-up bench with the 1 ms ramp stepped at 10 ns at most; it now steps at 100 ns at most.

| bench | corner | figure | before | after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| idle | tt | p_mw | 26.901 | 26.901 | 876 | 348 |
| idle | tt | out_pp_mv | 2.9942e-05 | 3.0163e-05 | 876 | 348 |
| idle | ss_cold | p_mw | 19.71 | 19.71 | 895 | 346 |
| idle | ss_cold | out_pp_mv | 2.3082e-05 | 2.3665e-05 | 895 | 346 |
| idle | ff_hot | p_mw | 36.458 | 36.458 | 895 | 356 |
| idle | ff_hot | out_pp_mv | 1.3094e-05 | 1.2924e-05 | 895 | 356 |
| startup | tt | settle_us | 0 | 0 | 626 | 85 |
| startup | ss_cold | settle_us | 0 | 0 | 599 | 84 |
| startup | ff_hot | settle_us | 0 | 0 | 607 | 83 |

The 1 ms start-up records against each other, after VDD crosses 1.62 V (in % of each
node's final value):

| corner | node | largest difference | largest excursion before | after | points before | after |
|---|---|---|---|---|---|---|
| tt | i(vam1) | 0.0002 | 0.085 | 0.085 | 106014 | 10618 |
| tt | v(vg_main) | 0.0002 | 0.344 | 0.343 | 106014 | 10618 |
| tt | v(vg_aux) | 0.0003 | 0.187 | 0.186 | 106014 | 10618 |
| ss_cold | i(vam1) | 0.0003 | 0.003 | 0.003 | 106014 | 10618 |
| ss_cold | v(vg_main) | 0.0001 | 0.014 | 0.014 | 106014 | 10618 |
| ss_cold | v(vg_aux) | 0.0002 | 0.007 | 0.007 | 106014 | 10618 |
| ff_hot | i(vam1) | 0.0002 | 0.153 | 0.153 | 106014 | 10618 |
| ff_hot | v(vg_main) | 0.0003 | 1.815 | 1.815 | 106014 | 10618 |
| ff_hot | v(vg_aux) | 0.0005 | 0.772 | 0.772 | 106014 | 10618 |

Runs: read by `python3 study/bench_cost.py --reuse` on 2026-12-25 03:33 UTC from run folders that the same commands left, ended between 00:31 and 00:54 UTC, on commit 18e6ace. Each is one `signoff sim` with lna_core, ds_out and ds_bias extracted (capacitance only) and cgm_ref as schematic; `before` is signoff/lna.toml and the two decks of 49b99ff. CPU is the user and system time of the whole `signoff sim` (with its extraction) beside other runs on the machine, so it is above a lone run's.
