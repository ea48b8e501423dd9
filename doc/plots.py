"""Datasheet plots from named runs: S21 and S11, NF, and the one-tone gain with its fit."""
import argparse
import csv
import datetime
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tiltproof import onetone  # noqa: E402

OUT = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BAND = (2.40, 2.48)              # GHz
S21_MIN, S11_MAX, NF_MAX = 9.0, -6.0, 5.0
SIZE = (7.0, 4.5)                # inches at 100 dpi: 700 x 450 px
DPI = 100
MAX_BYTES = 100_000


class RunError(Exception):
    """A run folder or data file that the plots cannot use."""


def run_corner(run):
    """The one corner a `signoff sim --corner C` run was made at, from its values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: missing (not a finished signoff sim run)")
    with open(path, newline="") as f:
        # crossings such as "ss_cold temp=85" carry a space; the plain corner does not
        where = {row["where"] for row in csv.DictReader(f) if " " not in row["where"]}
    if len(where) != 1:
        raise RunError(f"{path}: expected one plain corner, found {sorted(where) or 'none'}")
    return where.pop()


def netlists(run):
    """'extracted A, B; schematic C' from the netlists signoff simulated."""
    folder = run / "netlists"
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise RunError(f"{folder}: no netlists")
    schematic = [p.name[:-len(".schematic.spice")] for p in files if p.name.endswith(".schematic.spice")]
    extracted = [p.stem for p in files if not p.name.endswith(".schematic.spice")]
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts)


def stamp(path):
    """File time in UTC, the time the run wrote it."""
    t = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return t.strftime("%Y-%m-%d %H:%M UTC")


def read_curves(path, names):
    """Frequency in GHz and the named columns of a wrdata file written with wr_singlescale."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    with open(path) as f:
        header = f.readline().split()
    if header[:1] != ["frequency"] or any(n not in header for n in names):
        raise RunError(f"{path}: header {' '.join(header)!r}, expected frequency and {', '.join(names)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or not np.isfinite(data).all():
        raise RunError(f"{path}: {data.shape[1]} columns for {len(header)} names, or NaN in the data")
    return data[:, 0] / 1e9, [data[:, header.index(n)] for n in names]


def load(runs, bench, filename, names):
    """Per corner: (curves, run time); and the one netlist line all the runs share."""
    out, nets = {}, set()
    for run in runs:
        run = Path(run)
        corner = run_corner(run)
        path = run / "spec" / bench / corner / filename
        f, cols = read_curves(path, names)
        out[corner] = (f, cols, stamp(path))
        nets.add(netlists(run))
    if len(nets) != 1:
        raise RunError(f"{bench} runs simulated different netlists: {' | '.join(sorted(nets))}")
    return out, nets.pop()


def caption(bench, curves, nets):
    days = sorted({t[:10] for _, _, t in curves.values()})
    return f"{bench} bench, {', '.join(curves)}, {', '.join(days)}; {nets}"


def label(corner, t):
    return f"{corner} ({t[11:]})"


def save(fig, name):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / name
    fig.savefig(path, dpi=DPI)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise RunError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)")


def plot_sparam(plt, runs):
    curves, nets = load(runs, "sparam", "sparam_curves.txt", ["s21_curve_db", "s11_curve_db"])
    fig, (a21, a11) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner, (f, (s21, s11), t) in curves.items():
        a21.plot(f, s21, color=COLOURS.get(corner), label=label(corner, t))
        a11.plot(f, s11, color=COLOURS.get(corner), label=label(corner, t))
    for ax, limit, name in ((a21, S21_MIN, "S21 (dB)"), (a11, S11_MAX, "S11 (dB)")):
        ax.axvspan(*BAND, color="0.85", zorder=0)
        ax.axhline(limit, color="k", ls="--", lw=1)
        ax.set_ylabel(name)
        ax.grid(alpha=0.3)
    a21.text(1.05, S21_MIN + 0.5, f"S21 >= {S21_MIN:g} dB", fontsize=8)
    a11.text(1.05, S11_MAX + 0.8, f"S11 <= {S11_MAX:g} dB", fontsize=8)
    a11.legend(fontsize=8, loc="lower right")
    a11.set_xlabel("frequency (GHz); 2.40 to 2.48 GHz shaded")
    a11.set_xlim(1, 4)
    fig.suptitle(caption("sparam", curves, nets), fontsize=8)
    fig.tight_layout()
    save(fig, "sparam.png")
    plt.close(fig)


