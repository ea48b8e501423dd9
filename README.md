# tiltproof-bias

A 2.4 GHz low-noise amplifier IP for the receiver of a wireless microcontroller, on SKY130 at
1.8 V (1.62 to 1.98 V) and -40 to 85 C. A cascode common-source stage with inductive
degeneration drives a low-Q tank, and the tank drives two source followers that share one output
node: a main nfet follower in strong inversion and an auxiliary nfet follower in weak inversion.
Their third-order currents have opposite signs, so the auxiliary cancels the main follower's IM3
(derivative superposition). The auxiliary's gate is not a fixed voltage. It comes from a copy of
the auxiliary follower that sits at the same drain, gate and source voltages, so the auxiliary
carries a set multiple of the copy's current whatever threshold and mobility do. The copy's current
follows the law that the cancellation needs: it rises with temperature, because the weak-inversion
g3 per ampere falls (0.54 and 1.46 times its 27 C value at -40 and 85 C), and it takes that law from
a ratio of poly resistors and a Vgs, so the passives' corner does not move it. The main follower's sink
comes from a specific-current cell, so the main follower keeps its overdrive over process and
temperature.

## Block diagram

```
            Lg 6.8 nH                       Lt 1.7 nH (Q 10) || Rt to vdd
 rf_in ----ind----+  lna_core                  |             ds_out
                  +- Cin -+- M1 --- M2 ------ tank --+-- Cc3 -- M3 main, 10 fingers ----+
                  |       |  |      (vcas)    C1     |                                   so -- Cout -- rf_out
                  |  Rb1  Cex Ls 0.85 nH             +-- Cc5 -- M5 aux, weak inversion --+    (50 ohm)
                  |   |                                        M4 sink, M6 aux sink on so,
 cgm_ref --ib1,ib2--> ds_bias --vb1, vcas--> lna_core              copies M3c M4c M5c M6c beside them
 (cascoded beta       ds_bias --vg_main, vg_aux, vgm_i, vga_i, and the currents vsink, iaux--> ds_out
  multiplier)         ds_bias <--so_r (M3's copy: so's quiet level), s5c-- ds_out
                      ds_bias <-- aux_en, trim2..0 (static CMOS pins)
```

