"""Study: IM3 improvement, auxiliary current and the model over process, temperature and supply (study/grid.md, study/grid_model.md)."""
import argparse
import csv
import datetime
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from compare import ROOT, cells_table, printed_figures, snapshot_cells  # noqa: E402

CONFIG = "study/grid.toml"
OUT = ROOT / "build" / "grid"
CELL_DIR = Path("build/grid/cells")  # relative to ROOT, as signoff reads it
SUPPLIES = ("1.62", "1.8", "1.98")

# corner of study/grid.toml: what it is
POINTS = {
    "tt_m40": "tt, -40 C, passives typical",
    "tt_p27": "tt, 27 C, passives typical",
    "tt_p85": "tt, 85 C, passives typical",
    "ss_m40": "ss, -40 C, passives high",
    "ss_p27": "ss, 27 C, passives high",
    "ss_p85": "ss, 85 C, passives high",
    "ff_m40": "ff, -40 C, passives low",
    "ff_p27": "ff, 27 C, passives low",
    "ff_p85": "ff, 85 C, passives low",
    "ff_rchigh": "ff, 27 C, passives high",
    "ss_rclow": "ss, 27 C, passives low",
}


def collect(text):
    """(point, supply): figures of both benches, from the lines signoff printed."""
    results = {}
    for point in POINTS:
        for vdd in SUPPLIES:
            fig = {}
            for bench in ("twotone", "replica"):
                fig.update(printed_figures(text, bench, f"{point} vdd={vdd}"))
            results[point, vdd] = fig
    return results


