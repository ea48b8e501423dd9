"""Records outside CI, on the Verilog-A model: output and IM3 against input power, IM3 improvement against
temperature; the one-tone IIP3 estimate against the transistors' two-tone IIP3 at every corner and crossing."""
import argparse
import csv
import datetime
import json
import math
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tiltproof import modelbench, onetone, twotone, waveform  # noqa: E402
import compare  # noqa: E402
from compare import cell_hashes, snapshot_cells  # noqa: E402

HERE = ROOT / "study"
CONFIG = "study/records.toml"
OUT = ROOT / "build" / "records"
CROSSINGS = "study/crossings.toml"
# the crossings' corners with this record's benches, written at the start (relative to ROOT)
XCONFIG = Path("build/records/crossings.toml")
CELL_DIR = Path("build/records/cells")  # relative to ROOT, as signoff reads it
JOBS = 3                                # signoff sim runs at once; model runs share these slots
CSV_PATH = HERE / "records.csv"

F1, F2 = 2.42e9, 2.44e9
T_READ = 10e-9                          # the 50 ns window starts here
TONE_DBM = -30.0                        # the specification's level, each tone
MODEL_PIN = [-45 + 2.5 * k for k in range(17)]   # -45 to -5 dBm per tone
TR_PIN = [-40, -30, -20, -10]           # transistor points, tt
FIT_LO, FIT_HI = min(modelbench.LEVELS_DBM), max(modelbench.LEVELS_DBM)   # the one-tone plan
ONETONE_DB = 2.0                        # the one-tone estimate should lie this close to the two-tone IIP3
PART_DB = 1.0                           # model and transistor IM3 apart by more: they part
PEAK_DB = 20 * math.log10(2)            # two equal tones peak at twice one tone's amplitude

# corner families of signoff/lna.limits.toml: (limits corner, process, vdd)
FAMILIES = {"tt": ("tt", "tt", 1.8), "ss": ("ss_cold", "ss", 1.62), "ff": ("ff_hot", "ff", 1.98)}
TEMPS = {-40: "m40", 27: "p27", 85: "p85"}
LIMIT_CORNERS = {"tt": "tt_p27", "ss_cold": "ss_m40", "ff_hot": "ff_p85"}
TR_CORNER = "tt_p27"
# two-tone pairs on the transistors where study/compare.csv has none
PAIR_CORNERS = ["ss_p27", "ss_p85", "ff_m40", "ff_p27"]
# study/compare.csv's conditions as corners of this record
COMPARE = {"tt -40 C": "tt_m40", "tt 27 C": "tt_p27", "tt 85 C": "tt_p85",
           "ss_cold": "ss_m40", "ff_hot": "ff_p85"}

FIELDS = ["record", "source", "corner", "process", "vdd_v", "temp_c", "pin_dbm",
          "pout_f1_dbm", "pout_f2_dbm", "im3_lo_dbm", "im3_hi_dbm", "im3_dbm", "iip3_dbm",
          "im3_off_dbm", "iip3_off_dbm", "im3_improvement_db", "onetone_iip3_dbm",
          "fit_rms_on", "fit_rms_off",
          "tr_im3_improvement_tracking_db", "tr_im3_improvement_fixed_db", "tr_iip3_tracking_dbm",
          "tr_source", "res_cap", "fit_top_dbm", "tr_twotone_iip3_dbm", "onetone_err_db",
          "onetone_refusal", "runs_of"]
TEXT_FIELDS = ("record", "source", "corner", "process", "tr_source", "res_cap", "onetone_refusal", "runs_of")


def corners():
    """(corner, family, process, vdd, temp) for every temperature point."""
    return [(f"{fam}_{tag}", fam, proc, vdd, temp)
            for fam, (_, proc, vdd) in FAMILIES.items() for temp, tag in TEMPS.items()]


def run_sim(bench, corner, out, extra=(), config=CONFIG):
    """One `signoff sim` run of the records' configuration (or XCONFIG) on the copied cells."""
    return compare.run_sim(str(config), bench, corner, out, extra, cell_dir=str(CELL_DIR))


def corner_defs(config):
    """Corner name: (process, vdd, temp, res, cap) of a configuration file."""
    with open(ROOT / config, "rb") as f:
        return {c["name"]: (c["process"], c["vdd"], c["temp"], c.get("res"), c.get("cap"))
                for c in tomllib.load(f)["corner"]}


def write_xconfig():
    """XCONFIG: study/crossings.toml's corners with records.toml's fit_on and twotone_level benches."""
    with open(ROOT / CONFIG, "rb") as f:
        benches = [b for b in tomllib.load(f)["bench"] if b["name"] in ("fit_on", "twotone_level")]
    lines = ["# written by study/records.py: the crossings with the record's one-tone fit and two-tone run",
             f'include = "{CROSSINGS}"']
    for b in benches:
        lines += ["", "[[bench]]"] + [f"{k} = {json.dumps(v)}" for k, v in b.items()]
    (ROOT / XCONFIG).write_text("\n".join(lines) + "\n")


def onetone_points():
    """(point, definition, records corner or None) of the one-tone record: the limits corners, then
    the crossings; a crossing that is a corner of records.toml is that corner's runs."""
    mine = corner_defs(CONFIG)
    same = {d: c for c, d in mine.items()}
    points = [(limit, mine[c], c) for limit, c in LIMIT_CORNERS.items()]
    points += [(x, d, same.get(d)) for x, d in corner_defs(CROSSINGS).items()]
    return points


