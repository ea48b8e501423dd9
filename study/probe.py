"""Study: where the input stage's IM3 comes from, M1 alone driven by its own terminal voltages."""
import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tiltproof.waveform import grid_points, read_wrdata, resample  # noqa: E402

sys.path.insert(0, str(ROOT / "study"))
from compare import run_folder  # noqa: E402

CONFIG = "study/split.toml"
OUT = ROOT / "build" / "probe"
F1, F2, T0, PERIOD = 2.42e9, 2.44e9, 10e-9, 50e-9
BINS = {"dc": 0.0, "beat": F2 - F1, "f1": F1, "f2": F2, "im_lo": 2 * F1 - F2, "im_hi": 2 * F2 - F1,
        "2f1": 2 * F1, "f1f2": F1 + F2, "2f2": 2 * F2}
TONES, PRODUCTS = ["f1", "f2"], ["im_lo", "im_hi"]
SECOND = ["beat", "2f1", "f1f2", "2f2"]
# which bins of vgs, vds and the source voltage drive M1 in each case
CASES = [
    ("own g3: tones on the gate only", TONES, [], []),
    ("+ gate's beat and 2f (g2 against the source impedance)", TONES + SECOND, [], []),
    ("+ drain's tones (output-conductance cross terms)", TONES + SECOND, TONES, []),
    ("all but the IM3 bins (nonlinear sources only)", TONES + SECOND, TONES + SECOND, TONES + SECOND),
    ("all bins (check against the circuit)", TONES + SECOND + PRODUCTS, TONES + SECOND + PRODUCTS,
     TONES + SECOND + PRODUCTS),
]
M1 = "sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08"


def phasors(path):
    """Complex amplitude of every vector at every bin, phase at t = 0 (DC: the mean)."""
    rec = read_wrdata(path)
    n = grid_points(PERIOD, 1e-12)
    grid = T0 + PERIOD * np.arange(n) / n
    out = {}
    for name in rec.names:
        x = resample(rec.time, rec.vector(name), grid)
        for b, f in BINS.items():
            c = np.mean(x * np.exp(-2j * np.pi * f * grid))
            out[name, b] = c.real if f == 0 else 2 * c
    return out


def source_chain(name, lo, hi, ph, vec, bins):
    """Series sources from node lo to hi: the DC level, then one sine a bin."""
    lines, prev = [], lo
    keys = ["dc"] + bins
    for i, b in enumerate(keys):
        nxt = hi if i == len(keys) - 1 else f"{name}_{i}"
        x = ph[vec, b]
        if b == "dc":
            lines.append(f"V{name}{i} {nxt} {prev} dc {x:.9g}")
        else:
            lines.append(f"V{name}{i} {nxt} {prev} dc 0 sin(0 {abs(x):.6e} {BINS[b]:.6e} 0 0 "
                         f"{np.degrees(np.angle(x)) + 90:.4f})")
        prev = nxt
    return lines


