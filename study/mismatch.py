"""Mismatch budget of the IM3 improvement: spread of I5, I3 and vg_aux - v(so) by device group, and its dB.

    python3 study/mismatch.py --sens                      the budget table at tt (one ngspice run, .op)
    python3 study/mismatch.py --sigma-check               kit sigma against seeded single-device runs
    python3 study/mismatch.py --two-tone 000,100 [--offset XMd4=0.01] --points P.csv
                                                          IM3 improvement at trim codes (and gate offsets)
    python3 study/mismatch.py --predict --points P.csv    fit of the points, worst of 30 from the budget
    python3 study/mismatch.py --samples DIR [--points P.csv]
                                                          I5, I3 of each sample of a signoff twotone run
    python3 study/mismatch.py --rerun DIR [--code 110]    those samples again with other cells or code
    --cells DIR                                            any of the above on another copy of the cells
    --base DIR                                            the unsized cells from a snapshot, not cells/
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from collections import OrderedDict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CELLS = ["cgm_ref", "ds_bias", "ds_out"]          # the cells whose devices are budgeted
OTHER = ["lna_core", "ind_q10", "lna_top"]        # included as they are

# groups, in the order of the table: (name, cell, regex on the instance name)
GROUPS = [
    ("M5 / M5c", "ds_out", r"XM5_\d+"), ("M5 / M5c", "ds_bias", r"XM5c_\d+"),
    ("M3 / M3c", "ds_out", r"XM3_\d+"), ("M3 / M3c", "ds_bias", r"XM3c_\d+"),
    ("M4 / M4c / Md4", "ds_out", r"XM4_\d+"), ("M4 / M4c / Md4", "ds_bias", r"XM4c_\d+|XMd4(_\d+)?"),
    ("M6 / M6c / Md6", "ds_out", r"XM6_\d+"), ("M6 / M6c / Md6", "ds_bias", r"XM6c[ab]|XMd6[ab]"),
    ("OTA pair Na/Nb", "ds_bias", r"XN[ab]"),
    ("OTA followers Pf1/Pf2", "ds_bias", r"XPf[12]"),
    ("OTA follower sources Pb1/Pb2", "ds_bias", r"XPb[12]"),
    ("OTA load La/Lb", "ds_bias", r"XL[ab]"),
    ("OTA cascodes Ka/Kb, Ca/Cb", "ds_bias", r"XK[ab]|XC[ab]"),
    ("OTA tail and cascode bias", "ds_bias", r"XNt|XDpc|XNpc"),
    ("main loop Mgm, Kgm, Mp4", "ds_bias", r"XMgm|XKgm|XMp4"),
    ("Ispec cell", "ds_bias", r"XP[abq]([12][tb])?|XM[abqr]|XMsd|XMst"),
    ("Ispec mirror cascodes", "ds_bias", r"XDpk|XNpk|XKs[abq]|XK3(_\d+)?|XKga|XKt|XKu\d"),
    ("auxiliary current law", "ds_bias", r"XPga\d+|XMga|XMgx|XPt1|XPv|XMv[12]"),
    ("trim units Pu*, switches", "ds_bias", r"XPu\w+|XSu\d|XSe3"),
    ("sink source Mp3", "ds_bias", r"XMp3(_\d+)?"),
    ("reference mirrors", "ds_bias", r"XMn[01]|XMp[02]|XMkg"),
    ("vb1 replica Mp1, M1r", "ds_bias", r"XMp1|XM1r"),
    ("pin inverters, parking", "ds_bias", r"XI\w+|XPk\w+"),
    ("beta multiplier (cgm_ref)", "cgm_ref", r"X\w+"),
]
DV = 1e-3            # gate offset of a sensitivity step, V


# ---------------------------------------------------------------- kit

def kit_section(name):
    """The kit's library section as absolute includes (no .lib call: it costs 12 s a run)."""
    text = (KIT / "sky130.lib.spice").read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in body.split("\n"):
        if line.startswith(".include "):
            lines.append(f".include {KIT / line.split()[1].strip(chr(34) + chr(39))}")
        elif line.startswith(".param"):
            lines.append(line)
    return "\n".join(lines) + "\n"


def mismatch_constants():
    text = (KIT / "continuous/models_global.spice").read_text()
    return {m[1]: float(m[2]) for m in re.finditer(r"(sw_mm_\w+)\s*=\s*([-+\d.eE]+)", text)}


