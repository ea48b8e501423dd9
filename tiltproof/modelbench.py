"""Model bench: one-tone sweep on the transistors, K1 K3 K5 fit, Verilog-A model against the transistors."""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

from tiltproof import onetone, twotone, waveform
from tiltproof.runs import BenchError, finish, print_figures, printed, run, start

F0 = 2.44e9                   # one-tone frequency, Hz
# available power of the tone: the plan, run in one deck. The fit's window ends at the first level
# where the gain has moved onetone.FIT_CHANGE (1 %, 0.09 dB), well under the knee that pulls K3; a
# part still short of it at the plan's top gets further levels, STEP_DB apart and one run each, up
# to TOP_DBM. A part that has moved less than onetone.MIN_CHANGE even there is refused
# (doc/failures.md: one-tone fit past the knee)
LEVELS_DBM = [-36, -33, -30, -27, -24, -22, -20, -19, -18, -17]
STEP_DB = 1.0
TOP_DBM = -13.0               # the cap: a cubic part short of 0.05 dB here has IIP3 above +9 dBm
T0 = 6e-9                     # tank and couplings settled; the 40 ns gate filters barely moved
PERIODS = 10                  # whole periods of F0 in the one-tone window
TONE_DBM = -30.0              # the specification's two-tone level, each tone
R0 = 50.0
K_B, T_REF = 1.380649e-23, 290.0

# static pins at code 100, through 1 kohm; aux_en high unless --aux off
PINS = """Vdd vdd 0 {vdd}
Ven en 0 {en}
Ren en aux_en 1k
Vt2 t2 0 {vdd}
Rt2 t2 trim2 1k
Vt1 t1 0 0
Rt1 t1 trim1 1k
Vt0 t0 0 0
Rt0 t0 trim0 1k
"""

# the solver as in the two-tone bench: at the default reltol the cancelled IM3 read moved by 3 dB;
# KLU in the transient decks only, since ngspice 45 runs no .noise under it
TIGHT = "option klu reltol=1e-5 abstol=1e-14 vntol=1e-9"


def transistor_deck(env, body, control):
    """A deck of the whole LNA: the corner's header, the cells as signed off, lna_top's file."""
    return "\n".join([
        "* model bench: " + body.splitlines()[0].lstrip("* "),
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(env['ROOT'], 'cells', 'ind_q10.spice')}",
        f".include {os.path.join(env['ROOT'], 'cells', 'lna_top.spice')}",
        PINS.format(vdd=env["SIGNOFF_VDD"], en=env.get("AUX_EN", env["SIGNOFF_VDD"])),
        body,
        "Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top",
        ".control", "set num_threads=1", control, ".endc", ".end", ""])


def onetone_deck(env, levels, first=0):
    """One tone at each level, one transient each, into onetone_NN.txt from NN = first on; v(s2) is
    the source's EMF."""
    body = (f"* one tone at 2.44 GHz, {levels[0]:g} to {levels[-1]:g} dBm\n"
            f"Vtone s2 0 dc 0 sin(0 1m {F0})\nRsrc s2 rf_in 50\nRload rf_out 0 50 noisy=0")
    stop = T0 + PERIODS / F0 + 0.2e-9
    lines = [TIGHT, "save v(s2) v(rf_in) v(rf_out)", "set wr_vecnames"]
    for k, p in enumerate(levels, first):
        emf = 2 * onetone.amplitude(p)
        lines += [f"alter @vtone[sin] = [ 0 {emf:.6e} {F0} ]",
                  f"tran 4p {stop:.4e} 0 4p",
                  "linearize v(s2) v(rf_in) v(rf_out)",
                  f"wrdata onetone_{k:02d}.txt v(s2) v(rf_in) v(rf_out)",
                  "destroy all"]
    return transistor_deck(env, body, "\n".join(lines))


def twotone_body(dut_lines):
    return ("* two tones at 2.42 and 2.44 GHz, -30 dBm each\n"
            "Vtone1 s1 0 dc 0 sin(0 20m 2.42e9)\nVtone2 s2 s1 dc 0 sin(0 20m 2.44e9)\n"
            "Rsrc s2 rf_in 50\nRload rf_out 0 50\n" + dut_lines)


