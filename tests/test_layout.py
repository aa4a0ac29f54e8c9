from __future__ import annotations

import copy
import json
import re

import pytest

from conftest import CASES
from niaset import layout, layout_magic
from niaset.layout_geometry import LayoutError, load_variants
from niaset.layout_place import (RING_WIDTH, Dev, centroid_offsets, finger_centroids, normalise,
                                 quad_block, quad_rows)

SMALL = CASES / "layout_small.json"
VARIANTS = CASES / "layout_small_variants.json"


@pytest.fixture(scope="module")
def small():
    return json.loads(SMALL.read_text())


@pytest.fixture(scope="module")
def variants():
    return load_variants(VARIANTS)


@pytest.fixture(scope="module")
def built(small, variants):
    return layout.build(small, variants)


# SCRIPT
def test_script_draws_every_finger_and_capacitor(small, built):
    plan, _, drawing = built
    script = layout.render_tcl(plan, drawing)
    made = re.findall(r"^magic::gencell sky130::sky130_fd_pr__(\S+) (\S+) (.*)$", script, re.M)
    names = [name for _, name, _ in made]
    assert len(names) == len(set(names))
    for dev in small["devices"]:
        own = [n for n in names if n.split("_")[0] == dev["name"]]
        assert len(own) == dev["fingers"], dev["name"]
    for cap in small["capacitors"]:
        assert cap["name"] in names
    dummies = [n for n in names if n.startswith("DUMMY")]
    assert len(dummies) == 4
    for model, name, args in made:
        if not model.startswith("cap"):
            assert "nf 1 " in args and "guard 0" in args, name


def test_script_labels_every_port_on_metal(small, built):
    plan, _, drawing = built
    script = layout.render_tcl(plan, drawing)
    labels = re.findall(r"^label (\S+) c (metal\d)$", script, re.M)
    assert sorted(name for name, _ in labels) == sorted(small["ports"])
    assert script.count("port make") == len(small["ports"])
    assert script.rstrip().endswith("quit -noprompt")
    assert f"gds write {plan.cell}.gds" in script


def test_every_group_has_a_closed_ring(small, built):
    plan, _, _ = built
    groups = {d["group"] for d in small["devices"]}
    rings = {b.name for b in plan.blocks if b.ring is not None}
    assert rings == groups
    for block in plan.blocks:
        if block.ring is None:
            continue
        inner = block.ring.grown(-RING_WIDTH)
        for finger in block.fingers:
            assert inner.x0 < finger.box.x0 and finger.box.x1 < inner.x1
            assert inner.y0 < finger.box.y0 and finger.box.y1 < inner.y1
        if block.kind == "p":
            assert block.well.x0 < block.ring.x0 and block.ring.x1 < block.well.x1
    assert all(b.box.x0 > plan.outer.x0 and b.box.x1 < plan.outer.x1 for b in plan.blocks)


# QUAD
@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10, 12])
def test_quad_rows_are_common_centroid(fingers):
    rows = quad_rows(["A", "B", "C", "D"], fingers)
    for row in rows:
        assert len(row) == 2 * fingers
        for name in "ABCD":
            assert row.count(name) == fingers // 2
    for dx, dy in centroid_offsets(list(rows)).values():
        assert dx == pytest.approx(0) and dy == pytest.approx(0)


def test_quad_fingers_centre_on_the_quad(small, variants):
    devices = [d for d in normalise(small)[2] if d.group == "quad"]
    block = quad_block(devices, variants, "VSS")
    centroids = finger_centroids(block)
    assert sorted(centroids) == sorted(d.name for d in devices)
    for dx, dy in centroids.values():
        assert abs(dx) <= 5 and abs(dy) <= 5
    ends = sorted(block.fingers, key=lambda f: (f.y, f.x))
    assert ends[0].dummy and ends[-1].dummy


def test_quad_with_a_narrowed_device_still_centres_in_x(small, variants):
    devices = [d for d in normalise(small)[2] if d.group == "quad"]
    first = devices[0]
    narrow = Dev(first.name, first.model, first.d, first.g, first.s, first.b, 0.5, first.l,
                 first.fingers, "quad")
    block = quad_block([narrow] + devices[1:], variants, "VSS")
    for dx, _ in finger_centroids(block).values():
        assert abs(dx) <= 5


def test_quad_one_finger_off_is_refused(small, variants):
    devices = [d for d in normalise(small)[2] if d.group == "quad"]
    odd = [Dev(d.name, d.model, d.d, d.g, d.s, d.b, d.w, d.l, 3, d.group) for d in devices]
    with pytest.raises(LayoutError, match="even"):
        quad_block(odd, variants, "VSS")
    uneven = devices[:3] + [Dev(devices[3].name, devices[3].model, devices[3].d, devices[3].g,
                                devices[3].s, devices[3].b, devices[3].w, devices[3].l, 6, "quad")]
    with pytest.raises(LayoutError, match="share"):
        quad_block(uneven, variants, "VSS")
    with pytest.raises(LayoutError, match="four"):
        quad_rows(["A", "B", "C"], 4)


# INPUTS THAT CANNOT BE DRAWN
def test_group_mixing_nmos_and_pmos_is_refused(small, variants):
    broken = copy.deepcopy(small)
    broken["devices"][6]["group"] = "tail"
    with pytest.raises(LayoutError, match="mixes"):
        layout.build(broken, variants)


def test_second_substrate_net_is_refused(small, variants):
    broken = copy.deepcopy(small)
    broken["devices"][4]["b"] = "VSUB2"
    with pytest.raises(LayoutError, match="substrate"):
        layout.build(broken, variants)


def test_unknown_device_shape_is_refused(small, variants):
    broken = copy.deepcopy(small)
    broken["devices"][4]["w"] = 1.01
    with pytest.raises(LayoutError, match="no generated cell"):
        layout.build(broken, variants)


# MAGIC RUNS
def test_missing_magic_raises(small, tmp_path, monkeypatch):
    monkeypatch.setattr(layout_magic, "MAGIC", "magic-not-installed")
    with pytest.raises(LayoutError, match="not installed"):
        layout.write_layout(small, tmp_path)


def test_tcl_error_raises_with_the_log(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("no_such_command 1 2\nputs stdout DONE\nquit -noprompt\n")
    with pytest.raises(LayoutError, match="no_such_command"):
        layout_magic.run_magic(script, tmp_path, "DONE")


def test_script_that_stops_early_raises(tmp_path):
    script = tmp_path / "early.tcl"
    script.write_text("quit -noprompt\nputs stdout DONE\n")
    with pytest.raises(LayoutError, match="failed"):
        layout_magic.run_magic(script, tmp_path, "DONE")


def test_time_out_raises(tmp_path):
    script = tmp_path / "slow.tcl"
    script.write_text("after 20000\nputs stdout DONE\nquit -noprompt\n")
    with pytest.raises(LayoutError, match="longer than"):
        layout_magic.run_magic(script, tmp_path, "DONE", timeout=1)


def test_missing_gds_raises(small, variants, tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "probe_variants", lambda sizing, folder: variants)
    monkeypatch.setattr(layout, "render_tcl",
                        lambda plan, drawing: f"puts stdout {layout.DONE}\nquit -noprompt\n")
    with pytest.raises(LayoutError, match="did not write"):
        layout.write_layout(small, tmp_path)
