"""One-tone fit: complex K1 to K9 and the IIP3 from a sweep of one tone at 2.44 GHz.

A is the amplitude of the incident wave at rf_in (half the 50 ohm source's EMF;
a tone of available power P has A = sqrt(2 * 50 ohm * P)), and Y the phasor of
the fundamental of v(rf_out) across the 50 ohm load, v = Re{Y exp(jwt)}.  The
gain G = Y/A of an odd polynomial up to the ninth order is

    G(A) = K1 + (3/4) K3 A^2 + (5/8) K5 A^4 + (35/64) K7 A^6 + (63/128) K9 A^8

with K1 .. K9 complex, which is linear in A^2: the fit is least squares on the
complex G, real and imaginary parts together, so a K3 in quadrature with K1 is
found as well as one in phase.  K7 and K9 take up the onset of the knee at the
window's top, which a fifth-order fit folds into K3 and K5.

The window: the fit takes the levels up to the first at which |G/G(first) - 1|
reaches FIT_CHANGE (all of them if none does), and refuses it if the gain has
moved by less than MIN_CHANGE there.  It follows the part: a part that compresses
early gets a shorter window, one that hardly moves needs levels higher up.

    A_IP3          (2/sqrt(3)) sqrt(|K1/K3|)                        cubic only
    iip3_dbm       two tones of amplitude A each (the tone level):
                   F   = K1 A + (9/4) K3 A^3 + (25/4) K5 A^5 + (1225/64) K7 A^7
                         + (3969/64) K9 A^9
                   IM3 = (3/4) K3 A^3 + (25/8) K5 A^5 + (735/64) K7 A^7 + (1323/32) K9 A^9
                   P_IIP3 = P_tone + (20 log10|F| - 20 log10|IM3|) / 2

The Verilog-A module carries K1, K3 and K5 only. module() gives it the K3 and K5 whose F and IM3
at the tone level are those of K1 to K9: where K3 is near its null, K7 and K9 set much of the IM3
at -30 dBm, and dropping them moved the module's IIP3 by 5 dB (doc/failures.md).

Input file: a header line `a_v re_v im_v`, then one row per level (A in volts,
real and imaginary parts of Y in volts), levels rising; '#' lines are comments.

Usage:
    python3 -m tiltproof.onetone SWEEP [--tone-dbm -30]
"""

import argparse
import math
import sys
from collections import namedtuple

import numpy as np

R_SOURCE = 50.0               # ohm, the port A and the dBm figures refer to
HEADER = ["a_v", "re_v", "im_v"]
MIN_LEVELS = 7                # five complex coefficients, and two levels to spare
MIN_CHANGE_DB = 0.05          # least gain change across the sweep that still determines K3
# the same bound on the complex change |G/G(Amin) - 1|: 0.58 %, i.e. 0.05 dB or 0.33 degrees
MIN_CHANGE = 10 ** (MIN_CHANGE_DB / 20) - 1
# the window's top: the first level where the gain has moved 1 % (0.09 dB). On the transistors the
# ninth-order fit held within 1 dB of the two-tone IIP3 with its top anywhere from 0.1 to 3 %
# (doc/failures.md, one-tone fit past the knee)
FIT_CHANGE = 0.01

Fit = namedtuple("Fit", "k1 k3 k5 k7 k9 rms")


class OnetoneError(Exception):
    """A sweep that cannot be read, or cannot be fitted."""

    def __init__(self, path, what):
        super().__init__(f"{path}: {what}")
        self.path = str(path)
        self.what = what


def dbm(amplitude, r=R_SOURCE):
    """Power of a sine of peak `amplitude` on `r`, in dBm (-inf for zero)."""
    p = amplitude ** 2 / (2.0 * r) / 1e-3
    return 10.0 * math.log10(p) if p > 0 else -math.inf


def amplitude(p_dbm, r=R_SOURCE):
    """Peak amplitude of a sine of `p_dbm` on `r`, in volts (-30 dBm on 50 ohm: 10 mV)."""
    return math.sqrt(2.0 * r * 1e-3 * 10 ** (p_dbm / 10.0))


