"""Pin access of a LEF abstract, judged against the kit's technology LEF."""
from __future__ import annotations

import bisect
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from niaset import NiasetError, kit
from niaset.layout.geometry import Rect

TECH_LEF = Path("libs.ref") / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
MARGIN = 5000  # nm of free plane around the cell, wider than any clearance of the kit


class PinError(NiasetError):
    """A LEF or technology LEF that cannot be read."""


# TECHNOLOGY
@dataclass
class Layer:
    name: str
    width: int  # nm
    spacing: list[tuple[int, int]]  # (width from, spacing), nm, by rising width

    def space_to(self, width: int) -> int:
        """Spacing of a minimum wire to a shape of this width."""
        found = self.spacing[0][1]
        for start, value in self.spacing:
            if width >= start:
                found = value
        return found


@dataclass
class Tech:
    layers: list[Layer]  # routing layers, bottom up
    pads: dict[tuple[str, str], list[tuple[Rect, Rect]]] = field(default_factory=dict)  # via pads

    def names(self) -> list[str]:
        return [layer.name for layer in self.layers]

    def layer(self, name: str) -> Layer:
        for layer in self.layers:
            if layer.name == name:
                return layer
        raise PinError(f"layer {name} is not a routing layer of the kit")


def _numbers(words: list[str], count: int, where: str) -> list[int]:
    if len(words) != count:
        raise PinError(f"{where}: {' '.join(words)!r} does not hold {count} numbers")
    return [_nm(w, where) for w in words]


def _nm(text: str, where: str) -> int:
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise PinError(f"{where}: {text!r} is not a number") from None


def _statements(text: str) -> list[list[str]]:
    """Words of every statement, comments dropped; a statement ends at ';' or at a line end."""
    found = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        for part in line.split(";"):
            words = part.split()
            if words:
                found.append(words)
    return found


# blocks of a technology LEF that hold nothing read here
BLOCKS = ("VIARULE", "SITE", "UNITS", "PROPERTYDEFINITIONS", "NONDEFAULTRULE", "MACRO")


def read_tech(path: Path | None = None) -> Tech:
    """Routing layers and default via pads of the kit's technology LEF."""
    path = path if path is not None else kit.kit_root() / TECH_LEF
    if not Path(path).is_file():
        raise PinError(f"technology LEF {path} not found")
    layers: list[Layer] = []
    kinds: dict[str, str] = {}
    pads: dict[tuple[str, str], list[tuple[Rect, Rect]]] = {}
    current: dict | None = None
    via: dict | None = None
    in_table = False
    skip = ""
    for words in _statements(Path(path).read_text()):
        head = words[0]
        if skip:
            if words == ["END", skip]:
                skip = ""
            continue
        if current is None and via is None and head in BLOCKS:
            skip = head if head in ("UNITS", "PROPERTYDEFINITIONS") else words[1]
        elif head == "LAYER" and current is None and via is None and len(words) == 2:
            current = {"name": words[1], "type": "", "width": None, "spacing": []}
        elif current is not None:
            if head == "END" and words[1:] == [current["name"]]:
                kinds[current["name"]] = current["type"]
                if current["type"] == "ROUTING":
                    if current["width"] is None or not current["spacing"]:
                        raise PinError(f"{path}: layer {current['name']} has no width or spacing")
                    layers.append(Layer(current["name"], current["width"], sorted(current["spacing"])))
                current, in_table = None, False
            elif head == "TYPE":
                current["type"] = words[1]
            elif head == "WIDTH" and not in_table and len(words) == 2:
                current["width"] = _nm(words[1], current["name"])
            elif head == "SPACING" and len(words) == 2:
                current["spacing"].append((0, _nm(words[1], current["name"])))
            elif head == "SPACINGTABLE":
                in_table = True
            elif in_table and head == "WIDTH":
                current["spacing"].append(tuple(_numbers(words[1:], 2, current["name"])))
            elif in_table and head != "PARALLELRUNLENGTH":
                in_table = False
        elif head == "VIA" and len(words) >= 3 and words[2] == "DEFAULT":
            via = {"name": words[1], "layer": None, "rects": {}}
        elif via is not None:
            if head == "END" and words[1:] == [via["name"]]:
                metals = [name for name in via["rects"] if kinds.get(name) == "ROUTING"]
                if len(metals) == 2:
                    order = [layer.name for layer in layers]
                    low, high = sorted(metals, key=order.index)
                    pair = (via["rects"][low], via["rects"][high])
                    if pair not in pads.setdefault((low, high), []):
                        pads[(low, high)].append(pair)
                via = None
            elif head == "LAYER":
                via["layer"] = words[1]
            elif head == "RECT":
                via["rects"][via["layer"]] = Rect(*_numbers(words[1:], 4, via["name"]))
    if not layers:
        raise PinError(f"{path}: no routing layer found")
    return Tech(layers, pads)


