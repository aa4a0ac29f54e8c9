"""The comparator's layout generator: floorplan table, mirror rules, quad, rings, script, Magic runs.

tests/cases/layout_v1_variants.json holds the device cells that the kit's Magic generators drew
for designs/comparator_v1.json, and for the same sizing with MINP at w=7 (the narrow_input_device
fault), as written by niaset.layout.probe_variants; test_variants_match_the_generators redraws them.
"""
from __future__ import annotations

import copy
import json
import re
import shutil

import pytest

from conftest import CASES
from niaset import layout
from niaset.layout import blocks, floorplan, magic
from niaset.layout.blocks import RING_WIDTH, normalise
from niaset.layout.geometry import LayoutError, load_variants

SIZING = CASES.parent.parent / "designs" / "comparator_v1.json"
VARIANTS = CASES / "layout_v1_variants.json"


@pytest.fixture(scope="module")
def sizing():
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def variants():
    return load_variants(VARIANTS)


@pytest.fixture(scope="module")
def built(sizing, variants):
    return layout.build(sizing, variants)


def _narrowed(sizing, factor=0.7):
    changed = copy.deepcopy(sizing)
    for dev in changed["devices"]:
        if dev["name"] == "MINP":
            dev["w"] = round(dev["w"] * factor, 6)
    return changed


# FLOORPLAN TABLE
def test_table_draws_every_device_at_its_width(sizing, built):
    lay, _, _ = built
    drawn: dict[str, float] = {}
    for block in lay.plan.blocks:
        for finger in block.fingers:
            if not finger.dummy:
                drawn[finger.device] = drawn.get(finger.device, 0.0) + finger.variant.key.w
    for dev in sizing["devices"]:
        assert drawn[dev["name"]] == pytest.approx(dev["w"] * dev["fingers"]), dev["name"]
        lengths = {f.variant.key.l for b in lay.plan.blocks for f in b.fingers if f.device == dev["name"]}
        assert lengths == {dev["l"]}, dev["name"]


def test_table_naming_a_device_the_sizing_lacks_is_refused(sizing, variants):
    broken = copy.deepcopy(sizing)
    broken["devices"] = [d for d in broken["devices"] if d["name"] not in ("MGB",)]
    with pytest.raises(LayoutError, match="MGB"):
        floorplan.compose(broken, variants)


def test_device_missing_from_the_table_is_refused(sizing, variants, monkeypatch):
    table = dict(floorplan.SINGLE_BLOCKS)
    table["bias_n"] = ("n", "VSS", [(["MB0"], [])])
    monkeypatch.setattr(floorplan, "SINGLE_BLOCKS", table)
    with pytest.raises(LayoutError, match="0 of the 1 fingers of MGB"):
        floorplan.compose(sizing, variants)


def test_device_drawn_twice_is_refused(sizing, variants, monkeypatch):
    table = dict(floorplan.SINGLE_BLOCKS)
    table["bias_n"] = ("n", "VSS", [(["MGB", "MGB", "MB0"], [])])
    monkeypatch.setattr(floorplan, "SINGLE_BLOCKS", table)
    with pytest.raises(LayoutError, match="2 of the 1 fingers of MGB"):
        floorplan.compose(sizing, variants)


def test_unknown_device_shape_is_refused(sizing, variants):
    broken = copy.deepcopy(sizing)
    for dev in broken["devices"]:
        if dev["name"] == "MGB":
            dev["w"] = 0.43
    with pytest.raises(KeyError):
        floorplan.compose(broken, variants)


# MIRROR RULES
def test_partner_map_pairs_both_ways_and_refuses_a_second_partner():
    nets = floorplan.partner_map()
    for a, b in floorplan.NET_PARTNERS:
        assert nets[a] == b and nets[b] == a
    with pytest.raises(LayoutError, match="two partners"):
        floorplan.partner_map((("A", "B"), ("B", "C")))


def test_every_device_has_one_mirror_image(sizing):
    devices = normalise(sizing)[2]
    partners = floorplan.device_partners(devices, floorplan.partner_map())
    assert partners["MINP"] == "MINN" and partners["MINN"] == "MINP"
    assert partners["MCL1A"] == "MCL2B" and partners["MCH2A"] == "MCH1B"
    assert partners["MEQ"] == "MEQ" and partners["MSHI"] == "MSHI"
    for name, twin in partners.items():
        assert partners[twin] == name