def read_sweep(path):
    """Read a sweep file into (A, Y): amplitudes in volts and complex output phasors."""
    try:
        with open(path, "r", encoding="ascii", errors="replace") as f:
            text = f.read()
    except FileNotFoundError:
        raise OnetoneError(path, "file not found") from None
    except OSError as e:
        raise OnetoneError(path, f"cannot read ({e.strerror})") from None

    numbered = [(i + 1, ln.split()) for i, ln in enumerate(text.splitlines())
                if ln.strip() and not ln.lstrip().startswith("#")]
    if not numbered:
        raise OnetoneError(path, "empty file")
    line_no, header = numbered[0]
    if [h.lower() for h in header] != HEADER:
        raise OnetoneError(
            path, f"line {line_no}: header {' '.join(header)!r}, expected {' '.join(HEADER)!r}")
    rows = numbered[1:]
    if not rows:
        raise OnetoneError(path, "header line only, no levels")

    data = []
    for line_no, fields in rows:
        if len(fields) != len(HEADER):
            raise OnetoneError(
                path, f"line {line_no}: {len(fields)} fields, a row holds {len(HEADER)} ({' '.join(HEADER)})")
        values = []
        for name, field in zip(HEADER, fields):
            try:
                x = float(field)
            except ValueError:
                raise OnetoneError(path, f"line {line_no}, {name}: non-numeric field {field!r}") from None
            if not math.isfinite(x):
                raise OnetoneError(path, f"line {line_no}, {name}: {field} (NaN or inf) in the data")
            values.append(x)
        data.append(values)
    data = np.array(data)
    a, y = data[:, 0], data[:, 1] + 1j * data[:, 2]
    check_sweep(a, y, path, [n for n, _ in rows])
    return a, y


def check_sweep(a, y, path="one-tone fit", lines=None):
    """Raise unless (A, Y) is a sweep the fit can use; `lines` names the file's line of each level."""
    where = (lambda k: f"line {lines[k]}") if lines else (lambda k: f"level {k + 1}")
    if a.ndim != 1 or a.shape != y.shape:
        raise OnetoneError(path, f"{a.shape} amplitudes and {y.shape} outputs")
    if not (np.isfinite(a).all() and np.isfinite(y).all()):
        raise OnetoneError(path, "NaN or inf in the sweep")
    if a.size < MIN_LEVELS:
        raise OnetoneError(path, f"{a.size} levels, the fit needs at least {MIN_LEVELS}")
    if a[0] <= 0:
        raise OnetoneError(path, f"{where(0)}: amplitude {a[0]:.6g} V, it must be above zero")
    for k in range(1, a.size):
        if a[k] == a[k - 1]:
            raise OnetoneError(path, f"{where(k)}: level {a[k]:.6g} V repeated")
        if a[k] < a[k - 1]:
            raise OnetoneError(
                path, f"{where(k)}: levels out of order ({a[k - 1]:.6g} V then {a[k]:.6g} V), they must rise")
    dead = np.flatnonzero(y == 0)
    if dead.size:
        raise OnetoneError(path, f"{where(dead[0])}: output exactly zero")
    change = np.max(gain_change(a, y))
    if change < MIN_CHANGE:
        raise OnetoneError(
            path,
            f"gain changes by {100 * change:.3g} % across the sweep up to {dbm(a[-1]):.3g} dBm, "
            f"below {100 * MIN_CHANGE:.2g} % ({MIN_CHANGE_DB} dB): "
            "the sweep stays small-signal and K3 is not determined")


def gain_change(a, y):
    """|G/G(first) - 1| at each level: the complex change of the gain from the lowest level."""
    g = np.asarray(y) / np.asarray(a)
    return np.abs(g / g[0] - 1)


def window(a, y):
    """How many levels, from the lowest, the fit takes: up to the first where the gain has moved by
    FIT_CHANGE, and at least MIN_LEVELS; all of them if the gain never moves that far."""
    reached = np.flatnonzero(gain_change(a, y) >= FIT_CHANGE)
    if not reached.size:
        return len(a)
    return min(len(a), max(int(reached[0]) + 1, MIN_LEVELS))


def fit(a, y, path="one-tone fit"):
    """Least-squares K1 to K9 of G = Y/A over every level given; rms is the relative misfit of G."""
    a = np.asarray(a, dtype=float)
    y = np.asarray(y, dtype=complex)
    check_sweep(a, y, path)
    g = y / a
    x = a ** 2
    xs = x / x[-1]                                   # scaled powers keep the columns comparable
    basis = np.column_stack([np.ones_like(xs), xs, xs ** 2, xs ** 3, xs ** 4])
    # each level weighted by 1/|G|: every level's relative gain error counts the same
    w = 1.0 / np.abs(g)
    c, *_ = np.linalg.lstsq(basis * w[:, None], g * w, rcond=None)
    k1 = c[0]
    k3 = c[1] / x[-1] / (3 / 4)
    k5 = c[2] / x[-1] ** 2 / (5 / 8)
    k7 = c[3] / x[-1] ** 3 / (35 / 64)
    k9 = c[4] / x[-1] ** 4 / (63 / 128)
    rel = (basis @ c - g) / g
    rms = float(np.sqrt(np.mean(np.abs(rel) ** 2)))
    return Fit(complex(k1), complex(k3), complex(k5), complex(k7), complex(k9), rms)