def plot_nf(plt, runs):
    curves, nets = load(runs, "noise", "nf_curve.txt", ["nf_curve_db"])
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, (f, (nf,), t) in curves.items():
        ax.plot(f, nf, color=COLOURS.get(corner), label=label(corner, t))
    ax.axvspan(*BAND, color="0.85", zorder=0)
    ax.axhline(NF_MAX, color="k", ls="--", lw=1)
    ax.text(2.15, NF_MAX + 0.05, f"NF <= {NF_MAX:g} dB", fontsize=8)
    ax.set_xlim(2.0, 2.9)
    ax.set_xlabel("frequency (GHz); 2.40 to 2.48 GHz shaded")
    ax.set_ylabel("NF (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title(caption("noise", curves, nets), fontsize=8)
    fig.tight_layout()
    save(fig, "nf.png")
    plt.close(fig)


def plot_onetone(plt, sweep):
    sweep = Path(sweep)
    a, y = onetone.read_sweep(sweep)
    k, n = onetone.fit_window(a, y, sweep)
    g = y / a
    x = np.linspace(0, a[n - 1] ** 2 * 1.05, 200)
    gfit = (k.k1 + 3 / 4 * k.k3 * x + 5 / 8 * k.k5 * x ** 2 + 35 / 64 * k.k7 * x ** 3
            + 63 / 128 * k.k9 * x ** 4)
    k1, k3, k5 = onetone.module(k)
    gmod = k1 + 3 / 4 * k3 * x + 5 / 8 * k5 * x ** 2
    # the sweep sits in spec/BENCH/CORNER of its run folder
    run, bench, corner = sweep.parents[3], sweep.parent.parent.name, sweep.parent.name
    title = f"{bench} bench, {corner}, {stamp(sweep)}, run {run.name}; {netlists(run)}"

    fig, (am, ap) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    am.plot(a ** 2 * 1e3, 20 * np.log10(np.abs(g)), "o", ms=4, label="transistor sweep, 2.44 GHz")
    am.plot(x * 1e3, 20 * np.log10(np.abs(gfit)), "-", lw=1,
            label=f"fit K1 to K9 over the lowest {n} levels, rms {100 * k.rms:.3g} %")
    am.plot(x * 1e3, 20 * np.log10(np.abs(gmod)), "--", lw=1,
            label="module K1, K3, K5, held at -30 dBm per tone")
    ap.plot(a ** 2 * 1e3, np.angle(g, deg=True), "o", ms=4)
    ap.plot(x * 1e3, np.angle(gfit, deg=True), "-", lw=1)
    ap.plot(x * 1e3, np.angle(gmod, deg=True), "--", lw=1)
    am.set_ylabel("|G| (dB)")
    ap.set_ylabel("phase of G (deg)")
    ap.set_xlabel("A$^2$ (10$^{-3}$ V$^2$), A the incident amplitude at rf_in")
    for ax in (am, ap):
        ax.grid(alpha=0.3)
    am.legend(fontsize=8)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    save(fig, "onetone.png")
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--sparam", nargs="+", default=[f"build/plots/sparam_{c}" for c in CORNERS],
                    help="sparam run folders (signoff sim --out), one a corner")
    ap.add_argument("--noise", nargs="+", default=[f"build/plots/noise_{c}" for c in CORNERS],
                    help="noise run folders, one a corner")
    ap.add_argument("--onetone", default="build/signoff/lna/spec/model/tt/onetone_sweep.txt",
                    help="onetone_sweep.txt of a model bench run")
    args = ap.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    resolve = lambda p: Path(p) if Path(p).is_absolute() else ROOT / p  # noqa: E731
    try:
        plot_sparam(plt, [resolve(p) for p in args.sparam])
        plot_nf(plt, [resolve(p) for p in args.noise])
        plot_onetone(plt, resolve(args.onetone))
    except (RunError, onetone.OnetoneError) as e:
        print(f"plots: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
