"""Reading ngspice wrdata files: both layouts, names, positions, and every fault."""

from pathlib import Path

import numpy as np
import pytest

from tiltproof.waveform import WaveformError, check_covers, read_wrdata, write_wrdata

CASES = Path(__file__).parent / "cases"


def write_text(tmp_path, text, name="w.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_ngspice_file_with_header():
    # written by ngspice 45: 1 GHz, 1 V sine at a, uneven steps
    rec = read_wrdata(CASES / "ngspice_named.txt")
    assert rec.names == ["v(a)", "v(b)"]
    assert (np.diff(rec.time) > 0).all()
    assert np.ptp(np.diff(rec.time)) > 1e-12          # steps really are uneven
    va = rec.vector(node="v(a)")
    assert np.allclose(va, np.sin(2 * np.pi * 1e9 * rec.time), atol=1e-6)
    # the node by any spelling ngspice accepts, and by position
    assert np.array_equal(rec.vector(node="a"), va)
    assert np.array_equal(rec.vector(node="V( A )"), va)
    assert np.array_equal(rec.vector(column=2), rec.vector(node="v(b)"))
    assert not np.array_equal(rec.vector(node="v(b)"), va)


def test_ngspice_file_without_header():
    named = read_wrdata(CASES / "ngspice_named.txt")
    plain = read_wrdata(CASES / "ngspice_plain.txt")
    assert plain.names is None
    assert np.array_equal(plain.time, named.time)
    assert np.array_equal(plain.vector(column=1), named.vector(node="v(a)"))
    assert np.array_equal(plain.vector(column=2), named.vector(node="v(b)"))
    with pytest.raises(WaveformError, match="no header"):
        plain.vector(node="v(a)")                     # two vectors, no names: ambiguous


def test_single_vector_without_header_needs_no_position(tmp_path):
    p = tmp_path / "one.txt"
    write_wrdata(p, [0, 1e-9, 3e-9], [[1.0, 2.0, 3.0]])
    rec = read_wrdata(p)
    assert np.array_equal(rec.vector(), [1.0, 2.0, 3.0])


def test_unknown_name_and_position(tmp_path):
    p = tmp_path / "w.txt"
    write_wrdata(p, [0, 1e-9], [[1, 2], [3, 4]], names=["v(a)", "v(b)"])
    rec = read_wrdata(p)
    with pytest.raises(WaveformError, match=r"no vector 'v\(rf_out\)'.*v\(a\), v\(b\)"):
        rec.vector(node="v(rf_out)")
    with pytest.raises(WaveformError, match="vector 3 asked for, file holds 2"):
        rec.vector(column=3)


def test_repeated_time_keeps_last_value(tmp_path):
    p = write_text(tmp_path, " 0 1 0 5\n 1e-9 2 1e-9 6\n 1e-9 3 1e-9 7\n 2e-9 4 2e-9 8\n")
    rec = read_wrdata(p)
    assert np.array_equal(rec.time, [0, 1e-9, 2e-9])
    assert np.array_equal(rec.vector(column=1), [1, 3, 4])


@pytest.mark.parametrize("text, what", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (" time v(a)\n", "header line only"),
    (" 0 1 0 2\n 1e-9 abc 1e-9 3\n", r"line 2, column 2: non-numeric field 'abc'"),
    (" 0 1 0\n 1e-9 2 1e-9\n", "3 columns"),
    (" 0 1 0 2\n 1e-9 2\n", "line 2: 2 columns where the first row has 4"),
    (" 0 1\n 2e-9 2\n 1e-9 3\n", "line 3: time goes backwards"),
    (" 0 1\n 1e-9 nan\n", "line 2, column 2: nan"),
    (" 0 1\n 1e-9 inf\n", "NaN or inf"),
    (" 0 1 0 2\n 1e-9 2 2e-9 3\n", "scale column 3 differs"),
    (" time v(a) time\n 0 1 0\n", "header has 3 names"),
    (" time v(a) v(b) v(c)\n 0 1 2 3\n", "not scale/vector pairs"),
    (" 0 1\n", "fewer than two time points"),
])
def test_faults_name_the_file_and_the_fault(tmp_path, text, what):
    p = write_text(tmp_path, text)
    with pytest.raises(WaveformError, match=what) as e:
        read_wrdata(p)
    assert str(p) in str(e.value)


def test_missing_file(tmp_path):
    p = tmp_path / "nowhere.txt"
    with pytest.raises(WaveformError, match="file not found") as e:
        read_wrdata(p)
    assert str(p) in str(e.value)


def test_window_coverage():
    t = np.linspace(0, 60e-9, 101)
    check_covers("f", t, 10e-9, 60e-9)                # exactly covered
    with pytest.raises(WaveformError, match="the read needs"):
        check_covers("f", t, 10e-9, 60.1e-9)          # runs past the end
    with pytest.raises(WaveformError, match="the read needs"):
        check_covers("f", t + 1e-9, 0.5e-9, 50e-9)    # starts before the record
