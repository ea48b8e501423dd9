# The cancellation over process

Why the IM3 improvement moves with process, supply and passives, where the input stage's IM3 comes
from, and how the auxiliary's law follows it. Studies outside CI: `study/split.py` (the split at nine
points), `study/probe.py` (M1 driven by its own terminal voltages, and g3 of M1 and M3 alone), both
through `study/split.toml`, and `study/grid.py` (the IM3 improvement over process, temperature and
supply, `study/grid.md`). The split and probe runs are of the circuit whose law took V0 from one
resistor (commit b696e02); the input stage's parts and the followers' auxiliary-off levels do not
depend on the law, the followers' residues with the auxiliary on do.

## The split

`study/split.sp` is the two-tone pair of `benches/twotone.sp` with the tank saved beside rf_out
(lna_core, ds_out and ds_bias extracted with capacitance only, as the sign-off). At each product the
input stage's part is the tank's IM3 phasor times the followers' gain at the next tone
(rf_out over tank); the followers' own is the rest. Phases are against the auxiliary-off total.
"Cap" is the improvement that cancelling the followers' own IM3 exactly would give: the total off
over the input stage's part. Worse side of the two products, 1.8 V, nominal passives, and the
crossing ff, 27 C, 1.8 V, resistors and capacitors high.

Run of 2026-12-25 10:35 UTC (`python3 study/split.py --jobs 2 --gds build/gds21`, the blocks as
`layout/` draws them at this revision; `study/split.csv`; cells `git hash-object`: ds_bias.spice
23f71741, lna_core.spice 6e95874e, ds_out.spice aaa5f0ee, cgm_ref.spice aefd9426, lna_top.spice
5cb670f4, ind_q10.spice b2a9b711):

| point | improvement (dB) | total off (dBV) | input stage, on (dBV) | followers off | followers on | phase of stage, on (deg) | phase of followers, on (deg) | cap (dB) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 12.13 | -80.8 | -88.8 | -85.7 | -85.4 | -17 | -178 | 7.98 |
| tt 27 C | 13.67 | -82.0 | -90.4 | -86.3 | -87.6 | -15 | -176 | 8.33 |
| tt 85 C | 19.08 | -81.9 | -91.6 | -85.2 | -93.6 | -9 | -172 | 9.66 |
| ss -40 C | 11.22 | -81.5 | -88.5 | -87.0 | -84.8 | -14 | -179 | 7.09 |
| ss 27 C | 10.56 | -83.4 | -90.8 | -88.4 | -86.6 | -14 | -179 | 7.39 |
| ss 85 C | 16.23 | -83.9 | -92.5 | -88.3 | -89.9 | -9 | -178 | 8.62 |
| ff -40 C | 8.11 | -80.2 | -87.0 | -85.5 | -81.6 | -7 | 171 | 6.81 |
| ff 27 C | 9.57 | -77.0 | -87.9 | -80.0 | -102.6 | 8 | -24 | 10.87 |
| ff 85 C | 18.50 | -79.3 | -89.8 | -82.3 | -93.3 | 9 | 174 | 10.52 |
| ff 27 C, passives high | 6.60 | -78.5 | -88.3 | -81.9 | -94.8 | 13 | -12 | 9.79 |

The same script before the law was raised (Mgx of 17 fingers; run of 2026-12-25 09:28 UTC):
11.45 / 8.01 / 14.33 dB at ff -40 / 27 / 85 C, 15.98 / 17.51 / 15.71 at tt, 14.04 / 14.06 / 22.27 at
ss, 5.54 at ff 27 C with high passives; the input stage's parts and the followers' off levels the same
within 0.1 dB.

![split](../study/split.png)

What it shows:

- The input stage's IM3 is 7 to 11 dB under the auxiliary-off total at every point and nearly in
  phase with it (-17 to +13 degrees). Cancelling the followers alone would cap the improvement at 7
  to 11 dB everywhere. Every point above the cap gets there by over-cancelling the followers
  (their residue at 171 to 180 degrees) by about the input stage's part: the auxiliary is aimed at
  the total, and how well it hits it decides the figure.
- The followers' own IM3 (auxiliary off) is 6 dB larger at ff, 27 C than at tt, 27 C (-80.0 against
  -86.3 dBV), and 5.5 dB larger than at ff, -40 C. The current that nulls the total is, by the
  split's residues, about 22 / 29 / 65 uA at tt -40 / 27 / 85 C, 21 / 32 / 46 uA at ss and 15 / 45 /
  48 uA at ff: from -40 to 27 C it grows 1.3 times at tt and 3 times at ff. No law of temperature
  alone follows that (design review V2).