def _model_block(model):
    text = (KIT / "continuous/models_fet.spice").read_text()
    return re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", text, re.S | re.M)[0]


def vt_sigma(model, w, l, mult=1.0, _cache={}):
    """Threshold-voltage mismatch sigma of one instance, V, from the kit's own delvto expression.

    delvto is linear in the AGAUSS draw, so its value with the draw at 1 less its value at 0 is sigma
    (MC_MM_SWITCH = 1, mismatch_factor = 1, as the kit's *_mm sections set them)."""
    if model not in _cache:
        block = _model_block(model)
        exprs = {m[1]: m[2] for m in re.finditer(r"\b(swx_vth|delvto)\s*=\s*\{([^}]*)\}", block)}
        _cache[model] = exprs
    exprs, consts = _cache[model], mismatch_constants()

    def value(draw):
        env = {"sqrt": math.sqrt, "AGAUSS": lambda a, b, c: draw, "l": l, "w": w, "mult": mult,
               "MC_MM_SWITCH": 1.0, "mismatch_factor": 1.0}
        env.update(consts)
        names = set(re.findall(r"[A-Za-z_]\w*", " ".join(exprs.values())))
        env.update({n: 0.0 for n in names if n not in env})     # corner shifts cancel in the difference
        if "swx_vth" in exprs:
            env["swx_vth"] = eval(exprs["swx_vth"], {}, env)
        return eval(exprs["delvto"], {}, env)
    return value(1.0) - value(0.0)


# ---------------------------------------------------------------- netlists

def devices(cell):
    """MOS instances of a cell: name, nets, model and geometry."""
    out = []
    for line in cell_path(cell).read_text().split("\n"):
        words = re.split(r"\s*[;$]", line)[0].split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        if not re.match(r"sky130_fd_pr__[np]fet", words[5]):
            continue
        p = dict(w.split("=") for w in words[6:] if "=" in w)
        out.append({"cell": cell, "name": words[0], "nets": tuple(words[1:5]), "model": words[5],
                    "w": float(p["w"]), "l": float(p["l"]), "nf": int(p.get("nf", 1))})
    return out


def group_of(dev):
    for name, cell, pattern in GROUPS:
        if dev["cell"] == cell and re.fullmatch(pattern, dev["name"], re.I):
            return name
    raise SystemExit(f"{dev['cell']} {dev['name']}: no group")


def classes(devs):
    """Instances with the same nets and geometry move every output alike: one stands for all."""
    by = OrderedDict()
    for d in devs:
        by.setdefault((d["cell"], d["nets"], d["model"], d["w"], d["l"], d["nf"]), []).append(d)
    return [{"rep": ds[0], "count": len(ds), "names": [d["name"] for d in ds]} for ds in by.values()]


def cells_with_sources(cellsdir, reps, values={}):
    """Copies of the cells with a source in series with each representative's gate (0 V unless given)."""
    wanted = {(d["cell"], d["name"]) for d in reps}
    for cell in CELLS + OTHER:
        lines = cell_path(cell).read_text().split("\n")
        out = []
        for line in lines:
            words = line.split()
            if words and (cell, words[0]) in wanted:
                gate = words[2]
                words[2] = f"{gate}__os_{words[0]}"
                out.append(f"Vos_{words[0]} {words[2]} {gate} dc {values.get(words[0], 0)}")
                line = " ".join(words)
            out.append(line)
        (cellsdir / f"{cell}.spice").write_text("\n".join(out))


def source_name(dev):
    inst = {"ds_bias": "xbias", "ds_out": "xout", "cgm_ref": "xref"}[dev["cell"]]
    return f"v.xdut.{inst}.vos_{dev['name']}".lower()


def sum_ids(cell_inst, names, model="sky130_fd_pr__nfet_01v8"):
    return " + ".join(f"@m.xdut.{cell_inst}.{n.lower()}.m{model}[id]" for n in names)


def fingers(pattern):
    return [d["name"] for d in devices("ds_out") if re.fullmatch(pattern, d["name"])]


