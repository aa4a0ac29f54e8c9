"""Join the parallel fingers of an extracted netlist into one instance each.

    python3 -m niaset.fingers build/extracted/comparator.spice build/extracted/comparator_merged.spice

Magic writes every finger of a device as its own instance. Fingers of one model,
W and L whose gate and body nets are equal and whose drain and source nets are the
same two nets (in either order) are one device drawn in parts, and they become one
line with ``m=N mult=N``, the form the schematic uses and the kit's mismatch model
needs. Every other line, the wiring capacitances among them, is kept as it is, so
the netlist still holds all of Magic's capacitance. Sign-off simulates the result
(``extracted`` in signoff/comparator.toml), which takes about half the time.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from niaset import NiasetError, kit


class FingersError(NiasetError):
    """The netlist cannot be read, or its fingers do not agree."""


SIZE_WORDS = ("ad", "as", "pd", "ps")


def _parse(number: int, line: str) -> tuple[str, list[str], str, dict[str, str]] | None:
    """A MOSFET line as (name, d g s b, model, parameters); None for any other line."""
    words = line.split()
    models = [i for i, word in enumerate(words) if word.lower().startswith(kit.MODEL_PREFIX)]
    if not words or words[0][0] not in "Xx" or len(models) != 1:
        return None
    at = models[0]
    model = words[at]
    if "fet" not in model.lower():
        return None
    nets = words[1:at]
    if len(nets) != 4:
        raise FingersError(f"line {number}: {words[0]} has {len(nets)} nets, a MOSFET has 4")
    params = {}
    for word in words[at + 1:]:
        if "=" not in word:
            raise FingersError(f"line {number}: cannot read {word!r} of {words[0]}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise FingersError(f"line {number}: {words[0]} has no {key}")
    if params.get("m", "1") != "1" or params.get("mult", "1") != "1" or params.get("nf", "1") != "1":
        raise FingersError(f"line {number}: {words[0]} is already a multiple device")
    return words[0], nets, model, params


def merge(text: str) -> tuple[str, int, int]:
    """The netlist with parallel fingers joined; also the counts of fingers and devices."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise FingersError("continuation lines are not read; the extracted netlist has none")
    groups: dict[tuple, list[tuple[str, list[str], dict[str, str]]]] = {}
    kept: list[str] = []
    slot: dict[tuple, int] = {}
    subckts = 0
    for number, line in enumerate(lines, start=1):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            subckts += 1
        parsed = _parse(number, line)
        if parsed is None:
            kept.append(line)
            continue
        name, (d, g, s, b), model, params = parsed
        key = (model, params["w"], params["l"], g, b, frozenset((d, s)))
        if key not in groups:
            groups[key] = []
            slot[key] = len(kept)
            kept.append("")  # the joined line goes where the first finger stood
        groups[key].append((name, [d, g, s, b], params))
    if subckts != 1:
        raise FingersError(f"expected one subcircuit, found {subckts}")
    if not groups:
        raise FingersError("the netlist holds no MOSFET")
    for key, fingers in groups.items():
        name, nets, params = fingers[0]
        sizes = {tuple(p.get(k) for k in SIZE_WORDS) for _, _, p in fingers}
        if len(sizes) != 1:
            # unequal junctions: each finger takes their mean, so that m times it is their sum
            total = {k: sum(float(p.get(k, 0)) for _, _, p in fingers) / len(fingers) for k in SIZE_WORDS}
            params = dict(params, **{k: f"{v:.6g}" for k, v in total.items()})
        count = len(fingers)
        words = [name, *nets, key[0]] + [f"{k}={v}" for k, v in params.items() if k not in ("m", "mult")]
        kept[slot[key]] = " ".join(words + [f"m={count}", f"mult={count}"])
    fingers = sum(len(f) for f in groups.values())
    return "\n".join(kept) + "\n", fingers, len(groups)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m niaset.fingers", description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.source.is_file():
            raise FingersError(f"{args.source} not found")
        text, fingers, devices = merge(args.source.read_text())
    except FingersError as exc:
        print(f"fingers: error: {exc}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"fingers: {fingers} fingers joined into {devices} devices in {args.target}")
    return 0


if __name__ == "__main__":  # pragma: no cover
    sys.exit(main())
