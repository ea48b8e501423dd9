# tiltproof-bias: 2.4 GHz derivative-superposition LNA

A low-noise amplifier for the 2.400 to 2.480 GHz receiver of a wireless microcontroller, on
SKY130 at 1.8 V. A cascode common-source stage with inductive degeneration drives a low-Q tank,
and the tank drives two nfet source followers into one 50 ohm output. The main follower runs in
strong inversion and the auxiliary in weak inversion, so their third-order currents cancel at
the output (derivative superposition). Both follower gates come from replicas: the auxiliary's
copy sits at the auxiliary's own drain, gate and source voltages and carries a current that rises
with temperature as the cancellation needs, and the main follower's sink comes from a
specific-current cell. The cancellation therefore holds over process, supply and temperature
without per-part trim for the nominal part, where a fixed gate voltage loses it.

## Block diagram

```
            Lg 6.8 nH                      Lt 1.7 nH to vdd
 rf_in ----coil---+ lna_core                  |               ds_out
                  +- Cin -- M1 --- M2 ------ tank --+-- Cc3 -- M3 main (strong inversion) --+
                  |         |      (vcas)           |                                       so -- Cout -- rf_out
                  Rb1      Ls 0.85 nH               +-- Cc5 -- M5 aux (weak inversion) -----+
 cgm_ref --ib1, ib2--> ds_bias --vb1, vcas--> lna_core
                       ds_bias --vg_main, vg_aux, vgm_i, vga_i and the currents vsink, iaux--> ds_out
                       ds_bias <--so_r, s5c-- ds_out (copies of M3, M4, M5, M6 beside them)
                       ds_bias <-- aux_en, trim2..0
```

The three coils are off the core (lumped, Q 10 at 2.44 GHz). lna_core, ds_out and ds_bias are
drawn; cgm_ref, the constant-gm reference, is a schematic.

## Pins

| pin | direction | function |
|---|---|---|
| rf_in | input | RF input, 50 ohm, through the off-core gate coil Lg |
| rf_out | output | RF output into 50 ohm, AC-coupled (Cout 8 pF) |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| aux_en | static input | high: auxiliary follower on; low: its current and gate are parked and M3 keeps its current |
| trim2..0 | static inputs | auxiliary current of (4 + code) units of the temperature-law current; nominal code 100 |

aux_en and trim2..0 are static CMOS pins decoded by inverters inside ds_bias. The design has no
clocked logic.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| frequency | 2.400 | 2.440 | 2.480 | GHz |
| source and load impedance | | 50 | | ohm |
| gate coil Lg, degeneration Ls, tank coil Lt (off core, Q 10) | | 6.8, 0.85, 1.7 | | nH |
| supply ramp, power-on to settled biases | 1 us | | 1 ms | |

vdd must be decoupled to vss at the block: the tank coil, C1 and the followers' drains return to
it, the block has no decoupling of its own, and every figure in this sheet is with an ideal supply.

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Electrical characteristics

