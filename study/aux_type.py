#!/usr/bin/env python3
"""Study: IM3 improvement of the derivative-superposition output against auxiliary current.

This is a study bench, not a sign-off bench. The LNA's own input stage, coils and followers are
built from the kit's devices, but the follower gate biases and the sink are ideal sources, so the
auxiliary's device type and the main follower's overdrive can be chosen before the replica bias
exists. Run: python3 study/aux_type.py [--jobs 4]; it writes aux_type.csv and aux_type.png.
"""
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tiltproof.twotone import levels  # noqa: E402
from tiltproof.waveform import read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

F1, F2, T0 = 2.42e9, 2.44e9, 10e-9
CELLS = HERE.parent / "cells"
IB1 = "100u"
I4 = 6.4e-3

# CANDIDATES
# name: auxiliary device and fingers, its body, main-follower fingers and gate bias, aux gate sweep
CANDIDATES = {
    "nfet": dict(dev="nfet_01v8", fingers=20, body="0", m3=10, vgm=1.50,
                 vga=[0.96, 0.99, 1.02, 1.04, 1.06, 1.08, 1.10, 1.12, 1.14, 1.16]),
    "nfet_low_overdrive": dict(dev="nfet_01v8", fingers=20, body="0", m3=25, vgm=1.39,
                               vga=[1.08, 1.12, 1.16, 1.19, 1.22, 1.25, 1.28, 1.31, 1.34]),
    "pfet": dict(dev="pfet_01v8", fingers=80, body="so", m3=10, vgm=1.50,
                 vga=[-0.04, -0.08, -0.12, -0.16, -0.20, -0.24, -0.28, -0.32, -0.36]),
    "pfet_own_source": dict(dev="pfet_01v8", fingers=80, body="sa", m3=10, vgm=1.50, vga=[0.3],
                            isa=[0.05e-3, 0.1e-3, 0.2e-3, 0.35e-3, 0.5e-3, 0.7e-3, 1.0e-3]),
}

DECK = """* study: derivative-superposition output on the LNA's own input stage, {name}, vg_aux {vga}
.lib {lib} {corner}
.include {cells}/lna_core.spice
.include {cells}/ind_q10.spice
.param vdd={vdd}
.temp {temp}

* SUPPLY AND INPUT STAGE (study: ideal bias currents stand for ds_bias)
Vdd vdd 0 {vdd}
Vtone1 s1 0 dc 0 sin(0 20m {f1})
Vtone2 s2 s1 dc 0 sin(0 20m {f2})
Rsrc s2 rf_in 50
XLg rf_in in ind_q10 l=6.8n
XLs src 0 ind_q10 l=0.85n
XLt vdd tank ind_q10 l=1.7n
Ib1 vdd vb1 {ib1}
XM1r vb1 vb1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcore vdd 0 in src tank vb1 vdd lna_core

* MAIN FOLLOWER (as in ds_out, gate and sink from ideal sources)
Cc3 tank g3 2p
Rg3 g3 vgm 20k
Vgm vgm 0 {vgm}
Vd3 vdd d3 0
{m3}
I4 so 0 {i4}
Cj4 so 0 150f

* AUXILIARY FOLLOWER
Cc5 tank g5 {cc5}
Rg5 g5 vga 20k
Vga vga 0 {vga}
Vd5 d5x d5 0
{aux}

* OUTPUT
Cout so out 8p
Rl out 0 50

.control
set num_threads=1
op
let i5 = abs(i(Vd5))
let i4n = {i4} + {sign}*i5
alter I4 dc = i4n
op
let i5 = abs(i(Vd5))
let i4n = {i4} + {sign}*i5
alter I4 dc = i4n
op
let i3 = i(Vd3)
let i5 = abs(i(Vd5))
let vso = v(so)
print i3 i5 vso > op_on.txt
tran 4p 60n 0 4p
linearize v(out)
wrdata on.txt v(out)
destroy all
alter Vga dc = {vga_off}
alter I4 dc = {i4}
op
tran 4p 60n 0 4p
linearize v(out)
wrdata off.txt v(out)
quit
.endc
.end
"""


def fingers(name, d, g, s, b, dev, w, l, n):
    area, perim = 0.29 * w, 2 * (w + 0.29)
    return "\n".join(f"X{name}_{i} {d} {g} {s} {b} sky130_fd_pr__{dev} w={w} l={l} ad={area:.4g} as={area:.4g} "
                     f"pd={perim:.4g} ps={perim:.4g}" for i in range(1, n + 1))


