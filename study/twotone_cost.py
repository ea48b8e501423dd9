"""Cost of the two-tone pair: step, tolerances, solver and run length against today's deck."""
import argparse
import csv
import dataclasses
import datetime
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "study"
CONFIG = "signoff/lna.toml"
OUT = ROOT / "build" / "study_pair"
REF_SAMPLES = OUT / "ref_mm"        # signoff sim twotone --corner tt --samples 30: tt and the samples
REF_CORNERS = OUT / "ref_corners"   # signoff sim twotone --corner ss_cold,ff_hot --samples 0
RUNS = OUT / "cost"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 30
LOWEST = 5
LIMIT_DB = 0.2
FIGURES = ["gain_db", "iip3_dbm", "im3_gain_db", "im3_lo_dbm", "im3_hi_dbm", "im3_lo_off_dbm",
           "im3_hi_off_dbm", "iip3_off_dbm"]
ON_FIGURES = ["gain_db", "iip3_dbm", "im3_lo_dbm", "im3_hi_dbm"]
PERIOD_NS = 50.0
SETTLE_T0_NS = [2, 4, 6, 8, 10, 15, 20, 30, 40, 60, 80, 100]
BIAS = ("v(xdut.vg_main) v(xdut.vg_aux) v(xdut.xout.g3) v(xdut.xout.g5) v(xdut.xout.so) v(xdut.vsink) "
        "v(xdut.vsink_aux) v(xdut.tank) i(vdd)")


@dataclasses.dataclass(frozen=True)
class Setting:
    name: str
    step_ps: int = 4
    reltol: str = "1e-5"
    klu: bool = False
    op: bool = True
    t0_ns: float = 10.0
    stop_ns: float = 0.0      # 0: t0 + one period
    tt_only: bool = False     # far out at tt, so not run at the other points

    @property
    def stop(self):
        return self.stop_ns or self.t0_ns + PERIOD_NS

    def about(self):
        return ", ".join([f"{self.step_ps} ps", f"reltol {self.reltol}", "KLU" if self.klu else "sparse",
                          "op" if self.op else "no op", f"window from {self.t0_ns:g} ns", f"to {self.stop:g} ns"])


@dataclasses.dataclass(frozen=True)
class Probe:
    """An on run alone, long, read from many window starts: the read's numerical floor."""
    name: str
    step_ps: int = 4
    reltol: str = "1e-5"
    stop_ns: float = 150.0
    bias: bool = False
    points: tuple = ("ss_cold", "sample 23")

    def about(self):
        return f"{self.step_ps} ps, reltol {self.reltol}, KLU, on run to {self.stop_ns:g} ns"


TODAY = Setting("today")
LONG = Setting("long", stop_ns=150)
SETTINGS = [
    TODAY,
    Setting("klu", klu=True),
    Setting("no_op", op=False),
    Setting("reltol_1e-4", reltol="1e-4"),
    Setting("step_5ps", step_ps=5),
    Setting("step_6ps", step_ps=6, tt_only=True),
    Setting("step_8ps", step_ps=8, tt_only=True),
    Setting("t0_6ns", t0_ns=6),
    Setting("t0_4ns", t0_ns=4, tt_only=True),
    Setting("klu_no_op", klu=True, op=False),
    Setting("klu_no_op_3ps", step_ps=3, klu=True, op=False),
]
ADOPTED = SETTINGS[-2]
PROBES = [
    Probe("probe_4ps", stop_ns=600, bias=True),
    Probe("probe_3ps", step_ps=3),
    Probe("probe_2ps", step_ps=2),
    Probe("probe_4ps_reltol_1e-6", reltol="1e-6"),
]
PROBE_T0_NS = [6, 8, 10, 20, 30, 40, 60, 80, 100, 200, 300, 400, 500, 550]


