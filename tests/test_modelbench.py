"""Model bench reads: the phasor of a known tone and the module's parameter scaling."""

import numpy as np
import pytest

from tiltproof import modelbench, onetone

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
    fit = onetone.Fit(k1=2 + 1j, k3=-3 + 4j, k5=10 - 2j, rms=0.0)
    rin = 30.0
    s = (rin + 50.0) / (2 * rin)          # A = x s for x = v(rf_in)
    p = modelbench.model_params(fit, rin, 3.2)
    assert p["k1r"] + 1j * p["k1i"] == pytest.approx((2 + 1j) * s)
    assert p["k3r"] + 1j * p["k3i"] == pytest.approx((-3 + 4j) * s ** 3)
    assert p["k5r"] + 1j * p["k5i"] == pytest.approx((10 - 2j) * s ** 5)
    assert p["rin"] == rin and p["nf_db"] == 3.2


def test_matched_input_leaves_the_coefficients():
    fit = onetone.Fit(k1=2 + 1j, k3=-3 + 4j, k5=10 - 2j, rms=0.0)
    p = modelbench.model_params(fit, 50.0, None)
    assert p["k3r"] == pytest.approx(-3) and p["k3i"] == pytest.approx(4)
    assert "nf_db" not in p
