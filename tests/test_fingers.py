"""Joining an extracted netlist's parallel fingers. That w=1 m=4 mult=4 simulates as four
w=1 instances, in current and in mismatch spread, is tests/test_netlist.py's case."""
from __future__ import annotations

import pytest

from conftest import CASES
from niaset import fingers

SMALL = CASES / "fingers_small.spice"


def _devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_three_fingers_become_one_device():
    text, count, devices = fingers.merge(SMALL.read_text())
    assert (count, devices) == (5, 3)
    lines = _devices(text)
    assert lines[0] == ("X0 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 "
                        "w=1 l=0.15 m=3 mult=3")
    # a different L is another device, and the capacitor is no MOSFET
    assert any(line.startswith("X5 ") and line.endswith("l=0.5 m=1 mult=1") for line in lines)
    assert "X4 D VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3" in lines
    assert "C0 D VSS 1.2f" in text
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)


def test_fingers_in_either_order_of_drain_and_source():
    a = SMALL.read_text().replace("X1 S G D VSS", "X1 D G S VSS")
    b = SMALL.read_text()
    assert fingers.merge(a)[1:] == fingers.merge(b)[1:] == (5, 3)


def test_unequal_junctions_take_their_mean():
    text = SMALL.read_text().replace("X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29",
                                     "X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.59")
    line = _devices(fingers.merge(text)[0])[0]
    assert "ad=0.39 " in line and line.endswith("m=3 mult=3")


@pytest.mark.parametrize("old, new, message", [
    ("X3 D S VDD VDD", "X3 D S VDD", "has 3 nets"),
    ("l=0.35", "l=0.35 junk", "cannot read 'junk'"),
    ("X3 D S VDD VDD sky130_fd_pr__pfet_01v8_lvt ad", "X3 D S VDD VDD sky130_fd_pr__pfet_01v8_lvt m=2 ad",
     "already a multiple device"),
    (" w=1 l=0.35", " l=0.35", "has no w"),
    (".ends", ".ends\n.subckt other A\n.ends", "expected one subcircuit, found 2"),
    ("C0 D VSS 1.2f", "+ C0 D VSS 1.2f", "continuation lines"),
])
def test_garbled_netlists_fail(old, new, message):
    text = SMALL.read_text().replace(old, new, 1)
    assert text != SMALL.read_text()
    with pytest.raises(fingers.FingersError, match=message):
        fingers.merge(text)


def test_netlist_without_mosfet_fails():
    with pytest.raises(fingers.FingersError, match="no MOSFET"):
        fingers.merge(".subckt c A B\nC0 A B 1f\n.ends\n")


def test_cli_writes_and_counts(tmp_path, capsys):
    out = tmp_path / "sub" / "merged.spice"
    assert fingers.main([str(SMALL), str(out)]) == 0
    assert "5 fingers joined into 3 devices" in capsys.readouterr().out
    assert out.read_text().count("m=3 mult=3") == 1
    assert fingers.main([str(tmp_path / "none.spice"), str(out)]) == 1
    assert "not found" in capsys.readouterr().err
