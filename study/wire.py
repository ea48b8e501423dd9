"""Wire-resistance record (outside CI): the short benches and the two-tone pair with the drawn blocks extracted with wire resistance, beside the sign-off's capacitance-only extraction; table in doc/wire.md."""
import datetime
import os
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from compare import ROOT, cells_table, printed_figures, snapshot_cells  # noqa: E402

OUT = ROOT / "build" / "wire"
DOC = ROOT / "doc" / "wire.md"
CELL_DIR = Path("build/wire/cells")  # relative to ROOT, as signoff reads it
JOBS = 3
CORNERS = ["tt", "ss_cold", "ff_hot"]

# variant: configuration, what carries wire resistance
VARIANTS = {
    "signoff": ("study/wire_signoff.toml", "none (capacitance only, as signed off)"),
    "all": ("study/wire.toml", "lna_core, ds_out, ds_bias"),
    "pair": ("study/wire_pair.toml", "lna_core, ds_out"),
}

# run: key, bench, variant with wire resistance, extra arguments
RUNS = [("twotone", "twotone", "pair", ["--samples", "0"]), ("sparam", "sparam", "all", []),
        ("noise", "noise", "all", []), ("replica", "replica", "all", []),
        ("replica_000", "replica", "all", ["--at", "code2=0"]),
        ("replica_111", "replica", "all", ["--at", "code1=1", "--at", "code0=1"])]

# row: heading, run key, figure, format, design target for the difference
ROWS = [
    ("S21 at 2.44 GHz (dB)", "sparam", "s21_db", "{:.2f}", 0.3),
    ("NF, worst over 2.40 to 2.48 GHz (dB)", "noise", "nf_max_db", "{:.2f}", 0.2),
    ("S11, worst (dB)", "sparam", "s11_max_db", "{:.1f}", None),
    ("replica ratio error (%)", "replica", "ratio_err_pct", "{:.2f}", 0.5),
    ("replica ratio error at code 000 (%)", "replica_000", "ratio_err_pct", "{:.2f}", 0.5),
    ("replica ratio error at code 111 (%)", "replica_111", "ratio_err_pct", "{:.2f}", 0.5),
    ("sink current into ds_out (uA)", "replica", "isink_ua", "{:.1f}", None),
    ("trim current into ds_out (uA)", "replica", "iaux_ua", "{:.2f}", None),
    ("two-tone gain (dB)", "twotone", "gain_db", "{:.2f}", None),
    ("IIP3 (dBm)", "twotone", "iip3_dbm", "{:.2f}", None),
    ("IM3 improvement (dB)", "twotone", "im3_gain_db", "{:.2f}", 1.5),
]


def run(variant, key, bench, corner, extra):
    """One `signoff sim` run; returns its figures and its CPU seconds (the run and its children)."""
    config = VARIANTS[variant][0]
    out = OUT / f"{variant}_{key}_{corner}"
    cmd = ["signoff", "sim", "-D", f"cell_dir={CELL_DIR}", config, bench, "--corner", corner,
           *extra, "--out", str(out)]
    with open(OUT / f"{variant}_{key}_{corner}.log", "w") as log:
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=log, text=True)
        text = proc.stdout.read()
        _, status, usage = os.wait4(proc.pid, 0)
        log.write(text)
    figures = printed_figures(text, bench, corner)
    if os.waitstatus_to_exitcode(status) not in (0, 1) or not figures:
        raise RuntimeError(f"{shlex.join(cmd)} failed:\n{text[-2000:]}")
    return figures, usage.ru_utime + usage.ru_stime


def cell(results, key, figure, fmt):
    fig = results.get(key)
    return fmt.format(fig[0][figure]) if fig and figure in fig[0] else "failed"


