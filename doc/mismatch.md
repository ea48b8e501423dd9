# Mismatch budget of the IM3 improvement

The row im3_improvement_mismatch asks for at least 6 dB of IM3 improvement in each of 30 fixed-seed
mismatch samples at tt; the design target is 10 dB. README's sign-off run gives 6.72 to 23.76 dB,
worst at sample 19. This note splits the spread of the two follower currents into device groups, turns
it into dB, and checks a resizing against 30-sample runs. The script is `study/mismatch.py`, and
`study/mismatch.toml` runs the cells through signoff. The resizing of variant B, tried first in a
copy of the cells (study/mismatch_sized, since removed), is now the design in cells/. Every
run below is of 2026-12-24; times are UTC.

## Summary

- The improvement depends on the main follower's current I3 as much as on the auxiliary's I5: 12 %
  less I3 costs 7 to 11 dB, 12 % less I5 about 3 dB. The worst samples are the low-I3 ones.
- I3 is set by one 5 um finger, Md4, and by the Ispec cell. These two groups decide the worst of 30.
  The OTA's follower current sources Pb1/Pb2 dominate the spread of I5 (11 %) but cost little in dB.
- The budget predicts the 30-sample runs: on the same circuit state it gives 5.9 dB for the worst of
  30 (10 to 90 % of draws: 4.0 to 7.8) where the samples give 6.12 dB; after resizing, 9.7 dB (8.1 to
  11.3) where they give 8.09 dB, at the low edge: the curve is 1 to 2 dB optimistic there.
- Resizing Md4 (4 fingers), the Ispec mirror units (4 times the area) and three small groups raised
  the worst of 30 from 6.12 to 8.09 dB at the nominal trim code, and to 9.93 dB with the trim code at
  110 (one sample of 30 under 10 dB; predicted 12.2 dB). 10 dB with margin needs that code and about
  twice the area again on Md4, M4/M4c and the Ispec mirror.
- Since the tank retune of 03:50 (C1 from 23.5 to 22.5 um) the optimum auxiliary current sits about
  25 % above the nominal code's: code 100 gives 16.1 dB, code 110 21.4 dB, code 111 22.4 dB at tt.
- On the now state (temperature law of the auxiliary current, drawn blocks) the present circuit gives
  8.49 dB for the worst of 30 and the copy with this sizing 9.23 dB (schematics). There the worst
  samples have high I3, and the base curve no longer predicts them: its two-tone points need taking
  again.

## Circuit states

Other blocks changed while this study ran, so each figure names its state.

| state | cells | used for |
|---|---|---|
| early | cells/ of 03:20 to 03:50: HEAD ds_bias and cgm_ref, ds_out with drawn-strip ad/as, lna_core with Rg1 and C1 = 23.5 um | ss_cold and ff_hot 30-sample runs, first two-tone points |
| base | as early, with lna_core's C1 = 22.5 um and no wire loads (03:50); snapshot in build/mismatch/base (not committed): HEAD ds_bias, cgm_ref, ind_q10, ds_out of 03:29, lna_core of 03:50, lna_top of 03:21 | budget, second two-tone points, variants A and B, the base 30 samples |
| now | cells/ of 04:09 to 05:00: ds_bias with the temperature law of the auxiliary current (Mga, Mgx, Pt1) and cascoded Ispec mirrors, ds_out with pins vdd_aux and vss_aux; signoff/lna.toml simulates lna_core and ds_out drawn | present-circuit tt run, the copy in study/mismatch_sized |

DC currents do not depend on C1, so the budget holds for early and base alike.

## Method

- **Sensitivity.** A temporary copy of the cells gets a 0 V source in series with the gate of one
  device of each set of identical parallel devices (they move every output alike). One ngspice run of
  the whole LNA at tt steps each source to +1 mV and -1 mV and reads, by .op at reltol 1e-7, I5 (sum
  over M5's 20 fingers), I3 (over M3's 10) and vg_aux - v(so).
- **Sigma.** The kit's delvto expression (`continuous/models_fet.spice`, with `sw_mm_vth0_*` from
  `models_global.spice`) evaluated with MC_MM_SWITCH = 1 and mismatch_factor = 1, as the `*_mm`
  sections set them: sigma = A / sqrt(W L), A = 3.356 mV um for nfet_01v8 (times the card's W and L
  factors, 1.54 at 5/0.15), 5.856 pfet_01v8, 5.456 nfet_01v8_lvt, 10.89 pfet_01v8_lvt. W is the
  instance's total width: fingers of one instance (nf) share one draw.