# two tones at 2 ps steps: where the auxiliary cancels deepest (ss, 85 C, high passives) the IM3
# that the 4 ps step read moved by 6 dB from one 50 ns window to the next (doc/failures.md)
TWOTONE_CONTROL = "\n".join([TIGHT, "save v(rf_out)", "tran 2p {stop} 0 2p", "linearize v(rf_out)",
                             "set wr_vecnames", "wrdata {name} v(rf_out)"])
# the transistors' two tones are read once the biases have followed them: the later of two 50 ns
# windows at the run's end is the figure, and rows hold the two together (doc/failures.md: model
# IIP3 off the settled transistors); the module has no bias, and is read over 10 to 60 ns
TR_STOP = 200e-9


def noise_deck(env):
    """NF at 2.44 GHz, source and load noiseless with the source's 290 K in the formula."""
    body = ("* noise figure at 2.44 GHz\nVsrc s 0 dc 0 ac 1\nRsrc s rf_in 50 noisy=0\n"
            "Rload rf_out 0 50 noisy=0")
    control = "\n".join([
        f"noise v(rf_out) Vsrc lin 1 {F0} {F0}", "setplot noise1",
        f"let nf_db = 10*log10(1 + inoise_spectrum^2/(4*{K_B}*{T_REF}*50))",
        "print nf_db"])
    return transistor_deck(env, body, control)


def model_deck(osdi, params, control, body):
    """The compiled module between the same source and load."""
    return "\n".join([
        "* model bench: the Verilog-A model " + body.splitlines()[0].lstrip("* "),
        ".model lna_fit lna_ds " + " ".join(f"{k}={v:.10g}" for k, v in params.items()),
        body.replace("Xdut", "*"), "Ndut rf_in rf_out 0 lna_fit",
        ".control", f"pre_osdi {osdi}", "set num_threads=1", control, ".endc", ".end", ""])


def phasor(t, v, f, t0, periods):
    """Complex amplitude X of v = Re{X exp(j 2 pi f t)} over whole periods from t0."""
    n = 400 * periods
    grid = t0 + np.arange(n) * (periods / f) / n
    x = waveform.resample(t, v, grid)
    return 2.0 * np.mean(x * np.exp(-2j * np.pi * f * grid))


def next_level(levels, change):
    """The level to run next, or None: STEP_DB above the last while the gain has moved less than
    onetone.FIT_CHANGE at every level run, up to TOP_DBM."""
    if max(change) >= onetone.FIT_CHANGE:
        return None
    level = levels[-1] + STEP_DB
    return level if level <= TOP_DBM else None


def extend(levels, rows, measure):
    """The plan's further levels: while next_level gives one, it is appended to `levels` and
    measured; measure(level, k) runs level k and returns the (A, Y) rows of every level so far."""
    level = next_level(levels, gain_change(rows))
    while level is not None:
        levels.append(level)
        rows = measure(level, len(levels) - 1)
        level = next_level(levels, gain_change(rows))
    return rows


def sweep(cwd, levels):
    """Incident amplitude A, output phasor Y (phase against the incident wave) and Zin."""
    rows, zin = [], None
    for k, p in enumerate(levels):
        path = os.path.join(cwd, f"onetone_{k:02d}.txt")
        rec = waveform.read_wrdata(path)
        t = rec.time
        e = phasor(t, rec.vector("v(s2)"), F0, T0, PERIODS)
        vin = phasor(t, rec.vector("v(rf_in)"), F0, T0, PERIODS)
        y = phasor(t, rec.vector("v(rf_out)"), F0, T0, PERIODS)
        a = onetone.amplitude(p)
        g = y / (e / 2.0)                  # incident wave: half the EMF
        rows.append((a, g * a))
        if zin is None:
            zin = R0 * vin / (e - vin)
    return rows, zin


def gain_change(rows):
    """onetone.gain_change of the (A, Y) rows of sweep()."""
    a, y = zip(*rows)
    return onetone.gain_change(np.array(a), np.array(y))


def write_sweep(rows, path):
    with open(path, "w") as f:
        f.write("# one-tone sweep of the transistors at 2.44 GHz, written by tiltproof.modelbench\n")
        f.write(" ".join(onetone.HEADER) + "\n")
        for a, y in rows:
            f.write(f"{a:.9e} {y.real:.9e} {y.imag:.9e}\n")


