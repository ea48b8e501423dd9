"""Crossing runs (outside CI): every bench of study/crossings.toml at each crossing, table in doc/crossings.md."""
import datetime
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from compare import ROOT, cells_table, run_sim, snapshot_cells  # noqa: E402

CONFIG = "study/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
CELL_DIR = Path("build/crossings/cells")  # relative to ROOT, as signoff reads it
JOBS = 3

# corner of study/crossings.toml: what it is
CROSSINGS = {
    "ss_hot_lv": "ss, 85 C, 1.62 V, res/cap high",
    "ff_hot_lv": "ff, 85 C, 1.62 V, res/cap low",
    "ff_cold_lv": "ff, -40 C, 1.62 V, res/cap low",
    "ff_cold_hv": "ff, -40 C, 1.98 V, res/cap low",
    "ss_cold_hv": "ss, -40 C, 1.98 V, res/cap high",
    "ss_rclow": "ss, 27 C, 1.8 V, res/cap low",
    "ff_rchigh": "ff, 27 C, 1.8 V, res/cap high",
}

# run key: bench and its extra arguments, longest first so that three at once finish together
RUNS = {
    "startup_1ms": ("startup", ["--at", "tramp=1e-3"]),
    "twotone": ("twotone", ["--samples", "0"]),
    "loops": ("loops", []),
    "startup_1us": ("startup", ["--at", "tramp=1e-6"]),
    "sparam": ("sparam", []),
    "noise": ("noise", []),
    "replica": ("replica", []),
}

BIASES = ["vb1", "vg_main", "vg_aux", "vsink", "iaux", "v_ib1"]

# column: heading, run key, figure, format
COLUMNS = [
    ("S21 (dB)", "sparam", "s21_db", "{:.2f}"),
    ("S11 (dB)", "sparam", "s11_max_db", "{:.1f}"),
    ("NF (dB)", "noise", "nf_max_db", "{:.2f}"),
    ("mu", "sparam", "mu_min", "{:.3f}"),
    ("IIP3 (dBm)", "twotone", "iip3_dbm", "{:.2f}"),
    ("IM3 improvement (dB)", "twotone", "im3_gain_db", "{:.2f}"),
    ("replica ratio error (%)", "replica", "ratio_err_pct", "{:.2f}"),
    ("loop overshoot (%)", "loops", "loop_overshoot_pct", "{:.2f}"),
    ("settle, 1 us ramp (us)", "startup_1us", "settle_us", "{:.2f}"),
    ("settle, 1 ms ramp (us)", "startup_1ms", "settle_us", "{:.2f}"),
]

# (run key, figure, words, min, max)
SPEC = [
    ("sparam", "s21_db", "S21", 9, None),
    ("noise", "nf_max_db", "NF", None, 5),
    ("sparam", "s11_max_db", "S11", None, -6),
    ("twotone", "iip3_dbm", "IIP3", -8, None),
    ("twotone", "im3_gain_db", "IM3 improvement", 6, None),
    ("startup_1us", "settle_us", "settle at the 1 us ramp", None, 10),
    ("startup_1ms", "settle_us", "settle at the 1 ms ramp", None, 10),
    ("sparam", "mu_min", "mu", 1, None),
]
TARGETS = [
    ("sparam", "s21_db", "S21", 10.5, None),
    ("noise", "nf_max_db", "NF", None, 4.5),
    ("twotone", "im3_gain_db", "IM3 improvement", 12, None),
] + [("replica", f"move_{b}_pct", f"{b} movement over 1.62 to 1.98 V (%)", -1, 1) for b in BIASES]


def one(corner, key):
    bench, extra = RUNS[key]
    suffix = "" if key == bench else "_" + key.split("_")[1]
    return run_sim(CONFIG, bench, corner, OUT / f"{bench}{suffix}_{corner}", extra, CELL_DIR)


def largest_move(fig):
    moves = {b: fig[f"move_{b}_pct"] for b in BIASES if f"move_{b}_pct" in fig}
    if len(moves) != len(BIASES):
        return None
    name = max(moves, key=lambda b: abs(moves[b]))
    return f"{moves[name]:+.2f} ({name})"