- **Share.** Sensitivity times sigma, in quadrature over the group's devices.
- **dB.** Two-tone runs of the whole LNA at tt (benches/twotone.sp, written out with its trim pins
  set) move I5 by the trim code, I3 alone by a gate offset on Md4, and I5 above the trim range by an
  offset on the OTA input Na. The IM3 left after cancellation, as a power ratio, is fitted as a
  quadratic in x5 = ln(I5/I5nom) and x3 = ln(I3/I3nom): the residue is near linear in both. Sets of 30
  Gaussian (x5, x3) samples with the budget's covariance give the worst of 30; we quote the median over
  4000 sets and its 10 to 90 % range.

## Sigma check

One device alone, with the kit's tt_mm section and `.option seed=N` as signoff's header draws a
sample, against the same device with the switch off (`python3 study/mismatch.py --sigma-check`, 03:26):

| device | kit sigma, mV | seeds | spread of the shift / kit sigma |
|---|---|---|---|
| nfet_01v8 5/0.15 | 5.985 | 200 | 1.036 |
| nfet_01v8 2/0.5 | 4.312 | 40 | 1.140 |
| pfet_01v8 4/4 | 1.464 | 40 | 1.142 |
| pfet_01v8_lvt 16/4 | 1.361 | 40 | 1.142 |
| nfet_01v8_lvt 64/1 | 0.682 | 40 | 1.140 |

A seed draws the same unit Gaussian for any lone device (the draws agree within 1.4 %), so the four
40-seed rows are one set of draws, high by chance; 200 seeds give 1.036, inside the 5 % that 200 draws
allow. The samples' own spread agrees: by .op on signoff's 30 sample decks at tt (`--samples DIR
--samples-at tt` on the ss_cold run, 03:39), ln I5 spreads by 17.2 %, ln I3 by 7.0 %, vg_aux - v(so) by
7.35 mV, against 19.1 %, 8.0 % and 7.96 mV below (30 samples leave 13 %).

## Budget at tt, base state

`python3 study/mismatch.py --predict --points build/mismatch/points_base.csv --base build/mismatch/base`
(04:56). Sigma of ln I5 and ln I3 in %, of vg_aux - v(so) in mV; the last column is the predicted
worst of 30 with that group's mismatch removed (5.91 dB with all of it).

| group | devices | ln I5, % | ln I3, % | vg_aux - v(so), mV | worst of 30 without it, dB |
|---|---|---|---|---|---|
| M5 / M5c | 28 | 5.54 | 0.03 | 2.06 | 5.97 |
| M3 / M3c | 14 | 7.63 | 0.17 | 2.89 | 5.99 |
| M4 / M4c / Md4 | 113 | 7.41 | 6.05 | 2.81 | 7.56 |
| M6 / M6c / Md6 | 9 | 6.01 | 0.02 | 2.64 | 5.98 |
| OTA pair Na/Nb | 2 | 1.78 | 0.01 | 0.78 | 5.92 |
| OTA followers Pf1/Pf2 | 2 | 4.96 | 0.02 | 2.18 | 5.96 |
| OTA follower sources Pb1/Pb2 | 2 | 11.38 | 0.05 | 5.01 | 6.13 |
| OTA load La/Lb | 2 | 1.38 | 0.01 | 0.61 | 5.91 |
| OTA cascodes Ka/Kb, Ca/Cb | 4 | 0.36 | 0.00 | 0.16 | 5.91 |
| OTA tail and cascode bias | 3 | 0.01 | 0.00 | 0.00 | 5.91 |
| main loop Mgm, Kgm, Mp4 | 3 | 0.01 | 0.03 | 0.12 | 5.91 |
| Ispec cell | 9 | 5.08 | 5.29 | 2.21 | 7.64 |
| trim units Pu*, switches | 16 | 0.44 | 0.00 | 0.19 | 5.91 |
| sink source Mp3 | 1 | 0.00 | 0.34 | 0.00 | 5.91 |
| reference mirrors | 5 | 0.01 | 0.06 | 0.20 | 5.91 |
| vb1 replica Mp1, M1r | 2 | 0.00 | 0.00 | 0.00 | 5.91 |
| pin inverters, parking | 11 | 0.00 | 0.00 | 0.00 | 5.91 |
| beta multiplier (cgm_ref) | 21 | 0.01 | 0.06 | 0.22 | 5.91 |
| total | | 19.11 | 8.05 | 7.96 | |

