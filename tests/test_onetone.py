"""One-tone fit on synthetic sweeps of known K1, K3, K5, and on faulty sweep files."""

import contextlib
import io
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tiltproof import onetone
from tiltproof.onetone import OnetoneError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LEVELS = np.geomspace(1e-3, 0.15, 16)          # 1 mV to 150 mV, -50 dBm to -6.5 dBm
K1 = 4.0 * np.exp(-1j * np.radians(150))       # 12.04 dB, with the phase of a real LNA
A_IP3 = 0.6                                    # V, +5.56 dBm


def k3_for(k1, a_ip3, angle_deg):
    """K3 giving the cubic intercept `a_ip3`, at `angle_deg` from K1 (180: compressive)."""
    return k1 * (4 / 3) / a_ip3 ** 2 * np.exp(1j * np.radians(angle_deg))


def output(a, k1, k3, k5):
    """Fundamental phasor Y = A G(A) of the odd polynomial."""
    return a * (k1 + 0.75 * k3 * a ** 2 + 0.625 * k5 * a ** 4)


def db(x):
    return 20 * np.log10(x)


def output9(a, k1, k3, k5, k7, k9):
    """Fundamental phasor of the odd polynomial up to the ninth order."""
    return output(a, k1, k3, k5) + a * (35 / 64 * k7 * a ** 6 + 63 / 128 * k9 * a ** 8)


def iip3_truth(k1, k3, k5, tone_dbm=-30.0, k7=0.0, k9=0.0):
    """The two-tone intercept from the true coefficients, written out apart from the module."""
    at = np.sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
    fund = (k1 * at + 9 / 4 * k3 * at ** 3 + 25 / 4 * k5 * at ** 5 + 1225 / 64 * k7 * at ** 7
            + 3969 / 64 * k9 * at ** 9)
    im3 = 3 / 4 * k3 * at ** 3 + 25 / 8 * k5 * at ** 5 + 735 / 64 * k7 * at ** 7 + 1323 / 32 * k9 * at ** 9
    return tone_dbm + (db(abs(fund)) - db(abs(im3))) / 2


CURVES = {
    # K5 adds 1.9 % more compression at 150 mV
    "compressive": (K1, k3_for(K1, A_IP3, 180), -60 * K1),
    # K5 bends the expansion back at the top
    "expansive": (K1, k3_for(K1, A_IP3, 0), -60 * K1),
}


def write_sweep(tmp_path, a, y, name="sweep.txt"):
    """A sweep file as the model bench writes it, with comment lines."""
    path = tmp_path / name
    rows = "".join(f"{ai:.8e} {yi.real: .8e} {yi.imag: .8e}\n" for ai, yi in zip(a, y))
    path.write_text("# one-tone sweep, 2.44 GHz\na_v re_v im_v\n# levels rising\n" + rows)
    return str(path)


