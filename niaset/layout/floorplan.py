"""The comparator's floorplan: one table, read top to bottom, and the mirror rules.

The block's axis is x = 0. Every band of an axis block lists the fingers left
of the axis, left to right; its right half is the mirror image of that list,
with every device replaced by its partner (``partners``). A pair block is drawn
left of the axis and mirrored to the right in the same way. Single blocks are
not mirrored; they hold the clock buffers and the bias, whose nets have no
partner. Capacitors lie over the devices (they sit between metal 3 and metal 4).

Tokens: ``NAME`` is one finger of a device, ``NAME*k`` k of its fingers, and
``NAME/k`` the whole device folded into k fingers of W/k each (LVS adds the
widths of parallel devices of equal L).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from niaset.layout.blocks import (COL, MV_RING_CLEAR, RING_CLEAR, RING_WIDTH, ROW, TAP_GAP, WELL_OVER_TAP,
                                  Block, CapPlaced, Cap, Dev, Finger, Plan, add_ties, band_row,
                                  ceil_to, content_box, finger_layers, flipped, gap_between, layer_gap,
                                  normalise, pitch)
from niaset.layout.geometry import GRID, LayoutError, Rect, VariantKey, bounding

# MIRROR RULES
# Nets that trade places in the mirror image; every other net is its own partner.
NET_PARTNERS = (("INP", "INN"), ("REFP", "REFN"), ("PINP", "PINN"), ("PREFP", "PREFN"),
                ("GINP", "GINN"), ("GREFP", "GREFN"), ("DX", "DY"), ("SA", "SB"), ("TA", "TB"),
                ("CA", "CB"), ("KA1", "KB2"), ("KA2", "KB1"), ("LP", "LN"), ("LPB", "LNB"),
                ("OUTP", "OUTN"))

# The differential pairs whose extracted capacitances are compared (doc/comparator.md).
MATCHED_PAIRS = (("GINP", "GINN"), ("GREFP", "GREFN"), ("DX", "DY"), ("LP", "LN"), ("OUTP", "OUTN"))
# Further pairs routed as mirror images where they find a way, after the matched ones,
# so that the matched nets see the same neighbours on both sides. The clock nets are not
# among them: routed as their own images they left the other nets no way through.
NEIGHBOUR_PAIRS = (("LPB", "LNB"), ("SA", "SB"), ("PINP", "PINN"), ("PREFP", "PREFN"), ("CA", "CB"),
                   ("TA", "TB"), ("KA1", "KB2"), ("KA2", "KB1"))

# FLOORPLAN
# Each block: (name, kind, ring net, bands). Kind is n (p+ ring on the substrate) or
# p (n-well with an n+ ring); bands run bottom to top, each (left half, on the axis).
AXIS_BLOCKS = {
    "latch_p": ("p", "VDD", [(["MLT*4"], []),
                             (["MEQI", "MEQR", "MPX", "MLPP/2"], ["MEQ"])]),
    "natives": ("n", "VSS", [(["MNEQI", "MNEQR", "MNLP"], ["MSHI", "MSHR"])]),
    "quad": ("n", "VSS", [(["DUMMY", "MINP", "MREFN", "MREFP", "MINN"], []),
                          (["DUMMY", "MINN", "MREFP", "MREFN", "MINP"], [])]),
}
# Extra metal2 tracks between the bands of a block, for the nets that leave it there.
CHANNELS = {"quad": 4}
# Drawn left of the axis and mirrored to the right.
PAIR_BLOCKS = {
    "tail": ("n", "VSS", [(["MTA*5"], []), (["MTA*5"], []), (["MTA*5"], []), (["MTA*5"], []),
                          (["MKA", "MSA*2", "MCL1A", "MCH1A", "MCH2A", "MCL2A"], [])]),
    "latch_n": ("n", "VSS", [(["MRLP", "MHP/2"], [])]),
    "reset_p": ("p", "VDD", [(["MRINP/2", "MRREFP/2"], [])]),
    "switch_p": ("p", "VDD", [(["MSPINP", "MSPREFP"], [])]),
    "switch_n": ("n", "VSS", [(["MSNINP", "MSNREFP"], [])]),
    "out_p": ("p", "VDD", [(["XOA2P", "XOA1P"], [])]),
    "out_n": ("n", "VSS", [(["XOA2N", "XOA1N"], [])]),
}
# Not mirrored.
SINGLE_BLOCKS = {
    "clock_p": ("p", "VDD", [(["XC1P/2", "XC2P/2", "XC3P", "XC4P", "XC5P", "XC6P", "XSHP"], [])]),
    "clock_n": ("n", "VSS", [(["XC1N", "XC2N", "XC3N", "XC4N", "XC5N", "XC6N", "XSHN", "MBNS"], [])]),
    "boost_p": ("p", "BS", [(["MBOS", "MCLS", "MBPS"], [])]),
    "bias_p": ("p", "VDD", [(["MGD", "MGU", "MGP/4"], [])]),
    "bias_n": ("n", "VSS", [(["MGB", "MB0"], [])]),
}

# Rows from the top of the block down. Each row holds columns of blocks, every column
# a stack from its top: the axis column, pair columns outward from it, then single
# columns at the left and the right end.
FLOORPLAN = (
    {"axis": ["latch_p"], "pairs": [["reset_p"], ["out_p", "switch_p"]],
     "left": [["clock_p"]], "right": [["bias_p"]]},
    {"axis": ["natives"], "pairs": [["latch_n"], ["switch_n"], ["out_n"]],
     "left": [["clock_n"]], "right": [["bias_n", "boost_p"]]},
    {"axis": ["quad"], "pairs": [["tail"]], "left": [], "right": []},
)

# Capacitors: (names, the block they lie over, columns). A row of names left of
# the axis is mirrored; CGR and CBS are centred on their blocks.
CAP_ARRAY = (["CINP", "CREFP"], "tail_l")  # left column top down; CINN and CREFN mirror them
CAPS_OVER = (("CGR", "bias_p"), ("CBS", "clock_p"))

ROW_GAP = TAP_GAP  # between rows of blocks, before the gap rules of the two kinds
SLACK = 3 * ROW // 2  # beyond the gap rules between blocks: room for the wiring


def _gap(a: Block, b: Block) -> int:
    """A ring pushed out to clear a 3.3 V marker takes that room from the wiring slack, so the
    blocks around it keep their places; the gap rules themselves are always kept."""
    return gap_between(a, b) + SLACK - min(SLACK, max(a.slack_taken, b.slack_taken))
OUTER_CLEAR = 300


# MIRRORING
def partner_map(pairs=NET_PARTNERS) -> dict[str, str]:
    found: dict[str, str] = {}
    for a, b in pairs:
        if a in found or b in found:
            raise LayoutError(f"net {a if a in found else b} has two partners")
        found[a], found[b] = b, a
    return found


def device_partners(devices: list[Dev], nets: dict[str, str]) -> dict[str, str]:
    """Each device's mirror image: the device of the same model and L whose terminals are
    its own with every net replaced by its partner (drain and source may trade places).
    Widths are not compared, so that a deliberately narrowed device is still drawn."""
    def swap(net):
        return nets.get(net, net)

    by_terms: dict[tuple, list[str]] = {}
    for dev in devices:
        by_terms.setdefault((dev.model, dev.l, dev.g, dev.b, frozenset((dev.d, dev.s))), []).append(dev.name)
    found = {}
    for dev in devices:
        key = (dev.model, dev.l, swap(dev.g), swap(dev.b), frozenset((swap(dev.d), swap(dev.s))))
        names = by_terms.get(key, [])
        if len(names) != 1:
            raise LayoutError(f"device {dev.name} has {len(names)} mirror images among the devices")
        found[dev.name] = names[0]
    return found


@dataclass
class Token:
    device: str
    count: int  # fingers drawn
    fold: int  # fingers one device is folded into (1: drawn as sized)


def parse_token(text: str) -> Token:
    if "*" in text:
        name, count = text.split("*")
        return Token(name, int(count), 1)
    if "/" in text:
        name, fold = text.split("/")
        return Token(name, int(fold), int(fold))
    return Token(text, 1, 1)


def finger_key(dev: Dev, fold: int) -> VariantKey:
    return VariantKey(dev.model, round(dev.w / fold, 6), dev.l)


def table_keys(devices: list[Dev]) -> list[VariantKey]:
    """Every generated cell the table needs, devices folded as drawn."""
    by_name = {d.name: d for d in devices}
    keys = set()
    for table in (AXIS_BLOCKS, PAIR_BLOCKS, SINGLE_BLOCKS):
        for _, _, bands in table.values():
            for left, centre in bands:
                for token in map(parse_token, left + centre):
                    if token.device == "DUMMY":
                        continue
                    keys.add(finger_key(by_name[token.device], token.fold))
    return sorted(keys, key=lambda k: (k.model, k.w, k.l))


class _Fingers:
    """Hands out fingers of the sizing's devices and counts what is drawn."""

    def __init__(self, devices: list[Dev], variants: dict, substrate: str):
        self.by_name = {d.name: d for d in devices}
        self.variants = variants
        self.drawn: dict[str, float] = {}
        self.counter: dict[str, int] = {}
        self.substrate = substrate

    def make(self, token: Token, index: int, flip: bool) -> Finger:
        if token.device == "DUMMY":
            quad = self.by_name["MINP"]
            widest = max((self.by_name[n] for n in ("MINP", "MINN", "MREFP", "MREFN")),
                         key=lambda d: d.w)
            variant = self.variants[VariantKey(quad.model, widest.w, widest.l)]
            net = self.substrate
            n = self.counter.get("DUMMY", 0) + 1
            self.counter["DUMMY"] = n
            return Finger(f"DUMMY_{n}", "DUMMY", variant, 0, 0, net, net, net, dummy=True)
        dev = self.by_name.get(token.device)
        if dev is None:
            raise LayoutError(f"the floorplan names {token.device}, which the sizing does not hold")
        variant = self.variants[finger_key(dev, token.fold)]
        n = self.counter.get(dev.name, 0) + 1
        self.counter[dev.name] = n
        # a device's width, drawn: a whole finger counts w, a folded one w/fold
        self.drawn[dev.name] = self.drawn.get(dev.name, 0.0) + 1.0 / token.fold
        left, right = (dev.s, dev.d) if not flip else (dev.d, dev.s)
        return Finger(f"{dev.name}_{n}", dev.name, variant, 0, 0, left, right, dev.g)

    def count_image(self, image: Finger) -> None:
        """Count a mirrored finger, which carries its own device's cell, as drawn."""
        if image.dummy:
            return
        dev = self.by_name[image.device]
        self.drawn[dev.name] = self.drawn.get(dev.name, 0.0) + 1.0 / round(dev.w / image.variant.key.w)

    def check_complete(self) -> None:
        for name, dev in self.by_name.items():
            drawn = self.drawn.get(name, 0.0)
            if abs(drawn - dev.fingers) > 1e-6:
                raise LayoutError(f"the floorplan draws {drawn:g} of the {dev.fingers} fingers of {name}")


