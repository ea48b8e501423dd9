#!/usr/bin/env python3
"""Print the README's results table, or the datasheet's, from a sign-off run's spec/table.md and spec/values.csv.

The README's table keeps the run's row, limit, worst value, corner and status, and adds the value
at tt (a range where tt has several runs: ramps or mismatch samples) and the netlists the figure
comes from, read from the configuration's [[cell]] layout keys. The datasheet's gives each row's
conditions, least, typical and greatest value over the corners it runs at, and its source.
Usage: python3 tools/results_table.py [--datasheet] [build/signoff/lna/spec]
"""
import csv
import sys
import tomllib
from pathlib import Path


def conditions(row, corners):
    """Where a row is judged, from its corners, at and samples keys."""
    where = ", ".join(row.get("corners", corners))
    if row.get("samples"):
        where = f"{row['samples']} mismatch samples at tt"
    for key, values in row.get("at", {}).items():
        unit = {"temp": " C", "tramp": " s"}.get(key, "")
        where += f"; {key} " + ", ".join(f"{v:g}{unit}" for v in values)
    return where


def load(path):
    """A configuration with the files it includes: their lists joined, their tables taken whole."""
    conf = tomllib.loads(Path(path).read_text())
    includes = conf.pop("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        for key, value in load(inc).items():
            if isinstance(value, list):
                conf[key] = value + conf.get(key, [])
            else:
                conf.setdefault(key, value)
    return conf


def main(argv):
    datasheet = "--datasheet" in argv
    argv = [a for a in argv if a != "--datasheet"]
    spec = Path(argv[1] if len(argv) > 1 else "build/signoff/lna/spec")
    rows = [ln for ln in (spec / "table.md").read_text().splitlines() if ln.startswith("|")]
    if len(rows) < 3:
        sys.exit(f"results_table: {spec / 'table.md'} has no rows")
    names, specs = {}, {}
    top = load("signoff/lna.toml")
    corners = [c["name"] for c in top["corner"]]
    for row in top.get("spec", []):
        names[row["about"]] = row["name"]
        specs[row["name"]] = row
    cells = [c for c in top.get("cell", []) if c.get("layout")]
    drawn = [c["name"] for c in cells]
    plain = [c for c in top["library"]["cells"] if c not in drawn]
    rc = all(c.get("parasitics") == "rc" for c in cells)
    source = (f"extracted ({'with wire resistance' if rc else 'capacitance only'}) " + ", ".join(drawn)
              if drawn else "schematic")
    if drawn and plain:
        source += "; schematic " + ", ".join(plain)
    typical = {}
    with open(spec / "values.csv", newline="") as fh:
        for rec in csv.DictReader(fh):
            if rec["where"] == "tt" or rec["where"].startswith("tt "):
                typical.setdefault(rec["row"], []).append(float(rec["value"]))
    if datasheet:
        print("| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Status |")
        print("|---|---|---|---|---|---|---|---|---|")
    else:
        print("| Row | Limit | tt | Worst | Unit | Where | Status | Netlists |")
        print("|---|---|---|---|---|---|---|---|")
    for line in rows[2:]:
        # a pipe inside a cell is written \|
        cells = [c.strip().replace("\x00", "|") for c in line.replace("\\|", "\x00").strip("|").split("|")]
        if cells[0] not in names:
            sys.exit(f"results_table: row {cells[0]!r} is in no configuration")
        name = names[cells[0]]
        about, limit, worst, unit, where, status = cells[0], cells[1], cells[2], cells[3], cells[4], cells[7]
        about = about.replace("|", "\\|")
        values = typical.get(name, [])
        tt = ""
        if len(values) == 1:
            tt = f"{values[0]:.4g}"
        elif values:
            tt = f"{min(values):.4g} to {max(values):.4g}"
        if datasheet:
            least, greatest = cells[5], cells[6]
            origin = ("model fitted to " if name.startswith("model") else "") + source
            print(f"| {name}: {about} | {conditions(specs[name], corners)} | {least} | {tt} | "
                  f"{greatest} | {limit} | {unit} | {origin} | {status} |")
            continue
        print(f"| {name}: {about} | {limit} | {tt} | {worst} | {unit} | {where} | {status} | {source} |")


if __name__ == "__main__":
    main(sys.argv)
