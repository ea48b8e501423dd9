"""Runs from power-on in two stages: the supply ramp at the solver's own steps, then a fixed-step
transient that starts from the ramp's last node voltages.

ngspice keeps one step limit for a whole transient, so a record that needs fine steps (two tones,
an oscillation) after a slow start-up would pay for them from the ramp on.  Here the ramp deck
writes its node voltages at the handover (an ascii raw file); they become `.ic` lines that the
second deck includes.  The second deck runs without uic: its operating point holds every node
at its handed-on voltage (ngspice pins an .ic node through 1e10 S), so it only fills in what the
raw file does not carry, the devices' internal body nodes and the coils' currents, and cannot
move the circuit to another state.  Nodes that a bench source drives, and the coils' own
internal nodes, are left free: pinned at both ends, a coil's current would come out of the
difference of two rounded voltages.
"""

import argparse
import math
import os
import re
import sys

from tiltproof import twotone, waveform
from tiltproof.runs import BenchError, print_figures, printed, run, signoff_deck

CELLS = ["cgm_ref", "ds_bias", "lna_core", "ds_out"]
RAMP_DECK = "benches/ramp.sp"
STATE_RAW = "ramp_state.raw"
STATE_INC = "ramp_state.inc"
BIASES = {"vref_ib1_v": "v(xdut.ib1)", "vg_main_v": "v(xdut.vg_main)", "vg_aux_v": "v(xdut.vg_aux)"}


class StateError(Exception):
    """A state file that cannot be read."""


def read_state(path):
    """Names and values at the last point of an ngspice ascii raw file (a real transient)."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise StateError(f"{path}: {e.strerror}") from e
    head = {}
    for i, line in enumerate(lines):
        key, sep, value = line.partition(":")
        if line == "Variables:":
            break
        if sep:
            head[key.strip()] = value.strip()
    else:
        raise StateError(f"{path}: no 'Variables:' line")
    if head.get("Flags") != "real":
        raise StateError(f"{path}: flags '{head.get('Flags')}', not a real ascii record")
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError) as e:
        raise StateError(f"{path}: no variable or point count") from e
    names = []
    for line in lines[i + 1:i + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise StateError(f"{path}: variable line '{line.strip()}' out of order")
        names.append(words[1])
    if len(names) != count or names[0] != "time" or lines[i + 1 + count] != "Values:":
        raise StateError(f"{path}: {len(names)} variables before 'Values:', header says {count}")
    values = [line.split() for line in lines[i + 2 + count:] if line.strip()]
    if points < 1 or len(values) != points * count:
        raise StateError(f"{path}: {len(values)} values for {points} points of {count} variables")
    last = values[(points - 1) * count:]
    if last[0][0] != str(points - 1) or any(len(v) != 1 for v in last[1:]):
        raise StateError(f"{path}: the last point is not laid out as ngspice writes it")
    try:
        numbers = [float(last[0][1])] + [float(v[0]) for v in last[1:]]
    except ValueError as e:
        raise StateError(f"{path}: {e}") from e
    if not all(math.isfinite(x) for x in numbers):
        raise StateError(f"{path}: a value at the last point is not finite")
    return dict(zip(names, numbers))


def ic_lines(state, driven):
    """`.ic` lines for the circuit's nodes: not the devices' internal nodes (with '#'), not the
    nodes in `driven`, and not the nodes inside a coil's instance (named by its i(l.PATH.NAME))."""
    coils = [m.group(1) + "." for m in (re.fullmatch(r"i\(l\.(.+)\.[^.]+\)", k) for k in state) if m]
    driven = {d.lower() for d in driven}
    out = []
    for name, value in state.items():
        m = re.fullmatch(r"v\(([^()#]+)\)", name)
        if not m or m.group(1) in driven or any(m.group(1).startswith(c) for c in coils):
            continue
        out.append(f".ic v({m.group(1)})={value:.12e}")
    if not out:
        raise StateError("no circuit node in the state")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tiltproof.handoff", description=__doc__.split("\n")[0])
    ap.add_argument("deck", help="the fixed-step deck that includes " + STATE_INC)
    ap.add_argument("--hand", type=float, required=True, help="handover time after the ramp starts, s")
    ap.add_argument("--driven", nargs="*", default=["vdd", "s1", "s2"], help="nodes a source drives")
    ap.add_argument("--figures", nargs="*", default=[], help="values the deck prints, printed again")
    ap.add_argument("--twotone", help="the deck's two-tone record (wrdata of v(rf_out)), read over 50 ns from 10 ns")
    args = ap.parse_args(argv)
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            raise BenchError(f"{key} is not set: run under signoff")
    root, cwd = os.getcwd(), env["SIGNOFF_DIR"]

    def deck(path, params=None):
        with open(os.path.join(root, path)) as f:
            return signoff_deck(f.read(), path, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root,
                                CELLS, params)

    run(deck(RAMP_DECK, {"t_hand": f"{args.hand:.6g}"}), "ramp", cwd)
    state = read_state(os.path.join(cwd, STATE_RAW))
    if abs(state["time"] - args.hand) > 1e-12:
        raise BenchError(f"{STATE_RAW}: ends at {state['time']:.6g} s, not at the handover")
    with open(os.path.join(cwd, STATE_INC), "w") as f:
        f.write(f"* node voltages at {args.hand:.6g} s after the ramp starts, written by tiltproof.handoff\n")
        f.write("\n".join(ic_lines(state, args.driven)) + "\n")
    name = os.path.splitext(os.path.basename(args.deck))[0]
    log = run(deck(args.deck), name, cwd)

    out = {k: state[v] for k, v in BIASES.items() if v in state}
    if len(out) != len(BIASES):
        raise BenchError(f"{STATE_RAW}: lacks a bias of {', '.join(BIASES.values())}")
    out.update({k: printed(log, name, k) for k in args.figures})
    if args.twotone:
        lv = twotone.file_levels(os.path.join(cwd, args.twotone), "v(rf_out)", 10e-9, 2.42e9, 2.44e9)
        out.update(twotone.single_figures(lv, -30.0))
    print_figures(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, StateError, waveform.WaveformError, OSError) as e:
        print(f"handoff: error: {e}", file=sys.stderr)
        sys.exit(1)
