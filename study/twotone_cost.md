# Cost of the two-tone pair

Runs of 2026-12-25 00:21 to 2026-12-25 02:42 UTC on commits 49b99ff to 4eb661f (the commits between them change none of cells, layout, benches/twotone.sp, tiltproof/twotone.py, tiltproof/waveform.py), recorded by `python3 study/twotone_cost.py`. lna_core, ds_out and ds_bias are extracted from their layouts with capacitance only; cgm_ref is its schematic. Each deck is signoff's own deck of `benches/twotone.sp` at that point (`signoff sim`, run folders under build/study_pair/ref_mm and ref_corners), with its control block rewritten for the setting and run with `ngspice -b` under `/usr/bin/time` on one thread, at most four runs at once beside other work on the machine. CPU is user plus system seconds of the whole pair. The read is `python3 -m tiltproof.twotone` over one 50 ns window. This record was written by `--record` from the run folders, which the script's `--only` runs filled in stages.

The eight points are the three corners and the five of the 30 fixed-seed mismatch samples at tt with the lowest IM3 improvement under today's deck (signoff's run of the 30 samples).

| sample | IM3 impr. (dB) | IIP3 (dBm) | gain (dB) | IM3 lo / hi (dBm) | IM3 lo / hi off (dBm) |
|---|---|---|---|---|---|
| 10 | 8.91 | 3.84 | 12.69 | -85.15 / -85.25 | -76.24 / -75.62 |
| 23 | 9.62 | 3.61 | 12.86 | -84.73 / -84.36 | -75.11 / -74.53 |
| 20 | 10.58 | 4.17 | 12.77 | -85.74 / -85.63 | -75.16 / -74.57 |
| 7 | 10.74 | 4.22 | 12.83 | -85.79 / -85.61 | -75.04 / -74.47 |
| 4 | 11.70 | 4.93 | 12.82 | -87.20 / -87.20 | -75.50 / -74.92 |

Over all 30 samples the improvement reads 8.91 to 24.08 dB.

## Settings

Each setting moves one lever from today's deck; klu_no_op combines the levers that held, and klu_no_op_3ps is the same at 3 ps (see the read's floor below). Worst is the largest difference of any of the eight figures from today's deck at any point run. Settings that moved a figure by dBs at tt were not run at the other points.

| setting | deck | points | worst (dB) | where | CPU a pair, mean (s) | of today's, same points | held |
|---|---|---|---|---|---|---|---|
| today | 4 ps, reltol 1e-5, sparse, op, window from 10 ns, to 60 ns | 8 | 0.000 |  | 236 | 100 % | yes |
| klu | 4 ps, reltol 1e-5, KLU, op, window from 10 ns, to 60 ns | 8 | 0.000 |  | 169 | 72 % | yes |
| no_op | 4 ps, reltol 1e-5, sparse, no op, window from 10 ns, to 60 ns | 8 | 0.000 |  | 207 | 88 % | yes |
| reltol_1e-4 | 4 ps, reltol 1e-4, sparse, op, window from 10 ns, to 60 ns | 8 | 1.742 | sample 23 | 216 | 91 % | no |
| step_5ps | 5 ps, reltol 1e-5, sparse, op, window from 10 ns, to 60 ns | 8 | 1.725 | sample 23 | 175 | 74 % | no |
| step_6ps | 6 ps, reltol 1e-5, sparse, op, window from 10 ns, to 60 ns | 1 | 3.668 | tt | 233 | 87 % | no |
| step_8ps | 8 ps, reltol 1e-5, sparse, op, window from 10 ns, to 60 ns | 1 | 10.931 | tt | 202 | 75 % | no |
| t0_6ns | 4 ps, reltol 1e-5, sparse, op, window from 6 ns, to 56 ns | 8 | 0.540 | ss_cold | 208 | 88 % | no |
| t0_4ns | 4 ps, reltol 1e-5, sparse, op, window from 4 ns, to 54 ns | 1 | 5.807 | tt | 197 | 73 % | no |
| klu_no_op | 4 ps, reltol 1e-5, KLU, no op, window from 10 ns, to 60 ns | 8 | 0.000 |  | 166 | 70 % | yes |
| klu_no_op_3ps | 3 ps, reltol 1e-5, KLU, no op, window from 10 ns, to 60 ns | 8 | 1.761 | sample 23 | 216 | 91 % | no |

