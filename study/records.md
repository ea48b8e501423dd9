# Records on the model: output and IM3 against input power, IM3 improvement against temperature

Outside CI and not part of the IP. At each point we fit the Verilog-A module (`model/lna.va`) to the
transistors with `python3 -m tiltproof.modelbench --fit-only` (lna_core, ds_out and ds_bias extracted with capacitance only,
cgm_ref as schematic, through `signoff sim study/records.toml fit_on|fit_off --corner C`), then run the
module's two-tone transient (2.42 and 2.44 GHz, equal tones, 4 ps, reltol 1e-5, one 50 ns window
after 10 ns) in ngspice, read by `tiltproof.twotone.levels`. IM3 is the worse side throughout.

Run of 2026-12-26 10:25 UTC: `make records` (`python3 study/records.py`), 39.2 minutes
wall, 108.2 CPU-minutes, at most 3 simulations at once.
Not run: nothing; every run finished.

## Output and IM3 against input power

The one-tone plan runs `modelbench.LEVELS_DBM`, -36 to -17 dBm, and goes on in 1 dB steps up to
-13 dBm while the gain has moved less than 1 %; the ninth-order fit takes the levels up
to the first where it has moved 1 %, -36 to -17 dBm at tt. Outside that range the model's lines
are the polynomial extrapolated, not a fit: the module holds K1, K3 and K5, its K3 and K5 set so
that two tones of -30 dBm give it the fit's K1 to K9 fundamental and IM3, and nothing that limits
its output. Two equal
tones peak at twice the amplitude of one, so a two-tone level of P per tone drives the polynomial
as far as one tone at P + 6 dB: the fit covers two-tone levels up to about -23 dBm per tone at tt.
lna_core, ds_out and ds_bias are extracted from `build/gds/` as drawn when the record ran.
The transistor points are the LNA's own two-tone run at tt (`study/records_twotone.sp`, the
tones set by `--at pin_dbm=P`). The model at each limits corner is fitted at that corner.

| pin per tone (dBm) | output, transistors (dBm) | output, model (dBm) | IM3, transistors (dBm) | IM3, model (dBm) | IM3 model less transistors (dB) |
|---|---|---|---|---|---|
| -40 | -26.74 | -26.74 | -112.34 | -111.56 | +0.78 |
| -30 | -16.73 | -16.73 | -85.40 | -85.67 | -0.27 |
| -20 | -7.20 | -7.07 | -37.75 | -39.99 | -2.24 |
| -10 | -2.37 | 15.86 | -16.70 | 11.78 | +28.48 |

Where the tones' peaks stay inside the fitted range, the model's output is within 0.00 dB of the transistors' and its IM3 is +0.8 dB off at -40 dBm, -0.3 dB off at -30 dBm.
Model and transistors part at -20 dBm per tone, where the model's output is +0.1 dB and its IM3 -2.2 dB off the transistors', -10 dBm per tone, where the model's output is +18.2 dB and its IM3 +28.5 dB off the transistors'. The polynomial grows where the transistors compress.

Model lines by corner at a few levels (the whole sweep, 2.5 dB steps, is in `study/records.csv`):

| corner | pin per tone (dBm) | output (dBm) | IM3 (dBm) | IIP3 (dBm) |
|---|---|---|---|---|
| tt | -40 | -26.74 | -111.56 | 2.41 |
| tt | -30 | -16.73 | -85.67 | 4.47 |
| tt | -20 | -7.07 | -39.99 | -3.54 |
| tt | -10 | 15.86 | 11.78 | -7.96 |
| ss_cold | -40 | -28.37 | -115.46 | 3.55 |
| ss_cold | -30 | -18.38 | -85.99 | 3.80 |
| ss_cold | -20 | -8.51 | -47.99 | -0.27 |
| ss_cold | -10 | 8.00 | 2.40 | -7.20 |
| ff_hot | -40 | -27.35 | -120.06 | 6.36 |
| ff_hot | -30 | -17.35 | -95.11 | 8.85 |
| ff_hot | -20 | -7.71 | -40.62 | -3.54 |
| ff_hot | -10 | 13.97 | 10.11 | -8.07 |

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
| tt_m40 | -40 | 17.42 | 6.02 | 16.83 | 4.73 | 5.66 | study/compare.csv |
| tt_p27 | 27 | 13.58 | 4.47 | 13.36 | 13.50 | 4.33 | study/compare.csv |
| tt_p85 | 85 | 20.37 | 7.63 | 19.86 | 7.65 | 7.38 | study/compare.csv |
| ss_m40 | -40 | 13.06 | 3.80 | 13.66 | 3.55 | 4.10 | study/compare.csv |
| ss_p27 | 27 | 22.17 | 9.08 | 22.30 |  | 9.07 | this run |
| ss_p85 | 85 | 20.18 | 8.20 | 25.38 |  | 10.78 | this run |
| ff_m40 | -40 | 19.67 | 7.10 | 18.66 |  | 6.87 | this run |
| ff_p27 | 27 | 8.51 | 0.51 | 8.37 |  | 0.52 | this run |
| ff_p85 | 85 | 23.60 | 8.85 | 20.20 | 3.93 | 7.16 | study/compare.csv |

