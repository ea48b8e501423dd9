"""Start-up settling read on synthetic bias waveforms with known settling times."""

import contextlib
import io
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tiltproof import settle
from tiltproof.waveform import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
LN_33 = math.log(0.6 / (0.02 * 0.9))   # 0.3 V start, 0.9 V final: error 0.6 V against a 18 mV band


def uneven_time(stop, seed=1):
    """Steps of 2 to 20 ns at random, ending exactly at `stop`."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-9, 20e-9, int(stop / 2e-9) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop - 1e-9], stop)


def exp_settle(t, t0, tau, final=0.9, start=0.3):
    """Rises with the supply to `start` at t0, then settles to `final` with time constant tau."""
    return np.where(t < t0, start * t / t0, final + (start - final) * np.exp(-(t - t0) / tau))


def write(tmp_path, name, t, nodes, header=True):
    path = tmp_path / name
    write_wrdata(path, t, list(nodes.values()), names=list(nodes) if header else None)
    return str(path)


def run(path, nodes, vdd=1.8, tramp=1e-6, tdelay=0.0, ref=(), alive=()):
    """Command line in-process: (exit code, {figure: value}, stderr)."""
    out, err = io.StringIO(), io.StringIO()
    argv = [path, "--vdd", str(vdd), "--tramp", str(tramp), "--tdelay", str(tdelay), "--nodes", *nodes]
    if ref:
        argv += ["--ref", *ref]
    if alive:
        argv += ["--alive", *alive]
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = settle.main(argv)
    figs = {k: float(v) for k, v in (ln.split(" = ") for ln in out.getvalue().splitlines())}
    return code, figs, err.getvalue()


def test_crossing_time_from_the_ramp():
    assert settle.crossing_time(1.8, 1e-6) == pytest.approx(0.9e-6)
    assert settle.crossing_time(1.62, 1e-6, 2e-6) == pytest.approx(3e-6)          # ramp's end
    assert settle.crossing_time(1.98, 1e-3) == pytest.approx(1e-3 * 1.62 / 1.98)
    assert settle.crossing_time(1.5, 1e-6) == pytest.approx(1e-6)                  # never crosses: end


def test_exponential_settling(tmp_path):
    t0 = 0.9e-6
    t = uneven_time(1e-6 + 60e-6)
    path = write(tmp_path, "s.txt", t, {"v(vg_main)": exp_settle(t, t0, 1e-6)})
    code, figs, err = run(path, ["v(vg_main)"])
    assert code == 0, err
    assert figs["settle_us"] == pytest.approx(1.0 * LN_33, rel=0.01)
    assert figs["settle_us_v_vg_main"] == figs["settle_us"]


def test_node_inside_its_band_from_t0_settles_at_zero(tmp_path):
    t = uneven_time(1e-6 + 60e-6)
    v = np.where(t < 0.9e-6, 0.9 * t / 0.9e-6, 0.9 + 0.01 * np.exp(-t / 1e-6))    # within 2% from t0
    code, figs, err = run(write(tmp_path, "s.txt", t, {"v(ib)": v}), ["v(ib)"])
    assert code == 0, err
    assert figs["settle_us"] == 0.0


@pytest.mark.parametrize("sign", [+1, -1])
def test_late_excursion_is_measured_at_its_last_exit(tmp_path, sign):
    # settles in ~0.7 us, then a 5% bump at t0 + 8 us (width 0.5 us) leaves the 2% band and comes back
    t0, tc, w = 0.9e-6, 0.9e-6 + 8e-6, 0.5e-6
    t = uneven_time(1e-6 + 60e-6)
    v = exp_settle(t, t0, 0.2e-6) * (1 + sign * 0.05 * np.exp(-((t - tc) / w) ** 2))
    code, figs, err = run(write(tmp_path, "s.txt", t, {"v(vg_aux)": v}), ["v(vg_aux)"])
    assert code == 0, err
    expect = (tc + w * math.sqrt(math.log(0.05 / 0.02)) - t0) * 1e6               # 8.479 us
    assert figs["settle_us"] == pytest.approx(expect, rel=0.01)


def test_max_over_unequal_nodes_in_both_orders(tmp_path):
    t0 = 0.9e-6
    t = uneven_time(1e-6 + 60e-6)
    fast, slow = exp_settle(t, t0, 1e-6), exp_settle(t, t0, 2e-6, final=0.7, start=0.7 / 3)
    # the slow node first and last, in the file and on the command line
    for fast_node, slow_node in (("v(a)", "v(b)"), ("v(b)", "v(a)")):
        path = write(tmp_path, "s.txt", t, {fast_node: fast, slow_node: slow})
        for nodes in (["v(a)", "v(b)"], ["v(b)", "v(a)"]):
            code, figs, err = run(path, nodes)
            assert code == 0, err
            assert figs["settle_us"] == pytest.approx(2.0 * LN_33, rel=0.01)
            assert figs["settle_us_" + settle.clean_name(slow_node)] == figs["settle_us"]
            assert figs["settle_us_" + settle.clean_name(fast_node)] == pytest.approx(1.0 * LN_33, rel=0.01)


@pytest.mark.parametrize("vdd, t0", [(1.62, 1e-6 + 10e-6), (1.98, 1e-6 + 10e-6 * 1.62 / 1.98), (1.8, 10e-6)])
def test_settling_counted_from_the_1v62_crossing(tmp_path, vdd, t0):
    # 10 us ramp from tdelay = 1 us: at 1.98 V the crossing is 1.8 us before the ramp's end
    t = uneven_time(11e-6 + 60e-6)
    path = write(tmp_path, "s.txt", t, {"v(ib)": exp_settle(t, t0, 1e-6)})
    code, figs, err = run(path, ["v(ib)"], vdd=vdd, tramp=10e-6, tdelay=1e-6)
    assert code == 0, err
    assert figs["settle_us"] == pytest.approx(1.0 * LN_33, rel=0.01)


@pytest.mark.parametrize("dead", [0.0, 0.5])
def test_dead_node_with_a_reference_fails(tmp_path, dead):
    t = uneven_time(1e-6 + 60e-6)
    good = exp_settle(t, 0.9e-6, 1e-6)
    path = write(tmp_path, "s.txt", t, {"v(vg_main)": good, "v(vg_aux)": np.full_like(t, dead)})
    code, figs, err = run(path, ["v(vg_main)", "v(vg_aux)"], ref=["v(vg_main)=0.9", "v(vg_aux)=0.9"])
    assert code == 1 and figs == {}
    assert "v(vg_aux)" in err and "did not start" in err and path in err


def test_reference_within_and_beyond_2_percent(tmp_path):
    t = uneven_time(1e-6 + 60e-6)
    path = write(tmp_path, "s.txt", t, {"v(vg_main)": exp_settle(t, 0.9e-6, 1e-6)})
    assert run(path, ["v(vg_main)"], ref=["v(vg_main)=0.915"])[0] == 0            # 1.6% off
    code, _, err = run(path, ["v(vg_main)"], ref=["v(vg_main)=0.93"])             # 3.2% off
    assert code == 1 and "v(vg_main)" in err and "did not start" in err


def test_flat_zero_node_fails_even_without_a_reference(tmp_path):
    t = uneven_time(1e-6 + 60e-6)
    code, _, err = run(write(tmp_path, "s.txt", t, {"v(ib)": np.zeros_like(t)}), ["v(ib)"])
    assert code == 1 and "v(ib)" in err and "did not start" in err


def test_reference_current_must_be_alive(tmp_path):
    t = uneven_time(1e-6 + 60e-6)
    nodes = {"v(vg_main)": exp_settle(t, 0.9e-6, 1e-6), "i(vib)": exp_settle(t, 0.9e-6, 1e-6, 20e-6, 5e-6)}
    path = write(tmp_path, "s.txt", t, nodes)
    code, figs, err = run(path, ["v(vg_main)", "i(vib)"], alive=["i(vib)=10e-6"])
    assert code == 0, err
    assert figs["settle_us_i_vib"] == pytest.approx(1.0 * math.log(15 / 0.4), rel=0.01)
    code, _, err = run(path, ["v(vg_main)", "i(vib)"], alive=["i(vib)=30e-6"])
    assert code == 1 and "i(vib)" in err and "below its minimum" in err


def test_node_that_never_settles_fails(tmp_path):
    t = uneven_time(1e-6 + 60e-6)
    v = 0.9 + 0.05 * np.sin(2 * np.pi * t / 3e-6)                                 # oscillates to the end
    code, _, err = run(write(tmp_path, "s.txt", t, {"v(vg_aux)": v}), ["v(vg_aux)"])
    assert code == 1 and "v(vg_aux)" in err and "still outside" in err


def test_too_short_record_fails(tmp_path):
    t = uneven_time(1e-6 + 30e-6)                                                  # 30 us past the ramp
    path = write(tmp_path, "s.txt", t, {"v(ib)": exp_settle(t, 0.9e-6, 1e-6)})
    code, figs, err = run(path, ["v(ib)"])
    assert code == 1 and figs == {}
    assert path in err and "50 us past the ramp's end" in err
    # a 61 us record passes with a 1 us ramp; with a 1 ms ramp it does not even reach the crossing
    long_t = uneven_time(1e-6 + 60e-6)
    long_path = write(tmp_path, "l.txt", long_t, {"v(ib)": exp_settle(long_t, 0.9e-6, 1e-6)})
    assert run(long_path, ["v(ib)"])[0] == 0
    code, _, err = run(long_path, ["v(ib)"], tramp=1e-3)
    assert code == 1 and "past the ramp's end" in err


def test_headerless_file_takes_the_nodes_in_order(tmp_path):
    t = uneven_time(1e-6 + 60e-6)
    path = write(tmp_path, "s.txt", t, {"a": exp_settle(t, 0.9e-6, 1e-6), "b": exp_settle(t, 0.9e-6, 2e-6)},
                 header=False)
    code, figs, err = run(path, ["v(ib)", "v(vg_main)"])
    assert code == 0, err
    assert figs["settle_us_v_vg_main"] == pytest.approx(2.0 * LN_33, rel=0.01)
    code, _, err = run(path, ["v(ib)"])
    assert code == 1 and "no header line" in err


def test_bad_files_fail(tmp_path):
    missing = str(tmp_path / "none.txt")
    assert run(missing, ["v(ib)"])[0] == 1
    garbled = tmp_path / "g.txt"
    garbled.write_text(" 0 0.1\n 1e-6 0.2V\n")
    code, _, err = run(str(garbled), ["v(ib)"])
    assert code == 1 and "non-numeric field '0.2V'" in err


def test_command_line(tmp_path):
    t = uneven_time(1e-6 + 60e-6)
    nodes = {"v(ib)": exp_settle(t, 0.9e-6, 0.5e-6), "v(vg_main)": exp_settle(t, 0.9e-6, 1e-6),
             "v(vg_aux)": exp_settle(t, 0.9e-6, 0.3e-6)}
    path = write(tmp_path, "s.txt", t, nodes)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    base = [sys.executable, "-m", "tiltproof.settle", path, "--vdd", "1.8", "--tramp", "1e-6",
            "--nodes", "v(ib)", "v(vg_main)", "v(vg_aux)"]
    res = subprocess.run(base + ["--ref", "v(vg_main)=0.9"], capture_output=True, text=True, cwd=ROOT, env=env)
    assert res.returncode == 0, res.stderr
    lines = res.stdout.splitlines()
    assert [ln.split(" = ")[0] for ln in lines] == [
        "settle_us", "settle_us_v_ib", "settle_us_v_vg_main", "settle_us_v_vg_aux"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(LN_33, rel=0.01)
    res = subprocess.run(base + ["--ref", "v(vg_aux)=0.5"], capture_output=True, text=True, cwd=ROOT, env=env)
    assert res.returncode != 0 and res.stdout == "" and "v(vg_aux)" in res.stderr


def test_reference_file_from_the_deck(tmp_path):
    t = uneven_time(1e-6 + 60e-6)
    path = write(tmp_path, "s.txt", t, {"v(vg_main)": exp_settle(t, 0.9e-6, 1e-6),
                                        "v(vg_aux)": np.full_like(t, 0.05)})
    refs = tmp_path / "ref.txt"
    refs.write_text("v(vg_main)=0.9\nv(vg_aux)=0.9\n")
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = settle.main([path, "--vdd", "1.8", "--tramp", "1e-6", "--nodes", "v(vg_main)",
                            "v(vg_aux)", "--ref-file", str(refs)])
    assert code == 1 and "v(vg_aux)" in err.getvalue() and "did not start" in err.getvalue()
    refs.write_text("v(vg_main)=0.9\n")
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        assert settle.main([path, "--vdd", "1.8", "--tramp", "1e-6", "--nodes", "v(vg_main)",
                            "--ref-file", str(refs)]) == 0


@pytest.mark.parametrize("text", ["", "v(vg_main) 0.9\n", "v(vg_main)=abc\n"])
def test_missing_or_garbled_reference_file_fails(tmp_path, text):
    t = uneven_time(1e-6 + 60e-6)
    path = write(tmp_path, "s.txt", t, {"v(vg_main)": exp_settle(t, 0.9e-6, 1e-6)})
    refs = tmp_path / "ref.txt"
    if text:
        refs.write_text(text)
    err = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
        code = settle.main([path, "--vdd", "1.8", "--tramp", "1e-6", "--nodes", "v(vg_main)",
                            "--ref-file", str(refs)])
    assert code == 1 and str(refs) in err.getvalue()
