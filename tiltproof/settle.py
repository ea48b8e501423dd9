"""Start-up settling read: how long the bias nodes take to settle after VDD crosses 1.62 V.

The deck ramps the supply linearly from 0 to vdd over tramp, starting at tdelay
(a pwl source).  The time the supply crosses 1.62 V follows from the source's
own parameters, it is not measured from the record:

    t0 = tdelay + tramp * min(1, 1.62 / vdd)        (vdd = 1.62: the ramp's end)

For each bias node:
    final      mean over the last 5 us of the record
    t_settle   latest t >= t0 after which |v - final| <= 2% |final| holds to the end
               (t0 itself if the node never leaves the band after t0)
settle_us = max over the nodes of (t_settle - t0), in us.

A read that cannot be trusted fails with a message, never passes quietly:
the record must reach 50 us past the ramp's end; a node whose final is exactly
0, or off its operating-point value (--ref) by more than 2%, did not start
(a dead bias is flat, and flat is "settled"); a reference current named with
--alive must reach its minimum; a node still outside its band at the end of the
record did not settle.

Usage:
    python3 -m tiltproof.settle FILE --vdd 1.8 --tramp 1e-6 [--tdelay 0]
        --nodes 'v(ib)' 'v(vg_main)' 'v(vg_aux)'
        [--ref 'v(vg_main)=0.71' ...] [--alive 'v(ib)=0.3' ...]
"""

import argparse
import math
import re
import sys

import numpy as np

from tiltproof.waveform import WaveformError, canonical_name, check_covers, read_wrdata, resample

V_CROSS = 1.62       # V, the supply level settling is counted from (low end of the supply range)
BAND = 0.02          # settled: within 2% of the final value
FINAL_WINDOW = 5e-6  # s, the final value is the mean over the record's last 5 us
AFTER_RAMP = 50e-6   # s, the record must run this long past the ramp's end
STEP = 1e-9          # s, resampling step (enlarged if a long record would need more points)
MAX_POINTS = 2_000_000


class SettleError(WaveformError):
    """A settling read that fails: a node that did not start or did not settle, or a short record."""


def crossing_time(vdd, tramp, tdelay=0.0, level=V_CROSS):
    """Time the linear supply ramp crosses `level` (its end if vdd <= level)."""
    if vdd <= 0 or tramp <= 0:
        raise ValueError("vdd and tramp must be positive")
    return tdelay + tramp * min(1.0, level / vdd)


def final_value(t, v, window=FINAL_WINDOW, step=STEP, path="settling read"):
    """Time-weighted mean of v over the last `window` seconds of the record."""
    t_end = t[-1]
    check_covers(path, t, t_end - window, t_end)
    n = max(int(math.ceil(window / step)), 10) + 1
    grid = np.linspace(t_end - window, t_end, n)
    x = resample(t, v, grid)
    return float((x.sum() - 0.5 * (x[0] + x[-1])) / (n - 1))   # trapezoid rule


def settle_time(t, v, t0, final, band=BAND, step=STEP, path="settling read", node="node"):
    """Latest time >= t0 after which |v - final| <= band*|final| holds to the record's end."""
    t_end = t[-1]
    check_covers(path, t, t0, t_end)
    span = t_end - t0
    step = max(step, span / (MAX_POINTS - 1))
    n = int(math.ceil(span / step)) + 1
    grid = np.linspace(t0, t_end, n)
    x = resample(t, v, grid)
    tol = band * abs(final)
    outside = np.abs(x - final) > tol
    if not outside.any():
        return t0
    i = int(np.flatnonzero(outside)[-1])
    if i == n - 1:
        raise SettleError(path, f"{node}: still outside the {band:.0%} band at the end of the record")
    # the band edge is crossed on the segment from grid[i] (outside) to grid[i+1] (inside)
    edge = final + tol if x[i] > final else final - tol
    frac = (edge - x[i]) / (x[i + 1] - x[i])
    return float(grid[i] + frac * (grid[i + 1] - grid[i]))


def clean_name(node):
    """Figure-name form of a node: v(vg_main) -> v_vg_main."""
    return re.sub(r"_+", "_", re.sub(r"[^a-z0-9_]", "_", node.lower())).strip("_")


def parse_pairs(items, what):
    """['v(ib)=0.65', ...] -> {'v(ib)': 0.65}."""
    out = {}
    for item in items or []:
        name, sep, value = item.rpartition("=")
        try:
            if not sep or not name:
                raise ValueError
            out[name] = float(value)
        except ValueError:
            raise ValueError(f"{what} {item!r}: expected NAME=VALUE") from None
    return out