# ABSTRACT
@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: dict[str, list[tuple[str, Rect]]]
    obstructions: list[tuple[str, Rect]]


SKIPPED = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "CLASS", "FOREIGN",
           "SYMMETRY", "SITE", "DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
           "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA", "ANTENNAMODEL", "PROPERTY"}


def read_lef(path: Path, cell: str) -> Macro:
    """The macro CELL of a LEF file: its size, pin shapes and obstructions, in nm."""
    path = Path(path)
    if not path.is_file():
        raise PinError(f"LEF {path} not found")
    macro: Macro | None = None
    pin: str | None = None
    layer: str | None = None
    other = ""
    section = "top"  # top, other, macro, pin, port or obs
    origin = (0, 0)
    for number, words in enumerate(_statements(path.read_text()), start=1):
        head = words[0]
        where = f"{path} statement {number}"
        if section == "other":
            if words == ["END", other]:
                section = "top"
        elif section == "top" and head == "MACRO" and len(words) == 2:
            if words[1] == cell:
                macro, section = Macro(cell, 0, 0, {}, []), "macro"
            else:
                other, section = words[1], "other"
        elif head == "END":
            if section == "port":
                section, layer = "pin", None
            elif section == "pin" and words[1:] == [pin]:
                section, pin = "macro", None
            elif section == "obs":
                section, layer = "macro", None
            elif section == "macro" and words[1:] == [cell]:
                section = "top"
            elif section == "top" and words[1:] == ["LIBRARY"]:
                pass
            else:
                raise PinError(f"{where}: unexpected {' '.join(words)}")
        elif section == "macro" and head == "SIZE" and len(words) == 4 and words[2] == "BY":
            macro.width, macro.height = _nm(words[1], where), _nm(words[3], where)
        elif section == "macro" and head == "ORIGIN" and len(words) == 3:
            origin = (_nm(words[1], where), _nm(words[2], where))
        elif section == "macro" and head == "PIN" and len(words) == 2:
            section, pin = "pin", words[1]
            macro.pins.setdefault(pin, [])
        elif section == "macro" and head == "OBS":
            section = "obs"
        elif section == "pin" and head == "PORT":
            section = "port"
        elif section in ("port", "obs") and head == "LAYER":
            layer = words[1]
        elif section in ("port", "obs") and head == "RECT" and len(words) == 5 and layer:
            x0, y0, x1, y1 = _numbers(words[1:], 4, where)
            rect = Rect(min(x0, x1) + origin[0], min(y0, y1) + origin[1],
                        max(x0, x1) + origin[0], max(y0, y1) + origin[1])
            if section == "port":
                macro.pins[pin].append((layer, rect))
            else:
                macro.obstructions.append((layer, rect))
        elif head in SKIPPED and section in ("top", "macro", "pin"):
            pass
        else:
            raise PinError(f"{where}: cannot read {' '.join(words)!r} in {section}")
    if macro is None:
        raise PinError(f"{path}: no macro {cell}")
    if section != "top":
        raise PinError(f"{path}: macro {cell} is not closed")
    if macro.width <= 0 or macro.height <= 0:
        raise PinError(f"{path}: macro {cell} has no size")
    return macro


# CHECKS
@dataclass
class PinReport:
    pin: str
    problems: list[str]


def _grown(rect: Rect, dx: int, dy: int) -> Rect:
    return Rect(rect.x0 - dx, rect.y0 - dy, rect.x1 + dx, rect.y1 + dy)


class _Grid:
    """The plane cut at every edge of the shapes it is given, so that each cell of the grid
    lies wholly inside or wholly outside each of them."""

    def __init__(self, rects: list[Rect]) -> None:
        self.xs = sorted({v for r in rects for v in (r.x0, r.x1)})
        self.ys = sorted({v for r in rects for v in (r.y0, r.y1)})
        self.nx, self.ny = len(self.xs) - 1, len(self.ys) - 1

    def span(self, rect: Rect) -> tuple[range, range]:
        return (range(bisect.bisect_left(self.xs, rect.x0), bisect.bisect_left(self.xs, rect.x1)),
                range(bisect.bisect_left(self.ys, rect.y0), bisect.bisect_left(self.ys, rect.y1)))

    def mark(self, rects: list[Rect]) -> list[int]:
        """Each column of cells as a bit mask over the rows: set where a rect covers the cell."""
        marked = [0] * self.nx
        for rect in rects:
            columns, rows = self.span(rect)
            if not rows:
                continue
            bits = ((1 << len(rows)) - 1) << rows.start
            for i in columns:
                marked[i] |= bits
        return marked