Where both exist, the model's improvement is within 5.2 dB of the transistors' (worst ss_p85, -5.2 dB) and its IIP3 within 2.6 dB (worst ss_p85, -2.6 dB).

Of the transistor figures, the improvement is least at ff_p27: 8.4 dB, with 0.5 dBm IIP3; the locked corners tt, ss_cold and ff_hot do not hold that point.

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
| tt | tt, 1.8 V, 27 C, nominal | -17 | 4.49 | 4.33 | +0.16 | tt_p27 |
| ss_cold | ss, 1.62 V, -40 C, high | -18 | 3.83 | 4.10 | -0.27 | ss_m40 |
| ff_hot | ff, 1.98 V, 85 C, low | -17 | 8.89 | 7.16 | +1.72 | ff_p85 |
| ss_hot_lv | ss, 1.62 V, 85 C, high | -17 | 8.23 | 10.78 | -2.55 | ss_p85 |
| ff_hot_lv | ff, 1.62 V, 85 C, low | -16 | 5.82 | 5.94 | -0.12 | crossings |
| ff_cold_lv | ff, 1.62 V, -40 C, low | -16 | 3.23 | 3.21 | +0.01 | crossings |
| ff_cold_hv | ff, 1.98 V, -40 C, low | -17 | 7.14 | 6.87 | +0.27 | ff_m40 |
| ss_cold_hv | ss, 1.98 V, -40 C, high | -16 | 6.02 | 5.23 | +0.80 | crossings |
| ss_rclow | ss, 1.8 V, 27 C, low | -16 | 5.25 | 5.51 | -0.27 | crossings |
| ff_rchigh | ff, 1.8 V, 27 C, high | -20 | 0.71 | 0.67 | +0.04 | crossings |

Where both exist, the estimate is within 2.55 dB of the two-tone IIP3 (worst ss_hot_lv, -2.55 dB); more than 2 dB off at ss_hot_lv.

## What does not hold

- Above about -23 dBm per tone the two tones' peaks leave the fitted range and the
  model's lines are the polynomial extrapolated; the transistor points show how far that carries.
- The module has no temperature, supply or process of its own: every point is a fit of its own.
  It holds only at the point it was fitted at, at the trim code 100 and near 2.44 GHz (one
  quadrature term through ddt, no memory beyond it).
- The fits are `--fit-only`: no nf_db, so the module is noiseless here.
- The transistors' two tones run at 4 ps here (`study/records_twotone.sp`). Where the auxiliary
  cancels deepest (ss, 85 C, passives high) the 4 ps read moves by up to 6 dB from one 50 ns window
  to the next; the model bench runs its two tones at 2 ps (`study/grid_model.md`, `doc/failures.md`).
- The transistor figures at tt_m40, tt_p27, tt_p85, ss_m40 and ff_p85 come from another run
  (`study/compare.md` has its cell hashes, the same as here).
- The transistors' level sweep is at tt only; at the other points they ran at -30 dBm alone.

Cells as run (`git hash-object`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 11ee5a66e729214f2d8e141cecd774d79066b477 |
| ds_out.spice | aaa5f0eeb1e25152c67f1e27906753cd9e78cc28 |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 6e95874e308f9099d2c623fee9dad0f1c0ec77b1 |
| lna_top.spice | 5cb670f4b3aa722fbb42df01f53608650ee3c563 |
