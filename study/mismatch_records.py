"""Records outside CI: 30 mismatch samples of the two-tone pair at ss_cold, ff_hot and the ff, 27 C crossing."""
import argparse
import csv
import datetime
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))
from compare import cell_hashes, cells_table, snapshot_cells  # noqa: E402

CONFIG = "study/mismatch_records.toml"
OUT = ROOT / "build" / "mismatch_records"
CELL_DIR = Path("build/mismatch_records_cells")  # outside OUT, which signoff empties
CORNERS = ["ss_cold", "ff_hot", "ff_rchigh"]
SAMPLES = 30
CSV_PATH = ROOT / "study" / "mismatch_records.csv"
MD_PATH = ROOT / "study" / "mismatch_records.md"


def run_figures(corner, where):
    """The figures the two-tone read printed for one run (its post.log), or {} if it has none."""
    log = OUT / corner / "spec" / "twotone" / where / "post.log"
    figures = {}
    if log.exists():
        for line in log.read_text().splitlines():
            name, sep, value = line.partition(" = ")
            if sep:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
    return figures


def run_corner(corner, jobs, gds):
    """One corner's nominal run and its samples; the command line run."""
    cmd = ["signoff", "sim", CONFIG, "twotone", "--corner", corner, "-D", f"cell_dir={CELL_DIR}",
           "-D", f"gds={gds}", "-j", str(jobs), "--out", str((OUT / corner).relative_to(ROOT))]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (OUT.parent / f"mismatch_records_{corner}.log").write_text(proc.stdout + proc.stderr)
    return cmd


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=6)
    ap.add_argument("--gds", default="build/gds", help="the drawn blocks' GDS folder")
    ap.add_argument("--read-only", action="store_true", help="read the runs in build/mismatch_records again")
    args = ap.parse_args()
    stamp = OUT.parent / "mismatch_records.run"
    shown = (f"signoff sim {CONFIG} twotone --corner C -D cell_dir={CELL_DIR} -D gds={args.gds} "
             f"-j {args.jobs} --out {OUT.relative_to(ROOT)}/C")
    if args.read_only:
        hashes = cell_hashes(ROOT / CELL_DIR)
        started_s, wall, cpu_s = stamp.read_text().split("|")
        wall, cpu_s = float(wall), float(cpu_s)
    else:
        hashes = snapshot_cells(ROOT / CELL_DIR)
        started = datetime.datetime.now(datetime.timezone.utc)
        t0 = time.time()
        for corner in CORNERS:
            run_corner(corner, args.jobs, args.gds)
        wall = time.time() - t0
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_s = cpu.ru_utime + cpu.ru_stime
        started_s = f"{started:%Y-%m-%d %H:%M}"
        stamp.write_text(f"{started_s}|{wall}|{cpu_s}")
    rows, missing = [], []
    for corner in CORNERS:
        for k in [0] + list(range(1, SAMPLES + 1)):
            where = corner if k == 0 else f"{corner}_sample_{k}"
            f = run_figures(corner, where)
            if "im3_gain_db" not in f:
                missing.append(where)
                continue
            rows.append(dict(corner=corner, sample=k, im3_gain_db=f["im3_gain_db"], iip3_dbm=f["iip3_dbm"],
                             gain_db=f["gain_db"]))
    with open(CSV_PATH, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]) if rows else ["corner"])
        w.writeheader()
        w.writerows(rows)
    lines = ["# Mismatch records at the extremes", "",
             "Outside CI and not part of the IP. The two-tone pair of `benches/twotone.sp` (capacitance-only",
             "extraction of lna_core, ds_out and ds_bias, as the sign-off) at the nominal trim code, at each",
             "corner with no mismatch (sample 0) and in 30 fixed-seed mismatch samples",
             f"(`study/mismatch_records.toml`, its row asks the specification's 6 dB of each sample).", "",
             f"Run of {started_s} UTC: `python3 study/mismatch_records.py` (`{shown}` for each corner C),",
             f"{wall / 60:.1f} minutes wall, {cpu_s / 60:.1f} CPU-minutes.", ""]
    if missing:
        lines += [f"No figures read for: {', '.join(missing)} (the run failed there; see build/mismatch_records_CORNER.log).", ""]
    lines += ["| corner | no mismatch, dB | worst of 30, dB (sample) | median, dB | samples under 6 dB | "
              "samples under 12 dB | worst IIP3 of 30, dBm |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        nom = [r for r in rows if r["corner"] == corner and r["sample"] == 0]
        smp = [r for r in rows if r["corner"] == corner and r["sample"] > 0]
        if not smp or not nom:
            lines.append(f"| {corner} | not read | | | | | |")
            continue
        worst = min(smp, key=lambda r: r["im3_gain_db"])
        vals = sorted(r["im3_gain_db"] for r in smp)
        med = (vals[len(vals) // 2] + vals[(len(vals) - 1) // 2]) / 2
        lines.append(f"| {corner} | {nom[0]['im3_gain_db']:.2f} | {worst['im3_gain_db']:.2f} ({worst['sample']}) | "
                     f"{med:.2f} | {sum(v < 6 for v in vals)} | {sum(v < 12 for v in vals)} | "
                     f"{min(r['iip3_dbm'] for r in smp):.2f} |")
    lines += ["", f"Every figure of each sample is in `study/mismatch_records.csv` ({len(rows)} rows).", "",
              "Cells simulated (`git hash-object`):", ""] + cells_table(hashes)
    MD_PATH.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