def control(s):
    """The deck's control block for one setting; today's and the adopted give the bench's, before and after."""
    tran = f"tran {s.step_ps}p {s.stop:g}n 0 {s.step_ps}p"
    lines = [".control", "set num_threads=1", f"option reltol={s.reltol} abstol=1e-14 vntol=1e-9"]
    if s.klu:
        lines.append("option klu")
    lines.append("save v(rf_out) i(vdd) v(xdut.ib1) v(xdut.vg_main) v(xdut.vg_aux) v(xdut.vb1)")
    if s.op:
        lines += ["op", "let idd_on_ma = -i(vdd)*1000",
                  "print idd_on_ma v(xdut.ib1) v(xdut.vb1) v(xdut.vg_main) v(xdut.vg_aux)", tran]
    else:
        lines += [tran, "let idd_on_ma = -i(vdd)[0]*1000",
                  "print idd_on_ma v(xdut.ib1)[0] v(xdut.vb1)[0] v(xdut.vg_main)[0] v(xdut.vg_aux)[0]"]
    lines += ["linearize v(rf_out)", "set wr_vecnames", "wrdata twotone_on.txt v(rf_out)", "destroy all",
              "alter Ven dc=0"]
    if s.op:
        lines += ["op", "let idd_off_ma = -i(vdd)*1000", "print idd_off_ma v(xdut.vg_aux)", tran]
    else:
        lines += [tran, "let idd_off_ma = -i(vdd)[0]*1000", "print idd_off_ma v(xdut.vg_aux)[0]"]
    lines += ["linearize v(rf_out)", "wrdata twotone_off.txt v(rf_out)", ".endc"]
    return lines


def probe_control(p):
    lines = ["* diagnostic: on run only", ".control", "set num_threads=1",
             f"option reltol={p.reltol} abstol=1e-14 vntol=1e-9", "option klu",
             f"save v(rf_out) {BIAS if p.bias else ''}", f"tran {p.step_ps}p {p.stop_ns:g}n 0 {p.step_ps}p",
             "rusage all", "set wr_vecnames"]
    if p.bias:
        lines.append(f"wrdata bias_on.txt {BIAS}")
    return lines + ["linearize v(rf_out)", "wrdata twotone_on.txt v(rf_out)", ".endc"]


def split_deck(text):
    """(lines before .control, control block, lines after .endc) of a signoff run deck."""
    lines = text.split("\n")
    start, end = lines.index(".control"), lines.index(".endc")
    return lines[:start], lines[start:end + 1], lines[end + 1:]


def point_folders(samples):
    """Run folder of signoff's deck for each point: the three corners and the chosen samples."""
    folders = {c: (REF_SAMPLES if c == "tt" else REF_CORNERS) / "spec" / "twotone" / c for c in CORNERS}
    folders.update({f"sample {k}": REF_SAMPLES / "spec" / "twotone" / f"tt_sample_{k}" for k in samples})
    return folders


def folder_of(run, point):
    return RUNS / run.name / point.replace(" ", "_")


def read(folder, t0_ns, single=False):
    """Figures of one run folder's records, by the bench's own read."""
    files = ["--single", str(folder / "twotone_on.txt")] if single else [
        "--on", str(folder / "twotone_on.txt"), "--off", str(folder / "twotone_off.txt")]
    cmd = [sys.executable, "-m", "tiltproof.twotone", *files, "--node", "v(rf_out)", "--t0", f"{t0_ns:g}e-9"]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"{folder}: read failed: {proc.stderr.strip()}")
    figs = dict(re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M))
    return {name: float(figs[name]) for name in (ON_FIGURES if single else FIGURES)}


SPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command",
                          re.I | re.M)


def simulate(run, point, source):
    """Write the deck of one setting or probe at one point into build/, run it and time it."""
    folder = folder_of(run, point)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    head, block, tail = split_deck((source / "run.sp").read_text())
    if block not in (control(TODAY), control(ADOPTED)):
        raise RuntimeError(f"{source}/run.sp: its control block is not the bench's, before or after the change")
    new = probe_control(run) if isinstance(run, Probe) else control(run)
    (folder / "run.sp").write_text("\n".join(head + new + tail))
    shutil.copy2(source / "cells.spice", folder / "cells.spice")
    env = {**os.environ, "SPICE_USERINIT_DIR": str(RUNS / "spice")}
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", "cpu.txt", "ngspice", "-b", "run.sp"],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    if proc.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exit {proc.returncode}")
    return collect(run, point)


