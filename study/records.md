# Records on the model: output and IM3 against input power, IM3 improvement against temperature

Outside CI and not part of the IP. At each point we fit the Verilog-A module (`model/lna.va`) to the
transistors with `python3 -m tiltproof.modelbench --fit-only` (lna_core, ds_out and ds_bias extracted,
cgm_ref as schematic, through `signoff sim study/records.toml fit_on|fit_off --corner C`), then run the
module's two-tone transient (2.42 and 2.44 GHz, equal tones, 4 ps, reltol 1e-5, one 50 ns window
after 10 ns) in ngspice, read by `tiltproof.twotone.levels`. IM3 is the worse side throughout.

Run of 2026-12-24 16:51 UTC: `make records` (`python3 study/records.py`), 31.5 minutes
wall, 92.4 CPU-minutes, at most 3 simulations at once.
Not run: fit on ff_m40 (gain changes by 0.502 % across the sweep, below 0.58 % (0.05 dB): the sweep stays small-signal and K3 is not determined).

## Output and IM3 against input power

The fit spans the one-tone levels of `modelbench.LEVELS_DBM`, -36 to -17 dBm. Outside that
range the model's lines are the fifth-order polynomial extrapolated, not a fit: above
-17 dBm the module has no order above K5 and nothing that limits its output. Two equal
tones peak at twice the amplitude of one, so a two-tone level of P per tone drives the polynomial
as far as one tone at P + 6 dB: the fit covers two-tone levels up to about -23 dBm per tone.
lna_core, ds_out and ds_bias are extracted from `build/gds/` as drawn when the record ran.
The transistor points are the LNA's own two-tone run at tt (`study/records_twotone.sp`, the
tones set by `--at pin_dbm=P`). The model at each limits corner is fitted at that corner.

| pin per tone (dBm) | output, transistors (dBm) | output, model (dBm) | IM3, transistors (dBm) | IM3, model (dBm) | IM3 model less transistors (dB) |
|---|---|---|---|---|---|
| -40 | -27.26 | -27.26 | -118.43 | -115.34 | +3.09 |
| -30 | -17.26 | -17.26 | -92.82 | -91.65 | +1.17 |
| -20 | -7.58 | -7.58 | -41.30 | -41.15 | +0.15 |
| -10 | -2.32 | 14.10 | -17.12 | 10.28 | +27.40 |

Where the tones' peaks stay inside the fitted range, the model's output is within 0.00 dB of the transistors' and its IM3 is +3.1 dB off at -40 dBm, +1.2 dB off at -30 dBm.
There the auxiliary has cancelled most of K3: at -36 dBm, the lowest fitted level, the cubic term moves the one-tone gain by 9.7e-05 of K1 (from the model's IM3 at -45 dBm), against a fit misfit of 7.0e-05 rms, so K3 is set mostly by the upper levels together with K5, and the low-level IM3, which K3 alone sets, carries that error.
Past the range the extrapolation still holds at -20 dBm per tone (output -0.00 dB, IM3 +0.1 dB).
Model and transistors part at -10 dBm per tone, where the model's output is +16.4 dB and its IM3 +27.4 dB off the transistors'. The polynomial grows where the transistors compress.

Model lines by corner at a few levels (the whole sweep, 2.5 dB steps, is in `study/records.csv`):

| corner | pin per tone (dBm) | output (dBm) | IM3 (dBm) | IIP3 (dBm) |
|---|---|---|---|---|
| tt | -40 | -27.26 | -115.34 | 4.04 |
| tt | -30 | -17.26 | -91.65 | 7.19 |
| tt | -20 | -7.58 | -41.15 | -3.22 |
| tt | -10 | 14.10 | 10.28 | -8.09 |
| ss_cold | -40 | -28.58 | -122.84 | 7.13 |
| ss_cold | -30 | -18.58 | -89.61 | 5.51 |
| ss_cold | -20 | -8.82 | -46.15 | -1.34 |
| ss_cold | -10 | 4.35 | 2.99 | -9.32 |
| ff_hot | -40 | -28.07 | -121.58 | 6.75 |
| ff_hot | -30 | -18.07 | -91.93 | 6.89 |
| ff_hot | -20 | -8.32 | -44.69 | -1.82 |
| ff_hot | -10 | 8.24 | 5.73 | -8.74 |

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
| tt_m40 | -40 | 16.53 | 6.31 | 17.15 | 3.82 | 6.55 | study/compare.csv |
| tt_p27 | 27 | 17.53 | 7.19 | 18.50 | 18.48 | 7.78 | study/compare.csv |
| tt_p85 | 85 | 19.31 | 7.76 | 17.49 | 10.89 | 6.86 | study/compare.csv |
| ss_m40 | -40 | 15.21 | 5.51 | 14.37 | 3.49 | 5.04 | study/compare.csv |
| ss_p27 | 27 | 18.17 | 7.62 | 16.35 |  | 6.64 | this run |
| ss_p85 | 85 | 13.14 | 5.14 | 12.37 |  | 4.71 | this run |
| ff_m40 | -40 |  |  | 11.11 |  | 3.92 | this run |
| ff_p27 | 27 | 9.95 | 2.35 | 8.50 |  | 1.54 | this run |
| ff_p85 | 85 | 17.67 | 6.89 | 14.70 | 4.60 | 5.33 | study/compare.csv |

Where both exist, the model's improvement is within 3.0 dB of the transistors' (worst ff_p85, +3.0 dB) and its IIP3 within 1.6 dB (worst ff_p85, +1.6 dB).

Of the transistor figures, the improvement is least at ff_p27: 8.5 dB, with 1.5 dBm IIP3; the locked corners tt, ss_cold and ff_hot do not hold that point.

![records_temp](records_temp.png)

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
- No model at ff_m40 with aux_en on: over -36 to -17 dBm the one-tone gain moves
  less than the fitter's 0.05 dB bound, so K3 is not determined there; a fit at that point
  needs one-tone levels above -17 dBm.
  The transistors' own pair there gives 11.1 dB of improvement and 3.9 dBm IIP3:
  the two-tone IM3 is there although the one-tone gain hardly moves, so the bound refuses a
  point the model would be needed at.

Cells as run (`git hash-object`):

| cell file | hash |
|---|---|
| cgm_ref.spice | aefd94262aee199f17f861f7062de99aa40d1ac9 |
| ds_bias.spice | 3d5cdf681c18cc8772c955b8ed2203b79830857d |
| ds_out.spice | 3b59f184f62fb49b6dba9746e64bb0e0070fce6a |
| ind_q10.spice | b2a9b711eb7f4dc5ccc54e228f778a175a918885 |
| lna_core.spice | 0eecc916a12865ae069eb9240e8c46dfef587c84 |
| lna_top.spice | e7f508beb7477f46e3e5867fd357887e4fd574de |