def bench(cellsdir, header, code="100", body=""):
    """A replica-like .op deck of the whole LNA at trim code `code` (trim2 trim1 trim0)."""
    pins = "\n".join(f"Vt{k} t{k} 0 {{vdd*{b}}}\nRt{k} t{k} trim{k} 1k" for k, b in zip("210", code))
    incs = "\n".join(f".include {cellsdir / c}.spice" for c in CELLS + OTHER)
    return f"""* mismatch budget: whole LNA by .op
{header}.temp {{temp}}
.param vdd={{vdd}}
{incs}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Ren en aux_en 1k
{pins}
Rsrc rf_in 0 50
Rload rf_out 0 50
Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top
.control
set num_threads=1
set numdgt=12
option reltol=1e-7 abstol=1e-16 vntol=1e-10
{body}
.endc
.end
"""


def read_block():
    """I5 and I3 summed over the fingers (one may carry an offset), and vg_aux - v(so)."""
    i5, i3 = sum_ids("xout", fingers(r"XM5_\d+")), sum_ids("xout", fingers(r"XM3_\d+"))
    return (f"let r_i5 = {i5}\n"
            f"let r_i3 = {i3}\n"
            "let r_vd = v(xdut.vg_aux) - v(xdut.xout.so)\n"
            "let r_ib1 = v(xdut.ib1)\n")


# as signoff's own runs start (its .spiceinit): ngbehavior=hsa changes how parameters are read
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run_ngspice(deck, workdir, name):
    """One batch run, with the settings that signoff's runs start from (its .spiceinit)."""
    (Path(workdir) / ".spiceinit").write_text(SPICEINIT)
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    res = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    log = res.stdout + res.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if res.returncode != 0 or re.search(r"(?i)^error|fatal|singular|timestep too small", log, re.M):
        raise SystemExit(f"ngspice failed on {path}:\n" + log[-2000:])
    return log