Every row of the specification and the project's own rows, from `signoff run signoff/lna.toml` as
`.ci/run` ran it on a clean clone (commit a04ffa1, 2026-12-26 19:53 to 21:20 UTC, an empty HOME), turned into this table by
`python3 tools/results_table.py --datasheet`. Min and Max are over the corners (and samples) the
row runs at; Typ is the value at tt. lna_core, ds_out and ds_bias are simulated from their extracted
layouts (capacitance only) and cgm_ref from its schematic (the Source column). signoff's status says "on the
schematic" because cgm_ref has no layout; rows from the model bench say "model". All rows hold at
trim code 100 with aux_en high unless said.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| s21: S21 at 2.44 GHz | tt, ss_cold, ff_hot | 11.653 | 13.27 | 13.267 | at least 9 | dB | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| iip3: IIP3 from a two-tone transient at -30 dBm per tone | tt, ss_cold, ff_hot | 4.0273 | 4.479 | 6.9965 | at least -8 | dBm | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| im3_improvement: IM3 with the auxiliary follower disabled, less IM3 with it enabled | tt, ss_cold, ff_hot | 13.515 | 13.62 | 19.845 | at least 6 | dB | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| im3_improvement_mismatch: IM3 improvement in each of 30 fixed-seed mismatch samples at typical | 30 mismatch samples at tt | 7.2114 | 7.211 to 19.36 | 19.363 | at least 6 | dB | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| nf: noise figure from .noise, worst over 2.40 to 2.48 GHz | tt, ss_cold, ff_hot | 2.9428 | 2.943 | 3.2443 | at most 5 | dB | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| s11: S11, worst over 2.40 to 2.48 GHz | tt, ss_cold, ff_hot | -23.821 | -23.82 | -17.379 | at most -6 | dB | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| power: supply power at typical | tt | 26.924 | 26.92 | 26.924 | at most 30 | mW | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| model_iip3: model IIP3 from one-tone K1, K3, K5 against the transistor two-tone IIP3 | tt, ss_cold, ff_hot | 0.028472 | 0.04327 | 1.7739 | at most 2 | dB | model fitted to extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| startup: reference and both follower gate biases within 2% of final after VDD crosses 1.62 V, ramps of 1 us and 1 ms | tt, ss_cold, ff_hot; tramp 1e-06 s, 0.001 s | 0 | 0 to 1.802 | 2.6289 | at most 10 | us | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| stability: Edwards-Sinsky mu, least over 0.1 to 20 GHz: unconditionally stable at the ports | tt, ss_cold, ff_hot | 1.0664 | 1.089 | 1.1106 | at least 1 |  | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| quiet: rf_out peak-to-peak with no input after start-up: no self-oscillation | tt, ss_cold, ff_hot | 1.2802e-05 | 3.091e-05 | 3.0911e-05 | at most 1 | mV | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| function: whole circuit, every block as transistors: transient gain at -30 dBm per tone | tt, ss_cold, ff_hot | 11.627 | 13.27 | 13.273 | at least 9 | dB | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| function_poweron: whole circuit from power-on: two-tone IIP3 in the same run | tt | 6.2884 | 6.288 | 6.2884 | at least -8 | dBm | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| iip3_stretch: stretch: IIP3 at least -3 dBm | tt, ss_cold, ff_hot | 4.0273 | 4.479 | 6.9965 | at least -3 | dBm | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic (stretch) |
| im3_improvement_stretch: stretch: IM3 improvement at least 10 dB at typical | tt | 13.62 | 13.62 | 13.62 | at least 10 | dB | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic (stretch) |
| replica_ratio: 2.5 I(M5c)/I(M5) within 3% of 1 by .op, from ammeters on the drains of M5 (vdd_aux) and of its copy M5c (vdd_rep): M5 carries 2.5 times its copy's current when the copy sits at M5's terminal voltages | tt, ss_cold, ff_hot | 0.11748 | 0.1175 | 1.7897 | at most 3 | % | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| loop_stability: overshoot of the step responses of the two replica loops and the law's reference loop (20 % is a phase margin near 48 degrees) | tt, ss_cold, ff_hot | 1.4082 | 6.491 | 6.8891 | at most 20 | % | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| nf_ss_hot_low_supply: noise figure at ss, 1.62 V, 85 C, res and cap high, worst over 2.40 to 2.48 GHz | ss_cold; temp 85 C | 4.4501 |  | 4.4501 | at most 5 | dB | extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| model_gain: small-signal gain \|K1\| of the one-tone fit at 2.44 GHz, from the model bench, bounded by the S21 limit | tt, ss_cold, ff_hot | 11.641 | 13.27 | 13.27 | at least 9 | dB | model fitted to extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| model_settled: the transistors' two-tone IIP3 in the model bench over 100 to 150 ns against 150 to 200 ns, the window that model_iip3 reads: the biases have followed the tones | tt, ss_cold, ff_hot | 0.0003812 | 0.0008427 | 0.0014245 | at most 0.2 | dB | model fitted to extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |
| model_onetone_iip3: IIP3 at -30 dBm per tone estimated from the one-tone K1 to K9, fitted up to the level where the gain has moved 1 % (the sweep extended to -13 dBm at most), from the model bench, bounded by the IIP3 limit | tt, ss_cold, ff_hot | 3.7896 | 4.572 | 8.7746 | at least -8 | dBm | model fitted to extracted (capacitance only) lna_core, ds_out, ds_bias; schematic cgm_ref | met on the schematic |

