from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from niaset.layout.geometry import LayoutError, Rect
from niaset.layout.blocks import (RING_WIDTH, ROW, VIA1_HALF, Plan, extension,
                                 strip_offsets)

# Pads and wires, half sizes in nm, as the Magic contact types need them.
VIA2_HALF = 140
VIA2_M2_LONG = 185
VIA2_M3_HALF = 165
VIA3_HALF = 160
VIA3_M3_LONG = 190
VIA3_M4_HALF = 165
M2_HALF = 140  # runs across the rows, as wide as a via2 pad
M3_HALF = 165
M4_HALF = 165
SPACE = {"m2": 140, "m3": 300, "m4": 300}
WIDE_SPACE = 400
CAPM_TO_M3 = 1340

VIA_COST = 900
JOG_FACTOR = 2
HISTORY_STEP = 1.0
PRES_GROWTH = 2.0
RESERVED_COST = 4000
MAX_PASSES = 32
RIPUP_LIMIT = 400
MIRROR_MARGIN = 400  # a mirrored half keeps this far from the axis, so that it clears its image


@dataclass
class Node:
    layer: str  # m2, m3 or m4
    track: int  # row index for m2 and m4, column index for m3
    pos: int  # x on a row, y on a column
    x: int
    y: int
    extent: int  # half length along the track of the largest pad it may carry
    kind: str = "track"  # track, pin (via1), capbot (via2 into a plate), captop (metal4 plate)
    owner: str = ""  # net of a pin
    plate: Rect | None = None


@dataclass
class Terminal:
    net: str
    name: str
    nodes: list[int]
    strip: bool = True  # metal1 pad along a vertical strip, else across a gate contact
    reach: dict[int, Rect] = field(default_factory=dict)  # metal1 a node needs beyond the strip


@dataclass
class Routing:
    nodes: list[Node]
    paths: dict[str, set[int]] = field(default_factory=dict)
    edges: dict[str, set[tuple[int, int]]] = field(default_factory=dict)
    terminals: list[Terminal] = field(default_factory=list)
    passes: int = 0
    mirrored: list[tuple[str, str]] = field(default_factory=list)


class Graph:
    def __init__(self) -> None:
        self.nodes: list[Node] = []
        self.adj: list[list[tuple[int, int, bool]]] = []  # (neighbour, cost, is_via)
        self.near: list[list[int]] = []

    def add(self, node: Node) -> int:
        self.nodes.append(node)
        self.adj.append([])
        self.near.append([])
        return len(self.nodes) - 1

    def link(self, a: int, b: int, cost: int, via: bool = False) -> None:
        self.adj[a].append((b, cost, via))
        self.adj[b].append((a, cost, via))


def _blocked_m3(x: int, y: int, plan: Plan) -> bool:
    pad = Rect(x - VIA2_M3_HALF, y - VIA3_M3_LONG, x + VIA2_M3_HALF, y + VIA3_M3_LONG)
    for block in plan.blocks:
        for cap in block.caps:
            if pad.overlaps(cap.place(cap.variant.capm()).grown(CAPM_TO_M3)):
                return True
            if pad.overlaps(cap.place(cap.variant.plate()).grown(WIDE_SPACE)):
                return True
    return False


def _m4_keepout(plan: Plan) -> list[Rect]:
    return [cap.place(m4).grown(WIDE_SPACE - 10) for block in plan.blocks for cap in block.caps
            for m4 in cap.variant.shapes("m4")]


def _blocked_m4(x: int, y: int, plan: Plan) -> bool:
    pad = Rect(x - VIA3_M4_HALF, y - VIA3_M4_HALF, x + VIA3_M4_HALF, y + VIA3_M4_HALF)
    for block in plan.blocks:
        for cap in block.caps:
            for m4 in cap.variant.shapes("m4"):
                if pad.overlaps(cap.place(m4).grown(WIDE_SPACE)):
                    return True
    return False


@dataclass
class _Spot:
    layer: str
    row: int
    x: int
    kind: str
    net: str
    plate: Rect | None = None