## Figures

Each figure of the pair (dB, dBm), its largest difference from today's deck (dB) and the pair's CPU seconds.

### tt

| setting | gain | IIP3 | IM3 impr. | IM3 lo | IM3 hi | IM3 lo off | IM3 hi off | IIP3 off | worst | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 12.74 | 7.78 | 18.50 | -93.10 | -92.82 | -74.60 | -74.03 | -1.73 | 0.000 | 269 |
| klu | 12.74 | 7.78 | 18.50 | -93.10 | -92.82 | -74.60 | -74.03 | -1.73 | 0.000 | 171 |
| no_op | 12.74 | 7.78 | 18.50 | -93.10 | -92.82 | -74.60 | -74.03 | -1.73 | 0.000 | 229 |
| reltol_1e-4 | 12.74 | 7.78 | 18.50 | -93.10 | -92.82 | -74.61 | -74.04 | -1.73 | 0.003 | 255 |
| step_5ps | 12.74 | 7.75 | 18.37 | -92.94 | -92.87 | -74.57 | -74.00 | -1.75 | 0.164 | 225 |
| step_6ps | 12.74 | 5.94 | 15.04 | -90.28 | -89.15 | -74.59 | -74.11 | -1.69 | 3.668 | 233 |
| step_8ps | 12.74 | 2.31 | 7.74 | -83.83 | -81.89 | -74.19 | -74.15 | -1.73 | 10.931 | 202 |
| t0_6ns | 12.74 | 7.76 | 18.33 | -92.95 | -92.93 | -74.62 | -74.03 | -1.73 | 0.172 | 245 |
| t0_4ns | 12.74 | 6.94 | 16.34 | -91.31 | -98.63 | -74.97 | -73.77 | -1.86 | 5.807 | 197 |
| klu_no_op | 12.74 | 7.78 | 18.50 | -93.10 | -92.82 | -74.60 | -74.03 | -1.73 | 0.000 | 207 |
| klu_no_op_3ps | 12.74 | 7.79 | 18.52 | -93.13 | -92.85 | -74.61 | -74.04 | -1.72 | 0.027 | 218 |

### ss_cold

| setting | gain | IIP3 | IM3 impr. | IM3 lo | IM3 hi | IM3 lo off | IM3 hi off | IIP3 off | worst | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 11.41 | 5.04 | 14.37 | -88.42 | -90.36 | -74.05 | -74.25 | -2.24 | 0.000 | 220 |
| klu | 11.41 | 5.04 | 14.37 | -88.42 | -90.36 | -74.05 | -74.25 | -2.24 | 0.000 | 177 |
| no_op | 11.41 | 5.04 | 14.37 | -88.42 | -90.36 | -74.05 | -74.25 | -2.24 | 0.000 | 213 |
| reltol_1e-4 | 11.41 | 4.80 | 13.89 | -87.94 | -89.32 | -74.05 | -74.25 | -2.24 | 1.046 | 232 |
| step_5ps | 11.40 | 4.84 | 13.98 | -88.04 | -89.29 | -74.06 | -74.28 | -2.23 | 1.069 | 178 |
| t0_6ns | 11.41 | 4.87 | 14.06 | -88.09 | -90.90 | -74.04 | -74.30 | -2.23 | 0.540 | 260 |
| klu_no_op | 11.41 | 5.04 | 14.37 | -88.42 | -90.36 | -74.05 | -74.25 | -2.24 | 0.000 | 175 |
| klu_no_op_3ps | 11.42 | 4.80 | 13.90 | -87.95 | -89.32 | -74.04 | -74.24 | -2.24 | 1.043 | 232 |

### ff_hot

