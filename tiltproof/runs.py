"""ngspice runs of a command bench: decks from the bench files, runs in the background, printed values."""

import os
import re
import subprocess


class BenchError(Exception):
    """A run that failed or left no record."""


def start(deck, name, cwd):
    """ngspice on the deck in the background, its output into NAME.log."""
    path = os.path.join(cwd, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    with open(os.path.join(cwd, name + ".log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", path], cwd=cwd, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(p, name, cwd):
    """The run's log, once it has ended well: exit 0 and no aborted simulation."""
    code = p.wait()
    with open(os.path.join(cwd, name + ".log")) as f:
        log = f.read()
    if code != 0 or "simulation(s) aborted" in log:
        raise BenchError(f"{name}: ngspice failed (exit {code}); see {name}.log")
    return log


def run(deck, name, cwd):
    return finish(start(deck, name, cwd), name, cwd)


def printed(log, name, what):
    """A value that ngspice printed as 'what = number' (or 'what[0] = number')."""
    for line in log.splitlines():
        left, _, right = line.partition("=")
        if left.strip() in (what, what + "[0]") and right.strip():
            try:
                return float(right.split()[0])
            except ValueError:
                break
    raise BenchError(f"{name}: no line '{what} = number' in {name}.log")


def print_figures(out):
    """The bench's figures, one 'name = number' a line, for signoff to read."""
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


def signoff_deck(text, path, header, netlist, root, cells, params=None):
    """A bench deck as signoff would run it: the corner's header for the kit's .lib line, the
    netlist for the listed cells' includes, other includes from the project's root.

    The deck's own `.param vdd` goes, since the header sets the corner's; `params` replaces the
    value of a deck's own `.param NAME=...` line, and a name the deck does not set is an error.
    """
    params = dict(params or {})
    out, lib, cell_seen = [], False, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".lib"]:
            if lib:
                raise BenchError(f"{path}: more than one .lib line")
            out.append(f".include {header}")
            lib = True
        elif words[:1] == [".include"] and len(words) == 2 and words[1].startswith("cells/"):
            cell = os.path.splitext(os.path.basename(words[1]))[0]
            if cell in cells:
                if not cell_seen:
                    out.append(f".include {netlist}")
                    cell_seen = True
            else:
                out.append(f".include {os.path.join(root, words[1])}")
        elif re.match(r"\.param\s+vdd\s*=", line):
            continue
        else:
            m = re.match(r"\.param\s+(\w+)\s*=", line)
            if m and m.group(1) in params:
                out.append(f".param {m.group(1)}={params.pop(m.group(1))}")
            else:
                out.append(line)
    if not lib:
        raise BenchError(f"{path}: no .lib line for the corner's models")
    if not cell_seen:
        raise BenchError(f"{path}: includes none of the cells {', '.join(cells)}")
    if params:
        raise BenchError(f"{path}: sets no parameter {', '.join(sorted(params))}")
    return "\n".join(out) + "\n"