def read_settling(path, nodes, vdd, tramp, tdelay=0.0, refs=None, alive=None, step=STEP):
    """Settling of `nodes` in one wrdata file.

    Returns (settle_us, {node: settle time after t0 in us}, {node: final value}).
    Without a header line the file must hold exactly the nodes, in the order given.
    """
    refs, alive = refs or {}, alive or {}
    rec = read_wrdata(path)
    t = rec.time
    t0 = crossing_time(vdd, tramp, tdelay)
    ramp_end = tdelay + tramp

    if rec.names is None and rec.count != len(nodes):
        raise WaveformError(
            path, f"no header line and {rec.count} vectors for {len(nodes)} nodes: "
                  "set wr_vecnames in the deck, or write exactly the nodes in order")
    positions = {canonical_name(n): i + 1 for i, n in enumerate(nodes)}

    def vector(name):
        if rec.names is None:
            if canonical_name(name) not in positions:
                raise WaveformError(path, f"{name}: not among --nodes, and no header to find it by name")
            return rec.vector(column=positions[canonical_name(name)])
        return rec.vector(node=name)

    if t[0] > t0:
        raise SettleError(path, f"record starts at {t[0]:.6g} s, after the 1.62 V crossing at {t0:.6g} s")
    need = ramp_end + AFTER_RAMP
    if t[-1] < need * (1 - 1e-8):
        raise SettleError(
            path, f"record ends at {t[-1] * 1e6:.6g} us; it must run {AFTER_RAMP * 1e6:.0f} us past "
                  f"the ramp's end, to {need * 1e6:.6g} us")

    finals = {}
    for name in list(nodes) + [n for n in list(refs) + list(alive) if n not in nodes]:
        if name not in finals:
            finals[name] = final_value(t, vector(name), step=step, path=path)

    for name, ref in refs.items():
        if abs(finals[name] - ref) > BAND * abs(ref):
            raise SettleError(
                path, f"{name}: final {finals[name]:.6g} is not within {BAND:.0%} of its "
                      f"operating-point value {ref:.6g}: the bias did not start")
    for name, least in alive.items():
        if abs(finals[name]) < least:
            raise SettleError(
                path, f"{name}: final {finals[name]:.6g} is below its minimum {least:.6g}: "
                      "the reference did not start")

    per_node = {}
    for name in nodes:
        if finals[name] == 0.0:
            raise SettleError(path, f"{name}: final value is exactly 0, the node did not start")
        ts = settle_time(t, vector(name), t0, finals[name], step=step, path=path, node=name)
        per_node[name] = (ts - t0) * 1e6
    return max(per_node.values()), per_node, finals


def read_ref_file(path):
    """NAME=VALUE lines written by the deck; a missing, empty or garbled file is an error."""
    try:
        lines = [line.strip() for line in open(path) if line.strip()]
    except OSError as e:
        raise WaveformError(path, f"cannot read the reference values: {e.strerror}")
    if not lines:
        raise WaveformError(path, "no reference values")
    try:
        return parse_pairs(lines, path)
    except ValueError as e:
        raise WaveformError(path, str(e))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tiltproof.settle", description=__doc__.split("\n")[0])
    ap.add_argument("file", help="wrdata file of the start-up transient")
    ap.add_argument("--vdd", type=float, required=True, help="supply after the ramp, V")
    ap.add_argument("--tramp", type=float, required=True, help="ramp time, s")
    ap.add_argument("--tdelay", type=float, default=0.0, help="ramp start, s")
    ap.add_argument("--nodes", nargs="+", required=True, help="bias nodes, e.g. 'v(ib)'")
    ap.add_argument("--ref", nargs="*", default=[], metavar="NAME=VALUE",
                    help="operating-point value of a node; its final must lie within 2%%")
    ap.add_argument("--ref-file", metavar="FILE",
                    help="file of NAME=VALUE lines, as --ref (the deck's own operating point)")
    ap.add_argument("--alive", nargs="*", default=[], metavar="NAME=MIN",
                    help="reference node whose |final| must reach MIN")
    ap.add_argument("--step", type=float, default=STEP, help="resampling step, s")
    args = ap.parse_args(argv)

    try:
        refs = parse_pairs(args.ref, "--ref")
        if args.ref_file:
            refs.update(read_ref_file(args.ref_file))
        alive = parse_pairs(args.alive, "--alive")
        worst, per_node, _ = read_settling(args.file, args.nodes, args.vdd, args.tramp,
                                           args.tdelay, refs, alive, args.step)
    except (WaveformError, ValueError) as e:
        print(f"settle: error: {e}", file=sys.stderr)
        return 1

    print(f"settle_us = {worst:.4f}")
    for name in args.nodes:
        print(f"settle_us_{clean_name(name)} = {per_node[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
