"""Study: the auxiliary current that cancels IM3, against temperature, beside what the bias delivers."""
import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tiltproof.twotone import dbm  # noqa: E402
from tiltproof.waveform import grid_points, read_wrdata, resample  # noqa: E402

sys.path.insert(0, str(ROOT / "study"))
from compare import run_folder  # noqa: E402

F1, F2, T0, PERIOD = 2.42e9, 2.44e9, 10e-9, 50e-9
CORNERS = [f"{p}_{t}" for p in ("tt", "ss", "ff") for t in ("cold", "room", "hot")]
TEMPS = {"cold": -40, "room": 27, "hot": 85}
EXTRA = {"lk_ss_cold": -40, "lk_ff_hot": 85, "x_ss_hot_low": 85, "x_ff_hot_low": 85, "x_ff_cold_high": -40,
         "x_ss_cold_high": -40, "x_ss_rlow": 27, "x_ff_rhigh": 27}


def temp_of(corner):
    return EXTRA.get(corner, TEMPS.get(corner.split("_")[-1]))


def phasors(path):
    """Complex amplitudes of the two IM3 products (2.40, 2.46 GHz) over one 50 ns window."""
    rec = read_wrdata(path)
    n = grid_points(PERIOD, 2e-12)
    grid = T0 + PERIOD * np.arange(n) / n
    x = resample(rec.time, rec.vector(column=1), grid)
    out = []
    for f in (2 * F1 - F2, 2 * F2 - F1):
        k = round(f * PERIOD)
        out.append(2.0 * np.dot(x, np.exp(-2j * np.pi * ((k * np.arange(n)) % n) / n)) / n)
    return np.array(out)


def run_corner(corner, out, config):
    dest = out / corner
    cmd = ["signoff", "sim", config, "aux_temp", "--corner", corner, "--schematic", "--out", str(dest)]
    return run_folder(cmd, dest, "aux_temp", "op.txt")


def read_corner(folder):
    op, points = {}, []
    for line in (folder / "op.txt").read_text().splitlines():
        parts = line.split()
        if parts[0] == "point":
            points.append((parts[1], float(parts[2])))
        elif len(parts) == 3 and parts[1] == "=":
            op[parts[0]] = float(parts[2])
    off = phasors(folder / "off.txt")
    rows = [("nom", op["i5_nom_ua"], phasors(folder / "nom.txt"))]
    rows += [(d, i5, phasors(folder / f"on{d}")) for d, i5 in points]
    rows.sort(key=lambda r: r[1])
    table = []
    for d, i5, on in rows:
        gain = min(dbm(abs(off[s])) - dbm(abs(on[s])) for s in (0, 1))
        # residue along the uncancelled product: its sign flips where the auxiliary cancels
        signed = np.mean([np.real(on[s] * np.conj(off[s])) / abs(off[s]) ** 2 for s in (0, 1)])
        table.append(dict(point=d, i5_ua=i5, im3_gain_db=gain, residue=signed))
    return op, table


def optimum(table):
    """I5 where the in-phase residue crosses zero, interpolated in ln I5."""
    for a, b in zip(table, table[1:]):
        if a["residue"] > 0 >= b["residue"] or a["residue"] < 0 <= b["residue"]:
            la, lb = np.log(a["i5_ua"]), np.log(b["i5_ua"])
            frac = a["residue"] / (a["residue"] - b["residue"])
            return float(np.exp(la + frac * (lb - la)))
    return float("nan")


def plot(lines, path):
    """Delivered and cancelling auxiliary current against temperature, one colour a process."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4))
    for proc, colour in (("tt", "k"), ("ss", "b"), ("ff", "r")):
        rows = {}
        for r in lines:
            if r["corner"] in CORNERS and r["corner"].startswith(proc):
                rows[r["temp"]] = r
        temps = sorted(rows)
        ax.plot(temps, [rows[t]["i5_opt_ua"] for t in temps], colour + "o-", label=f"{proc} optimum")
        ax.plot(temps, [rows[t]["i5_nom_ua"] for t in temps], colour + "s--", label=f"{proc} delivered")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("auxiliary current I5 (uA)")
    ax.set_title("Auxiliary current: IM3 optimum and bias, 1.8 V, schematic")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default=str(ROOT / "build" / "aux_temp"))
    ap.add_argument("--config", default="study/aux_temp.toml")
    ap.add_argument("--corners", nargs="*", default=CORNERS)
    ap.add_argument("--csv", default=str(ROOT / "study" / "aux_temp.csv"))
    ap.add_argument("--png", default=str(ROOT / "study" / "aux_temp.png"))
    args = ap.parse_args()
    out = Path(args.out)

    with ThreadPoolExecutor(args.jobs) as pool:
        folders = dict(zip(args.corners, pool.map(lambda c: run_corner(c, out, args.config), args.corners)))

    lines = []
    for corner in args.corners:
        op, table = read_corner(folders[corner])
        best = optimum(table)
        for row in table:
            lines.append(dict(corner=corner, temp=temp_of(corner), i5_nom_ua=op["i5_nom_ua"],
                              i3_nom_ma=op["i3_nom_ma"], i5_opt_ua=best, **row))
        nom = next(r for r in table if r["point"] == "nom")
        print(f"{corner}: delivered {op['i5_nom_ua']:.1f} uA ({nom['im3_gain_db']:.1f} dB), "
              f"optimum {best:.1f} uA, ratio {best / op['i5_nom_ua']:.2f}")
    with open(args.csv, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(lines[0]))
        w.writeheader()
        w.writerows(lines)
    if all(c in args.corners for c in CORNERS):
        plot(lines, args.png)


if __name__ == "__main__":
    main()
