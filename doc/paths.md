# Current paths and their resistance

Every path that carries RF or milliamps is drawn as a few wide, straight straps of stacked metal
with via arrays, and each drawn block's own configuration extracts it with wire resistance. The
tables below read each path's resistance from that extraction (`parasitics = "rc"`). SkyWater
publishes no electromigration limits for this kit, so the straps are sized to the open_pdks sky130
layer table's estimate ("electromigration rules (estimated)"): met1 and met2 0.65 mA/um, met3 and
met4 1.5 mA/um, met5 2.3 mA/um. Magic's extraction prices the contacts as its technology file does
(licon on n-diffusion 185 ohm, on p-diffusion 585 ohm, on poly 152 ohm; mcon 9.3 ohm, via 4.5 ohm,
via2 and via3 3.4 ohm), so a column "to the terminals" includes each device's own contacts.

## lna_core

From the extraction with wire resistance (`parasitics = "rc"`) of the drawing in layout/lna_core.py,
written by `signoff run signoff/lna_core.toml --out build/h_core3/run2` (SIGNOFF PASS;
build/h_core3/run2/netlists/lna_core.spice, a scratch run folder not kept; Cex was 14 x 14 um then,
which moves no path below). Each figure solves the extracted resistor network (by scripts not kept
in the project; `tools/resistance.py` solves a net from its port to each terminal): the pin is grounded, a test current is shared equally over the device terminals of the path,
and the table gives the mean, lowest and highest terminal voltage per unit current, which is the
resistance that the path puts in series with the whole device. DC currents are from the core_noise run
at tt (M1 current from v(src) across Ls's 1.30 ohm of loss), with ff_hot in brackets.

| path | DC current | drawn | resistance, mean (min to max) |
|---|---|---|---|
| src: M1's 50 sources to the src pin | 5.1 mA (5.8) | each src strip: 8 licons under 8 mcons, 3 via and 2 via2 cuts on the diffusion's lower half to a met3 finger 0.56 um wide; met3 + met4 strap 6.6 x 45 um under the row, pin at mid-row | 1.28 ohm (1.23 to 2.00) |
| gate1: M1's 50 gates to Rg1 | 0 | pairs of gates on bridges of 2 x 2 licons at both ends; met1 + met2 bands 1.43 um below and 0.65 um above, joined at both ends | 11.8 ohm (11.4 to 12.1) |
| g1: Rg1 to Cin's top plates | 0 | Rg1's head of 4 x 19 licons, met1 to met4 stack, met4 trunk 7 um wide, 3.5 um above Rg1 | 5.4 ohm |
| tank: M2's 50 drains to the tank pin | 5.1 mA (5.8) | 3 via and 2 via2 cuts on the diffusion's upper half, 4 via3 to a met4 finger 0.56 um wide over the bands; met3 + met4 strap 5.3 x 61 um over the row, met4 on over C1 | 1.50 ohm (1.38 to 1.57) |
| tank: pin to C1's top plates | RF | met4 strap over C1's bars, every bar joined across the gap between the units | 0.18 ohm |
| tank: pin to Rt | about 0.04 mA | met1 to met4 stack on Rt's head, met4 into the strap | 0.45 ohm |
| vdd: C1's bottom plates to the vdd pin | RF | C1's met3 plate | 0.02 ohm (0.01 to 0.04) |
| vcas: M2's 50 gates to the vcas pin | 0 | bridges of 2 x 2 licons on top, met1 + met2 band 0.69 um, met2 0.8 um to the pin | 26.4 ohm (25.8 to 26.9) |
| vss: the 100 bodies to the vss pin | 0 | p-tap ring 0.41 um, li and met1 | 6.9 ohm (5.3 to 7.3) |

Magic merges cuts at the minimum spacing (licon 0.17 um, mcon 0.19) into one contact. Every licon of
the row and of Rg1 now stands at least 0.18 um from the next and under its own mcon (mcons 0.2 um
apart), so current goes straight up each cut: on the strips the licons run from 0.14 um inside the
diffusion, 8 to a strip, and the bridges are 0.68 um tall for two rows. What is left is mostly what
the contacts and the poly cost in Magic's technology file, not the straps:

- src and tank: an n-diffusion licon is 185 ohm, so 8 on a strip are 23 ohm, and Magic adds about
  3 ohm of diffusion a strip; with 26 strips that is about 1.0 ohm of the 1.21 ohm. Two licon columns
  on 0.64 um src strips (as and ps changed to match) read 0.69 ohm but 0.025 dB more noise figure at
  tt, since the larger source junction loads src; the strips stay 0.29 um.
- gate1: Magic places each gate's terminal at the middle of its finger, so the poly between the
  bridges and that point (533 ohm each way) gives 5.4 ohm over 50 fingers; the bridges' licons give
  about 0.8 ohm, the bands and joins about 0.9 ohm, and Rg1's head on gate1 about 4.6 ohm.
- Rg1 (w 7, l 0.5, 3.4 ohm of body) costs more in its heads than in its body. Heads of four rows of
  19 separate licons (1.44 um deep, from 0.75 um with two rows of merged licons) took its gate-side head
  from 6.7 to 4.6 ohm and g1 from 7.4 to 5.2 ohm; the licons' 152 ohm each and the poly that spreads
  the current to them set that floor.
- tank to C1: C1's top plates are met4 bars over the capm, and Magic places each unit's terminal at
  one point of them (the upper unit's at the top of its left bar). Only one bar crossed the gap
  between the units, so the tank's loop current reached the upper unit through 1.2 ohm. With every
  bar joined the pair reads 0.17 ohm in place of 0.28 ohm.

The current density is below the estimated limits of the open_pdks layer table on every strap (src
at ff_hot: 5.8 mA in 6.6 um of met3 and met4, which carry 19.8 mA).

What each net costs in core_noise at tt, read by dividing that net's extracted resistors by 1,000 in
the bench's netlist of run1's preceding state (gate heads and strips as now, one bar across C1's gap):
src strips 0.34 dB of gain and 0.13 dB of noise figure, the tank's path to C1 0.31 dB and 0.06 dB,
gate1 0.08 dB and 0.16 dB, g1 0.07 dB and 0.09 dB.

| core_noise, nf_max_db / gain_db | tt | ss_cold | ff_hot |
|---|---|---|---|
| this drawing with Cex 12 x 12 um, rc (`signoff run signoff/lna_core.toml`, clean-clone CI of cd9ebdd; gain not printed there) | 3.19 / - | 2.89 / - | 3.61 / - |
| this drawing with Cex 14 x 14 um, rc (build/h_core3/run2) | 3.65 / 12.35 | 3.46 / 11.85 | 3.92 / 11.28 |
| the drawing before (src and tank met3 fingers side by side across the row), rc (build/h_core2/run1) | 3.70 / 12.11 | 3.53 / 11.39 | 3.90 / 11.28 |
| the drawing before that (merged cuts, Rg1 heads of two rows, one bar across C1's gap), rc | 3.75 / 12.00 | 3.58 / 11.28 | 3.97 / 11.19 |
| the earlier drawing, capacitance only | 3.00 / 13.33 | 2.78 / 13.33 | 3.35 / 11.94 |

The tank is the output, so its capacitance to M1's source and gate is feedback around the stage.
With the src and tank met3 fingers side by side across the row (build/h_core2/run1: src 1.21 ohm,
tank 1.43 ohm, g1 5.2 ohm) the capacitance-only extraction read, in fF, src-tank 22.0, gate1-tank
7.1, g1-tank 3.3, in-tank 2.8, tank-vss 17.6, tank-vcas 8.4, tank-vdd 36.9. Now each src strip's via
stack stands on the lower half of the diffusion and each tank strip's on the upper half, the tank
strips go up to met4 on the diffusion and cross the gate bands over a vss shield of met3, the tank
strap starts at the first tank finger, Cin sits 4.7 um above it and C1 6.6 um right of Cin: src-tank
3.3, gate1-tank 3.3, g1-tank 1.4, in-tank 0.9, tank-vss 27.3 (the shield), tank-vcas 4.7, tank-vdd
36.8, gate1-vss 23.4 (from 19.7). S21 at ss_cold on the whole LNA (capacitance only) went from 10.01
to 10.54 dB. The fewer cuts cost src 0.07 ohm and tank 0.07 ohm.

The drawing before those read src 1.24 ohm (1.20 to 1.90), gate1 13.7 ohm, g1 7.4 ohm, tank
1.46 ohm, pin to C1 0.15 ohm (0.28 ohm with the two units sharing the current), vcas 26.0 ohm
(3,138 resistors). The first drawing (one 0.435 um met2 track per net, pin at the left end of the
row; 3,546 resistors; `signoff sim` of core_noise at tt with `parasitics = "rc"`): src 11.6 ohm mean
(7.9 to 14.3), tank 9.4 ohm, gate1 18.8 ohm, g1 8.2 ohm, vcas 31 ohm, vss 6.8 ohm.

## ds_out

From the extraction with wire resistance (`parasitics = "rc"`) of the drawing in layout/ds_out.py,
written by `signoff run signoff/ds_out.toml --only drc,lvs,pex,spec` (drc, lvs, pex and spec passed;
build/signoff/ds_out/netlists/ds_out.spice, 8,477 resistors). The bias is that run's .op of its bench
at tt (then `benches/copies.sp`, now merged into `benches/output_stage.sp`). Resistances solve the
extracted resistor network as the lna_core section does: the pin (or
the far end) grounded, a test current shared equally over the device terminals of the path, mean and
range of the terminal voltage per unit current. The metal column ties together, in place of the
terminals, the first mesh node beyond each terminal's contacts, so it is the strap alone, with the DC
drop from the .op; the terminal column adds the licons (185 ohm each on n-diffusion in Magic's
technology file) and the diffusion.

| path | DC current (tt) | drawn | metal | to the terminals |
|---|---|---|---|---|
| vdd: pin to M3 and M3c drains | 8.9 mA | drain bars met2 1.0 + met3 0.7 um; met3 + met4 strap 4.0 x 38 um, pin at its left end | 0.04 ohm; 0.35 to 1.2 mV | 1.26 ohm (1.19 to 1.30); 10.6 to 11.7 mV |
| so: M3 sources to M4 drains | 6.4 mA | source bars as vdd; met3 + met4 strap 5.0 x 64 um; M4 drains up in met2 0.5 um | 0.06 ohm (0.38 mV mean) | 2.08 ohm (1.78 to 2.16) |
| so: M3 sources to Cout's top plates | RF | the same strap, met4 on into the plates | 0.33 ohm | 1.88 ohm (1.57 to 1.96) |
| so_r: M3c sources to M4c drains | 2.6 mA | met3 + met4 strap 3.0 x 73 um | 0.18 ohm | 5.09 ohm (4.61 to 5.56) |
| vss: pin to M4, M4c and Md4 sources | 9.4 mA | sources down in met1 (0.26 um on the diffusion, 0.6 um below); met1 to met4 strap 5.0 x 57 um, pin at Md4 | 0.05 ohm; 0.09 ohm to the farthest M4 | 0.36 ohm (0.22 to 0.36) |
| vss: pin to M6, M6c and Md6 sources | 0.07 mA | met2 track 0.4 um, met5 1.6 um down to the strap | | 10.9 ohm (8.6 to 12.4) |
| g3: Cc3's bottom plate to M3's gates | 0 | gates contacted at both ends, met1 bands joined beyond the row, met2 and met3 to the plate | | 55.2 ohm (54.6 to 56.9) |
| tank: pin to Cc3 and Cc5 top plates | RF | met4 16 um between the plates, met5 on it | | 0.022 ohm |
| out: pin to Cout's bottom plates | RF | Cout's met3 plate, tab 2 x 8 um | | 0.023 ohm (0.017 to 0.029) |
| vsink: pin to Md4's drains | 0.37 mA | met5 1.6 um, met4 to met2 pad over Md4 | | 9.1 ohm |

The vss budget is 1 mV from the pin to the farthest M4 strip and 0.5 mV between any M4 or M4c strip
and Md4's. On the metal, the farthest M4 strip sits 0.47 mV above the pin, Md4 0.41 mV, and every M4
and M4c strip within 0.07 mV of Md4. At the terminals M4 and M4c read 2.1 to 3.5 mV above the pin and
Md4 3.5 to 3.7 mV, mostly each finger's own contacts, which Magic splits unevenly between the two
fingers of a strip; what reaches the mirror is read from the device currents: against the schematic,
M4/Md4 rises by 0.20 % and M4c/Md4 by 0.18 %. The band on vsink carries no DC (the feed lands on Md4's
drains), so the 116 gates sit within 1 uV.

M5's 20 sources spread by 0.03 mV on the metal. The auxiliary loop senses so_r, read at the far
end of its strap from M3c, past M4c's last drain, where it sits within 0.21 mV of the mean of M5's
sources (+0.11 mV at tt, +0.21 at ss_cold, -0.01 at ff_hot); M5c's sources sit 0.06 to 0.18 mV above
s5c. Read at M3c's end of the strap, so_r sat 0.8 to 0.9 mV above M5's sources and copies_ratio
read 2.78 % at tt and 3.56 % at ff_hot. copies_ratio in the run of the present drawing: 0.69 % at
tt, 0.84 % at ss_cold and 1.82 % at ff_hot (`signoff run signoff/ds_out.toml`, 2026-12-26 19:05
UTC), where the ds_bias loop's offset of 0.04 to 0.66 mV dominates at ff_hot.

Every strap is inside the open_pdks estimated current densities: vdd 8.9 mA in 4 um of met3 and met4
(12 mA), so 6.4 mA in 5 um (15 mA), so_r 2.6 mA in 3 um (9 mA), vss 9.4 mA in 5 um of met1 to met4
(21 mA); an M3 strip carries 1.3 mA in its bar (1.7 mA), an M4 drain strip 0.16 mA in met2 0.5 um
(0.33 mA) and an M4 source strip 0.16 mA in met1 0.26 um with li beside it (0.17 mA).

Two readings of Magic's extraction shaped the drawing. A via array across a whole strap reads as one
layer, so the straps' vias stand in columns 1.2 um wide every 4 um, and the plain metal between them
conducts in parallel: with full arrays, in an earlier state of this drawing, the same reading put the
farthest M4 strip 1.7 mV above the pin. Cuts 0.17 um apart (mcon 0.19) merge into one contact at
their centre, so on M3, M3c and their gate bands the licons stand 0.18 um apart and the mcons 0.2 um,
each a contact of its own along the strip.

## ds_bias

ds_bias carries tens to hundreds of uA, but a drop on a rail moves the mirror that it feeds: with
0.4 um tracks, Mp3's four sources (the sink's 0.37 mA) sat 9.2 mV under the vdd pin and the sink
current read 10 % low with wire resistance. The rows whose rail carries that much now have wide
source tracks, and the vdd and vss columns of the channel are 4 um of met3 with met4 bridges.
Figures from `signoff run signoff/ds_bias.toml` (SIGNOFF PASS, 25,194 resistors, run of 2026-12-25
about 05:07 UTC, before the law device Mgx went from 23 to 17 fingers, which moves only the trim
current) and one operating
point of its bench at tt (then `benches/bias_offset.sp`, now merged into `benches/output_stage.sp`) on that netlist (`python3 tools/drops.py`, `python3
tools/resistance.py`); the currents are the bench's ammeters.

| path | DC current (tt) | drawn | from the extraction |
|---|---|---|---|
| vdd: pin to Mp3's sources (sink mirror) | 0.36 mA | met2 track 3.0 um under the row, met3 column 4.0 um | 1.9 mV under the pin (1.4 mV more than the mirror's diode side) |
| vdd: pin to Mp0, Mp1, Mp2 (pb mirror) | 0.16 mA | met2 track 2.0 um, column as above | 2.2 mV |
| vss: pin to M1r (vb1 replica) | 0.12 mA | met2 track 2.0 um, column 4.0 um | 11.4 mV at the device terminal, of which 125 ohm is the one merged licon contact and its li strip that Magic places between the terminal and the metal |
| vsink: Mp3's cascodes K3 to the pin | 0.36 mA | met2 tracks 0.4 um, column 0.4 um | 9.3 mV (a current source's output: no effect on the current) |
| all vdd terminals | about 1 mA in all | | 1.8 / 40.6 / 383 ohm least / median / largest from the pin |
| all vss terminals | | | 1.3 / 35.1 / 2141 ohm |

Against the capacitance-only extraction the currents that ds_bias sends into ds_out moved by
-3.1 % (sink, 358.4 against 370.0 uA) and +0.2 % (trim, 15.07 against 15.04 uA) at tt.