| setting | gain | IIP3 | IM3 impr. | IM3 lo | IM3 hi | IM3 lo off | IM3 hi off | IIP3 off | worst | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 11.92 | 5.33 | 14.70 | -90.56 | -88.74 | -74.60 | -74.04 | -2.14 | 0.000 | 254 |
| klu | 11.92 | 5.33 | 14.70 | -90.56 | -88.74 | -74.60 | -74.04 | -2.14 | 0.000 | 185 |
| no_op | 11.92 | 5.33 | 14.70 | -90.56 | -88.74 | -74.60 | -74.04 | -2.14 | 0.000 | 222 |
| reltol_1e-4 | 11.92 | 5.33 | 14.70 | -90.56 | -88.74 | -74.60 | -74.04 | -2.14 | 0.002 | 202 |
| step_5ps | 11.93 | 5.46 | 14.95 | -90.54 | -88.99 | -74.58 | -74.04 | -2.14 | 0.250 | 180 |
| t0_6ns | 11.92 | 5.33 | 14.71 | -90.53 | -88.75 | -74.60 | -74.04 | -2.14 | 0.034 | 207 |
| klu_no_op | 11.92 | 5.33 | 14.70 | -90.56 | -88.74 | -74.60 | -74.04 | -2.14 | 0.000 | 164 |
| klu_no_op_3ps | 11.92 | 5.33 | 14.69 | -90.56 | -88.74 | -74.61 | -74.05 | -2.14 | 0.010 | 204 |

### sample 10

| setting | gain | IIP3 | IM3 impr. | IM3 lo | IM3 hi | IM3 lo off | IM3 hi off | IIP3 off | worst | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 12.69 | 3.84 | 8.91 | -85.15 | -85.25 | -76.24 | -75.62 | -0.96 | 0.000 | 203 |
| klu | 12.69 | 3.84 | 8.91 | -85.15 | -85.25 | -76.24 | -75.62 | -0.96 | 0.000 | 155 |
| no_op | 12.69 | 3.84 | 8.91 | -85.15 | -85.25 | -76.24 | -75.62 | -0.96 | 0.000 | 215 |
| reltol_1e-4 | 12.69 | 3.84 | 8.90 | -85.15 | -85.25 | -76.25 | -75.62 | -0.96 | 0.002 | 228 |
| step_5ps | 12.69 | 3.72 | 8.71 | -84.91 | -84.96 | -76.20 | -75.56 | -0.99 | 0.293 | 171 |
| t0_6ns | 12.69 | 3.81 | 8.82 | -85.09 | -85.27 | -76.27 | -75.62 | -0.96 | 0.084 | 203 |
| klu_no_op | 12.69 | 3.84 | 8.91 | -85.15 | -85.25 | -76.24 | -75.62 | -0.96 | 0.000 | 162 |
| klu_no_op_3ps | 12.69 | 3.84 | 8.92 | -85.17 | -85.27 | -76.25 | -75.62 | -0.96 | 0.021 | 203 |

### sample 23

| setting | gain | IIP3 | IM3 impr. | IM3 lo | IM3 hi | IM3 lo off | IM3 hi off | IIP3 off | worst | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 12.86 | 3.61 | 9.62 | -84.73 | -84.36 | -75.11 | -74.53 | -1.43 | 0.000 | 235 |
| klu | 12.86 | 3.61 | 9.62 | -84.73 | -84.36 | -75.11 | -74.53 | -1.43 | 0.000 | 193 |
| no_op | 12.86 | 3.61 | 9.62 | -84.73 | -84.36 | -75.11 | -74.53 | -1.43 | 0.000 | 206 |
| reltol_1e-4 | 12.86 | 4.46 | 11.11 | -86.22 | -86.10 | -75.11 | -74.53 | -1.43 | 1.742 | 221 |
| step_5ps | 12.86 | 4.39 | 11.00 | -86.08 | -86.08 | -75.09 | -74.48 | -1.45 | 1.725 | 165 |
| t0_6ns | 12.86 | 3.51 | 9.64 | -85.02 | -84.16 | -75.12 | -74.53 | -1.43 | 0.292 | 194 |
| klu_no_op | 12.86 | 3.61 | 9.62 | -84.73 | -84.36 | -75.11 | -74.53 | -1.43 | 0.000 | 141 |
| klu_no_op_3ps | 12.86 | 4.46 | 11.12 | -86.24 | -86.12 | -75.11 | -74.53 | -1.43 | 1.761 | 211 |

