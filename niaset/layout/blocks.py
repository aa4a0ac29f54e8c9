from __future__ import annotations

from dataclasses import dataclass, field, replace

from niaset.layout.geometry import LayoutError, Rect, Variant, VariantKey, bounding
from niaset.sizing import Capacitor, Device

ROW = 480  # metal2 track pitch, also the placement grid of every gate contact
COL = 640  # metal3 track pitch

RING_WIDTH = 260  # metal1, as wide as a via1 pad; tap and li are 0.17 um wide on its centre line
RING_CLEAR = 230  # device layers to the ring's inner edge; the n+ and p+ implants must not overlap
# A 3.3 V device's diffusion to the ring's inner edge. Magic writes the thick-oxide marker
# hvi (and hvntm over a native) 0.185 um beyond that diffusion; a tap outside the marker
# must keep 0.18 um from hvi (diff/tap.23) and 0.185 um from hvntm (hvntm.6a); and the
# ring's tap lies 0.045 um further out than the ring's inner edge.
MV_RING_CLEAR = 185 + 185 - (RING_WIDTH // 2 - 85)
WELL_OVER_TAP = 180
BLOCK_GAP = 300
TAP_GAP = 560  # p+ taps of two rings: their implants must be 0.38 um apart
WELL_GAP = 1280  # n-wells that are not merged, on any nets
CAP_CLEAR = 600

VIA1_HALF = 130
VIA1_LONG = 160  # metal overlap of 0.03 um beyond the via1 contact on two opposite sides

# Minimum spacing across fingers and bands, per conducting layer (nm).
SPACING = {"diff": 280, "mvdiff": 300, "poly": 210, "li": 170, "m1": 170}



def ceil_to(value: int, step: int) -> int:
    return -(-value // step) * step


class _Placed:
    """A generated cell at (x, y): its shapes moved there, and its box."""

    def place(self, rect: Rect) -> Rect:
        return rect.moved(self.x, self.y)

    @property
    def box(self) -> Rect:
        return Rect(self.x, self.y, self.x + self.variant.width, self.y + self.variant.height)

    def moved(self, dx: int, dy: int):
        return replace(self, x=self.x + dx, y=self.y + dy)


@dataclass
class Finger(_Placed):
    name: str
    device: str
    variant: Variant  # already mirrored as placed
    x: int
    y: int
    left: str
    right: str
    gate: str
    upsidedown: bool = False
    dummy: bool = False
    sideways: bool = False

    def strips(self) -> tuple[Rect, Rect]:
        left, right = self.variant.strips()
        return self.place(left), self.place(right)

    def gate_pad(self) -> Rect:
        return self.place(self.variant.gate_pad())

    def shapes(self, kind: str) -> list[Rect]:
        return [self.place(r) for r in self.variant.shapes(kind)]



@dataclass
class CapPlaced(_Placed):
    name: str
    variant: Variant
    x: int
    y: int
    top: str
    bottom: str
    sideways: bool = False


@dataclass
class Block:
    name: str
    kind: str  # "n", "p" or "cap"
    fingers: list[Finger] = field(default_factory=list)
    caps: list[CapPlaced] = field(default_factory=list)
    ring: Rect | None = None  # outer edge of the tap ring
    ring_net: str = ""
    well: Rect | None = None
    ties: list[Rect] = field(default_factory=list)  # metal1 from supply strips to the ring
    tied: set = field(default_factory=set)  # (finger name, side) already joined to the ring
    box: Rect = Rect(0, 0, 0, 0)
    axis: bool = False
    quad_rows: list = field(default_factory=list)
    slack_taken: int = 0  # how far the ring stands out beyond RING_CLEAR to clear a 3.3 V marker

    def moved(self, dx: int, dy: int) -> "Block":
        return Block(self.name, self.kind, [f.moved(dx, dy) for f in self.fingers],
                     [c.moved(dx, dy) for c in self.caps],
                     self.ring.moved(dx, dy) if self.ring else None, self.ring_net,
                     self.well.moved(dx, dy) if self.well else None,
                     [t.moved(dx, dy) for t in self.ties], set(self.tied),
                     self.box.moved(dx, dy), self.axis, self.quad_rows, self.slack_taken)


# DEVICE NORMALISATION
@dataclass(frozen=True)
class Dev(Device):
    @property
    def key(self) -> VariantKey:
        return VariantKey(self.model, float(self.w), float(self.l))


@dataclass(frozen=True)
class Cap(Capacitor):
    @property
    def key(self) -> VariantKey:
        return VariantKey(self.model, float(self.w), float(self.l))


def _field(item, name, default=None):
    if isinstance(item, dict):
        return item.get(name, default)
    return getattr(item, name, default)


def normalise(sizing) -> tuple[str, list[str], list[Dev], list[Cap]]:
    """Devices and capacitors of a sizing dict or Sizing object."""
    devices = []
    for item in _field(sizing, "devices", ()):
        devices.append(Dev(_field(item, "name"), _field(item, "model"), _field(item, "d"),
                           _field(item, "g"), _field(item, "s"), _field(item, "b"),
                           float(_field(item, "w")), float(_field(item, "l")),
                           int(_field(item, "fingers", 1)),
                           _field(item, "group") or _field(item, "name")))
    caps = []
    for item in _field(sizing, "capacitors", ()):
        count = int(_field(item, "fingers", 1) or 1)
        if count != 1:
            raise LayoutError(f"capacitor {_field(item, 'name')}: only one unit per capacitor is drawn")
        caps.append(Cap(_field(item, "name"), _field(item, "model"), _field(item, "top"),
                        _field(item, "bottom"), float(_field(item, "w")), float(_field(item, "l")),
                        count, _field(item, "group") or "caps"))
    return _field(sizing, "cell"), list(_field(sizing, "ports", ())), devices, caps



# SPACING HELPERS
def layer_gap(lower: list[tuple[str, Rect]], upper: list[tuple[str, Rect]], axis: str) -> int:
    """How far ``upper`` must move (right for x, up for y) to clear ``lower``."""
    need = -10**9
    for kind, rule in SPACING.items():
        a = [r for k, r in lower if k == kind]
        b = [r for k, r in upper if k == kind]
        if not a or not b:
            continue
        if axis == "x":
            need = max(need, max(r.x1 for r in a) + rule - min(r.x0 for r in b))
        else:
            need = max(need, max(r.y1 for r in a) + rule - min(r.y0 for r in b))
    return need


def strip_offsets(variant: Variant) -> list[int]:
    """Track offsets from the gate contact at which a via fits on the strips."""
    gate = variant.gate_pad()
    strip = variant.strips()[0]
    step = -ROW if gate.cy > strip.cy else ROW
    found = []
    for k in range(1, 64):
        y = gate.cy + k * step
        if strip.y0 <= y - VIA1_LONG and y + VIA1_LONG <= strip.y1:
            found.append(k * step)
        elif (step < 0 and y + VIA1_LONG < strip.y0) or (step > 0 and y - VIA1_LONG > strip.y1):
            break
    return found


def extension(variant: Variant) -> tuple[int, Rect] | None:
    """A track beyond the diffusion for the right strip of a short finger, and the metal1 to it.

    With one track across both strips, the two vias of a finger and those of its
    neighbours crowd one track; the extra track lets them alternate.
    """
    offsets = strip_offsets(variant)
    if len(offsets) >= 2:
        return None
    gate = variant.gate_pad()
    strip = variant.strips()[1]
    step = -ROW if gate.cy > strip.cy else ROW
    last = offsets[-1] if offsets else 0
    offset = last + step
    y = gate.cy + offset
    if step < 0:
        metal = Rect(strip.x0, y - VIA1_LONG, strip.x1, strip.y0 + 10)
    else:
        metal = Rect(strip.x0, strip.y1 - 10, strip.x1, y + VIA1_LONG)
    return offset, metal


def finger_layers(finger: Finger) -> list[tuple[str, Rect]]:
    found = []
    for kind in SPACING:
        found += [(kind, r) for r in finger.shapes(kind)]
    # the via pads drawn on the strips stick out of the generated metal
    for strip in finger.strips():
        found.append(("m1", strip.grown(15)))
    gate = finger.gate_pad()
    found.append(("m1", Rect(gate.cx - VIA1_LONG, gate.cy - VIA1_HALF,
                             gate.cx + VIA1_LONG, gate.cy + VIA1_HALF)))
    reach = extension(finger.variant)
    if reach is not None:
        found.append(("m1", finger.place(reach[1]).grown(50)))
    return found


def content_box(fingers: list[Finger]) -> Rect:
    return bounding([r for f in fingers for _, r in finger_layers(f)])


# BANDS
_PITCH: dict[tuple, int] = {}


def _solo(variant: Variant) -> Finger:
    pad = variant.gate_pad()
    return Finger("", "", variant, 0, -pad.cy, "", "", "")


def pitch(left: Variant, right: Variant) -> int:
    """x offset of a finger right of another, both gate contacts on one track."""
    key = (id(left), id(right))
    if key not in _PITCH:
        _PITCH[key] = layer_gap(finger_layers(_solo(left)), finger_layers(_solo(right)), "x")
    return _PITCH[key]


def band_row(fingers: list[Finger], gate_y: int) -> list[Finger]:
    """Line fingers up left to right, every gate contact centred on gate_y."""
    x = 0
    for index, finger in enumerate(fingers):
        if index:
            x += pitch(fingers[index - 1].variant, finger.variant)
        finger.x = x
        finger.y = gate_y - finger.variant.gate_pad().cy
    return fingers



def flipped(finger: Finger) -> Finger:
    """The same finger upside down: gate contact at the bottom."""
    return Finger(finger.name, finger.device, finger.variant.mirrored(False, True), 0, 0, finger.left,
                  finger.right, finger.gate, not finger.upsidedown, finger.dummy, finger.sideways)



# QUAD

def centroid_offsets(rows: list[list[str]]) -> dict[str, tuple[float, float]]:
    """Each device's finger centroid, in slot units from the quad's centre."""
    found: dict[str, list[tuple[float, float]]] = {}
    height = len(rows)
    for r, row in enumerate(rows):
        for i, name in enumerate(row):
            found.setdefault(name, []).append((i - (len(row) - 1) / 2, r - (height - 1) / 2))
    return {n: (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
            for n, pts in found.items()}


def finger_centroids(block: "Block") -> dict[str, tuple[float, float]]:
    """Each device's finger centroid in nm, relative to the middle of all its fingers' gates."""
    points: dict[str, list[tuple[int, int]]] = {}
    for finger in block.fingers:
        if finger.dummy:
            continue
        gate = finger.place(bounding(finger.variant.rects("nmoslvt", "nmos", "pmos", "pmoslvt")))
        points.setdefault(finger.device, []).append((gate.cx, gate.cy))
    every = [p for pts in points.values() for p in pts]
    cx = (min(p[0] for p in every) + max(p[0] for p in every)) / 2
    cy = (min(p[1] for p in every) + max(p[1] for p in every)) / 2
    return {name: (sum(p[0] for p in pts) / len(pts) - cx, sum(p[1] for p in pts) / len(pts) - cy)
            for name, pts in points.items()}


# GROUP BLOCKS

def add_ties(block: Block, bands: list[list[Finger]], inner: Rect) -> None:
    """Join strips on the ring's net straight to the ring where nothing lies between."""
    for index, band in enumerate(bands):
        down = index == 0 and not band[0].upsidedown
        up = index == len(bands) - 1 and band[0].upsidedown
        for finger in band:
            for side, strip, net in (("left", finger.strips()[0], finger.left),
                                     ("right", finger.strips()[1], finger.right)):
                if net != block.ring_net:
                    continue
                if down:
                    block.ties.append(Rect(strip.x0, inner.y0, strip.x1, strip.y0 + 10))
                    block.tied.add((finger.name, side))
                elif up:
                    block.ties.append(Rect(strip.x0, strip.y1 - 10, strip.x1, inner.y1))
                    block.tied.add((finger.name, side))
        ordered = sorted(band, key=lambda f: f.x)
        first, last = ordered[0], ordered[-1]
        strip = first.strips()[0]
        if first.left == block.ring_net and (first.name, "left") not in block.tied:
            block.ties.append(Rect(inner.x0, strip.y0, strip.x0 + 10, strip.y1))
            block.tied.add((first.name, "left"))
        strip = last.strips()[1]
        if last.right == block.ring_net and (last.name, "right") not in block.tied:
            block.ties.append(Rect(strip.x1 - 10, strip.y0, inner.x1, strip.y1))
            block.tied.add((last.name, "right"))



# FLOORPLAN
@dataclass
class Plan:
    cell: str
    ports: list[str]
    blocks: list[Block]
    outer: Rect  # outer edge of the outer ring
    ring_net: str
    rows: int  # metal2 tracks, y = k * ROW
    columns: list[int]
    quad_rows: list[list[str]] = field(default_factory=list)
    spread: int = 0

    @property
    def area_um2(self) -> float:
        return self.outer.width * self.outer.height / 1e6



def gap_between(a, b) -> int:
    if a.kind == "cap" or b.kind == "cap":
        return CAP_CLEAR
    if a.kind == "p" and b.kind == "p":
        # n-wells closer than this must be merged, whatever their nets
        return WELL_GAP
    if a.kind == "n" and b.kind == "n":
        return TAP_GAP
    return BLOCK_GAP


