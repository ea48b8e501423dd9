"""Handing a transient's state on: the last point of an ascii raw file and the .ic lines made of it."""

import shutil
import subprocess
from pathlib import Path

import pytest

from tiltproof.handoff import StateError, ic_lines, read_state

DECK = Path(__file__).parent / "cases" / "ngspice_state.sp"


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """The deck's ascii raw file, written by ngspice in a folder of its own."""
    folder = tmp_path_factory.mktemp("state")
    shutil.copy(DECK, folder)
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "state.raw"


def test_last_point_of_an_ngspice_record(case):
    s = read_state(case)
    assert s["time"] == pytest.approx(2e-9)
    assert s["v(vdd)"] == 1.0
    # 1 mA from the 1 V source through 1 kohm, most of it into the coil's 2 ohm
    assert 1e-3 < s["v(n1)"] < 3e-3
    assert -s["i(vdd)"] == pytest.approx((1.0 - s["v(n1)"]) / 1e3, rel=1e-6)
    # the coil's current and its internal node: 2 ohm carries it to ground
    assert s["v(x1.m)"] == pytest.approx(2.0 * s["i(l.x1.l1)"], rel=1e-9)
    assert list(s)[:3] == ["time", "i(l.x1.l1)", "v(n1)"]


def test_ic_lines_leave_driven_coil_and_internal_nodes_free(case):
    s = read_state(case)
    s["v(m.x2.mn1#body)"] = 0.3
    lines = ic_lines(s, ["vdd"])
    assert lines == [f".ic v(n1)={s['v(n1)']:.12e}"]
    # with nothing driven, vdd is pinned too, the coil's node still not
    assert [line.split("=")[0] for line in ic_lines(s, [])] == [".ic v(n1)", ".ic v(vdd)"]


def test_no_node_left_is_an_error():
    with pytest.raises(StateError, match="no circuit node"):
        ic_lines({"time": 1e-9, "v(vdd)": 1.0}, ["vdd"])


def edited(case, tmp_path, old, new):
    text = case.read_text()
    assert old in text
    p = tmp_path / "state.raw"
    p.write_text(text.replace(old, new, 1))
    return p


def test_truncated_record_is_refused(case, tmp_path):
    text = case.read_text().splitlines()
    p = tmp_path / "state.raw"
    p.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(StateError, match=r"values for \d+ points"):
        read_state(p)


def test_garbled_value_is_refused(case, tmp_path):
    last = case.read_text().rstrip().splitlines()[-1]
    p = edited(case, tmp_path, last, last.replace("e", "x", 1))
    with pytest.raises(StateError, match="could not convert"):
        read_state(p)


def test_binary_or_complex_record_is_refused(case, tmp_path):
    with pytest.raises(StateError, match="not a real ascii record"):
        read_state(edited(case, tmp_path, "Flags: real", "Flags: complex"))


def test_variable_count_that_disagrees_is_refused(case, tmp_path):
    with pytest.raises(StateError):
        read_state(edited(case, tmp_path, "No. Variables: 6", "No. Variables: 5"))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(StateError, match="No such file"):
        read_state(tmp_path / "none.raw")