def parse_points(log):
    """Lines 'P tag i5 i3 vd ib1' printed by the deck."""
    pts = OrderedDict()
    for m in re.finditer(r"^P (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M):
        pts[m[1]] = tuple(float(x) for x in m.group(2, 3, 4, 5))
    return pts


def echo(tag):
    return (f"echo P {tag} $&r_i5 $&r_i3 $&r_vd $&r_ib1\n")


# ---------------------------------------------------------------- steps

def sensitivities(corner, workdir, code="100"):
    """d ln I5, d ln I3 and d(vg_aux - so) per volt of gate offset, one device of each class."""
    devs = [d for c in CELLS for d in devices(c)]
    cls = classes(devs)
    for c in cls:
        c["group"] = group_of(c["rep"])
    cellsdir = Path(workdir) / "cells"
    cellsdir.mkdir(exist_ok=True)
    cells_with_sources(cellsdir, [c["rep"] for c in cls])
    lines = ["op", read_block(), echo("nominal")]
    for i, c in enumerate(cls):
        src = source_name(c["rep"])
        for sign, tag in ((1, "p"), (-1, "n")):
            lines += [f"alter {src} dc={sign * DV}", "op", read_block(), echo(f"{i}{tag}")]
        lines.append(f"alter {src} dc=0")
    header = kit_section(corner["process"])
    deck = bench(cellsdir, header, code, "\n".join(lines)).replace("{temp}", str(corner["temp"])).replace(
        "{vdd}", str(corner["vdd"]))
    pts = parse_points(run_ngspice(deck, workdir, "sens"))
    nom = pts["nominal"]
    for i, c in enumerate(cls):
        p, n = pts[f"{i}p"], pts[f"{i}n"]
        c["s_i5"] = (math.log(p[0]) - math.log(n[0])) / (2 * DV)
        c["s_i3"] = (math.log(p[1]) - math.log(n[1])) / (2 * DV)
        c["s_vd"] = (p[2] - n[2]) / (2 * DV)
        d = c["rep"]
        c["sigma"] = vt_sigma(d["model"], d["w"], d["l"])
    return nom, cls


def budget(cls):
    """Each group's share: sensitivity times sigma, in quadrature over its devices."""
    groups = OrderedDict((g[0], [0.0, 0.0, 0.0, 0]) for g in GROUPS)
    for c in cls:
        g = groups[c["group"]]
        for k, key in enumerate(("s_i5", "s_i3", "s_vd")):
            g[k] += c["count"] * (c[key] * c["sigma"]) ** 2
        g[3] += c["count"]
    rows = [(name, math.sqrt(v[0]), math.sqrt(v[1]), math.sqrt(v[2]), v[3]) for name, v in groups.items()]
    total = tuple(math.sqrt(sum(r[k] ** 2 for r in rows)) for k in (1, 2, 3))
    return rows, total


def sigma_check(model, w, l, seeds, workdir):
    """One device's threshold over seeded runs with the kit's mismatch switch on, against the switch off.

    Returns the draws (shift over the kit sigma), one a seed; their spread should be 1."""
    def vth(section, seed):
        deck = f"""* one {model} w={w} l={l}, seed {seed}
{kit_section(section)}.option seed={seed}
.temp 27
Vg g 0 {{sign}}0.9
Vd d 0 {{sign}}0.9
XM1 d g 0 0 {model} w={w} l={l} ad=1 as=1 pd=4 ps=4
.control
set num_threads=1
set numdgt=12
op
print @m.xm1.m{model}[vth]
.endc
.end
""".replace("{sign}", "-" if "pfet" in model else "")
        log = run_ngspice(deck, workdir, f"sig_{seed}")
        return float(re.search(r"\[vth\] = (\S+)", log)[1])
    nominal, sigma = vth("tt", 1), vt_sigma(model, w, l)
    return [(vth("tt_mm", seed) - nominal) / sigma for seed in seeds]


def trim_sweep(corner, workdir, codes):
    """I5, I3 and vg_aux - so at each trim code, by .op."""
    out = {}
    cellsdir = Path(workdir) / "plain"
    cellsdir.mkdir(exist_ok=True)
    cells_with_sources(cellsdir, [])
    for code in codes:
        deck = bench(cellsdir, kit_section(corner["process"]), code,
                     "op\n" + read_block() + echo(code))
        deck = deck.replace("{temp}", str(corner["temp"])).replace("{vdd}", str(corner["vdd"]))
        out[code] = parse_points(run_ngspice(deck, workdir, f"trim_{code}"))[code]
    return out


def two_tone(code, workdir, offsets={}):
    """IM3 improvement at tt and one trim code: benches/twotone.sp with its trim pins set, read by tiltproof.

    signoff sim can't move the pins (the deck holds them as fixed sources), so the deck is copied here.
    offsets: gate offsets in volts by instance name (XMd4=0.005), in temporary copies of the cells."""
    tag = code + "".join(f"_{k}{v}" for k, v in offsets.items())
    run = Path(workdir) / f"tt_{tag}"
    run.mkdir()
    found = {(d["cell"], d["name"]): d for c in CELLS for d in devices(c) if d["name"] in offsets}
    if len(found) != len(offsets):
        raise SystemExit(f"offsets: no single instance for each of {sorted(offsets)}")
    cells_with_sources(run, list(found.values()), offsets)
    where = {c: (run / f"{c}.spice" if c in CELLS + OTHER else cell_path(c)) for c in CELLS + OTHER}
    deck = (ROOT / "benches/twotone.sp").read_text()
    deck = re.sub(r"(?m)^\.lib .*$", lambda m: kit_section("tt").rstrip(), deck)
    deck = re.sub(r"(?m)^\.include cells/(\w+)\.spice", lambda m: f".include {where.get(m[1]) or cell_path(m[1])}", deck)
    for k, b in zip("210", code):
        deck, n = re.subn(rf"(?m)^Vt{k} t{k} 0 .*$", f"Vt{k} t{k} 0 {{vdd*{b}}}", deck)
        if n != 1:
            raise SystemExit(f"benches/twotone.sp: no single source Vt{k}")
    run_ngspice(deck, run, "twotone")
    res = subprocess.run([sys.executable, "-m", "tiltproof.twotone", "--on", str(run / "twotone_on.txt"),
                          "--off", str(run / "twotone_off.txt"), "--node", "v(rf_out)"],
                         cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"^im3_gain_db\s*=\s*(\S+)", res.stdout, re.M)
    if res.returncode or not found:
        raise SystemExit(f"two-tone read failed at code {code}:\n{res.stdout}{res.stderr}")
    op = bench(run, kit_section("tt"), code, "op\n" + read_block() + echo("op"))
    op = op.replace("{temp}", "27").replace("{vdd}", "1.8")
    return float(found[1]), parse_points(run_ngspice(op, run, "op"))["op"]


SIZED = None        # a folder whose cells replace those of the base
BASE = ROOT / "cells"


def cell_path(cell):
    for folder in (SIZED, BASE):
        if folder and (Path(folder) / f"{cell}.spice").exists():
            return Path(folder).resolve() / f"{cell}.spice"
    raise SystemExit(f"{cell}.spice: in neither {SIZED} nor {BASE}")


def sample_ops(outdir, workdir, corner=None):
    """I5, I3 and vg_aux - so of the nominal run (sample 0) and each mismatch sample of a signoff twotone
    run, by .op on the run's own deck with its .control block replaced, so the draws are the sample's.
    With a corner, the header is swapped for that corner's (same seed, same netlist, same draws)."""
    runs = sorted(Path(outdir).glob("spec/twotone/*/run.sp"),
                  key=lambda p: int(p.parent.name.rsplit("_", 1)[1]) if "_sample_" in p.parent.name else 0)
    if not any("_sample_" in r.parent.name for r in runs):
        raise SystemExit(f"{outdir}: no twotone samples")
    rows = []
    for run in runs:
        sample = int(run.parent.name.rsplit("_", 1)[1]) if "_sample_" in run.parent.name else 0
        cells = run.parent / "cells.spice"
        text = run.read_text().replace(".include cells.spice", f".include {cells}")
        if corner:
            head, rest = text.split(f".include {cells}", 1)
            seed = re.search(r"\.option seed=(\d+)", head)[1]
            section = corner["process"] + ("_mm" if sample else "")
            text = (f"* sample {sample} at {corner['name']}\n{kit_section(section)}"
                    f".option seed={seed}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"
                    f".include {cells}{rest}")
            text = re.sub(r"(?m)^\.param vdd=[\d.]+[ \t]*$", f".param vdd={corner['vdd']}", text)
        control = ("\n.control\nset num_threads=1\nset numdgt=12\noption reltol=1e-7 abstol=1e-16 vntol=1e-10\n"
                   "op\n" + read_block() + echo(str(sample)) + ".endc\n")
        text = re.sub(r"(?s)\.control.*?\.endc", lambda m: control, text, count=1)
        i5, i3, vd, ib1 = parse_points(run_ngspice(text, workdir, f"sample_{sample}"))[str(sample)]
        gain = _figure(run.parent / "post.log", "im3_gain_db") if not corner else float("nan")
        rows.append((sample, i5, i3, vd, gain))
    return rows


def rerun_samples(outdir, workdir, jobs=2, code=None):
    """The two-tone samples of a signoff run again, with ds_bias and ds_out from cell_path (a snapshot or
    another sizing): same seeds, same benches, read by tiltproof. For a circuit that signoff no longer takes
    with the project's benches (their includes now carry other ports), or at another trim code, which the
    bench holds as fixed sources. Returns (sample, im3_gain_db)."""
    runs = sorted(Path(outdir).glob("spec/twotone/*_sample_*/run.sp"), key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))
    if not runs:
        raise SystemExit(f"{outdir}: no twotone samples")

    def one(run):
        sample = int(run.parent.name.rsplit("_", 1)[1])
        here = Path(workdir) / f"rerun_{sample}"
        here.mkdir()
        cells = (run.parent / "cells.spice").read_text()
        for cell in ("ds_bias", "ds_out"):
            body = cell_path(cell).read_text().strip()
            cells, n = re.subn(rf"(?ms)^\.subckt {cell}\b.*?^\.ends {cell}\b", lambda m: body, cells)
            if n != 1:
                raise SystemExit(f"{run.parent}: no single {cell} to replace")
        (here / "cells.spice").write_text(cells)
        deck = run.read_text()
        for k, b in zip("210", code or ""):
            deck, n = re.subn(rf"(?m)^Vt{k} t{k} 0 .*$", f"Vt{k} t{k} 0 {{vdd*{b}}}", deck)
            if n != 1:
                raise SystemExit(f"{run}: no single source Vt{k}")
        run_ngspice(deck, here, "run")
        res = subprocess.run([sys.executable, "-m", "tiltproof.twotone", "--on", str(here / "twotone_on.txt"),
                              "--off", str(here / "twotone_off.txt"), "--node", "v(rf_out)"],
                             cwd=ROOT, capture_output=True, text=True)
        found = re.search(r"^im3_gain_db\s*=\s*(\S+)", res.stdout, re.M)
        if res.returncode or not found:
            raise SystemExit(f"sample {sample}: two-tone read failed\n{res.stdout}{res.stderr}")
        return sample, float(found[1])
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, runs))