def collect(run, point):
    """CPU, solver check and figures of one finished run folder."""
    folder = folder_of(run, point)
    block = [line.rstrip() for line in split_deck((folder / "run.sp").read_text())[1]]
    if block != [line.rstrip() for line in (probe_control(run)[1:] if isinstance(run, Probe) else control(run))]:
        raise RuntimeError(f"{folder}/run.sp: not the deck of {run.name}")
    text = (folder / "run.log").read_text(errors="replace")
    bad = SPICE_ERRORS.search(text)
    if bad:
        raise RuntimeError(f"{folder}: {bad.group(0).strip()}")
    user, system = map(float, (folder / "cpu.txt").read_text().split()[-2:])
    klu = isinstance(run, Probe) or run.klu
    if ("Using KLU" in text) != klu or ("Using SPARSE" in text) == klu:
        raise RuntimeError(f"{folder}: not run on the solver the setting asks for")
    out = {"cpu_s": user + system}
    if isinstance(run, Probe):
        out["points"] = [int(n) for n in re.findall(r"^(?:Transient|Rejected) timepoints = (\d+)", text, re.M)]
        out["reads"] = {t0: read(folder, t0, single=True) for t0 in PROBE_T0_NS if t0 + PERIOD_NS <= run.stop_ns}
    elif run is LONG:
        out["reads"] = {t0: read(folder, t0) for t0 in SETTLE_T0_NS if t0 + PERIOD_NS <= run.stop}
    else:
        out["figures"] = read(folder, run.t0_ns)
    return out


def finished(run, point):
    try:
        collect(run, point)
        return True
    except (RuntimeError, OSError, ValueError):
        return False


def reference():
    """signoff's own runs of today's deck: tt with the 30 samples, and the other two corners."""
    for folder, corner, samples in ((REF_SAMPLES, "tt", SAMPLES), (REF_CORNERS, ",".join(CORNERS[1:]), 0)):
        if not (folder / "spec" / "twotone").is_dir():
            cmd = ["signoff", "sim", CONFIG, "twotone", "--corner", corner, "--samples", str(samples), "-j", "4",
                   "--out", str(folder)]
            print(" ".join(cmd), flush=True)
            if subprocess.run(cmd, cwd=ROOT).returncode != 0:
                sys.exit(f"twotone_cost: {' '.join(cmd)} failed")
    shutil.copytree(REF_SAMPLES / "spice", RUNS / "spice", dirs_exist_ok=True)
    samples = {k: read(REF_SAMPLES / "spec" / "twotone" / f"tt_sample_{k}", TODAY.t0_ns)
               for k in range(1, SAMPLES + 1)}
    return samples, sorted(samples, key=lambda k: samples[k]["im3_gain_db"])[:LOWEST]


def worst(figs, ref, names=FIGURES):
    return max(abs(figs[n] - ref[n]) for n in names)


def run_times():
    stamps = [f.stat().st_mtime for f in RUNS.glob("*/*/cpu.txt")]
    stamps += [f.stat().st_mtime for f in (REF_SAMPLES, REF_CORNERS) for f in f.glob("spec/twotone/*/post.log")]
    return [datetime.datetime.fromtimestamp(t, datetime.timezone.utc) for t in (min(stamps), max(stamps))]


def write_csv(results, points, path):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["setting", "point", "step_ps", "reltol", "solver", "op", "t0_ns", "stop_ns", "cpu_s",
                    *FIGURES, "worst_diff_db"])
        for s in SETTINGS:
            for p in points:
                if (s, p) in results:
                    r, ref = results[(s, p)], results[(TODAY, p)]["figures"]
                    w.writerow([s.name, p, s.step_ps, s.reltol, "klu" if s.klu else "sparse", int(s.op), s.t0_ns,
                                s.stop, f"{r['cpu_s']:.1f}", *[f"{r['figures'][n]:.4f}" for n in FIGURES],
                                f"{worst(r['figures'], ref):.4f}"])
        for p in points:
            for t0, figs in results[(LONG, p)]["reads"].items():
                w.writerow([LONG.name, p, LONG.step_ps, LONG.reltol, "sparse", 1, t0, LONG.stop, "",
                            *[f"{figs[n]:.4f}" for n in FIGURES], ""])
        for pr in PROBES:
            for p in pr.points:
                for t0, figs in results[(pr, p)]["reads"].items():
                    w.writerow([pr.name, p, pr.step_ps, pr.reltol, "klu", 0, t0, pr.stop_ns,
                                f"{results[(pr, p)]['cpu_s']:.1f}",
                                *[f"{figs[n]:.4f}" if n in figs else "" for n in FIGURES], ""])


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)


