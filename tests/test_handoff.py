"""Handing a transient's state on: the last point of an ascii raw file and the .ic lines made of it."""

from pathlib import Path

import pytest

from tiltproof.handoff import StateError, ic_lines, read_state

CASE = Path(__file__).parent / "cases" / "ngspice_state.raw"   # written by ngspice 45 from ngspice_state.sp


def test_last_point_of_an_ngspice_record():
    s = read_state(CASE)
    assert s["time"] == pytest.approx(2e-9)
    assert s["v(vdd)"] == 1.0
    assert s["v(n1)"] == pytest.approx(2.170232421714137e-03, rel=1e-12)
    # the coil's current and its internal node: 2 ohm carries it to ground
    assert s["v(x1.m)"] == pytest.approx(2.0 * s["i(l.x1.l1)"], rel=1e-9)
    assert list(s)[:3] == ["time", "i(l.x1.l1)", "v(n1)"]


def test_ic_lines_leave_driven_coil_and_internal_nodes_free():
    s = read_state(CASE)
    s["v(m.x2.mn1#body)"] = 0.3
    lines = ic_lines(s, ["vdd"])
    assert lines == [f".ic v(n1)={s['v(n1)']:.12e}"]
    # with nothing driven, vdd is pinned too, the coil's node still not
    assert [line.split("=")[0] for line in ic_lines(s, [])] == [".ic v(n1)", ".ic v(vdd)"]


def test_no_node_left_is_an_error():
    with pytest.raises(StateError, match="no circuit node"):
        ic_lines({"time": 1e-9, "v(vdd)": 1.0}, ["vdd"])


def edited(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert old in text
    p = tmp_path / "state.raw"
    p.write_text(text.replace(old, new, count))
    return p


def test_truncated_record_is_refused(tmp_path):
    text = CASE.read_text().splitlines()
    p = tmp_path / "state.raw"
    p.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(StateError, match="values for 51 points"):
        read_state(p)


def test_garbled_value_is_refused(tmp_path):
    p = edited(tmp_path, "\t1.996562401948246e-03", "\t1.99656240194x246e-03")
    with pytest.raises(StateError, match="could not convert"):
        read_state(p)


def test_binary_or_complex_record_is_refused(tmp_path):
    with pytest.raises(StateError, match="not a real ascii record"):
        read_state(edited(tmp_path, "Flags: real", "Flags: complex"))


def test_variable_count_that_disagrees_is_refused(tmp_path):
    with pytest.raises(StateError):
        read_state(edited(tmp_path, "No. Variables: 6", "No. Variables: 5"))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(StateError, match="No such file"):
        read_state(tmp_path / "none.raw")