def aux_line(dev, n, body, isa=None):
    if isa is not None:
        # source on its own node sa, fed by a current and coupled to so by a capacitor
        lines = fingers("M5", "d5", "g5", "sa", "sa", dev, 5, 0.15, n)
        return lines + f"\nIsa vdd sa {isa}\nCsa sa so 10p\nRsa sa 0 1e9\nVd5r d5x 0 0"
    lines = fingers("M5", "d5", "g5", "so", body, dev, 5, 0.15, n)
    return lines + ("\nVd5r d5x vdd 0" if dev.startswith("nfet") else "\nVd5r d5x 0 0")


def read_levels(path):
    rec = read_wrdata(path)
    return levels(rec.time, rec.vector(column=1), T0, F1, F2, path=str(path))


def run_point(name, cand, vga, corner, vdd, temp):
    vgm = cand["vgm"]
    with tempfile.TemporaryDirectory(prefix="aux_") as tmp:
        pfet = cand["dev"].startswith("pfet")
        deck = DECK.format(
            name=name, ib1=IB1, lib=LIB, corner=corner, vdd=vdd, temp=temp, cells=CELLS,
            f1=F1, f2=F2, vgm=vgm, vga=vga, i4=I4, m3=fingers("M3", "d3", "g3", "so", "so", "nfet_01v8", 5, 0.15, cand["m3"]),
            sign=0 if cand.get("isa_now") else (-1 if pfet else 1), cc5=f"{0.07 * cand['fingers'] + 0.05:.3g}p",
            vga_off=vdd if pfet else 0.0, aux=aux_line(cand["dev"], cand["fingers"], cand["body"], cand.get("isa_now")))
        Path(tmp, "deck.sp").write_text(deck)
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, capture_output=True, text=True, timeout=900)
        if r.returncode != 0 or not Path(tmp, "off.txt").exists():
            raise RuntimeError(f"{name} {vga}: ngspice failed\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
        op = Path(tmp, "op_on.txt").read_text()
        vals = {}
        for line in op.splitlines():
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=":
                vals[parts[0]] = float(parts[2])
        on, off = read_levels(Path(tmp, "on.txt")), read_levels(Path(tmp, "off.txt"))
    gain = min(off["im3_lo"] - on["im3_lo"], off["im3_hi"] - on["im3_hi"])
    return dict(type=name, corner=corner, m3_fingers=cand["m3"], vg_aux=vga, i5_ma=vals["i5"] * 1e3,
                i3_ma=vals["i3"] * 1e3, v_so=vals["vso"], pout_db=on["f2"], im3_on=max(on["im3_lo"], on["im3_hi"]),
                im3_off=max(off["im3_lo"], off["im3_hi"]), im3_gain_db=gain)


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    labels = {"nfet": "nfet 100 um on so, M3 10 fingers (chosen)",
              "nfet_low_overdrive": "nfet 100 um on so, M3 25 fingers",
              "pfet": "pfet 400 um on so, M3 10 fingers (gate below vss)",
              "pfet_own_source": "pfet 400 um, own source node, 10 pF to so"}
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in labels:
        pts = sorted((r["i5_ma"], r["im3_gain_db"]) for r in rows if r["type"] == name)
        if pts:
            ax.semilogx([p[0] for p in pts], [p[1] for p in pts], "o-", label=labels[name], ms=4)
    ax.axhline(6, color="k", lw=0.8, ls="--")
    ax.set_xlabel("auxiliary current (mA)")
    ax.set_ylabel("IM3 improvement (dB)")
    ax.set_title("Study at tt: auxiliary follower on the LNA's own input stage")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--only", nargs="*", default=list(CANDIDATES))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--out", default=str(HERE / "aux_type.csv"))
    args = ap.parse_args()
    jobs = [(n, dict(CANDIDATES[n], isa_now=i), v) for n in args.only for v in CANDIDATES[n]["vga"]
            for i in CANDIDATES[n].get("isa", [None])]
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda j: run_point(*j, args.corner, args.vdd, args.temp), jobs))
    with open(args.out, "w", newline="") as fh:
        wr = csv.DictWriter(fh, fieldnames=list(rows[0]))
        wr.writeheader()
        for r in rows:
            wr.writerow({k: (f"{v:.4g}" if isinstance(v, float) else v) for k, v in r.items()})
    plot(rows, Path(args.out).with_suffix(".png"))
    for r in rows:
        print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in r.items()))


if __name__ == "__main__":
    sys.exit(main())