def xfit_job(point):
    """The one-tone fit alone at a crossing (aux_en high): its figures."""
    figs = run_sim("fit_on", point, OUT / f"xfit_{point}", config=XCONFIG)
    need(figs, "model_onetone_iip3_dbm", f"xfit {point}")
    return figs


def xtr_job(point):
    """The transistors' two-tone run at -30 dBm per tone at a crossing, aux_en high: the read's levels."""
    what = f"xtr {point}"
    figs = run_sim("twotone_level", point, OUT / f"xtr_{point}",
                   ["--at", f"pin_dbm={int(TONE_DBM)}", "--at", "aux=1"], config=XCONFIG)
    lv = {"f1": need(figs, "pout_f1_dbm", what), "f2": need(figs, "pout_f2_dbm", what),
          "im3_lo": need(figs, "im3_lo_dbm", what), "im3_hi": need(figs, "im3_hi_dbm", what)}
    lv["fund_lo"], lv["fund_hi"] = lv["f1"], lv["f2"]
    return lv


def need(figures, name, what):
    if name not in figures or not math.isfinite(figures[name]):
        raise RuntimeError(f"{what}: no figure {name}")
    return figures[name]


def read_params(out):
    """The module's parameters that modelbench wrote in the run's folder."""
    found = list(out.rglob("model_params.txt"))
    if len(found) != 1:
        raise RuntimeError(f"{out}: {len(found)} model_params.txt, expected one")
    params = {}
    for line in found[0].read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, value = line.partition("=")
            params[name.strip()] = float(value)
    for name in ("k1r", "k1i", "k3r", "k3i", "k5r", "k5i", "rin"):
        if name not in params:
            raise RuntimeError(f"{found[0]}: no {name}")
    return params


def model_twotone(osdi, params, pin, name):
    """The module between 50 ohm source and load, two tones at pin each: the read's levels."""
    cwd = OUT / "model"
    emf = 2 * onetone.amplitude(pin)
    body = (f"* two tones at 2.42 and 2.44 GHz, {pin:g} dBm each\n"
            f"Vtone1 s1 0 dc 0 sin(0 {emf:.6e} {F1:g})\nVtone2 s2 s1 dc 0 sin(0 {emf:.6e} {F2:g})\n"
            "Rsrc s2 rf_in 50\nRload rf_out 0 50\n")
    deck = modelbench.model_deck(str(osdi), params,
                                 modelbench.TWOTONE_CONTROL.format(name=name + ".txt", stop="60n"), body)
    modelbench.run(deck, name, str(cwd))
    path = cwd / (name + ".txt")
    rec = waveform.read_wrdata(str(path))
    lv = twotone.levels(rec.time, rec.vector("v(rf_out)"), T_READ, F1, F2, path=str(path))
    for k in ("f1", "f2", "im3_lo", "im3_hi"):
        if not math.isfinite(lv[k]):
            raise RuntimeError(f"{path}: level {k} reads zero")
    return lv


def level_row(lv, pin):
    return {"pin_dbm": pin, "pout_f1_dbm": lv["f1"], "pout_f2_dbm": lv["f2"],
            "im3_lo_dbm": lv["im3_lo"], "im3_hi_dbm": lv["im3_hi"],
            "im3_dbm": max(lv["im3_lo"], lv["im3_hi"]),
            "iip3_dbm": min(twotone.iip3_sides(lv, pin))}


def fit_job(osdi, aux, corner):
    """Fit at one corner, then the module two-tone at -30 dBm (and the level sweep at a limits corner)."""
    figs = run_sim(f"fit_{aux}", corner, OUT / f"fit_{aux}_{corner}")
    need(figs, "model_k1_re", f"fit_{aux} {corner}")
    params = read_params(OUT / f"fit_{aux}_{corner}")
    result = {"figs": figs, "tone": model_twotone(osdi, params, TONE_DBM, f"{corner}_{aux}_tone")}
    if aux == "on" and corner in LIMIT_CORNERS.values():
        result["sweep"] = {pin: model_twotone(osdi, params, pin, f"{corner}_on_{pin:+.1f}")
                           for pin in MODEL_PIN}
    return result


def tr_job(corner, pin, aux):
    """The transistors' own two-tone run, one level per tone, aux_en high (1) or low (0)."""
    what = f"tr {corner} {pin} aux={aux}"
    figs = run_sim("twotone_level", corner, OUT / f"tr_{corner}_{pin:+d}_aux{aux}",
                   ["--at", f"pin_dbm={pin}", "--at", f"aux={aux}"])
    lv = {"f1": need(figs, "pout_f1_dbm", what), "f2": need(figs, "pout_f2_dbm", what),
          "im3_lo": need(figs, "im3_lo_dbm", what), "im3_hi": need(figs, "im3_hi_dbm", what)}
    lv["fund_lo"], lv["fund_hi"] = lv["f1"], lv["f2"]
    return lv


def compare_rows():
    """study/compare.csv by corner of this record: tracking and fixed-gate improvement, IIP3."""
    out = {}
    with open(HERE / "compare.csv", newline="") as f:
        for r in csv.DictReader(f):
            out[COMPARE[r["condition"]]] = (float(r["im3_gain_built_db"]),
                                             float(r["im3_gain_fixed_db"]),
                                             float(r["iip3_built_dbm"]))
    return out


