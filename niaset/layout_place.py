from __future__ import annotations

import math
from dataclasses import dataclass, field

from niaset.layout_geometry import GRID, LayoutError, Rect, Variant, VariantKey, bounding
from niaset.sizing import Device

ROW = 480  # metal2 track pitch, also the placement grid of every gate contact
COL = 640  # metal3 track pitch

RING_WIDTH = 260  # metal1, as wide as a via1 pad; tap and li are 0.17 um wide on its centre line
RING_CLEAR = 230  # device layers to the ring's inner edge; the n+ and p+ implants must not overlap
WELL_OVER_TAP = 180
BLOCK_GAP = 300
TAP_GAP = 560  # p+ taps of two rings: their implants must be 0.38 um apart
WELL_GAP = 1280  # n-wells that are not merged, on any nets
CAP_GAP = 1140  # capm to foreign metal3 is 1.34 um and the plate overhangs capm by 0.2 um
CAP_FACING_GAP = 400  # plates whose bottom contacts face each other
CAP_CLEAR = 600
CAP_ACCESS = 600  # beside the top plates, where their metal4 leads leave
PACK_ORDERS = 6  # sort orders of the blocks tried at every width
SPREAD_STEP = 240  # widening of every gap for each retry of a floorplan that would not route

VIA1_HALF = 130
VIA1_LONG = 160  # metal overlap of 0.03 um beyond the via1 contact on two opposite sides

# Minimum spacing across fingers and bands, per conducting layer (nm).
SPACING = {"diff": 280, "poly": 210, "li": 170, "m1": 170}

QUAD_GROUP = "quad"
MAIN_CAP_GROUP = "caps"
AXIS_WORDS = ("tail", "pre", "latch", "load")


def ceil_to(value: int, step: int) -> int:
    return -(-value // step) * step


@dataclass
class Finger:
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

    def place(self, rect: Rect) -> Rect:
        return rect.moved(self.x, self.y)

    @property
    def box(self) -> Rect:
        return Rect(self.x, self.y, self.x + self.variant.width, self.y + self.variant.height)

    def strips(self) -> tuple[Rect, Rect]:
        left, right = self.variant.strips()
        return self.place(left), self.place(right)

    def gate_pad(self) -> Rect:
        return self.place(self.variant.gate_pad())

    def shapes(self, kind: str) -> list[Rect]:
        return [self.place(r) for r in self.variant.shapes(kind)]

    def moved(self, dx: int, dy: int) -> "Finger":
        return Finger(self.name, self.device, self.variant, self.x + dx, self.y + dy,
                      self.left, self.right, self.gate, self.upsidedown, self.dummy)


@dataclass
class CapPlaced:
    name: str
    variant: Variant
    x: int
    y: int
    top: str
    bottom: str
    sideways: bool = False

    def place(self, rect: Rect) -> Rect:
        return rect.moved(self.x, self.y)

    @property
    def box(self) -> Rect:
        return Rect(self.x, self.y, self.x + self.variant.width, self.y + self.variant.height)

    def moved(self, dx: int, dy: int) -> "CapPlaced":
        return CapPlaced(self.name, self.variant, self.x + dx, self.y + dy, self.top, self.bottom,
                         self.sideways)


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

    def moved(self, dx: int, dy: int) -> "Block":
        return Block(self.name, self.kind, [f.moved(dx, dy) for f in self.fingers],
                     [c.moved(dx, dy) for c in self.caps],
                     self.ring.moved(dx, dy) if self.ring else None, self.ring_net,
                     self.well.moved(dx, dy) if self.well else None,
                     [t.moved(dx, dy) for t in self.ties], set(self.tied),
                     self.box.moved(dx, dy), self.axis, self.quad_rows)


# DEVICE NORMALISATION
@dataclass(frozen=True)
class Dev(Device):
    @property
    def key(self) -> VariantKey:
        return VariantKey(self.model, float(self.w), float(self.l))


@dataclass(frozen=True)
class Cap:
    name: str
    model: str
    top: str
    bottom: str
    w: float
    l: float  # noqa: E741
    group: str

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
                        _field(item, "group") or "caps"))
    return _field(sizing, "cell"), list(_field(sizing, "ports", ())), devices, caps