def test_device_without_mirror_image_is_refused(sizing):
    broken = copy.deepcopy(sizing)
    for dev in broken["devices"]:
        if dev["name"] == "MHN":
            dev["g"] = "DY"  # both hold devices on one side's net
    with pytest.raises(LayoutError, match="mirror images"):
        floorplan.device_partners(normalise(broken)[2], floorplan.partner_map())


def test_mirrored_blocks_are_mirror_images_finger_for_finger(built):
    lay, _, _ = built
    axis = lay.axis
    fingers = [f for b in lay.plan.blocks if b.name in floorplan.AXIS_BLOCKS or b.name[:-2] in
               floorplan.PAIR_BLOCKS for f in b.fingers]
    at = {(f.x, f.y): f for f in fingers}
    swap = lambda net: lay.nets.get(net, net)  # noqa: E731
    centred = 0
    for f in fingers:
        image = at.get((2 * axis - f.x - f.variant.width, f.y))
        assert image is not None, f.name
        if image is f:
            centred += 1
            continue
        if {f.device, image.device} == {"MSHI", "MSHR"}:
            # the two plate shorts share the axis side by side, each in the other's place
            continue
        assert image.device == lay.partners.get(f.device, f.device), f.name
        assert (image.left, image.right, image.gate) == (swap(f.right), swap(f.left), swap(f.gate)), f.name
        assert image.sideways != f.sideways
    assert centred == 1  # MEQ


def test_mirrored_pairs_are_routed_as_images(built):
    lay, routing, _ = built
    nodes = routing.nodes
    assert routing.mirrored, "no pair was routed as a mirror image"
    for a, b in routing.mirrored:
        image = {(n.layer, n.y, 2 * lay.axis - n.x) for n in (nodes[i] for i in routing.paths[b])}
        own = [(nodes[i].layer, nodes[i].y, nodes[i].x) for i in routing.paths[a]
               if abs(nodes[i].x - lay.axis) >= 400]
        missing = [p for p in own if not any((p[0], p[1], p[2] + d) in image for d in (0, -5, 5))]
        # what joins the two halves crosses the axis and has no image
        assert len(missing) <= len(own) // 2, (a, b)


# Listed miss: with version 1's floorplan not every matched pair finds mirrored halves
# (DX and DY interleave in the quad on both sides of the axis and wall each other in, and
# the gate nets find no way out under the coupling capacitors); those are routed as
# ordinary nets. doc/comparator.md gives their extracted capacitances.
@pytest.mark.xfail(strict=True, reason="listed miss: not every matched pair is routed as a mirror image")
def test_every_matched_pair_is_routed_as_an_image(built):
    _, routing, _ = built
    assert sorted(routing.mirrored) == sorted(floorplan.MATCHED_PAIRS)


# QUAD
def test_quad_is_common_centroid_with_dummies_at_the_row_ends(built):
    lay, _, _ = built
    quad = lay.blocks["quad"]
    centroids = blocks.finger_centroids(quad)
    assert sorted(centroids) == ["MINN", "MINP", "MREFN", "MREFP"]
    for dx, dy in centroids.values():
        assert abs(dx) <= 5 and abs(dy) <= 5
    for y in {f.y for f in quad.fingers}:
        row = sorted((f for f in quad.fingers if f.y == y), key=lambda f: f.x)
        assert row[0].dummy and row[-1].dummy
        assert not any(f.dummy for f in row[1:-1])


def test_quad_with_a_narrowed_device_still_centres_in_x(sizing, variants):
    lay = floorplan.compose(_narrowed(sizing), variants)
    for dx, _ in blocks.finger_centroids(lay.blocks["quad"]).values():
        assert abs(dx) <= 5