def _expand(tokens: list[str]) -> list[Token]:
    found = []
    for token in map(parse_token, tokens):
        found += [Token(token.device, 1, token.fold)] * token.count
    return found


def _mirror_finger(finger: Finger, axis: int, nets: dict[str, str], devices: dict[str, str],
                   name: str, variants: dict | None = None, by_name: dict | None = None) -> Finger:
    """The finger's mirror image about x = axis: the partner device, nets swapped."""
    swap = lambda net: nets.get(net, net)  # noqa: E731
    twin = devices.get(finger.device, finger.device)
    variant = finger.variant
    if variants is not None and twin in (by_name or {}):
        dev, own = by_name[twin], by_name[finger.device]
        fold = round(own.w / finger.variant.key.w)
        variant = variants[finger_key(dev, fold)]
        if finger.upsidedown:
            variant = variant.mirrored(False, True)
    return Finger(name, twin, variant.mirrored(True, False),
                  2 * axis - finger.x - finger.variant.width, finger.y, swap(finger.right),
                  swap(finger.left), swap(finger.gate), finger.upsidedown, finger.dummy,
                  not finger.sideways)


def _band(left: list[str], centre: list[str], pool: _Fingers, nets, partners, mirror: bool) -> list[Finger]:
    """One band's fingers, x relative to the axis at 0 (or starting at 0 when not mirrored)."""
    seen: dict[str, int] = {}
    lefts = []
    for token in _expand(left):
        k = seen.get(token.device, 0)
        seen[token.device] = k + 1
        lefts.append(pool.make(token, k, flip=bool(k % 2)))
    middles = []
    for token in _expand(centre):
        dev = pool.by_name.get(token.device)
        if dev is not None and partners.get(dev.name, dev.name) != dev.name:
            raise LayoutError(f"{dev.name} sits on the axis but is not its own mirror image")
        middles.append(pool.make(token, 0, flip=False))
    if not mirror:
        return band_row(lefts + middles, 0)
    if middles:
        row = band_row(middles, 0)
        box = bounding([f.box for f in row])
        shift = -(box.x0 + box.x1) // 2 // GRID * GRID
        for f in row:
            f.x += shift
        edge = row[0]
    else:
        row, edge = [], None
    # from the axis outward
    placed_left: list[Finger] = []
    for finger in reversed(lefts):
        finger.y = -finger.variant.gate_pad().cy
        if edge is None:
            twin = _mirror_finger(finger, 0, nets, partners, "", pool.variants, pool.by_name)
            gap = pitch(finger.variant, twin.variant)
            finger.x = -ceil_to(gap + finger.variant.width, 2 * GRID) // 2
        else:
            finger.x = edge.x - pitch(finger.variant, edge.variant)
        placed_left.insert(0, finger)
        edge = finger
    rights = []
    for finger in reversed(placed_left):
        rights.append(_mirror_finger(finger, 0, nets, partners, "", pool.variants, pool.by_name))
    # names of mirrored fingers count on from their own device
    for finger in rights:
        if finger.dummy:
            n = pool.counter.get("DUMMY", 0) + 1
            pool.counter["DUMMY"] = n
            finger.name = f"DUMMY_{n}"
        else:
            dev = pool.by_name[finger.device]
            n = pool.counter.get(dev.name, 0) + 1
            pool.counter[dev.name] = n
            pool.count_image(finger)
            finger.name = f"{dev.name}_{n}"
    return placed_left + row + rights


