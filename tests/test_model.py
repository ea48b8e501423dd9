"""The Verilog-A model against its own coefficients: two-tone IIP3, phase and NF from model/check.sp."""

import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tiltproof.waveform import read_wrdata, resample

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "model" / "check.sp"
SOURCE = ROOT / "model" / "lna.va"

A = 0.010              # V, incident amplitude per tone (20 mV EMF)
P_TONE = -30.0         # dBm available per tone
F1, F2 = 2.42e9, 2.44e9
T0, PERIOD = 10e-9, 50e-9


def model_card(deck):
    """Parameters of the deck's .model card, continuation lines joined."""
    lines = deck.read_text().splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".model"))
    card = lines[start]
    for ln in lines[start + 1:]:
        if not ln.startswith("+"):
            break
        card += " " + ln[1:]
    return {k.lower(): float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", card)}


def parse_figures(text):
    """Every 'name = value' line, as ngspice's print and the two-tone reader write them."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Compile the model into a scratch folder and run the deck there."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH: the model check cannot run")
    work = tmp_path_factory.mktemp("model")
    (work / "build" / "model").mkdir(parents=True)
    va = subprocess.run(["openvaf", str(SOURCE), "-o", "build/model/lna.osdi"],
                        cwd=work, capture_output=True, text=True, timeout=120)
    assert va.returncode == 0, va.stdout + va.stderr
    sp = subprocess.run(["ngspice", "-b", str(DECK)], cwd=work, capture_output=True, text=True, timeout=300)
    log = sp.stdout + sp.stderr
    assert sp.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.I | re.M), log
    wave = work / "model_check.txt"
    assert wave.exists(), log
    read = subprocess.run([sys.executable, "-m", "tiltproof.twotone", "--single", str(wave),
                           "--node", "v(rf_out)", "--t0", str(T0)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert read.returncode == 0, read.stdout + read.stderr
    return {"deck": parse_figures(sp.stdout), "twotone": parse_figures(read.stdout),
            "wave": wave, "par": model_card(DECK)}


def coefficients(par, f):
    """K1, K3, K5 as seen at frequency f: the ddt term scales the quadrature parts by f/fc."""
    s = f / par["fc"]
    return [complex(par[f"k{n}r"], s * par[f"k{n}i"]) for n in (1, 3, 5)]


def dbm(amplitude):
    return 10 * math.log10(abs(amplitude) ** 2 / 100 / 1e-3)


def analytic_iip3(k1, k3, k5):
    """Two-tone IIP3 of the polynomial, dBm, one set of coefficients for every product."""
    fund = k1 * A + 9 / 4 * k3 * A ** 3 + 25 / 4 * k5 * A ** 5
    im3 = 3 / 4 * k3 * A ** 3 + 25 / 8 * k5 * A ** 5
    return P_TONE + (dbm(fund) - dbm(im3)) / 2


def analytic_side(par, f_im3, f_tone):
    """(fundamental dBm, IM3 dBm) of one side, each product with its own frequency's coefficients."""
    k1, k3, k5 = coefficients(par, f_tone)
    fund = k1 * A + 9 / 4 * k3 * A ** 3 + 25 / 4 * k5 * A ** 5
    k1, k3, k5 = coefficients(par, f_im3)
    im3 = 3 / 4 * k3 * A ** 3 + 25 / 8 * k5 * A ** 5
    return dbm(fund), dbm(im3)


def phasor(t, v, f):
    """Complex amplitude at f over the read window, convention v = Re{V exp(j 2 pi f t)}."""
    n = 25000
    grid = T0 + PERIOD * np.arange(n) / n
    x = resample(t, v, grid)
    return 2 * np.mean(x * np.exp(-2j * np.pi * f * grid))


def test_iip3_agrees_with_the_analytic_two_tone(run):
    par, read = run["par"], run["twotone"]
    at_fc = analytic_iip3(*coefficients(par, par["fc"]))
    assert read["iip3_dbm"] == pytest.approx(at_fc, abs=0.2)


def test_each_product_agrees_with_its_own_frequency(run):
    par, read = run["par"], run["twotone"]
    lo = analytic_side(par, 2 * F1 - F2, F1)
    hi = analytic_side(par, 2 * F2 - F1, F2)
    assert read["pout_f1_dbm"] == pytest.approx(lo[0], abs=0.02)
    assert read["pout_f2_dbm"] == pytest.approx(hi[0], abs=0.02)
    assert read["im3_lo_dbm"] == pytest.approx(lo[1], abs=0.05)
    assert read["im3_hi_dbm"] == pytest.approx(hi[1], abs=0.05)
    exact = min(P_TONE + (lo[0] - lo[1]) / 2, P_TONE + (hi[0] - hi[1]) / 2)
    assert read["iip3_dbm"] == pytest.approx(exact, abs=0.05)


def test_quadrature_sign_in_the_transient(run):
    # at f2 = fc the fundamental is (K1 + 9/4 K3 A^2 + 25/4 K5 A^4) A, in phase with rf_in's tone
    par = run["par"]
    rec = read_wrdata(run["wave"])
    vin = phasor(rec.time, rec.vector(node="v(rf_in)"), F2)
    vout = phasor(rec.time, rec.vector(node="v(rf_out)"), F2)
    k1, k3, k5 = coefficients(par, F2)
    want = k1 + 9 / 4 * k3 * A ** 2 + 25 / 4 * k5 * A ** 4
    got = vout / vin
    assert abs(vin) == pytest.approx(A, rel=1e-3)
    assert math.degrees(cmath.phase(got / want)) == pytest.approx(0.0, abs=0.5)
    assert abs(got) == pytest.approx(abs(want), rel=5e-3)


def test_small_signal_gain_and_phase_at_fc(run):
    par, deck = run["par"], run["deck"]
    k1 = complex(par["k1r"], par["k1i"])
    assert deck["ac_gain_db"] == pytest.approx(20 * math.log10(abs(k1)), abs=0.01)
    assert deck["ac_phase_deg"] == pytest.approx(math.degrees(cmath.phase(k1)), abs=0.01)


def test_noise_figure_is_nf_db(run):
    par, deck = run["par"], run["deck"]
    assert deck["nf_fc_db"] == pytest.approx(par["nf_db"], abs=0.1)
    # the source and the added noise share one path, so F holds across the band
    assert deck["nf_max_db"] - deck["nf_min_db"] < 0.01