def _figure(log, name):
    text = log.read_text() if log.exists() else ""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    return float(found[-1]) if found else float("nan")


# ---------------------------------------------------------------- from currents to dB

def fit_residue(points, i5_nom, i3_nom):
    """IM3 left after cancellation, as a power ratio 10^(-dB/10), fitted as a quadratic in x5 = ln(I5/I5nom)
    and x3 = ln(I3/I3nom): the residue is near linear in both detunings, so its power is quadratic.
    Weighted by 1/ratio, so the fit error is about even in dB. Returns the coefficients and the rms dB error."""
    x5 = np.log(np.array([p["i5"] for p in points]) / i5_nom)
    x3 = np.log(np.array([p["i3"] for p in points]) / i3_nom)
    y = 10 ** (-np.array([p["db"] for p in points]) / 10)
    a = np.c_[np.ones_like(x5), x5, x3, x5 ** 2, x3 ** 2, x5 * x3]
    coef = np.linalg.lstsq(a / y[:, None], np.ones_like(y), rcond=None)[0]
    err = improvement(coef, x5, x3) - np.array([p["db"] for p in points])
    return coef, float(np.sqrt(np.mean(err ** 2))), err


def improvement(coef, x5, x3):
    x5, x3 = np.asarray(x5, float), np.asarray(x3, float)
    q = coef[0] + coef[1] * x5 + coef[2] * x3 + coef[3] * x5 ** 2 + coef[4] * x3 ** 2 + coef[5] * x5 * x3
    return -10 * np.log10(np.maximum(q, 1e-6))


