"""Study: the IM3 at rf_out split into the input stage's part and the followers' own, auxiliary on and off."""
import argparse
import csv
import datetime
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))
from tiltproof.waveform import grid_points, read_wrdata, resample  # noqa: E402
from compare import cells_table, run_folder, snapshot_cells  # noqa: E402

CONFIG = "study/split.toml"
OUT = ROOT / "build" / "split"
CELL_DIR = Path("build/split/cells")
F1, F2, T0, PERIOD = 2.42e9, 2.44e9, 10e-9, 50e-9
SIDES = ((2 * F1 - F2, F1), (2 * F2 - F1, F2))    # each product and the tone next to it
POINTS = [f"{p}_{t}" for p in ("tt", "ss", "ff") for t in ("m40", "p27", "p85")]
EXTRA = ["ff_rchigh"]
TEMPS = {"m40": -40, "p27": 27, "p85": 85, "rchigh": 27}
NODES = ("v(rf_out)", "v(xdut.tank)")


def dbv(x):
    return 20 * np.log10(abs(x)) if abs(x) > 0 else -np.inf


def phasors(path):
    """Complex amplitudes at the tones and products of rf_out and the tank, one 50 ns window."""
    rec = read_wrdata(path)
    n = grid_points(PERIOD, 2e-12)
    grid = T0 + PERIOD * np.arange(n) / n
    out = {}
    for node in NODES:
        x = resample(rec.time, rec.vector(node), grid)
        for f in (F1, F2, 2 * F1 - F2, 2 * F2 - F1):
            k = round(f * PERIOD)
            out[node, f] = 2.0 * np.dot(x, np.exp(-2j * np.pi * ((k * np.arange(n)) % n) / n)) / n
    return out


def split(ph):
    """Per side: total IM3 at rf_out, the input stage's part (the tank's IM3 carried by the followers'
    gain at the next tone) and the followers' own (the rest)."""
    sides = []
    for fim, ftone in SIDES:
        gain = ph["v(rf_out)", ftone] / ph["v(xdut.tank)", ftone]
        total = ph["v(rf_out)", fim]
        stage = gain * ph["v(xdut.tank)", fim]
        sides.append(dict(total=total, stage=stage, own=total - stage, gain=gain))
    return sides


def run_point(point, cell_dir, gds):
    dest = OUT / point
    cmd = ["signoff", "sim", CONFIG, "split", "--corner", point, "-D", f"cell_dir={cell_dir}", "-D", f"gds={gds}",
           "--out", str(dest.relative_to(ROOT))]
    return run_folder(cmd, dest, "split", "split_off.txt")


def read_point(point, out=OUT):
    folder = next((out / point).glob("spec/split/*/"))
    on, off = split(phasors(folder / "split_on.txt")), split(phasors(folder / "split_off.txt"))
    rows = []
    for side, (fim, _) in enumerate(SIDES):
        ref = off[side]["total"]
        row = dict(point=point, process=point.split("_")[0], temp_c=TEMPS.get(point.partition("_")[2]),
                   product_ghz=fim / 1e9)
        for state, s in (("off", off[side]), ("on", on[side])):
            for part in ("total", "stage", "own"):
                row[f"{part}_{state}_dbv"] = dbv(s[part])
                # phase against the auxiliary-off total at the same product
                row[f"{part}_{state}_deg"] = float(np.degrees(np.angle(s[part] / ref)))
        row["improvement_db"] = dbv(off[side]["total"]) - dbv(on[side]["total"])
        # the improvement if the followers' own IM3 were cancelled entirely: total off over the stage's part
        row["stage_cap_db"] = dbv(off[side]["total"]) - dbv(on[side]["stage"])
        rows.append(row)
    return rows


def worse(rows):
    """The side of the smaller improvement, as the twotone bench reads it."""
    return min(rows, key=lambda r: r["improvement_db"])


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    for ax, proc in zip(axes, ("tt", "ss", "ff")):
        pts = sorted((r for r in rows if r["process"] == proc and r["point"] in POINTS),
                     key=lambda r: r["temp_c"])
        t = [r["temp_c"] for r in pts]
        ax.plot(t, [r["total_off_dbv"] for r in pts], "ks--", label="total, aux off")
        ax.plot(t, [r["total_on_dbv"] for r in pts], "ko-", label="total, aux on")
        ax.plot(t, [r["stage_on_dbv"] for r in pts], "r^-", label="input stage, aux on")
        ax.plot(t, [r["own_off_dbv"] for r in pts], "bs--", label="followers, aux off")
        ax.plot(t, [r["own_on_dbv"] for r in pts], "bo-", label="followers, aux on")
        ax.set_title(f"{proc}, 1.8 V")
        ax.set_xlabel("temperature (C)")
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("IM3 at rf_out, worse side (dBV)")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=5)
    ap.add_argument("--read-only", action="store_true", help="read the runs in build/split again")
    ap.add_argument("--gds", default="build/gds", help="the drawn blocks' GDS folder")
    args = ap.parse_args()
    points = POINTS + EXTRA
    hashes_path = OUT / "cells.txt"
    if not args.read_only:
        hashes = snapshot_cells(ROOT / CELL_DIR)
        hashes_path.write_text("\n".join(f"{n} {h}" for n, h in hashes) + "\n")
        started = datetime.datetime.now(datetime.timezone.utc)
        with ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda p: run_point(p, CELL_DIR, args.gds), points))
        (OUT / "started.txt").write_text(started.strftime("%Y-%m-%d %H:%M UTC") + "\n")
    rows = [r for p in points for r in read_point(p)]
    with open(ROOT / "study" / "split.csv", "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.3f}" if isinstance(v, float) else v) for k, v in r.items()})
    plot([worse([r for r in rows if r["point"] == p]) for p in points], ROOT / "study" / "split.png")
    print("| point | improvement (dB) | total off | stage off | followers off | stage on | followers on |"
          " stage on, phase to total off (deg) | followers on, phase (deg) | cap by the stage (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for p in points:
        r = worse([x for x in rows if x["point"] == p])
        print(f"| {p} | {r['improvement_db']:.2f} | {r['total_off_dbv']:.1f} | {r['stage_off_dbv']:.1f} | "
              f"{r['own_off_dbv']:.1f} | {r['stage_on_dbv']:.1f} | {r['own_on_dbv']:.1f} | "
              f"{r['stage_on_deg']:.0f} | {r['own_on_deg']:.0f} | {r['stage_cap_db']:.2f} |")
    hashes = [tuple(line.split()) for line in hashes_path.read_text().splitlines()]
    print("\n".join(cells_table(hashes)))


if __name__ == "__main__":
    main()