## Where the input stage's IM3 comes from

`study/probe.sp` runs the two-tone pair (auxiliary on, schematic) with 0 V sources on M1's and M2's
drains; `study/probe.py` then drives M1 alone with ideal sources rebuilt from its own gate, drain and
source voltages in the circuit, bin by bin, and reads its drain current at the products. With all
bins it gives back the circuit's M1 current within 0.4 %. Run of 2026-12-25 10:23 UTC
(`python3 study/probe.py --corners tt_p27,ss_p27,ff_p27`), uA at 2.40 GHz:

| M1 driven by | tt, 27 C | ss, 27 C | ff, 27 C |
|---|---|---|---|
| the tones on its gate only (its own g3) | 0.904 | 0.803 | 0.958 |
| and the gate's beat and 2f (g2 against the source impedance) | 1.012 | 0.882 | 1.111 |
| and the drain's tones (output-conductance cross terms) | 1.000 | 0.891 | 1.091 |
| every bin but the products (all nonlinear sources) | 1.044 | 0.916 | 1.163 |

- M1's own g3 is 82 to 88 % of the nonlinear current; g2 with the beat and 2f at the source adds
  10 to 16 %, the drain's terms a few %. The degeneration then feeds back about half of it.
- M2 adds 6 to 7 % (its drain current's IM3 against M1's).
- The followers' load on the tank is not it: the tank's IM3 is M2's IM3 current times the tank's
  impedance to within -34 dB at ff and -13 to -17 dB at tt and ss; the input stage's part moves by
  at most 0.9 dB between auxiliary on and off.
- M1 at 5.3 mA sits near the negative peak of its g3: -161, -138 and -181 mA/V3 at tt, ss and ff,
  27 C, -244 at ff, -40 C (`python3 study/probe.py --g3`, run of 2026-12-25 10:26 UTC, `study/g3.sp`).
  Nothing in the bias tracks it; its spread over process is only +-14 %, so the input stage is not
  what moves with process.

## What moves with process: M3 on the flank of its g3

