"""Resistance of a net in an extraction with wire resistance, from its port to each device terminal on it.

    python3 tools/resistance.py NETLIST NET [NET ...]

Reads the R elements of Magic's netlist whose two nodes are the net's port or its mesh nodes
(NET__...), solves the network with the port grounded, and prints the least, median and largest
resistance from the port to the terminal nodes (names ending in t and a number).
"""
import re
import sys

import numpy as np


def net_resistors(lines, net):
    """(a, b, ohms) of the resistors inside one net."""
    inside = re.compile(rf"^{re.escape(net)}(__\S+)?$", re.IGNORECASE)
    out = []
    for line in lines:
        if not line[:1] in "Rr":
            continue
        parts = line.split()
        if len(parts) < 4:
            continue
        a, b = parts[1], parts[2]
        if inside.match(a) and inside.match(b):
            out.append((a.lower(), b.lower(), float(parts[3])))
    return out


def resistances(resistors, port, targets):
    """Resistance from port to each target node of a resistor network."""
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} - {port})
    index = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in resistors:
        c = 1.0 / r
        for x, y in ((a, b), (b, a)):
            if x != port:
                g[index[x], index[x]] += c
                if y != port:
                    g[index[x], index[y]] -= c
    out = {}
    for t in targets:
        if t == port:
            out[t] = 0.0
            continue
        rhs = np.zeros(len(nodes))
        rhs[index[t]] = 1.0
        out[t] = float(np.linalg.solve(g, rhs)[index[t]])
    return out


def main(args):
    if len(args) < 2:
        sys.exit(__doc__)
    lines = open(args[0]).read().splitlines()
    for net in args[1:]:
        resistors = net_resistors(lines, net)
        port = net.lower()
        nodes = {n for a, b, _ in resistors for n in (a, b)}
        if port not in nodes:
            sys.exit(f"{net}: the port is on no resistor of the net")
        targets = sorted(n for n in nodes if re.search(r"t\d+$", n))
        if not targets:
            sys.exit(f"{net}: no terminal node")
        r = sorted(resistances(resistors, port, targets).items(), key=lambda kv: kv[1])
        mid = r[len(r) // 2][1]
        print(f"{net}: {len(resistors)} resistors, {len(r)} terminals, {r[0][1]:.3f} / {mid:.3f} / "
              f"{r[-1][1]:.3f} ohm (least / median / largest; largest at {r[-1][0]})")


if __name__ == "__main__":
    main(sys.argv[1:])