def test_quad_centroids_of_a_written_pattern():
    rows = [["P", "RN", "RP", "N", "P", "RN", "RP", "N"], ["N", "RP", "RN", "P", "N", "RP", "RN", "P"]]
    for dx, dy in blocks.centroid_offsets(rows).values():
        assert dx == pytest.approx(0) and dy == pytest.approx(0)
    lopsided = [["P", "P", "N", "N"], ["P", "P", "N", "N"]]
    assert blocks.centroid_offsets(lopsided)["P"][0] == pytest.approx(-1.0)
    assert blocks.centroid_offsets(lopsided)["N"][0] == pytest.approx(1.0)


# RINGS AND AREA
def test_every_block_has_a_closed_ring_inside_the_outer_ring(built):
    lay, _, _ = built
    plan = lay.plan
    for block in plan.blocks:
        if block.kind == "cap":
            continue
        inner = block.ring.grown(-RING_WIDTH)
        for finger in block.fingers:
            assert inner.x0 < finger.box.x0 and finger.box.x1 < inner.x1, finger.name
            assert inner.y0 < finger.box.y0 and finger.box.y1 < inner.y1, finger.name
        if block.kind == "p":
            assert block.well.x0 < block.ring.x0 and block.ring.x1 < block.well.x1
        assert plan.outer.x0 < block.box.x0 and block.box.x1 < plan.outer.x1, block.name
        assert plan.outer.y0 < block.box.y0 and block.box.y1 < plan.outer.y1, block.name


