# Design failures

Each entry is a failure met while building the LNA: what was seen, its cause, and its fix.

## Input stage missed noise and gain with the planned match
Seen: with Ctot = 0.8 pF and Lg = 4.5 nH at gm1 = 40 mS, NF was 3.57 dB and the gain to the tank 8.4 dB at tt.
Cause: the planned Ctot put Re(Zin) and the input Q off the point that gm1 allows.
Fix: Ctot = Cgs + Cex = 0.52 pF, Lg = 6.8 nH (it also absorbs Cin's 9 ohm), Ls = 0.85 nH; NF 2.86 dB for the whole LNA at tt.

## Tank Q above its window
Seen: Lt = 1.5 nH with Rp = 100 ohm gave a loaded Q of 4.35, above the 3 to 4 that the MIM corners allow.
Cause: Rp / (w L) rises as L falls.
Fix: Lt = 1.7 nH, loaded Q 3.9.

## Cascode gate too low
Seen: a one-diode vcas of 1.19 V left M1 with Vds = 0.34 V at tt and 0.27 V at ss_cold, and cost 0.8 dB of gain.
Cause: the diode's Vgs is well under the 1.47 V that M1 and M2 need at ss_cold.
Fix: vcas is the supply through a 50 kohm, 1.8 pF low-pass, so M1 keeps at least 0.6 V.

## Copies that did not copy (model binning)
Seen: M3 as one 120 um device with nf = 24 carried 29.6 times the current of a single 5 um finger at the same bias, not 24; M6 (nf = 5) carried 5.8 times M6c, not 5.
Cause: the kit's models pick their bin and scale their threshold shift by the instance's total width, not the finger's.
Fix: every original that a replica copies (M3, M4, M5, M6 and their copies, the trim units) is written one instance a finger.

## Auxiliary replica off by 7 % from drain-voltage effects
Seen: I(M5)/I(M5c) = 5.38 instead of 5 at tt, from a 2.8 mV difference between s5c and so.
Cause: the two replica loops' sensing devices and their pfet current sources sat at drain voltages 0.3 V apart; in weak inversion that much drain difference moves the current by several per cent.
Fix: long pfet sources (L = 4 um) and cascoded sensing devices; then an OTA loop for the auxiliary copy (below).

## OTA offset from an unbalanced mirror
Seen: with a plain five-transistor OTA the ratio error was 19 % at tt, and after lower-Vt loads still 12 to 17 % at ss_cold and ff_hot.
Cause: the mirror's diode side sat at 0.55 V and the output at 1.07 V; the output's drain-voltage difference became an input offset of several mV.
Fix: low-Vt nfet cascodes on the pair, gated from the input level, and a cascoded low-Vt pfet load whose cascode gate comes from a diode at 80 times their current density; ratio error 0.1 % at tt, 1.4 % at ss_cold, 2.6 % at ff_hot.

## Ispec cell stuck in a low-current state after the supply ramp
Seen: the startup bench failed: vg_aux ended at 0.98 V in the transient, against 1.17 V at the operating point.
Cause: the start-up device injected current through a gate held at ib2's diode voltage. In the low state it was only weakly on, and the cell's pfets stayed subthreshold, a second stable point.
Fix: ib2 now lifts the start-up device's gate whenever a sense device on the strong-inversion node nq is off, so the kick is strong until the cell runs and off afterwards. The startup bench checks every final value against the deck's own operating point, which is how this was seen.

## Operating point of the startup bench taken at 0 V
Seen: the start-up reference read a dead reference (6e-29 A) while the transient came up.
Cause: the supply was a PWL that starts at 0 V, and the operating point uses its value at t = 0.
Fix: the supply source has a DC value of vdd for the operating point and the PWL for the transient.

## Noise temperature of the source resistor
Seen: a resistor with temp = 16.85 made 317 K of noise in .noise.
Cause: the instance temperature is not used for the resistor's noise here.
Fix: the source and the load are noiseless, and the source's 4kT0R at 290 K enters the noise-figure formula.

## No IM3 improvement from the nfet auxiliary at low main-follower overdrive
Seen: with M3 at 25 fingers (48 uA/um) the nfet auxiliary improved IM3 by under 2 dB at any current, on the whole chain and in the study.
Cause: the composite follower's cubic includes -(4/3) g2^2 terms through the baseband and second-harmonic impedance at so; an nfet auxiliary adds g2 of M3's sign, and at low overdrive M3's g2/g1 is large enough that this cross term cancels the auxiliary's own g3.
Fix: M3 at high overdrive (10 fingers at 6.2 mA): the study gives 21 dB at 60 uA and the whole LNA 21 dB at tt. The cost is follower loss (gm3 about 24 mS against the 50 ohm load).

## Main follower current moved 1.5 times over corners
Seen: with the sink mirrored from the constant-gm reference, I3 was 4.1 mA at ss_cold and 9.6 mA at ff_hot; at ff_hot the auxiliary made IM3 worse by 5 dB.
Cause: a constant-gm current follows 1/(mu R^2), and the cancellation needs M3 at a near-constant overdrive.
Fix: the sink now comes from the Ispec cell, like the auxiliary's current. I3 is 5.7, 6.2 and 6.5 mA at ss_cold, tt and ff_hot once the start-up leak below is fixed, and the improvement is 17, 21 and 10 dB.

## Start-up leak into the Ispec cell at low resistance
Seen: at ff_hot the Ispec cell ran 25 % above its value with nominal resistors, so the main follower took 9 mA.
Cause: ib2 follows 1/R^2 of the reference; with low resistors Msd could not hold ib2's node near vss, and the start-up device Mst leaked current into the cell.
Fix: Msd four times wider and shorter, Mst longer; the cell no longer depends on the resistor corner.

## OTA cascodes starved at ss_cold
Seen: with the pair's cascodes on the 1.15 V loop-cascode bias, the replica ratio fell to 0.68 at ss_cold.
Cause: the pfet followers lift the inputs by about 0.75 V when cold, so the pair's drains sat at its sources and the pair lost its gain.
Fix: low-Vt cascodes gated from the lifted input itself, so the pair keeps Vds near Vgs(N) - Vgs(K) at every corner.

## Cancellation lost at higher tank gain
Seen: raising Rp from 100 to 146 ohm (for S21 of at least 10 dB at ss_cold) cut the IM3 improvement at tt from 26 to 8 dB.
Cause: the larger swing on M5's gate moved the weak-inversion auxiliary's optimum to a lower current; the trim sweep at tt improved monotonically down to its lowest code.
Fix: a lower auxiliary current. The copy M5c carries the whole trim current (its two sink units M6c mirror the two diode units Md6 one to one) and M5 carries 2.5 times that, 31 uA at tt with code 100 (replica bench); the improvement is back to 21 dB at tt, with 17 and 10 dB at ss_cold and ff_hot.

## Mismatch moved the main follower's current
Seen: in 30 mismatch samples the supply current spread from 9 to 15 mA and 13 samples improved IM3 by less than 6 dB.
Cause: the Ispec cell's small devices (W/L of 0.5/4 and 2/2 um) set both followers' currents; their mismatch moved I3 by up to 40 %, and M3's own nonlinearity with it.
Fix: the cell's devices four to sixteen times larger in area, the replica at 1:2.5, the OTA's followers at 64 um2; the worst sample keeps 6.7 dB.

## Idle power read before the reference had settled
Seen: idle power at ss_cold read 6.5 mW against 16 mW in the operating point.
Cause: with the first reference the circuit came up about 3 us after the ramp, and the read window was 3 to 4 us.
Fix: the idle bench reads power and the output over 7 to 8 us.

## Cancelled IM3 read at the solver's floor
Seen: the same two-tone deck read the cancelled IM3 at -91.0 dBm with a 4 ps step, -88.5 dBm with 2 ps, and -98.6 dBm under the sign-off run's settings.
Cause: at ngspice's default tolerances the solver's error lay near -95 dBm, level with the residue after cancellation.
Fix: the two-tone decks set reltol = 1e-5, abstol = 1e-14 and vntol = 1e-9; step and method then change the read by under 0.01 dB (doc/floor.md).

## A more linear input stage did not fit the power
Seen: an input stage of 75 single fingers at L = 0.4 um reached +7.3 dBm of IIP3 on its own (against +1.4 dBm), but drew 8.6 mA, which took the whole LNA to 31.3 mW at tt; at 7.5 mA it fitted (29.5 mW) but needed the auxiliary's base current lowered below the trim range.
Cause: with Rp = 146 ohm the stage's IIP3 plus its gain stays near 21 dB whatever M1's size, so IIP3 costs current.
Fix: none adopted. The 4.6 mA stage stays: the auxiliary already cancels the sum of both stages' third-order products at tt, and the whole LNA meets its IIP3 row at every corner.

## Power-on read 9 dB low
Seen: the power-on bench read an IIP3 of -1.0 dBm where the two-tone bench read +8.1 dBm at tt; tones started at 6 us instead of 3 us still read +0.5 dBm.
Cause: two things. Its step of 10 ps (chosen to keep the ramp cheap): the two-tone deck run at 10 ps reads +1.0 dBm, with the cancelled IM3 17 dB high. And its tones started at 3 us, when vg_main was still 4 % under its final value (the startup bench gives 3.0 us after the 0.9 us crossing at tt); at 4 ps and 3 us it still read -0.8 dBm.
Fix: the power-on bench steps at 4 ps like the two-tone bench and starts the tones at 5 us; one run costs about 25 CPU-minutes, on one core while the other runs go on.

## Cancellation lost at 85 C with a flat auxiliary current
Seen: the IM3 improvement fell to 11.1 dB at tt, 85 C (17.6 and 21.3 dB at -40 and 27 C), while the auxiliary current stayed at 32 uA from -40 to 85 C.
Cause: the auxiliary's weak-inversion g3 per ampere falls with temperature, so the cancelling current rises with it. The sweep of study/aux_temp.py put the optimum at 26, 36 and 65 uA at -40, 27 and 85 C (tt, 1.8 V), and the Ispec cell's current does not move.
Fix: the trim units mirror a current that runs a fixed voltage under a diode (Mga, Mgx, Rg in ds_bias), 0.68 and 1.25 times its 27 C value at -40 and 85 C, set 15 % above the 27 C optimum.

## A current law that left the low-supply corner behind
Seen: the first version of that law, centred on the 27 C optimum, improved IM3 by 25.9 dB at ff_hot but by only 11.0 dB at ss_cold (17 dB before).
Cause: the optimum moves with supply as well: 41 uA at ss, -40 C, 1.62 V against 16 uA at 1.98 V (study/aux_temp.py with the locked corners and the crossings), and the law's resistor corner lowers the current at ss_cold.
Fix: the law's current raised by 15 %; the crossing at ss, 85 C, 1.62 V still wants twice the current it gets (doc/crossings.md).

## Ispec cell moved with the supply
Seen: from 1.62 to 1.98 V at ss_cold the sink current rose 11.7 % and the trim current fell 5 %, so vg_main moved 2.9 %.
Cause: the cell's pair (L = 2 um) had its drain on the pfet diode, which follows vdd, and the pfet units had no cascode.
Fix: low-voltage cascodes (vpk) on every Ispec mirror output and the pair at L = 4 um; the sink current moves 0.6 %.

## Slow Ispec cell after lengthening its pair
Seen: with the pair at L = 4 um and twice the width, vg_main took 10.3 us to settle after a 1 us ramp at tt.
Cause: 23 pF of gate on node na, charged by a 1.6 uA unit, after the start-up kick had stopped.
Fix: the pair's width back to its earlier value at L = 4 um (11 pF); 3.8 us at tt.

## Sink pushed into triode at ff_hot
Seen: lowering so_r to give the main loop's pfet source headroom at ss_cold, 1.62 V, cut the IM3 improvement at ff_hot from 25.6 to 6.6 dB.
Cause: so sat at 0.30 V at ff_hot, and the sink M4 left saturation; its drain nonlinearity adds IM3 at so that the auxiliary cannot cancel.
Fix: so_r at 0.38 V at ff_hot (Mgm 96 um, 10 uA); the main loop's pfet source still runs out of headroom at ss_cold, 1.62 V (vg_main moves 2.6 % from 1.62 to 1.98 V there).

## S21 at ss_cold with the drawn core
Seen: with lna_core and ds_out extracted, S21 at ss_cold fell from 11.4 to 9.1 dB.
Cause: the drawn wiring adds capacitance on the tank and on M1's gate, and with the MIM at its high corner the tank peaked at 2.28 GHz.
Fix: C1 from 2 x 23.5 to 2 x 22.5 um; S21 10.8, 12.2 and 11.4 dB at ss_cold, tt and ff_hot.

## Noise figure at the hot, slow, low-supply crossing
Seen: 4.92 dB at ss, 85 C, 1.62 V, res and cap high, with M1's gate resistor and the drawn core (limit 5).
Cause: low gm1 at that crossing; the gate resistor adds about 0.05 dB.
Fix: M1 at 20 % more current (its replica's source 120 uA); 4.70 dB there, 26 mW at tt.

## Device currents lost in extraction
Seen: the replica bench failed on the extracted ds_out: no device named xm5_1.
Cause: extraction renumbers devices, so @m...[id] probes only work on schematics.
Fix: M5's drains and M6's sources have pins of their own (vdd_aux, vss_aux); the bench reads I5 and I6 with ammeters and judges I5/I6.

## Power-on run with free time steps
Seen: letting the solver choose its steps (40 ps at most) during the two tones read an IM3 improvement of 4.9 dB where the 4 ps run read 20.7 dB at tt.
Cause: not separated: the solver's error at larger steps, the read's interpolation between them, or both lie above the cancelled IM3.
Fix: the ramp runs at the solver's own steps in a transient of its own, and the tones run at 4 ps in a second one that starts from the first one's node voltages (see the entry on the power-on run's length below).

## Reference current read 6 % high after start-up
Seen: the startup bench at ss_cold read the reference current 6 % above its operating point 60 us after a 1 us ramp, so the row had no figure.
Cause: a numerical current in the ammeter under the trapezoidal rule: every node voltage matched the operating point within 0.1 mV, and the diode the ammeter feeds carried the operating point's current.
Fix: the startup bench integrates with gear; the reference then reads its operating point within 0.01 %.

## Main follower's current spread in the mismatch run
Seen: with the auxiliary law in place, 30 mismatch samples at tt on the extracted core gave a worst IM3 improvement of 3.2 dB (limit 6).
Cause: the main follower's current came from one 5 um finger (Md4) and the Ispec cell's 16 um2 units; 12 % less I3 costs 7 to 11 dB (doc/mismatch.md).
Fix: Md4 as four fingers with four sources, every Ispec and trim unit at 64 um2, larger OTA follower sources and M6 units; the worst of 30 at tt is 9.2 dB on the schematic.

## Trim step kicked the auxiliary loop
Seen: after the units grew to 64 um2, the loops bench read 22 % overshoot at ss_cold (limit 20), on the schematic as on the drawing.
Cause: a trim group switched off was left open, so its unit's drain rose to vdd; switching it back on pulled 5 mV out of pgt, and the larger gate area on pgt took 1.5 us to recover.
Fix: a switched-off group's current is dumped to vss by a pfet gated by its trim pin (XSd1..3), so the unit's drain stays put; the overshoot is under 0.1 % at tt, ss_cold and ff_hot.

## Slow start-up of the Ispec cell and of the trim gate
- Seen: after a 1 us supply ramp vg_main entered its 2 % band only 6.7 us after the 1.62 V
  crossing (startup bench, tt, extracted), and vg_aux waited until about 4.5 us; the power-on run
  had to wait 5 us for its tones.
- Cause: the cell's pgs node carried 15 pF of mirror gates (Mp3, Pga, Pgf), which held the
  self-biased loop's last approach to a time constant near 3 us; pgt (12 units, 6.5 pF) slewed
  down from vdd on one 1.7 uA unit.
- Fix: the mirrors' gates moved to pgs_b, a cascoded diode (Pd, Kd) fed from four copy units
  through Nc and Nd, so the cell loads only its own units; two lvt clamps (Qb, Qt) keep pgs_b
  and pgt within one threshold of pgs while starting. Settling after the crossing, 1 us ramp,
  extracted: 1.87 us (tt), 2.86 us (ss_cold), 1.30 us (ff_hot); the worst of 30 mismatch samples
  at tt, extracted: 8.91 dB (was 9.43) (signoff sim runs of 2026-12-24).

## One-tone fit over too wide a sweep
- Seen: the model bench's first run (tt, extracted, levels -36 to -6 dBm) gave a model IIP3 of
  -4.4 dBm against the transistors' +7.8 dBm, with a 1.6 % fit residue.
- Cause: the gain stays within 0.01 dB up to -21 dBm and then falls 4.9 dB by -6 dBm; a fifth-order
  polynomial in A cannot follow that knee, and the top levels set K3 and K5.
- Fix: levels -36 to -15 dBm; the rerun gave 0.86 dB of error and a 0.013 % residue (signoff sim,
  2026-12-24).

## Model IIP3 off by 2.2 dB at ff_hot
- Seen: with levels -36 to -15 dBm the model bench missed its row at ff_hot: model +7.52 against
  transistors +5.33 dBm, 2.19 dB of error (1.53 dB at ss_cold, 0.86 dB at tt; signoff sim, extracted,
  2026-12-24).
- Cause: after cancellation the two-tone IM3 at -30 dBm is a small residue, near -90 dBm. The top
  levels, where the gain already falls 0.2 to 0.3 dB, carry seventh and higher orders that a
  fifth-order fit folds into K3 and K5. Refits of one 12-level sweep a corner (same runs) gave
  errors of 0.88, 1.64 and 2.30 dB (tt, ss_cold, ff_hot) with the top level at -15 dBm, 0.79, 0.98
  and 1.97 at -16, 0.56, 0.51 and 1.60 at -17, 0.35, 0.16 and 1.29 at -18. A memoryless model also
  cannot give the transistors' 1.8 dB between lower and upper IM3 at ff_hot, so part of the error
  stays whatever the levels.
- Fix: the sweep stops at -17 dBm, where the gain has fallen about 0.1 dB. The top at -18 dBm fitted
  better but leaves a change of 0.052 dB at tt, at the fitter's 0.05 dB floor. The level range was
  chosen on these three corners' sweeps, so the rerun below is not an independent check. Rerun with
  levels -36 to -17 dBm: 0.58, 0.47 and 1.56 dB (signoff sim, extracted, 2026-12-24 16:20 UTC).

## Power-on run too long for CI on the extracted core
- Seen: with the tones at 3 us (after the faster start-up) the power-on run on the extracted core
  still did not finish within its 45 minutes (signoff sim at tt, 2026-12-24).
- Cause: 765 000 steps of 4 ps, at about 6 ms a step for the extracted blocks with the tight
  tolerances that the cancelled IM3 needs (the two-tone deck, 15 000 steps, took 90 s alone).
- Tried: free steps up to 1 ns during the tones, on the two-tone deck of the model bench (tt,
  extracted): IIP3 read -0.62, +3.43 and +5.98 dBm at trtol 7, 1 and 0.2 against +7.78 dBm at fixed
  4 ps, and each run took longer than the fixed one (4.4 to 6.4 minutes against 1.5). The KLU
  solver: the same figures to the last printed digit, 21 % faster (71 s against 90 s), but
  ngspice 45 runs no .noise under KLU (the noise and model benches failed in a CI run with it on
  every bench), so the benches keep the default solver.
- Reference: the 4 ps run, made once outside CI with KLU (its deck has no .noise), read IIP3
  +9.29 dBm and gain 12.71 dB after 73 CPU-minutes (100 minutes of wall time beside other runs,
  2026-12-24).
- Fix: two transients handed on by state (`tiltproof/handoff.py`). `benches/ramp.sp` runs the
  ramp from 0 V with uic and no operating point, at steps of at most 10 ns, to 3 us, and writes
  its node voltages. `benches/poweron.sp` includes them as `.ic` lines and runs the tones at 4 ps
  with the two-tone tolerances. It runs without uic, so its operating point holds every node at
  its handed-on voltage and only solves the devices' internal body nodes (rbodymod) and the
  coils' currents. With uic those internal nodes would start at 0 V, which no `.ic` line can
  reach. The two-stage run read IIP3 +9.30 dBm and gain 12.71 dB, 0.01 dB from the reference, in
  about 210 CPU-s (signoff sim at tt, extracted, 2026-12-25 00:30 UTC).

## One-tone fit refused at ff and -40 C
- Seen: `make records` (2026-12-24 16:51 UTC) could not fit the model at ff, 1.98 V, -40 C with
  aux_en high: over -36 to -17 dBm the one-tone gain moved 0.50 %, under the fitter's 0.58 %
  (0.05 dB) floor, while the transistors' own two-tone pair there gave 11.1 dB of improvement and
  +3.9 dBm IIP3.
- Cause: the cancellation is near complete there, so the gain hardly compresses below -17 dBm; the
  two-tone IM3 still shows at -30 dBm per tone because two tones peak 6 dB higher.
- Fix: none yet. The fitter keeps refusing rather than returning an undetermined K3; a fit at that
  point needs one-tone levels above -17 dBm, which the fifth-order fit does not follow at the other
  corners. The datasheet and `study/records.md` list it.

## Idle power read before the biases had settled, after the handover
- Seen: with the idle bench handed on at 4 us (1 us at 50 ps after it), power read 26.54, 19.44
  and 36.74 mW at tt, ss_cold and ff_hot against 26.90, 19.71 and 36.46 mW from the one 8 us run,
  and the peak-to-peak 3e-4 to 2.4e-3 mV against 1.3e-5 to 3.0e-5 mV (signoff sim, extracted,
  2026-12-25).
- Cause: at 4 us vg_main sat 0.7 % under its final value at tt. The startup row's 2 % band is met
  by then, but the supply current still follows the last of the settling.
- Fix: the handover at 7 us, so the window is 7 to 8 us as in the one-run bench. Power then reads
  26.901, 19.710 and 36.458 mW, equal to the one-run figures in every printed digit, and the
  peak-to-peak 3.02e-5, 2.37e-5 and 1.29e-5 mV.


## Two-tone read at 4 ps not converged at ss_cold and one mismatch sample
- Seen: read from later windows of one long 4 ps run, the IIP3 at ss_cold wandered from 4.02 to
  5.32 dBm, and mismatch sample 23 read 3.61 dBm at 10 ns against 4.47 dBm from 100 ns on. Runs
  at 3 ps and 2 ps read steadily and agree within 0.012 dB (`study/twotone_cost.md`, runs of
  2026-12-25).
- Cause: at those two points the 4 ps step at reltol 1e-5 leaves a numerical error near the size
  of the cancelled residue; the 4 ps runs reject 2 to 10 steps in 600 ns, the 3 and 2 ps runs
  none. reltol 1e-6 at 4 ps reads steadily but up to 2.3 dB from 2 ps, so a steady read alone does
  not show convergence. The mechanism was not separated further.
- Fix: none adopted yet. The pair at 3 ps (with KLU) reads within 0.03 dB of 4 ps at tt, ff_hot and
  samples 10, 20 and 7, and moves ss_cold (IIP3 5.04 to 4.80 dBm, improvement 14.37 to 13.90 dB),
  sample 23 (improvement 9.62 to 11.12 dB) and sample 4 (0.20 dB). No row changes its verdict, and
  the worst mismatch sample stays sample 10 (8.91 dB, 8.92 at 3 ps). It costs 216 CPU-s a pair
  against 166 s at 4 ps; by the clean-clone run of 2026-12-25 (137 CPU-minutes in all) 33 pairs at
  3 ps would take CI to about 165 of its 180 CPU-minutes (an estimate, not run). It is not adopted
  in this change because it moves figures by more than the 0.2 dB the cheaper settings were held
  to. `signoff/pending` lists it.

## Gain, noise and the replica lost to wire resistance on the drawn core
- Seen: with lna_core extracted with wire resistance (signoff's own extraction, `parasitics = "rc"`
  on the drawn cell, the rest as signed off), S21 at tt fell from 12.73 to 8.79 dB and NF rose from
  3.22 to 5.04 dB; with all three blocks so extracted the replica ratio erred by 27, 37 and 17 % at
  tt, ss_cold and ff_hot. Capacitance-only extraction, which the sign-off used, showed none of it.
- Cause: M1's source reached the src pin on one 0.435 um met2 track (7.9 to 14.3 ohm in series
  with Ls, against Ls's own 1.3 ohm of loss). The output stage's copies sat in ds_bias, away from
  their originals, on shared 0.4 um tracks: Md4 in the middle of M4c on one vss track carrying
  2.9 mA, and in ds_out M3's 6.5 mA passed M5's and M6's taps, so the copy of a weak-inversion
  device no longer saw its original's source voltage.
- Fix: the copies and their mirror diodes moved into ds_out beside their originals on shared
  source straps (only currents cross from ds_bias), the auxiliary loop senses so at M5's source
  strips through an 11 kohm tap that carries no current, and every path with RF or milliamps is a
  wide stacked strap. Each drawn block's own configuration now extracts it with wire resistance,
  and `make wire` records the LNA's benches with it beside the sign-off's figures.

## ds_bias spacing after the copies moved out
- Seen: KLayout's psdm.1 (0.38 um) failed three times in ds_bias after the copies' rows were
  removed from its right-hand stack.
- Cause: the folded resistors' guard ring had sat above an isolated p-well row, which left 5 um;
  with that row gone it followed an ordinary row at 1.5 um, and its p+ implant came 0.34 um from
  the row's ring.
- Fix: the resistors start 0.5 um higher. DRC is clean again.

## Auxiliary loop's systematic offset at ff_hot
- Seen: on the schematic the replica ratio erred by 1.84 % at ff_hot, code 100, 1.98 % at code 000
  and 1.77 % at code 111, against 0.10 % at tt, with s5c sitting 0.82 to 0.88 mV above so_k (replica
  bench, `--at code2=0` and `--at code1=1 --at code0=1`); 0.18 to 0.21 mV the other way at
  ss_cold. At ff_hot the OTA's output vga_i sits 0.47 V under its mirror's diode side om.
- Cause: the cascoded pfet load. With vga_i low and om high, the diode side's cascode Ca runs at
  a small Vsd while Cb has plenty, so the two load halves do not carry equal currents. Shown by
  sizing runs at ff_hot, code 000 (replica bench, schematic): La and Lb at 16/8 instead of 64/8 cut the
  offset to 0.26 mV, while more Vsd across La and Lb (vpc's diode at a quarter of its W/L) raised it
  to 1.20 mV. Longer input cascodes Ka, Kb (l 4) raised it to 1.00 mV, wider ones (128/1) cut it
  to 0.53 mV, and longer load cascodes (l 4) left it at 0.85 mV.
- Fix: none adopted. The balance moves with the corner: La, Lb at 24/12 read 0.26 mV at ff_hot but
  6.0 mV and a 22.9 % ratio error at ss_cold, and 32/8 read -0.54 mV at ss_cold, so a fixed
  resizing trades one corner for the other, and a smaller load also raises its random offset in
  the mismatch row. The row (3 %) holds with about 1 % to spare at ff_hot; a cascode gate that
  follows the load's own Vsg is the next thing to try. Listed in `signoff/pending`.

## Cancellation lost after ds_out was redrawn with its copies
- Seen: with ds_out's new drawing extracted (capacitance only, everything else schematic) the IM3
  improvement at tt fell from 20.3 dB on the schematic to 11.3 dB; the three blocks extracted read
  10.9 dB (two-tone pairs at tt, `signoff sim`, 2026-12-25).
- Cause: the capacitance on so. Rerunning that pair from signoff's deck with parts of ds_out's
  extracted capacitance removed read 19.6 dB with none of it, 17.2 dB with none on so, and 12.6 dB
  with none on g3, g5 and the tank; no single neighbour of so (vss and vdd, so_r, vsink) gave more
  than 2.6 dB back. The load on so moves the second-order term of the followers' composite cubic,
  and so the auxiliary current that cancels it: the trim codes read 14.4, 19.1, 17.6, 13.8 and
  11.3 dB at 4, 5, 6, 7 and 8 units.
- Fix: the unit current is scaled by 0.74 (Mgx 17 fingers instead of 23), a compromise between the
  corners, because at ss_cold and ff_hot the cancelling current sits higher than at tt (with
  the three blocks extracted, 7, 8 and 9 units of 1.2 uA read 22.8, 18.5 and 14.7 dB at tt, 9.1,
  10.7 and 12.3 dB at ss_cold and 11.9, 14.2 and 16.6 dB at ff_hot). The two-tone pair then reads
  17.05, 11.50 and 15.21 dB at tt, ss_cold and ff_hot. ss_cold stays under the 12 dB target; how
  the cancelling current moves with process is the next piece of work, and `signoff/pending`
  lists it.

## Gain and the hot noise row lost to the redrawn core's capacitance
- Seen: after lna_core was redrawn for wire resistance, the sign-off (capacitance only) read S21
  11.88 dB at tt and 10.01 dB at ss_cold, against 12.73 and 11.44 dB before, and NF at ss, 1.62 V,
  85 C 5.46 dB, over the specification's 5 dB (`make signoff` on the working tree, 2026-12-25
  06:12 to 06:34 UTC).
- Cause: capacitance from the tank, the amplifier's output, to M1's source and gate. The src and
  tank straps ran their met3 fingers side by side across the row: src-tank 22.0 fF against 6.7 fF
  before, gate1-tank 7.1 against 1.9 fF, g1-tank 3.3 against 0.7 fF. Rerunning the ss_cold sparam
  deck with those couplings deleted from the extraction gave back 1.02 dB of S21; deleting every
  capacitance of lna_core gave back 2.35 dB, and the tank's own capacitance to its AC grounds
  0.39 dB. Moving the bottom-plate capacitance of Cc3 and Cc5 from the gates to the tank (a
  flipped MIM) would give 0.05 dB, so the coupling capacitors stay as drawn.
- Fix: the tank's via stacks sit on the upper half of each strip and its fingers cross the gate
  bands in met4, the src stacks on the lower half, with a vss line over the upper gate band
  (src-tank 3.3 fF, gate1-tank 3.3 fF, g1-tank 1.4 fF): S21 at ss_cold 10.54 dB. The noise row at
  85 C still read 5.29 dB. Deleting capacitance classes from the extraction in that noise deck
  showed the gate's own load as the rest (gate1, g1 and in to vss: 0.49 dB; gate1 and g1 to src:
  0.26 dB): the wider gate wiring had added about 28 fF to gate1, which moved the input match
  below the band. Cex went from 14 x 14 to 12 x 12 um (rerunning the extracted decks with Cex at
  14, 13, 12.5 and 12 um read S21 at tt 12.29, 12.77, 12.99 and 13.20 dB and S11 at ff_hot -19.8,
  -23.4, -20.3 and -17.9 dB). With it, NF at ss, 1.62 V, 85 C reads 4.47 dB and S21 13.24, 11.64
  and 12.61 dB at tt, ss_cold and ff_hot (`signoff sim` on the capacitance-only configuration,
  2026-12-25 about 06:55 UTC).

## IM3 improvement under 6 dB at the fast, high-passives crossing
- Seen: `make crossings` on the redrawn core (run of 2026-12-25 07:24 UTC) read 5.54 dB of IM3
  improvement at ff, 27 C, 1.8 V, resistors and capacitors high, under the specification's 6 dB,
  and 9.66 dB at ss, 27 C with low passives; every sign-off corner holds (12.15 dB at ss_cold).
  With nominal passives ff, 27 C read 8.0 dB, against 17.5 dB at tt.
- Cause: three things (`doc/cancellation.md`). The input stage's IM3, mostly M1's own g3, is 7 to
  11 dB under the auxiliary-off total at every point and nothing tracks it, so the auxiliary must be
  aimed at the total. The main follower M3 carries a fixed current on the flank of its g3, where
  g3/g1 is 2.6 times larger at ff than at tt, 27 C, so the total wants about 1.5 times the
  auxiliary current there. And the law's poly resistor gives 21 % less auxiliary current with high
  passives (22.7 against 28.9 uA).
- Fix: the law's device Mgx from 17 to 21 fingers (24 % more auxiliary current): 6.60 dB at that
  crossing, now a row of its own (`signoff/lna_crossing.toml`), and at least 7.40 dB at every
  other crossing and locked corner, at the cost of tt (13.67 against 17.51 dB). The 12 dB design
  target stays listed in `signoff/pending`.

## The LNA with wire resistance still short of the sign-off's figures
- Seen: `make wire` (run of 2026-12-25 06:58 UTC, `doc/wire.md`): with lna_core, ds_out and ds_bias
  extracted with wire resistance, S21 reads 12.16, 10.52 and 11.67 dB at tt, ss_cold and ff_hot,
  1.08, 1.12 and 0.94 dB under the capacitance-only sign-off, and NF 3.74, 4.12 and 4.03 dB, 0.80
  to 0.90 dB over it (targets 0.3 and 0.2 dB). The two-tone pair with lna_core and ds_out so
  extracted reads an IM3 improvement of 13.77, 13.27 and 30.82 dB against 17.51, 12.15 and 14.69
  dB. The replica ratio moves by at most 0.17 % and the specification's rows hold.
- Cause: in lna_core, M1's gate path (11.8 ohm from the gates to Rg1, 5.4 ohm from Rg1 to Cin,
  against the 3.9 ohm Rg1 stands for) and source (1.28 ohm), most of both in the poly, licon
  and diffusion contacts that Magic prices; in ds_out, M3's source contacts (0.37 dB of follower
  gain). The cancellation moves with the gain because the auxiliary's optimum does (see the
  redrawn ds_out), so the improvement is not a fixed offset between the two extractions.
