"""DC drops along the nets of an extraction with wire resistance: reruns a signoff run's deck at its operating point and reads every mesh node of the named nets.

    python3 tools/drops.py RUN_DIR INSTANCE NET=PIN_NODE ...

RUN_DIR is a folder that `signoff sim` or `signoff run` left (run.sp and cells.spice), INSTANCE the
extracted block's instance in the deck (xdut), NET a net of the block and PIN_NODE the deck's node
on its port. Prints, for each net, its mesh nodes' lowest and highest voltage against the pin.
"""
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path


def op_deck(text):
    """The deck with its control block replaced by one operating point that prints every node."""
    head = re.split(r"(?im)^\.control\b", text)[0]
    return head + ".control\nset num_threads=1\nop\nprint all\n.endc\n.end\n"


def read_values(log):
    """name = value lines of ngspice's print, lower-cased names."""
    values = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            name = m.group(1).lower()
            name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            values[name] = float(m.group(2))
    return values


def drops(values, instance, net, pin):
    """(lowest, highest, count) of the net's mesh nodes against the pin node's voltage."""
    if pin in ("0", "gnd"):
        values = {**values, pin: 0.0}
    if pin.lower() not in values:
        raise ValueError(f"no voltage for the pin node {pin}")
    prefix = f"{instance.lower()}.{net.lower()}__"
    mesh = [v for name, v in values.items() if name.startswith(prefix)]
    if not mesh:
        raise ValueError(f"no mesh node of {net} under {instance}")
    ref = values[pin.lower()]
    return min(mesh) - ref, max(mesh) - ref, len(mesh)


def main(args):
    if len(args) < 3:
        sys.exit(__doc__)
    run_dir, instance, pairs = Path(args[0]), args[1], [a.split("=", 1) for a in args[2:]]
    with tempfile.TemporaryDirectory() as tmp:
        shutil.copy(run_dir / "cells.spice", tmp)
        (Path(tmp) / "drops.sp").write_text(op_deck((run_dir / "run.sp").read_text()))
        proc = subprocess.run(["ngspice", "-b", "drops.sp"], cwd=tmp, capture_output=True, text=True)
    values = read_values(proc.stdout)
    if proc.returncode != 0 or not values:
        sys.exit(f"ngspice failed (exit {proc.returncode}):\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    for net, pin in pairs:
        lo, hi, n = drops(values, instance, net, pin)
        print(f"{net}: {n} mesh nodes, {lo * 1e3:+.3f} to {hi * 1e3:+.3f} mV against {pin}")


if __name__ == "__main__":
    main(sys.argv[1:])