How the dominant groups act:

- **Md4** (one M4 finger, 5.1 mV) alone sets vsink for M4's 80 fingers: 6.0 % of I3. M4c hangs on the
  same vsink, so I5 does not see it.
- **Ispec cell**: Pb, the diode of the pgs mirror, 4.4 %; Pq 1.8 %, Pa 1.4 %, Ma 0.9 %. It moves I5 and
  I3 together, and the optimum I5 rises when I3 falls, so the common move hurts too.
- **M4 / M4c** and **M3 / M3c** (7.4 and 7.6 % of I5): an error of the replica current becomes a Vgs
  difference between M3 and M3c at M3's high overdrive, and so - so_r moves vg_aux - v(so), 43 mV for
  each e-fold of I5. M3, M3c and M4 are RF geometry, and more replica fingers cost replica power.
- **Pb1/Pb2** (w = 2, l = 1, 4.1 mV): their offset reaches the OTA input as gm(Pb)/gm(Pf), 0.85.
- **M6c / Md6** (units of 2/0.5, 4.3 mV) set M5c's current.

## From currents to dB

Two-tone points at tt, base state (`--two-tone CODES [--offset DEV=V] --points FILE --base ...`, 04:30
to 04:40). Nominal I5 = 31.93 uA, I3 = 6.200 mA; fit from the base budget run above.

| run | I5, uA | I3, mA | x5 | x3 | measured, dB | fit, dB |
|---|---|---|---|---|---|---|
| code 000 | 16.0 | 6.200 | -0.689 | 0 | 7.18 | 7.42 |
| code 001 | 20.0 | 6.200 | -0.467 | 0 | 9.11 | 9.52 |
| code 010 | 24.0 | 6.200 | -0.286 | 0 | 11.20 | 11.67 |
| code 011 | 28.0 | 6.200 | -0.133 | 0 | 13.50 | 13.97 |
| code 100 | 31.9 | 6.200 | 0 | 0 | 16.06 | 16.44 |
| code 101 | 35.9 | 6.200 | +0.117 | 0 | 18.85 | 19.04 |
| code 110 | 39.9 | 6.200 | +0.222 | 0 | 21.40 | 21.29 |
| code 111 | 43.8 | 6.200 | +0.316 | 0 | 22.43 | 22.08 |
| code 111, Na +10 mV | 58.6 | 6.187 | +0.608 | -0.002 | 16.30 | 16.73 |
| code 100, Md4 -10 mV | 31.9 | 6.951 | 0 | +0.114 | 18.49 | 19.58 |
| code 100, Md4 +10 mV | 31.9 | 5.497 | 0 | -0.120 | 8.92 | 8.79 |
| code 100, Md4 +20 mV | 31.9 | 4.844 | 0 | -0.247 | 5.41 | 4.51 |
| code 000, Md4 +10 mV | 16.0 | 5.497 | -0.689 | -0.120 | 4.84 | 3.67 |
| code 011, Md4 -10 mV | 28.0 | 6.951 | -0.133 | +0.114 | 25.52 | 25.34 |
| code 111, Md4 +10 mV | 43.8 | 5.497 | +0.316 | -0.120 | 11.61 | 12.88 |

The fit's rms error is 0.64 dB. The same set in the early state (03:27 to 03:47) peaked at code 101
(21.75 dB, 20.95 at code 100); its fit predicted 6.94 dB (4.9 to 9.0) for the worst of 30, where
README's run, on HEAD, gives 6.72 dB.

## Prediction against the 30-sample runs