### sample 20

| setting | gain | IIP3 | IM3 impr. | IM3 lo | IM3 hi | IM3 lo off | IM3 hi off | IIP3 off | worst | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 12.77 | 4.17 | 10.58 | -85.74 | -85.63 | -75.16 | -74.57 | -1.46 | 0.000 | 242 |
| klu | 12.77 | 4.17 | 10.58 | -85.74 | -85.63 | -75.16 | -74.57 | -1.46 | 0.000 | 164 |
| no_op | 12.77 | 4.17 | 10.58 | -85.74 | -85.63 | -75.16 | -74.57 | -1.46 | 0.000 | 190 |
| reltol_1e-4 | 12.77 | 4.17 | 10.58 | -85.74 | -85.63 | -75.16 | -74.57 | -1.46 | 0.002 | 205 |
| step_5ps | 12.77 | 4.19 | 10.72 | -85.88 | -85.60 | -75.16 | -74.59 | -1.45 | 0.145 | 149 |
| t0_6ns | 12.77 | 4.14 | 10.49 | -85.67 | -85.66 | -75.18 | -74.57 | -1.46 | 0.090 | 166 |
| klu_no_op | 12.77 | 4.17 | 10.58 | -85.74 | -85.63 | -75.16 | -74.57 | -1.46 | 0.000 | 143 |
| klu_no_op_3ps | 12.77 | 4.18 | 10.59 | -85.76 | -85.65 | -75.17 | -74.58 | -1.45 | 0.021 | 185 |

### sample 7

| setting | gain | IIP3 | IM3 impr. | IM3 lo | IM3 hi | IM3 lo off | IM3 hi off | IIP3 off | worst | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 12.83 | 4.22 | 10.74 | -85.79 | -85.61 | -75.04 | -74.47 | -1.48 | 0.000 | 232 |
| klu | 12.83 | 4.22 | 10.74 | -85.79 | -85.61 | -75.04 | -74.47 | -1.48 | 0.000 | 142 |
| no_op | 12.83 | 4.22 | 10.74 | -85.79 | -85.61 | -75.04 | -74.47 | -1.48 | 0.000 | 192 |
| reltol_1e-4 | 12.83 | 4.22 | 10.74 | -85.79 | -85.61 | -75.04 | -74.47 | -1.48 | 0.001 | 178 |
| step_5ps | 12.83 | 4.12 | 10.61 | -85.67 | -85.42 | -75.06 | -74.45 | -1.49 | 0.188 | 153 |
| t0_6ns | 12.83 | 4.19 | 10.66 | -85.72 | -85.63 | -75.06 | -74.47 | -1.48 | 0.082 | 173 |
| klu_no_op | 12.83 | 4.22 | 10.74 | -85.79 | -85.61 | -75.04 | -74.47 | -1.48 | 0.000 | 154 |
| klu_no_op_3ps | 12.83 | 4.23 | 10.75 | -85.80 | -85.62 | -75.05 | -74.48 | -1.47 | 0.019 | 199 |

### sample 4