The verdict of that run was SIGNOFF PASS. The three block configurations passed DRC, LVS and
their own rows, both planted circuit faults and both layout faults were caught, and the crossing
configuration (`signoff/lna_crossing.toml`) read 9.13 dB of IM3 improvement at ff, 27 C, 1.8 V
with resistors and capacitors high, and 9.28, 10.66 and 18.73 dB at ff, -40 C with them low at
1.62, 1.8 and 1.98 V, against the specification's 6 dB, and the model within 0.35 dB of the
transistors at ss, 1.8 V, -40 C with high passives and 0.47 dB at ff, 1.98 V, -40 C with low
passives, against its 2 dB. The power-on row
runs the supply ramp at the solver's own steps and hands its node voltages on to a 4 ps two-tone
transient (`tiltproof/handoff.py`); on the circuit of 2026-12-25 00:30 UTC it agreed within 0.01 dB
with one 4 ps run from the ramp on (`doc/failures.md`).

## Curves

S21 and S11 (left) and NF (right) against frequency at the three corners. `doc/plots.py` made both
from the runs that `doc/plots/README.md` names.

![sparam](plots/sparam.png)
![nf](plots/nf.png)

## Tracking bias against fixed gates

The comparison (`make compare`, not part of the IP) runs the two-tone pair on the circuit as
built and on the same circuit with both follower gates driven from fixed voltages equal to their
tt 27 C operating point (vg_main 1.4822 V, vg_aux 1.0379 V), as published designs bias them (run
of 2026-12-26 02:08 UTC, the three drawn blocks extracted with capacitance only, `study/compare.md`).

| condition | IM3 improvement, tracking (dB) | IM3 improvement, fixed gates (dB) | IIP3, tracking (dBm) | IIP3, fixed gates (dBm) |
|---|---|---|---|---|
| tt, -40 C | 16.83 | 4.73 | 5.66 | -0.65 |
| tt, 27 C | 13.36 | 13.50 | 4.33 | 4.39 |
| tt, 85 C | 19.86 | 7.65 | 7.38 | 1.68 |
| ss_cold | 13.66 | 3.55 | 4.10 | -1.40 |
| ff_hot | 20.20 | 3.93 | 7.16 | 0.78 |

Fixed gates match the tracking bias only where they were set, and lose 10.1 to 16.3 dB of
improvement elsewhere.

The same comparison against temperature at each process, on the model fitted with aux_en high and
low at each point (`make records`, run of 2026-12-26 10:25 UTC, `study/records.md`, the three drawn
blocks extracted with capacitance only), with the transistors' own two-tone pairs beside it:

| process, supply, passives | temp (C) | improvement, model (dB) | improvement, transistors (dB) | fixed gates, transistors (dB) |
|---|---|---|---|---|
| tt, 1.8 V, nominal | -40 / 27 / 85 | 17.4 / 13.6 / 20.4 | 16.8 / 13.4 / 19.9 | 4.7 / 13.5 / 7.7 |
| ss, 1.62 V, high | -40 / 27 / 85 | 13.1 / 22.2 / 20.2 | 13.7 / 22.3 / 25.4 | 3.5 / - / - |
| ff, 1.98 V, low | -40 / 27 / 85 | 19.7 / 8.5 / 23.6 | 18.7 / 8.4 / 20.2 | - / - / 3.9 |

On the present law the transistors' improvement over process, temperature and supply
(`make grid`, `study/grid.md`, run of 2026-12-26 02:09 UTC) is least at ff, 27 C, 1.98 V: 8.37 dB with
the low passives ff is signed off with, 7.34 dB with high passives. It is 9.17 dB at ff, -40 C,
1.62 V with low passives, and 9.16 dB at the crossing of ff with high passives at 27 C, 1.8 V, the
row of `signoff/lna_crossing.toml` (`doc/crossings.md`, run of 2026-12-26 02:08 UTC). All hold the
specification's 6 dB; the 12 dB design target is missed at 12 of the grid's 33 points
(`signoff/pending`, `doc/cancellation.md`). In the record above the model's improvement is 5.2 dB
under the transistors' at ss, 85 C, where the model's IIP3 misses too (below), and 3.4 dB above it
at ff, 85 C, where the transistors' two IM3 sides differ by 2.2 dB.

![records_temp](../study/records_temp.png)

## Production IIP3 from one tone