def fit_window(a, y, path="one-tone fit"):
    """The fit over the window of a sweep, and the number of levels it took; the whole sweep is
    checked first, so a sweep refused as small-signal is one that never moves MIN_CHANGE."""
    a = np.asarray(a, dtype=float)
    y = np.asarray(y, dtype=complex)
    check_sweep(a, y, path)
    n = window(a, y)
    return fit(a[:n], y[:n], path), n


def a_ip3(k1, k3):
    """Input amplitude of the cubic third-order intercept, volts."""
    if k3 == 0:
        raise ValueError("K3 is zero: no third-order intercept")
    return 2.0 / math.sqrt(3.0) * math.sqrt(abs(k1 / k3))


def iip3_cubic_dbm(k1, k3):
    """IIP3 of the cubic term alone, dBm (available power of a tone of amplitude A_IP3)."""
    return dbm(a_ip3(k1, k3))


def iip3_dbm(k1, k3, k5, tone_dbm=-30.0, k7=0.0, k9=0.0):
    """IIP3 extrapolated from two tones at `tone_dbm` each, with K5, K7 and K9, dBm."""
    at = amplitude(tone_dbm)
    fund = (k1 * at + 9 / 4 * k3 * at ** 3 + 25 / 4 * k5 * at ** 5 + 1225 / 64 * k7 * at ** 7
            + 3969 / 64 * k9 * at ** 9)
    im3 = 3 / 4 * k3 * at ** 3 + 25 / 8 * k5 * at ** 5 + 735 / 64 * k7 * at ** 7 + 1323 / 32 * k9 * at ** 9
    if im3 == 0:
        raise ValueError(f"no third-order product at {tone_dbm} dBm per tone")
    return tone_dbm + (20 * math.log10(abs(fund)) - 20 * math.log10(abs(im3))) / 2


def module(f, tone_dbm=-30.0):
    """K1, K3 and K5 of the fifth-order module: the fit's series held at the tone level. Two tones
    of amplitude A give the module's fundamental and IM3 as those of K1 to K9 when
        (9/4) K3m A^3 + (25/4) K5m A^5 = (9/4) K3 A^3 + (25/4) K5 A^5 + (1225/64) K7 A^7 + (3969/64) K9 A^9
        (3/4) K3m A^3 + (25/8) K5m A^5 = (3/4) K3 A^3 + (25/8) K5 A^5 + (735/64) K7 A^7 + (1323/32) K9 A^9
    so K7 and K9 move into K3 and K5 as K5m = K5 + 4.9 K7 A^2 + ..., not dropped."""
    at = amplitude(tone_dbm)
    fund = (9 / 4 * f.k3 * at ** 3 + 25 / 4 * f.k5 * at ** 5 + 1225 / 64 * f.k7 * at ** 7
            + 3969 / 64 * f.k9 * at ** 9)
    im3 = 3 / 4 * f.k3 * at ** 3 + 25 / 8 * f.k5 * at ** 5 + 735 / 64 * f.k7 * at ** 7 + 1323 / 32 * f.k9 * at ** 9
    v = (3 * im3 - fund) * 8 / 25                    # K5m A^5
    u = (im3 - 25 / 8 * v) * 4 / 3                   # K3m A^3
    return complex(f.k1), complex(u / at ** 3), complex(v / at ** 5)


def figures(f, tone_dbm=-30.0):
    """Printed figures of a Fit, in order."""
    return {
        "k1_re": f.k1.real, "k1_im": f.k1.imag,
        "k3_re": f.k3.real, "k3_im": f.k3.imag,
        "k5_re": f.k5.real, "k5_im": f.k5.imag,
        "k7_re": f.k7.real, "k7_im": f.k7.imag,
        "k9_re": f.k9.real, "k9_im": f.k9.imag,
        "k1_db": 20 * math.log10(abs(f.k1)),
        "a_ip3_v": a_ip3(f.k1, f.k3),
        "iip3_cubic_dbm": iip3_cubic_dbm(f.k1, f.k3),
        "iip3_dbm": iip3_dbm(f.k1, f.k3, f.k5, tone_dbm, f.k7, f.k9),
        "fit_rms": f.rms,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tiltproof.onetone", description=__doc__.split("\n")[0])
    ap.add_argument("sweep", help="sweep file: a_v re_v im_v, one row per level; the fit takes its window")
    ap.add_argument("--tone-dbm", type=float, default=-30.0,
                    help="available power per tone of the two-tone IIP3, dBm")
    args = ap.parse_args(argv)

    try:
        a, y = read_sweep(args.sweep)
        f, n = fit_window(a, y, args.sweep)
        fig = figures(f, args.tone_dbm)
        fig.update(fit_levels=n, fit_top_dbm=dbm(a[n - 1]))
    except OnetoneError as e:
        print(f"onetone: error: {e}", file=sys.stderr)
        return 1
    except ValueError as e:
        print(f"onetone: error: {args.sweep}: {e}", file=sys.stderr)
        return 1

    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