def _stack_bands(name: str, kind: str, ring_net: str, bands: list[list[Finger]],
                 channel: int = 0) -> Block:
    """Stack bands on the track grid (x is kept) and close a ring around them."""
    if len(bands) >= 2:
        bands = bands[:-1] + [[_flip_in_place(f) for f in bands[-1]]]
    gate_row = 0
    placed: list[list[Finger]] = []
    for band in bands:
        for f in band:
            f.y = gate_row * ROW - f.variant.gate_pad().cy
        if placed:
            below = [layer for f in placed[-1] for layer in finger_layers(f)]
            above = [layer for f in band for layer in finger_layers(f)]
            rows_up = max(0, math.ceil(layer_gap(below, above, "y") / ROW)) + channel
            gate_row += rows_up
            for f in band:
                f.y += rows_up * ROW
        placed.append(band)
    fingers = [f for band in placed for f in band]
    inner = content_box(fingers).grown(RING_CLEAR)
    usual = inner
    thick = [r for f in fingers for r in f.shapes("mvdiff")]
    if thick:
        inner = inner.union(bounding(thick).grown(MV_RING_CLEAR))
    ring = inner.grown(RING_WIDTH)
    block = Block(name, kind, fingers, ring=ring, ring_net=ring_net)
    block.slack_taken = max(usual.x0 - inner.x0, inner.x1 - usual.x1, usual.y0 - inner.y0, inner.y1 - usual.y1)
    block.well = ring.grown(WELL_OVER_TAP) if kind == "p" else None
    block.box = block.well if block.well else ring
    add_ties(block, placed, inner)
    return block


