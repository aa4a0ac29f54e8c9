"""niaset.markers: the spacing of taps and diffusion to the 3.3 V markers (diff/tap.23, hvntm.6a).

Each layout is written by tests/cases/markers_layout.py in KLayout: a 2 x 2 um marker square
at the origin and 0.17 um stripes at set distances, so each place the check reports is the
centre of the two facing edges, which each test states from the distances the case draws.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from conftest import CASES
from niaset import markers
from niaset.markers import MarkerError, Violation


@pytest.fixture(scope="module")
def layouts(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("markers")
    subprocess.run(["klayout", "-b", "-r", str(CASES / "markers_layout.py"), "-rd", f"out={folder}"],
                   check=True, capture_output=True)
    return folder


def _check(case: str, folder: Path) -> list[Violation]:
    return markers.check(folder / f"{case}.gds", "markers")


def test_tap_just_inside_the_limit_of_hvi_is_caught_where_it_lies(layouts):
    # the tap's right edge at x = -0.175, the marker's left edge at x = 0; both 2 um tall
    assert _check("tap_175_left", layouts) == [Violation("diff/tap.23", -0.0875, 1.0)]


def test_tap_at_the_limit_of_hvi_passes(layouts):
    assert _check("tap_180_left", layouts) == []


def test_diffusion_just_inside_the_limit_of_hvi_is_caught_where_it_lies(layouts):
    assert _check("diff_175_right", layouts) == [Violation("diff/tap.23", 2.0875, 1.0)]


def test_diffusion_at_the_limit_of_hvi_passes(layouts):
    assert _check("diff_180_right", layouts) == []


@pytest.mark.parametrize("case, x", [("near_left", -0.0875), ("near_right", 2.0875)])
def test_only_the_near_one_of_two_taps_is_reported_in_either_order(layouts, case, x):
    assert _check(case, layouts) == [Violation("diff/tap.23", x, 1.0)]


def test_p_tap_just_inside_the_limit_of_hvntm_is_caught(layouts):
    # 0.18 um keeps diff/tap.23 but not hvntm.6a's 0.185 um
    assert _check("native_tap_180", layouts) == [Violation("hvntm.6a", -0.09, 1.0)]


def test_p_tap_at_the_limit_of_hvntm_passes(layouts):
    assert _check("native_tap_185", layouts) == []


def test_tap_that_hvi_marks_is_not_judged(layouts):
    assert _check("tap_marked", layouts) == []


def test_summary_names_each_rule_and_every_place():
    lines = markers.summary([Violation("hvntm.6a", 29.5, 31.325), Violation("hvntm.6a", 40.9, 31.325)])
    assert lines[0].startswith("pass diff/tap.23: 0 places")
    assert lines[1].startswith("FAIL hvntm.6a: 2 places under 0.185 um")
    assert lines[1].endswith("(29.5, 31.325), (40.9, 31.325)")


def test_command_fails_on_a_violation_and_passes_a_clean_layout(layouts, capsys):
    assert markers.main([str(layouts / "tap_175_left.gds"), "--top", "markers"]) == 1
    assert "FAIL diff/tap.23: 1 places" in capsys.readouterr().out
    assert markers.main([str(layouts / "tap_180_left.gds"), "--top", "markers"]) == 0


# INPUTS THAT GIVE NO VERDICT
def test_missing_layout_fails(tmp_path):
    with pytest.raises(MarkerError, match="not found"):
        markers.check(tmp_path / "none.gds", "markers")
    assert markers.main([str(tmp_path / "none.gds"), "--top", "markers"]) == 1


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not GDSII\n")
    with pytest.raises(MarkerError, match="did not finish"):
        markers.check(garbled, "markers")


def test_cell_that_the_layout_lacks_fails(layouts):
    with pytest.raises(MarkerError, match="did not finish"):
        markers.check(layouts / "tap_180_left.gds", "nocell")


def test_missing_klayout_fails(layouts, monkeypatch):
    layout = layouts / "tap_180_left.gds"
    monkeypatch.setattr(markers.shutil, "which", lambda name: None)
    with pytest.raises(MarkerError, match="not installed"):
        markers.check(layout, "markers")


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>{categories}</categories>
 <items>{items}</items>
</report-database>
"""


def _report(tmp_path, categories, items="") -> Path:
    path = tmp_path / "report.lyrdb"
    names = "".join(f"<category><name>{name}</name></category>" for name in categories)
    path.write_text(REPORT.format(categories=names, items=items))
    return path


def test_report_that_misses_a_rule_fails(tmp_path):
    with pytest.raises(MarkerError, match="does not declare hvntm.6a"):
        markers.read_report(_report(tmp_path, ["'diff/tap.23'"]))


def test_missing_report_fails(tmp_path):
    with pytest.raises(MarkerError, match="cannot be read"):
        markers.read_report(tmp_path / "none.lyrdb")


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text("<report-database><categories>")
    with pytest.raises(MarkerError, match="cannot be read"):
        markers.read_report(path)


@pytest.mark.parametrize("value, message", [("text: 'x'", "unknown kind"), ("edge-pair: ()", "no point")])
def test_report_value_that_cannot_be_placed_fails(tmp_path, value, message):
    item = f"<item><category>'diff/tap.23'</category><values><value>{value}</value></values></item>"
    with pytest.raises(MarkerError, match=message):
        markers.read_report(_report(tmp_path, ["'diff/tap.23'", "hvntm.6a"], item))


def test_report_item_of_an_undeclared_rule_fails(tmp_path):
    item = "<item><category>poly.1</category><values><value>edge: (0,0;1,0)</value></values></item>"
    with pytest.raises(MarkerError, match="undeclared rule 'poly.1'"):
        markers.read_report(_report(tmp_path, ["'diff/tap.23'", "hvntm.6a"], item))
