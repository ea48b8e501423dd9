"""Model bench reads: the phasor of a known tone, the module's parameter scaling and the level plan."""

from pathlib import Path

import numpy as np
import pytest

from tiltproof import modelbench, onetone

CASES = Path(__file__).parent / "cases"

F0 = modelbench.F0
T0 = modelbench.T0


def tone(x, f=F0, step=4e-12, stop=T0 + 12 / F0):
    t = np.arange(0.0, stop, step)
    return t, np.real(x * np.exp(2j * np.pi * f * t))


@pytest.mark.parametrize("x", [0.3 * np.exp(1j * np.radians(40)), 0.02 * np.exp(-1j * np.radians(120))])
def test_phasor_recovers_amplitude_and_phase(x):
    t, v = tone(x)
    got = modelbench.phasor(t, v, F0, T0, modelbench.PERIODS)
    assert abs(got - x) < 1e-3 * abs(x)


def test_phasor_ignores_the_other_tone_and_dc():
    x = 0.1 * np.exp(1j * 0.7)
    t, v = tone(x)
    v = v + 0.5 + 0.05 * np.cos(2 * np.pi * 2 * F0 * t)
    got = modelbench.phasor(t, v, F0, T0, modelbench.PERIODS)
    assert abs(got - x) < 1e-3 * abs(x)


def test_parameters_scaled_by_the_input_divider():
    fit = onetone.Fit(k1=2 + 1j, k3=-3 + 4j, k5=10 - 2j, k7=-50 + 7j, k9=800 - 3j, rms=0.0)
    rin = 30.0
    s = (rin + 50.0) / (2 * rin)          # A = x s for x = v(rf_in)
    k1, k3, k5 = onetone.module(fit, modelbench.TONE_DBM)
    p = modelbench.model_params(fit, rin, 3.2)
    assert p["k1r"] + 1j * p["k1i"] == pytest.approx(k1 * s)
    assert p["k3r"] + 1j * p["k3i"] == pytest.approx(k3 * s ** 3)
    assert p["k5r"] + 1j * p["k5i"] == pytest.approx(k5 * s ** 5)
    assert p["rin"] == rin and p["nf_db"] == 3.2
    assert not any(k.startswith(("k7", "k9")) for k in p)     # the module is fifth-order


def test_matched_input_leaves_the_coefficients():
    fit = onetone.Fit(k1=2 + 1j, k3=-3 + 4j, k5=10 - 2j, k7=0j, k9=0j, rms=0.0)
    p = modelbench.model_params(fit, 50.0, None)
    assert p["k3r"] == pytest.approx(-3) and p["k3i"] == pytest.approx(4)
    assert p["k5r"] == pytest.approx(10) and p["k5i"] == pytest.approx(-2)
    assert "nf_db" not in p


def test_module_holds_k7_and_k9_at_the_tone_level():
    # a part with K3 near its null, whose K7 and K9 offset most of the IM3 of K3 and K5 at -30 dBm
    fit = onetone.Fit(k1=2 + 1j, k3=-0.05 + 0.02j, k5=-30 + 10j, k7=3e5 - 1.2e5j, k9=-4e7 + 1e7j, rms=0.0)
    whole = onetone.iip3_dbm(fit.k1, fit.k3, fit.k5, -30.0, fit.k7, fit.k9)
    p = modelbench.model_params(fit, 50.0, None)
    k1, k3, k5 = (p[n + "r"] + 1j * p[n + "i"] for n in ("k1", "k3", "k5"))
    assert onetone.iip3_dbm(k1, k3, k5, -30.0) == pytest.approx(whole, abs=1e-9)
    # dropping K7 and K9 instead moves it by more than 2 dB
    assert abs(onetone.iip3_dbm(fit.k1, fit.k3, fit.k5, -30.0) - whole) > 2


K1 = 4.0 * np.exp(-1j * np.radians(150))


def cubic_part(iip3_dbm):
    """A memoryless compressive part of cubic intercept iip3_dbm: A -> Y."""
    k3 = -K1 * (4 / 3) / onetone.amplitude(iip3_dbm) ** 2
    return lambda a: a * (K1 + 0.75 * k3 * a ** 2)


def run_plan(part):
    """The bench's level plan on a part: the levels run, their (A, Y) rows, the runs made."""
    levels = list(modelbench.LEVELS_DBM)
    rows = [(onetone.amplitude(p), part(onetone.amplitude(p))) for p in levels]
    runs = []

    def measure(level, k):
        assert k == len(levels) - 1 and levels[k] == level
        runs.append(level)
        rows.append((onetone.amplitude(level), part(onetone.amplitude(level))))
        return list(rows)

    rows = modelbench.extend(levels, rows, measure)
    a, y = (np.array(v) for v in zip(*rows))
    return levels, a, y, runs


