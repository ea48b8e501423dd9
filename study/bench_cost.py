"""Record, outside CI: the idle and 1 ms start-up benches before and after they were shortened, at three corners."""
import argparse
import csv
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tiltproof.waveform import read_wrdata  # noqa: E402

BEFORE = "49b99ff"              # the one-run idle bench and the 10 ns start-up steps
OUT = ROOT / "build" / "bench_cost"
CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
RUNS = {"idle": [], "startup": ["--at", "tramp=1e-3"]}
FIGURES = {"idle": ["p_mw", "out_pp_mv"], "startup": ["settle_us"]}
NODES = ["i(vam1)", "v(vg_main)", "v(vg_aux)"]


def before_config():
    """signoff/lna.toml and the two decks as they were at BEFORE, under build/."""
    src = OUT / "before"
    src.mkdir(parents=True, exist_ok=True)
    show = lambda path: subprocess.run(["git", "show", f"{BEFORE}:{path}"], cwd=ROOT, check=True,
                                       capture_output=True, text=True).stdout
    for bench in RUNS:
        (src / f"{bench}.sp").write_text(show(f"benches/{bench}.sp"))
    text = show("signoff/lna.toml")
    for bench in RUNS:
        text = text.replace(f'deck = "benches/{bench}.sp"', f'deck = "{(src / bench).relative_to(ROOT)}.sp"')
    config = src / "lna.toml"
    config.write_text(text)
    return str(config.relative_to(ROOT))


def one(version, config, bench, corner, reuse):
    """Figures and CPU seconds of one `signoff sim` run (exit 1 is a row failing at a corner it
    is not set for, such as power at ff_hot; the figures are read all the same)."""
    out = OUT / f"{version}_{bench}_{corner}"
    log, clock = out.with_suffix(".out"), out.with_suffix(".time")
    if not (reuse and log.exists() and clock.exists()):
        cmd = ["/usr/bin/time", "-f", "%U %S %e", "-o", str(clock), "signoff", "sim", config, bench,
               "--corner", corner, *RUNS[bench], "--out", str(out)]
        with open(log, "w") as f:
            code = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
        if code not in (0, 1):
            raise RuntimeError(f"{' '.join(cmd)}: exit {code}, see {log}")
    text = log.read_text()
    fig = {}
    for line in text.splitlines():
        head, sep, body = line.partition(": ")
        if sep and head.startswith(f"{bench} {corner}"):
            fig.update((k.strip(), float(v)) for k, _, v in (i.partition("=") for i in body.split(", ")))
    missing = [name for name in FIGURES[bench] if name not in fig]
    if missing:
        raise RuntimeError(f"{log}: no figure {', '.join(missing)}")
    user, system = map(float, clock.read_text().split()[-3:-1])
    return {name: fig[name] for name in FIGURES[bench]} | {"cpu_s": user + system, "folder": out}


def startup_match(before, after, corner):
    """Largest difference of the two records after the 1.62 V crossing, in % of each node's final value,
    and each record's largest excursion from its final value there."""
    name = f"{corner}_tramp_0.001"
    a = read_wrdata(before / "spec" / "startup" / name / "startup.txt")
    b = read_wrdata(after / "spec" / "startup" / name / "startup.txt")
    t0 = 1e-3 * min(1.0, 1.62 / CORNERS[corner])
    rows = {}
    for node in NODES:
        xa, xb = a.vector(node), b.vector(node)
        final = np.mean(xa[a.time > a.time[-1] - 5e-6])
        grid = a.time[a.time >= t0]
        diff = np.max(np.abs(np.interp(grid, b.time, xb) - np.interp(grid, a.time, xa))) / abs(final)
        excursion = [np.max(np.abs(x[t >= t0] - final)) / abs(final) for t, x in ((a.time, xa), (b.time, xb))]
        rows[node] = (100 * diff, 100 * excursion[0], 100 * excursion[1], len(a.time), len(b.time))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--reuse", action="store_true", help="read the run folders already in build/bench_cost")
    args = ap.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc)
    configs = {"before": before_config(), "after": "signoff/lna.toml"}
    jobs = [(v, b, c) for b in RUNS for c in CORNERS for v in configs]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        res = dict(zip(jobs, pool.map(lambda j: one(j[0], configs[j[0]], j[1], j[2], args.reuse), jobs)))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()

    rows = []
    for (version, bench, corner), r in res.items():
        rows.append({"bench": bench, "corner": corner, "version": version,
                     **{k: r.get(k, "") for k in ("p_mw", "out_pp_mv", "settle_us")}, "cpu_s": round(r["cpu_s"], 1)})
    with open(ROOT / "study" / "bench_cost.csv", "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)

    md = ["# Idle and 1 ms start-up benches, before and after shortening", "",
          "The idle bench ran one 8 us transient at 50 ps steps from the supply ramp and read the last",
          "microsecond. It now runs the ramp at the solver's own steps to 7 us (`benches/ramp.sp`) and the",
          "last microsecond at 50 ps from the ramp's state (`benches/idle.sp`, `tiltproof/handoff.py`).",
          "The start-up bench with the 1 ms ramp stepped at 10 ns at most; it now steps at 100 ns at most.",
          "", "| bench | corner | figure | before | after | CPU before (s) | CPU after (s) |",
          "|---|---|---|---|---|---|---|"]
    for bench in RUNS:
        for corner in CORNERS:
            a, b = res[("before", bench, corner)], res[("after", bench, corner)]
            for name in FIGURES[bench]:
                md.append(f"| {bench} | {corner} | {name} | {a[name]:.6g} | {b[name]:.6g} "
                          f"| {a['cpu_s']:.0f} | {b['cpu_s']:.0f} |")
    md += ["", "The 1 ms start-up records against each other, after VDD crosses 1.62 V (in % of each",
           "node's final value):", "",
           "| corner | node | largest difference | largest excursion before | after | points before | after |",
           "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        match = startup_match(res[("before", "startup", corner)]["folder"],
                              res[("after", "startup", corner)]["folder"], corner)
        for node, (d, ea, eb, na, nb) in match.items():
            md.append(f"| {corner} | {node} | {d:.4f} | {ea:.3f} | {eb:.3f} | {na} | {nb} |")
    made = [datetime.datetime.fromtimestamp(r["folder"].with_suffix(".time").stat().st_mtime, datetime.timezone.utc)
            for r in res.values()]
    how = (f"read by `python3 study/bench_cost.py --reuse` on {started:%Y-%m-%d %H:%M} UTC from run folders that "
           f"the same commands left, ended between {min(made):%H:%M} and {max(made):%H:%M} UTC" if args.reuse else
           f"`python3 study/bench_cost.py` of {started:%Y-%m-%d %H:%M} UTC")
    md += ["", f"Runs: {how}, on commit {commit}. Each is one `signoff sim` with lna_core, ds_out and ds_bias "
           f"extracted (capacitance only) and cgm_ref as schematic; `before` is signoff/lna.toml and the two "
           f"decks of {BEFORE}. CPU is the user and system time of the whole `signoff sim` (with its "
           f"extraction) beside other runs on the machine, so it is above a lone run's.", ""]
    (ROOT / "study" / "bench_cost.md").write_text("\n".join(md))
    print("wrote study/bench_cost.md and bench_cost.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
