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
g3 per ampere falls (0.7 and 1.25 times its 27 C value at -40 and 85 C). The main follower's sink
comes from a specific-current cell, so the main follower keeps its overdrive over process and
temperature.

## Block diagram

```
            Lg 6.8 nH                       Lt 1.7 nH (Q 10) || Rt to vdd
 rf_in ----ind----+  lna_core                  |             ds_out
                  +- Cin -+- M1 --- M2 ------ tank --+-- Cc3 -- M3 main, 10 fingers ----+
                  |       |  |      (vcas)    C1     |                                   so -- Cout -- rf_out
                  |  Rb1  Cex Ls 0.85 nH             +-- Cc5 -- M5 aux, weak inversion --+    (50 ohm)
                  |   |                                        M4 sink, M6 aux sink on so
 cgm_ref --ib1,ib2--> ds_bias --vb1, vcas--> lna_core
 (cascoded beta       ds_bias --vg_main, vg_aux, vsink, vsink_aux--> ds_out
  multiplier)         ds_bias <-- aux_en, trim2..0 (static CMOS pins)
```

| cell | ports | contents |
|---|---|---|
| `cgm_ref` | vdd vss ib1 ib2 | cascoded beta multiplier (K = 4, res_high_po) with start-up; two 20 uA outputs |
| `ds_bias` | vdd vss ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vsink vsink_aux | M1 replica, cascode gate, Ispec cell with cascoded mirrors, the auxiliary current's temperature law, output-stage replica with its two loops, 3-bit trim, enable (drawn) |
| `lna_core` | vdd vss in src tank vb1 vcas | Cin, Rb1, Cex, Rg1 (M1's gate resistance), M1, M2, C1, Rt (drawn) |
| `ds_out` | vdd vss tank out vg_main vg_aux vsink vsink_aux vdd_aux vss_aux | Cc3, Cc5, Rg3, Rg5, M3 in an isolated p-well, M4, M5 (drains on vdd_aux), M6 (sources on vss_aux), Cout (drawn) |
| `lna_top` | rf_in rf_out aux_en trim2 trim1 trim0 vdd vss | the four cells and the coils; ties vdd_aux and vss_aux to vdd and vss |
| `lna_coils` | rf_in in src tank vdd vss | the three off-core coils: Lg 6.8 nH, Ls 0.85 nH, Lt 1.7 nH, the one definition every bench uses |
| `ind_q10` | a b | lumped coil, series R for Q = 10 at 2.44 GHz |

| pin | function |
|---|---|
| aux_en | high: auxiliary follower on; low: its current and gate are parked and M3 keeps its current |
| trim2..0 | auxiliary current of (4 + code) units of the temperature-law current; nominal code 100 |
| vdd_aux, vss_aux (ds_out) | M5's drains and M6's sources, tied to vdd and vss in lna_top, so that a test reads the auxiliary current and its sink apart |

## Results

Figures from `signoff run signoff/lna.toml` as `.ci/run` ran it on a clean clone of the commit that
set the power-on bench to 4 ps, on 2026-12-24 (its `spec/table.md` and `spec/values.csv`, turned into this table by `tools/results_table.py`, which generated the table below). Every figure comes from the schematic netlists: no block is drawn yet. The verdict of that run was SIGNOFF OPEN: every row is met at tt, ss_cold and ff_hot except model_iip3, whose model is not built yet (see `signoff/pending`).

| Row | Limit | tt | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| s21: S21 at 2.44 GHz | at least 9 | 13.11 | 10.62 | dB | ss_cold | met on the schematic |
| iip3: IIP3 from a two-tone transient at -30 dBm per tone | at least -8 | 8.144 | 2.4613 | dBm | ff_hot | met on the schematic |
| im3_improvement: IM3 with the auxiliary follower disabled, less IM3 with it enabled | at least 6 | 21.24 | 10.114 | dB | ff_hot | met on the schematic |
| im3_improvement_mismatch: IM3 improvement in each of 30 fixed-seed mismatch samples at typical | at least 6 | 6.722 to 23.76 | 6.7216 | dB | tt sample 19 | met on the schematic |
| nf: noise figure from .noise, worst over 2.40 to 2.48 GHz | at most 5 | 3.026 | 3.5089 | dB | ss_cold | met on the schematic |
| s11: S11, worst over 2.40 to 2.48 GHz | at most -6 | -25 | -15.408 | dB | ss_cold | met on the schematic |
| power: supply power at typical | at most 30 | 24.46 | 24.464 | mW | tt | met on the schematic |
| model_iip3: model IIP3 from one-tone K1, K3, K5 against the transistor two-tone IIP3 | at most 2 |  |  | dB |  | not measured |
| startup: reference and both follower gate biases within 2% of final after VDD crosses 1.62 V, ramps of 1 us and 1 ms | at most 10 | 0 to 3 | 4.1875 | us | ss_cold tramp=1e-06 | met on the schematic |
| stability: Edwards-Sinsky mu, least over 0.1 to 20 GHz: unconditionally stable at the ports | at least 1 | 1.077 | 1.0578 |  | ff_hot | met on the schematic |
| quiet: rf_out peak-to-peak with no input after start-up: no self-oscillation | at most 1 | 7.399e-05 | 0.00025819 | mV | ss_cold | met on the schematic |
| function: whole circuit, every block as transistors: transient gain at -30 dBm per tone | at least 9 | 13.1 | 10.596 | dB | ss_cold | met on the schematic |
| function_poweron: whole circuit from power-on: two-tone IIP3 in the same run | at least -8 | 5.197 | 5.1972 | dBm | tt | met on the schematic |
| iip3_stretch: stretch: IIP3 at least -3 dBm | at least -3 | 8.144 | 2.4613 | dBm | ff_hot | met on the schematic (stretch) |
| im3_improvement_stretch: stretch: IM3 improvement at least 10 dB at typical | at least 10 | 21.24 | 21.24 | dB | tt | met on the schematic (stretch) |
| replica_ratio: I(M5)/I(M5 copy) within 3% of N = 2.5 by .op: the copy sits at M5 terminal voltages | at most 3 | 0.1158 | 2.6116 | % | ff_hot | met on the schematic |
| loop_stability: overshoot of the two replica loops' step responses (20 % is a phase margin near 48 degrees) | at most 20 | 4.119 | 4.8871 | % | ff_hot | met on the schematic |

The power-on run reads +5.2 dBm of IIP3 where the two-tone bench reads about +8 dBm at tt. The
power-on run reads 5 us after a 1 us ramp, when vg_main is still 1 % under its operating point.

## Layout

`layout/draw.py` draws lna_core, ds_out and ds_bias from the kit's layers with klayout.db into
`build/gds/`, with the straight wiring of each block and its ports labelled on metal. Each drawn
block has a configuration of kind analog of its own (`signoff/lna_core.toml`, `signoff/ds_out.toml`,
`signoff/ds_bias.toml`): zero DRC errors in KLayout's deck and in Magic, an LVS match with its
schematic, and one row on that block alone on its extracted netlist. `signoff/lna.toml` simulates
every LNA bench with the three blocks extracted (capacitance only) and cgm_ref as schematic; the
coils stay lumped.

| block | row of its own | drawn | matching |
|---|---|---|---|
| lna_core | S11 with its coils at most -6 dB | M1 and M2 as 50 shared 3 um fingers, M1's gate contacted at both ends, MIM top plates on g1 and tank | M1 and M2 share their drain-source strips |
| ds_out | follower gain into 50 ohm at least -10 dB | M3 in an isolated p-well over deep n-well, M4, M5 and M6 rows in a guard ring, Cout as four MIM units | each follower and sink in one row of unit fingers |
| ds_bias | auxiliary loop offset at most 1.5 mV | 153 devices in two stacks of rows either side of a met3 channel | Ispec, law and trim units in one array with end dummies; OTA pair and followers in common centroid; M4c with Md4 in its middle, M5c, M6c and Md6 in arrays with dummies; M3c in its own isolated p-well |

The copies in ds_bias are not drawn beside their originals in ds_out, because the blocks are drawn
apart; `signoff/pending` lists it.

![lna_core](layout/lna_core.png)
![ds_out](layout/ds_out.png)
![ds_bias](layout/ds_bias.png)

## Use

The three drawn blocks into `build/gds/` (KLayout's Python, `$PYTHON_EXE`), then the whole
circuit at typical, every bench, with its figures printed:

    make layout
    make tt

Records outside CI, each writing its table into the project: `make compare` (tracking against
fixed gates), `make crossings` (every bench at six process, supply and temperature crossings,
`doc/crossings.md`), `python3 study/aux_temp.py` (the cancelling auxiliary current against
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
| `cells/` | hand-written SPICE, one block a file |
| `benches/` | ngspice decks of the sign-off benches |
| `tiltproof/` | the two-tone and settling reads that the benches' post scripts run |
| `tests/` | pytest tests of those reads; `tests/cases/` holds the inputs the project wrote |
| `layout/` | `draw.py`, the klayout.db script that draws lna_core, ds_out and ds_bias, and a picture of each |
| `study/` | studies and comparisons outside the sign-off: auxiliary type, auxiliary current against temperature, tracking against fixed gates, crossings, mismatch |
| `signoff/` | configurations (the whole LNA and each drawn block), the locked limits, the pending list |
| `tests/faults/` | the planted faults, patches applied to a copy by `signoff run` |
| `doc/` | design review, design failures, crossings, mismatch budget, CPU per bench |
| `tools/` | the generator of the results table above |

## Auxiliary type

The study in `study/aux_type.py` sweeps the auxiliary current at tt on the LNA's own input stage
with ideal follower biases. With the main follower at 10 fingers (128 uA/um) the nfet auxiliary
reaches 21.4 dB of IM3 improvement at 60 uA and keeps at least 15 dB from 39 to 140 uA, so over
+-40 % of its optimum. A pfet auxiliary on the shared node peaks at 18.8 dB but wants its gate
near -0.2 V, below vss. With its source on a node of its own, coupled by 10 pF, it gains nothing.
With the main follower at 25 fingers the nfet auxiliary gains under 2.3 dB at any current. We use
the nfet auxiliary and run the main follower at high overdrive.

![study](study/aux_type.png)