- Fix: not yet. Rg1 still stands for the gate resistance that capacitance-only runs cannot see,
  and with wire resistance it is counted a second time, so the figures with wire resistance are
  pessimistic on the gate. Listed in `signoff/pending`.

## ds_bias's sink current low once its rails had resistance
- Seen: with ds_bias extracted with wire resistance, the sink current it sends into ds_out read
  331 uA against 370 uA with capacitance only at tt (-10.4 %), and the bias reference's own vb1
  replica M1r sat 12.9 mV over the vss pin (its bench, `signoff run signoff/ds_bias.toml`,
  2026-12-25 about 04:58 UTC).
- Cause: the rows' 0.4 um source tracks and 1.6 um rail columns. Mp3's four sources, which carry
  the sink's 0.37 mA, sat 9.2 mV under the vdd pin while the diode that sets their gate did not.
- Fix: wide source tracks on the rows whose rail carries tens of uA or more (Mp3's 3 um) and 4 um
  vdd and vss columns. The sink current then reads 358 uA (-3.1 %) and Mp3's sources 1.9 mV under
  the pin; `make wire` reads -11.2 to -13.5 uA at the three corners (`doc/wire.md`).

## The loop bench blind to the auxiliary loop
- Seen: a second review put 10 pF on s5c, which made the auxiliary loop overshoot 49 % to a fast
  step, while the row loop_stability read 0.005 %.
- Cause: the bench stepped the auxiliary loop through trim0, which reaches s5c only through Rsa and
  Csa (about 75 ns), slower than the loop itself.
- Fix: the bench pulls 1 uA more out of s5c with a 1 ns edge and reads vga_i: 1.9 % overshoot at
  tt on the schematic, 6.0 % at worst in the sign-off.

## A device rebuilt from phasors taken at the window's start
- Seen: M1 driven by sources rebuilt from its terminal voltages gave a fundamental 72 degrees off
  the circuit's, while its IM3 with every bin agreed.
- Cause: the phasors were read with the phase of the 50 ns window's first sample, not of t = 0;
  each bin then moved by its own f t0 (0.2 of a cycle at 2.42 GHz, none at 2.40 GHz).
- Fix: `study/probe.py` reads every phasor at t = 0; rebuilt with all bins, M1's current at the
  products agrees with the circuit's within 0.4 %.

## The crossing's configuration printed no improvement
- Seen: the first `signoff run` of `signoff/lna_crossing.toml` failed its row: "no line
  'im3_gain_db = number' was printed".
- Cause: its twotone bench named the deck but not the read that the sign-off's bench runs after
  it (`post = "python3 -m tiltproof.twotone ..."`).
- Fix: the same post line as `signoff/lna.toml`'s twotone bench; the row then reads 5.54 dB on
  the cells of that day, as the crossing run did. Both configurations now take the cells, their
  extraction and the twotone bench from one file, `signoff/lna_shared.toml`, so they can't part.

## One-tone fit refused at ff and -40 C, and off past the knee
- Seen: the record of 2026-12-24 refused the fit at ff, 1.98 V, -40 C (0.50 % of gain change over
  -36 to -17 dBm, under the fitter's 0.58 %). On the cells of 1e19050 (one-tone sweeps from -36 to
  -9 dBm and two-tone runs at the locked corners, the six crossings and that point, signoff sim,
  extracted, 2026-12-25) the point moved 1.36 % by -17 dBm, and the fifth-order fit over -36 to
  -17 dBm read +2.22 dBm against the transistors' two-tone +4.34 dBm; ss_rclow moved 0.46 % and
  was refused.
- Cause: the gain stays within 0.2 % up to -19 dBm and then bends into the knee (at ff -40 C 0.48 %
  at -18 dBm, 1.36 % at -17, 3.0 % at -16). Once the knee enters the window its seventh and higher
  orders fold into K3 and K5, and where it sits moves with the corner and with every retune. With
  the top fixed at -17 dBm the fifth-order fit missed by -2.13 to +1.73 dB over the ten points, with
  it at -18 dBm by up to +4.07 dB (ss_cold_hv), and at -17 dBm ss_rclow stays under the floor: no
  fixed top serves.
- Fix: a ninth-order fit (K7 and K9 in the fit and in the two-tone estimate; the fifth-order module
  keeps K1, K3 and K5) over a window that ends at the first level where the gain has moved 1 %, and
  a level plan that goes on from -17 dBm in 1 dB steps, one run each, up to -13 dBm while it has
  not. Refitted on the wide sweeps, the ninth-order fit stays within 1 dB of the two-tone IIP3 for
  any window top from 0.1 to 3 % of change, where the fifth-order fit ranged from -2.9 to +4.1 dB,
  so the level grid does not set the figure. The fitter still refuses a part that has moved less
  than 0.05 dB at -13 dBm (a cubic part above about +9 dBm IIP3). The model bench (`--fit-only`,
  same cells) then reads tt +0.23, ss_cold -0.22, ff_hot +0.87, ss_hot_lv -0.57, ff_hot_lv -0.06 (to
  -16 dBm), ff_cold_hv, which is ff -40 C, +0.18, ss_cold_hv +0.03 (to -16 dBm), ss_rclow -0.22 (to
  -15 dBm) and ff_rchigh +0.06 dB (window to -20 dBm) from the two-tone IIP3. Part of ff_hot's is
  the 1.6 dB between its lower and upper IM3, which a memoryless fit cannot give. No level is added
  at tt, ss_cold or ff_hot; a level above the plan costs about 20 CPU-s, at most four of them.

## Two-tone operating point at ss_cold found only by the transient fallback
- Seen: in the clean-clone CI run of 8b5587e (law's Mgx at 21 fingers), the two-tone pair's first
  point at ss_cold failed gmin and source stepping, and ngspice took its transient operating point;
  signoff printed a note that a node may float or be unsettled.
- Cause: not found. The deck has no separate operating point, so the first transient point is
  solved from nothing; the self-biased reference and the two replica loops leave Newton more than
  one way to go at 1.62 V and -40 C.
- Check: the state it landed in is the one the sparam bench's ordinary operating point gives at
  ss_cold in the same run: supply current 12.180 against 12.181 mA, ib1 0.815890 V in both, vg_aux
  1.16879 against 1.16877 V, and the auxiliary-off run draws 12.204 mA. The figures stand; the deck
  prints these values in every run, so a wrong state would show there.

## Mismatch samples under 6 dB at the ff crossing with high passives
- Seen: `make mismatch-records` (run of 2026-12-25 12:05 UTC, extracted, capacitance only) at ff,
  27 C, 1.8 V, resistors and capacitors high: 13 of 30 samples under 6 dB of IM3 improvement, worst
  4.74 dB (sample 20), median 6.24, nominal 6.60. ss_cold and ff_hot keep 10.94 and 10.99 dB.
- Cause: the nominal cancellation there has 0.6 dB of margin (the law's poly resistor runs high and
  ff wants more auxiliary current, `doc/cancellation.md`), and the samples spread it by -1.9 to
  +2.5 dB, as at the other corners.
- Fix: none yet; it needs the cancellation at that crossing raised toward the 12 dB target. Listed
  in `signoff/pending` (mismatch_targets, cancellation_over_process). With the law's reference from
  a Vgs (below) the nominal there is 9.16 dB and 2 of 30 samples fall under 6 dB (5.15 and 5.60 dB,
  `signoff sim study/mismatch_records.toml twotone --corner ff_rchigh`, run of 2026-12-26 03:23 to
  04:12 UTC).

## Auxiliary over-cancelling at ff, -40 C with low passives, under 1.98 V
- Seen: the crossing rows of `signoff/lna_crossing.toml` at ff, -40 C, resistors and capacitors low,
  code 100 read 2.87, 4.59 and 9.77 dB of IM3 improvement at 1.62, 1.8 and 1.98 V (run of
  2026-12-26 01:46 UTC), under the specification's 6 dB below 1.98 V. No sign-off corner or earlier
  crossing put ff at -40 C under 1.98 V with its own low passives.
- Cause: two things. The law took V0 from the Ispec current through one poly resistor, so the poly
  corner moved the auxiliary current at -40 C, 1.8 V from 22.1 uA with typical passives to 16.2 uA
  with high and 30.7 uA with low ones, and by 63 % from high to low at 27 C, while the current
  that nulls the IM3 moves 9 % (ff) to 16 % (ss) from high to low passives at 27 C. And at ff, -40 C the main follower sits near its g3 zero, so its own IM3 follows its
  Vds: with M3's drains alone moved to 1.98 V at a 1.62 V supply (schematic), the followers' own
  IM3 rose 9 dB, and the nulling current went from 17.8 to 23.3 uA over 1.62 to 1.98 V against a
  flat 30.5 to 30.8 uA. More sink current made it worse (31 uA more at 1.62 V took the nulling
  current down to 14.3 uA), so the sink's own 8 % rise with the supply was not the cause.
- Fix: V0 is now a seventh of an lvt Vgs (Mv1 in weak inversion, held by the follower Mv2 across a
  chain of seven equal res_high_po bars), so the poly corner cancels in the ratio and the Vgs's
  -0.8 mV/K gives the slope (0.54 and 1.46 times the 27 C current at -40 and 85 C, schematic). Mgx
  went to 15 fingers. Without a capacitor on lv the two-device loop oscillated at tens of MHz;
  0.05 pF overshot 48 to 80 % and 0.5 pF (Cv) leaves it under 1 %, now read by the loops bench.
  A first chain of 13 bars gave V0 too small a slope; with an svt follower the bias unit's cascode
  had 23 to 30 mV left at 1.62 V, so the unit now drives lv directly. The crossing rows now read
  9.17, 10.58 and 18.66 dB (clean-clone CI run of 5ba12c8), and `make grid` at least 7.34 dB over
  process, temperature, supply and both passives crossings (`study/grid.md`, run of 2026-12-26 02:09
  UTC). The law now rises 11 to 19 % with the supply, which V0 had offset before.

## Model IIP3 off the transistors where the auxiliary cancels deepest
- Seen: with the law's reference from an lvt Vgs, the model bench at ss, 1.8 V, -40 C, resistors
  and capacitors high read the module's two-tone IIP3 at +17.95 dBm against the transistors'
  +12.68 dBm, 5.27 dB off against the specification's 2 dB (`signoff sim signoff/lna_crossing.toml
  model --corner ss_m40`, run of 2026-12-26 10:19 UTC). At ff, 1.98 V, -40 C, low passives it read
  1.91 dB off (+4.96 against +6.87 dBm). The model bench ran only at the three sign-off corners,
  and the records at the crossings checked the one-tone estimate, not the module.
- Cause: the law deepened the cancellation there, so K3 is near its null and the ninth-order fit
  puts much of the curvature that sets the IM3 at -30 dBm per tone into K7 and K9. The fit's own
  K1 to K9 estimate read +14.37 and +7.14 dBm, within 2 dB, but the module carried the fit's K1, K3
  and K5 and dropped K7 and K9 (+17.82 and +4.99 dBm from those three alone).
- Fix: the module's K3 and K5 now hold the fit's series at the tone level: they are solved so that
  two tones of -30 dBm give the module the fundamental and IM3 of K1 to K9 (`onetone.module`), so
  K7 and K9 move into K3 and K5 instead of being dropped. The module then reads the one-tone
  estimate: 1.64 dB off at ss, 1.8 V, -40 C and 0.23 dB at ff, 1.98 V, -40 C (`make grid-model`,
  run of 2026-12-26 10:26 UTC, two tones at 4 ps). What is left at ss is memory that a memoryless module cannot give:
  the transistors' lower and upper IM3 differ by 8.3 dB (-111.5 and -103.2 dBm) and the bench
  takes the worse side.
- Seen next, in that grid: at ss, 85 C, high passives the module missed by -2.58 dB at 1.62 V and
  +4.49 dB at 1.8 V, with K7 and K9 dropped or held. Cause: the transistors' read, not the model.
  Over successive 50 ns windows of one 460 ns two-tone run at 4 ps the transistors' IIP3 went from
  +5.56 to +11.24 dBm (1.62 V) and +6.41 to +12.49 dBm (1.8 V) in a 250 ns cycle, the fundamentals'
  amplitude moving 0.04 % in steps, while the bias nodes moved smoothly. At 2 ps the same runs
  read +7.91 to +8.27 and +9.06 to +9.58 dBm with no cycle (hand runs of 2026-12-26 11:09 to 11:56
  UTC). Fix: the model bench's two-tone transient runs at 2 ps; where 4 ps was not at its floor the
  two agree within 0.02 dB (ss, 1.8 V, -40 C; ff_hot; ss, 1.8 V, 27 C). `make grid-model` at 2 ps
  (`study/grid_model.md`, run of 2026-12-26 12:05 UTC) then holds all 33 points within 1.69 dB
  (ff_hot), ss, 85 C at +0.29 and +1.56 dB. The sign-off's two-tone pair stays at 4 ps
  (twotone_step_floor in `signoff/pending`).
- Also seen: under the tones the auxiliary loop follows the rise of so (0.35 mV), and vg_aux
  creeps up by 0.64 mV over the first 250 ns at ss, 1.8 V, 85 C and is still moving. At ss, 1.8 V,
  -40 C the transistors' IIP3 reads +12.68 dBm over 10 to 60 ns and +11.34 dBm over 410 to 460 ns
  of one 2 ps run (4 ps gives the same), the lower IM3 falling to -121 dBm and the upper rising to
  -100.5 dBm. The bench reads the first window, where the module is 1.64 dB off; against the later
  one it is 2.98 dB off, and the settled figure was not run (model_iip3_settled in
  `signoff/pending`).

## Model IIP3 off the settled transistors at ss, -40 C
- Seen: the model bench read the transistors' two tones over 10 to 60 ns from the operating
  point. Run to 1 us at ss, 1.8 V, -40 C with high passives (the bench's decks at 3 ps by hand,
  2026-12-26 18:13 to 19:04 UTC), their IIP3 read +12.68 dBm over 10 to 60 ns, +11.98 over 300 to
  350 ns and +11.27 over 950 to 1000 ns, 3.05 dB under the module's +14.32 dBm; the lower IM3 fell
  to -119.0 dBm and the upper rose to -100.4 dBm, and vg_aux rose by 0.91 mV over the run.
- Cause: under the tones so's mean rises about 1 mV above its quiet level (M3's square law at a
  fixed sink current). The auxiliary loop held s5c at so as tapped at M5's sources, so vga_i rose
  within 100 ns and vg_aux followed through its gate filter for a microsecond: the auxiliary's DC
  current was held while its response at the 20 MHz beat was not. A memoryless module fitted from
  one-tone runs read from 6 ns cannot give that. Design review V5 had named the 1 mV.
- Fix: the loop's OTA senses so_r, where the main replica loop holds M3's copy at so's quiet level
  and no signal reaches; the tap Rks and Cks are gone. Read at M3c's end of its strap, so_r sat 0.8
  to 0.9 mV above M5's sources with ds_out's wire resistance (copies_ratio 3.56 % at ff_hot), so
  the so_r pin sits at the strap's far end (`doc/paths.md`). The same decks on the new sense: +13.14
  dBm over 10 to 60 ns and +13.24 dBm over 950 to 1000 ns, vg_aux within 0.08 mV, IM3 -108.7 and
  -104.3 dBm. The model bench now reads the transistors over 150 to 200 ns and rows hold its last
  two windows within 0.2 dB. A cheaper read, the tones settled at 10 or 20 ps and handed on by
  state to a 2 ps run, read +10.1 to +10.5 dBm against the fine run's +11.27 dBm and its biases
  moved after the handover (hand runs of 2026-12-26 18:15 to 18:46 UTC), so it was not kept.
  `make settled` holds the model to the 950 to 1000 ns read: 0.37 dB
  at ss, 1.8 V, -40 C and 1.51 dB at ss, 1.8 V, 85 C, high passives (run of 2026-12-26 19:30 to
  21:58 UTC), where the old circuit was 3.05 dB off at -40 C by the hand run above. In the
  clean-clone CI run of a04ffa1 (2026-12-26 19:53 to 21:20 UTC) the model reads 0.04, 0.03 and
  1.77 dB off at tt, ss_cold and ff_hot, 0.35 dB at ss, 1.8 V, -40 C and 0.47 dB at ff, 1.98 V,
  -40 C, the two windows within 0.01 dB everywhere. Sensing so_r brings M3 against M3c into the
  auxiliary's sense error; the worst of 30 mismatch samples at tt reads 7.21 dB against 7.98 dB
  before, still above the specification's 6 dB.
