"""Two-tone read: output levels, IIP3 and the IM3 improvement of the auxiliary follower.

Two tones f1 = 2.420 GHz and f2 = 2.440 GHz, each at Pin available from 50 ohm.
The third-order products sit at 2f1-f2 = 2.400 GHz and 2f2-f1 = 2.460 GHz.  All
four lie on 20 MHz bins, so one window of T = 1/|f2-f1| = 50 ns holds a whole
number of periods of each, and the rectangular-window DFT evaluated at k = f*T
is exact for the periodic output.  The output v(rf_out), across the 50 ohm
load, is resampled uniformly over [t0, t0 + T) with a step of at most 2 ps.

    amplitude   A = 2 |X_k| / N
    power       P = 10 log10(A^2 / (2 * 50 ohm) / 1 mW)       dBm
    IIP3 side   IIP3_s = Pin + (Pfund_s - PIM3_s) / 2           dBm
                Pfund_s: the tone next to that product (2.400 -> 2.420, 2.460 -> 2.440)

Figures (ON: auxiliary follower enabled, OFF: disabled):
    gain_db      Pout(f2, ON) - Pin
    iip3_dbm     worse (lower) side, ON
    im3_gain_db  worse (smaller) side of PIM3(OFF) - PIM3(ON)
    floor_dbm    largest level at bins where the circuit puts (almost) nothing:
                 the fifth-order bins 3f1-2f2, 3f2-2f1 (2.38, 2.48 GHz) and the
                 thirteenth-order bin f1 - 6|f2-f1| (2.30 GHz).  Printed only.

Usage:
    python3 -m tiltproof.twotone --on ON.txt --off OFF.txt [--node 'v(rf_out)']
        [--column N] [--t0 10e-9] [--pin -30] [--f1 2.42e9] [--f2 2.44e9]
    python3 -m tiltproof.twotone --single RUN.txt ...      (ON figures only)
"""

import argparse
import math
import sys

import numpy as np

from tiltproof.waveform import WaveformError, check_covers, grid_points, read_wrdata, resample

R_LOAD = 50.0          # ohm, the load v(rf_out) is taken across
MAX_STEP = 2e-12       # s, resampling step bound: 200 points a period at 2.46 GHz


def dbm(amplitude, r=R_LOAD):
    """Power of a sine of peak `amplitude` into `r`, in dBm (-inf for zero)."""
    p = amplitude ** 2 / (2.0 * r) / 1e-3
    return 10.0 * math.log10(p) if p > 0 else -math.inf


def bin_index(f, period, path="two-tone read"):
    """DFT bin k = f*T; raise unless f sits on a bin of the window."""
    k = f * period
    kr = round(k)
    if abs(k - kr) > 1e-6:
        raise WaveformError(
            path, f"{f / 1e9:.6g} GHz is not on a bin of the {period * 1e9:.6g} ns window (k = {k:.6g})")
    return int(kr)


def tone_amplitudes(t, v, t0, period, freqs, points=None, path="two-tone read"):
    """Peak amplitude at each frequency, from a DFT over one window [t0, t0 + period).

    t, v: the record (any spacing, increasing t).  The window is resampled with
    `points` uniform samples (default: step <= 2 ps).  Returns {f: amplitude}.
    """
    n = points or grid_points(period, MAX_STEP)
    check_covers(path, t, t0, t0 + period)
    grid = t0 + period * np.arange(n) / n
    x = resample(t, v, grid)
    idx = np.arange(n)
    out = {}
    for f in freqs:
        k = bin_index(f, period, path)
        # k*idx mod n in integers keeps the phase exact for long windows
        phase = 2.0 * np.pi * ((k * idx) % n) / n
        xk = np.dot(x, np.exp(-1j * phase))
        out[f] = 2.0 * abs(xk) / n
    return out


def read_tones(t, v, t0, period, freqs, points=None, path="two-tone read"):
    """Output power in dBm at each frequency (see tone_amplitudes). Returns {f: dBm}."""
    amps = tone_amplitudes(t, v, t0, period, freqs, points, path)
    return {f: dbm(a) for f, a in amps.items()}


def iip3_from_levels(pin, pfund, pim3):
    """Input third-order intercept of one side, dBm: Pin + (Pfund - PIM3)/2."""
    return pin + (pfund - pim3) / 2.0


def plan(f1, f2):
    """Frequencies of the read: the tones, the two IM3 products with their tones, the floor bins."""
    lo_tone, hi_tone = min(f1, f2), max(f1, f2)
    d = hi_tone - lo_tone
    if d <= 0:
        raise ValueError("f1 and f2 must differ")
    return {
        "im3_lo": 2 * lo_tone - hi_tone, "fund_lo": lo_tone,
        "im3_hi": 2 * hi_tone - lo_tone, "fund_hi": hi_tone,
        "floor": [3 * lo_tone - 2 * hi_tone, 3 * hi_tone - 2 * lo_tone, lo_tone - 6 * d],
    }