def commits():
    """The commits the runs were made on, and whether the circuit and the read stayed the same between them."""
    seen = list(dict.fromkeys((RUNS / "commits.txt").read_text().split()))
    same = git("diff", "--quiet", seen[0], seen[-1], "--", *CIRCUIT).returncode == 0
    return seen, same


CIRCUIT = ["cells", "layout", "benches/twotone.sp", "tiltproof/twotone.py", "tiltproof/waveform.py"]


def write_md(results, points, samples, lowest, how, path):
    seen, same = commits()
    if len(seen) == 1:
        commit = f"commit {seen[0]}"
    else:
        commit = (f"commits {seen[0]} to {seen[-1]} (the commits between them "
                  + ("change none of " if same else "change some of ") + ", ".join(CIRCUIT) + ")")
    first, last = run_times()
    short = {"gain_db": "gain", "iip3_dbm": "IIP3", "im3_gain_db": "IM3 impr.", "im3_lo_dbm": "IM3 lo",
             "im3_hi_dbm": "IM3 hi", "im3_lo_off_dbm": "IM3 lo off", "im3_hi_off_dbm": "IM3 hi off",
             "iip3_off_dbm": "IIP3 off"}
    L = ["# Cost of the two-tone pair", ""]
    L += [f"Runs of {first:%Y-%m-%d %H:%M} to {last:%Y-%m-%d %H:%M} UTC on {commit}, recorded by "
          "`python3 study/twotone_cost.py`. lna_core, ds_out and ds_bias are extracted from their layouts with "
          "capacitance only; cgm_ref is its schematic. Each deck is signoff's own deck of `benches/twotone.sp` "
          "at that point (`signoff sim`, run folders under build/study_pair/ref_mm and ref_corners), with its "
          "control block rewritten for the setting and run with `ngspice -b` under `/usr/bin/time` on one "
          "thread, at most four runs at once beside other work on the machine. CPU is user plus system "
          "seconds of the whole pair. The read is `python3 -m tiltproof.twotone` over one 50 ns window. " + how, ""]
    L += ["The eight points are the three corners and the five of the 30 fixed-seed mismatch samples at tt with "
          "the lowest IM3 improvement under today's deck (signoff's run of the 30 samples).", "",
          "| sample | IM3 impr. (dB) | IIP3 (dBm) | gain (dB) | IM3 lo / hi (dBm) | IM3 lo / hi off (dBm) |",
          "|---|---|---|---|---|---|"]
    for k in lowest:
        f = samples[k]
        L.append(f"| {k} | {f['im3_gain_db']:.2f} | {f['iip3_dbm']:.2f} | {f['gain_db']:.2f} "
                 f"| {f['im3_lo_dbm']:.2f} / {f['im3_hi_dbm']:.2f} "
                 f"| {f['im3_lo_off_dbm']:.2f} / {f['im3_hi_off_dbm']:.2f} |")
    gains = sorted(f["im3_gain_db"] for f in samples.values())
    L += ["", f"Over all 30 samples the improvement reads {gains[0]:.2f} to {gains[-1]:.2f} dB.", ""]

    L += ["## Settings", "",
          f"Each setting moves one lever from today's deck; {ADOPTED.name} combines the levers that held, and "
          "klu_no_op_3ps is the same at 3 ps (see the read's floor below). Worst is the "
          "largest difference of any of the eight figures from today's deck at any point run. Settings that "
          "moved a figure by dBs at tt were not run at the other points.", "",
          "| setting | deck | points | worst (dB) | where | CPU a pair, mean (s) | of today's, same points | held |",
          "|---|---|---|---|---|---|---|---|"]
    for s in SETTINGS:
        run = [p for p in points if (s, p) in results]
        diffs = {p: worst(results[(s, p)]["figures"], results[(TODAY, p)]["figures"]) for p in run}
        where = max(diffs, key=diffs.get)
        cpu = sum(results[(s, p)]["cpu_s"] for p in run) / len(run)
        base = sum(results[(TODAY, p)]["cpu_s"] for p in run) / len(run)
        L.append(f"| {s.name} | {s.about()} | {len(run)} | {diffs[where]:.3f} | {where if diffs[where] >= 5e-4 else ''} "
                 f"| {cpu:.0f} | {100 * cpu / base:.0f} % | {'yes' if diffs[where] <= LIMIT_DB else 'no'} |")
    L += ["", "## Figures", "", "Each figure of the pair (dB, dBm), its largest difference from today's deck "
          "(dB) and the pair's CPU seconds.", ""]
    for p in points:
        L += [f"### {p}", "", "| setting | " + " | ".join(short[n] for n in FIGURES) + " | worst | CPU |",
              "|---|" + "---|" * (len(FIGURES) + 2)]
        ref = results[(TODAY, p)]["figures"]
        for s in SETTINGS:
            if (s, p) in results:
                r = results[(s, p)]
                L.append(f"| {s.name} | " + " | ".join(f"{r['figures'][n]:.2f}" for n in FIGURES)
                         + f" | {worst(r['figures'], ref):.3f} | {r['cpu_s']:.0f} |")
        L.append("")

    starts = SETTLE_T0_NS
    L += ["## Window start", "", f"Today's deck run to {LONG.stop:g} ns and read from each window start. Its "
          "first 60 ns are today's run (the read at 10 ns equals today's), so a shorter run with an earlier "
          "window reads the same figures. The table gives the largest difference of any figure from the read "
          "at 10 ns (dB).", "",
          "| point | " + " | ".join(f"{t:g} ns" for t in starts) + " |", "|---|" + "---|" * len(starts)]
    for p in points:
        reads = results[(LONG, p)]["reads"]
        L.append(f"| {p} | " + " | ".join(f"{worst(reads[t], reads[10]):.2f}" for t in starts) + " |")
    L.append("")

    L += ["## Floor of the read", "", "On runs alone (KLU), long, read from each window start: the on figures "
          "(gain, IIP3, IM3 lo and hi) at 10 ns and their spread (largest less smallest) over the starts from "
          "10 ns on. Timepoints are ngspice's accepted and rejected steps of the run.", "",
          "| probe | deck | point | CPU (s) | timepoints, rejected | IIP3 at 10 ns (dBm) | IM3 lo / hi at 10 ns (dBm) "
          "| spread IIP3 | spread IM3 lo / hi | IIP3 from 100 ns on (dBm) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for pr in PROBES:
        for p in pr.points:
            r = results[(pr, p)]
            reads = r["reads"]

            def spread(name):
                vals = [reads[t][name] for t in reads if t >= 10]
                return max(vals) - min(vals)
            late = [t for t in reads if t >= 100]
            late_iip3 = [reads[t]["iip3_dbm"] for t in late]
            L.append(f"| {pr.name} | {pr.about()} | {p} | {r['cpu_s']:.0f} | {r['points'][0]}, {r['points'][1]} "
                     f"| {reads[10]['iip3_dbm']:.2f} | {reads[10]['im3_lo_dbm']:.2f} / {reads[10]['im3_hi_dbm']:.2f} "
                     f"| {spread('iip3_dbm'):.2f} | {spread('im3_lo_dbm'):.2f} / {spread('im3_hi_dbm'):.2f} "
                     f"| {min(late_iip3):.2f} to {max(late_iip3):.2f} |")
    L.append("")
    L += conclusions(results, points)
    path.write_text("\n".join(L) + "\n")


def mean_cpu(results, setting, points):
    return sum(results[(setting, p)]["cpu_s"] for p in points) / len(points)


def conclusions(results, points):
    """The adopted setting and the findings, with this run's numbers."""
    by = {s.name: s for s in SETTINGS + PROBES}
    worst_of = {s.name: max(worst(results[(s, p)]["figures"], results[(TODAY, p)]["figures"])
                            for p in points if (s, p) in results) for s in SETTINGS}
    today, adopted = mean_cpu(results, TODAY, points), mean_cpu(results, ADOPTED, points)
    klu = mean_cpu(results, by["klu"], points)
    fine = by["klu_no_op_3ps"]
    off = {p: worst(results[(fine, p)]["figures"], results[(TODAY, p)]["figures"]) for p in points}
    near = [p for p in points if off[p] <= 0.05]
    far = sorted((p for p in points if off[p] > 0.05), key=off.get, reverse=True)
    long_reads = {p: results[(LONG, p)]["reads"] for p in points}
    settled = next(t for t in SETTLE_T0_NS if all(worst(r[t], r[10]) <= LIMIT_DB for r in long_reads.values()))
    wander = {p: max(worst(r[a], r[b]) for a in r for b in r if a >= 10 and b >= 10) for p, r in long_reads.items()}

    def on10(name, p):
        return results[(by[name], p)]["reads"][10]
    agree = max(worst(on10("probe_3ps", p), on10("probe_2ps", p), ON_FIGURES) for p in PROBES[0].points)
    tight = max(worst(on10("probe_4ps_reltol_1e-6", p), on10("probe_2ps", p), ON_FIGURES) for p in PROBES[0].points)
    late = {p: results[(by["probe_4ps"], p)]["reads"] for p in PROBES[0].points}
    early = {t: max(worst(results[(by["probe_3ps"], p)]["reads"][t], on10("probe_3ps", p), ON_FIGURES)
                    for p in PROBES[0].points) for t in (6, 8)}
    L = ["## Adopted", ""]
    L += [f"The bench now runs as `{ADOPTED.name}`: KLU in place of the default sparse solver and no separate "
          "operating points, the bias values and supply currents being printed from the first point of each "
          f"transient. Both levers leave every figure as it was (largest difference {worst_of[ADOPTED.name]:.4f} dB "
          "over the eight points), so the pair keeps today's read. The pair took "
          f"{adopted:.0f} CPU-s against {today:.0f} CPU-s for today's deck, mean over the eight points "
          f"({100 * adopted / today:.0f} %). KLU alone gave {100 * klu / today:.0f} %; an operating point costs "
          "about one second, so dropping the two is within the scatter of these timings, which ran beside other "
          "work and vary by about 10 % between runs of one deck. The half that CI wants is not reached by any "
          "setting that holds within 0.2 dB.", ""]
    L += [f"Nothing else held. reltol 1e-4 and a 5 ps step moved figures by {worst_of['reltol_1e-4']:.2f} and "
          f"{worst_of['step_5ps']:.2f} dB; 6 and 8 ps moved the cancelled IM3 by dBs at tt already. A window from "
          f"6 ns moved a figure by {worst_of['t0_6ns']:.2f} dB. Read from today's long runs, every figure at every "
          f"point stays within 0.2 dB of the 10 ns read from {settled:g} ns on, which would save "
          f"{100 * (10 - settled) / 60:.0f} % of the run; we keep 10 ns, since a shorter run also needs the read's "
          "window start (the bench's post) moved with it. In the 3 ps on runs below, which resolve the "
          f"cancelled IM3, the read from 8 ns lies within {early[8]:.2f} dB of the read from 10 ns and the read from "
          f"6 ns {early[6]:.2f} dB away, so the tones need about 8 ns and 10 ns leaves a margin.", ""]
    L += ["## The read's floor at 4 ps", "",
          "Today's 4 ps step does not resolve the cancelled IM3 at every point. Read from later windows of today's "
          "own long run, the figures move by up to " + ", ".join(f"{wander[p]:.2f} dB at {p}" for p in
          sorted(wander, key=wander.get, reverse=True)[:3]) + f". On runs alone at 3 and 2 ps (no rejected steps) "
          f"agree within {agree:.3f} dB at ss_cold and sample 23 and hold steady from window to window. At 4 ps the "
          "ss_cold on read keeps wandering to the end of its 600 ns (IIP3 "
          f"{min(r['iip3_dbm'] for r in late['ss_cold'].values()):.2f} to "
          f"{max(r['iip3_dbm'] for r in late['ss_cold'].values()):.2f} dBm over the window starts), and the sample 23 "
          "read moves over the first 100 ns and then settles on the 2 ps read "
          f"(IIP3 {late['sample 23'][10]['iip3_dbm']:.2f} dBm at 10 ns, "
          f"{late['sample 23'][500]['iip3_dbm']:.2f} dBm from 500 ns, 2 ps "
          f"{on10('probe_2ps', 'sample 23')['iip3_dbm']:.2f} dBm). reltol 1e-6 at 4 ps is steady too but reads up "
          f"to {tight:.2f} dB away from 2 ps, with its many rejected steps, so a steady read alone does not show "
          "convergence.", ""]
    L += [f"The whole pair at 3 ps with KLU (`{fine.name}`) costs {mean_cpu(results, fine, points):.0f} CPU-s "
          f"({100 * mean_cpu(results, fine, points) / today:.0f} % of today's deck). It reads within "
          f"{max(off[p] for p in near):.2f} dB of today's deck at {', '.join(near)}, and "
          + ", ".join(f"{off[p]:.2f} dB away at {p}" for p in far) + ". So today's figures at those points carry "
          "the 4 ps step's error. It is not adopted here, since it moves figures by more than 0.2 dB.", ""]
    return L


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (at most 4)")
    ap.add_argument("--only", nargs="+", help="run these settings or probes (names, 'long' for the window-start "
                    "run) and write no record")
    ap.add_argument("--keep", action="store_true", help="keep runs already finished in their folders")
    ap.add_argument("--record", action="store_true", help="no runs: write the record from the run folders")
    args = ap.parse_args()
    jobs = max(1, min(args.jobs, 4))

    samples, lowest = reference()
    sources = point_folders(lowest)
    points = list(sources)
    # point by point, so that the settings of one point share the machine's load alike
    every = [(pr, p) for pr in PROBES for p in pr.points] + [(LONG, p) for p in points]
    every += [(s, p) for p in points for s in SETTINGS if p == "tt" or not s.tt_only]
    known = {r.name for r, _ in every}
    if args.only and not set(args.only) <= known:
        sys.exit(f"twotone_cost: known names are {', '.join(sorted(known))}")
    tasks = [t for t in every if not args.only or t[0].name in args.only]
    if args.keep or args.record:
        tasks = [t for t in tasks if not finished(*t)]

    if not args.record:
        with open(RUNS / "commits.txt", "a") as f:
            f.write(git("rev-parse", "--short", "HEAD").stdout)
        failed = []
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {t: pool.submit(simulate, *t, sources[t[1]]) for t in tasks}
            for (run, point), future in futures.items():
                try:
                    print(f"{run.name} {point}: {future.result()['cpu_s']:.0f} CPU-s", flush=True)
                except (RuntimeError, OSError, ValueError) as err:
                    failed.append(run.name)
                    print(err, file=sys.stderr)
        if failed:
            sys.exit(f"twotone_cost: {len(failed)} of {len(tasks)} runs failed")
        if args.only:
            return
    elif tasks:
        sys.exit(f"twotone_cost: {len(tasks)} runs missing or failed, first {tasks[0][0].name} {tasks[0][1]}; "
                 "nothing written")

    results = {t: collect(*t) for t in every}
    for p in points:
        if worst(results[(TODAY, p)]["figures"], read(sources[p], TODAY.t0_ns)) > 1e-3:
            sys.exit(f"twotone_cost: today's deck rerun at {p} does not give signoff's figures")
    how = ("This record was written by `--record` from the run folders, which the script's `--only` runs "
           "filled in stages." if args.record else "One call of the script ran every deck and wrote this record.")
    write_csv(results, points, HERE / "twotone_cost.csv")
    write_md(results, points, samples, lowest, how, HERE / "twotone_cost.md")
    print("wrote study/twotone_cost.md and study/twotone_cost.csv")


if __name__ == "__main__":
    main()