def model_params(fit, rin, nf_db, tone_dbm=TONE_DBM):
    """Module parameters: x = v(rf_in) is A 2 rin/(rin + 50), so each K_n is scaled back by its power.
    The module is fifth-order: its K3 and K5 hold the fit's K1 to K9 at the tone level
    (onetone.module)."""
    s = (rin + R0) / (2.0 * rin)
    k1, k3, k5 = onetone.module(fit, tone_dbm)
    p = {}
    for name, k, n in (("k1", k1, 1), ("k3", k3, 3), ("k5", k5, 5)):
        p[name + "r"], p[name + "i"] = (k * s ** n).real, (k * s ** n).imag
    p.update(rin=rin, rout=R0, fc=F0)
    if nf_db is not None:
        p["nf_db"] = nf_db
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--va", default="model/lna.va")
    ap.add_argument("--aux", choices=["on", "off"], default="on", help="aux_en high or low")
    ap.add_argument("--fit-only", action="store_true",
                    help="one-tone sweep and fit only: no two-tone or noise runs, no model")
    ap.add_argument("--stop", type=float, default=TR_STOP,
                    help="the transistors' two-tone run, s: read over its last two 50 ns windows")
    args = ap.parse_args(argv)
    if args.stop < 150e-9 or abs(args.stop / 50e-9 - round(args.stop / 50e-9)) > 1e-6:
        raise BenchError(f"--stop {args.stop:g}: not a whole number of 50 ns windows from 150 ns on")
    env = dict(os.environ)
    env["ROOT"] = os.getcwd()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            raise BenchError(f"{key} is not set: run under signoff")
    cwd = env["SIGNOFF_DIR"]
    if args.aux == "off":
        env["AUX_EN"] = "0"

    # transistors: the one-tone plan and the two-tone run side by side, then the plan's further
    # levels one at a time while the gain has not moved enough, then .noise
    levels = list(LEVELS_DBM)
    p1 = start(onetone_deck(env, levels), "onetone", cwd)
    if not args.fit_only:
        p2 = start(transistor_deck(env, twotone_body(""),
                                   TWOTONE_CONTROL.format(name="tr_twotone.txt", stop=f"{args.stop:.4g}")),
                   "tr_twotone", cwd)
    finish(p1, "onetone", cwd)
    rows, zin = sweep(cwd, levels)

    def measure(level, k):
        run(onetone_deck(env, [level], k), f"onetone_{k:02d}", cwd)
        return sweep(cwd, levels)[0]

    rows = extend(levels, rows, measure)
    if not args.fit_only:
        finish(p2, "tr_twotone", cwd)
        tr_nf = printed(run(noise_deck(env), "noise", cwd), "noise", "nf_db")

    # fit over the window, and the module's parameters
    sweep_path = os.path.join(cwd, "onetone_sweep.txt")
    write_sweep(rows, sweep_path)
    a, y = onetone.read_sweep(sweep_path)
    fit, n = onetone.fit_window(a, y, sweep_path)
    rin = zin.real
    fig = onetone.figures(fit, TONE_DBM)
    params = model_params(fit, rin, None if args.fit_only else tr_nf)
    with open(os.path.join(cwd, "model_params.txt"), "w") as f:
        f.write("# lna_ds parameters fitted by tiltproof.modelbench"
                + (" (--fit-only: no nf_db, the module's noiseless default)\n" if args.fit_only else "\n"))
        f.write(f"# fitted over {n} levels, {levels[0]:g} to {levels[n - 1]:g} dBm: k3 = {fit.k3:.10g}, "
                f"k5 = {fit.k5:.10g}, k7 = {fit.k7:.10g}, k9 = {fit.k9:.10g}; the module's k3 and k5 "
                f"hold them at {TONE_DBM:g} dBm per tone\n")
        f.writelines(f"{k} = {v:.10g}\n" for k, v in params.items())
    _, k3m, k5m = onetone.module(fit, TONE_DBM)
    held = {"model_module_k3_re": k3m.real, "model_module_k3_im": k3m.imag,
            "model_module_k5_re": k5m.real, "model_module_k5_im": k5m.imag}
    window = {"model_fit_levels": n, "model_fit_top_dbm": levels[n - 1], "model_sweep_top_dbm": levels[-1]}
    if args.fit_only:
        out = {"model_k1_re": fit.k1.real, "model_k1_im": fit.k1.imag, "model_k1_db": fig["k1_db"],
               "model_k3_re": fit.k3.real, "model_k3_im": fit.k3.imag,
               "model_k5_re": fit.k5.real, "model_k5_im": fit.k5.imag,
               "model_k7_re": fit.k7.real, "model_k7_im": fit.k7.imag,
               "model_k9_re": fit.k9.real, "model_k9_im": fit.k9.imag,
               **held, "model_fit_rms": fit.rms, "model_rin_ohm": rin, **window,
               "model_onetone_iip3_dbm": fig["iip3_dbm"]}
        print_figures(out)
        return 0

    # the model: compiled here, then two tones and .noise
    osdi = os.path.join(cwd, "lna.osdi")
    va = os.path.join(env["ROOT"], args.va)
    r = subprocess.run(["openvaf", va, "-o", osdi], capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(osdi):
        raise BenchError(f"openvaf failed on {va}: {r.stderr.strip()}")
    noise_ctl = "\n".join([
        f"noise v(rf_out) Vsrc lin 1 {F0} {F0}", "setplot noise1",
        f"let nf_db = 10*log10(1 + inoise_spectrum^2/(4*{K_B}*{T_REF}*50))", "print nf_db"])
    body = ("* noise figure at 2.44 GHz\nVsrc s 0 dc 0 ac 1\nRsrc s rf_in 50 noisy=0\n"
            "Rload rf_out 0 50 noisy=0")
    model_nf = printed(run(model_deck(osdi, params, noise_ctl, body), "model_noise", cwd),
                       "model_noise", "nf_db")
    run(model_deck(osdi, params, TWOTONE_CONTROL.format(name="model_twotone.txt", stop="60n"),
                   twotone_body("")), "model_twotone", cwd)

    def two_tone(name, t0):
        rec = waveform.read_wrdata(os.path.join(cwd, name))
        lv = twotone.levels(rec.time, rec.vector("v(rf_out)"), t0, 2.42e9, 2.44e9,
                            path=name)
        return twotone.single_figures(lv, TONE_DBM)

    tr_first, tr = (two_tone("tr_twotone.txt", args.stop - t) for t in (100e-9, 50e-9))
    mo = two_tone("model_twotone.txt", 10e-9)
    out = {
        "model_k1_re": fit.k1.real, "model_k1_im": fit.k1.imag, "model_k1_db": fig["k1_db"],
        "model_k3_re": fit.k3.real, "model_k3_im": fit.k3.imag,
        "model_k5_re": fit.k5.real, "model_k5_im": fit.k5.imag,
        "model_k7_re": fit.k7.real, "model_k7_im": fit.k7.imag,
        "model_k9_re": fit.k9.real, "model_k9_im": fit.k9.imag,
        **held, "model_fit_rms": fit.rms, "model_rin_ohm": rin, **window,
        "model_onetone_iip3_cubic_dbm": fig["iip3_cubic_dbm"],
        "model_onetone_iip3_dbm": fig["iip3_dbm"],
        "model_iip3_dbm": mo["iip3_dbm"], "model_gain_db": mo["gain_db"],
        "model_tr_iip3_dbm": tr["iip3_dbm"], "model_tr_gain_db": tr["gain_db"],
        "model_tr_im3_lo_dbm": tr["im3_lo_dbm"], "model_tr_im3_hi_dbm": tr["im3_hi_dbm"],
        "model_tr_settle_db": abs(tr["iip3_dbm"] - tr_first["iip3_dbm"]),
        "model_nf_db": model_nf, "model_tr_nf_db": tr_nf,
        "iip3_err_db": abs(mo["iip3_dbm"] - tr["iip3_dbm"]),
    }
    print_figures(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, onetone.OnetoneError, waveform.WaveformError, OSError) as e:
        print(f"modelbench: error: {e}", file=sys.stderr)
        sys.exit(1)
