"""Wiring capacitance per net, against totals worked out line by line from tests/cases/netcap_small.spice."""
from __future__ import annotations

import pytest

from conftest import CASES
from niaset import netcap

SMALL = CASES / "netcap_small.spice"


def test_totals_by_hand():
    totals = netcap.net_caps(SMALL.read_text())
    # A: 2 f to VSS, 0.5 f to B, 1 f to ground (as lower-case a); the 9 f between its own pieces counts nothing
    assert totals["A"] == pytest.approx(3.5e-15)
    # B: 1.5 f to VSS, 0.5 f to A, 0.25 f to x1_n through its piece B__3
    assert totals["B"] == pytest.approx(2.25e-15)
    assert totals["X1_N"] == pytest.approx(0.25e-15)


def test_pair_difference_in_either_order():
    totals = {"A": 3.5e-15, "B": 2.25e-15}
    (_, _, ca, cb, diff), = netcap.pair_report(totals, [("A", "B")])
    assert (ca, cb) == (3.5e-15, 2.25e-15)
    assert diff == pytest.approx(100 * 1.25 / 3.5)
    (_, _, _, _, swapped), = netcap.pair_report(totals, [("B", "A")])
    assert swapped == pytest.approx(diff)


def test_cli_prints_wiring_and_pairs(capsys):
    assert netcap.main([str(SMALL), "--pair", "A:B"]) == 0
    out = capsys.readouterr().out
    # 2 + 1.5 + 0.5 + 0.25 + 1 f; the capacitor inside net A is not wiring between nets
    assert "wiring_fF = 5.25" in out
    assert "A = 3.500 fF, B = 2.250 fF, difference 35.71 %" in out


@pytest.mark.parametrize("value, farads", [("2f", 2e-15), ("1.5e-15", 1.5e-15), ("250a", 2.5e-16),
                                           ("0.001p", 1e-15), ("3", 3.0), ("1.2fF", 1.2e-15)])
def test_values_with_and_without_units(value, farads):
    assert netcap.parse_value(value) == pytest.approx(farads)


@pytest.mark.parametrize("text, message", [
    ("C0 A B\n", "two nodes and a value"),
    ("C0 A B twelve\n", "cannot read"),
    ("C0 A B -1f\n", "negative"),
    ("R0 A B 10\n", "no capacitor"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(netcap.NetcapError, match=message):
        netcap.net_caps(text)


def test_missing_file_and_missing_net_fail(tmp_path, capsys):
    assert netcap.main([str(tmp_path / "none.spice")]) == 1
    assert "not found" in capsys.readouterr().err
    assert netcap.main([str(SMALL), "--pair", "A:Q"]) == 1
    assert "net Q has no extracted capacitance" in capsys.readouterr().err


def test_bad_pair_argument_fails():
    with pytest.raises(SystemExit):
        netcap.main([str(SMALL), "--pair", "A"])