| circuit (state) | sigma ln I5 / ln I3, % | predicted worst of 30, dB | measured worst of 30, dB | median, sigma, dB | under 10 dB | run |
|---|---|---|---|---|---|---|
| present (HEAD) | | | 6.72 (sample 19) | | | README sign-off |
| present (base) | 19.1 / 8.0 | 5.91 (4.01 to 7.82) | 6.12 (sample 19) | 14.73, 5.34 | 4 | `--rerun` of A's sample decks with the base cells, 04:41 to 04:56 |
| variant A (base) | 13.6 / 6.1 | 7.52 (5.69 to 9.33) | 6.62 (sample 1) | 15.55, 5.21 | 3 | `signoff sim study/mismatch.toml twotone --corner tt --samples 30`, 03:52 to 04:21 |
| variant B (base) | 12.9 / 4.1 | 9.72 (8.09 to 11.30) | 8.09 (sample 1) | 16.72, 4.17 | 2 | the same, 03:59 to 04:29 |
| variant B at code 110 (base) | 12.7 / 4.1 | 12.20 (10.28 to 14.10) | 9.93 (sample 1) | 19.92, 3.14 | 1 | `--rerun` of B's sample decks with `--code 110`, 04:56 to 05:25 |
| present (now, drawn) | | | 8.49 (sample 26) | 19.35, 4.61 | 1 | `signoff sim signoff/lna.toml twotone --corner tt --samples 30 -j 1`, 04:09 to 04:59 |
| study/mismatch_sized (now, schematic) | 12.6 / 4.0 | 13.33 (11.44 to 15.10) with the base curve | 9.23 (sample 28) | 18.38, 4.54 | 1 | `signoff sim study/mismatch.toml twotone --corner tt --samples 30 -j 2`, 05:15 to 05:33 |

The base 30 samples ran outside signoff: once lna_top gave ds_out two more pins (04:07), signoff
refuses an 8-pin ds_out because the benches include cells/ds_out.spice. `--rerun DIR` runs the sample
decks that signoff wrote for variant A (seeds 1 to 30) with other ds_bias and ds_out and reads them
with tiltproof.twotone, as the bench's post does. Sample 19 is the worst sample of the base, of HEAD,
and at ss_cold and ff_hot: ln I3 -0.15 and ln I5 -0.23.

The base and variant A fall inside their predicted ranges; variant B sits at the lower edge at code
100 and 0.4 dB under it at code 110: the curve is optimistic on the resized circuit's worst samples.
The reason shows sample by sample: for variant B, .op on its own 30 sample decks (`--samples`, 05:29) gives
a spread of 10.5 % in ln I5 and 4.2 % in ln I3 (budget 12.9 and 4.1 %), and the fit read at each
sample's currents follows the measured improvement with a correlation of 0.82 but an rms error of
2.45 dB, optimistic by 1.2 to 1.6 dB on the two worst samples (low I3 and low I5 together, where the
fitted points also miss by 1.2 dB). Currents alone do not fix the improvement: M3's own finger
mismatch, for one, is not in x3.

The base curve does not carry over to the now state. On the copy (budget 05:37, `--samples` 05:39)
the samples spread ln I5 by 13.1 % and ln I3 by 3.8 %, as the budget says, but the worst samples now
have high I3 (sample 28: ln I5 +0.015, ln I3 +0.072, 9.2 dB where the base curve reads 16.2 dB), and
the curve read at each sample misses by 4.1 dB rms. The two-tone points must be taken again on the
now state before its budget is read in dB.

The now-state rows are not a like pair either: the present run simulates lna_core and ds_out drawn,
the copy runs schematics. Its supply at tt is 15.05 mA against 14.45 mA for the drawn present circuit; the
sink source adds 0.23 mA by design.

## Dominant groups and the sizing they need

Median worst of 30 at code 100 from the base budget, with groups' sigma scaled (`--scale`; area ratio
1/scale^2), and with the trim code moved:

| change | sigma ln I5 / ln I3, % | worst of 30, dB |
|---|---|---|
| none | 19.1 / 8.0 | 5.9 (4.0 to 7.8) |
| M4/M4c/Md4 at 4 times the area | 18.0 / 6.1 | 7.1 (5.3 to 8.9) |
| Ispec cell at 4 times | 18.6 / 6.6 | 7.1 (5.3 to 8.9) |
| both | 17.5 / 4.0 | 8.9 (7.2 to 10.5) |
| both, and Pb1/Pb2 at 64 times | 13.3 / 4.0 | 9.4 (7.9 to 10.9) |
| variant B (Md4 only of its group, as built) | 12.9 / 4.1 | 9.7 (8.1 to 11.3) |
| variant B, then M4/M4c/Md4 and Ispec cell at twice the area again | 11.6 / 2.9 | 11.1 (9.6 to 12.4) |
| no resizing, code 110 | 18.7 / 8.0 | 7.3 (5.3 to 9.4) |
| variant B, code 110 | 12.7 / 4.1 | 12.2 (10.3 to 14.1) |