def write_doc(results, started, hashes):
    lines = [
        "# Wire resistance against the sign-off extraction",
        "",
        "The short benches with lna_core, ds_out and ds_bias extracted with wire resistance, and the",
        "two-tone pair with lna_core and ds_out extracted with wire resistance (ds_bias with capacitance",
        "only, as in the sign-off), each beside the same bench on the sign-off's capacitance-only",
        "extraction of the same layout in the same run. cgm_ref is simulated from its schematic.",
        "The design targets hold the difference to 0.3 dB (S21), 0.2 dB (NF), 1.5 dB (IM3",
        "improvement) and 0.5 % (replica ratio).",
        "",
        "| figure | corner | capacitance only | with wire resistance | difference | target | blocks with wire resistance |",
        "|---|---|---|---|---|---|---|",
    ]
    misses = []
    for heading, key, figure, fmt, target in ROWS:
        variant = next(v for k, _, v, _ in RUNS if k == key)
        for corner in CORNERS:
            base = results.get(("signoff", key, corner))
            wire = results.get((variant, key, corner))
            diff, verdict = "failed", ""
            if base and wire and figure in base[0] and figure in wire[0]:
                d = wire[0][figure] - base[0][figure]
                diff = f"{d:+.2f}"
                if target is not None:
                    verdict = f"within {target}" if abs(d) <= target else f"missed ({target})"
                    if abs(d) > target:
                        misses.append(f"- {heading} at {corner}: {d:+.2f} against {target}")
            elif target is not None:
                misses.append(f"- {heading} at {corner}: not measured")
            lines.append(f"| {heading} | {corner} | {cell(results, ('signoff', key, corner), figure, fmt)} "
                         f"| {cell(results, (variant, key, corner), figure, fmt)} | {diff} | {verdict} "
                         f"| {VARIANTS[variant][1]} |")
    lines += ["", "CPU of each two-tone pair (signoff sim, one thread, seconds):", "",
              "| corner | capacitance only | lna_core and ds_out with wire resistance | ratio |",
              "|---|---|---|---|"]
    for corner in CORNERS:
        base = results.get(("signoff", "twotone", corner))
        wire = results.get(("pair", "twotone", corner))
        if base and wire:
            lines.append(f"| {corner} | {base[1]:.0f} | {wire[1]:.0f} | {wire[1] / base[1]:.2f} |")
        else:
            lines.append(f"| {corner} | failed | failed | |")
    lines += [
        "",
        "## Misses of the design targets",
        "",
        *(misses or ["- none"]),
        "",
        f"Run of {started:%Y-%m-%d %H:%M} UTC: `make wire` (`python3 study/wire.py`), each run",
        "`signoff sim CONFIG BENCH --corner C` on study/wire_signoff.toml, study/wire.toml and",
        "study/wire_pair.toml (twotone with `--samples 0`, the replica also at codes 000 and 111 by",
        "`--at`), three at once. Every run simulates a copy of",
        "cells/ taken at the start; its files (`git hash-object cells/*.spice`):",
        "",
    ]
    lines += cells_table(hashes)
    lines.append("")
    DOC.write_text("\n".join(lines))


def main():
    started = datetime.datetime.now(datetime.timezone.utc)
    OUT.mkdir(parents=True, exist_ok=True)
    hashes = snapshot_cells(ROOT / CELL_DIR)
    jobs = []
    for key, bench, variant, extra in RUNS:
        for corner in CORNERS:
            jobs += [(variant, key, bench, corner, extra), ("signoff", key, bench, corner, extra)]
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {(v, k, c): pool.submit(run, v, k, b, c, e) for v, k, b, c, e in jobs}
        for key, future in futures.items():
            try:
                results[key] = future.result()
                print(f"{' '.join(key)}: {results[key][1]:.0f} CPU-s", flush=True)
            except RuntimeError as err:
                failed.append(key)
                print(err, file=sys.stderr, flush=True)
    write_doc(results, started, hashes)
    print(f"wrote {DOC.relative_to(ROOT)}")
    if failed:
        sys.exit(f"wire: {len(failed)} of {len(jobs)} runs failed: " + ", ".join(" ".join(k) for k in failed))


if __name__ == "__main__":
    main()
