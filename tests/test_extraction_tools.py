"""Reads of an extraction with wire resistance: a net's resistance from its port and its DC drops."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import drops  # noqa: E402
import resistance  # noqa: E402

# vss: port, a mesh node, two terminals; a resistor to another net that must not count
NETLIST = """* x, extracted by Magic
.subckt x vss so
Rw0 vss vss__label1xn1 2.0
Rw1 vss__label1xn1 vss__label1xt1 3.0
Rw2 vss__label1xn1 vss__label1xt2 6.0
Rw3 vss__label1xt2 vss__label1xt1 6.0
Rw4 so__a_1_2t0 vss__label1xt1 1.0
X0 so__a_1_2t0 g vss__label1xt1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_network_resistance_both_terminals():
    lines = NETLIST.splitlines()
    res = resistance.net_resistors(lines, "vss")
    assert len(res) == 4                               # Rw4 joins another net
    r = resistance.resistances(res, "vss", ["vss__label1xt1", "vss__label1xt2"])
    # t1 and t2: 3 || (6 + 6) = 2.4 from n1 to t1; 6 || (6 + 3) = 3.6 from n1 to t2; plus 2 to the port
    assert r["vss__label1xt1"] == pytest.approx(4.4)
    assert r["vss__label1xt2"] == pytest.approx(5.6)
    assert r["vss__label1xt2"] > r["vss__label1xt1"]


def test_network_resistance_port_missing_fails(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(NETLIST.replace("Rw0 vss ", "Rw0 vss__label1xn9 "))
    with pytest.raises(SystemExit):
        resistance.main([str(path), "vss"])


def test_drops_against_pin_and_ground():
    log = "v(xdut.vss__label1xn1) = 1.000000e-03\nxdut.vss__label1xt1 = 4.0e-03\nvdd = 1.8\n" \
          "xdut.vdd__label0xt3 = 1.7950e+00\n"
    values = drops.read_values(log)
    assert drops.drops(values, "xdut", "vss", "0") == (pytest.approx(1e-3), pytest.approx(4e-3), 2)
    lo, hi, n = drops.drops(values, "xdut", "vdd", "vdd")
    assert (lo, hi, n) == (pytest.approx(-5e-3), pytest.approx(-5e-3), 1)


def test_drops_missing_pin_or_net_fails():
    values = drops.read_values("xdut.vss__n1 = 0.001\n")
    with pytest.raises(ValueError):
        drops.drops(values, "xdut", "vss", "vss_pin")
    with pytest.raises(ValueError):
        drops.drops(values, "xdut", "vdd", "0")


def test_op_deck_replaces_the_control_block():
    deck = "* b\nR1 a 0 1\n.control\nset num_threads=1\ntran 1n 1u\n.endc\n.end\n"
    out = drops.op_deck(deck)
    assert "tran" not in out and out.count(".control") == 1 and "print all" in out
