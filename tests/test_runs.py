"""Command-bench runs: printed values, failed runs, and decks turned into the corner's."""

import pytest

from tiltproof.runs import BenchError, printed, run, signoff_deck

DECK = """* bench
.lib /kit/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/ind_q10.spice
.param vdd=1.8
.param t_hand=3u
Vdd vdd 0 {vdd}
.end
"""


def test_printed_value_and_missing_value():
    log = "Circuit: x\nnf_db = 3.1833e+00\nnf_db[1] = 9\n"
    assert printed(log, "noise", "nf_db") == pytest.approx(3.1833)
    with pytest.raises(BenchError, match="no line 'nf_db = number'"):
        printed("nf_db = \nother = 2\n", "noise", "nf_db")
    with pytest.raises(BenchError):
        printed("nf_db = nan-ish\n", "noise", "nf_db")


def test_failed_run_is_an_error(tmp_path):
    deck = "* broken deck\nV1 a 0 1\nR1 a 0 nosuchvalue\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice failed"):
        run(deck, "broken", str(tmp_path))


def test_deck_gets_the_corner_header_and_netlist():
    out = signoff_deck(DECK, "b.sp", "/run/h.spice", "/run/n.spice", "/root", ["cgm_ref", "ds_bias"],
                       {"t_hand": "4e-06"}).splitlines()
    assert out[1] == ".include /run/h.spice"
    assert out[2] == ".include /run/n.spice"
    assert out[3] == ".include /root/cells/ind_q10.spice"
    assert ".param t_hand=4e-06" in out
    assert not any("vdd=" in line for line in out)
    assert "Vdd vdd 0 {vdd}" in out


@pytest.mark.parametrize("text, params, what", [
    (DECK.replace(".lib /kit/sky130.lib.spice tt\n", ""), {}, "no .lib line"),
    (DECK.replace("cells/cgm_ref", "cells/other").replace("cells/ds_bias", "cells/other2"), {}, "includes none"),
    (DECK, {"tramp": "1e-3"}, "sets no parameter tramp"),
])
def test_deck_faults_are_errors(text, params, what):
    with pytest.raises(BenchError, match=what):
        signoff_deck(text, "b.sp", "/h", "/n", "/root", ["cgm_ref", "ds_bias"], params)