def compare_hashes():
    """Cell hashes in study/compare.md's table."""
    out = {}
    for line in (HERE / "compare.md").read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) == 2 and cols[0].endswith(".spice"):
            out[cols[0]] = cols[1]
    return out


def simulate():
    """Every run; the record's rows, and what failed."""
    osdi = OUT / "model" / "lna.osdi"
    (OUT / "model").mkdir(parents=True, exist_ok=True)
    r = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(osdi)],
                       capture_output=True, text=True)
    if r.returncode != 0 or not osdi.exists():
        sys.exit(f"records: openvaf failed on model/lna.va: {r.stderr.strip()}")

    write_xconfig()
    points = onetone_points()
    first = [("fit", "on", c) for c in LIMIT_CORNERS.values()]
    # the short transistor runs first, then the fits, the limits corners' first, then the crossings'
    jobs = [("tr", c, int(TONE_DBM), aux) for c in PAIR_CORNERS for aux in (1, 0)]
    jobs += [("tr", TR_CORNER, p, 1) for p in TR_PIN]
    jobs += [j for j in dict.fromkeys(("tr", c, int(TONE_DBM), 1) for _, _, c in points if c)
             if j not in jobs]
    jobs += [("xtr", x) for x, _, c in points if not c] + first
    jobs += [("fit", aux, c) for c, *_ in corners() for aux in ("on", "off")
             if ("fit", aux, c) not in first]
    jobs += [("xfit", x) for x, _, c in points if not c]
    kinds = {"fit": lambda j: fit_job(osdi, j[1], j[2]), "tr": lambda j: tr_job(*j[1:]),
             "xfit": lambda j: xfit_job(j[1]), "xtr": lambda j: xtr_job(j[1])}
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {j: pool.submit(kinds[j[0]], j) for j in jobs}
        for job, fut in futures.items():
            try:
                results[job] = fut.result()
                print(f"{' '.join(map(str, job))}: done", flush=True)
            except (RuntimeError, ValueError, OSError, modelbench.BenchError,
                    waveform.WaveformError) as err:
                failed.append(job)
                print(f"{' '.join(map(str, job))}: {err}", file=sys.stderr, flush=True)

    rows = []
    info = {c: (fam, proc, vdd, temp) for c, fam, proc, vdd, temp in corners()}
    for limit, corner in LIMIT_CORNERS.items():
        res = results.get(("fit", "on", corner))
        if res is None:
            continue
        fam, proc, vdd, temp = info[corner]
        for pin, lv in res["sweep"].items():
            rows.append({"record": "pout", "source": "model", "corner": limit, "process": proc,
                         "vdd_v": vdd, "temp_c": temp, **level_row(lv, pin)})
    for pin in TR_PIN:
        if ("tr", TR_CORNER, pin, 1) in results:
            fam, proc, vdd, temp = info[TR_CORNER]
            rows.append({"record": "pout", "source": "transistors", "corner": "tt", "process": proc,
                         "vdd_v": vdd, "temp_c": temp, **level_row(results[("tr", TR_CORNER, pin, 1)], pin)})
    tr = compare_rows()
    for corner, fam, proc, vdd, temp in corners():
        on, off = results.get(("fit", "on", corner)), results.get(("fit", "off", corner))
        row = {"record": "temp", "source": "model", "corner": corner, "process": proc,
               "vdd_v": vdd, "temp_c": temp, "pin_dbm": TONE_DBM}
        if on:
            row.update(level_row(on["tone"], TONE_DBM))
            row["onetone_iip3_dbm"] = on["figs"].get("model_onetone_iip3_dbm")
            row["fit_rms_on"] = on["figs"].get("model_fit_rms")
            row["fit_top_dbm"] = on["figs"].get("model_fit_top_dbm")
        if off:
            lv = off["tone"]
            row["im3_off_dbm"] = max(lv["im3_lo"], lv["im3_hi"])
            row["iip3_off_dbm"] = min(twotone.iip3_sides(lv, TONE_DBM))
            row["fit_rms_off"] = off["figs"].get("model_fit_rms")
        if on and off:
            row["im3_improvement_db"] = min(off["tone"]["im3_lo"] - on["tone"]["im3_lo"],
                                            off["tone"]["im3_hi"] - on["tone"]["im3_hi"])
        t_on = results.get(("tr", corner, int(TONE_DBM), 1))
        t_off = results.get(("tr", corner, int(TONE_DBM), 0))
        if corner in tr:
            (row["tr_im3_improvement_tracking_db"], row["tr_im3_improvement_fixed_db"],
             row["tr_iip3_tracking_dbm"]) = tr[corner]
            row["tr_source"] = "study/compare.csv"
        elif t_on and t_off:
            row["tr_im3_improvement_tracking_db"] = min(t_off["im3_lo"] - t_on["im3_lo"],
                                                        t_off["im3_hi"] - t_on["im3_hi"])
            row["tr_iip3_tracking_dbm"] = min(twotone.iip3_sides(t_on, TONE_DBM))
            row["tr_source"] = "this run"
        rows.append(row)
    rows += onetone_rows(points, results, failed)
    return rows, failed