So 10 dB in the worst of 30 needs I3's spread near 3 to 4 % (from 8 %): Md4 at four fingers and the
Ispec mirror at four times its unit area, and then either the nominal code at 110 or twice that area
again on Md4, M4/M4c and the Ispec mirror. M3/M3c and M5/M5c, fixed by the RF geometry and the
1:2.5 replica, can stay.

## The resized copy

Variant A and B were built on the base; study/mismatch_sized holds the same sizing ported to the now
state (05:15), where the trim units hang on pgt (Pt1) and the sink has a cascode K3. Since 05:22
cells/ds_bias.spice and cells/ds_out.spice equal this copy. Unit devices stay repeated instances, no
m=.

| group | before | variant A | variant B and study/mismatch_sized |
|---|---|---|---|
| Md4 | 1 finger 5/0.18 | 4 fingers (M4 at 20:1) | 4 fingers |
| Mp3 (sink source) | 1 of w 112 l 2 nf 14 | 4 of the same | 4 of w 96.6 (base) or 94.4 (now) l 2 nf 14; now also K3 4 times |
| Pa, Pb, Pq; Pu0a..Pu3d (base); also Pga1-4, Pgf1-8, Pt1 (now) | w 4 l 4 | unchanged | w 8 l 8 |
| Pb1, Pb2 | w 2 l 1 | w 16 l 8 nf 2 | w 16 l 8 nf 2 |
| Pf1, Pf2 | w 16 l 4 nf 2 | w 32 l 8 nf 4 | w 32 l 8 nf 4 |
| Md6a/b, M6ca/cb, M6_1..5 | w 2 l 0.5 | w 4 l 2 | w 4 l 2 |

- Mp3's W/L drops from 56 to 48 (47 now) because the 64 um2 units of pgs sit in another model bin
  than the 16 um2 ones: with W/L 56 I3 ran 16 % high. With it, the nominal currents stay within 1 %
  (base: I5 31.90 uA, I3 6.247 mA; now: I5 +2.0 %, I3 +0.3 %, by .op).
- We also tried the Ispec mirror as stacked 16 um2 units (two in series, twice): it kept W/L but ran
  4.5 % under a single unit, and Pb alone stacked moved the cell 19 %.
- Costs: the sink source four times (about 0.3 mA, 0.5 mW: 13.96 mA of supply at tt for variant B),
  about 1000 um2 more gate on pgs, Pb1/Pb2 and Pf1/Pf2 at 128 and 256 um2, M6 units at 8 um2 on so.

Checks of variant B (`signoff sim study/mismatch.toml replica loops startup --corner tt,ss_cold,ff_hot`,
04:00): replica ratio error 0.12, 1.32 and 2.61 % (limit 3); loop overshoot 4.8 % at most (limit 20);
start-up 5.8 us at tt and ff_hot (present circuit up to 4.2 us; limit 10). The copy in
study/mismatch_sized passes the now state's replica row (0.10, 0.64, 1.80 %, 05:29).

At ss_cold the start-up read failed for variant B on i(vam1) alone: it alternates by +-7 % from point to
point to the end of the record while every node stands still within microvolts. The same deck with
method=gear gives 5e-16 A peak to peak, so this is trapezoidal ringing in the read of a branch current,
not an oscillation. The present circuit shows it at +-0.04 %, variant A at +-0.3 %.

## Corners, early state

`signoff sim signoff/lna.toml twotone --corner ss_cold --samples 30 -j 2` (03:22 to 03:37) and
`--corner ff_hot` (03:38 to 03:53), on the schematics of the early state:

| corner | nominal, dB | worst of 30, dB | median, dB | sigma, dB | under 10 dB | under 6 dB |
|---|---|---|---|---|---|---|
| ss_cold | 16.72 | 7.30 (sample 19) | 18.59 | 5.61 | 4 | 0 |
| ff_hot | 10.17 | 4.39 (sample 19) | 10.52 | 6.64 | 14 | 4 |

