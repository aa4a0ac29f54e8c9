from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from niaset import NiasetError

GRID = 5  # nm, Magic's internal unit for sky130A


class LayoutError(NiasetError):
    """The layout cannot be planned, drawn or checked."""


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, by: int) -> "Rect":
        return Rect(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other: "Rect") -> bool:
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0


def bounding(rects) -> Rect:
    rects = list(rects)
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


@dataclass(frozen=True)
class VariantKey:
    model: str  # short name, nfet_01v8 ... cap_mim_m3_1
    w: float
    l: float  # noqa: E741

    @property
    def is_cap(self) -> bool:
        return self.model.startswith("cap_")

    @property
    def is_pmos(self) -> bool:
        return self.model.startswith("pfet")

    def gencell_args(self) -> str:
        if self.is_cap:
            return f"w {self.w:g} l {self.l:g}"
        return f"w {self.w:g} l {self.l:g} nf 1 m 1 guard 0 topc 1 botc 0"

    def label(self) -> str:
        return f"{self.model} w={self.w:g} l={self.l:g}"


@dataclass(eq=False)
class Variant:
    """One generated cell; rects are relative to its bounding box's lower left."""

    key: VariantKey
    width: int
    height: int
    layers: dict[str, list[Rect]] = field(default_factory=dict)

    def rects(self, *names: str) -> list[Rect]:
        found: list[Rect] = []
        for name in names:
            found.extend(self.layers.get(name, []))
        return found

    def shapes(self, kind: str) -> list[Rect]:
        """Bounding boxes of the touching groups of one conducting layer."""
        cache = self.__dict__.setdefault("_shapes", {})
        if kind not in cache:
            cache[kind] = merge_touching(self.rects(*CONDUCTORS[kind]))
        return cache[kind]

    def mirrored(self, sideways: bool, upsidedown: bool) -> "Variant":
        cache = self.__dict__.setdefault("_mirrored", {})
        if (sideways, upsidedown) not in cache:
            cache[(sideways, upsidedown)] = self._mirror(sideways, upsidedown)
        return cache[(sideways, upsidedown)]

    def _mirror(self, sideways: bool, upsidedown: bool) -> "Variant":
        def flip(rect: Rect) -> Rect:
            x0, x1, y0, y1 = rect.x0, rect.x1, rect.y0, rect.y1
            if sideways:
                x0, x1 = self.width - x1, self.width - x0
            if upsidedown:
                y0, y1 = self.height - y1, self.height - y0
            return Rect(x0, y0, x1, y1)

        return Variant(self.key, self.width, self.height,
                       {name: [flip(r) for r in rects] for name, rects in self.layers.items()})

    # MOS TERMINALS
    def strips(self) -> tuple[Rect, Rect]:
        """Left and right source/drain metal1 strips."""
        diff = self.diff()
        strips = sorted((r for r in self.shapes("m1") if r.y0 <= diff.cy <= r.y1),
                        key=lambda r: r.x0)
        strips = [s for s in strips if s.height >= diff.height - 2 * GRID]
        if len(strips) != 2:
            raise LayoutError(f"{self.key.label()}: expected two source/drain strips, "
                              f"found {len(strips)}")
        return strips[0], strips[1]

    def gate_pad(self) -> Rect:
        diff = self.diff()
        pads = [r for r in self.shapes("m1") if r.y0 >= diff.y1 or r.y1 <= diff.y0]
        if len(pads) != 1:
            raise LayoutError(f"{self.key.label()}: expected one gate contact, found {len(pads)}")
        return pads[0]

    def diff(self) -> Rect:
        return bounding(self.shapes("diff"))

    # MIM TERMINALS
    def capm(self) -> Rect:
        return bounding(self.rects("mimcap", "mimcapcontact"))

    def plate(self) -> Rect:
        return bounding(self.shapes("m3"))

    def top_plate(self) -> Rect:
        capm = self.capm()
        return bounding([r for r in self.shapes("m4") if r.overlaps(capm)])

    def bottom_contact(self) -> Rect:
        """The via3 strip that brings the bottom plate up to metal4."""
        return bounding(self.rects("via3"))

    def to_json(self) -> dict:
        return {"model": self.key.model, "w": self.key.w, "l": self.key.l,
                "width": self.width, "height": self.height,
                "layers": {k: [[r.x0, r.y0, r.x1, r.y1] for r in v] for k, v in self.layers.items()}}

    @staticmethod
    def from_json(data: dict) -> "Variant":
        key = VariantKey(data["model"], float(data["w"]), float(data["l"]))
        layers = {k: [Rect(*r) for r in v] for k, v in data["layers"].items()}
        return Variant(key, int(data["width"]), int(data["height"]), layers)