def onetone_rows(points, results, failed):
    """The one-tone estimate (aux_en high), the transistors' two-tone IIP3 at -30 dBm per tone and
    their difference at each point; where the fitter refused, its reason."""
    rows = []
    for point, (proc, vdd, temp, res, cap), corner in points:
        fit_key = ("fit", "on", corner) if corner else ("xfit", point)
        tr_key = ("tr", corner, int(TONE_DBM), 1) if corner else ("xtr", point)
        row = {"record": "onetone", "source": "transistors", "corner": point, "process": proc,
               "vdd_v": vdd, "temp_c": temp, "res_cap": res or "nominal", "pin_dbm": TONE_DBM,
               "runs_of": corner or "crossings"}
        fit = results.get(fit_key)
        figs = fit["figs"] if fit and corner else fit
        if figs:
            row["onetone_iip3_dbm"] = figs.get("model_onetone_iip3_dbm")
            row["fit_top_dbm"] = figs.get("model_fit_top_dbm")
            row["fit_rms_on"] = figs.get("model_fit_rms")
        elif fit_key in failed:
            row["onetone_refusal"] = fitter_refusal(job_folder(fit_key))
        tr = results.get(tr_key)
        if tr:
            row["tr_twotone_iip3_dbm"] = min(twotone.iip3_sides(tr, TONE_DBM))
        if row.get("onetone_iip3_dbm") is not None and tr:
            row["onetone_err_db"] = row["onetone_iip3_dbm"] - row["tr_twotone_iip3_dbm"]
        rows.append(row)
    return rows


def write_csv(rows, meta, hashes, path):
    with open(path, "w", newline="") as f:
        f.write(f"# study/records.py, run of {meta['run']} UTC: wall {meta['wall_min']} min, "
                f"CPU {meta['cpu_min']} min; not run: {meta['not_run'] or 'none'}\n")
        for name, h in hashes:
            f.write(f"# cell {name} {h}\n")
        w = csv.DictWriter(f, fieldnames=FIELDS)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()
                        if v is not None})


def read_csv(path):
    """Rows, the run's header and the cell hashes of a records.csv."""
    meta, hashes, lines = {}, [], []
    for line in path.read_text().splitlines():
        if line.startswith("# cell "):
            _, _, name, h = line.split()
            hashes.append((name, h))
        elif line.startswith("# study/records.py, run of "):
            head = line[len("# study/records.py, run of "):]
            meta["run"], _, rest = head.partition(" UTC: wall ")
            meta["wall_min"], _, rest = rest.partition(" min, CPU ")
            meta["cpu_min"], _, rest = rest.partition(" min; not run: ")
            meta["not_run"] = "" if rest == "none" else rest
        elif not line.startswith("#"):
            lines.append(line)
    rows = []
    for r in csv.DictReader(lines):
        row = dict.fromkeys(FIELDS)     # fields a record written before them lacks stay empty
        row.update({k: (v if k in TEXT_FIELDS else (float(v) if v != "" else None))
                    for k, v in r.items()})
        rows.append(row)
    return rows, meta, hashes


def fit_top(rows):
    """The top of the fit's window at tt (its first level where the gain moved 1 %), else the plan's."""
    tt = [r for r in rows if r["record"] == "temp" and r["corner"] == TR_CORNER
          and r.get("fit_top_dbm") is not None]
    return tt[0]["fit_top_dbm"] if tt else FIT_HI


def fmt(v, spec=".2f"):
    return "" if v is None else format(v, spec)


