# CPU per bench

One ngspice thread a run. The figures are CPU seconds (user and system) of the clean-clone CI run
of commit 672dd5c on 2026-12-25, 13:32 to 13:54 UTC, with an empty HOME and eight cores and nothing
else running but the sampler below. The whole `.ci/run` took 21.7 minutes of wall time and 132.3 CPU-minutes (7938 s,
`/usr/bin/time -v` around it, every child process included), against CI's budget of 180. Per-run
figures come from `tools/cpu_watch.py`, which sampled every process under the clone twice a second
and kept each one's last reading, so each figure is short of the process's own total by at most
half a second; its table (`--table`) adds up to 131.3 CPU-minutes. Up to eight runs went at once,
so a run's CPU time is above what it takes alone. The crossing kept as a row
(`signoff/lna_crossing.toml`, one two-tone pair) adds 1.6 CPU-minutes.

| configuration or folder | bench | runs | CPU a run, least to greatest (s) | CPU in all (min) |
|---|---|---|---|---|
| lna | twotone | 33 | 126 to 213 | 84.2 |
| lna | idle | 3 | 214 to 261 | 11.6 |
| lna | model | 3 | 207 to 244 | 11.4 |
| lna/faults/mp1_finger_width/run | model | 3 | 168 to 193 | 8.9 |
| lna | startup | 6 | 27 to 51 | 4.0 |
| lna | poweron | 1 | 156 to 156 | 2.6 |
| ds_bias | output_stage | 3 | 26 to 50 | 1.7 |
| lna_crossing | twotone | 1 | 93 to 93 | 1.6 |
| lna | loops | 3 | 30 to 32 | 1.6 |
| . |  | 1 | 65 to 65 | 1.1 |
| lna | sparam | 3 | 8 to 16 | 0.5 |
| build/signoff/ds_bias |  | 1 | 21 to 21 | 0.4 |
| ds_out | output_stage | 3 | 6 to 8 | 0.3 |
| lna/faults/aux_copy_diode/run | replica | 3 | 4 to 9 | 0.3 |
| lna | replica | 3 | 4 to 9 | 0.3 |
| lna | noise | 4 | 2 to 6 | 0.2 |
| build/signoff/lna |  | 1 | 11 to 11 | 0.2 |
| build/signoff/ds_out |  | 1 | 7 to 7 | 0.1 |
| build/signoff/lna_core |  | 1 | 6 to 6 | 0.1 |
| build/signoff/lna_crossing |  | 1 | 2 to 2 | 0.0 |
| lna_core | core_noise | 3 | 0 to 1 | 0.0 |
| lna_core/faults/m1_source_strap/run | core_noise | 3 | 0 to 1 | 0.0 |
| all | | | | 131.3 |

The model bench has since run the transistors' two tones for 200 ns at 2 ps in place of 60 ns at
4 ps. The clean-clone CI run of a04ffa1 (2026-12-26 19:53 to 21:20 UTC) took 86.9 minutes and 403.7
CPU-minutes with other runs on the cores, and that of d43a34b 67.8 minutes and 352.9 CPU-minutes
(21:28 to 22:36 UTC, two other runs on the cores for its first half hour); neither was sampled.

The run before it, of 8b5587e (the same circuit; every figure of the LNA's values.csv equal),
went 12:06 to 12:55 UTC with seven record runs beside it on the same cores and took 49.0 minutes
and 184.0 CPU-minutes: sharing the cores inflates a run's CPU time, so only a run on a quiet machine
reads the budget. Earlier runs of the same work spread by about 20 CPU-minutes (137.3 for 18e6ace,
157.6 for 6949967).

On two cores the same work would take about 70 minutes of wall time by estimate (not run), inside
CI's 120.

## What made it fit

Before this run CI took 71 to 81 minutes of wall time, about 270 CPU-minutes by estimate (its CPU
was not recorded), and the power-on row could not finish.

- Power-on and idle run in two transients (`tiltproof/handoff.py`). `benches/ramp.sp` runs the
  supply ramp from 0 V with no operating point, at steps of at most 10 ns, and writes its node
  voltages at the handover. The fixed-step deck then starts from them. The power-on row went from
  past its 45-minute limit to 182 CPU-s, and reads +9.30 dBm against +9.29 dBm from one 4 ps run
  from the ramp on (`doc/failures.md`). The idle bench went from 876 to 895 s a corner to 263 to
  272 s, with equal power and peak-to-peak (`study/bench_cost.md`).
- The 1 ms start-up steps at 100 ns at most instead of 10 ns. Its records differ by at most
  0.0005 % of each bias's final value, and every settle time is unchanged (`study/bench_cost.md`).
- The two-tone pair runs under KLU with no separate operating points, which leaves every figure
  unchanged and costs 70 % of the old deck's CPU (`study/twotone_cost.md`). A coarser step, a looser
  reltol or an earlier read window moved a figure by more than 0.2 dB at one of the three corners
  or the five weakest mismatch samples, so none was taken. The default abstol and vntol with
  reltol kept at 1e-5 read the IIP3 at tt as 6.90 against 7.78 dBm (one pair under KLU without
  operating points, run by hand from signoff's deck on 2026-12-25), so the tight values stay.
- The model bench's transient decks run under KLU. At tt the figures were the same in every
  printed digit (iip3_err_db 0.58442 against 0.58443) and the bench took 318 CPU-s against 408
  (two `signoff sim` runs side by side, 2026-12-25 around 01:10 UTC). The noise decks keep the
  default solver, since ngspice 45 runs no .noise under KLU.

## Wire resistance in the whole-LNA benches

The LNA's benches keep capacitance-only extraction because wire resistance costs more than the 1.5
times that would allow it. One two-tone pair at tt (`signoff sim ... twotone --corner tt
--samples 0`, `/usr/bin/time` around it, two or three runs at once on 2026-12-25 between 05:30 and
05:59 UTC, on the redrawn lna_core and ds_out with ds_bias at capacitance only):

| lna_core | ds_out | CPU of the pair, s | against capacitance only |
|---|---|---|---|
| capacitance only | capacitance only | 162 | 1.00 |
| wire resistance (3,138 resistors) | capacitance only | 296 | 1.83 |
| wire resistance | wire resistance (8,477 resistors) | 523 | 3.23 |

`make wire`, run beside a clean-clone CI run and niced, read 4.07, 3.53 and 4.09 times at tt,
ss_cold and ff_hot (`doc/wire.md`): both cost well over 1.5 times. With ds_bias extracted with
wire resistance as well (25,194 resistors), one sparam run took 497 CPU-s against 14.

The clean-clone CI run of commit 1e19050 (2026-12-25 06:58 to 07:19 UTC, with `make wire`
started beside it, niced) took 20.6 minutes of wall time and 123.7 CPU-minutes (`/usr/bin/time
-v`); the per-bench table above is from the run of 672dd5c.

Each drawn block's own configuration extracts it with wire resistance instead, and `make wire`
records the LNA's benches with it beside the sign-off's figures (`doc/wire.md`).

## Why one microsecond shows a self-oscillation

The idle window starts from the ramp's state, in which rf_out still moves by tens of nV as the
biases finish settling (the quiet figure itself, 1.3e-5 to 3.0e-5 mV). A mode that grows from that
level must rise by about 1e5, or 11.5 time constants, to reach the quiet row's 1 mV. Within the
1 us window that catches every mode whose envelope grows with a time constant under 87 ns. At
2.44 GHz that is any resonance whose net negative Q is under about 670, so every oscillation with a
real excess of loop gain. The 50 ps step is that of the old 8 us bench.