def worst_of(coef, cov, n=30, draws=4000, seed=1):
    """The least improvement among n samples, over many draws of n: its 10th, 50th and 90th percentiles."""
    rng = np.random.default_rng(seed)
    x = rng.multivariate_normal([0, 0], cov, size=(draws, n))
    worst = improvement(coef, x[..., 0], x[..., 1]).min(axis=1)
    return np.percentile(worst, [10, 50, 90])


def covariance(cls, scale={}):
    """Covariance of (ln I5, ln I3) from the budget; scale multiplies a group's sigma (a resizing)."""
    c = np.zeros((2, 2))
    for k in cls:
        s = np.array([k["s_i5"], k["s_i3"]]) * k["sigma"] * scale.get(k["group"], 1.0)
        c += k["count"] * np.outer(s, s)
    return c


def read_points(path):
    with open(path) as f:
        return [{k: float(v) for k, v in row.items() if k != "run"} | {"run": row["run"]} for row in csv.DictReader(f)]


def predict(points, nom, cls, scenarios=()):
    coef, rms, err = fit_residue(points, nom[0], nom[1])
    print(f"fit of {len(points)} two-tone points: rms error {rms:.2f} dB")
    for p, e in zip(points, err):
        print(f"  {p['run']:28s} x5 = {math.log(p['i5'] / nom[0]):+.3f} x3 = {math.log(p['i3'] / nom[1]):+.3f} "
              f"measured {p['db']:6.2f} dB, fit {p['db'] + e:6.2f} dB")
    cov = covariance(cls)
    s5, s3 = np.sqrt(np.diag(cov))
    print(f"budget: sigma ln I5 = {s5 * 100:.2f} %, sigma ln I3 = {s3 * 100:.2f} %, "
          f"correlation {cov[0, 1] / s5 / s3:+.2f}")
    lo, mid, hi = worst_of(coef, cov)
    print(f"predicted worst of 30: {mid:.2f} dB (10 to 90 % of draws: {lo:.2f} to {hi:.2f} dB)")
    for name in OrderedDict((c["group"], 0) for c in cls):
        off = worst_of(coef, covariance(cls, {name: 0.0}))[1]
        print(f"  without {name:32s}: worst of 30 {off:6.2f} dB")
    for text in scenarios:
        scale = {k.strip(): float(v) for k, v in (s.split("=") for s in text.split(";"))}
        unknown = set(scale) - {c["group"] for c in cls}
        if unknown:
            raise SystemExit(f"--scale: no group {sorted(unknown)}")
        cov = covariance(cls, scale)
        lo, mid, hi = worst_of(coef, cov)
        print(f"  sigma scaled ({text}): sigma ln I5 {np.sqrt(cov[0, 0]) * 100:.2f} %, ln I3 "
              f"{np.sqrt(cov[1, 1]) * 100:.2f} %: worst of 30 {mid:.2f} dB ({lo:.2f} to {hi:.2f})")