def test_next_level():
    short = [0.0, 0.002, 0.005]
    assert modelbench.next_level([-19, -18, -17], short) == -17 + modelbench.STEP_DB
    assert modelbench.next_level([-19, -18, -17], short + [onetone.FIT_CHANGE]) is None
    top = modelbench.TOP_DBM
    assert modelbench.next_level([top - 1], short) == top
    assert modelbench.next_level([top], short) is None


def test_plan_stays_put_where_the_gain_has_moved():
    # IIP3 -5 dBm: the gain of a cubic part moves 10^((P - IIP3)/10), 1.3 % at -24 dBm; no level
    # beyond the plan, and the window ends at MIN_LEVELS, before the plan's top
    levels, a, y, runs = run_plan(cubic_part(-5.0))
    assert runs == [] and levels == modelbench.LEVELS_DBM
    f, n = onetone.fit_window(a, y)
    assert n == onetone.MIN_LEVELS < len(levels)
    assert onetone.iip3_cubic_dbm(f.k1, f.k3) == pytest.approx(-5.0, abs=0.01)


def test_plan_goes_up_for_a_part_that_hardly_moves():
    # IIP3 +5.5 dBm: 0.45 % at -17 dBm, refused over the plan alone; 1.1 % at -14 dBm
    levels, a, y, runs = run_plan(cubic_part(5.5))
    plan = len(modelbench.LEVELS_DBM)
    with pytest.raises(onetone.OnetoneError, match="stays small-signal"):
        onetone.fit_window(a[:plan], y[:plan])
    assert runs == [-16, -15, -14] and levels[-1] < modelbench.TOP_DBM
    f, n = onetone.fit_window(a, y)
    assert n == len(levels)
    assert onetone.iip3_cubic_dbm(f.k1, f.k3) == pytest.approx(5.5, abs=0.01)


def test_plan_capped_and_fitted_short_of_its_window():
    # IIP3 +9 dBm: 0.63 % at the cap, short of 1 % but above the fitter's 0.58 %
    levels, a, y, runs = run_plan(cubic_part(9.0))
    assert runs == [-16, -15, -14, -13] and levels[-1] == modelbench.TOP_DBM
    assert onetone.gain_change(a, y).max() < onetone.FIT_CHANGE
    f, n = onetone.fit_window(a, y)
    assert n == len(levels)
    assert onetone.iip3_cubic_dbm(f.k1, f.k3) == pytest.approx(9.0, abs=0.01)


def test_plan_capped_and_a_small_signal_part_refused():
    # IIP3 +10 dBm: 0.50 % at the cap; the plan stops there and the fitter refuses
    levels, a, y, runs = run_plan(cubic_part(10.0))
    assert levels[-1] == modelbench.TOP_DBM and max(levels) == modelbench.TOP_DBM
    assert onetone.gain_change(a, y).max() < onetone.MIN_CHANGE
    with pytest.raises(onetone.OnetoneError, match="stays small-signal and K3 is not determined"):
        onetone.fit_window(a, y)


def test_plan_on_the_transistors_at_ss_with_low_passives():
    # one-tone sweep of the transistors from -36 to -9 dBm (tests/cases/onetone_ss_rclow.txt): the gain
    # moves 0.46 % by -17 dBm, under the fitter's floor, and 1.9 % at -15 dBm
    path = CASES / "onetone_ss_rclow.txt"
    a, y = onetone.read_sweep(path)
    level = {round(onetone.dbm(v), 6): (v, w) for v, w in zip(a, y)}
    levels, a, y, runs = run_plan(lambda v: level[round(onetone.dbm(v), 6)][1])
    plan = len(modelbench.LEVELS_DBM)
    with pytest.raises(onetone.OnetoneError, match="stays small-signal"):
        onetone.fit_window(a[:plan], y[:plan], path)
    assert runs == [-16, -15]
    f, n = onetone.fit_window(a, y, path)
    assert n == len(levels)
    # the transistors' two-tone IIP3 there is +4.30 dBm
    assert onetone.iip3_dbm(f.k1, f.k3, f.k5, -30.0, f.k7, f.k9) == pytest.approx(4.30, abs=0.5)


@pytest.mark.parametrize("stop", [100e-9, 170e-9])
def test_transistor_run_is_whole_windows_from_150_ns(stop):
    # the transistors are read over the run's last two 50 ns windows, which start at 50 ns at the earliest
    with pytest.raises(modelbench.BenchError, match="not a whole number of 50 ns windows"):
        modelbench.main(["--stop", str(stop)])