def _flip_in_place(finger: Finger) -> Finger:
    turned = flipped(finger)
    turned.x = finger.x
    turned.name = finger.name
    return turned


def _symmetric_box(block: Block) -> None:
    """Make the ring and the well symmetric about x = 0 (mirror rounding)."""
    half = max(-block.ring.x0, block.ring.x1)
    block.ring = Rect(-half, block.ring.y0, half, block.ring.y1)
    if block.well is not None:
        block.well = block.ring.grown(WELL_OVER_TAP)
    block.box = block.well if block.well else block.ring


def mirror_block(block: Block, nets, partners, name: str, variants=None, by_name=None) -> Block:
    fingers = [_mirror_finger(f, 0, nets, partners, f.name, variants, by_name) for f in block.fingers]
    for f, g in zip(block.fingers, fingers):
        dev = partners.get(f.device, f.device)
        g.name = f"{dev}_{f.name.rsplit('_', 1)[1]}" if not f.dummy else f.name + "M"

    def flip(rect: Rect) -> Rect:
        return Rect(-rect.x1, rect.y0, -rect.x0, rect.y1)

    mirrored = Block(name, block.kind, fingers, ring=flip(block.ring), ring_net=block.ring_net,
                     well=flip(block.well) if block.well else None,
                     ties=[flip(t) for t in block.ties], box=flip(block.box), axis=False,
                     slack_taken=block.slack_taken)
    names = {f.name: g.name for f, g in zip(block.fingers, fingers)}
    mirrored.tied = {(names[n], "left" if side == "right" else "right") for n, side in block.tied}
    return mirrored


