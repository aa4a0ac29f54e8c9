"""Pin access of LEF abstracts: minimum widths and a way in from outside the cell."""
from __future__ import annotations

import pytest

from conftest import CASES
from niaset import pins

VIEW = CASES.parent.parent / "views" / "comparator.lef"


@pytest.fixture(scope="module")
def tech():
    return pins.read_tech()


def _lef(tmp_path, pin_shapes, obstructions=(), others=(), size=(10, 10), origin=None):
    """A one-cell LEF; shapes are (layer, x0, y0, x1, y1) in um."""
    lines = ["VERSION 5.7 ;", "MACRO comparator", "  CLASS BLOCK ;"]
    if origin:
        lines.append(f"  ORIGIN {origin[0]:.3f} {origin[1]:.3f} ;")
    lines.append(f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;")
    for name, shapes in [("A", pin_shapes)] + [(f"B{i}", [s]) for i, s in enumerate(others)]:
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", "    PORT"]
        for layer, *box in shapes:
            lines += [f"      LAYER {layer} ;", "        RECT " + " ".join(f"{v:.3f}" for v in box) + " ;"]
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        for layer, *box in obstructions:
            lines += [f"      LAYER {layer} ;", "        RECT " + " ".join(f"{v:.3f}" for v in box) + " ;"]
        lines.append("  END")
    lines += ["END comparator", "END LIBRARY"]
    path = tmp_path / "cell.lef"
    path.write_text("\n".join(lines) + "\n")
    return path


def _problems(path, tech, pin="A"):
    reports = pins.pin_reports(pins.read_lef(path, "comparator"), tech)
    return next(r.problems for r in reports if r.pin == pin)


def _covered(layers, hole=None):
    """Obstructions over the whole cell on each layer, with an optional hole (x0, y0, x1, y1)."""
    shapes = []
    for layer in layers:
        if hole is None:
            shapes.append((layer, 0, 0, 10, 10))
        else:
            x0, y0, x1, y1 = hole
            shapes += [(layer, 0, 0, 10, y0), (layer, 0, y1, 10, 10),
                       (layer, 0, y0, x0, y1), (layer, x1, y0, 10, y1)]
    return shapes


# KIT RULES
def test_kit_rules_are_read_from_the_technology_lef(tech):
    assert tech.names() == ["li1", "met1", "met2", "met3", "met4", "met5"]
    assert tech.layer("met2").width == 140 and tech.layer("met3").width == 300
    assert tech.layer("met3").space_to(300) == 300 and tech.layer("met3").space_to(3000) == 400
    low, high = tech.pads[("met2", "met3")][0]
    assert high == pins.Rect(-165, -165, 165, 165)


def test_missing_technology_lef_fails(tmp_path):
    with pytest.raises(pins.PinError, match="not found"):
        pins.read_tech(tmp_path / "none.tlef")


SHORT_TECH = """LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.14
    {table}
END met1
VIA M1X DEFAULT
  LAYER met1 ;
  {rect}
END M1X
"""


@pytest.mark.parametrize("table, rect", [("WIDTH 3 ;", "RECT -0.1 -0.1 0.1 0.1 ;"),
                                         ("WIDTH 3 0.28 ;", "RECT -0.1 -0.1 0.1 ;")])
def test_technology_lef_with_a_short_line_fails(tmp_path, table, rect):
    path = tmp_path / "short.tlef"
    path.write_text(SHORT_TECH.format(table=table, rect=rect))
    with pytest.raises(pins.PinError, match="does not hold"):
        pins.read_tech(path)


def test_technology_lef_without_layers_fails(tmp_path):
    path = tmp_path / "empty.tlef"
    path.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(pins.PinError, match="no routing layer"):
        pins.read_tech(path)


# WIDTH
@pytest.mark.parametrize("layer, width, ok", [("met2", 0.140, True), ("met2", 0.135, False),
                                              ("met3", 0.300, True), ("met3", 0.295, False)])
@pytest.mark.parametrize("upright", [True, False])
def test_pin_width_against_the_layer_minimum(tmp_path, tech, layer, width, ok, upright):
    box = (layer, 0, 4, width, 6) if upright else (layer, 4, 0, 6, width)
    problems = _problems(_lef(tmp_path, [box]), tech)
    assert (not any("under the minimum" in p for p in problems)) == ok, problems


def test_pin_on_an_unknown_layer_fails(tmp_path, tech):
    problems = _problems(_lef(tmp_path, [("met9", 0, 4, 1, 6)]), tech)
    assert any("met9 is not a routing layer" in p for p in problems)


# REACH
def test_pin_at_the_cell_edge_is_reached(tmp_path, tech):
    assert _problems(_lef(tmp_path, [("met2", 0, 4, 1, 4.3)], _covered(["met3", "met4"])), tech) == []


def test_pin_in_a_hole_under_covered_layers_is_not_reached(tmp_path, tech):
    # the present view of issue 23: a hole around the pin, the layers above covered
    obs = _covered(["met2"], hole=(4.5, 4.5, 5.5, 5.5)) + _covered(["li1", "met1", "met3", "met4"])
    problems = _problems(_lef(tmp_path, [("met2", 4.86, 4.84, 5.14, 5.16)], obs), tech)
    assert problems == ["no wire can reach it from outside the cell"]


@pytest.mark.parametrize("gap, ok", [(0.425, True), (0.415, False)])
def test_channel_to_the_edge_on_the_pins_layer(tmp_path, tech, gap, ok):
    # narrow obstructions either side of a channel from the pin to the left edge, and one
    # behind the pin; a 0.14 um wire needs 0.14 um of space on both sides
    y0 = 5 - gap / 2
    obs = [("met2", 0, y0 - 1, 6, y0), ("met2", 0, y0 + gap, 6, y0 + gap + 1),
           ("met2", 6, y0 - 1, 7, y0 + gap + 1)]
    obs += _covered(["li1", "met1", "met3", "met4"])
    problems = _problems(_lef(tmp_path, [("met2", 4.8, 4.8, 5.2, 5.2)], obs), tech)
    assert (problems == []) == ok, problems


def _walls(bottom_wide, top_wide):
    """A 0.95 um met3 channel from x = 0 to a pin at x = 4.2, walled in by 0.3 um strips or by
    3 um and wider blocks; the rest of the cell is covered by blocks behind the strips."""
    shapes = [("met3", 5, 0, 10, 10)]
    shapes += [("met3", 0, 0, 5, 4.5)] if bottom_wide else [("met3", 0, 4.2, 5, 4.5), ("met3", 0, 0, 5, 4.2)]
    shapes += [("met3", 0, 5.45, 5, 10)] if top_wide else [("met3", 0, 5.45, 5, 5.75), ("met3", 0, 5.75, 5, 10)]
    return shapes + _covered(["li1", "met1", "met2", "met4"])


@pytest.mark.parametrize("bottom_wide, top_wide, ok", [(False, False, True), (True, False, False),
                                                      (False, True, False), (True, True, False)])
def test_spacing_follows_the_width_of_the_obstruction(tmp_path, tech, bottom_wide, top_wide, ok):
    # a minimum met3 wire needs 0.3 + 0.15 um beside a strip and 0.4 + 0.15 um beside a block:
    # 0.9 um of the 0.95 um channel between two strips, 1.0 um beside one block
    pin = [("met3", 4.2, 4.6, 5.0, 5.4)]
    problems = _problems(_lef(tmp_path, pin, _walls(bottom_wide, top_wide)), tech)
    assert (problems == []) == ok, problems


@pytest.mark.parametrize("hole, ok", [(1.19, True), (1.17, False)])
def test_opening_above_the_pin(tmp_path, tech, hole, ok):
    # a met2 pin walled in on met2, met3 covered by wide blocks but for a hole over it, met4
    # free: the via3 pad of 0.38 by 0.32 um needs 0.4 um to the blocks, 1.18 um of hole
    x0, x1 = 5 - hole / 2, 5 + hole / 2
    met3 = [("met3", 0, 0, x0, 10), ("met3", x1, 0, 10, 10), ("met3", 0, 0, 10, x0), ("met3", 0, x1, 10, 10)]
    obs = _covered(["met2"], hole=(4, 4, 6, 6)) + met3 + _covered(["li1", "met1"])
    problems = _problems(_lef(tmp_path, [("met2", 4.7, 4.7, 5.3, 5.3)], obs), tech)
    assert (problems == []) == ok, problems


def test_another_pin_blocks_the_way(tmp_path, tech):
    obs = [("met2", 0, 3, 6, 4.5), ("met2", 0, 5.5, 6, 7), ("met2", 6, 3, 7, 7)]
    obs += _covered(["li1", "met1", "met3", "met4"])
    pin = [("met2", 5, 4.8, 5.4, 5.2)]
    assert _problems(_lef(tmp_path, pin, obs), tech) == []
    assert _problems(_lef(tmp_path, pin, obs, others=[("met2", 2, 4.5, 2.3, 5.5)]), tech) != []


def test_origin_moves_the_shapes(tmp_path):
    # with ORIGIN 0 2 a pin drawn at y = -2 sits on the lower edge of the cell
    macro = pins.read_lef(_lef(tmp_path, [("met2", 4, -2, 4.3, -1)], origin=(0, 2)), "comparator")
    assert macro.pins["A"] == [("met2", pins.Rect(4000, 0, 4300, 1000))]


# INPUTS THAT CANNOT BE READ
def test_missing_lef_fails(tmp_path):
    with pytest.raises(pins.PinError, match="not found"):
        pins.read_lef(tmp_path / "none.lef", "comparator")


def test_rect_with_three_numbers_fails():
    with pytest.raises(pins.PinError, match="cannot read 'RECT"):
        pins.read_lef(CASES / "lef_garbled_rect.lef", "comparator")


@pytest.mark.parametrize("text, message", [
    ("MACRO other\nEND other\nEND LIBRARY\n", "no macro comparator"),
    ("MACRO comparator\n  SIZE 1 BY 1 ;\n", "not closed"),
    ("MACRO comparator\n  SIZE 1 BY x ;\nEND comparator\n", "'x' is not a number"),
    ("MACRO comparator\n  CLASS BLOCK ;\nEND comparator\n", "has no size"),
    ("MACRO comparator\n  SIZE 1 BY 1 ;\n  PIN A\n    POLYGON 0 0 1 1 ;\n  END A\nEND comparator\n",
     "cannot read"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    path = tmp_path / "bad.lef"
    path.write_text(text)
    with pytest.raises(pins.PinError, match=message):
        pins.read_lef(path, "comparator")


def test_pin_without_shapes_fails(tmp_path, tech):
    path = tmp_path / "empty.lef"
    path.write_text("MACRO comparator\n  SIZE 1 BY 1 ;\n  PIN A\n    PORT\n    END\n  END A\nEND comparator\n")
    assert _problems(path, tech) == ["no shape"]


# THE HAND-OVER VIEW
def test_every_pin_of_the_comparator_view_is_legal_and_reached(tech):
    reports = pins.pin_reports(pins.read_lef(VIEW, "comparator"), tech)
    assert sorted(r.pin for r in reports) == sorted(["VDD", "VSS", "CLK", "INP", "INN", "REFP", "REFN", "VCM",
                                                     "IBIAS", "OUTP", "OUTN"])
    assert {r.pin: r.problems for r in reports if r.problems} == {}