| cell | ports | contents |
|---|---|---|
| `cgm_ref` | vdd vss ib1 ib2 | cascoded beta multiplier (K = 4, res_high_po) with start-up; two 20 uA outputs |
| `ds_bias` | vdd vss ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c | M1 replica, cascode gate, Ispec cell with cascoded mirrors on a buffered rail (pgs_b) and start-up clamps, the auxiliary current's temperature law with its reference (an lvt Vgs across a chain of equal poly bars), the sink's 0.33 mA (vsink) and the trim current (iaux) sent to ds_out, the two replica loops (Mgm holds so_r; the OTA holds s5c at so_r) and the gate filters, 3-bit trim, enable (drawn) |
| `lna_core` | vdd vss in src tank vb1 vcas | Cin, Rb1, Cex, Rg1 (M1's gate resistance), M1, M2, C1, Rt (drawn) |
| `ds_out` | vdd vss tank out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c vdd_aux vdd_rep | Cc3, Cc5, Rg3, Rg5, M3 and its copy M3c in two isolated p-wells, M4 with M4c and the diode Md4 on one source strap, M5 (drains on vdd_aux) beside its copy M5c (drains on vdd_rep), M6 with M6c and the diode Md6 on one strap, the so_r pin at the far end of M4c's strap, Cout (drawn) |
| `lna_top` | rf_in rf_out aux_en trim2 trim1 trim0 vdd vss | the four cells and the coils; ties vdd_aux and vdd_rep to vdd |
| `lna_coils` | rf_in in src tank vdd vss | the three off-core coils: Lg 6.8 nH, Ls 0.85 nH, Lt 1.7 nH, the one definition every bench uses |
| `ind_q10` | a b | lumped coil, series R for Q = 10 at 2.44 GHz |

| pin | function |
|---|---|
| aux_en | high: auxiliary follower on; low: its current and gate are parked and M3 keeps its current |
| trim2..0 | auxiliary current of (4 + code) units of the temperature-law current; nominal code 100 |
| vdd_aux, vdd_rep (ds_out) | M5's drains and its copy M5c's, tied to vdd in lna_top, so that a test reads the follower's current against its copy's |

The design has no logic: aux_en and trim2..0 are static pins decoded by CMOS inverters inside
ds_bias, so there is no RTL, no OpenROAD flow, no Icarus reset test and no logic fault.

## Results

Figures from `signoff run signoff/lna.toml` as `.ci/run` ran it on a clean clone of commit a04ffa1
with an empty HOME, on 2026-12-26 from 19:53 to 21:20 UTC (its `spec/table.md` and
`spec/values.csv`, turned into this table by `tools/results_table.py`). lna_core, ds_out and
ds_bias are simulated from their extracted layouts (capacitance only) and cgm_ref from its
schematic (the Netlists column); signoff's status reads "on the schematic" because cgm_ref has no
layout. The model rows come from the Verilog-A model fitted at each corner. The three block
configurations passed DRC, LVS and their own rows on their extraction with wire resistance, and
the two planted circuit faults and the two layout faults were caught. `signoff/lna_crossing.toml`
read 9.13 dB of IM3 improvement at ff, 27 C, 1.8 V with high passives, and 9.28, 10.66 and 18.73 dB
at ff, -40 C with low passives at 1.62, 1.8 and 1.98 V, against the specification's 6 dB, and the
model within 0.35 dB of the transistors at ss, 1.8 V, -40 C with high passives and 0.47 dB at ff,
1.98 V, -40 C with low passives, against its 2 dB.
`doc/wire.md` has the LNA's short benches and two-tone pair with the blocks' wire resistance beside
the figures of an earlier run (an earlier law: Mgx at 17 fingers, V0 from one poly resistor). The
model rows' worst is 1.77 dB at ff_hot, against its 2 dB limit. The verdict was SIGNOFF PASS for
every configuration. The two-tone figures at ss_cold carry up to 1.8 dB of numerical error from the
4 ps step (`signoff/pending`, `doc/failures.md`; `study/twotone_cost.md`, runs of 2026-12-25
00:21 to 02:42 UTC on the circuit before the law was raised); no row is near its limit there.

| Row | Limit | tt | Worst | Unit | Where | Status | Netlists |
|---|---|---|---|---|---|---|---|
| s21: S21 at 2.44 GHz | at least 9 | 13.27 | 11.653 | dB | ss_cold | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| iip3: IIP3 from a two-tone transient at -30 dBm per tone | at least -8 | 4.479 | 4.0273 | dBm | ss_cold | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| im3_improvement: IM3 with the auxiliary follower disabled, less IM3 with it enabled | at least 6 | 13.62 | 13.515 | dB | ss_cold | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| im3_improvement_mismatch: IM3 improvement in each of 30 fixed-seed mismatch samples at typical | at least 6 | 7.211 to 19.36 | 7.2114 | dB | tt sample 14 | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| nf: noise figure from .noise, worst over 2.40 to 2.48 GHz | at most 5 | 2.943 | 3.2443 | dB | ss_cold | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| s11: S11, worst over 2.40 to 2.48 GHz | at most -6 | -23.82 | -17.379 | dB | ff_hot | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| power: supply power at typical | at most 30 | 26.92 | 26.924 | mW | tt | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| model_iip3: model IIP3 from one-tone K1, K3, K5 against the transistor two-tone IIP3 | at most 2 | 0.04327 | 1.7739 | dB | ff_hot | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| startup: reference and both follower gate biases within 2% of final after VDD crosses 1.62 V, ramps of 1 us and 1 ms | at most 10 | 0 to 1.802 | 2.6289 | us | ss_cold tramp=1e-06 | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| stability: Edwards-Sinsky mu, least over 0.1 to 20 GHz: unconditionally stable at the ports | at least 1 | 1.089 | 1.0664 |  | ff_hot | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| quiet: rf_out peak-to-peak with no input after start-up: no self-oscillation | at most 1 | 3.091e-05 | 3.0911e-05 | mV | tt | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| function: whole circuit, every block as transistors: transient gain at -30 dBm per tone | at least 9 | 13.27 | 11.627 | dB | ss_cold | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| function_poweron: whole circuit from power-on: two-tone IIP3 in the same run | at least -8 | 6.288 | 6.2884 | dBm | tt | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| iip3_stretch: stretch: IIP3 at least -3 dBm | at least -3 | 4.479 | 4.0273 | dBm | ss_cold | met on the schematic (stretch) | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| im3_improvement_stretch: stretch: IM3 improvement at least 10 dB at typical | at least 10 | 13.62 | 13.62 | dB | tt | met on the schematic (stretch) | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| replica_ratio: 2.5 I(M5c)/I(M5) within 3% of 1 by .op, from ammeters on the drains of M5 (vdd_aux) and of its copy M5c (vdd_rep): M5 carries 2.5 times its copy's current when the copy sits at M5's terminal voltages | at most 3 | 0.1175 | 1.7897 | % | ff_hot | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| loop_stability: overshoot of the step responses of the two replica loops and the law's reference loop (20 % is a phase margin near 48 degrees) | at most 20 | 6.491 | 6.8891 | % | ss_cold | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| nf_ss_hot_low_supply: noise figure at ss, 1.62 V, 85 C, res and cap high, worst over 2.40 to 2.48 GHz | at most 5 |  | 4.4501 | dB | ss_cold temp=85 | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| model_gain: small-signal gain \|K1\| of the one-tone fit at 2.44 GHz, from the model bench, bounded by the S21 limit | at least 9 | 13.27 | 11.641 | dB | ss_cold | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| model_settled: the transistors' two-tone IIP3 in the model bench over 100 to 150 ns against 150 to 200 ns, the window that model_iip3 reads: the biases have followed the tones | at most 0.2 | 0.0008427 | 0.0014245 | dB | ff_hot | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |
| model_onetone_iip3: IIP3 at -30 dBm per tone estimated from the one-tone K1 to K9, fitted up to the level where the gain has moved 1 % (the sweep extended to -13 dBm at most), from the model bench, bounded by the IIP3 limit | at least -8 | 4.572 | 3.7896 | dBm | ss_cold | met on the schematic | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref |

The power-on row runs in two transients: the supply ramp from 0 V with no operating point at the
solver's own steps (`benches/ramp.sp`), then the two tones at 4 ps from the ramp's node voltages at
3 us (`benches/poweron.sp`, handed on by `tiltproof/handoff.py`). On the circuit of 2026-12-25
00:30 UTC it read +9.30 dBm, within 0.01 dB of one 4 ps run from the ramp on made outside CI the
day before (`doc/failures.md`); in the CI run above it reads +6.29 dBm. The idle bench
hands on the same way at 7 us. The whole `.ci/run` of commit 672dd5c (an earlier law) took 21.7
minutes and 132.3 CPU-minutes on eight cores with nothing else running (`doc/cpu.md`), and that of
a124c0b, alone on the machine on 2026-12-26, 48.5 minutes and 280.7 CPU-minutes. With the model
bench at two crossings more and its two tones at 2 ps, a clean clone of 306bfc7 ran it alone in 31.4
minutes and 190.0 CPU-minutes (2026-12-26 13:20 to 13:51 UTC). The run
of a04ffa1 above, whose model bench runs the transistors' two tones for 200 ns in place of 60 ns
(eight model bench runs, the planted fault mp1_finger_width's three among them), took 86.9 minutes
and 403.7 CPU-minutes while two 1 us model benches (`make settled`) and four more shared the
cores. A clean clone of d43a34b (documents and the model bench's time-out changed since) then ran
`.ci/run` in 67.8 minutes and 352.9 CPU-minutes (2026-12-26 21:28 to 22:36 UTC, the first half hour
beside make settled's last two runs), every model figure as in the table.

## Model and production IIP3

A production tester measures one tone. `tiltproof/onetone.py` fits a one-tone sweep at 2.44 GHz
(complex gain against the incident amplitude squared) to complex K1 to K9 over the levels up to the
first where the gain has moved 1 %, and gives the two-tone IIP3 at -30 dBm per tone from all five.
The model bench (in `signoff/lna_shared.toml`, run by `signoff/lna.toml`) sweeps the transistors from -36 to -17 dBm at each corner and,
for a part whose gain has not moved 1 % by then, goes on in 1 dB steps up to -13 dBm; a part still
under 0.05 dB there is refused. `model/lna.va` is the Verilog-A model that carries K1, K3 and K5,
the matched input resistance and the input noise (`make model`). Its K3 and K5 hold the fit's K1 to
K9 at -30 dBm per tone: two tones there give the module the fit's fundamental and IM3, so K7 and K9
are not dropped. The bench runs the model and the transistors through the same two tones at 2 ps
steps; the transistors run for 200 ns and are read over the last 50 ns, once the biases have
followed the tones (the row model_settled holds the last two windows within 0.2 dB). The row
model_iip3 holds the two within 2 dB at the three corners, as do the rows of
`signoff/lna_crossing.toml` at ss, 1.8 V, -40 C and ff, 1.98 V, -40 C, where the cancellation is
deepest, and `make settled` (`study/settled.toml`) holds them over 950 to 1000 ns of a 1 us run at
ss, 1.8 V, -40 and 85 C (0.37 and 1.51 dB, run of 2026-12-26 19:30 to 21:58 UTC). `doc/datasheet.md` has the coefficients and errors at each corner,
`study/grid_model.md` the module against the transistors at 33 points of process, temperature and
supply (`make grid-model`), and `study/records.md` the model's records against the transistors;
both were made before the auxiliary loop sensed so_r and read the transistors over 10 to 60 ns,
and the datasheet gives seven grid points run again since.

## Tracking bias against fixed gates

A comparison, not part of the IP (`make compare`, `study/compare.py`): the two-tone pair on the
circuit as built, and on the same circuit with both follower gates driven from fixed voltages
equal to their tt 27 C operating point (vg_main 1.4822 V, vg_aux 1.0379 V) through the same
filters, as published designs bias them. Run of 2026-12-26 02:08 UTC, lna_core,
ds_out and ds_bias extracted (capacitance only), cgm_ref as schematic (`study/compare.md` has the
cell hashes).

| condition | IM3 improvement, tracking (dB) | IM3 improvement, fixed gates (dB) | IIP3, tracking (dBm) | IIP3, fixed gates (dBm) |
|---|---|---|---|---|
| tt, -40 C | 16.83 | 4.73 | 5.66 | -0.65 |
| tt, 27 C | 13.36 | 13.50 | 4.33 | 4.39 |
| tt, 85 C | 19.86 | 7.65 | 7.38 | 1.68 |
| ss_cold | 13.66 | 3.55 | 4.10 | -1.40 |
| ff_hot | 20.20 | 3.93 | 7.16 | 0.78 |

At these five conditions the tracking bias keeps at least 13.4 dB and is ahead of fixed gates by
10.1 to 16.3 dB away from the point where they were set; there the two agree within 0.2 dB. Between
them the tracking bias gives less: 8.37 dB at ff, 27 C, 1.98 V and 9.17 dB at ff, -40 C, 1.62 V with
low passives, and 7.34 dB at the ff crossing with high passives at 1.98 V (`study/grid.md`, run of
2026-12-26 02:09 UTC), above the specification's 6 dB and under the 12 dB design target
(`signoff/pending`).

![compare](study/compare.png)

## The cancellation over process

`doc/cancellation.md` splits the IM3 at rf_out into the input stage's part (the tank's IM3 times the
followers' gain) and the followers' own, at tt, ss and ff and -40, 27 and 85 C (`make split`, run
of 2026-12-25 10:35 UTC, on the previous law), and finds where each comes from (`make probe`, runs
of 10:23 and 10:26 UTC); the three drawn blocks are extracted with capacitance only. The input
stage's IM3 is 7 to 11 dB under the auxiliary-off total everywhere and is mostly M1's own g3; nothing
tracks it, so the auxiliary is aimed at the total. What moves the total with process is the main
follower: at a fixed current M3 sits on the flank of its g3, where g3/g1 is 2.6 times larger at ff
than at tt, and at ff, -40 C near its g3 zero, where its IM3 follows its Vds and so the supply.

The law's V0 is a seventh of an lvt Vgs across seven equal poly bars, so the passives' corner
cancels in the ratio; taken from a current through one poly resistor it moved the auxiliary current
by -27 and +38 % with the passives at -40 C and over-cancelled at ff, -40 C with low passives (2.87
dB at 1.62 V). `make grid` (`study/grid.md`, run of 2026-12-26 02:09 UTC) reads the IM3 improvement at each
process with its passives at -40, 27 and 85 C and 1.62, 1.8 and 1.98 V, and at both crossings of
passives against transistors: at least 7.34 dB (ff, 27 C, high passives, 1.98 V), and at least
8.37 dB where the passives are paired as in the sign-off. `signoff/lna_crossing.toml` keeps ff,
-40 C with low passives at all three supplies and ff, 27 C, 1.8 V with high passives as rows. The
design target of 12 dB is missed at 12 of the 33 points (`signoff/pending`).

![split](study/split.png)

## Auxiliary current against temperature

`study/aux_temp.py` moves the auxiliary gate off the bias with an ideal source on the whole LNA
(a study, schematic, 1.8 V, nominal passives) and finds the current where the total IM3 at rf_out is
least, at -40, 27 and 85 C for tt, ss and ff, beside the current the bias delivers at code 100. That
current nulls the followers' IM3 and the input stage's together, not the followers' alone: at ff,
27 C it over-cancels the followers by the input stage's part (`doc/cancellation.md`). It rises with
temperature (20, 32 and 64 uA at tt), because the weak-inversion g3 per ampere falls, and a flat
current (the first circuit's 32 uA) lost the cancellation at 85 C. Run of 2026-12-24 05:33 UTC
(`study/aux_temp.csv`), on the circuit of that day.

![aux_temp](study/aux_temp.png)

## Layout

`layout/draw.py` draws lna_core, ds_out and ds_bias from the kit's layers with klayout.db into
`build/gds/`: `layout/devices.py` holds the device and wiring primitives and each block has a file
of its own (`layout/lna_core.py`, `layout/ds_out.py`, `layout/ds_bias.py`). Every path that carries
RF or milliamps is a few wide, straight straps of stacked metal with via arrays, sized to estimated
current-density limits; `doc/paths.md` gives each path's current, width and extracted resistance.
Each drawn block has a configuration of kind analog of its own (`signoff/lna_core.toml`,
`signoff/ds_out.toml`, `signoff/ds_bias.toml`): zero DRC errors in KLayout's deck and in Magic, an
LVS match with its schematic, and one row on its netlist extracted with wire resistance, the
figure on its short bench that its wires move most. `signoff/lna.toml` simulates every LNA bench
with the three blocks extracted with capacitance only and cgm_ref as schematic, because wire
resistance on lna_core and ds_out made one two-tone pair cost 3.2 times as much (one pair at tt, 2026-12-25 05:30 to 05:59 UTC, `doc/cpu.md`);
`make wire` records the LNA's benches with wire resistance beside the sign-off's figures
(`doc/wire.md`). The coils stay lumped.

| block | row of its own (wire resistance extracted) | drawn | matching |
|---|---|---|---|
| lna_core | noise figure of the core with its coils into the followers' input, at most 5 dB | M1 and M2 as 50 shared 3 um fingers, M1's gate contacted at both ends, src and tank on met3 and met4 straps across the row with the src pin at mid-row | M1 and M2 share their drain-source strips |
| ds_out | the auxiliary follower's current against 2.5 times its copy's, within 3 % | M3 and M3c in two isolated p-wells side by side, M4 with M4c and Md4, M5 with M5c, M6 with M6c and Md6, Cout as four MIM units; vdd, so and vss on met3 and met4 straps | each original and its copy interleaved in one row of unit fingers on one source strap; so_r read at the far end of M4c's strap, within 0.21 mV of M5's sources at the three corners (`doc/paths.md`, run of 2026-12-26 19:05 UTC) |
| ds_bias | auxiliary loop offset at most 1.5 mV, driving the output stage | 124 devices in two stacks of rows either side of a met3 channel, wide source tracks where a rail feeds a mirror | Ispec, law and trim units in one array with end dummies; OTA pair and followers in common centroid |

![lna_core](layout/lna_core.png)
![ds_out](layout/ds_out.png)
![ds_bias](layout/ds_bias.png)

## Use

The three drawn blocks into `build/gds/` (KLayout's Python, `$PYTHON_EXE`), then the whole
circuit at typical, every bench, with its figures printed:

    make layout
    make tt

Records outside CI, each writing its table into the project: `make compare` (tracking against
fixed gates), `make crossings` (every bench at seven process, supply and temperature crossings,
`doc/crossings.md`), `make wire` (the short benches and a two-tone pair at three corners with the
drawn blocks extracted with wire resistance, beside capacitance only, `doc/wire.md`), `make records` (output and IM3 against input power, and IM3 improvement
against temperature, on the model fitted at each corner, and the one-tone estimate against the
transistors' two-tone IIP3 at every locked corner and crossing, `study/records.md`),
`make grid` (the IM3 improvement and the auxiliary current at each process with its passives, at
-40, 27 and 85 C and 1.62, 1.8 and 1.98 V, and at the two crossings of passives against transistors,
`study/grid.md`), `make grid-model` (the model bench at the same points, `study/grid_model.md`), `make mismatch-records` (30 mismatch samples of the two-tone pair at ss_cold, ff_hot and the ff,
27 C crossing with high passives, `study/mismatch_records.md`), `make split` and `make probe` (the
IM3 split and its sources, `doc/cancellation.md`), `make plots` (the
datasheet's curves), `make twotone-cost` and `make bench-cost` (what the two-tone pair, the idle
bench and the 1 ms start-up cost at other steps and tolerances, `study/twotone_cost.md` and
`study/bench_cost.md`), `python3 study/aux_temp.py` (the cancelling auxiliary current against
temperature) and `python3 study/mismatch.py` (the mismatch budget, `doc/mismatch.md`).

What CI runs (tests, then `signoff run` on every configuration in `signoff/`, then the pending list):

    bash .ci/run        # installs what it needs; `make check` once installed

The project needs `signoff`, the sign-off command of this environment, besides ngspice 45, KLayout
with its Python module, Magic, netgen and the SKY130 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason;
the list also holds the parts of the specification that are not built yet.

## Layout of the repository

| path | what |
|---|---|
| `cells/` | SPICE written by hand, one block a file; the rows of identical unit fingers in ds_out were expanded by a one-off script and are edited as text |
| `benches/` | ngspice decks of the sign-off benches |
| `tiltproof/` | the two-tone and settling reads that the benches' post scripts run, the one-tone fitter, the model bench, and the hand-over of a ramp's state to a fixed-step run (`handoff.py`) |
| `model/` | `lna.va`, the Verilog-A model, and `check.sp`, its own check deck |
| `tests/` | pytest tests of those reads; `tests/cases/` holds the inputs the project wrote |
| `layout/` | the klayout.db script: `devices.py` (device and wiring primitives), one file a block (`lna_core.py`, `ds_out.py`, `ds_bias.py`), `draw.py`, which draws them, and a picture of each |
| `study/` | studies and comparisons outside the sign-off: auxiliary type, auxiliary current against temperature, tracking against fixed gates, crossings, mismatch and its records at the extremes, the IM3 split and its sources, the IM3 improvement and the model over process, temperature and supply (`make grid`, `make grid-model`), the record with wire resistance (`make wire`), and the records made on the model (`make records`) |
| `signoff/` | configurations (the whole LNA, the crossings kept as rows, and each drawn block), what the first two share (`lna_shared.toml`: cells, extraction, two-tone pair, model bench), the locked limits, the pending list |
| `tests/faults/` | the planted faults, patches applied to a copy by `signoff run` |
| `doc/` | datasheet and its plots (`plots.py`), design review, design failures, crossings, the cancellation over process, mismatch budget, CPU per bench, current paths (`paths.md`), wire resistance against the sign-off (`wire.md`) |
| `tools/` | the generator of the results table above and of the datasheet's, `cpu_watch.py`, which records the CPU of each run of a sign-off for `doc/cpu.md`, and two reads of an extraction with wire resistance: `resistance.py` (a net's resistance from its port to each terminal) and `drops.py` (DC drops along the nets at a bench's operating point) |

## Auxiliary type

The study in `study/aux_type.py` sweeps the auxiliary current at tt on the LNA's own input stage
with ideal follower biases (its run is the `study/aux_type.csv` committed with 5a67862 on
2026-12-23, on the schematics of that commit, before the tank retune and the drawn core). With the main follower at 10 fingers (128 uA/um) the nfet auxiliary
reaches 21.4 dB of IM3 improvement at 60 uA and keeps at least 15 dB from 39 to 140 uA, so over
+-40 % of its optimum. A pfet auxiliary on the shared node peaks at 18.8 dB but wants its gate
near -0.2 V, below vss. With its source on a node of its own, coupled by 10 pF, it gains nothing.
With the main follower at 25 fingers the nfet auxiliary gains under 2.3 dB at any current. We use
the nfet auxiliary and run the main follower at high overdrive.

![study](study/aux_type.png)