# COMPOSITION
@dataclass
class Layout:
    plan: Plan
    partners: dict[str, str]  # devices
    nets: dict[str, str]
    axis: int
    blocks: dict[str, Block] = field(default_factory=dict)
    pairs: tuple = MATCHED_PAIRS + NEIGHBOUR_PAIRS


def _build_blocks(devices: list[Dev], variants: dict, substrate: str, nets, partners):
    pool = _Fingers(devices, variants, substrate)
    blocks: dict[str, Block] = {}
    for name, (kind, ring, bands) in AXIS_BLOCKS.items():
        rows = [_band(left, centre, pool, nets, partners, True) for left, centre in bands]
        block = _stack_bands(name, kind, ring, rows, CHANNELS.get(name, 0))
        _symmetric_box(block)
        block.axis = True
        blocks[name] = block
    for name, (kind, ring, bands) in PAIR_BLOCKS.items():
        rows = [_band(left, centre, pool, nets, partners, False) for left, centre in bands]
        left = _stack_bands(name + "_l", kind, ring, rows)
        blocks[name + "_l"] = left
        right = mirror_block(left, nets, partners, name + "_r", pool.variants, pool.by_name)
        for finger in right.fingers:
            pool.count_image(finger)
        blocks[name + "_r"] = right
    for name, (kind, ring, bands) in SINGLE_BLOCKS.items():
        rows = [_band(left, centre, pool, nets, partners, False) for left, centre in bands]
        blocks[name] = _stack_bands(name, kind, ring, rows)
    pool.check_complete()
    return blocks