def variant_keys(devices: list[Dev], caps: list[Cap]) -> list[VariantKey]:
    keys = {d.key for d in devices} | {c.key for c in caps}
    return sorted(keys, key=lambda k: (k.model, k.w, k.l))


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


def band_width(fingers: list[Finger]) -> int:
    if not fingers:
        return 0
    x = 0
    for a, b in zip(fingers, fingers[1:]):
        x += pitch(a.variant, b.variant)
    return x + fingers[-1].variant.width


def make_finger(dev: Dev, index: int, variants: dict, flip: bool = False,
                dummy: bool = False) -> Finger:
    left, right = (dev.s, dev.d) if not flip else (dev.d, dev.s)
    name = f"{dev.name}_{index}" if not dummy else dev.name
    return Finger(name, dev.name, variants[dev.key], 0, 0, left, right, dev.g, False, dummy)


def flipped(finger: Finger) -> Finger:
    """The same finger upside down: gate contact at the bottom."""
    base = finger.variant if not finger.upsidedown else finger.variant.mirrored(False, True)
    return Finger(finger.name, finger.device, base.mirrored(False, True), 0, 0, finger.left,
                  finger.right, finger.gate, not finger.upsidedown, finger.dummy)


def fresh(finger: Finger) -> Finger:
    return Finger(finger.name, finger.device, finger.variant, 0, 0, finger.left, finger.right,
                  finger.gate, finger.upsidedown, finger.dummy)