# ---------------------------------------------------------------- main

def corner_of(name):
    table = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.62, -40), "ff_hot": ("ff", 1.98, 85)}
    p, v, t = table[name]
    return {"name": name, "process": p, "vdd": v, "temp": t}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt", help="tt, ss_cold or ff_hot (the budget runs at tt only)")
    ap.add_argument("--sens", action="store_true", help="sensitivities and the budget table")
    ap.add_argument("--code", default="100", help="trim code of the budget (trim2 trim1 trim0), nominal 100")
    ap.add_argument("--sigma-check", action="store_true", help="kit sigma against seeded runs")
    ap.add_argument("--trim", action="store_true", help="I5 at each trim code")
    ap.add_argument("--samples", metavar="DIR", help="I5 of each sample of a signoff twotone run in DIR")
    ap.add_argument("--samples-at", metavar="CORNER", help="those samples' draws at this corner instead")
    ap.add_argument("--two-tone", metavar="CODES", help="IM3 improvement at these trim codes, e.g. 000,010,100")
    ap.add_argument("--offset", metavar="DEV=V", action="append", default=[],
                    help="gate offset on one instance for the two-tone runs (XMd4=0.005)")
    ap.add_argument("--cells", metavar="DIR", help="cells found here replace those of cells/ (a sized copy)")
    ap.add_argument("--base", metavar="DIR", help="the unsized cells from here (a snapshot), not from cells/")
    ap.add_argument("--points", metavar="FILE", help="two-tone points: --two-tone adds rows, --predict reads them")
    ap.add_argument("--predict", action="store_true", help="fit the points and predict the worst of 30 from the budget")
    ap.add_argument("--scale", metavar="GROUP=F;...", action="append", default=[],
                    help="with --predict: a resizing scenario, each group's sigma times F (area ratio 1/F^2)")
    ap.add_argument("--rerun", metavar="DIR", help="the samples of a signoff twotone run in DIR, with these cells")
    ap.add_argument("-j", type=int, default=2, help="ngspice runs at once for --rerun")
    ap.add_argument("--csv", metavar="FILE", help="write the table here")
    args = ap.parse_args()
    if args.predict and not args.points:
        raise SystemExit("--predict needs --points")
    corner = corner_of(args.corner)
    global SIZED, BASE
    SIZED = args.cells
    BASE = Path(args.base) if args.base else BASE
    if corner["name"] != "tt" and (args.sens or args.trim):
        raise SystemExit("the budget and the trim sweep are built at tt only (passive corners are not set here)")
    with tempfile.TemporaryDirectory(prefix="mismatch_") as work:
        if args.sigma_check:
            first = None
            for model, w, l, n in (("sky130_fd_pr__nfet_01v8", 5, 0.15, 200), ("sky130_fd_pr__nfet_01v8", 2, 0.5, 40),
                                   ("sky130_fd_pr__pfet_01v8", 4, 4, 40), ("sky130_fd_pr__pfet_01v8_lvt", 16, 4, 40),
                                   ("sky130_fd_pr__nfet_01v8_lvt", 64, 1, 40)):
                z = np.array(sigma_check(model, w, l, range(1, n + 1), work))
                first = z if first is None else first
                same = np.max(np.abs(np.abs(z) - np.abs(first[:n])))
                print(f"sigma_check {model} w={w} l={l}: kit sigma {vt_sigma(model, w, l) * 1e3:.3f} mV, "
                      f"{n} seeds: spread {np.std(z, ddof=1) * vt_sigma(model, w, l) * 1e3:.3f} mV "
                      f"= {np.std(z, ddof=1):.3f} kit sigma; largest |draw| difference from the first device {same:.2e}")
        if args.trim:
            for code, (i5, i3, vd, ib1) in trim_sweep(corner, work, ["000", "001", "010", "011", "100", "101",
                                                                        "110", "111"]).items():
                print(f"trim {code}: i5_ua = {i5 * 1e6:.4f} i3_ma = {i3 * 1e3:.4f} vd_mv = {vd * 1e3:.3f}")
        if args.two_tone:
            for code in args.two_tone.split(","):
                offsets = {k: float(v) for k, v in (o.split("=") for o in args.offset)}
                gain, (i5, i3, vd, ib1) = two_tone(code, work, offsets)
                print(f"two_tone {code} {' '.join(args.offset)}: im3_gain_db = {gain:.3f} i5_ua = {i5 * 1e6:.4f} "
                      f"i3_ma = {i3 * 1e3:.4f} vd_mv = {vd * 1e3:.3f}", flush=True)
                if args.points:
                    new = not Path(args.points).exists()
                    with open(args.points, "a", newline="") as f:
                        wr = csv.writer(f)
                        if new:
                            wr.writerow(["run", "i5", "i3", "vd", "db"])
                        wr.writerow([f"code {code} {' '.join(args.offset)}".strip(), i5, i3, vd, gain])
        if args.rerun:
            gains = rerun_samples(args.rerun, work, args.j, args.code if args.code != "100" else None)
            for sample, gain in gains:
                print(f"rerun sample {sample}: im3_gain_db = {gain:.3f}", flush=True)
            v = np.array([g for s, g in gains])
            print(f"rerun: {len(v)} samples, worst {v.min():.3f} dB (sample {gains[int(v.argmin())][0]}), "
                  f"median {np.median(v):.3f}, sigma {v.std(ddof=1):.3f} dB, below 10 dB: {(v < 10).sum()}")
        if args.samples:
            at = corner_of(args.samples_at) if args.samples_at else None
            rows = sample_ops(args.samples, work, at)
            nom = next((r for r in rows if r[0] == 0), None)
            if args.points and nom is None:
                raise SystemExit(f"{args.samples}: no nominal run to place the samples against")
            coef = fit_residue(read_points(args.points), nom[1], nom[2])[0] if args.points else None
            for sample, i5, i3, vd, gain in rows:
                fit = improvement(coef, math.log(i5 / nom[1]), math.log(i3 / nom[2])) if coef is not None else math.nan
                print(f"sample {sample}: i5_ua = {i5 * 1e6:.4f} i3_ma = {i3 * 1e3:.4f} vd_mv = {vd * 1e3:.3f} "
                      f"im3_gain_db = {gain:.3f} from_fit_db = {fit:.3f}")
        if args.sens or args.predict:
            nom, cls = sensitivities(corner, work, args.code)
            rows, total = budget(cls)
            print(f"nominal {corner['name']} code {args.code}: i5_ua = {nom[0] * 1e6:.4f} i3_ma = {nom[1] * 1e3:.4f} "
                  f"vd_mv = {nom[2] * 1e3:.3f}")
            for c in cls:
                d = c["rep"]
                print(f"class {d['cell']}/{d['name']} x{c['count']} {d['model'][14:]} w={d['w']} l={d['l']}: "
                      f"sigma_mv = {c['sigma'] * 1e3:.3f} dlnI5_per_mv = {c['s_i5'] * 1e-3:.5f} "
                      f"dlnI3_per_mv = {c['s_i3'] * 1e-3:.5f} dvd_per_mv = {c['s_vd']:.4f}")
            print(f"{'group':32s} {'n':>4s} {'lnI5 %':>8s} {'lnI3 %':>8s} {'vd mV':>8s}")
            for name, s5, s3, sv, n in rows:
                print(f"{name:32s} {n:4d} {s5 * 100:8.3f} {s3 * 100:8.3f} {sv * 1e3:8.3f}")
            print(f"{'total':32s} {'':4s} {total[0] * 100:8.3f} {total[1] * 100:8.3f} {total[2] * 1e3:8.3f}")
            if args.predict:
                predict(read_points(args.points), nom, cls, args.scale)
            if args.csv:
                with open(args.csv, "w", newline="") as f:
                    wr = csv.writer(f)
                    wr.writerow(["group", "devices", "sigma_ln_i5_pct", "sigma_ln_i3_pct", "sigma_vd_mv"])
                    for name, s5, s3, sv, n in rows:
                        wr.writerow([name, n, f"{s5 * 100:.4f}", f"{s3 * 100:.4f}", f"{sv * 1e3:.4f}"])
                    wr.writerow(["total", "", f"{total[0] * 100:.4f}", f"{total[1] * 100:.4f}",
                                 f"{total[2] * 1e3:.4f}"])


if __name__ == "__main__":
    sys.exit(main())