def compose(sizing, variants: dict) -> Layout:
    cell, ports, devices, caps = normalise(sizing)
    nets = partner_map()
    partners = device_partners(devices, nets)
    substrate = "VSS"
    blocks = _build_blocks(devices, variants, substrate, nets, partners)
    placed: dict[str, Block] = {}
    top = 0
    for row in FLOORPLAN:
        row_blocks: list[Block] = []
        # AXIS COLUMN
        column = _column([blocks[n] for n in row["axis"]], 0, top, centre=True, placed=row_blocks)
        half = max([b.box.x1 for b in column] + [0])
        # PAIR COLUMNS, outward
        edge = half
        for names in row["pairs"]:
            lefts = [blocks[n + "_l"] for n in names]
            width = max(b.box.width for b in lefts)
            gap = max(_gap(b, c) for b in lefts for c in row_blocks) if row_blocks else 0
            x1 = -(edge + gap)
            col = _column(lefts, x1 - width, top, centre=False, placed=row_blocks, right_edge=x1)
            for b, n in zip(col, names):
                twin = blocks[n + "_r"]
                # the mirror image of the placed left block
                dx = -b.box.x1 - twin.box.x0
                dy = b.box.y0 - twin.box.y0
                row_blocks.append(twin.moved(dx, dy))
            edge = edge + gap + width
        # SINGLE COLUMNS
        for side in ("left", "right"):
            for names in row[side]:
                col_blocks = [blocks[n] for n in names]
                width = max(b.box.width for b in col_blocks)
                gap = max(_gap(b, c) for b in col_blocks for c in row_blocks)
                if side == "left":
                    x0 = min(b.box.x0 for b in row_blocks) - gap - width
                else:
                    x0 = max(b.box.x1 for b in row_blocks) + gap
                _column(col_blocks, x0, top, centre=False, placed=row_blocks)
        for b in row_blocks:
            placed[b.name] = b
        bottom = min(b.box.y0 for b in row_blocks)
        top = bottom - ROW_GAP
        # keep the next row's gate contacts on the track grid
    blocks_list = list(placed.values())
    blocks_list = _separate_rows(blocks_list)
    plan, axis = _close(cell, ports, blocks_list, substrate)
    # CAPACITORS
    _place_caps(plan, caps, variants, axis, nets)
    return Layout(plan, partners, nets, axis, {b.name: b for b in plan.blocks})


def _column(blocks: list[Block], x0: int, top: int, centre: bool, placed: list[Block],
            right_edge: int | None = None) -> list[Block]:
    """Stack blocks downward from top; centred on x = 0, or starting at x0."""
    result = []
    y_top = top
    for block in blocks:
        if centre:
            dx = 0
        elif right_edge is not None:
            dx = (right_edge - block.box.x1) // GRID * GRID
        else:
            dx = (x0 - block.box.x0) // GRID * GRID
        dy = y_top - block.box.y1
        dy = -ceil_to(-dy, ROW)
        moved = block.moved(dx, dy)
        for other in result:
            need = _gap(other, moved)
            while moved.box.y1 + need > other.box.y0:
                moved = moved.moved(0, -ROW)
        result.append(moved)
        y_top = moved.box.y0
        placed.append(moved)
    return result


def _separate_rows(blocks: list[Block]) -> list[Block]:
    """Push blocks down until every two keep their gap; a pair block moves with its mirror
    image, and every move is a whole number of tracks."""
    by_name = {b.name: b for b in blocks}
    units: list[list[Block]] = []
    for block in blocks:
        if block.name.endswith("_r") and block.name[:-2] + "_l" in by_name:
            continue
        twin = by_name.get(block.name[:-2] + "_r") if block.name.endswith("_l") else None
        units.append([block, twin] if twin else [block])
    result: list[Block] = []
    for unit in sorted(units, key=lambda u: -max(b.box.y1 for b in u)):
        moved = unit
        for _ in range(400):
            if not any(_too_close(b, m) for b in result for m in moved):
                break
            moved = [m.moved(0, -ROW) for m in moved]
        else:
            raise LayoutError(f"block {unit[0].name} cannot be placed")
        result.extend(moved)
    return result


def _too_close(a: Block, b: Block) -> bool:
    gap = _gap(a, b)
    ab, bb = a.box, b.box
    return (ab.x0 - gap < bb.x1 and bb.x0 < ab.x1 + gap
            and ab.y0 - gap < bb.y1 and bb.y0 < ab.y1 + gap)