| setting | gain | IIP3 | IM3 impr. | IM3 lo | IM3 hi | IM3 lo off | IM3 hi off | IIP3 off | worst | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| today | 12.82 | 4.93 | 11.70 | -87.20 | -87.20 | -75.50 | -74.92 | -1.24 | 0.000 | 237 |
| klu | 12.82 | 4.93 | 11.70 | -87.20 | -87.20 | -75.50 | -74.92 | -1.24 | 0.000 | 164 |
| no_op | 12.82 | 4.93 | 11.70 | -87.20 | -87.20 | -75.50 | -74.92 | -1.24 | 0.000 | 191 |
| reltol_1e-4 | 12.82 | 4.93 | 11.89 | -87.20 | -87.20 | -75.31 | -74.72 | -1.34 | 0.196 | 205 |
| step_5ps | 12.82 | 4.92 | 11.87 | -87.18 | -87.15 | -75.31 | -74.69 | -1.36 | 0.222 | 181 |
| t0_6ns | 12.82 | 4.89 | 11.63 | -87.12 | -87.23 | -75.48 | -74.92 | -1.24 | 0.081 | 212 |
| klu_no_op | 12.82 | 4.93 | 11.70 | -87.20 | -87.20 | -75.50 | -74.92 | -1.24 | 0.000 | 179 |
| klu_no_op_3ps | 12.82 | 4.93 | 11.90 | -87.21 | -87.22 | -75.31 | -74.72 | -1.34 | 0.201 | 276 |

## Window start

