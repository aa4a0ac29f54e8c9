"""Spacing of taps and diffusion to the 3.3 V markers of a layout, which sign-off does not check.

The kit's rules keep diffusion and taps that the thick-oxide marker hvi (75/20) does not
mark 0.18 um from it (diff/tap.23), and p+ taps 0.185 um from the native marker hvntm
(125/20, hvntm.6a). Sign-off's KLayout deck codes neither rule, and Magic's rules hold
only 1.8 V and 3.3 V diffusion of one type apart, not a tap. This check runs the two rules
in KLayout, written as the kit's older deck ``sky130A.lydrc`` writes them in its FEOL part,
on the GDS that Magic wrote. It fails on any place under a limit and on any run that gives
no verdict.

    python3 -m niaset.markers build/comparator/comparator.gds --top comparator
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from niaset import NiasetError

PROG = "markers"
KLAYOUT = "klayout"
FINISHED = "niaset markers deck finished"

# (rule, limit in um, what the deck measures); the deck below names the same rules.
RULES = (
    ("diff/tap.23", 0.18, "hvi to diffusion or tap that it does not mark"),
    ("hvntm.6a", 0.185, "hvntm to a p+ tap that hvi does not mark"),
)

DECK = """
source($input, $top)
report("3.3 V marker spacing", $report)
hvi = input(75, 20)
hvntm = input(125, 20)
diff = input(65, 20)
tap = input(65, 44)
nwell = input(64, 20)
hvi.separation(diff + tap, %(diff/tap.23)s, euclidian).output("diff/tap.23", "hvi to diff or tap that it does not mark")
hvntm.separation(tap.not(nwell).not(hvi), %(hvntm.6a)s, euclidian).output("hvntm.6a", "hvntm to a p+ tap that hvi does not mark")
puts "%(finished)s"
""" % ({name: f"{limit}.um" for name, limit, _ in RULES} | {"finished": FINISHED})

_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_POINT = re.compile(rf"({_NUMBER}),({_NUMBER})")


class MarkerError(NiasetError):
    """A layout or a report that gives no trustworthy verdict."""


@dataclass(frozen=True)
class Violation:
    rule: str
    x: float  # um, centre of the marked pair of edges
    y: float


def _place(value: str) -> tuple[float, float]:
    """Centre of the shapes in one report value, such as 'edge-pair: (x,y;x,y)/(x,y;x,y)'."""
    kind, _, body = value.partition(":")
    if kind.strip() not in ("edge-pair", "edge", "polygon", "box"):
        raise MarkerError(f"the report holds a value of unknown kind: {value!r}")
    points = [(float(x), float(y)) for x, y in _POINT.findall(body.replace(" ", ""))]
    if not points:
        raise MarkerError(f"the report holds a value with no point: {value!r}")
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def read_report(path: Path) -> list[Violation]:
    """Every violation of RULES in a KLayout report; each rule must be declared in it."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise MarkerError(f"the report {path} cannot be read: {exc}") from None
    declared = {(c.findtext("name") or "").strip().strip("'") for c in root.iter("category")}
    missing = [name for name, _, _ in RULES if name not in declared]
    if missing:
        raise MarkerError(f"the report {path} does not declare {', '.join(missing)}: the deck did not run it")
    found = []
    items = root.find("items")
    for item in items.iter("item") if items is not None else ():
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in declared:
            raise MarkerError(f"the report {path} holds an item of undeclared rule {rule!r}")
        values = [v.text or "" for v in item.iter("value")]
        if not values:
            raise MarkerError(f"the report {path} holds an item of {rule} with no shape")
        for value in values:
            found.append(Violation(rule, *_place(value)))
    return found


def check(gds: Path, top: str) -> list[Violation]:
    """Run the deck on one cell of a GDS file and return its violations."""
    gds = Path(gds)
    if not gds.is_file():
        raise MarkerError(f"layout {gds} not found")
    binary = shutil.which(KLAYOUT)
    if binary is None:
        raise MarkerError("KLayout is not installed (no 'klayout' on PATH)")
    with tempfile.TemporaryDirectory() as folder:
        deck, report = Path(folder) / "markers.drc", Path(folder) / "markers.lyrdb"
        deck.write_text(DECK)
        command = [binary, "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"top={top}",
                   "-rd", f"report={report}"]
        proc = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        log = proc.stdout + proc.stderr
        if proc.returncode != 0 or FINISHED not in proc.stdout:
            tail = "\n".join(log.rstrip().splitlines()[-10:])
            raise MarkerError(f"KLayout did not finish the deck on {gds} (exit {proc.returncode}):\n{tail}")
        return read_report(report)


def summary(violations: list[Violation]) -> list[str]:
    lines = []
    for name, limit, what in RULES:
        hits = [v for v in violations if v.rule == name]
        places = ", ".join(f"({v.x:g}, {v.y:g})" for v in hits)
        verdict = "pass" if not hits else "FAIL"
        lines.append(f"{verdict} {name}: {len(hits)} places under {limit} um, {what}" + (f": {places}" if hits else ""))
    return lines


class _Parser(argparse.ArgumentParser):
    def error(self, message: str):  # type: ignore[override]
        self.print_usage(sys.stderr)
        self.exit(1, f"{PROG}: error: {message}\n")


def main(argv: Sequence[str] | None = None) -> int:
    parser = _Parser(prog=PROG, description="Spacing of taps and diffusion to the 3.3 V markers of a GDS layout.")
    parser.add_argument("gds", help="layout, e.g. build/comparator/comparator.gds")
    parser.add_argument("--top", required=True, help="cell to check, e.g. comparator")
    args = parser.parse_args(argv)
    try:
        violations = check(Path(args.gds), args.top)
    except NiasetError as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(summary(violations)))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