def _close(cell, ports, blocks: list[Block], substrate: str) -> tuple[Plan, int]:
    def clear(block: Block) -> int:
        return TAP_GAP if block.kind == "n" else OUTER_CLEAR

    x0 = min(b.box.x0 - clear(b) for b in blocks) - RING_WIDTH
    y0 = min(b.box.y0 - clear(b) for b in blocks) - RING_WIDTH
    x1 = max(b.box.x1 + clear(b) for b in blocks) + RING_WIDTH
    y1 = max(b.box.y1 + clear(b) for b in blocks) + RING_WIDTH
    # the axis lands on a metal3 column, so the columns are mirror images too
    dx = ceil_to(-x0, COL)
    dy = ceil_to(-y0, ROW)
    blocks = [b.moved(dx, dy) for b in blocks]
    outer = Rect(0, 0, x1 + dx, y1 + dy)
    rows = outer.y1 // ROW + 1
    axis = dx
    columns = sorted({axis + k * COL for k in range(-(axis // COL), (outer.x1 - axis) // COL + 1)
                      if COL // 2 <= axis + k * COL <= outer.x1 - COL // 2})
    plan = Plan(cell, ports, blocks, outer, substrate, rows, columns)
    quad = [b for b in blocks if b.name == "quad"]
    if quad:
        plan.quad_rows = [[f.device for f in sorted(quad[0].fingers, key=lambda f: f.x) if f.y == y]
                          for y in sorted({f.y for f in quad[0].fingers})]
    return plan, axis


CAP_ROW_GAP = 1140
CAP_CLEAR = 600
CAP_FACING = 3600  # one metal3 track on the axis between the two columns


def _place_caps(plan: Plan, caps: list[Cap], variants: dict, axis: int, nets) -> None:
    by_name = {c.name: c for c in caps}
    blocks = {b.name: b for b in plan.blocks}
    holder = Block("caps", "cap")
    names, over = CAP_ARRAY
    under = blocks[over]
    placed = []
    y = under.box.y1
    for name in names:
        cap = by_name[name]
        variant = variants[cap.key]
        y -= variant.height
        if under.axis:
            # one array across the axis; the generator puts the bottom contact on the right,
            # so the left column faces the axis
            x = axis - CAP_FACING // 2 - variant.width
        else:
            x = (under.box.cx - variant.width // 2) // GRID * GRID
        placed.append(CapPlaced(cap.name, variant, x, y, cap.top, cap.bottom, False))
        twin = by_name[_cap_partner(cap, caps, nets)]
        placed.append(CapPlaced(twin.name, variants[twin.key].mirrored(True, False),
                                2 * axis - x - variant.width, y, twin.top, twin.bottom, True))
        y -= CAP_ROW_GAP
    for name, over_block in CAPS_OVER:
        cap = by_name[name]
        variant = variants[cap.key]
        under = blocks[over_block]
        x = (under.box.cx - variant.width // 2) // GRID * GRID
        y = (under.box.cy - variant.height // 2) // GRID * GRID
        # inside the outer ring
        room = plan.outer.grown(-RING_WIDTH - CAP_CLEAR)
        x = min(max(x, room.x0), room.x1 - variant.width) // GRID * GRID
        y = min(max(y, room.y0), room.y1 - variant.height) // GRID * GRID
        placed.append(CapPlaced(cap.name, variant, x, y, cap.top, cap.bottom, False))
    missing = set(by_name) - {c.name for c in placed}
    if missing:
        raise LayoutError(f"the floorplan places no {', '.join(sorted(missing))}")
    holder.caps = placed
    holder.box = bounding([c.box for c in placed])
    plan.blocks.append(holder)


def _cap_partner(cap: Cap, caps: list[Cap], nets) -> str:
    swap = lambda net: nets.get(net, net)  # noqa: E731
    for other in caps:
        if (other.top, other.bottom) == (swap(cap.top), swap(cap.bottom)) and other.key == cap.key:
            return other.name
    raise LayoutError(f"capacitor {cap.name} has no mirror image")
