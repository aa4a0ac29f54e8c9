"""Wiring capacitance of each net in an extracted netlist, and how matched pairs compare.

    python3 -m niaset.netcap build/extracted/comparator.spice --pair GINP:GINN --pair DX:DY

A net's figure is the sum of every extracted capacitor with one end on it and the
other end elsewhere (to ground or to another net). Pieces of one net that resistance
extraction splits apart (NET__1, NET__2, ...) count as the net, and a capacitor between
two pieces of one net counts for nothing. Names are compared without case, since Magic
writes inner nets in lower case. Device capacitances (gates, junctions, the MIM
capacitors themselves) are in the models, not in these lines.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from niaset import NiasetError

_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk])?f?$", re.I)
_SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6}


class NetcapError(NiasetError):
    """The netlist cannot be read, or a net asked for is not in it."""


def parse_value(text: str) -> float:
    match = _VALUE.match(text.strip())
    if not match:
        raise NetcapError(f"cannot read the capacitance {text!r}")
    unit = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * _SCALE[unit]


def net_of(node: str) -> str:
    return node.split("__", 1)[0].upper()


def net_caps(text: str) -> dict[str, float]:
    """Farads on each net (upper-case names); ground is '0'."""
    totals: dict[str, float] = {}
    found = 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) < 4:
            raise NetcapError(f"line {number}: a capacitor needs two nodes and a value: {line!r}")
        a, b = net_of(words[1]), net_of(words[2])
        value = parse_value(words[3])
        if value < 0:
            raise NetcapError(f"line {number}: negative capacitance {words[3]}")
        found += 1
        if a == b:
            continue
        for net in (a, b):
            totals[net] = totals.get(net, 0.0) + value
    if not found:
        raise NetcapError("the netlist holds no capacitor")
    return totals


def pair_report(totals: dict[str, float], pairs: list[tuple[str, str]]) -> list[tuple[str, str, float, float, float]]:
    """(a, b, C_a, C_b, difference in % of the larger) for each pair."""
    rows = []
    for a, b in pairs:
        for net in (a, b):
            if net.upper() not in totals:
                raise NetcapError(f"net {net} has no extracted capacitance in the netlist")
        ca, cb = totals[a.upper()], totals[b.upper()]
        larger = max(ca, cb)
        rows.append((a, b, ca, cb, 100.0 * abs(ca - cb) / larger if larger else 0.0))
    return rows


def _pair(text: str) -> tuple[str, str]:
    parts = text.split(":")
    if len(parts) != 2 or not all(parts):
        raise argparse.ArgumentTypeError(f"a pair is A:B, not {text!r}")
    return parts[0], parts[1]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m niaset.netcap", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--pair", type=_pair, action="append", default=[], help="A:B, a matched pair")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise NetcapError(f"{args.netlist} not found")
        totals = net_caps(args.netlist.read_text())
        rows = pair_report(totals, args.pair)
    except NetcapError as exc:
        print(f"netcap: error: {exc}", file=sys.stderr)
        return 1
    # every capacitor was counted at both of its ends
    wiring = sum(totals.values()) / 2
    print(f"wiring_fF = {wiring * 1e15:.2f}")
    for a, b, ca, cb, diff in rows:
        print(f"{a} = {ca * 1e15:.3f} fF, {b} = {cb * 1e15:.3f} fF, difference {diff:.2f} %")
    return 0


if __name__ == "__main__":  # pragma: no cover
    sys.exit(main())
