# Records on the model: output and IM3 against input power, IM3 improvement against temperature

Outside CI and not part of the IP. At each point we fit the Verilog-A module (`model/lna.va`) to the
transistors with `python3 -m tiltproof.modelbench --fit-only` (lna_core, ds_out and ds_bias extracted with capacitance only,
cgm_ref as schematic, through `signoff sim study/records.toml fit_on|fit_off --corner C`), then run the
module's two-tone transient (2.42 and 2.44 GHz, equal tones, 4 ps, reltol 1e-5, one 50 ns window
after 10 ns) in ngspice, read by `tiltproof.twotone.levels`. IM3 is the worse side throughout.

Run of 2026-12-25 12:05 UTC: `make records` (`python3 study/records.py`), 54.4 minutes
wall, 101.8 CPU-minutes, at most 3 simulations at once.
Not run: nothing; every run finished.

## Output and IM3 against input power

The one-tone plan runs `modelbench.LEVELS_DBM`, -36 to -17 dBm, and goes on in 1 dB steps up to
-13 dBm while the gain has moved less than 1 %; the ninth-order fit takes the levels up
to the first where it has moved 1 %, -36 to -17 dBm at tt. Outside that range the model's lines
are the polynomial extrapolated, not a fit: the module holds the fit's K1, K3 and K5 (not K7, K9)
and nothing that limits its output. Two equal
tones peak at twice the amplitude of one, so a two-tone level of P per tone drives the polynomial
as far as one tone at P + 6 dB: the fit covers two-tone levels up to about -23 dBm per tone at tt.
lna_core, ds_out and ds_bias are extracted from `build/gds/` as drawn when the record ran.
The transistor points are the LNA's own two-tone run at tt (`study/records_twotone.sp`, the
tones set by `--at pin_dbm=P`). The model at each limits corner is fitted at that corner.

| pin per tone (dBm) | output, transistors (dBm) | output, model (dBm) | IM3, transistors (dBm) | IM3, model (dBm) | IM3 model less transistors (dB) |
|---|---|---|---|---|---|
| -40 | -26.74 | -26.74 | -112.66 | -111.93 | +0.73 |
| -30 | -16.73 | -16.73 | -85.71 | -85.46 | +0.25 |
| -20 | -7.20 | -7.00 | -37.76 | -41.97 | -4.21 |
| -10 | -2.37 | 13.79 | -16.70 | 10.12 | +26.82 |

Where the tones' peaks stay inside the fitted range, the model's output is within 0.00 dB of the transistors' and its IM3 is +0.7 dB off at -40 dBm, +0.2 dB off at -30 dBm.
Model and transistors part at -20 dBm per tone, where the model's output is +0.2 dB and its IM3 -4.2 dB off the transistors', -10 dBm per tone, where the model's output is +16.2 dB and its IM3 +26.8 dB off the transistors'. The polynomial grows where the transistors compress.

Model lines by corner at a few levels (the whole sweep, 2.5 dB steps, is in `study/records.csv`):

| corner | pin per tone (dBm) | output (dBm) | IM3 (dBm) | IIP3 (dBm) |
|---|---|---|---|---|
| tt | -40 | -26.74 | -111.93 | 2.59 |
| tt | -30 | -16.73 | -85.46 | 4.37 |
| tt | -20 | -7.00 | -41.97 | -2.52 |
| tt | -10 | 13.79 | 10.12 | -8.17 |
| ss_cold | -40 | -28.36 | -117.38 | 4.51 |
| ss_cold | -30 | -18.37 | -88.52 | 5.08 |
| ss_cold | -20 | -8.46 | -47.26 | -0.60 |
| ss_cold | -10 | 9.67 | 3.60 | -6.97 |
| ff_hot | -40 | -27.35 | -121.10 | 6.87 |
| ff_hot | -30 | -17.36 | -93.50 | 8.06 |
| ff_hot | -20 | -7.71 | -40.77 | -3.47 |
| ff_hot | -10 | 13.64 | 9.81 | -8.08 |

![records_pout](records_pout.png)

## IM3 improvement against temperature

Each family keeps its process, supply and passives from `signoff/lna.limits.toml` (tt 1.8 V
nominal; ss 1.62 V, res and cap high; ff 1.98 V, res and cap low) and moves in temperature; the
module is fitted with aux_en high and low at each point and run at -30 dBm per tone. The
transistors' figures are from `study/compare.csv` (tracking and fixed gates) where it has the point,
and elsewhere from this run's own pair at -30 dBm (`study/records_twotone.sp` with aux_en high and
low, built circuit only, no fixed gates).