The row holds at tt only; at ff_hot the nominal itself sits at 10 dB, so mismatch takes 4 samples
under 6 dB.

## Open points

- The nominal trim code: since the tank retune, code 110 sits nearer the optimum than 100 (21.4
  against 16.1 dB at tt, base state); the benches and README fix 100.
- The now state before this sizing (Pt1, a single 16 um2 diode for all trim units, Mga/Mgx) has no
  budget here: the budget's .op at reltol 1e-7 did not converge on it. With the sizing it converges:
  the auxiliary current law adds 0.9 % to ln I5, the Ispec mirror cascodes 0.1 %.
- The two-tone points of the now state, so that its budget reads in dB (see above).
- signoff sim can't set the trim code (the bench holds the pins as fixed sources) and can't take an
  8-pin ds_out since the benches include cells/ds_out.spice with ten; the script writes its own decks.

## The design as committed

The sizing of variant B is now in cells/, with the auxiliary current's temperature law and the
main loop at so_r 0.38 V at ff_hot. 30 samples at each corner on the schematics,
`signoff sim signoff/lna.toml twotone --corner C --schematic --samples 30` (tt 05:15 to 05:25,
ss_cold and ff_hot 05:33 to 06:05):

| corner | nominal, dB | worst of 30, dB | median, dB | sigma, dB | under 10 dB |
|---|---|---|---|---|---|
| tt | 19.72 | 9.23 (sample 28) | 18.38 | 4.46 | 1 |
| ss_cold | 16.12 | 11.54 (sample 21) | 15.69 | 2.84 | 0 |
| ff_hot | 23.60 | 12.06 (sample 2) | 19.83 | 4.75 | 0 |

The design target, 10 dB in the worst of 30 on the schematic, is missed by one sample at tt
(9.23 dB). The extracted figure at tt is the sign-off run's (README).

## With the law raised (Mgx of 21 fingers)

Raising the law 24 % for the cancellation over process (`doc/cancellation.md`) moved the tt
nominal from 17.51 to 13.67 dB, past the optimum, and the worst of 30 at tt with it: 7.45 dB
(sample 7) to 19.15 dB in the clean-clone CI run of 8b5587e, against 8.99 dB before, under the 8 dB
design target on the extracted core. The records at the extremes (`study/mismatch_records.md`,
`make mismatch-records`, run of 2026-12-25 12:05 UTC, extracted with capacitance only):

| corner | nominal, dB | worst of 30, dB (sample) | median, dB | under 6 dB | under 12 dB |
|---|---|---|---|---|---|
| tt (CI run of 8b5587e) | 13.67 | 7.45 (7) | | 0 | |
| ss_cold | 15.38 | 10.94 (18) | 14.50 | 0 | 7 |
| ff_hot | 18.69 | 10.99 (20) | 16.76 | 0 | 3 |
| ff, 27 C, 1.8 V, passives high | 6.60 | 4.74 (20) | 6.24 | 13 | 30 |

At the crossing with high passives the nominal sits 0.6 dB above the specification's 6 dB, and the
samples spread about it from 4.74 to 9.10 dB, so 13 of 30 fall under it. The specification's
mismatch row is at tt and holds; this record is listed in `signoff/pending` (mismatch_targets) and
is mended only with the cancellation at that crossing (cancellation_over_process).

## With the law's reference from a Vgs

The law's V0 now comes from a ratio of poly bars and an lvt Vgs (`doc/cancellation.md`). The tt
nominal was 13.36 dB and the worst of 30 at tt 7.98 dB (sample 12) in the clean-clone CI run of
5ba12c8. With the auxiliary loop sensing so_r, M3's copy, in place of so, M3 against M3c joins
the auxiliary's sense error: nominal 13.62 dB and worst 7.21 dB (sample 14) in the clean-clone CI
run of a04ffa1, under the 8 dB design target. At the crossing ff, 27 C, 1.8 V with high passives
the nominal rose from 6.60 to 9.16 dB, and 30 samples read 5.15 to 13.85 dB (median 9.0): 2 fall
under the specification's 6 dB, against 13 before (`signoff sim study/mismatch_records.toml twotone --corner ff_rchigh`, run of 2026-12-26 03:23 to 04:12 UTC, extracted with capacitance only). The
records at ss_cold and ff_hot above are of the previous law and have not been rerun.
