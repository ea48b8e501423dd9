Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given
only the requirements and the plan. They worked cases through by hand and reported faults that
they could show. A second reading of the plan and the specification added three cases (C1 to C3).
Later reviews, of the landed circuit (A, H), of the drawn core (W, P, T) and of the second
revision of the architecture (V, and X from one more reviewer given the specification and the
revision as built), are in the same table.
The table keeps each failing case, what was done about it, and the test or run that now covers it.
Figures quoted here come from the sign-off run whose table is in README.md, unless a study is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - An nfet weak-inversion auxiliary on the shared node ``so`` gains only 2 to 3 dB of IM3,
       because it adds second-order current of the main follower's sign and the composite cubic
       a3 = g3 - (4/3) g2^2 [...] barely moves.
     - serious
     - Confirmed on the whole chain while M3 ran at low overdrive (25 fingers, 48 uA/um): the
       nfet auxiliary gave under 2 dB. The cross term scales with M3's g2/g1, so M3 now runs at
       high overdrive (10 fingers at 6.2 mA), where the same nfet auxiliary gives 21 dB at tt in the whole LNA.
       The pfet auxiliary of the plan was studied too and dropped (C1).
     - ``study/aux_type.py`` and its plot; rows im3_improvement, im3_improvement_mismatch
   * - R2
     - A diode-connected copy of M5 sits at Vds = Vgs while M5 sits near the supply; DIBL at
       L = 0.15 um makes I5 about 1.85 times the copy's scaled current.
     - serious
     - The copy M5c has its drain on vdd like M5, its gate on the same filtered node, and its
       source held at the replica of ``so`` by an OTA loop; the loop's inputs are lifted by
       matched pfet followers. The bench reads I5/I6 with ammeters on M5's and M6's own pins, since
       extraction renames devices: 0.12 % at tt and 1.79 % at ff_hot (clean-clone CI run). The planted
       fault aux_copy_diode, the copy wired as a diode, is caught by this row.
     - row replica_ratio (bench replica, .op, every corner)
   * - R3
     - S21 lands at 8.8 to 10 dB, not 12, once body effect and the coupling divider are counted.
     - serious
     - M3 sits in an isolated p-well tied to ``so`` (no body effect). The high-overdrive M3 that
       R1 needs costs follower gain, so S21 is the tightest row; see the closing figures.
     - row s21 at three corners
   * - R4
     - A high-Q tank detunes by about 5 % over the MIM corners and loses 2.5 to 3.7 dB.
     - serious
     - Low-Q tank: Lt 1.7 nH, Rp about 100 ohm, loaded Q 3.9.
     - row s21 at ss_cold and ff_hot
   * - R5
     - The replica's offset adds to M5's, so the worst of 30 samples can lose the improvement.
     - serious
     - Output-stage replica at 1:2.5, one instance a finger, drains matched; the Ispec cell's
       devices were enlarged after a first mismatch run moved the main follower's current by
       up to 40 %. The worst of 30 samples at tt keeps 7.21 dB.
     - row im3_improvement_mismatch (30 samples)
   * - R6
     - With VDD ending at exactly 1.62 V, a measured crossing may never fire.
     - serious
     - The crossing is computed from the source's own parameters; the final value is the mean of
       the last 5 us; a missing waveform or window fails the read.
     - row startup; tests/test_settle.py
   * - R7
     - A plain beta multiplier moves 4 to 10 % between 1.62 and 1.98 V, so the 1 ms ramp settles late.
     - serious
     - Cascoded mirrors in cgm_ref; the follower gate biases come from replica loops, not from
       the supply.
     - row startup with tramp = 1 ms at every corner
   * - R8
     - CI time over 120 minutes on two cores.
     - serious
     - The power-on and idle benches run the ramp at the solver's own steps and hand its state on
       to their fixed-step window; the two-tone pair runs under KLU without separate operating
       points. The clean-clone CI run of 18e6ace took 137 CPU-minutes and 21 minutes on eight
       cores; the table is in ``doc/cpu.md``.
     - CI wall time and CPU (``doc/cpu.md``)
   * - R9
     - Unequal coupling ratios make M5's drive larger than M3's.
     - minor
     - Cc5 equals Cc3 (2 pF); the residual difference only moves the optimum current, which the
       trim covers.
     - twotone at tt
   * - C1
     - A pfet auxiliary needs its gate below vss at ss_cold (``so`` near 0.45 V, Vsg near 0.9 V).
     - serious
     - Confirmed by the study: the pfet's best point wants vg_aux = -0.28 V at tt. With its source
       on its own node, coupled to ``so`` by 10 pF, it gains nothing. The nfet auxiliary was chosen.
     - ``study/aux_type.py``
   * - C2
     - A start-up circuit that never fires leaves flat bias nodes, which read as settled.
     - serious
     - The startup bench runs its own operating point first and fails unless each final value lies
       within 2 % of it, and unless the reference current is alive. This check caught a real
       fault: the Ispec cell came up in a low-current state (``doc/failures.md``).
     - row startup; tests/test_settle.py
   * - C3
     - A real gain fit misses the quadrature part of the residual IM3 after cancellation.
     - serious
     - The fitter fits complex K1 to K9 to the fundamental's amplitude and phase, and the
       Verilog-A model has a quadrature path (a time derivative scaled by the carrier).
     - tests/test_onetone.py (K3 in quadrature with K1); tests/test_model.py (quadrature sign)
   * - A1
     - The kit's MOS cards have rgatemod = 0, so M1 has no gate resistance in any run; 11 ohm of
       one-end-contacted fingers gives NF 5.04 dB at ss, 1.62 V, 85 C, res and cap high.
     - serious
     - M1's fingers are contacted at both ends in the drawing, and Rg1, a res_generic_po bar of
       3.4 ohm (4.0 ohm at res high) sized from the drawn fingers, sits in series with M1's gate in
       lna_core, so schematic and extracted runs count it. The bar itself is drawn too, so the
       drawn gate carries about twice what the runs count (about 0.05 dB of NF). M1 runs at 20 % more
       current for noise at that crossing: 4.87 dB there with all three blocks extracted
       (``doc/crossings.md``), against the specification's 5 dB and a design target of 4.5 dB.
     - row nf_ss_hot_low_supply (noise bench, ss_cold's process, supply and passives at 85 C)
   * - A2
     - The startup bench wired the coils at 4.5, 0.9 and 1.5 nH, not lna_top's 6.8, 0.85 and 1.7 nH.
     - minor
     - One definition of the coils, the subcircuit ``lna_coils`` in lna_top.spice, used by lna_top
       and by every bench that wires the blocks by hand (startup, loops, replica).
     - startup bench
   * - A3
     - A design note said that the auxiliary's copy runs at half the trim current.
     - minor
     - The note was wrong and is corrected in ``doc/failures.md``: the copy carries the whole trim
       current (two sink units against two diode units) and M5 2.5 times that.
     - replica bench
   * - A4
     - lna_core's comment said the MIM top plate is kept off g1 and tank.
     - minor
     - Reworded before the drawing: the top plates (c0, met4) are on g1 and tank, the met3 bottom
       plates on in, src and vdd, as drawn.
     - extracted sparam and noise
   * - A5
     - The loops bench read overshoot with the wrong sign for a falling step, which a max() hid.
     - minor
     - Each loop's overshoot is the excursion past the final value in the step's own direction over
       the step's size; a falling copy of the steps read 4.0 % on a 5.3 mV step.
     - row loop_stability
   * - H1
     - At 85 C the tracking bias cancelled less than fixed gates (11.1 against 12.9 dB at tt).
     - serious
     - ``study/aux_temp.py`` measured the cancelling auxiliary current at -40, 27 and 85 C at tt, ss
       and ff: at tt 26, 36 and 65 uA, against a flat 32 uA from the bias. The trim units now mirror
       a current that runs a fixed voltage under a diode, rising with temperature (0.7 and 1.25 times its 27 C value at -40 and 85 C). ``make compare``
       (extracted, 05:33): 16.2, 17.5 and 18.2 dB at tt -40, 27 and 85 C, 14.8 dB at ss_cold and
       ff_hot, against 4.0, 17.6, 10.4, 4.3 and 4.7 dB with the gates fixed at their tt 27 C voltages.
     - ``make compare``; rows im3_improvement, im3_improvement_mismatch; ``doc/crossings.md``
   * - H2
     - At ss_cold vg_main moved 2.9 % and vg_aux 2.2 % from 1.62 to 1.98 V, so a 1 ms ramp
       ending at 1.98 V settled late.
     - serious
     - Partly mended. The Ispec mirrors are cascoded and its pair lengthened, so the sink current
       moves 0.6 % (it moved 11.7 %). The rest is the main loop's pfet source, which leaves
       saturation at ss_cold, 1.62 V, because vg_main must sit within 0.05 V of vdd there; a lower
       so_r gives it room but pushes the sink M4 into triode at ff_hot and cost 19 dB of IM3
       improvement there (``doc/failures.md``). At ss, -40 C, 1.98 V vg_main now moves 2.32 % and
       vg_aux 2.04 %, and at ss, 27 C with low passives vg_aux 2.46 % (``doc/crossings.md``, run
       of 2026-12-26 02:08 UTC), over the 1 % target (``signoff/pending``, bias_supply_movement);
       a 1 ms ramp settles 4.58 us after the crossing there and 8.39 us at ss, 27 C with low
       passives, and the startup row holds at every crossing.
     - replica bench supply sweep; startup at the crossings (``doc/crossings.md``)
   * - P1
     - At ff, 1.8 V, 27 C the IM3 improvement is 9.0 dB (6.6 with high passives): the followers'
       own IM3 is cancelled there, but the input stage's, about 10 dB under the auxiliary-off total
       and in phase with it, is tracked by nothing.
     - serious
     - The split at nine points (``doc/cancellation.md``) shows the input stage's part 7 to 11 dB
       under the total at every point, so every improvement above that comes from the auxiliary
       aimed at the total; M1's own g3 is 82 to 88 % of the stage's nonlinear current, and the
       followers' load on the tank is not it. What moves with process is the main follower (M3 at
       a fixed current on the flank of its g3: g3/g1 four times larger at ff than at ss). The
       law's reference no longer follows the poly corner (P2): ``make grid`` reads at least 7.34 dB
       over process, temperature, supply and both passives crossings, and the 12 dB target is
       missed at 12 of its 33 points (``signoff/pending``). The mismatch records predate P2.
     - row im3_improvement_ff_rchigh (``signoff/lna_crossing.toml``); ``make split``; ``make probe``;
       ``make grid``; ``make mismatch-records`` (``study/mismatch_records.md``)
   * - P2
     - ff, -40 C, low passives, 1.62 V: the auxiliary over-cancelled, 2.87 dB of IM3 improvement.
     - serious
     - V0 is now a seventh of an lvt Vgs across equal poly bars, free of the poly corner: 9.17 dB.
     - row im3_improvement_ff_cold; ``make grid``
   * - P3
     - ss, 1.8 V, -40 C: with K3 near its null, the module dropped K7 and K9 and read 5.27 dB
       above the transistors.
     - serious
     - K3 and K5 hold K1 to K9 at -30 dBm: 1.64 dB.
     - rows model_iip3_ss_m40, model_iip3_ff_cold
   * - T1
     - The power-on run needed about 73 CPU-minutes at 4 ps from the ramp on and could not finish
       in its 45 minutes, so function_poweron had no figure and CI took about 80 minutes; the idle
       bench spent 775 to 975 s a corner at 50 ps steps to read one power.
     - serious
     - Two transients handed on by state (``tiltproof/handoff.py``): ``benches/ramp.sp`` from 0 V
       with no operating point at steps of at most 10 ns, then ``benches/poweron.sp`` at 4 ps from
       its node voltages at 3 us, whose operating point only fills in the devices' internal body
       nodes and the coils' currents. It reads +9.30 dBm against +9.29 dBm from one 4 ps run from
       the ramp on, in 182 CPU-s. The idle bench hands on at 7 us and reads power and peak-to-peak
       as the 8 us run did (``study/bench_cost.md``).
     - row function_poweron in the clean-clone CI run of 18e6ace (met, +9.30 dBm); ``doc/cpu.md``;
       tests/test_handoff.py

   * - W1
     - M1's source (4.6 mA and the RF current) reached the src pin on one 0.435 um met2 track,
       7.9 to 14.3 ohm in series with Ls. With lna_core extracted with wire resistance S21 at tt
       read 8.79 dB and NF 5.04 dB, against 12.73 and 3.22 dB with capacitance only.
     - serious
     - lna_core redrawn with src and tank on met3 and met4 straps across the row (src pin at
       mid-row), every cut a contact of its own, and Rg1 with wide heads (``doc/paths.md``): src
       1.28 ohm from M1's sources to the pin, of which about 0.9 ohm is the diffusion licons; the
       0.5 ohm asked for is not met and ``signoff/pending`` lists it. lna_core's own configuration
       extracts it with wire resistance; its row core_nf reads 3.19, 2.89 and 3.61 dB at tt,
       ss_cold and ff_hot (limit 5). The planted fault m1_source_strap (the strap cut back to one
       minimum-width met2 track) reads 4.51 to 5.47 dB and fails it at ff_hot. The wider gate
       wiring added about 50 fF to M1's gate, which put the input match under the band; Cex went
       from 14 x 14 to 12 x 12 um (``doc/failures.md``).
     - row core_nf of ``signoff/lna_core.toml``; fault m1_source_strap; ``make wire``
   * - W2
     - The output stage's copies sat in ds_bias, away from their originals, on shared 0.4 um
       tracks: with all three blocks extracted with wire resistance the replica ratio erred by 27,
       37 and 17 % at tt, ss_cold and ff_hot.
     - serious
     - M3c, M4c, M5c and M6c moved into ds_out beside M3, M4, M5 and M6, with the mirror diodes
       Md4 and Md6 on the same source straps; only the sink's 0.37 mA and the trim current cross
       from ds_bias. The auxiliary loop senses so at M5's source strips through an 11 kohm tap.
       ds_out's own row copies_ratio (wire resistance) reads 0.13, 1.71 and 1.49 %, the schematic
       0.10, 1.91 and 1.45 %; vss drop 0.47 mV from the pin to the farthest M4 strip (budget 1 mV)
       and every M4 and M4c strip within 0.07 mV of Md4 (budget 0.5 mV).
     - row copies_ratio of ``signoff/ds_out.toml``; row replica_ratio; ``make wire``
   * - V1
     - Degenerating M4 and its mirror to shrug off ground drops takes the degeneration off M4's
       Vds, which the main loop has no headroom to give back at ss, 1.62 V, -40 C.
     - serious
     - No degeneration. Md4 and Md6 sit in ds_out on the source straps of M4, M4c and of M6, M6c,
       and ds_out's vss has a drop budget (W2).
     - rows replica_ratio, copies_ratio and startup (1 ms ramp)
   * - V2
     - Holding the input stage's IM3 20 dB under the followers' at ff by current alone needs 40 to
       49 mW, and a law aimed at the total is not monotonic in temperature at ff.
     - serious
     - Confirmed by the split's residues: the current that nulls the total goes 15 / 45 / 48 uA at
       ff -40 / 27 / 85 C against 22 / 29 / 65 uA at tt. The mechanism is in ``doc/cancellation.md``
       (P1). Tried and not kept: M1 at 17 % less current, M1 twice as wide, an auxiliary nfet at
       the input (at most 5 dB off the input stage's IM3). The crossing is a binding row.
     - row im3_improvement_ff_rchigh; ``make split``; listed in ``signoff/pending``
   * - V3
     - With M6c moved beside M6 on one strap, an ammeter on M6's return reads I6 + I6c and the row
       reports 28.6 %; with separate returns a few mV between them fails the row.
     - serious
     - The row now measures the copy against its original directly: 2.5 I(M5c)/I(M5) from
       ammeters on M5's drains (vdd_aux) and M5c's drains (vdd_rep), both pins of ds_out. M6, M6c
       and Md6 share one vss strap. The bench also reads the sink's and the trim's currents into
       ds_out.
     - row replica_ratio; row copies_ratio
   * - V4
     - With wire resistance on the blocks the two-tone row alone could take about 110 minutes on
       eight cores.
     - serious
     - The LNA's benches keep capacitance-only extraction: with lna_core and ds_out extracted with
       wire resistance one pair costs 3.2 times as much (``doc/cpu.md``). Each block's own
       configuration carries its wire resistance, and ``make wire`` records the rest.
     - ``doc/cpu.md``; CI's wall and CPU time
   * - V5
     - Sensing so carries its rise under the tones into the auxiliary gate for a microsecond:
       IIP3 3 dB under the model.
     - serious
     - The OTA senses so_r, M3's copy, which carries no signal (``doc/failures.md``).
     - model bench; ``make settled``
   * - X1
     - At ff_hot the auxiliary loop's OTA sits 0.82 to 0.88 mV off (s5c above so_r) on the
       schematic, so the replica ratio errs by 1.84 % at code 100 and 1.98 % at code 000; 0.5 mV
       more of sense error would fail the 3 % row at code 000.
     - serious
     - Cause found (the load's cascode on the diode side runs at a small Vsd when vga_i sits low)
       and no fixed resizing holds at both ss_cold and ff_hot (``doc/failures.md``). so_r and
       s5c are read within 0.21 mV of M5's sources (``doc/paths.md``), and the record runs the
       replica at codes 000 and 111 with wire resistance. ``signoff/pending`` lists the 1 % target.
     - ``make wire`` (replica at codes 000, 100, 111); listed in ``signoff/pending``
   * - X2
     - s5c carries M5c's current to M6c, so a sense of it taken where M6c's current flows adds
       that path's drop to the loop's offset: 20 ohm there read 3.10 % at ff_hot, code 111.
     - serious
     - s5c is drawn as a short strap from M5c's source strips to M6c's drains with the pin on it.
       On ds_out's extraction with wire resistance, at the operating point of its bench (then ``benches/copies.sp``, now merged into ``benches/output_stage.sp``) at tt,
       s5c's mesh spans -0.27 to +0.16 mV about the pin (``tools/drops.py``), worth at most 0.5 %
       of M5c's current, and copies_ratio reads 0.14 % against 0.10 % on the schematic. Not
       drawn as a separate sense line.
     - row copies_ratio; ``make wire`` at codes 000 and 111
   * - X3
     - vdd_aux and vdd_rep join only in lna_top, so no extraction shows a difference between the
       two drain rails; about 15 mV between them fails the row.
     - minor
     - Both rails carry only M5's and M5c's currents (37 and 15 uA at tt) on straps of their own
       to their pins: on the extraction the drains sit within 0.13 and 0.09 mV of their pins at tt
       (``tools/drops.py`` on that bench). In lna_top they join vdd; they are not drawn as one
       net, so that the row reads both currents.
     - row copies_ratio; the rails' drops read from its run
   * - X4
     - The loops bench stepped the auxiliary loop through the trim, which reaches s5c only
       through Rsa and Csa (about 75 ns), slower than the loop: 10 pF put on s5c overshot 49 %
       while the row read 0.005 %.
     - minor
     - The bench now steps 1 uA out of s5c (7 % of M5c's current) with a 1 ns edge and reads vga_i;
       the schematic reads 1.9 % overshoot at tt.
     - row loop_stability