def figures(path, extra=()):
    """Run the command line in-process and return its figures as a dict."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        assert onetone.main([path] + list(extra)) == 0
    return {k: float(v) for k, v in (ln.split(" = ") for ln in out.getvalue().splitlines())}


@pytest.mark.parametrize("kind", ["compressive", "expansive"])
def test_k5_bends_the_top_of_the_sweep(kind):
    k1, k3, k5 = CURVES[kind]
    top = LEVELS[-1:]
    bend = db(abs(output(top, k1, k3, k5) / output(top, k1, k3, 0)))
    assert abs(bend[0]) > 0.1                           # a cubic fit alone would miss it


@pytest.mark.parametrize("kind", ["compressive", "expansive"])
def test_intercepts_recovered(tmp_path, kind):
    k1, k3, k5 = CURVES[kind]
    fig = figures(write_sweep(tmp_path, LEVELS, output(LEVELS, k1, k3, k5)))
    assert db(fig["a_ip3_v"] / A_IP3) == pytest.approx(0.0, abs=0.1)
    assert fig["iip3_cubic_dbm"] == pytest.approx(10 * np.log10(A_IP3 ** 2 / 100 / 1e-3), abs=0.1)
    assert fig["iip3_dbm"] == pytest.approx(iip3_truth(k1, k3, k5), abs=0.1)
    assert fig["k1_db"] == pytest.approx(db(4.0), abs=0.01)
    assert fig["fit_rms"] < 1e-6
    assert complex(fig["k3_re"], fig["k3_im"]) == pytest.approx(k3, rel=1e-4)
    assert complex(fig["k5_re"], fig["k5_im"]) == pytest.approx(k5, rel=1e-2)


@pytest.mark.parametrize("kind", ["compressive", "expansive"])
def test_intercepts_recovered_through_small_errors(kind):
    # 2e-5 relative error a level (0.0002 dB, 0.001 degree), seeded
    k1, k3, k5 = CURVES[kind]
    rng = np.random.default_rng(7)
    err = 2e-5 * (rng.standard_normal(LEVELS.size) + 1j * rng.standard_normal(LEVELS.size))
    f = onetone.fit(LEVELS, output(LEVELS, k1, k3, k5) * (1 + err))
    assert db(onetone.a_ip3(f.k1, f.k3) / A_IP3) == pytest.approx(0.0, abs=0.1)
    assert onetone.iip3_dbm(f.k1, f.k3, f.k5) == pytest.approx(iip3_truth(k1, k3, k5), abs=0.1)
    assert 1e-5 < f.rms < 1e-4


@pytest.mark.parametrize("kind", ["compressive", "expansive"])
def test_k3_comes_back_with_its_sign(kind):
    # a sign slip keeps |K3| and A_IP3 but turns K3 by 180 degrees
    k1, k3, k5 = CURVES[kind]
    f = onetone.fit(LEVELS, output(LEVELS, k1, k3, k5))
    turn = np.degrees(np.angle(f.k3 / k3))
    assert abs(turn) < 1.0
    rel = (f.k3 / f.k1).real
    assert rel < 0 if kind == "compressive" else rel > 0
    assert np.sign(f.k3.real) == np.sign(k3.real) and np.sign(f.k3.imag) == np.sign(k3.imag)


def test_k3_in_quadrature_with_k1(tmp_path):
    k3 = k3_for(K1, A_IP3, 88)
    k5 = 60j * K1
    y = output(LEVELS, K1, k3, k5)
    g = y / LEVELS
    # the magnitude barely moves: only the phase shows the nonlinearity
    assert abs(db(abs(g[-1] / g[0]))) < 0.05
    assert abs(np.degrees(np.angle(g[-1] / g[0]))) > 4
    fig = figures(write_sweep(tmp_path, LEVELS, y))
    got = complex(fig["k3_re"], fig["k3_im"])
    assert abs(got) == pytest.approx(abs(k3), rel=0.01)
    assert np.degrees(np.angle(got / K1)) == pytest.approx(88.0, abs=1.0)
    assert db(fig["a_ip3_v"] / A_IP3) == pytest.approx(0.0, abs=0.1)
    assert fig["iip3_dbm"] == pytest.approx(iip3_truth(K1, k3, k5), abs=0.1)


@pytest.mark.parametrize("case, what", [
    ("onetone_truncated.txt", "line 13: 2 fields, a row holds 3"),
    ("onetone_four_levels.txt", "4 levels, the fit needs at least 7"),
    ("onetone_garbled.txt", "line 8, re_v: non-numeric field '-5.3243O740e-02'"),
    ("onetone_nan.txt", "line 10, im_v: nan (NaN or inf)"),
    ("onetone_unordered.txt", "line 8: levels out of order"),
    ("onetone_repeated.txt", "line 10: level 0.0242541 V repeated"),
])
def test_faulty_sweep_files_fail_with_the_fault_named(capsys, case, what):
    path = str(CASES / case)
    assert onetone.main([path]) == 1
    out, err = capsys.readouterr()
    assert out == ""                                   # no figure at all
    assert err.startswith(f"onetone: error: {path}: ") and what in err


@pytest.mark.parametrize("text, what", [
    ("", "empty file"),
    ("# nothing yet\n", "empty file"),
    ("a_v re_v im_v\n", "header line only"),
    ("1e-3 4e-3 0\n2e-3 8e-3 0\n", "line 1: header '1e-3 4e-3 0', expected 'a_v re_v im_v'"),
    ("a_v im_v re_v\n", "header 'a_v im_v re_v'"),
    ("a_v re_v im_v\n1e-3 4e-3 0 0\n", "line 2: 4 fields"),
    ("a_v re_v im_v\n0 0 0\n1e-3 4e-3 0\n2e-3 8e-3 0\n3e-3 1.2e-2 0\n4e-3 1.6e-2 0\n5e-3 2e-2 0\n"
     "6e-3 2.4e-2 0\n", "line 2: amplitude 0 V, it must be above zero"),
    ("a_v re_v im_v\n1e-3 4e-3 0\n2e-3 8e-3 0\n3e-3 0 0\n4e-3 1.6e-2 0\n5e-3 2e-2 0\n6e-3 2.4e-2 0\n"
     "7e-3 2.8e-2 0\n", "line 4: output exactly zero"),
    ("a_v re_v im_v\n1e-3 4e-3 0\n2e-3 8e-3 0\n3e-3 1.2e-2 0\n4e-3 1.6e-2 0\n5e-3 2e-2 0\n6e-3 2.4e-2 0\n",
     "6 levels, the fit needs at least 7"),
])
def test_faulty_sweep_text(tmp_path, text, what):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(OnetoneError, match="bad.txt: .*" + what.replace("(", r"\(").replace(")", r"\)")):
        onetone.read_sweep(path)


def test_missing_file(tmp_path):
    with pytest.raises(OnetoneError, match="none.txt: file not found"):
        onetone.read_sweep(tmp_path / "none.txt")


def test_small_signal_sweep_is_refused(tmp_path, capsys):
    # 1 mV to 10 mV against a 0.6 V intercept: the gain moves by 0.03 %
    k1, k3, k5 = CURVES["compressive"]
    a = np.geomspace(1e-3, 1e-2, 12)
    path = write_sweep(tmp_path, a, output(a, k1, k3, k5))
    assert onetone.main([path]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "stays small-signal and K3 is not determined" in err
    with pytest.raises(OnetoneError, match="stays small-signal"):
        onetone.fit(a, output(a, k1, k3, k5))
    # up to 60 mV it moves by 1 %, and is fitted
    a = np.geomspace(1e-3, 6e-2, 12)
    f = onetone.fit(a, output(a, k1, k3, k5))
    assert db(onetone.a_ip3(f.k1, f.k3) / A_IP3) == pytest.approx(0.0, abs=0.1)


def test_k7_and_k9_recovered(tmp_path):
    # a knee: K7 and K9 bend the expansive gain down above 60 mV
    k1, k3, k5 = CURVES["expansive"]
    k7, k9 = -2e4 * K1, -1e6 * K1
    y = output9(LEVELS, k1, k3, k5, k7, k9)
    f = onetone.fit(LEVELS, y)
    assert f.rms < 1e-6
    assert complex(f.k3) == pytest.approx(k3, rel=1e-4)
    assert complex(f.k5) == pytest.approx(k5, rel=1e-3)
    assert complex(f.k7) == pytest.approx(k7, rel=1e-3)
    assert complex(f.k9) == pytest.approx(k9, rel=1e-3)
    truth = iip3_truth(k1, k3, k5, -30.0, k7, k9)
    assert onetone.iip3_dbm(f.k1, f.k3, f.k5, -30.0, f.k7, f.k9) == pytest.approx(truth, abs=0.01)
    # at -10 dBm a tone reaches 100 mV, where K7 and K9 move the two-tone intercept
    loud = iip3_truth(k1, k3, k5, -10.0, k7, k9)
    assert abs(loud - iip3_truth(k1, k3, k5, -10.0)) > 0.5
    assert onetone.iip3_dbm(f.k1, f.k3, f.k5, -10.0, f.k7, f.k9) == pytest.approx(loud, abs=0.01)
    fig = figures(write_sweep(tmp_path, LEVELS, y))
    assert complex(fig["k9_re"], fig["k9_im"]) == pytest.approx(k9, rel=1e-2)
    assert fig["iip3_dbm"] == pytest.approx(truth, abs=0.01)


def test_window_ends_at_the_first_level_that_moved_enough():
    k1, k3, k5 = CURVES["compressive"]
    y = output(LEVELS, k1, k3, k5)
    change = onetone.gain_change(LEVELS, y)
    n = onetone.window(LEVELS, y)
    assert n < LEVELS.size
    assert change[n - 1] >= onetone.FIT_CHANGE > change[:n - 1].max()
    f, taken = onetone.fit_window(LEVELS, y)
    assert taken == n and f == onetone.fit(LEVELS[:n], y[:n])
    # a sweep that never moves that far is taken whole
    assert onetone.window(LEVELS[:n - 1], y[:n - 1]) == n - 1
    # one that moves that far at once still gives the fit MIN_LEVELS levels
    steep = output(LEVELS, k1, k3 * 4000, k5 * 4000 ** 2)
    assert onetone.gain_change(LEVELS, steep)[1] > onetone.FIT_CHANGE
    assert onetone.window(LEVELS, steep) == onetone.MIN_LEVELS


def test_command_line_fits_the_window(tmp_path):
    k1, k3, k5 = CURVES["compressive"]
    y = output(LEVELS, k1, k3, k5)
    n = onetone.window(LEVELS, y)
    fig = figures(write_sweep(tmp_path, LEVELS, y))
    assert fig["fit_levels"] == n
    assert fig["fit_top_dbm"] == pytest.approx(onetone.dbm(LEVELS[n - 1]), abs=1e-3)


# the transistors at ff, 1.98 V, -40 C, res and cap low: the gain rises by 0.19 % up to -22 dBm,
# then falls by 1.4 % at -17 dBm and 34 % at -9 dBm; their two-tone IIP3 is +4.34 dBm
FF_M40 = CASES / "onetone_ff_m40.txt"
FF_M40_TWO_TONE_DBM = 4.34


def test_transistor_sweep_meets_the_two_tone_iip3():
    a, y = onetone.read_sweep(FF_M40)
    f, n = onetone.fit_window(a, y, FF_M40)
    assert onetone.dbm(a[n - 1]) == pytest.approx(-17.0, abs=0.01)
    est = onetone.iip3_dbm(f.k1, f.k3, f.k5, -30.0, f.k7, f.k9)
    assert est == pytest.approx(FF_M40_TWO_TONE_DBM, abs=0.5)
    # over the whole sweep, past the knee, the polynomial no longer holds
    whole = onetone.fit(a, y, FF_M40)
    assert abs(onetone.iip3_dbm(whole.k1, whole.k3, whole.k5, -30.0, whole.k7, whole.k9)
               - FF_M40_TWO_TONE_DBM) > 2


# the transistors at ss, 1.8 V, -40 C, res and cap high, where the auxiliary cancels deepest: the
# fit's K7 and K9 carry much of the IM3 at -30 dBm per tone; their two-tone IIP3 is +12.68 dBm
SS_M40 = CASES / "onetone_ss_m40_1v8.txt"
SS_M40_TWO_TONE_DBM = 12.68


def test_module_meets_the_two_tone_iip3_where_k3_is_nulled():
    a, y = onetone.read_sweep(SS_M40)
    f, n = onetone.fit_window(a, y, SS_M40)
    est = onetone.iip3_dbm(f.k1, f.k3, f.k5, -30.0, f.k7, f.k9)
    k1, k3, k5 = onetone.module(f, -30.0)
    assert onetone.iip3_dbm(k1, k3, k5, -30.0) == pytest.approx(est, abs=1e-6)
    assert abs(est - SS_M40_TWO_TONE_DBM) < 2
    # K1, K3 and K5 of the fit alone, K7 and K9 dropped, miss by more than 2 dB
    assert onetone.iip3_dbm(f.k1, f.k3, f.k5, -30.0) - SS_M40_TWO_TONE_DBM > 2


def test_transistor_sweep_refused_below_its_knee():
    # up to -19 dBm the gain moves 0.19 % at most: refused, window or not
    a, y = onetone.read_sweep(FF_M40)
    low = np.array([onetone.dbm(v) <= -19 + 1e-6 for v in a])
    with pytest.raises(OnetoneError, match="stays small-signal and K3 is not determined"):
        onetone.fit_window(a[low], y[low])


def test_functions_for_other_code():
    assert onetone.amplitude(-30.0) == pytest.approx(0.01)
    assert onetone.dbm(0.01) == pytest.approx(-30.0)
    k3 = k3_for(K1, A_IP3, 180)
    assert onetone.a_ip3(K1, k3) == pytest.approx(A_IP3)
    assert onetone.iip3_cubic_dbm(K1, k3) == pytest.approx(5.563, abs=0.001)
    # without K5 and at a small tone, the two-tone intercept meets the cubic one
    assert onetone.iip3_dbm(K1, k3, 0, tone_dbm=-70) == pytest.approx(
        onetone.iip3_cubic_dbm(K1, k3), abs=0.001)
    with pytest.raises(ValueError, match="K3 is zero"):
        onetone.a_ip3(K1, 0)
    with pytest.raises(OnetoneError, match="one-tone fit: 4 levels"):
        onetone.fit(LEVELS[:4], output(LEVELS[:4], K1, k3, 0))


def test_command_line(tmp_path):
    k1, k3, k5 = CURVES["compressive"]
    path = write_sweep(tmp_path, LEVELS, output(LEVELS, k1, k3, k5))
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "tiltproof.onetone", path, "--tone-dbm", "-30"],
                         capture_output=True, text=True, cwd=ROOT, env=env)
    assert run.returncode == 0, run.stderr
    names = [ln.split(" = ")[0] for ln in run.stdout.splitlines()]
    assert names == ["k1_re", "k1_im", "k3_re", "k3_im", "k5_re", "k5_im", "k7_re", "k7_im", "k9_re",
                     "k9_im", "k1_db", "a_ip3_v", "iip3_cubic_dbm", "iip3_dbm", "fit_rms", "fit_levels",
                     "fit_top_dbm"]
    # the tone level moves the two-tone intercept only
    base, low = figures(path), figures(path, ["--tone-dbm", "-40"])
    assert low["iip3_cubic_dbm"] == base["iip3_cubic_dbm"]
    assert low["iip3_dbm"] == pytest.approx(iip3_truth(k1, k3, k5, -40.0), abs=0.01)
    assert low["iip3_dbm"] != pytest.approx(base["iip3_dbm"], abs=1e-3)
    run = subprocess.run([sys.executable, "-m", "tiltproof.onetone", str(tmp_path / "none.txt")],
                         capture_output=True, text=True, cwd=ROOT, env=env)
    assert run.returncode != 0 and run.stdout == "" and "none.txt: file not found" in run.stderr