def pin_reports(macro: Macro, tech: Tech) -> list[PinReport]:
    """Each pin's problems: a shape narrower than its layer's minimum width, or no way for a
    minimum-width wire, kept at the minimum spacing from every obstruction and every other
    pin, to reach it from outside the cell on the kit's routing layers."""
    reports = []
    for name in macro.pins:
        problems = []
        shapes = macro.pins[name]
        if not shapes:
            problems.append("no shape")
        for layer_name, rect in shapes:
            try:
                layer = tech.layer(layer_name)
            except PinError as exc:
                problems.append(str(exc))
                continue
            narrow = min(rect.width, rect.height)
            if narrow < layer.width:
                problems.append(f"{layer_name} shape at ({rect.x0 / 1000:.3f}, {rect.y0 / 1000:.3f}) is "
                                f"{narrow / 1000:.3f} um wide, under the minimum {layer.width / 1000:.3f} um")
        if shapes and all(layer_name in tech.names() for layer_name, _ in shapes) \
                and not _reachable(macro, tech, name):
            problems.append("no wire can reach it from outside the cell")
        reports.append(PinReport(name, problems))
    return reports


def _reachable(macro: Macro, tech: Tech, name: str) -> bool:
    cell = Rect(0, 0, macro.width, macro.height)
    plane = _grown(cell, MARGIN, MARGIN)
    names = tech.names()
    blocking: dict[str, list[Rect]] = {n: [] for n in names}
    for layer_name, rect in macro.obstructions:
        if layer_name in blocking:
            blocking[layer_name].append(rect)
    for other, shapes in macro.pins.items():
        if other != name:
            for layer_name, rect in shapes:
                if layer_name in blocking:
                    blocking[layer_name].append(rect)
    own = {n: [r for layer_name, r in macro.pins[name] if layer_name == n] for n in names}

    # where the centre of a wire may run, and where a via may sit, on each layer
    wire_blocks = {}
    via_blocks: dict[tuple[str, str], list[tuple[list[Rect], list[Rect]]]] = {}
    for layer in tech.layers:
        half = layer.width // 2
        wire_blocks[layer.name] = [_grown(r, layer.space_to(min(r.width, r.height)) + half,
                                          layer.space_to(min(r.width, r.height)) + half)
                                   for r in blocking[layer.name]]
    for (low, high), variants in tech.pads.items():
        for pad_low, pad_high in variants:
            sides = []
            for layer_name, pad in ((low, pad_low), (high, pad_high)):
                layer = tech.layer(layer_name)
                sides.append([Rect(r.x0 - layer.space_to(min(r.width, r.height)) - pad.x1,
                                   r.y0 - layer.space_to(min(r.width, r.height)) - pad.y1,
                                   r.x1 + layer.space_to(min(r.width, r.height)) - pad.x0,
                                   r.y1 + layer.space_to(min(r.width, r.height)) - pad.y0)
                              for r in blocking[layer_name]])
            via_blocks.setdefault((low, high), []).append((sides[0], sides[1]))

    everything = [plane, cell] + [r for n in names for r in wire_blocks[n] + own[n]]
    everything += [r for sides in via_blocks.values() for pair in sides for part in pair for r in part]
    grid = _Grid([Rect(max(r.x0, plane.x0), max(r.y0, plane.y0), min(r.x1, plane.x1), min(r.y1, plane.y1))
                  for r in everything if r.x0 < plane.x1 and r.x1 > plane.x0 and r.y0 < plane.y1
                  and r.y1 > plane.y0])
    blocked = {n: grid.mark(wire_blocks[n]) for n in names}
    vias = {}
    for (low, high), sides in via_blocks.items():
        allowed = [0] * grid.nx
        for low_rects, high_rects in sides:
            low_blocked, high_blocked = grid.mark(low_rects), grid.mark(high_rects)
            for i in range(grid.nx):
                allowed[i] |= ~(low_blocked[i] | high_blocked[i])
        vias[(names.index(low), names.index(high))] = allowed
    inside_x, inside_y = grid.span(cell)

    seen = set()
    queue: deque[tuple[int, int, int]] = deque()
    for level, n in enumerate(names):
        for rect in own[n]:
            columns, rows = grid.span(rect)
            for i in columns:
                for j in rows:
                    if not blocked[n][i] >> j & 1 and (level, i, j) not in seen:
                        seen.add((level, i, j))
                        queue.append((level, i, j))
    while queue:
        level, i, j = queue.popleft()
        if i not in inside_x or j not in inside_y:
            return True
        steps = [(level, i + 1, j), (level, i - 1, j), (level, i, j + 1), (level, i, j - 1)]
        for other in (level - 1, level + 1):
            pair = (min(level, other), max(level, other))
            if pair in vias and vias[pair][i] >> j & 1:
                steps.append((other, i, j))
        for step in steps:
            other, x, y = step
            if step in seen or not (0 <= x < grid.nx and 0 <= y < grid.ny):
                continue
            if blocked[names[other]][x] >> y & 1:
                continue
            seen.add(step)
            queue.append(step)
    return False


def check_lef(path: Path, cell: str, tech_path: Path | None = None) -> list[PinReport]:
    return pin_reports(read_lef(path, cell), read_tech(tech_path))
