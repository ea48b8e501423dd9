#!/usr/bin/env python3
"""CPU seconds of every process under a folder, sampled from /proc until a process ends.

Run beside a sign-off (`python3 tools/cpu_watch.py PID CLONE OUT.csv`): every 0.5 s it reads
each process's user and system time and its working folder, and keeps the last reading of each
process whose folder lies under CLONE. A process is read at least once while it runs, so each
figure falls short of the process's own total by at most one sampling period. The CSV has one
row a process: pid, command name, folder relative to CLONE, CPU seconds, first and last sight.
`python3 tools/cpu_watch.py --table OUT.csv` sums it by bench and run point: a run point is a
folder build/signoff/CONFIG/spec/BENCH/POINT (or one under faults/), and every other process
counts under its folder's first three parts.
"""
import csv
import os
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
PERIOD = 0.5


def sample(root, seen):
    now = time.time()
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
            with open(f"/proc/{pid}/stat") as f:
                stat = f.read()
        except OSError:
            continue
        if not cwd.startswith(root):
            continue
        comm = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        cpu = (int(fields[11]) + int(fields[12])) / TICK
        key = (int(pid), int(fields[19]))              # pid and start time: pids are reused
        first = seen.get(key, (None, None, None, now))[3]
        seen[key] = (comm, os.path.relpath(cwd, root), cpu, first, now)


def point(folder):
    """(configuration, bench, point) of a run folder."""
    parts = folder.split("/")
    if "spec" in parts:
        i = parts.index("spec")
        rest = parts[i + 1:] + ["", ""]
        return "/".join(parts[2:i]), rest[0], rest[1]
    return "/".join(parts[:3]), "", ""


def table(path):
    """Markdown: CPU seconds by configuration and bench, with the run points' least and greatest."""
    runs, total = {}, 0.0
    with open(path) as f:
        for row in csv.DictReader(f):
            cpu = float(row["cpu_s"])
            total += cpu
            key = point(row["folder"])
            runs[key] = runs.get(key, 0.0) + cpu
    benches = {}
    for (config, bench, where), cpu in runs.items():
        benches.setdefault((config, bench), []).append((cpu, where))
    lines = ["| configuration or folder | bench | runs | CPU a run, least to greatest (s) | CPU in all (min) |",
             "|---|---|---|---|---|"]
    for (config, bench), items in sorted(benches.items(), key=lambda kv: -sum(c for c, _ in kv[1])):
        cpus = [c for c, _ in items]
        lines.append(f"| {config} | {bench} | {len(items)} | {min(cpus):.0f} to {max(cpus):.0f} "
                     f"| {sum(cpus) / 60:.1f} |")
    lines.append(f"| all | | | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) == 3 and argv[1] == "--table":
        print(table(argv[2]))
        return 0
    if len(argv) != 4:
        print(__doc__.split("\n")[0] + "\nusage: cpu_watch.py PID CLONE OUT.csv", file=sys.stderr)
        return 2
    pid, root, out = int(argv[1]), os.path.realpath(argv[2]), argv[3]
    seen = {}
    while os.path.exists(f"/proc/{pid}"):
        sample(root, seen)
        time.sleep(PERIOD)
    with open(out, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["pid", "command", "folder", "cpu_s", "first", "last"])
        for (p, _), (comm, folder, cpu, first, last) in sorted(seen.items(), key=lambda kv: kv[1][3]):
            w.writerow([p, comm, folder, f"{cpu:.2f}", f"{first:.1f}", f"{last:.1f}"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