# QUAD
def quad_rows(names: list[str], fingers: int) -> tuple[list[str], list[str]]:
    """Two rows of a common-centroid quad, each device with fingers/2 per row.

    With an even count per row both rows are mirror images about the centre,
    the second with the devices exchanged pairwise; otherwise the second row
    is the first reversed, which puts every centroid on the centre as well.
    """
    if len(names) != 4:
        raise LayoutError(f"the quad must hold four devices, it holds {len(names)}")
    if fingers % 2:
        raise LayoutError("the quad's devices need an even number of fingers")
    a, b, c, d = names
    per_row = fingers // 2
    if per_row % 2 == 0:
        row1: list[str] = []
        for _ in range(per_row // 2):
            row1 += [a, b, c, d, d, c, b, a]
        swap = {a: c, b: d, c: a, d: b}
        return row1, [swap[n] for n in row1]
    row1 = [a, b, c, d] * per_row
    return row1, list(reversed(row1))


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


# PAIRS
def pairs_of(devices: list[Dev]) -> tuple[list[tuple[Dev, Dev]], list[Dev]]:
    """Devices of equal size whose names differ in exactly one character."""
    left = list(devices)
    pairs = []
    singles = []
    while left:
        first = left.pop(0)
        match = None
        for other in left:
            if (other.key, other.fingers) != (first.key, first.fingers):
                continue
            if len(other.name) != len(first.name):
                continue
            if sum(p != q for p, q in zip(first.name, other.name)) == 1:
                match = other
                break
        if match:
            left.remove(match)
            pairs.append((first, match))
        else:
            singles.append(first)
    return pairs, singles


# GROUP BLOCKS
def block_from_bands(name: str, kind: str, bands: list[list[Finger]], ring_net: str) -> Block:
    """Stack bands on the track grid, centre them, and close a ring around them."""
    placed: list[list[Finger]] = []
    gate_row = 0
    for band in bands:
        row = band_row([fresh(f) for f in band], gate_row * ROW)
        if placed:
            below = [layer for f in placed[-1] for layer in finger_layers(f)]
            above = [layer for f in row for layer in finger_layers(f)]
            rows_up = max(0, math.ceil(layer_gap(below, above, "y") / ROW))
            gate_row += rows_up
            for f in row:
                f.y += rows_up * ROW
        placed.append(row)
    boxes = [content_box(row) for row in placed]
    left = min(b.x0 for b in boxes)
    full = max(b.x1 for b in boxes) - left
    for row, box in zip(placed, boxes):
        shift = (full - box.width) // 2 // GRID * GRID - (box.x0 - left)
        for f in row:
            f.x += shift
    fingers = [f for row in placed for f in row]
    inner = content_box(fingers).grown(RING_CLEAR)
    ring = inner.grown(RING_WIDTH)
    block = Block(name, kind, fingers, ring=ring, ring_net=ring_net)
    block.well = ring.grown(WELL_OVER_TAP) if kind == "p" else None
    block.box = block.well if block.well else ring
    add_ties(block, placed, inner)
    return block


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


def polarity(devices: list[Dev], group: str) -> str:
    kinds = {"p" if d.model.startswith("pfet") else "n" for d in devices}
    if len(kinds) != 1:
        raise LayoutError(f"group {group} mixes nMOS and pMOS devices; give each its own group")
    return kinds.pop()


def _stack(bands: list[list[Finger]]) -> list[list[Finger]]:
    bands = [b for b in bands if b]
    if len(bands) >= 2:
        bands[-1] = [flipped(f) for f in bands[-1]]
    return bands


def generic_block(name: str, devices: list[Dev], variants: dict, ring_net: str, kind: str,
                  count: int) -> Block:
    fingers = [make_finger(dev, i, variants, flip=bool(i % 2))
               for dev in devices for i in range(dev.fingers)]
    total = band_width(fingers)
    bands: list[list[Finger]] = [[]]
    for finger in fingers:
        if bands[-1] and len(bands) < count and band_width(bands[-1] + [finger]) > total / count + 200:
            bands.append([])
        bands[-1].append(finger)
    return block_from_bands(name, kind, _stack(bands), ring_net)


def symmetric_block(name: str, devices: list[Dev], variants: dict, ring_net: str, kind: str,
                    count: int) -> Block:
    """Pairs mirrored about the block's centre, unpaired devices in the middle.

    Pair fingers and single fingers are dealt to the bands widest first, each
    to the band that is narrowest so far, and every band is mirrored on its own.
    """
    pairs, singles = pairs_of(devices)
    units: list[tuple[int, int, list[Finger]]] = []
    for order, (first, second) in enumerate(pairs):
        for i in range(first.fingers):
            twin = [make_finger(first, i, variants, flip=bool(i % 2)),
                    make_finger(second, i, variants, flip=not i % 2)]
            units.append((2 * variants[first.key].width, order, twin))
    for order, dev in enumerate(singles, start=len(pairs)):
        for i in range(dev.fingers):
            finger = make_finger(dev, i, variants, flip=bool(i % 2))
            units.append((variants[dev.key].width, order, [finger]))
    loads = [0] * count
    dealt: list[list[tuple[int, list[Finger]]]] = [[] for _ in range(count)]
    for width, order, unit in sorted(units, key=lambda u: (-u[0], u[1])):
        band = loads.index(min(loads))
        loads[band] += width
        dealt[band].append((order, unit))
    bands = []
    for items in dealt:
        items.sort(key=lambda item: item[0])
        left = [unit[0] for _, unit in items if len(unit) == 2]
        right = [unit[1] for _, unit in items if len(unit) == 2]
        middle = [unit[0] for _, unit in items if len(unit) == 1]
        bands.append(list(reversed(left)) + middle + right)
    block = block_from_bands(name, kind, _stack(bands), ring_net)
    block.axis = True
    return block


def quad_block(devices: list[Dev], variants: dict, ring_net: str) -> Block:
    # W may differ, so that a deliberately narrowed input device can still be drawn
    if len({(d.model, d.l, d.fingers) for d in devices}) != 1:
        raise LayoutError("the quad's four devices must share model, L and finger count")
    if polarity(devices, QUAD_GROUP) != "n":
        raise LayoutError("the quad is drawn for nMOS devices only")
    by_name = {d.name: d for d in devices}
    rows = quad_rows([d.name for d in devices], devices[0].fingers)
    widest = max(devices, key=lambda d: d.w)
    dummy = Dev("DUMMY", widest.model, ring_net, ring_net, ring_net, ring_net,
                widest.w, widest.l, 1, QUAD_GROUP)
    bands = []
    for r, row in enumerate(rows):
        count: dict[str, int] = {}
        band = [make_finger(dummy, 0, variants, dummy=True)]
        band[0].name = f"DUMMY_{r}_L"
        for i, dev_name in enumerate(row):
            count[dev_name] = count.get(dev_name, 0) + 1
            finger = make_finger(by_name[dev_name], 0, variants, flip=i >= len(row) / 2)
            finger.name = f"{dev_name}_{r}_{count[dev_name]}"
            band.append(finger)
        end = make_finger(dummy, 0, variants, dummy=True)
        end.name = f"DUMMY_{r}_R"
        band.append(end)
        bands.append(band)
    block = block_from_bands(QUAD_GROUP, "n", _stack(bands), ring_net)
    block.axis = True
    block.quad_rows = [list(rows[0]), list(rows[1])]
    return block


def cap_block(name: str, caps: list[Cap], variants: dict, columns: int = 2,
              access: int = CAP_ACCESS) -> Block:
    """Capacitors in columns of two; bottom contacts face each other in the middle."""
    count = len(caps)
    columns = min(columns, count)
    rows = math.ceil(count / columns)
    order = list(caps)
    if count == 4 and columns == 2:
        # the pairs that are compared sit on the diagonals
        order = [caps[0], caps[1], caps[3], caps[2]]
    width = max(variants[c.key].width for c in caps)
    height = max(variants[c.key].height for c in caps)
    placed = []
    for index, cap in enumerate(order):
        r, c = divmod(index, columns)
        variant = variants[cap.key]
        sideways = c % 2 == 1
        if sideways:
            variant = variant.mirrored(True, False)
        pair_x = (c // 2) * (2 * width + CAP_FACING_GAP + CAP_GAP)
        x = pair_x + (width + CAP_FACING_GAP if sideways else width - variant.width)
        y = (rows - 1 - r) * (height + CAP_GAP)
        placed.append(CapPlaced(cap.name, variant, x, y, cap.top, cap.bottom, sideways))
    block = Block(name, "cap", caps=placed)
    box = bounding([c.box for c in placed])
    # room on both sides for the metal4 leads of the top plates down to metal3
    block.box = Rect(box.x0 - access, box.y0, box.x1 + access, box.y1)
    return block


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


def supply_nets(devices: list[Dev]) -> tuple[str, dict[str, str]]:
    """The substrate net, and each pMOS group's well net."""
    n_bodies = {d.b for d in devices if d.model.startswith("nfet")}
    if len(n_bodies) > 1:
        raise LayoutError(f"nMOS bodies on several nets ({', '.join(sorted(n_bodies))}); "
                          "only one substrate net can be drawn")
    substrate = n_bodies.pop() if n_bodies else "VSS"
    wells: dict[str, str] = {}
    for dev in devices:
        if dev.model.startswith("pfet") and wells.setdefault(dev.group, dev.b) != dev.b:
            raise LayoutError(f"group {dev.group} holds pMOS devices with different bodies")
    return substrate, wells


def block_options(devices: list[Dev], caps: list[Cap], variants: dict,
                  spread: int = 0) -> tuple[list[list[Block]], str]:
    """Every group as a few blocks of different aspect, narrowest last."""
    substrate, wells = supply_nets(devices)
    groups: dict[str, list[Dev]] = {}
    for dev in devices:
        groups.setdefault(dev.group, []).append(dev)
    options = []
    for name, members in groups.items():
        kind = polarity(members, name)
        net = substrate if kind == "n" else wells[name]
        fingers = sum(d.fingers for d in members)
        if name == QUAD_GROUP:
            shapes = [quad_block(members, variants, net)]
        elif any(word in name.lower() for word in AXIS_WORDS) and pairs_of(members)[0]:
            shapes = [symmetric_block(name, members, variants, net, kind, n)
                      for n in range(1, min(4, fingers) + 1)]
        else:
            shapes = [generic_block(name, members, variants, net, kind, n)
                      for n in range(1, min(6, fingers) + 1)]
        options.append(_distinct(shapes))
    cap_groups: dict[str, list[Cap]] = {}
    for cap in caps:
        cap_groups.setdefault(cap.group, []).append(cap)
    for name, members in cap_groups.items():
        access = CAP_ACCESS + spread * SPREAD_STEP
        shapes = [cap_block(name, members, variants, n, access) for n in sorted({1, 2, len(members)})]
        for block in shapes:
            block.axis = name == MAIN_CAP_GROUP
        if name == MAIN_CAP_GROUP:
            shapes = [cap_block(name, members, variants, 2, access)]
            shapes[0].axis = True
        options.append(_distinct(shapes))
    return options, substrate


def _distinct(shapes: list[Block]) -> list[Block]:
    seen = {}
    for block in shapes:
        seen.setdefault((block.box.width, block.box.height), block)
    return sorted(seen.values(), key=lambda b: -b.box.width)


def gap_between(a, b, spread: int = 0) -> int:
    if a.kind == "cap" or b.kind == "cap":
        return CAP_CLEAR + spread * SPREAD_STEP
    if a.kind == "p" and b.kind == "p":
        # n-wells closer than this must be merged, whatever their nets
        return WELL_GAP + spread * SPREAD_STEP
    if a.kind == "n" and b.kind == "n":
        return TAP_GAP + spread * SPREAD_STEP
    return BLOCK_GAP + spread * SPREAD_STEP


def plan_layout(sizing, variants: dict, width_um: float | None = None, spread: int = 0) -> Plan:
    """The floorplan of least area; every gap is widened by spread times SPREAD_STEP."""
    cell, ports, devices, caps = normalise(sizing)
    if not devices and not caps:
        raise LayoutError("the sizing holds no devices")
    missing = [k.label() for k in variant_keys(devices, caps) if k not in variants]
    if missing:
        raise LayoutError(f"no generated cell for {', '.join(missing)}")
    options, substrate = block_options(devices, caps, variants, spread)
    widest_axis = max((min(o.box.width for o in opts) for opts in options if opts[0].axis), default=0)
    start = max(widest_axis, 8000)
    widths = [int(width_um * 1000)] if width_um else list(range(start, start + 16001, 960))
    best = None
    for width in widths:
        for order in range(PACK_ORDERS):
            blocks = _pack(options, width, order, spread)
            if blocks is None:
                continue
            plan = _close(cell, ports, _separate(blocks, spread), substrate)
            if best is None or plan.area_um2 < best.area_um2:
                best = plan
    if best is None:
        raise LayoutError("no floorplan holds the blocks")
    return best


def _pick(options: list[Block], room: int) -> Block | None:
    fitting = [b for b in options if b.box.width <= room]
    if not fitting:
        return None
    return min(fitting, key=lambda b: (b.box.height, b.box.width))


@dataclass
class _Spot:
    """A block's box at a trial position, without moving its fingers."""

    block: Block
    box: Rect
    kind: str
    dx: int
    dy: int


def _spot(block: Block, x: int, top: int) -> _Spot:
    """The box of a block started at x and ended below top, on the track grid."""
    dy = (top - block.box.height) - block.box.y0
    dy = -ceil_to(-dy, ROW)  # down to the grid so gate contacts stay on tracks
    dx = (x - block.box.x0) // GRID * GRID
    return _Spot(block, block.box.moved(dx, dy), block.kind, dx, dy)


def _pack(options: list[list[Block]], width: int, order: int = 0, spread: int = 0) -> list[Block] | None:
    """Axis blocks stacked on the centre line, then every other block as high and as far
    left as it goes (bottom-left fill from the top)."""
    axis = sorted([opts for opts in options if opts[0].axis], key=_axis_rank)
    others = [opts for opts in options if not opts[0].axis]
    keys = [lambda o: -min(b.box.width * b.box.height for b in o),
            lambda o: -min(b.box.height for b in o),
            lambda o: -min(b.box.width for b in o),
            lambda o: -max(b.box.height for b in o),
            lambda o: -max(b.box.width for b in o),
            lambda o: (o[0].kind, -min(b.box.width * b.box.height for b in o))]
    others.sort(key=keys[order % len(keys)])
    placed: list[_Spot] = []
    top = 0
    for opts in axis:
        centre = _pick(opts, width)
        if centre is None:
            return None
        spot = _spot(centre, (width - centre.box.width) // 2, top)
        while any(_too_close(b, spot, spread) for b in placed):
            spot = _Spot(spot.block, spot.box.moved(0, -ROW), spot.kind, spot.dx, spot.dy - ROW)
        placed.append(spot)
        top = spot.box.y0
    for opts in others:
        best = None
        for option in opts:
            if option.box.width > width:
                continue
            xs = {0, width - option.box.width}
            tops = {0}
            for b in placed:
                gap = gap_between(b, option, spread)
                xs.add(b.box.x1 + gap)
                xs.add(b.box.x0 - gap - option.box.width)
                tops.add(b.box.y0 - gap)
            lowest = min(b.box.y0 for b in placed)
            for x in xs:
                if x < 0 or x + option.box.width > width:
                    continue
                for y_top in sorted(tops, reverse=True):
                    spot = _spot(option, x, y_top)
                    if spot.box.y1 > 0 or any(_too_close(b, spot, spread) for b in placed):
                        continue
                    score = (-min(spot.box.y0, lowest), -spot.box.y1, x)
                    if best is None or score < best[0]:
                        best = (score, spot)
                    break
        if best is None:
            return None
        placed.append(best[1])
    return [spot.block.moved(spot.dx, spot.dy) for spot in placed]


def _axis_rank(opts: list[Block]) -> tuple:
    block = opts[0]
    name = block.name.lower()
    if block.kind == "cap":
        return (0, name)
    if block.name == QUAD_GROUP:
        return (1, name)
    for i, word in enumerate(AXIS_WORDS):
        if word in name:
            return (2 + i, name)
    return (9, name)


def _separate(blocks: list[Block], spread: int = 0) -> list[Block]:
    """Push blocks down until every pair keeps its gap; fingers stay on the track grid."""
    result: list[Block] = []
    for block in sorted(blocks, key=lambda b: -b.box.y1):
        moved = block
        for _ in range(400):
            if not any(_too_close(b, moved, spread) for b in result):
                break
            moved = moved.moved(0, -ROW)
        else:
            raise LayoutError(f"block {block.name} cannot be placed")
        result.append(moved)
    return result


def _too_close(a, b, spread: int = 0) -> bool:
    gap = gap_between(a, b, spread)
    ab, bb = a.box, b.box
    return (ab.x0 - gap < bb.x1 and bb.x0 < ab.x1 + gap
            and ab.y0 - gap < bb.y1 and bb.y0 < ab.y1 + gap)


OUTER_CLEAR = 300


def _close(cell, ports, blocks: list[Block], substrate: str) -> Plan:
    def clear(block: Block) -> int:
        return TAP_GAP if block.kind == "n" else OUTER_CLEAR

    x0 = min(b.box.x0 - clear(b) for b in blocks) - RING_WIDTH
    y0 = min(b.box.y0 - clear(b) for b in blocks) - RING_WIDTH
    x1 = max(b.box.x1 + clear(b) for b in blocks) + RING_WIDTH
    y1 = max(b.box.y1 + clear(b) for b in blocks) + RING_WIDTH
    dy = ceil_to(-y0, ROW)
    blocks = [b.moved(-x0, dy) for b in blocks]
    outer = Rect(0, 0, x1 - x0, y1 + dy)
    rows = outer.y1 // ROW + 1
    columns = list(range(COL, outer.x1 - COL // 2, COL))
    plan = Plan(cell, ports, blocks, outer, substrate, rows, columns)
    quad = [b for b in blocks if b.name == QUAD_GROUP]
    if quad:
        plan.quad_rows = quad[0].quad_rows
    return plan
