# Numerical floor of the two-tone read

The cancelled IM3 lies 25 dB under the uncancelled one, so the read must be shown to resolve it.
These runs were made on 2026-12-23 with plain ngspice on `benches/twotone.sp` at tt (the kit's
`tt` section, 1.8 V, 27 C), read by `python3 -m tiltproof.twotone`. Levels are at rf_out.

At the default tolerances two runs of the same circuit read the cancelled IM3 at -91.0 dBm
(4 ps step) and -88.5 dBm (2 ps step), and the sign-off run read -98.6 dBm: the floor was the
solver, not the circuit. With `reltol=1e-5 abstol=1e-14 vntol=1e-9` the read converges:

| step, method | IM3 on, 2.400 / 2.460 GHz (dBm) | IM3 off (dBm) |
|---|---|---|
| 4 ps, trapezoidal | -96.77 / -94.93 | -72.64 / -72.32 |
| 2 ps, trapezoidal | -96.77 / -94.92 | -72.64 / -72.32 |
| 2 ps, gear | -96.77 / -94.93 | -72.64 / -72.32 |

The runs agree within 0.01 dB, so the numerical error of the cancelled IM3 lies more than 40 dB
under it. The level sweep at 4 ps with the same tolerances:

| input per tone | IM3 on (dBm) | IM3 off (dBm) |
|---|---|---|
| -30 dBm | -96.77 / -94.93 | -72.64 / -72.32 |
| -33 dBm | -101.46 / -100.86 | -81.04 / -80.80 |
| -36 dBm | -108.74 / -108.37 | -91.25 / -90.92 |

The uncancelled IM3 moves 3.4 dB per dB near -33 dBm. The cancelled residue moves 1.6 to 2.5 dB
per dB, as a residue of third- and fifth-order terms does. The benches twotone and poweron carry
these tolerances; a pair costs 52 s of CPU at tt.

These runs were made at tt only. At ss_cold and in mismatch sample 23 the 4 ps step does not
resolve the cancelled IM3: a 4 ps run read over later windows moves by up to 3.1 dB there, while
3 ps and 2 ps runs agree within 0.012 dB (`study/twotone_cost.md`, 2026-12-25). The 4 ps
figures at those two points carry up to 1.8 dB of numerical error (`doc/failures.md`).

