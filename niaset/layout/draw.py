"""Every shape the Magic script paints, and the script itself."""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from niaset.layout.blocks import RING_WIDTH, ROW, VIA1_HALF, VIA1_LONG, Plan
from niaset.layout.geometry import GRID, LayoutError, Rect
from niaset.layout.route import (M2_HALF, M3_HALF, M4_HALF, SPACE, VIA2_HALF, VIA2_M2_LONG,
                                 VIA2_M3_HALF, VIA3_HALF, VIA3_M3_LONG, VIA3_M4_HALF, Routing)

DONE = "LAYOUT-DONE"


@dataclass
class Drawing:
    """Everything the script paints in the top cell, by Magic layer."""

    paint: dict[str, list[Rect]] = field(default_factory=lambda: defaultdict(list))
    labels: list[tuple[str, str, Rect]] = field(default_factory=list)

    def add(self, layer: str, rect: Rect) -> None:
        if rect.width > 0 and rect.height > 0:
            self.paint[layer].append(rect)


# RINGS
def draw_ring(drawing: Drawing, ring: Rect, kind: str) -> None:
    """A closed tap ring: tap and li on the centre line, metal1 over the full width."""
    tap, contact = ("psd", "psc") if kind == "n" else ("nsd", "nsc")
    w = RING_WIDTH
    half = 85
    inner = ring.grown(-w)
    middle = Rect(ring.x0 + w // 2, ring.y0 + w // 2, ring.x1 - w // 2, ring.y1 - w // 2)
    for x0, y0, x1, y1 in ((ring.x0, ring.y0, ring.x1, inner.y0), (ring.x0, inner.y1, ring.x1, ring.y1),
                           (ring.x0, ring.y0, inner.x0, ring.y1), (inner.x1, ring.y0, ring.x1, ring.y1)):
        drawing.add("m1", Rect(x0, y0, x1, y1))
    centre_lines = [Rect(middle.x0 - half, middle.y0 - half, middle.x1 + half, middle.y0 + half),
                    Rect(middle.x0 - half, middle.y1 - half, middle.x1 + half, middle.y1 + half),
                    Rect(middle.x0 - half, middle.y0 - half, middle.x0 + half, middle.y1 + half),
                    Rect(middle.x1 - half, middle.y0 - half, middle.x1 + half, middle.y1 + half)]
    for line in centre_lines:
        drawing.add(tap, line)
        drawing.add("li", line)
    inset = 400
    cuts = [Rect(middle.x0 + inset, middle.y0 - half, middle.x1 - inset, middle.y0 + half),
            Rect(middle.x0 + inset, middle.y1 - half, middle.x1 - inset, middle.y1 + half),
            Rect(middle.x0 - half, middle.y0 + inset, middle.x0 + half, middle.y1 - inset),
            Rect(middle.x1 - half, middle.y0 + inset, middle.x1 + half, middle.y1 - inset)]
    for cut in cuts:
        drawing.add(contact, cut)
        drawing.add("mcon", cut)


# ROUTES
def draw_routes(drawing: Drawing, routing: Routing) -> None:
    """Paint wires and vias."""
    nodes = routing.nodes
    strips = {}
    reach = {}
    for terminal in routing.terminals:
        for n in terminal.nodes:
            strips[n] = terminal.strip
        reach.update(terminal.reach)
    per_track: dict[tuple[str, int], list[tuple[int, int, str]]] = defaultdict(list)

    def keep(net, layer, rect, track_key=None, lo=None, hi=None):
        drawing.add(layer, rect)
        if track_key is not None:
            per_track[track_key].append((lo, hi, net))

    for net, used in sorted(routing.paths.items()):
        edges = routing.edges.get(net, set())
        vias = set()
        for a, b in sorted(edges):
            na, nb = nodes[a], nodes[b]
            if na.layer != nb.layer:
                low, high = (na, nb) if na.layer < nb.layer else (nb, na)
                vias.add((low.layer, high.layer, na.x, na.y))
                continue
            if na.y != nb.y and na.layer in ("m2", "m4"):
                half, end = (M2_HALF, VIA1_LONG) if na.layer == "m2" else (M4_HALF, M4_HALF)
                y0, y1 = sorted((na.y, nb.y))
                # the ends reach as far as the runs along the track, filling the corners
                keep(net, na.layer, Rect(na.x - half, y0 - end, na.x + half, y1 + end))
                # the ends sit on two tracks, where neighbours of the same net may need joining
                per_track[(na.layer, na.track)].append((na.x - half, na.x + half, net))
                per_track[(na.layer, nb.track)].append((na.x - half, na.x + half, net))
            elif na.layer == "m2":
                x0, x1 = sorted((na.x, nb.x))
                keep(net, "m2", Rect(x0, na.y - VIA1_LONG, x1, na.y + VIA1_LONG),
                     ("m2", na.track), x0, x1)
            elif na.layer == "m3":
                # square ends keep a short piece above the minimum area
                y0, y1 = sorted((na.y, nb.y))
                keep(net, "m3", Rect(na.x - M3_HALF, y0 - M3_HALF, na.x + M3_HALF, y1 + M3_HALF),
                     ("m3", na.track), y0 - M3_HALF, y1 + M3_HALF)
            else:
                x0, x1 = sorted((na.x, nb.x))
                if na.kind == "captop" or nb.kind == "captop":
                    plate = na.plate if na.kind == "captop" else nb.plate
                    x0, x1 = min(x0, max(plate.x0, x0)), max(x1, min(plate.x1, x1))
                keep(net, "m4", Rect(x0, na.y - M4_HALF, x1, na.y + M4_HALF), ("m4", na.track), x0, x1)
        for n in sorted(used):
            node = nodes[n]
            if node.kind == "pin" and node.owner == net:
                x, y = node.x, node.y
                drawing.add("via1", Rect(x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF))
                if n in reach:
                    drawing.add("m1", reach[n])
                if strips.get(n, True):
                    drawing.add("m1", Rect(x - VIA1_HALF, y - VIA1_LONG, x + VIA1_HALF, y + VIA1_LONG))
                else:
                    drawing.add("m1", Rect(x - VIA1_LONG, y - VIA1_HALF, x + VIA1_LONG, y + VIA1_HALF))
                keep(net, "m2", Rect(x - VIA1_HALF, y - VIA1_LONG, x + VIA1_HALF, y + VIA1_LONG),
                     ("m2", node.track), x - VIA1_HALF, x + VIA1_HALF)
            elif node.kind == "capbot" and node.owner == net:
                vias.add(("m2", "plate", node.x, node.y))
        for low, high, x, y in sorted(vias):
            if low == "m2":
                drawing.add("via2", Rect(x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF))
                # every metal2 shape on a track is as tall as a via1 pad, so none leaves a sliver
                keep(net, "m2", Rect(x - VIA2_M2_LONG, y - VIA1_LONG, x + VIA2_M2_LONG, y + VIA1_LONG),
                     ("m2", y // ROW), x - VIA2_M2_LONG, x + VIA2_M2_LONG)
                if high == "m3":
                    keep(net, "m3", Rect(x, y, x, y).grown(VIA2_M3_HALF))
            else:
                drawing.add("via3", Rect(x - VIA3_HALF, y - VIA3_HALF, x + VIA3_HALF, y + VIA3_HALF))
                keep(net, "m3", Rect(x - VIA3_HALF, y - VIA3_M3_LONG, x + VIA3_HALF, y + VIA3_M3_LONG))
                keep(net, "m4", Rect(x, y, x, y).grown(VIA3_M4_HALF))
    _fill_notches(drawing, per_track)


def _fill_notches(drawing: Drawing, per_track) -> None:
    """Close gaps narrower than the spacing rule between pieces of one net on one track."""
    for (layer, track), pieces in sorted(per_track.items()):
        by_net: dict[str, list[tuple[int, int]]] = defaultdict(list)
        for lo, hi, net in pieces:
            by_net[net].append((lo, hi))
        for net, spans in sorted(by_net.items()):
            spans.sort()
            for (lo_a, hi_a), (lo_b, hi_b) in zip(spans, spans[1:]):
                if 0 < lo_b - hi_a < SPACE[layer]:
                    y = track * ROW
                    if layer == "m2":
                        drawing.add("m2", Rect(hi_a - 5, y - VIA1_LONG, lo_b + 5, y + VIA1_LONG))
                    elif layer == "m4":
                        drawing.add("m4", Rect(hi_a - 5, y - M4_HALF, lo_b + 5, y + M4_HALF))


# LABELS
def place_labels(drawing: Drawing, plan: Plan, routing: Routing) -> None:
    """Each port's label covers its stub from the outermost metal3 row to the cell edge, which
    is the pin of the LEF view."""
    nodes = routing.nodes
    for port in plan.ports:
        stubs = [nodes[n] for n in routing.paths.get(port, ()) if nodes[n].kind == "edge"]
        if len(stubs) != 1:
            raise LayoutError(f"port {port} reaches the cell edge {len(stubs)} times, not once")
        stub = stubs[0]
        if stub.y > plan.outer.cy:
            rect = Rect(stub.x - M3_HALF, plan.outer.y1 - ROW, stub.x + M3_HALF, plan.outer.y1)
        else:
            rect = Rect(stub.x - M3_HALF, plan.outer.y0, stub.x + M3_HALF, plan.outer.y0 + ROW)
        drawing.labels.append((port, "m3", rect))


# SCRIPT
MAGIC_LAYERS = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4", "li": "locali",
                "mcon": "mcon", "via1": "via1", "via2": "via2", "via3": "via3", "psd": "psd",
                "nsd": "nsd", "psc": "psc", "nsc": "nsc", "nwell": "nwell"}
PAINT_ORDER = ["nwell", "psd", "nsd", "li", "m1", "m2", "m3", "m4", "psc", "nsc", "mcon",
               "via1", "via2", "via3"]


def _box(*values: int) -> str:
    # Magic's internal unit changes once the first device is generated, so the box is set in um.
    if any(v % GRID for v in values):
        raise LayoutError(f"coordinates {values} are off the {GRID} nm grid")
    return "box " + " ".join(f"{v / 1000:.3f}um" for v in values)


def render_tcl(plan: Plan, drawing: Drawing) -> str:
    lines = ["drc off", f"load {plan.cell} -silent", "cellname delete (UNNAMED)", "# DEVICES"]
    for block in plan.blocks:
        for finger in block.fingers:
            key = finger.variant.key
            lines.append(_box(finger.x, finger.y, finger.x, finger.y))
            lines.append(f"magic::gencell sky130::sky130_fd_pr__{key.model} {finger.name} "
                         f"{key.gencell_args()}")
            if finger.upsidedown or finger.sideways:
                lines.append(f"select cell {finger.name}")
                if finger.upsidedown:
                    lines.append("upsidedown")
                if finger.sideways:
                    lines.append("sideways")
                lines.append("select clear")
        for cap in block.caps:
            key = cap.variant.key
            lines.append(_box(cap.x, cap.y, cap.x, cap.y))
            lines.append(f"magic::gencell sky130::sky130_fd_pr__{key.model} {cap.name} "
                         f"{key.gencell_args()}")
            if cap.sideways:
                lines.append(f"select cell {cap.name}")
                lines.append("sideways")
                lines.append("select clear")
    lines.append("# WIRING")
    for layer in PAINT_ORDER:
        for rect in drawing.paint.get(layer, []):
            lines.append(f"{_box(rect.x0, rect.y0, rect.x1, rect.y1)}; paint {MAGIC_LAYERS[layer]}")
    lines.append("# PORTS")
    for index, (name, layer, rect) in enumerate(drawing.labels, start=1):
        lines.append(_box(rect.x0, rect.y0, rect.x1, rect.y1))
        lines.append(f"label {name} c {MAGIC_LAYERS[layer]}")
        lines.append(f"port make {index}")
    lines += ["select top cell", "writeall force", f"gds write {plan.cell}.gds",
              f"puts stdout {DONE}", "quit -noprompt"]
    return "\n".join(lines) + "\n"