| corner | temp (C) | improvement, model (dB) | IIP3, model (dBm) | improvement, transistors tracking (dB) | improvement, transistors fixed gates (dB) | IIP3, transistors tracking (dBm) | transistors from |
|---|---|---|---|---|---|---|---|
| tt_m40 | -40 | 12.61 | 3.71 | 12.13 | 4.65 | 3.32 | study/compare.csv |
| tt_p27 | 27 | 13.23 | 4.37 | 13.67 | 13.84 | 4.49 | study/compare.csv |
| tt_p85 | 85 | 19.91 | 7.40 | 19.08 | 7.72 | 6.98 | study/compare.csv |
| ss_m40 | -40 | 15.42 | 5.08 | 15.38 | 3.49 | 4.96 | study/compare.csv |
| ss_p27 | 27 | 19.22 | 7.51 | 18.19 |  | 7.01 | this run |
| ss_p85 | 85 | 14.18 | 5.03 | 15.37 |  | 5.75 | this run |
| ff_m40 | -40 | 8.59 | 1.56 | 9.77 |  | 2.45 | this run |
| ff_p27 | 27 | 10.84 | 1.16 | 9.35 |  | 1.02 | this run |
| ff_p85 | 85 | 23.30 | 8.06 | 18.70 | 4.08 | 6.41 | study/compare.csv |

Where both exist, the model's improvement is within 4.6 dB of the transistors' (worst ff_p85, +4.6 dB) and its IIP3 within 1.7 dB (worst ff_p85, +1.7 dB).

Of the transistor figures, the improvement is least at ff_p27: 9.4 dB, with 1.0 dBm IIP3; the locked corners tt, ss_cold and ff_hot do not hold that point.

![records_temp](records_temp.png)

## One-tone IIP3 estimate against the transistors' two-tone IIP3

What a production tester would estimate from one tone (`model_onetone_iip3_dbm` of
`tiltproof.modelbench --fit-only`, aux_en high, K1 to K9 over the fit's window), against the
transistors' own two-tone run at -30 dBm per tone (`study/records_twotone.sp`, worse side), at the
locked corners and the crossings of `study/crossings.toml`. A point that is a corner of this record
shares that corner's runs (the column 'runs of'); the other crossings run on their own. The window ends
at the first one-tone level where the gain has moved 1 %; where the fitter refused the
sweep, the row gives its reason.

| point | process, supply, temp, res and cap | window top (dBm) | one-tone estimate (dBm) | two-tone, transistors (dBm) | estimate less two-tone (dB) | runs of |
|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C, nominal | -17 | 4.65 | 4.49 | +0.16 | tt_p27 |
| ss_cold | ss, 1.62 V, -40 C, high | -17 | 4.63 | 4.96 | -0.33 | ss_m40 |
| ff_hot | ff, 1.98 V, 85 C, low | -17 | 7.94 | 6.41 | +1.54 | ff_p85 |
| ss_hot_lv | ss, 1.62 V, 85 C, high | -17 | 4.88 | 5.75 | -0.87 | ss_p85 |
| ff_hot_lv | ff, 1.62 V, 85 C, low | -16 | 5.74 | 5.86 | -0.12 | crossings |
| ff_cold_hv | ff, 1.98 V, -40 C, low | -17 | 2.55 | 2.45 | +0.10 | ff_m40 |
| ss_cold_hv | ss, 1.98 V, -40 C, high | -16 | 9.22 | 7.80 | +1.42 | crossings |
| ss_rclow | ss, 1.8 V, 27 C, low | -15 | 3.00 | 3.19 | -0.18 | crossings |
| ff_rchigh | ff, 1.8 V, 27 C, high | -20 | -0.58 | -0.63 | +0.05 | crossings |

Where both exist, the estimate is within 1.54 dB of the two-tone IIP3 (worst ff_hot, +1.54 dB), inside the 2 dB it is held to.

## What does not hold

- Above about -23 dBm per tone the two tones' peaks leave the fitted range and the
  model's lines are the polynomial extrapolated; the transistor points show how far that carries.
- The module has no temperature, supply or process of its own: every point is a fit of its own.
  It holds only at the point it was fitted at, at the trim code 100 and near 2.44 GHz (one
  quadrature term through ddt, no memory beyond it).
- The fits are `--fit-only`: no nf_db, so the module is noiseless here.
- The transistor figures at tt_m40, tt_p27, tt_p85, ss_m40 and ff_p85 come from another run
  (`study/compare.md` has its cell hashes, the same as here).
- The transistors' level sweep is at tt only; at the other points they ran at -30 dBm alone.

Cells as run (`git hash-object`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 23f71741b865573175a36a8458f6b9236b2a90af |
| ds_out.spice | aaa5f0eeb1e25152c67f1e27906753cd9e78cc28 |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 6e95874e308f9099d2c623fee9dad0f1c0ec77b1 |
| lna_top.spice | 5cb670f4b3aa722fbb42df01f53608650ee3c563 |
