"""Comparison, not part of the IP: tracking follower gates against fixed gates, two-tone pair at five conditions."""
import csv
import datetime
import resource
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "study"
CONFIG = "study/compare.toml"
OUT = ROOT / "build" / "compare"
CELL_DIR = Path("build/compare/cells")  # relative to ROOT, as signoff reads it
JOBS = 3

# condition label: corner of study/compare.toml
CONDITIONS = {
    "tt -40 C": "tt_cold",
    "tt 27 C": "tt",
    "tt 85 C": "tt_hot",
    "ss_cold": "ss_cold",
    "ff_hot": "ff_hot",
}


def printed_figures(text, bench, corner):
    """NAME=value figures of the line `signoff sim` prints for one bench at one corner."""
    figures = {}
    for line in text.splitlines():
        head, sep, body = line.partition(": ")
        if sep and head.startswith(f"{bench} {corner}") and "=" in body:
            for item in body.split(", "):
                name, _, value = item.partition("=")
                figures[name.strip()] = float(value)
    return figures


def run_sim(config, bench, corner, out, extra=(), cell_dir="cells"):
    """One `signoff sim` run; returns its printed figures, or raises if it failed or printed none."""
    cmd = ["signoff", "sim", "-D", f"cell_dir={cell_dir}", config, bench, "--corner", corner, *extra,
           "--out", str(out)]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    figures = printed_figures(proc.stdout, bench, corner)
    if proc.returncode != 0 or not figures:
        raise RuntimeError(f"{shlex.join(cmd)} failed (exit {proc.returncode}):\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    return figures


def run_folder(cmd, out, bench, marker):
    """Run one `signoff sim` command line; the folder of its run under out that holds marker."""
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    runs = list(Path(out).glob(f"spec/{bench}/*/{marker}"))
    if proc.returncode != 0 or not runs:
        raise RuntimeError(f"{shlex.join(cmd)} failed (exit {proc.returncode}):\n{proc.stdout[-1500:]}{proc.stderr[-1500:]}")
    return runs[0].parent


def cell_hashes(folder):
    cells = sorted(folder.glob("*.spice"))
    out = subprocess.run(["git", "hash-object", *[str(c) for c in cells]], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout.split()
    return [(c.name, h) for c, h in zip(cells, out)]


def snapshot_cells(dest):
    """Copy cells/*.spice to dest: every run of one sweep then simulates the same cells."""
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for cell in (ROOT / "cells").glob("*.spice"):
        shutil.copy2(cell, dest / cell.name)
    return cell_hashes(dest)


def cells_table(hashes):
    """The hash table of the cells a sweep ran, and a note if cells/ has moved on since."""
    return (["| cell file | hash |", "|---|---|"] + [f"| {name} | {h} |" for name, h in hashes]
            + changed_note(hashes))


def changed_note(hashes):
    """A sentence if cells/ no longer holds the cells that were run."""
    now = dict(cell_hashes(ROOT / "cells"))
    moved = [name for name, h in hashes if now.get(name) != h]
    if not moved:
        return []
    return ["", f"{', '.join(moved)} changed in cells/ after the run started; the figures are of the hashes above."]


def need(figures, name, what):
    if name not in figures:
        raise RuntimeError(f"{what}: no figure {name}")
    return figures[name]


def operating_point():
    """vg_main and vg_aux of the built circuit at tt 27 C, from the startup bench's .op at full supply."""
    fig = run_sim(CONFIG, "startup", "tt", OUT / "op", ["--at", "tramp=1e-6"], CELL_DIR)
    return need(fig, "vg_main_op", "op"), need(fig, "vg_aux_op", "op")


def pair(variant, label, vgm, vga):
    corner = CONDITIONS[label]
    if variant == "built":
        fig = run_sim(CONFIG, "twotone", corner, OUT / f"built_{corner}", ["--samples", "0"], CELL_DIR)
    else:
        at = ["--samples", "0", "--at", f"vgm_fix={vgm:.6g}", "--at", f"vga_fix={vga:.6g}"]
        fig = run_sim(CONFIG, "fixed", corner, OUT / f"fixed_{corner}", at, CELL_DIR)
    what = f"{variant} {label}"
    return need(fig, "im3_gain_db", what), need(fig, "iip3_dbm", what)


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = [r["condition"] for r in rows]
    x = range(len(rows))
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    ax.plot(x, [r["im3_gain_built_db"] for r in rows], "o-", label="tracking gates (as built)")
    ax.plot(x, [r["im3_gain_fixed_db"] for r in rows], "s--", label="gates fixed at tt 27 C")
    ax.axhline(6, color="grey", lw=0.8, ls=":")
    ax.set_xticks(list(x))
    ax.set_xticklabels(labels)
    ax.set_ylabel("IM3 improvement (dB)")
    ax.set_title("Comparison (not part of the IP): tracking against fixed gates", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def write_md(rows, vgm, vga, started, cpu_min, hashes, path):
    lines = [
        "# Comparison: tracking follower gates against fixed gates",
        "",
        "Not part of the IP. With lna_core, ds_out and ds_bias extracted from their layouts with capacitance only (cgm_ref as schematic), the two-tone pair of `benches/twotone.sp` (IM3 improvement `im3_gain_db`",
        "and IIP3 `iip3_dbm`, read by `python3 -m tiltproof.twotone`) on the circuit as built, and on",
        "the same circuit with both follower gates driven from fixed voltages through ds_bias's gate",
        "filters (`study/compare_fixed.sp`); the sinks, the input stage and aux_en come from the real",
        "ds_bias. With aux_en low the fixed auxiliary gate goes to 0 V, as ds_bias parks it.",
        "",
        f"Fixed gates: vg_main {vgm:.4f} V, vg_aux {vga:.4f} V, the built circuit's .op at tt 27 C.",
        "",
        "| condition | improvement built (dB) | improvement fixed (dB) | IIP3 built (dBm) | IIP3 fixed (dBm) |",
        "|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(f"| {r['condition']} | {r['im3_gain_built_db']:.2f} | {r['im3_gain_fixed_db']:.2f} "
                     f"| {r['iip3_built_dbm']:.2f} | {r['iip3_fixed_dbm']:.2f} |")
    lines += [
        "",
        f"Run of {started:%Y-%m-%d %H:%M} UTC: `make compare` (`python3 study/compare.py`), each pair",
        f"`signoff sim {CONFIG} twotone|fixed --corner C --samples 0` ({cpu_min:.1f} CPU-minutes), on a",
        "copy of cells/ taken at the start. Cells as run (`git hash-object`):",
        "",
    ]
    lines += cells_table(hashes)
    lines += ["", "![compare](compare.png)", ""]
    path.write_text("\n".join(lines))


def main():
    started = datetime.datetime.now(datetime.timezone.utc)
    hashes = snapshot_cells(ROOT / CELL_DIR)
    vgm, vga = operating_point()
    print(f"tt 27 C operating point: vg_main {vgm} V, vg_aux {vga} V")

    jobs = [(variant, label) for label in CONDITIONS for variant in ("built", "fixed")]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {job: pool.submit(pair, *job, vgm, vga) for job in jobs}
        results = {}
        failed = []
        for job, future in futures.items():
            try:
                results[job] = future.result()
                print(f"{job[0]} {job[1]}: improvement {results[job][0]:.2f} dB, IIP3 {results[job][1]:.2f} dBm")
            except (RuntimeError, ValueError) as err:
                failed.append(job)
                print(err, file=sys.stderr)
    if failed:
        sys.exit(f"compare: {len(failed)} of {len(jobs)} runs failed; nothing written")

    rows = []
    for label in CONDITIONS:
        rows.append({
            "condition": label,
            "im3_gain_built_db": results[("built", label)][0],
            "im3_gain_fixed_db": results[("fixed", label)][0],
            "iip3_built_dbm": results[("built", label)][1],
            "iip3_fixed_dbm": results[("fixed", label)][1],
        })
    with open(HERE / "compare.csv", "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (usage.ru_utime + usage.ru_stime) / 60
    write_md(rows, vgm, vga, started, cpu_min, hashes, HERE / "compare.md")
    plot(rows, HERE / "compare.png")
    print(f"wrote study/compare.csv, compare.md, compare.png; {cpu_min:.1f} CPU-minutes")


if __name__ == "__main__":
    main()
