"""Two-tone read on synthetic records with known levels, written as wrdata files with uneven steps."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tiltproof import twotone
from tiltproof.waveform import WaveformError, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
F1, F2, FLO, FHI = 2.42e9, 2.44e9, 2.40e9, 2.46e9
PIN = -30.0


def amp(p_dbm):
    """Peak volts across 50 ohm for a power in dBm."""
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def uneven_time(seed=1, stop=60e-9):
    """Steps of 0.4 to 2 ps at random, as ngspice takes them, ending exactly at `stop`."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4e-12, 2.0e-12, int(stop / 0.4e-12) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop - 0.2e-12], stop)


def record(tmp_path, name, tones, seed=1, stop=60e-9, header=True):
    """Write v(rf_out) = 0.2 V + sum of cosines {f: dBm} (next to a decoy vector) and return the path."""
    t = uneven_time(seed, stop)
    rng = np.random.default_rng(seed + 100)
    v = 0.2 + sum(amp(p) * np.cos(2 * np.pi * f * t + rng.uniform(0, 2 * np.pi)) for f, p in tones.items())
    decoy = 0.5 * np.cos(2 * np.pi * F2 * t)
    path = tmp_path / name
    write_wrdata(path, t, [decoy, v], names=["v(rf_in)", "v(rf_out)"] if header else None)
    return str(path)


def on_tones(im3_lo=-70.0, im3_hi=-66.0, p1=-17.5, p2=-18.0):
    return {F1: p1, F2: p2, FLO: im3_lo, FHI: im3_hi}


def figures(on, off=None, extra=()):
    """Run the command line in-process and return its figures as a dict."""
    import contextlib
    import io
    out = io.StringIO()
    argv = (["--on", on, "--off", off] if off else ["--single", on]) + list(extra)
    with contextlib.redirect_stdout(out):
        assert twotone.main(argv) == 0
    return {k: float(v) for k, v in (ln.split(" = ") for ln in out.getvalue().splitlines())}


def test_levels_and_iip3_of_a_known_two_tone(tmp_path):
    fig = figures(record(tmp_path, "on.txt", on_tones()))
    assert fig["pout_f1_dbm"] == pytest.approx(-17.5, abs=0.1)
    assert fig["pout_f2_dbm"] == pytest.approx(-18.0, abs=0.1)
    assert fig["im3_lo_dbm"] == pytest.approx(-70.0, abs=0.1)
    assert fig["im3_hi_dbm"] == pytest.approx(-66.0, abs=0.1)
    assert fig["gain_db"] == pytest.approx(-18.0 - PIN, abs=0.1)
    # sides: low -30 + (-17.5 + 70)/2 = -3.75, high -30 + (-18 + 66)/2 = -6.0
    assert fig["iip3_dbm"] == pytest.approx(-6.0, abs=0.1)
    assert fig["floor_dbm"] < -120                      # nothing at 2.30, 2.38, 2.48 GHz
    assert "im3_gain_db" not in fig


def test_worse_iip3_side_in_both_orders(tmp_path):
    # high side worse (above), then low side worse: low -30 + (-17.5+66)/2 = -5.75, high -4.0
    fig = figures(record(tmp_path, "on.txt", on_tones(im3_lo=-66.0, im3_hi=-70.0)))
    assert fig["iip3_dbm"] == pytest.approx(-5.75, abs=0.1)
    fig = figures(record(tmp_path, "on2.txt", on_tones(im3_lo=-70.0, im3_hi=-66.0)))
    assert fig["iip3_dbm"] == pytest.approx(-6.0, abs=0.1)