# Magic's contact types carry the layers they join.
CONDUCTORS = {
    "diff": ("ndiff", "pdiff", "ndiffc", "pdiffc", "mvndiff", "mvndiffc"),
    "mvdiff": ("mvndiff", "mvndiffc"),
    "poly": ("poly", "polycont", "nmos", "pmos", "nmoslvt", "pmoslvt", "nnmos"),
    "li": ("locali", "ndiffc", "pdiffc", "mvndiffc", "polycont", "viali"),
    "m1": ("metal1", "viali"),
    "m3": ("metal3", "via3"),
    "m4": ("metal4", "via3", "mimcapcontact"),
}


def merge_touching(rects: list[Rect]) -> list[Rect]:
    groups: list[Rect] = []
    for rect in rects:
        merged = rect
        keep = []
        for group in groups:
            if (merged.x0 <= group.x1 and group.x0 <= merged.x1
                    and merged.y0 <= group.y1 and group.y0 <= merged.y1):
                merged = merged.union(group)
            else:
                keep.append(group)
        groups = keep + [merged]
    changed = True
    while changed:
        changed = False
        for i in range(len(groups)):
            for j in range(i + 1, len(groups)):
                a, b = groups[i], groups[j]
                if a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1:
                    groups[i] = a.union(b)
                    del groups[j]
                    changed = True
                    break
            if changed:
                break
    return groups


# MAG FILE READING
_USE = re.compile(r"^use\s+(\S+)\s+(\S+)")
_BOX = re.compile(r"^box\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)")


def _unit(text: str) -> int:
    match = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.M)
    if not match:
        return 10
    return 10 * int(match.group(1)) // int(match.group(2))


def read_mag_rects(path: Path) -> dict[str, list[Rect]]:
    text = path.read_text()
    unit = _unit(text)
    layers: dict[str, list[Rect]] = {}
    layer = None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line.strip("<> ").strip()
            continue
        if line.startswith("rect ") and layer not in (None, "checkpaint", "labels", "properties"):
            x0, y0, x1, y1 = (int(v) * unit for v in line.split()[1:5])
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return layers


def read_uses(path: Path) -> dict[str, tuple[str, Rect]]:
    """Instance name -> (cell name, the cell's box in its own coordinates)."""
    text = path.read_text()
    unit = _unit(text)
    uses: dict[str, tuple[str, Rect]] = {}
    current = None
    for line in text.splitlines():
        match = _USE.match(line)
        if match:
            current = (match.group(1), match.group(2))
            continue
        match = _BOX.match(line)
        if match and current:
            x0, y0, x1, y1 = (int(v) * unit for v in match.groups())
            uses[current[1]] = (current[0], Rect(x0, y0, x1, y1))
            current = None
    return uses


def probe_script(keys: list[VariantKey], cell: str = "probe") -> str:
    lines = ["drc off", f"load {cell} -silent", "cellname delete (UNNAMED)"]
    for index, key in enumerate(keys):
        lines.append(f"box {index * 40}um 0um {index * 40}um 0um")
        lines.append(f"magic::gencell sky130::sky130_fd_pr__{key.model} v{index} {key.gencell_args()}")
    lines += ["writeall force", "puts stdout PROBE-DONE", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def read_probe(folder: Path, keys: list[VariantKey], cell: str = "probe") -> dict[VariantKey, Variant]:
    uses = read_uses(folder / f"{cell}.mag")
    found: dict[VariantKey, Variant] = {}
    for index, key in enumerate(keys):
        if f"v{index}" not in uses:
            raise LayoutError(f"the device generator drew nothing for {key.label()}")
        name, box = uses[f"v{index}"]
        layers = read_mag_rects(folder / f"{name}.mag")
        moved = {layer: [r.moved(-box.x0, -box.y0) for r in rects] for layer, rects in layers.items()}
        found[key] = Variant(key, box.width, box.height, moved)
    return found


def save_variants(variants: dict[VariantKey, Variant], path: Path) -> None:
    path.write_text(json.dumps([v.to_json() for v in variants.values()], indent=0))


def load_variants(path: Path) -> dict[VariantKey, Variant]:
    return {v.key: v for v in (Variant.from_json(d) for d in json.loads(path.read_text()))}