def plot_pout(rows, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    colours = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
    for corner, c in colours.items():
        m = [r for r in rows if r["record"] == "pout" and r["source"] == "model" and r["corner"] == corner]
        if not m:
            continue
        x = [r["pin_dbm"] for r in m]
        ax.plot(x, [r["pout_f2_dbm"] for r in m], "-", color=c, lw=1.2, label=f"model {corner}: output")
        ax.plot(x, [r["im3_dbm"] for r in m], "--", color=c, lw=1.2, label=f"model {corner}: IM3")
    t = [r for r in rows if r["record"] == "pout" and r["source"] == "transistors"]
    if t:
        ax.plot([r["pin_dbm"] for r in t], [r["pout_f2_dbm"] for r in t], "o", color="k", ms=5,
                label="transistors tt: output")
        ax.plot([r["pin_dbm"] for r in t], [r["im3_dbm"] for r in t], "s", color="k", ms=5,
                mfc="none", label="transistors tt: IM3")
    # two tones at P each peak as one tone at P + 6 dB
    top = fit_top(rows)
    ax.axvspan(FIT_LO - PEAK_DB, top - PEAK_DB, color="grey", alpha=0.12, lw=0)
    ax.text(FIT_LO - PEAK_DB + 0.5, 0.97, f"peaks within the fit's\n{FIT_LO} to {top:.0f} dBm at tt",
            transform=ax.get_xaxis_transform(), fontsize=7, va="top", color="0.35")
    tops = [r["pout_f2_dbm"] for r in t] or [0.0]
    ax.set_ylim(top=max(tops) + 15)
    ax.set_xlabel("input power per tone (dBm)")
    ax.set_ylabel("output at 2.44 GHz, worse IM3 (dBm)")
    ax.set_title(f"Model fitted per corner against transistors, run of {run} UTC", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6.5, loc="lower right", ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_temp(rows, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7.6, 3.8), dpi=100)
    colours = {"tt": "C0", "ss": "C1", "ff": "C3"}
    temp_rows = [r for r in rows if r["record"] == "temp"]
    for fam, c in colours.items():
        m = [r for r in temp_rows if r["corner"].startswith(fam + "_") and r["im3_improvement_db"] is not None]
        if m:
            ax.plot([r["temp_c"] for r in m], [r["im3_improvement_db"] for r in m], "-", color=c,
                    marker=".", label=f"model: {fam}")
        tr = [r for r in temp_rows if r["corner"].startswith(fam + "_")
              and r["tr_im3_improvement_tracking_db"] is not None]
        if tr:
            ax.plot([r["temp_c"] for r in tr], [r["tr_im3_improvement_tracking_db"] for r in tr], "o",
                    color=c, ms=6, ls="none", label=f"transistors: {fam}")
            fx = [r for r in tr if r["tr_im3_improvement_fixed_db"] is not None]
            if fx:
                ax.plot([r["temp_c"] for r in fx], [r["tr_im3_improvement_fixed_db"] for r in fx], "x",
                        color=c, ms=7, ls="none", label=f"transistors, fixed gates: {fam}")
    ax.axhline(6, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("IM3 improvement at -30 dBm (dB)")
    ax.set_title(f"Built circuit (tracking gates): model and transistors, run of {run} UTC;\n"
                 "transistors at tt -40, 27, 85 C, ss_cold, ff_hot and fixed gates: study/compare.csv", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def parting(rows):
    """Transistor levels against the tt model at the same level: (pin, dPout, dIM3)."""
    model = {r["pin_dbm"]: r for r in rows
             if r["record"] == "pout" and r["source"] == "model" and r["corner"] == "tt"}
    out = []
    for r in rows:
        if r["record"] == "pout" and r["source"] == "transistors" and r["pin_dbm"] in model:
            m = model[r["pin_dbm"]]
            out.append((r, m, m["pout_f2_dbm"] - r["pout_f2_dbm"], m["im3_dbm"] - r["im3_dbm"]))
    return out


def cubic_share(rows, corner, pin_dbm):
    """(3/4)|K3| A^2 / |K1| of one tone at pin_dbm, from the model's lowest two-tone level (IM3 over output)."""
    m = [r for r in rows if r["record"] == "pout" and r["source"] == "model" and r["corner"] == corner]
    if not m:
        return None
    low = min(m, key=lambda r: r["pin_dbm"])
    ratio = 10 ** ((low["im3_dbm"] - low["pout_f2_dbm"]) / 20)
    return ratio * 10 ** ((pin_dbm - low["pin_dbm"]) / 10)


def parting_text(rows, pts):
    """Sentences on where the tt model and the transistor points agree and where they part."""
    if not pts:
        return ["No transistor point finished, so model and transistors are not compared here."]
    top = fit_top(rows)
    inside = [p for p in pts if p[0]["pin_dbm"] <= top - PEAK_DB]
    above = [p for p in pts if p[0]["pin_dbm"] > top - PEAK_DB]
    out = []
    if inside:
        out.append("Where the tones' peaks stay inside the fitted range, the model's output is within "
                   f"{max(abs(p[2]) for p in inside):.2f} dB of the transistors' and its IM3 is "
                   + ", ".join(f"{p[3]:+.1f} dB off at {p[0]['pin_dbm']:.0f} dBm" for p in inside) + ".")
        if any(abs(p[3]) > PART_DB for p in inside):
            share = cubic_share(rows, "tt", FIT_LO)
            rms = [r["fit_rms_on"] for r in rows if r["record"] == "temp" and r["corner"] == TR_CORNER]
            if share is not None and rms and rms[0] is not None:
                out.append(f"There the auxiliary has cancelled most of K3: at {FIT_LO} dBm, the lowest fitted level, "
                           f"the cubic term moves the one-tone gain by {share:.1e} of K1 (from the model's IM3 at "
                           f"{MODEL_PIN[0]:.0f} dBm), against a fit misfit of {rms[0]:.1e} rms, so K3 is set mostly by the "
                           "upper levels together with K5, and the low-level IM3, which K3 alone sets, carries that error.")
    held = [p for p in above if abs(p[3]) <= PART_DB and abs(p[2]) <= PART_DB / 2]
    parted = [p for p in above if p not in held]
    if held:
        out.append("Past the range the extrapolation still holds at "
                   + ", ".join(f"{p[0]['pin_dbm']:.0f} dBm per tone (output {p[2]:+.2f} dB, IM3 {p[3]:+.1f} dB)"
                               for p in held) + ".")
    if parted:
        out.append("Model and transistors part at " + ", ".join(
            f"{p[0]['pin_dbm']:.0f} dBm per tone, where the model's output is {p[2]:+.1f} dB and its IM3 "
            f"{p[3]:+.1f} dB off the transistors'" for p in parted)
            + "." + (" The polynomial grows where the transistors compress." if all(p[2] > 0 for p in parted)
                     else ""))
    return out


def job_folder(job):
    """A job's run folder under build/records."""
    kind, *args = (str(a) for a in job)
    if kind == "fit":
        return OUT / f"fit_{args[0]}_{args[1]}"
    if kind == "tr":
        return OUT / f"tr_{args[0]}_{int(args[1]):+d}_aux{args[2]}"
    return OUT / f"{kind}_{args[0]}"


def run_error(folder):
    """The last error its command or post script left in a run folder, without the file's path."""
    why = ""
    for log in sorted(folder.rglob("command.log")) + sorted(folder.rglob("post.log")):
        for line in log.read_text().splitlines():
            if "error:" in line:
                why = line.split("error:", 1)[1].strip()
                why = why.split(": ", 1)[1] if why.startswith("/") else why
    return why


def fitter_refusal(folder):
    """The one-tone fitter's reason where it refused the sweep, else where the run failed."""
    for log in sorted(folder.rglob("command.log")):
        for line in log.read_text().splitlines():
            if line.startswith("modelbench: error:") and "onetone_sweep.txt: " in line:
                return "refused: " + line.split("onetone_sweep.txt: ", 1)[1].strip()
    why = run_error(folder)
    return f"not run: {why}" if why else "not run"


def not_run_reasons(not_run):
    """Each run that failed, with the error its command left in its folder under build/records (if there)."""
    out = []
    for job in filter(None, (j.strip() for j in not_run.split(";"))):
        why = run_error(job_folder(job.split()))
        out.append(f"{job} ({why})" if why else job)
    return out


def onetone_md(rows):
    """The one-tone record's section: estimate against the transistors' two-tone IIP3 at each point."""
    pts = [r for r in rows if r["record"] == "onetone"]
    L = ["## One-tone IIP3 estimate against the transistors' two-tone IIP3", ""]
    if not pts:
        return L + ["This record has no one-tone rows.", ""]
    L += ["What a production tester would estimate from one tone (`model_onetone_iip3_dbm` of",
          "`tiltproof.modelbench --fit-only`, aux_en high, K1 to K9 over the fit's window), against the",
          "transistors' own two-tone run at -30 dBm per tone (`study/records_twotone.sp`, worse side), at the",
          "locked corners and the crossings of `study/crossings.toml`. A point that is a corner of this record",
          "shares that corner's runs (the column 'runs of'); the other crossings run on their own. The window ends",
          f"at the first one-tone level where the gain has moved {100 * onetone.FIT_CHANGE:g} %; where the fitter refused the",
          "sweep, the row gives its reason.",
          "",
          "| point | process, supply, temp, res and cap | window top (dBm) | one-tone estimate (dBm) | two-tone, transistors (dBm) | estimate less two-tone (dB) | runs of |",
          "|---|---|---|---|---|---|---|"]
    for r in pts:
        est = (fmt(r["onetone_iip3_dbm"]) if r.get("onetone_iip3_dbm") is not None
               else r.get("onetone_refusal") or "not run")
        L.append(f"| {r['corner']} | {r['process']}, {r['vdd_v']:g} V, {r['temp_c']:.0f} C, {r['res_cap']} | "
                 f"{fmt(r.get('fit_top_dbm'), '.0f')} | {est} | {fmt(r.get('tr_twotone_iip3_dbm'))} | "
                 f"{fmt(r.get('onetone_err_db'), '+.2f')} | {r['runs_of']} |")
    err = [r for r in pts if r.get("onetone_err_db") is not None]
    L.append("")
    if err:
        worst = max(err, key=lambda r: abs(r["onetone_err_db"]))
        off = [r["corner"] for r in err if abs(r["onetone_err_db"]) > ONETONE_DB]
        L.append(f"Where both exist, the estimate is within {abs(worst['onetone_err_db']):.2f} dB of the two-tone IIP3 "
                 f"(worst {worst['corner']}, {worst['onetone_err_db']:+.2f} dB)"
                 + (f"; more than {ONETONE_DB:g} dB off at {', '.join(off)}." if off else
                    f", inside the {ONETONE_DB:g} dB it is held to."))
    missing = [r["corner"] for r in pts if r.get("onetone_err_db") is None]
    if missing:
        L.append(f"No difference at {', '.join(missing)}: a run there was refused or did not finish.")
    return L + [""]


def write_md(rows, meta, hashes, path):
    cmp_hashes = compare_hashes()
    moved = [n for n, h in hashes if n in cmp_hashes and cmp_hashes[n] != h]
    now = dict(cell_hashes(ROOT / "cells"))
    changed = [n for n, h in hashes if now.get(n) != h]
    pts = parting(rows)
    top = fit_top(rows)
    L = [
        "# Records on the model: output and IM3 against input power, IM3 improvement against temperature",
        "",
        "Outside CI and not part of the IP. At each point we fit the Verilog-A module (`model/lna.va`) to the",
        "transistors with `python3 -m tiltproof.modelbench --fit-only` (lna_core, ds_out and ds_bias extracted with capacitance only,",
        "cgm_ref as schematic, through `signoff sim study/records.toml fit_on|fit_off --corner C`), then run the",
        "module's two-tone transient (2.42 and 2.44 GHz, equal tones, 4 ps, reltol 1e-5, one 50 ns window",
        "after 10 ns) in ngspice, read by `tiltproof.twotone.levels`. IM3 is the worse side throughout.",
        "",
        f"Run of {meta['run']} UTC: `make records` (`python3 study/records.py`), {meta['wall_min']} minutes",
        f"wall, {meta['cpu_min']} CPU-minutes, at most {JOBS} simulations at once.",
        "Not run: " + ("; ".join(not_run_reasons(meta["not_run"])) or "nothing; every run finished") + ".",
        "",
        "## Output and IM3 against input power",
        "",
        f"The one-tone plan runs `modelbench.LEVELS_DBM`, {FIT_LO} to {FIT_HI} dBm, and goes on in "
        f"{modelbench.STEP_DB:g} dB steps up to",
        f"{modelbench.TOP_DBM:g} dBm while the gain has moved less than {100 * onetone.FIT_CHANGE:g} %; "
        "the ninth-order fit takes the levels up",
        f"to the first where it has moved {100 * onetone.FIT_CHANGE:g} %, {FIT_LO} to {top:.0f} dBm at tt. "
        "Outside that range the model's lines",
        "are the polynomial extrapolated, not a fit: the module holds K1, K3 and K5, its K3 and K5 set so",
        "that two tones of -30 dBm give it the fit's K1 to K9 fundamental and IM3, and nothing that limits",
        "its output. Two equal",
        "tones peak at twice the amplitude of one, so a two-tone level of P per tone drives the polynomial",
        f"as far as one tone at P + 6 dB: the fit covers two-tone levels up to about {top - PEAK_DB:.0f} dBm per tone at tt.",
        "lna_core, ds_out and ds_bias are extracted from `build/gds/` as drawn when the record ran.",
        "The transistor points are the LNA's own two-tone run at tt (`study/records_twotone.sp`, the",
        "tones set by `--at pin_dbm=P`). The model at each limits corner is fitted at that corner.",
        "",
        "| pin per tone (dBm) | output, transistors (dBm) | output, model (dBm) | IM3, transistors (dBm) | IM3, model (dBm) | IM3 model less transistors (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for r, m, dp, di in pts:
        L.append(f"| {r['pin_dbm']:.0f} | {fmt(r['pout_f2_dbm'])} | {fmt(m['pout_f2_dbm'])} | "
                 f"{fmt(r['im3_dbm'])} | {fmt(m['im3_dbm'])} | {di:+.2f} |")
    L.append("")
    L += parting_text(rows, pts)
    L += ["", "Model lines by corner at a few levels (the whole sweep, 2.5 dB steps, is in `study/records.csv`):",
          "", "| corner | pin per tone (dBm) | output (dBm) | IM3 (dBm) | IIP3 (dBm) |", "|---|---|---|---|---|"]
    for r in rows:
        if r["record"] == "pout" and r["source"] == "model" and r["pin_dbm"] in (-40, -30, -20, -10):
            L.append(f"| {r['corner']} | {r['pin_dbm']:.0f} | {fmt(r['pout_f2_dbm'])} | {fmt(r['im3_dbm'])} "
                     f"| {fmt(r['iip3_dbm'])} |")
    L += ["", "![records_pout](records_pout.png)", "",
          "## IM3 improvement against temperature",
          "",
          "Each family keeps its process, supply and passives from `signoff/lna.limits.toml` (tt 1.8 V",
          "nominal; ss 1.62 V, res and cap high; ff 1.98 V, res and cap low) and moves in temperature; the",
          "module is fitted with aux_en high and low at each point and run at -30 dBm per tone. The",
          "transistors' figures are from `study/compare.csv` (tracking and fixed gates) where it has the point,",
          "and elsewhere from this run's own pair at -30 dBm (`study/records_twotone.sp` with aux_en high and",
          "low, built circuit only, no fixed gates).",
          "",
          "| corner | temp (C) | improvement, model (dB) | IIP3, model (dBm) | improvement, transistors tracking (dB) | improvement, transistors fixed gates (dB) | IIP3, transistors tracking (dBm) | transistors from |",
          "|---|---|---|---|---|---|---|---|"]
    temp_rows = [r for r in rows if r["record"] == "temp"]
    for r in temp_rows:
        L.append(f"| {r['corner']} | {r['temp_c']:.0f} | {fmt(r['im3_improvement_db'])} | {fmt(r['iip3_dbm'])} | "
                 f"{fmt(r['tr_im3_improvement_tracking_db'])} | {fmt(r['tr_im3_improvement_fixed_db'])} | "
                 f"{fmt(r['tr_iip3_tracking_dbm'])} | {r['tr_source'] or ''} |")
    both = [r for r in temp_rows if r["im3_improvement_db"] is not None
            and r["tr_im3_improvement_tracking_db"] is not None]
    L.append("")
    if both:
        d = [(r["im3_improvement_db"] - r["tr_im3_improvement_tracking_db"], r) for r in both]
        worst = max(d, key=lambda x: abs(x[0]))
        di = [(r["iip3_dbm"] - r["tr_iip3_tracking_dbm"], r) for r in both if r["iip3_dbm"] is not None]
        worst_i = max(di, key=lambda x: abs(x[0]))
        L.append(f"Where both exist, the model's improvement is within {abs(worst[0]):.1f} dB of the transistors' "
                 f"(worst {worst[1]['corner']}, {worst[0]:+.1f} dB) and its IIP3 within {abs(worst_i[0]):.1f} dB "
                 f"(worst {worst_i[1]['corner']}, {worst_i[0]:+.1f} dB).")
    measured = [r for r in temp_rows if r["tr_im3_improvement_tracking_db"] is not None]
    if measured:
        low = min(measured, key=lambda r: r["tr_im3_improvement_tracking_db"])
        L.append("")
        L.append(f"Of the transistor figures, the improvement is least at {low['corner']}: "
                 f"{low['tr_im3_improvement_tracking_db']:.1f} dB, with {fmt(low['tr_iip3_tracking_dbm'], '.1f')} dBm IIP3"
                 + ("; the locked corners tt, ss_cold and ff_hot do not hold that point." 
                    if low["corner"] not in LIMIT_CORNERS.values() else "."))
    L += ["", "![records_temp](records_temp.png)", ""]
    L += onetone_md(rows)
    L += ["## What does not hold",
          "",
          f"- Above about {top - PEAK_DB:.0f} dBm per tone the two tones' peaks leave the fitted range and the",
          "  model's lines are the polynomial extrapolated; the transistor points show how far that carries.",
          "- The module has no temperature, supply or process of its own: every point is a fit of its own.",
          "  It holds only at the point it was fitted at, at the trim code 100 and near 2.44 GHz (one",
          "  quadrature term through ddt, no memory beyond it).",
          "- The fits are `--fit-only`: no nf_db, so the module is noiseless here.",
          "- The transistors' two tones run at 4 ps here (`study/records_twotone.sp`). Where the auxiliary",
          "  cancels deepest (ss, 85 C, passives high) the 4 ps read moves by up to 6 dB from one 50 ns window",
          "  to the next; the model bench runs its two tones at 2 ps (`study/grid_model.md`, `doc/failures.md`).",
          "- The transistor figures at tt_m40, tt_p27, tt_p85, ss_m40 and ff_p85 come from another run"]
    if moved:
        L.append(f"  (`study/compare.md` has its cell hashes; {', '.join(moved)} "
                 f"{'differs' if len(moved) == 1 else 'differ'} from the cells run here),")
        L.append("  so they are not of the same cells as the model's fits.")
    else:
        L.append("  (`study/compare.md` has its cell hashes, the same as here).")
    L += ["- The transistors' level sweep is at tt only; at the other points they ran at -30 dBm alone."]
    for why in not_run_reasons(meta["not_run"]):
        if why.startswith("fit ") and "K3 is not determined" in why:
            corner = why.split()[2]
            L += [f"- No model at {corner} with aux_en {why.split()[1]}: up to {modelbench.TOP_DBM:g} dBm, the top of the",
                  f"  one-tone plan, the gain moves less than the fitter's {onetone.MIN_CHANGE_DB} dB bound, so K3 is not",
                  "  determined there."]
            tr = [r for r in temp_rows if r["corner"] == corner and r["tr_iip3_tracking_dbm"] is not None]
            if tr:
                L += [f"  The transistors' own pair there gives {tr[0]['tr_im3_improvement_tracking_db']:.1f} dB of improvement and "
                      f"{tr[0]['tr_iip3_tracking_dbm']:.1f} dBm IIP3:",
                      "  the two-tone IM3 is there although the one-tone gain hardly moves, so the bound refuses a",
                      "  point the model would be needed at."]
    L.append("")
    L += ["Cells as run (`git hash-object`):", "", "| cell file | hash |", "|---|---|"]
    L += [f"| {n} | {h} |" for n, h in hashes]
    if changed:
        L += ["", f"{', '.join(changed)} changed in cells/ after the run started; the figures are of the hashes above."]
    L.append("")
    path.write_text("\n".join(L))


def render():
    rows, meta, hashes = read_csv(CSV_PATH)
    tr = compare_rows()                # study/compare.csv as it is now
    for row in rows:
        if row.get("tr_source") == "study/compare.csv" and row["corner"] in tr:
            (row["tr_im3_improvement_tracking_db"], row["tr_im3_improvement_fixed_db"],
             row["tr_iip3_tracking_dbm"]) = tr[row["corner"]]
    write_csv(rows, meta, hashes, CSV_PATH)
    write_md(rows, meta, hashes, HERE / "records.md")
    plot_pout(rows, meta["run"], HERE / "records_pout.png")
    plot_temp(rows, meta["run"], HERE / "records_temp.png")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--render", action="store_true",
                    help="rewrite records.md and the plots from study/records.csv; no runs")
    args = ap.parse_args()
    if args.render:
        render()
        return 0

    started = datetime.datetime.now(datetime.timezone.utc)
    t0 = time.monotonic()
    if OUT.exists():
        shutil.rmtree(OUT)             # no run folder of an earlier record is read by this one
    hashes = snapshot_cells(ROOT / CELL_DIR)
    rows, failed = simulate()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    meta = {"run": f"{started:%Y-%m-%d %H:%M}",
            "wall_min": f"{(time.monotonic() - t0) / 60:.1f}",
            "cpu_min": f"{(usage.ru_utime + usage.ru_stime) / 60:.1f}",
            "not_run": "; ".join(" ".join(map(str, j)) for j in failed)}
    write_csv(rows, meta, hashes, CSV_PATH)
    render()
    print(f"wrote study/records.csv, records.md, records_pout.png, records_temp.png; "
          f"{meta['wall_min']} min wall, {meta['cpu_min']} CPU-minutes")
    if failed:
        print(f"records: {len(failed)} runs failed: {meta['not_run']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