def test_im3_gain_worse_side_in_both_orders(tmp_path):
    on = record(tmp_path, "on.txt", on_tones(im3_lo=-70.0, im3_hi=-66.0))
    # improvements: low 15 dB, high 6 dB -> 6
    off = record(tmp_path, "off_a.txt", on_tones(im3_lo=-55.0, im3_hi=-60.0), seed=2)
    fig = figures(on, off)
    assert fig["im3_gain_db"] == pytest.approx(6.0, abs=0.1)
    assert fig["im3_lo_off_dbm"] == pytest.approx(-55.0, abs=0.1)
    assert fig["im3_hi_off_dbm"] == pytest.approx(-60.0, abs=0.1)
    # OFF IIP3: low -30 + (-17.5+55)/2 = -11.25, high -30 + (-18+60)/2 = -9.0
    assert fig["iip3_off_dbm"] == pytest.approx(-11.25, abs=0.1)
    assert fig["iip3_dbm"] == pytest.approx(-6.0, abs=0.1)
    # improvements: low 8 dB, high 12 dB -> 8
    off = record(tmp_path, "off_b.txt", on_tones(im3_lo=-62.0, im3_hi=-54.0), seed=3)
    assert figures(on, off)["im3_gain_db"] == pytest.approx(8.0, abs=0.1)


def test_off_better_than_on_gives_negative_improvement(tmp_path):
    on = record(tmp_path, "on.txt", on_tones(im3_lo=-60.0, im3_hi=-62.0))
    off = record(tmp_path, "off.txt", on_tones(im3_lo=-64.0, im3_hi=-65.0), seed=2)
    assert figures(on, off)["im3_gain_db"] == pytest.approx(-4.0, abs=0.1)


def test_factor_two_in_amplitude_moves_by_6_02_db(tmp_path):
    # low side kept far better (IIP3 +1.25 dBm) so the high side is the worse one in both runs
    base = figures(record(tmp_path, "a.txt", on_tones(im3_lo=-80.0)))
    twice = figures(record(tmp_path, "b.txt", on_tones(im3_lo=-80.0, p2=-18.0 + 20 * np.log10(2))))
    assert twice["pout_f2_dbm"] - base["pout_f2_dbm"] == pytest.approx(6.02, abs=0.02)
    assert twice["gain_db"] - base["gain_db"] == pytest.approx(6.02, abs=0.02)
    # IIP3 of the high side moves by half of it: -6.0 -> -2.99
    assert base["iip3_dbm"] == pytest.approx(-6.0, abs=0.1)
    assert twice["iip3_dbm"] - base["iip3_dbm"] == pytest.approx(3.01, abs=0.02)
    # and a factor of 2 on an IM3 product moves that product, and the IIP3, the other way
    im3_twice = figures(record(tmp_path, "c.txt", on_tones(im3_lo=-80.0, im3_hi=-66.0 + 20 * np.log10(2))))
    assert im3_twice["im3_hi_dbm"] - base["im3_hi_dbm"] == pytest.approx(6.02, abs=0.05)
    assert im3_twice["iip3_dbm"] - base["iip3_dbm"] == pytest.approx(-3.01, abs=0.05)


def test_swapped_tones_are_seen(tmp_path):
    # 3 dB apart, then exchanged: the levels follow their frequencies and the gain moves by 3 dB
    right = figures(record(tmp_path, "a.txt", on_tones(p1=-15.0, p2=-18.0)))
    swapped = figures(record(tmp_path, "b.txt", on_tones(p1=-18.0, p2=-15.0)))
    assert right["pout_f1_dbm"] == pytest.approx(-15.0, abs=0.1)
    assert swapped["pout_f1_dbm"] == pytest.approx(-18.0, abs=0.1)
    assert swapped["gain_db"] - right["gain_db"] == pytest.approx(3.0, abs=0.02)
    # and the reader's own f1/f2 exchanged: gain is read at the other tone
    exchanged = figures(record(tmp_path, "a.txt", on_tones(p1=-15.0, p2=-18.0)), extra=["--f1", "2.44e9", "--f2", "2.42e9"])
    assert exchanged["gain_db"] == pytest.approx(-15.0 - PIN, abs=0.1)
    assert exchanged["iip3_dbm"] == pytest.approx(right["iip3_dbm"], abs=0.01)


def test_im3_at_the_wrong_bin_is_not_read_as_im3(tmp_path):
    tones = {F1: -17.5, F2: -18.0, 2.38e9: -70.0, FHI: -66.0}   # low product misplaced to 2.38 GHz
    fig = figures(record(tmp_path, "on.txt", tones))
    assert fig["im3_lo_dbm"] < -120
    assert fig["floor_dbm"] == pytest.approx(-70.0, abs=0.1)