def device_deck(header, ph, gate, drain, source, name):
    lines = [f"* M1 alone: {name}", header]
    lines += source_chain("s", "0", "src", ph, "v(src)", source)
    lines += source_chain("g", "src", "gate1", ph, "vgs1", gate)
    lines += source_chain("d", "src", "d1", ph, "vds1", drain)
    lines += [f"xm1 d1 gate1 src 0 {M1}", ".control", "set num_threads=1",
              "option reltol=1e-6 abstol=1e-15 vntol=1e-10", "save i(vd0)", "tran 2p 60n 0 2p",
              "let id1 = -i(vd0)", "linearize id1", "set wr_vecnames", "wrdata device.txt id1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_run(corner):
    dest = OUT / corner
    cmd = ["signoff", "sim", CONFIG, "probe", "--corner", corner, "--schematic", "--out",
           str(dest.relative_to(ROOT))]
    return run_folder(cmd, dest, "probe", "probe_on.txt")


def header_of(run_sp):
    """The corner's model lines of signoff's deck, up to its cells."""
    lines = []
    for line in run_sp.read_text().splitlines():
        if line.startswith(".include cells.spice"):
            break
        if not line.startswith(".param vdd"):
            lines.append(line)
    return "\n".join(lines)


def device_runs(corner):
    folder = next((OUT / corner).glob("spec/probe/*/"))
    ph = phasors(folder / "probe_on.txt")
    header = header_of(folder / "run.sp")
    init = next((OUT / corner).glob("spice/.spiceinit"))
    rows = []
    for k, (name, gate, drain, source) in enumerate(CASES):
        d = OUT / corner / f"device_{k}"
        d.mkdir(exist_ok=True)
        shutil.copy(init, d / ".spiceinit")
        (d / "device.sp").write_text(device_deck(header, ph, gate, drain, source, name))
        r = subprocess.run(["ngspice", "-b", "device.sp"], cwd=d, capture_output=True, text=True)
        if r.returncode != 0 or not (d / "device.txt").exists():
            raise RuntimeError(f"{corner} case {k}: ngspice failed\n{r.stdout[-800:]}{r.stderr[-800:]}")
        dev = phasors(d / "device.txt")
        rows.append((name, [dev["id1", p] for p in PRODUCTS]))
    return ph, rows


def report(corner, ph, rows):
    print(f"\n{corner}: M1's drain current at the IM3 products (uA, phase in degrees)")
    print("| M1 driven by | 2.40 GHz | 2.46 GHz |")
    print("|---|---|---|")
    for name, ims in rows:
        print(f"| {name} | " + " | ".join(f"{abs(x) * 1e6:.3f} at {np.degrees(np.angle(x)):.0f}" for x in ims) + " |")
    for p in PRODUCTS:
        i1, i2 = ph["id1", p], ph["id2", p]
        print(f"| in the circuit, M1 ({p}) | {abs(i1) * 1e6:.3f} at {np.degrees(np.angle(i1)):.0f} | "
              f"M2's drain: {abs(i2) * 1e6:.3f} at {np.degrees(np.angle(i2)):.0f} |")
    # the tank's IM3 against M2's drain current carried by the tank's impedance, taken at the
    # product by a straight line through its values at the two tones (20 MHz steps)
    z1, z2 = (-ph["v(tank)", t] / ph["id2", t] for t in TONES)
    for p, z in zip(PRODUCTS, (2 * z1 - z2, 2 * z2 - z1)):
        est = -z * ph["id2", p]
        print(f"tank IM3 at {p}: {abs(ph['v(tank)', p]) * 1e6:.1f} uV; M2's IM3 current times the tank: "
              f"{abs(est) * 1e6:.1f} uV ({20 * np.log10(abs(ph['v(tank)', p] - est) / abs(ph['v(tank)', p])):.1f} dB "
              "of the tank's IM3 left to the followers' load)")


NINE = [f"{p}_{t}" for p in ("tt", "ss", "ff") for t in ("m40", "p27", "p85")]
I_M1, I_M3 = 5.3e-3, 6.5e-3     # operating currents of M1 and M3 in the two-tone runs (tt, 27 C)


def derivatives(path):
    rec = read_wrdata(path)
    v, i = rec.time, rec.vector("id")
    h = v[1] - v[0]
    g1 = np.gradient(i, h)
    g3 = np.gradient(np.gradient(g1, h), h) / 6
    return v, i, g1, g3


def g3_table():
    """g3/g1 of M1 and M3 at their operating currents at nine points, and M3's at 0.3 V above its g3 zero."""
    cmd = ["signoff", "sim", CONFIG, "g3", "--corner", ",".join(NINE), "--schematic", "-j", "3",
           "--out", str((OUT / "g3").relative_to(ROOT))]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"{' '.join(cmd)} failed\n{r.stdout[-1500:]}\n{r.stderr[-1500:]}")
    print("\n| point | M1 g3 at 5.3 mA (mA/V3) | M1 g3/g1 (1/V2) | M3 g3/g1 at 6.5 mA (1/V2) | M3's g3 zero (V) |"
          " M3 g3/g1 0.3 V above it (1/V2) | M3's current there (mA) |")
    print("|---|---|---|---|---|---|---|")
    for point in NINE:
        folder = OUT / "g3" / "spec" / "g3" / point
        v1, i1, a1, c1 = derivatives(folder / "g3_m1.txt")
        k1 = int(np.argmin(abs(i1 - I_M1)))
        v3, i3, a3, c3 = derivatives(folder / "g3_m3.txt")
        k3 = int(np.argmin(abs(i3 - I_M3)))
        zero = next(v3[k] for k in range(5, len(v3) - 5) if c3[k] > 0 >= c3[k + 1])
        kz = int(np.argmin(abs(v3 - (zero + 0.3))))
        print(f"| {point} | {c1[k1] * 1e3:.0f} | {c1[k1] / a1[k1]:.2f} | {c3[k3] / a3[k3]:.2f} | {zero:.3f} | "
              f"{c3[kz] / a3[kz]:.2f} | {i3[kz] * 1e3:.1f} |")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corners", default="tt_p27,ss_p27,ff_p27")
    ap.add_argument("--read-only", action="store_true", help="device runs on the probe runs already there")
    ap.add_argument("--g3", action="store_true", help="the g3 table of M1 and M3 at nine points only")
    args = ap.parse_args()
    if args.g3:
        g3_table()
        return
    corners = args.corners.split(",")
    if not args.read_only:
        with ThreadPoolExecutor(3) as pool:
            list(pool.map(probe_run, corners))
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(device_runs, corners))
    for corner, (ph, rows) in zip(corners, results):
        report(corner, ph, rows)


if __name__ == "__main__":
    main()