A production tester measures one tone. We sweep one tone at 2.44 GHz and fit the complex gain
against the incident amplitude A,

    G(A) = K1 + (3/4) K3 A^2 + (5/8) K5 A^4 + (35/64) K7 A^6 + (63/128) K9 A^8,

with complex coefficients, because after cancellation the third-order residue is not in phase
with K1 and a fit of the magnitude alone misses it. The two-tone IIP3 at the specification's
level then follows from all five. For two tones of amplitude A, the IM3 product is
(3/4) K3 A^3 + (25/8) K5 A^5 + (735/64) K7 A^7 + (1323/32) K9 A^9 and the fundamental
K1 A + (9/4) K3 A^3 + (25/4) K5 A^5 + (1225/64) K7 A^7 + (3969/64) K9 A^9. The cubic-only
intercept is A_IP3 = (2/sqrt(3)) sqrt(|K1/K3|).

The sweep runs from -36 to -17 dBm available power in ten levels; a part whose gain has not moved
1 % (0.09 dB) by -17 dBm gets further levels 1 dB apart, up to -13 dBm. The fit takes the levels up
to the first where the gain has moved 1 % (at least seven). The gain stays flat to about 0.2 % and
then bends into a knee whose level moves with corner and retune; K7 and K9 take up its onset, which
a fifth-order fit folds into K3 (up to 4 dB of error on the earlier cells, `doc/failures.md`). The
fitter is `tiltproof/onetone.py` (`python3 -m tiltproof.onetone SWEEP`), which refuses a sweep with
too few levels, levels out of order or repeated, missing or non-numeric values, or one whose gain
moves less than 0.05 dB even at -13 dBm (a cubic part above about +9 dBm IIP3).