def test_functions_for_other_code():
    t = np.sort(np.concatenate([np.linspace(0, 60e-9, 30001), [12.3456e-9, 33.3e-9]]))
    v = amp(-20) * np.sin(2 * np.pi * F1 * t) + amp(-50) * np.cos(2 * np.pi * FLO * t)
    lv = twotone.read_tones(t, v, 10e-9, 50e-9, [F1, FLO, F2])
    assert lv[F1] == pytest.approx(-20.0, abs=0.01)
    assert lv[FLO] == pytest.approx(-50.0, abs=0.01)
    assert lv[F2] < -120
    assert twotone.iip3_from_levels(-30.0, -18.0, -66.0) == pytest.approx(-6.0)
    with pytest.raises(WaveformError, match="not on a bin"):
        twotone.read_tones(t, v, 10e-9, 50e-9, [2.43e9])


@pytest.mark.parametrize("fault, what", [
    ("truncated", "the read needs"),
    ("garbled", "non-numeric field 'x1.2e-3'"),
    ("empty", "empty file"),
    ("missing", "file not found"),
])
def test_bad_records_fail_with_the_file_named(tmp_path, capsys, fault, what):
    good = record(tmp_path, "good.txt", on_tones())
    bad = tmp_path / "bad.txt"
    if fault == "truncated":
        bad = record(tmp_path, "bad.txt", on_tones(), stop=55e-9)
    elif fault == "garbled":
        lines = Path(good).read_text().splitlines()
        fields = lines[500].split()
        fields[3] = "x1.2e-3"
        lines[500] = " ".join(fields)
        bad.write_text("\n".join(lines) + "\n")
    elif fault == "empty":
        bad.write_text("")
    assert twotone.main(["--on", good, "--off", str(bad)]) == 1
    out, err = capsys.readouterr()
    assert out == ""                                   # no figure at all
    assert "twotone: error:" in err and str(bad) in err and what in err


def test_flat_output_fails(tmp_path, capsys):
    t = uneven_time()
    path = tmp_path / "flat.txt"
    write_wrdata(path, t, [np.zeros_like(t)], names=["v(rf_out)"])
    assert twotone.main(["--single", str(path)]) == 1
    assert "reads exactly zero" in capsys.readouterr().err


def test_headerless_record_by_position(tmp_path, capsys):
    path = record(tmp_path, "plain.txt", on_tones(), header=False)
    assert figures(path, extra=["--column", "2"])["pout_f2_dbm"] == pytest.approx(-18.0, abs=0.1)
    assert twotone.main(["--single", path]) == 1       # two vectors, no names, no position
    assert "no header" in capsys.readouterr().err


def test_command_line(tmp_path):
    on = record(tmp_path, "on.txt", on_tones())
    off = record(tmp_path, "off.txt", on_tones(im3_lo=-55.0, im3_hi=-60.0), seed=2)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "tiltproof.twotone", "--on", on, "--off", off,
                          "--node", "v(rf_out)", "--t0", "10e-9", "--pin", "-30"],
                         capture_output=True, text=True, cwd=ROOT, env=env)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].startswith("gain_db = ") and len(lines[0].split(" = ")[1].split(".")[1]) == 4
    assert {ln.split(" = ")[0] for ln in lines} >= {
        "gain_db", "iip3_dbm", "im3_gain_db", "pout_f1_dbm", "pout_f2_dbm", "im3_lo_dbm", "im3_hi_dbm",
        "im3_lo_off_dbm", "im3_hi_off_dbm", "iip3_off_dbm", "floor_dbm"}
    run = subprocess.run([sys.executable, "-m", "tiltproof.twotone", "--on", on, "--off",
                          str(tmp_path / "none.txt")], capture_output=True, text=True, cwd=ROOT, env=env)
    assert run.returncode != 0 and run.stdout == "" and "none.txt: file not found" in run.stderr