def _terminals(plan: Plan, rows: list[int]) -> list[tuple[Terminal, list[_Spot], dict]]:
    """Every terminal with the places where a via or a lead may reach it."""
    found = []

    def add(net, name, spots, strip=True, reach=None):
        found.append((Terminal(net, name, [], strip), spots, reach or {}))

    for block in plan.blocks:
        # DEVICES
        for finger in block.fingers:
            gate = finger.gate_pad()
            if gate.cy % ROW:
                raise LayoutError(f"{finger.name}: gate contact is off the track grid")
            k_gate = gate.cy // ROW
            offsets = strip_offsets(finger.variant)
            if not offsets:
                raise LayoutError(f"{finger.name}: no track crosses its strips")
            beyond = extension(finger.variant)
            left, right = finger.strips()
            for side, strip, net in (("left", left, finger.left), ("right", right, finger.right)):
                if (finger.name, side) in block.tied:
                    continue
                spots = [_Spot("m2", k_gate + off // ROW, strip.cx, "pin", net) for off in offsets]
                reach = {}
                if side == "right" and beyond is not None:
                    spots.append(_Spot("m2", k_gate + beyond[0] // ROW, strip.cx, "pin", net))
                    reach[len(spots) - 1] = finger.place(beyond[1])
                add(net, f"{finger.name}.{side}", spots, reach=reach)
            add(finger.gate, f"{finger.name}.gate", [_Spot("m2", k_gate, gate.cx, "pin", finger.gate)],
                strip=False)
        # RINGS
        if block.ring is not None:
            add(block.ring_net, f"{block.name}.ring", _ring_spots(block.ring, rows, block.ring_net))
        # CAPACITORS
        for cap in block.caps:
            plate = cap.place(cap.variant.plate())
            capm = cap.place(cap.variant.capm())
            facing_right = cap.place(cap.variant.bottom_contact()).x0 > capm.x1
            # bottom plate: a via2 between the capm edge and the via3 strip
            x = capm.x1 + 400 if facing_right else capm.x0 - 400
            spots = [_Spot("m2", k, x, "capbot", cap.bottom) for k in rows
                     if plate.y0 + 300 <= k * ROW - VIA2_HALF and k * ROW + VIA2_HALF <= plate.y1 - 300]
            add(cap.bottom, f"{cap.name}.bottom", spots)
            # top plate: a metal4 lead leaving on the side away from the bottom contact
            top = cap.place(cap.variant.top_plate())
            edge = top.x0 + 200 if facing_right else top.x1 - 200
            spots = [_Spot("m4", k, edge, "captop", cap.top, top) for k in rows if k % 2 == 0
                     and top.y0 + 200 <= k * ROW - M4_HALF and k * ROW + M4_HALF <= top.y1 - 200]
            add(cap.top, f"{cap.name}.top", spots)
    add(plan.ring_net, "outer.ring", _ring_spots(plan.outer, rows, plan.ring_net))
    return found


def build_graph(plan: Plan, mirror=None) -> tuple[Graph, list[Terminal]]:
    graph = Graph()
    rows = [k for k in range(plan.rows) if 0 < k * ROW < plan.outer.y1]
    columns = plan.columns
    wanted = _terminals(plan, rows)
    spots_on: dict[tuple[str, int], list[_Spot]] = {}
    for _, spots, _ in wanted:
        for spot in spots:
            spots_on.setdefault((spot.layer, spot.row), []).append(spot)

    # NODES
    index: dict[tuple, int] = {}
    m2_rows: dict[int, list[int]] = {}
    for k in rows:
        items = [_Spot("m2", k, x, "track", "") for x in columns] + spots_on.get(("m2", k), [])
        for spot in sorted(items, key=lambda t: (t.x, t.net)):
            key = ("m2", k, spot.x, spot.net)
            if key not in index:
                extent = VIA1_HALF if spot.kind == "pin" else VIA2_M2_LONG
                node = Node("m2", k, spot.x, spot.x, k * ROW, extent, spot.kind, spot.net)
                index[key] = graph.add(node)
                m2_rows.setdefault(k, []).append(index[key])
    m3_cols: dict[int, list[int]] = {}
    stubs: dict[str, list[int]] = {"bottom": [], "top": []}
    for j, x in enumerate(columns):
        for k in rows:
            if not _blocked_m3(x, k * ROW, plan):
                index[("m3", j, k)] = graph.add(Node("m3", j, k * ROW, x, k * ROW, VIA3_M3_LONG))
                m3_cols.setdefault(j, []).append(index[("m3", j, k)])
        # port stubs: a metal3 wire from the outermost row to the cell edge
        for side, k, y in (("bottom", rows[0], plan.outer.y0 + M3_HALF),
                           ("top", rows[-1], plan.outer.y1 - M3_HALF)):
            if ("m3", j, k) not in index or _blocked_m3(x, y, plan):
                continue
            stub = graph.add(Node("m3", j, y, x, y, M3_HALF, "edge"))
            graph.link(stub, index[("m3", j, k)], abs(k * ROW - y))
            if side == "bottom":
                m3_cols[j].insert(0, stub)
            else:
                m3_cols[j].append(stub)
            stubs[side].append(stub)
    m4_rows: dict[int, list[int]] = {}
    for k in rows:
        if k % 2:
            continue
        items = [_Spot("m4", k, x, "track", "") for x in columns if not _blocked_m4(x, k * ROW, plan)]
        items += spots_on.get(("m4", k), [])
        for spot in sorted(items, key=lambda t: (t.x, t.net)):
            key = ("m4", k, spot.x, spot.net)
            index[key] = graph.add(Node("m4", k, spot.x, spot.x, k * ROW, VIA3_M4_HALF, spot.kind,
                                        spot.net, spot.plate))
            m4_rows.setdefault(k, []).append(index[key])

    # EDGES ALONG TRACKS
    for track_nodes in m2_rows.values():
        for a, b in zip(track_nodes, track_nodes[1:]):
            graph.link(a, b, graph.nodes[b].pos - graph.nodes[a].pos)
    for track_nodes in m3_cols.values():
        for a, b in zip(track_nodes, track_nodes[1:]):
            if graph.nodes[b].pos - graph.nodes[a].pos == ROW:
                graph.link(a, b, ROW)
    keepout = _m4_keepout(plan)
    for track_nodes in m4_rows.values():
        for a, b in zip(track_nodes, track_nodes[1:]):
            na, nb = graph.nodes[a], graph.nodes[b]
            wire = Rect(na.x, na.y - M4_HALF, nb.x, nb.y + M4_HALF)
            plate = na.plate or nb.plate
            if plate is not None:
                # a plate is left on its outer side only
                inside = wire.overlaps(Rect(plate.x0 + 300, plate.y0, plate.x1 - 300, plate.y1))
                if inside or any(wire.overlaps(k) for k in keepout if not k.overlaps(plate)):
                    continue
            elif any(wire.overlaps(k) for k in keepout):
                continue
            graph.link(a, b, nb.pos - na.pos)

    # SHORT RUNS ACROSS THE PREFERRED DIRECTION, MAINLY UNDER AND BESIDE THE CAPACITORS
    for x in columns:
        for k in rows:
            below, above = index.get(("m2", k, x, "")), index.get(("m2", k + 1, x, ""))
            if below is not None and above is not None:
                graph.link(below, above, ROW * JOG_FACTOR)
            below, above = index.get(("m4", k, x, "")), index.get(("m4", k + 2, x, ""))
            if below is not None and above is not None:
                graph.link(below, above, 2 * ROW * JOG_FACTOR)

    # VIAS
    for j, x in enumerate(columns):
        for k in rows:
            m3 = index.get(("m3", j, k))
            if m3 is None:
                continue
            for other in (index.get(("m2", k, x, "")), index.get(("m4", k, x, ""))):
                if other is not None:
                    graph.link(other, m3, VIA_COST, via=True)

    # NEIGHBOURS TOO CLOSE TO CARRY TWO NETS
    for layer, tracks in (("m2", m2_rows), ("m3", m3_cols), ("m4", m4_rows)):
        for track_nodes in tracks.values():
            widest = max(graph.nodes[n].extent for n in track_nodes)
            for i, a in enumerate(track_nodes):
                na = graph.nodes[a]
                for b in track_nodes[i + 1:]:
                    nb = graph.nodes[b]
                    if nb.pos - na.pos >= na.extent + widest + SPACE[layer]:
                        break
                    if nb.pos - na.pos < na.extent + nb.extent + SPACE[layer]:
                        graph.near[a].append(b)
                        graph.near[b].append(a)

    terminals = []
    for port in plan.ports:
        terminals.append(Terminal(port, f"{port}.edge", _edge_spots(graph, stubs, port, wanted, mirror)))
    for terminal, spots, reach in wanted:
        for i, spot in enumerate(spots):
            node = index[(spot.layer, spot.row, spot.x, spot.net)]
            terminal.nodes.append(node)
            if i in reach:
                terminal.reach[node] = reach[i]
        terminals.append(terminal)
    return graph, terminals


def _edge_spots(graph: Graph, stubs: dict[str, list[int]], port: str, wanted, mirror) -> list[int]:
    """Stubs where a port may leave the cell. A port with a partner net leaves on its own
    side of the axis, from a column whose image is free as well, so that the two pins are
    mirror images where the routing allows."""
    spots = stubs["bottom"] + stubs["top"]
    if mirror is None or mirror.nets.get(port, port) == port:
        return spots
    xs = [spot.x for _terminal, found, _reach in wanted for spot in found if spot.net == port]
    if not xs:
        return spots
    axis = mirror.axis
    left = sum(xs) / len(xs) < axis
    at = {(graph.nodes[n].y, graph.nodes[n].x) for n in spots}
    nodes = graph.nodes
    own_side = [n for n in spots
                if (nodes[n].x <= axis - MIRROR_MARGIN if left else nodes[n].x >= axis + MIRROR_MARGIN)]
    return [n for n in own_side if (nodes[n].y, 2 * axis - nodes[n].x) in at]


def _ring_spots(ring: Rect, rows: list[int], net: str) -> list[_Spot]:
    spots = []
    for k in rows:
        if ring.y0 + RING_WIDTH + 200 <= k * ROW <= ring.y1 - RING_WIDTH - 200:
            spots.append(_Spot("m2", k, ring.x0 + RING_WIDTH // 2, "pin", net))
            spots.append(_Spot("m2", k, ring.x1 - RING_WIDTH // 2, "pin", net))
    return spots


# NEGOTIATED ROUTING
class Router:
    def __init__(self, graph: Graph, terminals: list[Terminal], reserve: int = RESERVED_COST):
        self.reserve = reserve
        self.graph = graph
        self.terminals = terminals
        self.count = len(graph.nodes)
        self.history = [0.0] * self.count
        self.users: list[dict[str, int]] = [dict() for _ in range(self.count)]
        self.pin_owner: list[str] = [""] * self.count
        for terminal in terminals:
            for n in terminal.nodes:
                if graph.nodes[n].kind in ("pin", "capbot", "captop"):
                    self.pin_owner[n] = terminal.net
        self.nets: dict[str, list[Terminal]] = {}
        for terminal in terminals:
            self.nets.setdefault(terminal.net, []).append(terminal)
        self.paths: dict[str, set[int]] = {}
        self.edges: dict[str, set[tuple[int, int]]] = {}
        self.pres_fac = 0.5
        self.hard = False
        self.halves: dict[str, list[set[int]]] = {}  # fixed mirrored trees of a pair's nets
        self.fixed_edges: dict[str, set[tuple[int, int]]] = {}
        self.limit = None  # while routing a half: the nodes it may use
        self.twin_net = ""  # while routing a half: the partner whose mirror image must be free
        self.mirror_of: list[int] = []
        self.mirrored: list[tuple[str, str]] = []  # pairs drawn as mirror images

    def occupy(self, net: str, nodes: set[int], sign: int) -> None:
        for n in nodes:
            users = self.users[n]
            users[net] = users.get(net, 0) + sign
            if users[net] <= 0:
                del users[net]

    def pressure(self, net: str, n: int) -> int:
        users = self.users
        others = [u for u in users[n] if u != net]
        for m in self.graph.near[n]:
            if users[m]:
                others.extend(u for u in users[m] if u != net)
        return len(set(others)) if others else 0

    def node_cost(self, net: str, n: int) -> float:
        if self.limit is not None:
            if not self.limit(n) or self._near_foreign_pin(net, n):
                return float("inf")
            twin = self.mirror_of[n]
            if twin < 0 or self._near_foreign_pin(self.twin_net, twin):
                return float("inf")
            return self._cost(net, n) + self._cost(self.twin_net, twin)
        return self._cost(net, n)

    def _near_foreign_pin(self, net: str, n: int) -> bool:
        """A mirrored half keeps off other nets' pins, so that it never walls them in."""
        owners = {self.pin_owner[n]} | {self.pin_owner[m] for m in self.graph.near[n]}
        # except beside its own pins, where it has to come and go
        return net not in owners and bool(owners - {""})

    def _cost(self, net: str, n: int) -> float:
        cost = 1.0 + self.history[n]
        pres = self.pressure(net, n)
        if self.hard and pres:
            return float("inf")
        owner = self.pin_owner[n]
        extra = self.reserve if owner and owner != net else 0
        return cost * (1.0 + self.pres_fac * pres) * 300 + extra

    def route_net(self, net: str) -> bool:
        terminals = [t for t in self.nets[net] if t.nodes]
        if net in self.halves:
            # the mirrored halves are fixed; only what joins them is routed here
            held = set().union(*self.halves[net])
            terminals = [t for t in terminals if not held.intersection(t.nodes)]
            terminals += [Terminal(net, f"{net}.half{i}", sorted(h)) for i, h in enumerate(self.halves[net]) if h]
        if len(terminals) < 2:
            # a lone terminal still gets its via, for the port label; take the freest spot
            spots = [n for t in terminals for n in t.nodes
                     if self.pin_owner[n] == net and self.node_cost(net, n) < float("inf")]
            if terminals and not spots:
                return False
            self.paths[net] = {min(spots, key=lambda n: (self.node_cost(net, n), n))} if spots else set()
            self.edges[net] = set()
            return True
        nodes_of = self.graph.nodes
        first = min(terminals, key=lambda t: (nodes_of[t.nodes[0]].x, nodes_of[t.nodes[0]].y))
        tree: set[int] = set()
        edges: set[tuple[int, int]] = set()
        remaining = [t for t in terminals if t is not first]
        targets = set(first.nodes)
        seeded = False
        while remaining:
            box = self._box(tree if seeded else targets)
            remaining.sort(key=lambda t: self._distance(t, box))
            terminal = remaining.pop(0)
            path = self.search(net, terminal.nodes, tree if seeded else targets)
            if path is None:
                return False
            tree.update(path)
            for a, b in zip(path, path[1:]):
                edges.add((min(a, b), max(a, b)))
            seeded = True
        self.paths[net] = tree
        self.edges[net] = edges
        return True

    def _box(self, nodes: set[int]) -> tuple[int, int, int, int]:
        xs = [self.graph.nodes[n].x for n in nodes]
        ys = [self.graph.nodes[n].y for n in nodes]
        return min(xs), min(ys), max(xs), max(ys)

    def _distance(self, terminal: Terminal, box) -> int:
        node = self.graph.nodes[terminal.nodes[0]]
        dx = max(box[0] - node.x, 0, node.x - box[2])
        dy = max(box[1] - node.y, 0, node.y - box[3])
        return dx + dy

    def search(self, net: str, sources: list[int], targets: set[int]) -> list[int] | None:
        graph = self.graph
        nodes = graph.nodes
        box = self._box(targets)
        best: dict[tuple[int, bool], float] = {}
        parent: dict[tuple[int, bool], tuple[int, bool] | None] = {}
        heap: list[tuple[float, float, int, bool]] = []
        cost_cache: dict[int, float] = {}

        def cost_of(n: int) -> float:
            value = cost_cache.get(n)
            if value is None:
                value = self.node_cost(net, n)
                cost_cache[n] = value
            return value

        def guess(n: int) -> int:
            node = nodes[n]
            dx = max(box[0] - node.x, 0, node.x - box[2])
            dy = max(box[1] - node.y, 0, node.y - box[3])
            return dx + dy

        for s in sources:
            owner = self.pin_owner[s]
            if owner and owner != net:
                continue
            g = cost_of(s)
            state = (s, False)
            best[state] = g
            parent[state] = None
            heapq.heappush(heap, (g + guess(s), g, s, False))
        while heap:
            _, g, n, fresh = heapq.heappop(heap)
            state = (n, fresh)
            if g > best.get(state, float("inf")):
                continue
            if n in targets and not (fresh and nodes[n].layer == "m3"):
                path = []
                cursor: tuple[int, bool] | None = state
                while cursor is not None:
                    path.append(cursor[0])
                    cursor = parent[cursor]
                return path[::-1]
            for m, step, via in graph.adj[n]:
                if via and fresh:
                    continue  # a metal3 piece between two vias needs some length
                target = nodes[m]
                if target.kind == "captop" and self.pin_owner[m] != net:
                    continue
                if target.kind == "edge" and fresh:
                    continue  # so does a port stub, which ends at the cell edge
                next_fresh = (via and target.layer == "m3") or nodes[n].kind == "edge"
                g2 = g + step + cost_of(m)
                if g2 == float("inf"):
                    continue
                key = (m, next_fresh)
                if g2 < best.get(key, float("inf")):
                    best[key] = g2
                    parent[key] = state
                    heapq.heappush(heap, (g2 + guess(m), g2, m, next_fresh))
        return None

    def settle(self, clash: dict[str, int]) -> bool:
        """Reroute crossing nets one at a time around everything else; True if any moved."""
        moved = False
        self.hard = True
        try:
            for net in sorted(clash, key=lambda name: (clash[name], name)):
                if net not in self.conflicts():
                    continue
                old_paths, old_edges = self.paths[net], self.edges[net]
                self.occupy(net, old_paths, -1)
                if self.route_net(net):
                    moved = True
                else:
                    self.paths[net], self.edges[net] = old_paths, old_edges
                self.occupy(net, self.paths[net], +1)
        finally:
            self.hard = False
        return moved

    def conflicts(self) -> dict[str, int]:
        found: dict[str, int] = {}
        for n in range(self.count):
            users = self.users[n]
            if not users:
                continue
            nets = set(users)
            for m in self.graph.near[n]:
                nets.update(self.users[m])
            if len(nets) > 1:
                for net in sorted(nets):
                    found[net] = found.get(net, 0) + 1
        return found

    # MIRRORED PAIRS
    def mirror_pairs(self, pairs, axis: int, partner: dict[str, str], margin: int = MIRROR_MARGIN) -> None:
        """Route each pair's net on either side of the axis and draw its partner as the mirror
        image, node for node; only the wires that join the two halves of a net are left to
        the negotiation, and they cross the axis. The halves are routed one pair at a time
        around what is already there; a pair whose half finds no way is routed like any
        other net, and ``mirrored`` lists the pairs that were drawn as images."""
        nodes = self.graph.nodes
        where: dict[tuple, dict[int, int]] = {}
        for i, node in enumerate(nodes):
            where.setdefault((node.layer, node.y, node.kind, node.owner), {})[node.x] = i
        self.mirror_of = []
        for node in nodes:
            owner = partner.get(node.owner, node.owner)
            row = where.get((node.layer, node.y, node.kind, owner), {})
            x = 2 * axis - node.x
            # a strip's centre rounds down on either side, so an image may lie 5 nm off
            found = [row[x + d] for d in (0, -5, 5) if x + d in row]
            self.mirror_of.append(found[0] if found else -1)
        self.mirrored = []
        for a, b in pairs:
            placed = []
            for side, inside in ((0, lambda n: nodes[n].x <= axis - margin),
                                 (1, lambda n: nodes[n].x >= axis + margin)):
                half = self._mirror_half(a, b, inside)
                if half is None:
                    break
                placed.append((side, half))
            else:
                self.mirrored.append((a, b))
                for net in (a, b):
                    self.halves[net] = [set(), set()]
                    self.fixed_edges[net] = set()
                for side, (tree, edges, image, image_edges) in placed:
                    self.halves[a][side] |= tree
                    self.halves[b][1 - side] |= image
                    self.fixed_edges[a] |= edges
                    self.fixed_edges[b] |= image_edges
                continue
            # one half would not go: the pair is left to the negotiation like any other net
            for _, (tree, _, image, _) in placed:
                self.occupy(a, tree, -1)
                self.occupy(b, image, -1)

    def _mirror_half(self, a: str, b: str, inside):
        """Net a's tree over its terminals that lie wholly on one side, and its image for b."""
        terminals = [t for t in self.nets.get(a, []) if t.nodes and all(inside(n) for n in t.nodes)]
        if not terminals:
            return set(), set(), set(), set()
        self.limit, self.twin_net = inside, b
        self.hard = True
        saved = self.nets[a]
        try:
            self.nets[a] = terminals
            placed = self._route_plain(a)
        finally:
            self.nets[a] = saved
            self.limit, self.twin_net = None, ""
            self.hard = False
        if not placed:
            self.paths.pop(a, None)
            self.edges.pop(a, None)
            return None
        tree, edges = self.paths.pop(a), self.edges.pop(a)
        image = {self.mirror_of[n] for n in tree}
        image_edges = {tuple(sorted((self.mirror_of[x], self.mirror_of[y]))) for x, y in edges}
        self.occupy(a, tree, +1)
        self.occupy(b, image, +1)
        return tree, edges, image, image_edges

    def _route_plain(self, net: str) -> bool:
        halves = self.halves.pop(net, None)
        try:
            return self.route_net(net)
        finally:
            if halves is not None:
                self.halves[net] = halves

    def merged(self) -> tuple[dict[str, set[int]], dict[str, set[tuple[int, int]]]]:
        paths = {net: set(p) for net, p in self.paths.items()}
        edges = {net: set(e) for net, e in self.edges.items()}
        for net, halves in self.halves.items():
            paths.setdefault(net, set()).update(*halves)
            edges.setdefault(net, set()).update(self.fixed_edges[net])
        return paths, edges

    def run(self) -> int:
        order = sorted(self.nets, key=lambda net: (-len(self.nets[net]), net))
        for net in order:
            if not self.route_net(net):
                raise LayoutError(f"net {net} cannot be routed")
            self.occupy(net, self.paths[net], +1)
        for passes in range(1, MAX_PASSES + 1):
            clash = self.conflicts()
            if not clash:
                return passes
            for n in range(self.count):
                users = self.users[n]
                nets = set(users)
                for m in self.graph.near[n]:
                    nets.update(self.users[m])
                if len(nets) > 1 and users:
                    self.history[n] += HISTORY_STEP
            self.pres_fac *= PRES_GROWTH
            if passes >= 8 and self.settle(clash):
                continue
            # now and then every net moves, which shakes loose a stuck neighbourhood
            shake = passes % 4 == 0 and passes < MAX_PASSES - 12
            again = {net: clash.get(net, 0) for net in self.nets} if shake else clash
            for net in sorted(again, key=lambda name: (-again[name], name)):
                self.occupy(net, self.paths[net], -1)
                if not self.route_net(net):
                    raise LayoutError(f"net {net} cannot be routed")
                self.occupy(net, self.paths[net], +1)
        if self.finish():
            return MAX_PASSES
        clash = self.conflicts()
        raise LayoutError(f"routing did not converge in {MAX_PASSES} passes; "
                          f"nets still crossing: {', '.join(sorted(clash))}")

    def finish(self) -> bool:
        """Rip up and reroute: a net that cannot go around the others pushes them out."""
        queue = sorted(self.conflicts())
        # from here on the history of contested spots steers, not the crowding
        self.pres_fac = 1.0
        for net in queue:
            self.occupy(net, self.paths[net], -1)
            self.paths[net], self.edges[net] = set(), set()
        tries = 0
        while queue and tries < RIPUP_LIMIT:
            tries += 1
            net = queue.pop(0)
            self.hard = True
            try:
                placed = self._place(net)
            finally:
                self.hard = False
            if placed:
                continue
            if not self._place(net):
                return False
            victims = set()
            for n in self.paths[net]:
                victims.update(u for u in self.users[n] if u != net)
                for m in self.graph.near[n]:
                    victims.update(u for u in self.users[m] if u != net)
                self.history[n] += HISTORY_STEP
            for victim in sorted(victims):
                self.occupy(victim, self.paths[victim], -1)
                self.paths[victim], self.edges[victim] = set(), set()
                queue.append(victim)
        self.left_over = (list(queue), tries)
        return not queue and not self.conflicts()

    def _place(self, net: str) -> bool:
        if not self.route_net(net):
            return False
        self.occupy(net, self.paths[net], +1)
        return True


def route(plan: Plan, reserve: int = RESERVED_COST, mirror=None, pairs=()) -> Routing:
    """Route every net; ``reserve`` is what crossing another net's via spot costs.

    ``mirror`` (the floorplan's Layout) gives the axis and the partner nets, and
    ``pairs`` the pairs to be drawn as mirror images about it first.
    """
    graph, terminals = build_graph(plan, mirror)
    router = Router(graph, terminals, reserve)
    if mirror is not None and pairs:
        router.mirror_pairs(pairs, mirror.axis, mirror.nets)
    passes = router.run()
    paths, edges = router.merged()
    return Routing(graph.nodes, paths, edges, terminals, passes, list(router.mirrored))