The model bench (`python3 -m tiltproof.modelbench`, in `signoff/lna_shared.toml`) makes this sweep on the
transistors at each corner, fits it, and runs the fitted Verilog-A model and the transistors
through the same two tones at -30 dBm per tone and 2 ps steps. The module, which has no bias, is
read over 10 to 60 ns. The transistors run for 200 ns and are read over 150 to 200 ns, once the
biases have followed the tones; the row model_settled holds that read within 0.2 dB of the one
over 100 to 150 ns. From the clean-clone CI run of commit a04ffa1, 2026-12-26 19:53 to 21:20 UTC
(lna_core, ds_out and ds_bias extracted with capacitance only, cgm_ref schematic; every figure
below comes from the model bench's printed figures). At all three corners the sweep stopped at
-17 dBm; the fit took its ten levels at tt and ff_hot and nine at ss_cold, whose gain had moved
1 % by -18 dBm. K3 and K5 are the module's, held at -30 dBm per tone (below); "K1 and K3 alone"
is the cubic intercept of the fit's own K3.

| corner | K1 | K3 (V^-2) | K5 (V^-4) | one-tone IIP3, K1 to K9 (dBm) | K1 and K3 alone (dBm) | model two-tone IIP3 (dBm) | transistor two-tone IIP3 (dBm) | one-tone less transistors (dB) | model less transistors (dB) | NF at 2.44 GHz, model / transistors (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.305 + 4.419j | -10.58 + 34.42j | -2715 - 39473j | +4.57 | +2.38 | +4.55 | +4.51 | +0.07 | +0.04 | 2.91 / 2.91 |
| ss_cold | 3.022 + 2.337j | -6.89 - 21.38j | -10704 + 8181j | +3.79 | +3.39 | +3.76 | +3.73 | +0.06 | +0.03 | 3.05 / 3.05 |
| ff_hot | -0.922 + 4.195j | 7.22 + 12.21j | 653 - 32293j | +8.77 | +6.01 | +8.73 | +6.96 | +1.82 | +1.77 | 3.03 / 3.03 |

The model stays within the specification's 2 dB at the three corners; the error is largest at
ff_hot, where the transistors' lower and upper IM3 differ by 2.1 dB and a memoryless model gives
both sides equal. The rows of `signoff/lna_crossing.toml` hold it at ss, 1.8 V, -40 C with high
passives (0.35 dB) and ff, 1.98 V, -40 C with low passives (0.47 dB), in the same CI run.
Over 950 to 1000 ns of a 1 us run (`make settled`, `study/settled.toml`, run of 2026-12-26 19:30
to 21:58 UTC) the model is 0.37 dB off at ss, 1.8 V, -40 C (module +13.74, transistors +13.37 dBm)
and 1.51 dB at ss, 1.8 V, 85 C (+11.53 against +10.02 dBm), both with high passives; the last two
windows agree within 0.001 dB. Of the 33 points of `make grid-model` (`study/grid_model.md`, run of 2026-12-26
12:05 UTC, on the circuit before the auxiliary loop sensed so_r, read over 10 to 60 ns), seven
were run again on the present circuit with `signoff sim study/grid.toml model` (2026-12-26 19:31
to 21:22 UTC): tt, -40 C at 1.62, 1.8 and 1.98 V 0.17, 0.16 and 0.00 dB; ss, 27 C, high passives
at 1.8 V 1.08 dB; ss, 85 C, high passives at 1.98 V 0.69 dB; ss, 27 C, low passives at 1.62 V
0.73 dB; ff, 85 C, low passives at 1.98 V (ff_hot) 1.77 dB. At 4 ps the transistors' read at ss,
85 C with high passives moved by 6 dB from one 50 ns window to the next, so the bench's two tones
run at 2 ps (`doc/failures.md`). The transistors' 200 ns of two tones took up to 26 minutes beside other runs
(ff_hot, `signoff sim`, 2026-12-26 19:26 to 19:52 UTC); the bench was not timed alone.

![onetone](plots/onetone.png)

## Behavioural model

`model/lna.va` is a Verilog-A module for OpenVAF (`make model` writes `build/model/lna.osdi`, which
ngspice loads with `pre_osdi`). It has a noiseless input resistance rin from the matched S11, the
polynomial in the input voltage with in-phase and quadrature parts (the quadrature part as a time
derivative scaled by the carrier frequency fc), an input-referred noise source set from nf_db, and
a 50 ohm output. Nothing is fitted inside the module.

    .model lna_fit lna_ds k1r=... k1i=... k3r=... k3i=... k5r=... k5i=... rin=... rout=50 fc=2.44e9 nf_db=...
    Ndut rf_in rf_out 0 lna_fit

The model bench writes the parameters it fitted at each corner to `model_params.txt` in its run
folder, with the fit's own K3 to K9 as a comment. The module carries K1, K3 and K5; its K3 and K5
are solved so that two tones of -30 dBm give it the fundamental and IM3 of the fit's K1 to K9
(`tiltproof.onetone.module`), so its two-tone IIP3 there is the one-tone estimate (within 0.07 dB
over the 33 points of `study/grid_model.md`). With K7 and K9 dropped instead, as the module had
them before, it read 5.27 dB above the transistors at ss, 1.8 V, -40 C with high passives, where
K3 is near its null (`doc/failures.md`). The module holds near 2.44 GHz and near the tone level it
was held at; it has no memory, so it gives equal lower and upper IM3 where the transistors differ
(by 3.3 dB at ss, 1.8 V, -40 C), and it does not model the frequency response away from 2.44 GHz.

Output and IM3 against input power per tone, two tones at 2.42 and 2.44 GHz (`make records`, run
of 2026-12-26 10:25 UTC on the circuit before the auxiliary loop sensed so_r, `study/records.md`,
extraction with capacitance only): the model fitted at
each corner as lines, the transistors' own two-tone runs at tt as points. Where the two tones'
peaks stay inside the fitted range (up to about -23 dBm per tone) the model's output agrees with
the transistors' to 0.01 dB and its IM3 is 0.8 dB high at -40 dBm and 0.3 dB low at -30 dBm per
tone. At -20 dBm per tone, past the window, its IM3 is 2.2 dB low. By -10 dBm the polynomial,
extrapolated, is 18 dB above the compressing transistors, so the model must not be used for
blockers above about -23 dBm per tone.

![records_pout](../study/records_pout.png)

## Trim and enable

The auxiliary current is (4 + code) units of the temperature-law current. The nominal code 100
gives 8 units: the replica bench of the CI run above read 14.2 uA of trim current at tt, 27 C (so
about 1.78 uA a unit), 13.9 uA in the auxiliary's copy and 34.8 uA in the auxiliary, which carries
2.5 times its copy (6.2 and 15.3 uA at ss_cold, 22.6 and 57.7 uA at ff_hot). One code step is
12.5 % of the nominal current, and codes 000 to 111 span 50 % to 138 % of it. Every row of this
sheet holds at code 100 without trimming (the mismatch row at typical). Away from typical, mismatch
can take a part's IM3 improvement under 6 dB (Not met). The trim remains for such parts, for
characterisation, and for a process that moves the cancellation point further than the sign-off
corners.

With aux_en low the auxiliary follower's current and its sink are parked off and the main follower
keeps its current. The IM3 improvement rows compare the two states.

## Layout

lna_core, ds_out and ds_bias are drawn by `layout/draw.py` (klayout.db) and pass DRC (KLayout and
Magic) and LVS in their own configurations, where each is extracted with wire resistance and
judged on one row of its own. The output stage's copies sit beside their originals in ds_out, and
every path with RF or milliamps is a wide strap (`doc/paths.md`). Every LNA bench simulates the
three blocks' capacitance-only extraction with cgm_ref as schematic and the coils lumped, because
wire resistance made the two-tone pair 3.2 times as costly (one pair at tt, 2026-12-25 05:30 to 05:59 UTC, `doc/cpu.md`); `doc/wire.md` gives the LNA's figures
with wire resistance beside them.

![lna_core](../layout/lna_core.png)
![ds_out](../layout/ds_out.png)
![ds_bias](../layout/ds_bias.png)

## Not met or not built

- The two-tone figures at ss_cold and in mismatch sample 23 carry up to 1.8 dB of numerical error
  from the 4 ps step (3 ps read ss_cold's IIP3 4.80 against 5.04 dBm in `study/twotone_cost.md`,
  runs of 2026-12-25 00:21 to 02:42 UTC on the circuit before the law was raised). No row is near
  its limit there. It stands in `signoff/pending` (`doc/failures.md`).
- With the blocks' wire resistance (`doc/wire.md`, run of 2026-12-25 06:58 UTC on an earlier law,
  not rerun since), S21 reads about 1.1 dB lower and NF about 0.85 dB higher than in the table
  above (10.52 dB and 4.12 dB at worst, still inside the specification), against design targets of
  0.3 and 0.2 dB; M1's source sits 1.28 ohm from its pin against a 0.5 ohm target (`doc/paths.md`).
- The IM3 improvement holds the specification's 6 dB at every process, temperature and supply and
  at both crossings of passives against transistors (`study/grid.md`, run of 2026-12-26 02:09 UTC:
  least 7.34 dB at ff, 27 C, 1.98 V with high passives, 8.37 dB with ff's own low passives), but
  the design target of 12 dB is missed at 12 of those 33 points; `doc/cancellation.md` gives the
  causes. vg_main and vg_aux move up to 2.5 % over 1.62 to 1.98 V against a 1 % target
  (`doc/crossings.md`, run of 2026-12-26 02:08 UTC), and the auxiliary current rises 11 to 19 %
  (`study/grid.md`); a 1 ms ramp at ss, 27 C with low passives settles 8.39 us after the crossing,
  inside the 10 us row.
- Mismatch: the worst of 30 samples at tt is 7.21 dB (sample 14, clean-clone CI run of a04ffa1) on
  the core extracted with capacitance only, against an 8 dB target. Away from typical, mismatch can take a part under the specification's
  6 dB: at ff, 27 C, 1.8 V with high passives (nominal 9.16 dB) 2 of 30 samples read 5.15 and
  5.60 dB (`signoff sim study/mismatch_records.toml twotone --corner ff_rchigh`, run of 2026-12-26
  03:23 to 04:12 UTC; 13 of 30 on the previous law, `study/mismatch_records.md`). The records at
  ss_cold and ff_hot are of the previous law and have not been rerun.
- The replica ratio errs by 1.79 % at ff_hot against a 1 % target.
- The records outside CI that this datasheet cites, except `make settled`, were made before the
  auxiliary loop sensed so_r instead of so (`make grid`, `make grid-model`, `make crossings`,
  `make compare`, `make records`, `make mismatch-records`, `make wire`; runs up to 2026-12-26 13:01
  UTC) and have not been rerun; of `make grid-model`'s 33 points, seven were run again on the present
  circuit (Behavioural model, above).