The main follower carries a fixed current (the Ispec cell's sink, 370 uA into Md4 at every corner),
and at 6.5 mA its ten 5 um fingers sit on the steep flank above their g3 peak. There g3/g1 moves
four times over process (same run, 1/V2):

| | tt | ss | ff |
|---|---|---|---|
| -40 C | -0.82 | -0.56 | -1.33 |
| 27 C | -0.57 | -0.38 | -1.48 |
| 85 C | -0.54 | -0.34 | -0.79 |

Referred to each corner's own g3 zero (0.714 to 0.830 V), 0.3 V above it g3/g1 is -0.45 to -0.58 at
every point but ff, -40 C (+0.10): a main follower held at a fixed offset above its g3 zero would
need one auxiliary current per temperature, where the fixed current needs 1.5 times more at ff.
That is the cause, and it is not mended here: holding M3 there takes a new bias (a reference for
the offset that neither the poly corner nor the threshold moves, and 28 % more current at ff,
about 3.8 mW) and a redrawn ds_bias. `signoff/pending` lists it.

## The law's reference

The law runs Mgx V0 under its diode Mga, so the auxiliary current goes as exp(-V0/nUt). V0 used to
be the Ispec current through one res_high_po bar. Its slope over temperature and its spread with
the poly corner then came from the same V0/nUt: the auxiliary current at -40 C, 1.8 V went from
22.1 uA with typical passives to 16.2 uA with high and 30.7 uA with low ones, and at 27 C it rose
63 % from high to low, while the current that nulls the IM3 rises 9 % (ff) to 16 % (ss) from high
to low passives (runs by hand on 2026-12-26 between 00:38 and 01:20 UTC on the circuit of commit
b696e02, the replica bench and the two-tone pair with the tank saved, not kept). At ff, -40 C with
low passives the main follower also sits near its g3 zero, so the followers' own IM3 follows M3's
Vds and so the supply (9 dB more with M3's drains alone at 1.98 V on a 1.62 V supply, schematic):
the nulling current went from 17.8 to 23.3 uA over 1.62 to 1.98 V against a flat 30.5 to 30.8 uA,
and the rows of `signoff/lna_crossing.toml` read 2.87 and 4.59 dB at 1.62 and 1.8 V (run of
2026-12-26 01:46 UTC).

V0 is now a seventh of Mv1's Vgs: Mv1, an lvt nfet in weak inversion on one Ispec unit, and its
follower Mv2 hold that Vgs across a chain of seven equal res_high_po bars, and Mgx's source sits on
the last tap. The poly corner cancels in the ratio, the Vgs falls 0.8 mV/K, which gives the law
0.54 and 1.46 times its 27 C current at -40 and 85 C (schematic, tt), and the lvt threshold gives ff
about 8 % more current than tt and ss about 8 % less, as the cancellation wants. The two devices form a loop with one
high-impedance node, lv; Cv (0.5 pF) there is its dominant pole, and the loops bench steps Mv1's
current and reads xv (row loop_stability). Mgx has 15 fingers. V0 no longer follows the Ispec
current, so the law keeps that current's rise with the supply and Mgx's own drain-voltage effect:
the auxiliary current rises 11 to 19 % from 1.62 to 1.98 V (`study/grid.md`), where it moved -5 to
+5 % before (the hand runs above); vg_aux moves up to 2.5 % and a 1 ms ramp at ss, 27 C with low passives settles 8.39 us
after the crossing (`doc/crossings.md`, run of 2026-12-26 02:08 UTC), inside the 10 us row.

`make grid` runs the two-tone pair and the replica bench at each process with the passives the
sign-off pairs it with, at -40, 27 and 85 C and 1.62, 1.8 and 1.98 V, and at both crossings of
passives against transistors, 33 points (`study/grid.md`, run of 2026-12-26 02:09 UTC). The least
improvement is 7.34 dB, at ff, 27 C, 1.98 V with high passives; of the points with paired passives
the least is 8.37 dB (ff, 27 C, 1.98 V), and ff, -40 C reads 9.17, 10.58 and 18.66 dB at 1.62, 1.8
and 1.98 V. On the previous law the same points went down to 2.87 dB (ff, -40 C, 1.62 V), 4.76 dB
(ss, 27 C, low passives, 1.98 V) and 5.17 dB (ff, 27 C, high passives, 1.98 V), in the hand runs
named above. The 12 dB design target is missed at 12 of the 33 points, all at ff or at 1.98 V. The
current that nulls the IM3 falls with the supply at tt and ss and rises with it at ff (from 1.62 to
1.98 V, 33.3 to 27.3 uA at tt, 27 C and 17.8 to 23.3 uA at ff, -40 C in the hand runs), which no
single supply law follows, and ff at 27 C wants about 1.8 times tt's current, which no law of
temperature gives (P1, V2); the law takes the middle of both. With mismatch, 2 of 30 samples at
ff, 27 C, 1.8 V with high passives fall under 6 dB (5.15 and 5.60 dB about a nominal 9.16 dB;
`signoff sim study/mismatch_records.toml twotone --corner ff_rchigh`, run of 2026-12-26 03:23 to
04:12 UTC), where 13 of 30 did on the previous law (`doc/mismatch.md`).

## Tried and not kept

Run by hand on 2026-12-25, 09:33 to 10:04 UTC, on copies of the cells under build/ (not kept):

- Derivative superposition at the input: an auxiliary nfet of M1's size (50 fingers of 3 um) beside
  M1, its gate on gate1 through 2 pF and held by an ideal source through 20 kohm (schematic, ideal
  bias). At 0.60 / 0.64 / 0.68 V it took the tank's IM3 down 3.7 / 4.8 / 5.2 dB at ff, 27 C
  (3.5 / 4.4 / 5.9 at tt) for 0.12 / 0.26 / 0.53 mA and 0.3 to 0.7 dB of gain. The auxiliary's own
  g2 against the source's 2f feeds back what its g3 takes away; no more than about 5 dB without an
  inductor tap for its source.
- M1 twice as wide (100 fingers, Cex 10 x 10, Rg1 halved, its replica 2 fingers): M1 then runs 0.1 to
  0.2 V nearer its g3 zero, and S21 rose 1.0 to 1.7 dB and NF fell 0.1 to 0.4 dB (schematic core),
  but the larger swing raised the followers' IM3 with it: improvement 12.03 / 14.46 / 31.57 dB at tt /
  ss_cold / ff_hot, 6.96 with high passives at ff, 27 C, 3.50 with low at ss, 27 C (13.12 / 12.21 /
  20.40 / 6.46 / 5.26 for the same schematic core at M1's present width).
- M1 at 17 % less current (Mp1 40 um) with Mgx of 20 fingers: 18.23 dB at tt and 12.63 at ss with low
  passives, but 5.94 at ff with high passives: the input stage's part there did not move.

## The reading of study/aux_temp

`study/aux_temp.py` finds the auxiliary current where the total IM3 at rf_out is least. That is not
what the followers need: at ff, 27 C its 88 uA (first circuit) over-cancelled the followers by the
input stage's part. Its "optimum" is the current that nulls the total, followers and input stage
together, as in the split above.