def table(head, rows):
    return (["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
            + ["| " + " | ".join(r) + " |" for r in rows])


def footer(started, make, script, benches, cpu_min, hashes):
    """The run's time, command line and CPU, and the hashes of the cells it simulated."""
    return [
        "",
        f"Run of {started:%Y-%m-%d %H:%M} UTC: `{make}` (`{script}`), one",
        f"`signoff sim {CONFIG} {benches} --at vdd={','.join(SUPPLIES)} --samples 0`; {cpu_min:.1f}",
        "CPU-minutes. It simulates a copy of cells/ taken at the start; its files",
        "(`git hash-object cells/*.spice`):",
        "",
    ] + cells_table(hashes) + [""]


def cell(fig, name, fmt):
    return fmt.format(fig[name]) if name in fig else "failed"


def write(results, started, cpu_min, hashes, path):
    rows = []
    for point, words in POINTS.items():
        figs = [results[point, v] for v in SUPPLIES]
        rows.append([f"{point} ({words})"] + [cell(f, "im3_gain_db", "{:.2f}") for f in figs]
                    + [cell(f, "i5_ua", "{:.1f}") for f in figs]
                    + [cell(f, "iip3_dbm", "{:.2f}") for f in figs])
    head = (["point"] + [f"IM3 improvement, {v} V (dB)" for v in SUPPLIES]
            + [f"auxiliary current, {v} V (uA)" for v in SUPPLIES]
            + [f"IIP3, {v} V (dBm)" for v in SUPPLIES])
    found = [(results[p, v]["im3_gain_db"], p, v) for p in POINTS for v in SUPPLIES
             if "im3_gain_db" in results[p, v]]
    lines = [
        "# IM3 improvement over process, temperature and supply",
        "",
        "The two-tone pair of `benches/twotone.sp` (code 100, -30 dBm a tone, worse side, 4 ps steps) and",
        "the auxiliary follower's current from `benches/replica.sp` (.op) at each process with the",
        "passives the sign-off pairs it with, at -40, 27 and 85 C, and at the two crossings of passives",
        "against transistors, each at 1.62, 1.8 and 1.98 V. lna_core, ds_out and ds_bias are extracted",
        "with capacitance only, cgm_ref is the schematic.",
        "",
    ] + table(head, rows)
    if found:
        least = min(found)
        lines += ["", f"Least IM3 improvement: {least[0]:.2f} dB at {least[1]}, {least[2]} V "
                      f"({len(found)} of {len(POINTS) * len(SUPPLIES)} points read)."]
    lines += footer(started, "make grid", "python3 study/grid.py", "twotone replica", cpu_min, hashes)
    path.write_text("\n".join(lines))


def write_csv(results, path):
    names = ["im3_gain_db", "iip3_dbm", "gain_db", "i5_ua", "isink_ua", "ratio_err_pct"]
    with open(path, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["point", "vdd"] + names)
        for (point, vdd), fig in results.items():
            out.writerow([point, vdd] + [fig.get(n, "") for n in names])


MODEL_FIGURES = ["model_tr_iip3_dbm", "model_onetone_iip3_dbm", "model_iip3_dbm", "iip3_err_db",
                 "model_fit_levels", "model_fit_top_dbm"]


def write_model(results, started, cpu_min, hashes, path):
    head = ["point", "supply (V)", "transistors, two-tone (dBm)", "one-tone K1 to K9 (dBm)",
            "module K1, K3, K5, two-tone (dBm)", "module less transistors (dB)", "fit window top (dBm)"]
    rows = []
    for (point, vdd), fig in results.items():
        if "iip3_err_db" not in fig:
            rows.append([f"{point} ({POINTS[point]})", vdd] + ["failed"] * 5)
            continue
        rows.append([f"{point} ({POINTS[point]})", vdd, f"{fig['model_tr_iip3_dbm']:+.2f}",
                     f"{fig['model_onetone_iip3_dbm']:+.2f}", f"{fig['model_iip3_dbm']:+.2f}",
                     f"{fig['model_iip3_dbm'] - fig['model_tr_iip3_dbm']:+.2f}",
                     f"{fig['model_fit_top_dbm']:g}"])
    found = [(fig["iip3_err_db"], p, v) for (p, v), fig in results.items() if "iip3_err_db" in fig]
    lines = [
        "# The model against the transistors over process, temperature and supply",
        "",
        "The model bench of `signoff/lna.toml` (`tiltproof.modelbench`: one-tone sweep at 2.44 GHz, fit",
        "of K1 to K9, the Verilog-A module with K1, K3 and K5 held at -30 dBm per tone, and the same",
        "two-tone transient at -30 dBm a tone and 2 ps steps on module and transistors, worse side) at the points of",
        "`study/grid.md`. lna_core, ds_out and ds_bias are extracted with capacitance only, cgm_ref is",
        "the schematic. The specification asks for the module within 2 dB of the transistors.",
        "",
    ] + table(head, rows)
    if found:
        worst = max(found)
        over = [f"{p} {v} V" for e, p, v in found if e > 2]
        lines += ["", f"Largest error: {worst[0]:.2f} dB at {worst[1]}, {worst[2]} V ({len(found)} of "
                      f"{len(results)} points read); over 2 dB: {', '.join(over) or 'none'}."]
    lines += footer(started, "make grid-model", "python3 study/grid.py --bench model", "model", cpu_min,
                    hashes)
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6, help="simulations at once")
    parser.add_argument("--bench", choices=["twotone", "model"], default="twotone",
                        help="twotone: the two-tone pair and the replica bench; model: the model bench")
    args = parser.parse_args()
    started = datetime.datetime.now(datetime.timezone.utc)
    hashes = snapshot_cells(ROOT / CELL_DIR)
    if args.bench == "model":
        return main_model(args, started, hashes)
    cmd = ["signoff", "sim", "-D", f"cell_dir={CELL_DIR}", CONFIG, "twotone", "replica",
           "--corner", ",".join(POINTS), "--at", "vdd=" + ",".join(SUPPLIES), "--samples", "0",
           "-j", str(args.jobs), "--out", str(OUT / "runs")]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    results = collect(proc.stdout)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    write(results, started, (usage.ru_utime + usage.ru_stime) / 60, hashes, ROOT / "study" / "grid.md")
    write_csv(results, ROOT / "study" / "grid.csv")
    print("wrote study/grid.md, study/grid.csv")
    missing = [f"{p} {v} V" for (p, v), fig in results.items()
               if "im3_gain_db" not in fig or "i5_ua" not in fig]
    if proc.returncode != 0 or missing:
        sys.exit(f"grid: signoff exited {proc.returncode}; no figures at: {', '.join(missing) or 'none'}\n"
                 + proc.stderr[-2000:])


def main_model(args, started, hashes):
    cmd = ["signoff", "sim", "-D", f"cell_dir={CELL_DIR}", CONFIG, "model",
           "--corner", ",".join(POINTS), "--at", "vdd=" + ",".join(SUPPLIES), "--samples", "0",
           "-j", str(args.jobs), "--out", str(OUT / "model_runs")]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    results = {(p, v): printed_figures(proc.stdout, "model", f"{p} vdd={v}")
               for p in POINTS for v in SUPPLIES}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_model(results, started, (usage.ru_utime + usage.ru_stime) / 60, hashes,
                ROOT / "study" / "grid_model.md")
    with open(ROOT / "study" / "grid_model.csv", "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["point", "vdd"] + MODEL_FIGURES)
        for (point, vdd), fig in results.items():
            out.writerow([point, vdd] + [fig.get(n, "") for n in MODEL_FIGURES])
    print("wrote study/grid_model.md, study/grid_model.csv")
    missing = [f"{p} {v} V" for (p, v), fig in results.items() if "iip3_err_db" not in fig]
    if proc.returncode != 0 or missing:
        sys.exit(f"grid: signoff exited {proc.returncode}; no figures at: {', '.join(missing) or 'none'}\n"
                 + proc.stderr[-2000:])


if __name__ == "__main__":
    main()