def misses(results, checks):
    lines = []
    for corner in CROSSINGS:
        for key, figure, words, lo, hi in checks:
            fig = results.get((corner, key))
            if fig is None or figure not in fig:
                lines.append(f"- {corner}: {words} not measured (the {key} run failed)")
                continue
            value = fig[figure]
            if (lo is not None and not value >= lo) or (hi is not None and not value <= hi):
                bound = f"{lo} to {hi}" if lo is not None and hi is not None else (
                    f"at least {lo}" if lo is not None else f"at most {hi}")
                lines.append(f"- {corner}: {words} {value:.4g} ({bound})")
    return lines or ["- none"]


def write_doc(results, started, cpu_min, hashes):
    head = ["crossing"] + [c[0] for c in COLUMNS] + ["largest bias movement, 1.62 to 1.98 V (%)"]
    lines = [
        "# Crossing runs",
        "",
        "Every bench of the LNA at seven crossings of process, supply, temperature and passives, on the",
        "lna_core, ds_out and ds_bias extracted with capacitance only (cgm_ref as schematic), outside CI. The sign-off corners are in `signoff/lna.limits.toml`; these",
        "corners are in `study/crossings.toml`. The largest bias movement is the replica bench's DC supply",
        "sweep (`move_*_pct`) of vb1, vg_main, vg_aux, vsink, iaux and the reference's ib1 node.",
        "A settle time of 0 means that every bias was already within its 2 % band when VDD crossed 1.62 V.",
        "",
        "| " + " | ".join(head) + " |",
        "|" + "---|" * len(head),
    ]
    for corner, words in CROSSINGS.items():
        cells = [f"{corner} ({words})"]
        for _, key, figure, fmt in COLUMNS:
            fig = results.get((corner, key))
            cells.append(fmt.format(fig[figure]) if fig and figure in fig else "failed")
        rep = results.get((corner, "replica"))
        cells.append((rep and largest_move(rep)) or "failed")
        lines.append("| " + " | ".join(cells) + " |")
    lines += [
        "",
        f"Run of {started:%Y-%m-%d %H:%M} UTC: `make crossings` (`python3 study/crossings.py`), each run",
        f"`signoff sim {CONFIG} BENCH --corner C` (twotone with `--samples 0`, startup with",
        f"`--at tramp=1e-6` and `--at tramp=1e-3`), three at once; {cpu_min:.1f} CPU-minutes in all. Every",
        "run simulates a copy of cells/ taken at the start; its files (`git hash-object cells/*.spice`):",
        "",
    ]
    lines += cells_table(hashes)
    lines += [
        "",
        "## Misses",
        "",
        "Specification rows (S21 >= 9 dB, NF <= 5 dB, S11 <= -6 dB, IIP3 >= -8 dBm, IM3 improvement",
        ">= 6 dB, settle <= 10 us at both ramps, mu >= 1):",
        "",
        *misses(results, SPEC),
        "",
        "Design targets (S21 >= 10.5 dB, NF <= 4.5 dB, IM3 improvement >= 12 dB, each bias moving at",
        "most 1 % over 1.62 to 1.98 V):",
        "",
        *misses(results, TARGETS),
        "",
    ]
    DOC.write_text("\n".join(lines))


def main():
    started = datetime.datetime.now(datetime.timezone.utc)
    hashes = snapshot_cells(ROOT / CELL_DIR)
    jobs = [(corner, key) for key in RUNS for corner in CROSSINGS]
    results = {}
    failed = []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {job: pool.submit(one, *job) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
                print(f"{job[1]} {job[0]}: done", flush=True)
            except (RuntimeError, ValueError) as err:
                failed.append(job)
                print(err, file=sys.stderr, flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_doc(results, started, (usage.ru_utime + usage.ru_stime) / 60, hashes)
    print(f"wrote {DOC.relative_to(ROOT)}")
    if failed:
        sys.exit(f"crossings: {len(failed)} of {len(jobs)} runs failed: " + ", ".join(f"{k} {c}" for c, k in failed))


if __name__ == "__main__":
    main()