Today's deck run to 150 ns and read from each window start. Its first 60 ns are today's run (the read at 10 ns equals today's), so a shorter run with an earlier window reads the same figures. The table gives the largest difference of any figure from the read at 10 ns (dB).

| point | 2 ns | 4 ns | 6 ns | 8 ns | 10 ns | 15 ns | 20 ns | 30 ns | 40 ns | 60 ns | 80 ns | 100 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 19.33 | 5.81 | 0.17 | 0.03 | 0.00 | 0.07 | 0.10 | 0.10 | 0.12 | 0.05 | 0.07 | 0.08 |
| ss_cold | 19.57 | 7.11 | 0.54 | 0.15 | 0.00 | 0.52 | 0.83 | 0.92 | 0.59 | 3.14 | 1.50 | 1.38 |
| ff_hot | 11.91 | 0.59 | 0.03 | 0.02 | 0.00 | 0.03 | 0.04 | 0.05 | 0.05 | 0.03 | 0.04 | 0.04 |
| sample 10 | 10.59 | 1.51 | 0.08 | 0.01 | 0.00 | 0.03 | 0.04 | 0.05 | 0.07 | 0.03 | 0.04 | 0.05 |
| sample 23 | 10.70 | 1.27 | 0.29 | 0.17 | 0.00 | 0.61 | 1.05 | 1.21 | 1.82 | 2.69 | 2.07 | 2.30 |
| sample 20 | 11.24 | 1.67 | 0.09 | 0.01 | 0.00 | 0.03 | 0.05 | 0.05 | 0.07 | 0.03 | 0.05 | 0.05 |
| sample 7 | 11.04 | 1.60 | 0.08 | 0.01 | 0.00 | 0.03 | 0.05 | 0.06 | 0.07 | 0.03 | 0.05 | 0.05 |
| sample 4 | 12.85 | 2.00 | 0.08 | 0.02 | 0.00 | 0.06 | 0.11 | 0.14 | 0.29 | 0.09 | 0.11 | 0.25 |

## Floor of the read

On runs alone (KLU), long, read from each window start: the on figures (gain, IIP3, IM3 lo and hi) at 10 ns and their spread (largest less smallest) over the starts from 10 ns on. Timepoints are ngspice's accepted and rejected steps of the run.

| probe | deck | point | CPU (s) | timepoints, rejected | IIP3 at 10 ns (dBm) | IM3 lo / hi at 10 ns (dBm) | spread IIP3 | spread IM3 lo / hi | IIP3 from 100 ns on (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| probe_4ps | 4 ps, reltol 1e-5, KLU, on run to 600 ns | ss_cold | 924 | 150024, 10 | 5.04 | -88.42 / -90.36 | 1.30 | 2.34 / 3.75 | 4.02 to 4.90 |
| probe_4ps | 4 ps, reltol 1e-5, KLU, on run to 600 ns | sample 23 | 983 | 150013, 2 | 3.61 | -84.73 / -84.36 | 1.23 | 2.25 / 2.69 | 4.45 to 4.47 |
| probe_3ps | 3 ps, reltol 1e-5, KLU, on run to 150 ns | ss_cold | 311 | 50009, 0 | 4.80 | -87.95 / -89.32 | 0.03 | 0.05 / 0.07 | 4.78 to 4.78 |
| probe_3ps | 3 ps, reltol 1e-5, KLU, on run to 150 ns | sample 23 | 291 | 50009, 0 | 4.46 | -86.24 / -86.12 | 0.03 | 0.06 / 0.08 | 4.49 to 4.49 |
| probe_2ps | 2 ps, reltol 1e-5, KLU, on run to 150 ns | ss_cold | 461 | 75008, 0 | 4.81 | -87.95 / -89.32 | 0.03 | 0.05 / 0.07 | 4.79 to 4.79 |
| probe_2ps | 2 ps, reltol 1e-5, KLU, on run to 150 ns | sample 23 | 454 | 75008, 0 | 4.47 | -86.25 / -86.13 | 0.03 | 0.07 / 0.08 | 4.49 to 4.49 |
| probe_4ps_reltol_1e-6 | 4 ps, reltol 1e-6, KLU, on run to 150 ns | ss_cold | 361 | 54075, 7012 | 4.84 | -88.02 / -89.53 | 0.07 | 0.15 / 0.10 | 4.83 to 4.83 |
| probe_4ps_reltol_1e-6 | 4 ps, reltol 1e-6, KLU, on run to 150 ns | sample 23 | 324 | 54452, 7157 | 3.36 | -84.97 / -83.86 | 0.07 | 0.10 / 0.13 | 3.40 to 3.40 |

## Adopted

The bench now runs as `klu_no_op`: KLU in place of the default sparse solver and no separate operating points, the bias values and supply currents being printed from the first point of each transient. Both levers leave every figure as it was (largest difference 0.0001 dB over the eight points), so the pair keeps today's read. The pair took 166 CPU-s against 236 CPU-s for today's deck, mean over the eight points (70 %). KLU alone gave 72 %; an operating point costs about one second, so dropping the two is within the scatter of these timings, which ran beside other work and vary by about 10 % between runs of one deck. The half that CI wants is not reached by any setting that holds within 0.2 dB.

Nothing else held. reltol 1e-4 and a 5 ps step moved figures by 1.74 and 1.72 dB; 6 and 8 ps moved the cancelled IM3 by dBs at tt already. A window from 6 ns moved a figure by 0.54 dB. Read from today's long runs, every figure at every point stays within 0.2 dB of the 10 ns read from 8 ns on, which would save 3 % of the run; we keep 10 ns, since a shorter run also needs the read's window start (the bench's post) moved with it. In the 3 ps on runs below, which resolve the cancelled IM3, the read from 8 ns lies within 0.01 dB of the read from 10 ns and the read from 6 ns 0.30 dB away, so the tones need about 8 ns and 10 ns leaves a margin.

## The read's floor at 4 ps

Today's 4 ps step does not resolve the cancelled IM3 at every point. Read from later windows of today's own long run, the figures move by up to 3.14 dB at ss_cold, 2.69 dB at sample 23, 0.34 dB at sample 4. On runs alone at 3 and 2 ps (no rejected steps) agree within 0.012 dB at ss_cold and sample 23 and hold steady from window to window. At 4 ps the ss_cold on read keeps wandering to the end of its 600 ns (IIP3 4.02 to 5.32 dBm over the window starts), and the sample 23 read moves over the first 100 ns and then settles on the 2 ps read (IIP3 3.61 dBm at 10 ns, 4.47 dBm from 500 ns, 2 ps 4.47 dBm). reltol 1e-6 at 4 ps is steady too but reads up to 2.27 dB away from 2 ps, with its many rejected steps, so a steady read alone does not show convergence.

The whole pair at 3 ps with KLU (`klu_no_op_3ps`) costs 216 CPU-s (91 % of today's deck). It reads within 0.03 dB of today's deck at tt, ff_hot, sample 10, sample 20, sample 7, and 1.76 dB away at sample 23, 1.04 dB away at ss_cold, 0.20 dB away at sample 4. So today's figures at those points carry the 4 ps step's error. It is not adopted here, since it moves figures by more than 0.2 dB.