# The ring's tap lies on its centre line, 0.17 um wide.
def _tap_inner_edge(ring):
    return ring.grown(-(RING_WIDTH // 2 + 85))


def test_ring_around_3v3_devices_keeps_its_tap_clear_of_their_markers(built):
    # Magic writes hvi and hvntm 0.185 um beyond a 3.3 V diffusion; a tap that they do not
    # mark keeps 0.185 um from them (hvntm.6a, and 0.18 um for hvi: diff/tap.23)
    lay, _, _ = built
    natives = lay.blocks["natives"]
    thick = [r for f in natives.fingers for r in f.shapes("mvdiff")]
    assert thick, "the natives block holds no 3.3 V diffusion"
    marker = floorplan.bounding(thick).grown(185)
    tap = _tap_inner_edge(natives.ring)
    clear = (marker.x0 - tap.x0, tap.x1 - marker.x1, marker.y0 - tap.y0, tap.y1 - marker.y1)
    assert min(clear) >= 185, clear
    # the sides in x are the ones that the marker sets, at the rule and no further
    assert clear[0] == clear[1] == 185, clear
    assert natives.slack_taken == 95


def test_blocks_beside_a_pushed_out_ring_keep_the_gap_rules(built):
    lay, _, _ = built
    natives = lay.blocks["natives"]
    for other in lay.plan.blocks:
        if other.name in ("natives", "caps") or other.box.y1 < natives.box.y0 or other.box.y0 > natives.box.y1:
            continue
        gap = max(other.box.x0 - natives.box.x1, natives.box.x0 - other.box.x1)
        assert gap >= blocks.gap_between(natives, other), other.name


@pytest.mark.parametrize("taken", [0, 95, floorplan.SLACK, floorplan.SLACK + 500])
def test_slack_taken_never_cuts_into_the_gap_rules(taken):
    plain = blocks.Block("a", "n")
    pushed = blocks.Block("b", "n", slack_taken=taken)
    for a, b in ((plain, pushed), (pushed, plain)):
        assert floorplan._gap(a, b) == blocks.gap_between(a, b) + floorplan.SLACK - min(taken, floorplan.SLACK)
        assert floorplan._gap(a, b) >= blocks.gap_between(a, b)


def test_capacitors_lie_inside_the_outer_ring_without_touching(built):
    lay, _, _ = built
    caps = [c for b in lay.plan.blocks for c in b.caps]
    assert sorted(c.name for c in caps) == ["CBS", "CGR", "CINN", "CINP", "CREFN", "CREFP"]
    for i, a in enumerate(caps):
        assert lay.plan.outer.x0 < a.box.x0 and a.box.x1 < lay.plan.outer.x1, a.name
        for b in caps[i + 1:]:
            assert not a.box.grown(400).overlaps(b.box), (a.name, b.name)


# PORTS
def test_every_port_is_labelled_on_a_metal3_stub_at_the_cell_edge(sizing, built):
    lay, _, drawing = built
    outer = lay.plan.outer
    assert sorted(name for name, _, _ in drawing.labels) == sorted(sizing["ports"])
    stubs = {}
    for name, layer, rect in drawing.labels:
        assert layer == "m3" and rect.width == 330 and rect.height == 480, name
        assert rect.y1 == outer.y1 or rect.y0 == outer.y0, name
        assert any(painted.x0 <= rect.x0 and rect.x1 <= painted.x1 and painted.y0 <= rect.y0
                   and rect.y1 <= painted.y1 for painted in drawing.paint["m3"]), name
        stubs[name] = rect
    # the outputs are routed as images, their pins with them
    assert stubs["OUTN"].x0 == 2 * lay.axis - stubs["OUTP"].x1


def test_port_stubs_continue_along_metal3(built):
    # a via at the outermost row would leave a stub under metal3's minimum area
    _, routing, _ = built
    nodes = routing.nodes
    for net, edges in routing.edges.items():
        for a, b in edges:
            for stub, row in ((a, b), (b, a)):
                if nodes[stub].kind != "edge":
                    continue
                assert nodes[row].layer == "m3", net
                onward = [other for pair in edges if row in pair for other in pair if other not in (row, stub)]
                assert onward and all(nodes[n].layer == "m3" for n in onward), net


# SCRIPT
def test_script_draws_every_finger_and_labels_every_port(sizing, built):
    lay, _, drawing = built
    script = layout.render_tcl(lay.plan, drawing)
    made = re.findall(r"^magic::gencell sky130::sky130_fd_pr__(\S+) (\S+) (.*)$", script, re.M)
    names = [name for _, name, _ in made]
    assert len(names) == len(set(names))
    fingers = [f for b in lay.plan.blocks for f in b.fingers]
    assert len(names) == len(fingers) + len(sizing["capacitors"])
    assert sum(1 for n in names if n.startswith("DUMMY")) == 4
    for model, name, args in made:
        if not model.startswith("cap"):
            assert "nf 1 " in args and "guard 0" in args, name
    assert script.count("sideways") >= sum(1 for f in fingers if f.sideways)
    labels = re.findall(r"^label (\S+) c (metal\d)$", script, re.M)
    assert sorted(name for name, _ in labels) == sorted(sizing["ports"])
    assert script.count("port make") == len(sizing["ports"])
    assert script.rstrip().endswith("quit -noprompt")


# MAGIC RUNS
def test_variants_match_the_generators(sizing, tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("Magic is not installed")
    fresh = layout.probe_variants(sizing, tmp_path)
    committed = load_variants(VARIANTS)
    for key, variant in fresh.items():
        assert committed[key].to_json() == variant.to_json(), key.label()


def test_missing_magic_raises(sizing, tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "MAGIC", "magic-not-installed")
    with pytest.raises(LayoutError, match="not installed"):
        layout.write_layout(sizing, tmp_path)


def test_tcl_error_raises_with_the_log(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("no_such_command 1 2\nputs stdout DONE\nquit -noprompt\n")
    with pytest.raises(LayoutError, match="no_such_command"):
        magic.run_magic(script, tmp_path, "DONE")


def test_script_that_stops_early_raises(tmp_path):
    script = tmp_path / "early.tcl"
    script.write_text("quit -noprompt\nputs stdout DONE\n")
    with pytest.raises(LayoutError, match="failed"):
        magic.run_magic(script, tmp_path, "DONE")


def test_time_out_raises(tmp_path):
    script = tmp_path / "slow.tcl"
    script.write_text("after 20000\nputs stdout DONE\nquit -noprompt\n")
    with pytest.raises(LayoutError, match="longer than"):
        magic.run_magic(script, tmp_path, "DONE", timeout=1)


def test_missing_gds_raises(sizing, variants, built, tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "probe_variants", lambda sizing, folder: variants)
    monkeypatch.setattr(layout, "build", lambda sizing, variants: built)
    monkeypatch.setattr(layout, "render_tcl",
                        lambda plan, drawing: f"puts stdout {layout.DONE}\nquit -noprompt\n")
    with pytest.raises(LayoutError, match="did not write"):
        layout.write_layout(sizing, tmp_path)