def levels(t, v, t0, f1, f2, period=None, points=None, path="two-tone read"):
    """All levels of one run, in dBm: f1, f2, both IM3 products, both sides' IIP3 needs, floor."""
    period = period or 1.0 / abs(f2 - f1)
    p = plan(f1, f2)
    freqs = [f1, f2, p["im3_lo"], p["im3_hi"]] + p["floor"]
    lv = read_tones(t, v, t0, period, freqs, points, path)
    return {
        "f1": lv[f1], "f2": lv[f2],
        "fund_lo": lv[p["fund_lo"]], "fund_hi": lv[p["fund_hi"]],
        "im3_lo": lv[p["im3_lo"]], "im3_hi": lv[p["im3_hi"]],
        "floor": max(lv[f] for f in p["floor"]),
    }


def iip3_sides(lv, pin):
    """(IIP3 at the low IM3 side, IIP3 at the high side), dBm."""
    return (iip3_from_levels(pin, lv["fund_lo"], lv["im3_lo"]),
            iip3_from_levels(pin, lv["fund_hi"], lv["im3_hi"]))


def single_figures(on, pin):
    """Figures of one run with the auxiliary follower enabled."""
    return {
        "gain_db": on["f2"] - pin,
        "iip3_dbm": min(iip3_sides(on, pin)),
        "pout_f1_dbm": on["f1"],
        "pout_f2_dbm": on["f2"],
        "im3_lo_dbm": on["im3_lo"],
        "im3_hi_dbm": on["im3_hi"],
        "floor_dbm": on["floor"],
    }


def pair_figures(on, off, pin):
    """Figures of the ON/OFF pair: the single-run figures plus the improvement and OFF levels."""
    fig = single_figures(on, pin)
    fig["im3_gain_db"] = min(off["im3_lo"] - on["im3_lo"], off["im3_hi"] - on["im3_hi"])
    fig["im3_lo_off_dbm"] = off["im3_lo"]
    fig["im3_hi_off_dbm"] = off["im3_hi"]
    fig["iip3_off_dbm"] = min(iip3_sides(off, pin))
    fig["floor_off_dbm"] = off["floor"]
    return fig


ORDER = ["gain_db", "iip3_dbm", "im3_gain_db", "pout_f1_dbm", "pout_f2_dbm", "im3_lo_dbm",
         "im3_hi_dbm", "im3_lo_off_dbm", "im3_hi_off_dbm", "iip3_off_dbm", "floor_dbm",
         "floor_off_dbm"]


def file_levels(path, node, t0, f1, f2, period=None, points=None, column=None):
    """levels() of one wrdata file's vector; a level that reads exactly zero is an error."""
    rec = read_wrdata(path)
    v = rec.vector(node=node, column=column)
    lv = levels(rec.time, v, t0, f1, f2, period, points, path)
    for name, value in lv.items():
        if not math.isfinite(value):
            raise WaveformError(path, f"level {name} reads exactly zero: is the output flat?")
    return lv


def run_levels(path, args):
    return file_levels(path, args.node, args.t0, args.f1, args.f2, args.period, args.points, args.column)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tiltproof.twotone", description=__doc__.split("\n")[0])
    ap.add_argument("--on", help="wrdata file, auxiliary follower enabled")
    ap.add_argument("--off", help="wrdata file, auxiliary follower disabled")
    ap.add_argument("--single", help="one run (follower enabled), no OFF file: ON figures only")
    ap.add_argument("--node", default="v(rf_out)", help="vector name (needs a wrdata header)")
    ap.add_argument("--column", type=int, help="vector position, 1 = first vector after the file name")
    ap.add_argument("--t0", type=float, default=10e-9, help="window start, s")
    ap.add_argument("--pin", type=float, default=-30.0, help="available power per tone, dBm")
    ap.add_argument("--f1", type=float, default=2.42e9)
    ap.add_argument("--f2", type=float, default=2.44e9)
    ap.add_argument("--period", type=float, help="window length, s (default 1/|f2-f1|)")
    ap.add_argument("--points", type=int, help="uniform points in the window (default: step <= 2 ps)")
    args = ap.parse_args(argv)

    if args.single and (args.on or args.off):
        ap.error("--single takes no --on/--off")
    if not args.single and not (args.on and args.off):
        ap.error("give --on and --off, or --single")

    try:
        if args.single:
            fig = single_figures(run_levels(args.single, args), args.pin)
        else:
            fig = pair_figures(run_levels(args.on, args), run_levels(args.off, args), args.pin)
    except (WaveformError, ValueError) as e:
        print(f"twotone: error: {e}", file=sys.stderr)
        return 1

    for name in ORDER:
        if name in fig:
            print(f"{name} = {fig[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
