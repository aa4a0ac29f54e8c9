from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from conftest import CASES, DRAFT, VERSION1, files_under, run_cli
from niaset import cli, kit
from niaset.sizing import Sizing, SizingError, Well, load_sizing

COMMANDS = ("netlist", "layout")

# (case file, or None for a file that does not exist; what the message must say)
BAD = {
    "missing": (None, "sizing file not found"),
    "garbled": ("sizing_garbled.json", "not valid JSON"),
    "incomplete": ("sizing_no_l.json", "MN1: missing key l"),
    "unknown_model": ("sizing_unknown_model.json",
                      "MN2: unknown device model 'nfet_g5v0d10v5' (allowed: nfet_01v8, pfet_01v8, "
                      "nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt)"),
    "lvt_l034": ("sizing_lvt_l034.json", "MP1: pfet_01v8_lvt needs l >= 0.35 um, got 0.34"),
    "w041": ("sizing_w041.json", "MN1: nfet_01v8_lvt needs w >= 0.42 um, got 0.41"),
    "nokit": ("sizing_nokit.json", "kit must be 'sky130A', got 'nokit'"),
    "duplicate": ("sizing_duplicate.json", "MP1: duplicate name: devices[1] is already named MP1"),
    "port_unused": ("sizing_port_unused.json", "ports: port OUTN is not connected"),
    "nonnumeric": ("sizing_nonnumeric.json", "MN1: nfet_01v8_lvt needs a number for w (um), got '1u'"),
    "native_w05": ("sizing_native_w05.json",
                   "MN3: nfet_03v3_nvt exists only at W/L (um) 0.42/0.5, 0.7/0.5, 1/0.5, 4/0.5, "
                   "10/0.5, 0.42/0.6, 0.7/0.6, 1/0.6, 0.42/0.8; got 0.5/0.5"),
    "native_l08": ("sizing_native_l08.json", "MN3: nfet_03v3_nvt exists only at W/L (um) "),
    "native_w043": ("sizing_native_w043.json", "MN3: nfet_03v3_nvt exists only at W/L (um) "),
    "native_w10_l06": ("sizing_native_w10_l06.json", "MN3: nfet_03v3_nvt exists only at W/L (um) "),
    "body_no_pwell": ("sizing_body_no_pwell.json",
                      "MN1: nfet_01v8_lvt needs b on VSS or on the net of a pwell (no pwell in wells), "
                      "got 'PB'"),
    "well_dnwell": ("sizing_well_dnwell.json", "WP1: unknown well kind 'dnwell' (allowed: pwell, nwell)"),
    "well_empty": ("sizing_well_empty.json", "WP2: pwell on net PB2 holds no device"),
}

# the end of each off-bin message, which names the size
BAD_SIZE = {"native_l08": "got 1/0.8", "native_w043": "got 0.43/0.5", "native_w10_l06": "got 10/0.6"}

GOOD = ("sizing_tiny.json", "sizing_lvt_l035.json", "sizing_w042.json", "sizing_native.json",
        "sizing_wells.json")

NATIVE_LINES = (
    "XMN3 OUTP INP VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3\n",
    "XMN4 OUTP INP VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1\n",
    "XMN5 OUTP INP VSS VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2\n",
)


def _case_path(tmp_path: Path, case: str | None) -> Path:
    if case is None:
        return tmp_path / "no_such_sizing.json"
    # a copy, so that the case's folder is the only place a file could appear
    dst = tmp_path / case
    shutil.copy(CASES / case, dst)
    return dst


def _out(tmp_path: Path, command: str) -> Path:
    return tmp_path / ("out.spice" if command == "netlist" else "layout_out")


def _assert_one_clear_error(run, sizing_path: Path, expected: str) -> None:
    assert run.returncode == 1, run
    assert run.stdout == "", run
    assert "Traceback" not in run.stderr, run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    line = lines[0]
    assert line.startswith("niaset: error: "), line
    assert str(sizing_path) in line, line
    assert expected in line, line


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("name", list(BAD))
def test_bad_sizing_stops_with_one_clear_error(tmp_path, command, name):
    case, expected = BAD[name]
    sizing = _case_path(tmp_path, case)
    out = _out(tmp_path, command)
    before = files_under(tmp_path)
    run = run_cli(command, "tiny", "--sizing", str(sizing), "--out", str(out))
    _assert_one_clear_error(run, sizing, expected)
    assert run.stderr.rstrip().endswith(BAD_SIZE.get(name, "")), run.stderr
    assert not out.exists()
    assert files_under(tmp_path) == before


@pytest.mark.parametrize("name", list(BAD))
def test_bad_sizing_never_reaches_the_layout_generator(tmp_path, stub_layout, capsys, name):
    case, expected = BAD[name]
    sizing = _case_path(tmp_path, case)
    out = tmp_path / "layout_out"
    assert cli.main(["layout", "tiny", "--sizing", str(sizing), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("niaset: error: ") and expected in err
    assert stub_layout.calls == []
    assert not out.exists()


def test_bad_sizing_keeps_an_existing_netlist(tmp_path):
    out = tmp_path / "out.spice"
    out.write_text("old netlist\n")
    sizing = _case_path(tmp_path, "sizing_lvt_l034.json")
    run = run_cli("netlist", "tiny", "--sizing", str(sizing), "--out", str(out))
    assert run.returncode == 1
    assert out.read_text() == "old netlist\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out.spice", "sizing_lvt_l034.json"]


@pytest.mark.parametrize("case", GOOD)
def test_good_sizing_passes_netlist(tmp_path, case):
    sizing = _case_path(tmp_path, case)
    out = tmp_path / "out.spice"
    run = run_cli("netlist", "tiny", "--sizing", str(sizing), "--out", str(out))
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    text = out.read_text()
    assert text.startswith("* generated by 'niaset netlist tiny --sizing ")
    assert ".subckt tiny VDD VSS INP OUTP\n" in text
    if case == "sizing_lvt_l035.json":
        assert "XMP1 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2\n" in text
    if case == "sizing_w042.json":
        assert "XMN1 X INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2\n" in text
    if case == "sizing_native.json":
        for line in NATIVE_LINES:
            assert line in text
    if case == "sizing_wells.json":
        assert "XMN1 X INP VSS PB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2\n" in text
        assert "XMP1 X X VDD NB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2\n" in text


@pytest.mark.parametrize("case", GOOD)
def test_good_sizing_passes_layout(tmp_path, stub_layout, capsys, case):
    sizing_path = _case_path(tmp_path, case)
    out = tmp_path / "layout_out"
    rc = cli.main(["layout", "tiny", "--sizing", str(sizing_path), "--out", str(out)])
    captured = capsys.readouterr()
    assert rc == 0, captured.err
    assert len(stub_layout.calls) == 1
    sizing, out_dir = stub_layout.calls[0]
    assert isinstance(sizing, Sizing)
    assert sizing == load_sizing(sizing_path)
    assert Path(out_dir) == out


def test_layout_default_out_dir(tmp_path, stub_layout, monkeypatch):
    (tmp_path / "designs").mkdir()
    shutil.copy(CASES / "sizing_tiny.json", tmp_path / "designs" / "tiny_v1.json")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["layout", "tiny"]) == 0
    assert Path(stub_layout.calls[0][1]) == Path("build/tiny")


# --- the check itself, in-process --------------------------------------------

def _write(tmp_path: Path, data: object) -> Path:
    path = tmp_path / "s.json"
    path.write_text(json.dumps(data))
    return path


def _tiny() -> dict:
    return json.loads((CASES / "sizing_tiny.json").read_text())


def _edit(fn):
    data = _tiny()
    fn(data)
    return data


def _dev(data, name):
    return next(d for d in data["devices"] if d["name"] == name)


def _native(name, w, l, b="VSS"):  # noqa: E741
    return {"name": name, "model": "nfet_03v3_nvt", "d": "OUTP", "g": "INP", "s": "VSS", "b": b,
            "w": w, "l": l, "fingers": 1, "group": "native"}


def _add_native(w, l, b="VSS"):  # noqa: E741
    return lambda d: d["devices"].append(_native("MN3", w, l, b))


def _pwell(name="WP1", net="PB"):
    return {"name": name, "kind": "pwell", "net": net}


def _nwell(name="WN1", net="NB"):
    return {"name": name, "kind": "nwell", "net": net}


def _in_wells(wells, **bodies):
    """Set the wells and move the named devices onto other body nets."""
    def fn(data):
        data["wells"] = wells
        for name, net in bodies.items():
            _dev(data, name)["b"] = net
    return fn


MORE_BAD = {
    "no_ports_key": (lambda d: d.pop("ports"), "top level: missing key ports"),
    "unknown_top_key": (lambda d: d.update(comment="x"), "top level: unknown key comment"),
    "unknown_device_key": (lambda d: _dev(d, "MN1").update(nf=2), "MN1: unknown key nf"),
    "fingers_zero": (lambda d: _dev(d, "MN1").update(fingers=0),
                     "MN1: nfet_01v8_lvt needs fingers as an integer >= 1, got 0"),
    "fingers_float": (lambda d: _dev(d, "MN1").update(fingers=2.5),
                      "MN1: nfet_01v8_lvt needs fingers as an integer >= 1, got 2.5"),
    "fingers_bool": (lambda d: _dev(d, "MN1").update(fingers=True),
                     "MN1: nfet_01v8_lvt needs fingers as an integer >= 1, got true"),
    "l_below_fet_min": (lambda d: _dev(d, "MN2").update(l=0.14),
                        "MN2: nfet_01v8 needs l >= 0.15 um, got 0.14"),
    "pfet_w_below_min": (lambda d: _dev(d, "MP2").update(w=0.41),
                         "MP2: pfet_01v8 needs w >= 0.42 um, got 0.41"),
    "lvt_pfet_w_below_min": (lambda d: _dev(d, "MP1").update(w=0.41),
                             "MP1: pfet_01v8_lvt needs w >= 0.42 um, got 0.41"),
    "mim_w_small": (lambda d: d["capacitors"][0].update(w=1.99),
                    "C1: cap_mim_m3_1 needs w >= 2 um, got 1.99"),
    "mim_l_small": (lambda d: d["capacitors"][1].update(l=1.5),
                    "C2: cap_mim_m3_1 needs l >= 2 um, got 1.5"),
    "mim_fingers_zero": (lambda d: d["capacitors"][1].update(fingers=0),
                         "C2: cap_mim_m3_1 needs fingers as an integer >= 1, got 0"),
    "cap_model_as_device": (lambda d: _dev(d, "MN2").update(model="cap_mim_m3_1"),
                            "MN2: cap_mim_m3_1 is a capacitor model"),
    "fet_model_as_cap": (lambda d: d["capacitors"][0].update(model="nfet_01v8"),
                         "C1: nfet_01v8 is a transistor model"),
    "kit_name_prefix": (lambda d: _dev(d, "MN2").update(model="sky130_fd_pr__nfet_01v8"),
                        "MN2: unknown device model 'sky130_fd_pr__nfet_01v8'"),
    "dup_cap_and_device": (lambda d: d["capacitors"][0].update(name="mn1"),
                           "mn1: duplicate name: devices[0] is already named MN1"),
    "dup_port": (lambda d: d["ports"].append("VDD"), "ports: port VDD is listed twice"),
    "ports_not_list": (lambda d: d.update(ports="VDD VSS"), "ports must be a non-empty list"),
    "port_with_space": (lambda d: d["ports"].append("OUT P"), "ports: net OUT P must be a net name"),
    "bad_net": (lambda d: _dev(d, "MN1").update(g=""), "MN1: net g must be a net name"),
    "nan_size": (lambda d: _dev(d, "MN1").update(w=float("nan")), "MN1: nfet_01v8_lvt needs a number for w"),
    "no_kit_key": (lambda d: d.pop("kit"), "top level: missing key kit"),
    "devices_not_list": (lambda d: d.update(devices={}), "devices must be a list"),
    # NATIVE SIZES
    "native_w041": (_add_native(0.41, 0.5), "MN3: nfet_03v3_nvt needs w >= 0.42 um, got 0.41"),
    "native_l049": (_add_native(0.42, 0.49), "MN3: nfet_03v3_nvt needs l >= 0.5 um, got 0.49"),
    "native_between_bins": (_add_native(2.0, 0.5), "MN3: nfet_03v3_nvt exists only at W/L (um) "),
    "native_l07": (_add_native(0.42, 0.7), "got 0.42/0.7"),
    "native_past_tolerance": (_add_native(0.420002, 0.5), "got 0.420002/0.5"),
    # BODIES
    "nfet_body_free": (_in_wells([], MN2="PB"),
                       "MN2: nfet_01v8 needs b on VSS or on the net of a pwell (no pwell in wells), got 'PB'"),
    "nfet_body_nwell": (_in_wells([_nwell()], MP1="NB", MN1="NB"),
                        "MN1: nfet_01v8_lvt needs b on VSS or on the net of a pwell (no pwell in wells), "
                        "got 'NB', the net of an nwell"),
    "nfet_body_vdd": (_in_wells([], MN1="VDD"), "MN1: nfet_01v8_lvt needs b on VSS"),
    "nfet_body_other_pwell": (_in_wells([_pwell()], MN1="PB", MN2="PC"),
                              "MN2: nfet_01v8 needs b on VSS or on the net of a pwell (pwell nets: PB), got 'PC'"),
    "pfet_body_vss": (_in_wells([], MP2="VSS"),
                      "MP2: pfet_01v8 needs b on VDD or on the net of an nwell (no nwell in wells), got 'VSS'"),
    "pfet_body_pwell": (_in_wells([_pwell()], MN1="PB", MP1="PB"),
                        "MP1: pfet_01v8_lvt needs b on VDD or on the net of an nwell (no nwell in wells), "
                        "got 'PB', the net of a pwell"),
    "native_body_pwell": (lambda d: (_in_wells([_pwell()], MN1="PB")(d), _add_native(1, 0.5, "PB")(d)),
                          "MN3: nfet_03v3_nvt needs b on VSS, got 'PB'"),
    "native_body_without_wells": (_add_native(1, 0.5, "VDD"), "MN3: nfet_03v3_nvt needs b on VSS, got 'VDD'"),
    # WELLS
    "wells_not_list": (lambda d: d.update(wells=_pwell()), "wells must be a list"),
    "well_not_object": (lambda d: d.update(wells=["WP1"]), "wells[0]: must be a JSON object, got 'WP1'"),
    "well_no_net": (_in_wells([{"name": "WP1", "kind": "pwell"}], MN1="PB"), "WP1: missing key net"),
    "well_no_kind": (_in_wells([{"name": "WP1", "net": "PB"}], MN1="PB"), "WP1: missing key kind"),
    "well_unknown_key": (_in_wells([dict(_pwell(), depth=1)], MN1="PB"), "WP1: unknown key depth"),
    "well_kind_upper": (_in_wells([dict(_pwell(), kind="PWELL")], MN1="PB"), "WP1: unknown well kind 'PWELL'"),
    "well_bad_name": (_in_wells([dict(_pwell(), name="1WP")], MN1="PB"), "1WP: name must be a name of letters"),
    "well_bad_net": (_in_wells([dict(_pwell(), net="P B")], MN1="PB"),
                     "WP1: net of WP1 must be a net name without spaces, got 'P B'"),
    "well_dup_device": (_in_wells([_pwell(name="mn1")], MN1="PB"),
                        "mn1: duplicate name: devices[0] is already named MN1"),
    "well_dup_capacitor": (_in_wells([_pwell(name="C2")], MN1="PB"),
                           "C2: duplicate name: capacitors[1] is already named C2"),
    "well_dup_well": (_in_wells([_pwell(), _pwell(net="PC")], MN1="PB", MN2="PC"),
                      "WP1: duplicate name: wells[0] is already named WP1"),
    "well_empty": (_in_wells([_pwell()]), "WP1: pwell on net PB holds no device (no nfet has b on PB)"),
    "well_holds_wrong_kind": (_in_wells([_nwell(), _pwell(net="NB")], MP1="NB"),
                              "WP1: pwell on net NB holds no device"),
    "well_on_native_only": (lambda d: (_in_wells([_pwell(), _pwell("WP2", "VSS")], MN1="PB", MN2="PB")(d),
                                       _add_native(1, 0.5)(d)),
                            "WP2: pwell on net VSS holds no device"),
}


@pytest.mark.parametrize("name", list(MORE_BAD))
def test_more_bad_sizings(tmp_path, name):
    fn, expected = MORE_BAD[name]
    path = _write(tmp_path, _edit(fn))
    with pytest.raises(SizingError) as info:
        load_sizing(path)
    message = str(info.value)
    assert message.startswith(f"{path}: "), message
    assert expected in message, message
    assert "\n" not in message


def test_not_an_object(tmp_path):
    with pytest.raises(SizingError, match="top level: must be a JSON object"):
        load_sizing(_write(tmp_path, [1, 2]))


def test_capacitor_fingers_default_to_one():
    sizing = load_sizing(CASES / "sizing_tiny.json")
    assert [c.fingers for c in sizing.capacitors] == [1, 2]


@pytest.mark.parametrize("w, l", kit.NATIVE_BINS)
def test_every_native_bin_passes(tmp_path, w, l):  # noqa: E741
    sizing = load_sizing(_write(tmp_path, _edit(_add_native(w, l))))
    native = sizing.devices[-1]
    assert (native.model, native.w, native.l) == ("nfet_03v3_nvt", w, l)


def test_native_bins_compare_with_a_tolerance(tmp_path):
    # 0.1 * 7 is 0.7000000000000001, which is not 0.7 as a float
    assert kit.FETS["nfet_03v3_nvt"].on_bin(0.1 * 7, 0.3 * 2)
    assert not kit.FETS["nfet_03v3_nvt"].on_bin(0.7 + 2e-6, 0.6)
    native = load_sizing(_write(tmp_path, _edit(_add_native(0.4200004, 0.5)))).devices[-1]
    assert (native.w, native.l) == (0.42, 0.5)


def test_other_fets_have_no_bins():
    assert [m for m, limits in kit.FETS.items() if limits.bins] == ["nfet_03v3_nvt"]
    assert kit.FETS["nfet_01v8"].on_bin(0.5, 0.17)


def test_wells_are_kept_in_the_sizing():
    sizing = load_sizing(CASES / "sizing_wells.json")
    assert sizing.wells == (Well("WP1", "pwell", "PB"), Well("WN1", "nwell", "NB"))
    assert {"PB", "NB"} <= sizing.nets()
    assert load_sizing(CASES / "sizing_tiny.json").wells == ()


def test_well_nets_ignore_case(tmp_path):
    sizing = load_sizing(_write(tmp_path, _edit(_in_wells([_pwell(net="pb")], MN1="PB", MN2="Pb"))))
    assert [d.b for d in sizing.devices if d.model.startswith("nfet")] == ["PB", "Pb"]


def test_one_well_on_a_rail(tmp_path):
    sizing = load_sizing(_write(tmp_path, _edit(_in_wells([_pwell(net="VSS"), _nwell(net="VDD")]))))
    assert [w.net for w in sizing.wells] == ["VSS", "VDD"]


def test_empty_wells_list_checks_every_body(tmp_path):
    sizing = load_sizing(_write(tmp_path, _edit(_in_wells([]))))
    assert sizing.wells == ()
    with pytest.raises(SizingError, match="MP1: pfet_01v8_lvt needs b on VDD"):
        load_sizing(_write(tmp_path, _edit(_in_wells([], MP1="BS"))))


def test_file_without_wells_checks_every_body(tmp_path):
    with pytest.raises(SizingError, match="MP1: pfet_01v8_lvt needs b on VDD or on the net of an nwell"):
        load_sizing(_write(tmp_path, _edit(lambda d: _dev(d, "MP1").update(b="BS"))))


def test_draft_without_its_wells_stops(tmp_path):
    data = json.loads(DRAFT.read_text())
    del data["wells"]
    path = tmp_path / "comparator_v0.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SizingError, match="MBPS: pfet_01v8_lvt needs b on VDD"):
        load_sizing(path)


def test_integer_sizes_are_numbers(tmp_path):
    sizing = load_sizing(_write(tmp_path, _edit(lambda d: _dev(d, "MN1").update(w=2))))
    assert sizing.devices[0].w == 2.0


@pytest.mark.parametrize("env", [{"PDK_ROOT": None}, {"PDK_ROOT": ""}, {"PDK_ROOT": "/nonexistent"}])
def test_kit_must_be_installed(tmp_path, env):
    sizing = _case_path(tmp_path, "sizing_tiny.json")
    out = tmp_path / "out.spice"
    run = run_cli("netlist", "tiny", "--sizing", str(sizing), "--out", str(out), env=env)
    expected = "kit folder /nonexistent/sky130A not found" if env["PDK_ROOT"] else "PDK_ROOT is not set"
    _assert_one_clear_error(run, sizing, expected)
    assert not out.exists()


def test_cell_must_match_the_file(tmp_path):
    sizing = _case_path(tmp_path, "sizing_tiny.json")
    run = run_cli("netlist", "comparator", "--sizing", str(sizing), "--out", str(tmp_path / "o.spice"))
    _assert_one_clear_error(run, sizing, "the file sizes cell 'tiny', not 'comparator'")
    assert not (tmp_path / "o.spice").exists()


def test_usage_error_exits_1():
    run = run_cli("netlist")
    assert run.returncode == 1
    assert run.stderr.splitlines()[-1].startswith("niaset: error: ")


# --- the draft design ----------------------------------------------------------

def test_draft_sizing_is_valid():
    sizing = load_sizing(DRAFT)
    assert sizing.cell == "comparator"
    assert sizing.ports[:3] == ("VDD", "VSS", "CLK")


def test_version1_netlist_is_written_with_m_and_mult(tmp_path):
    out = tmp_path / "comparator.spice"
    run = run_cli("netlist", "comparator", "--out", str(out))
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    lines = text.splitlines()
    data = json.loads(VERSION1.read_text())
    assert lines[0] == (
        f"* generated by 'niaset netlist comparator --out {out}' from designs/comparator_v1.json; "
        "edit that file, not this one"
    )
    assert lines[1] == ".subckt comparator " + " ".join(data["ports"])
    assert lines[-1] == ".ends"
    assert "nf=" not in text.lower()

    fingers = {d["name"]: d["fingers"] for d in data["devices"]}
    fingers.update({c["name"]: c.get("fingers", 1) for c in data["capacitors"]})
    body = lines[2:-1]
    assert len(body) == len(fingers)
    multi = 0
    for line in body:
        words = line.split()
        name = words[0][1:]
        params = dict(w.split("=", 1) for w in words if "=" in w)
        fet = "ad" in params
        expected = ["w", "l", "ad", "as", "pd", "ps", "m", "mult"] if fet else ["w", "l", "m", "mult"]
        assert list(params) == expected, line
        n = fingers[name]
        assert params["m"] == params["mult"] == str(n), line
        if n > 1:
            multi += 1
        for value in (params["w"], params["l"]):
            assert not re.search(r"\.\d*0$|\.$", value), f"trailing zeros in {line}"
    assert multi > 0  # version 1 has multi-finger devices
    assert not list(tmp_path.glob(".*.tmp"))


def test_default_paths_and_header(tmp_path):
    (tmp_path / "designs").mkdir()
    shutil.copy(VERSION1, tmp_path / "designs" / "comparator_v1.json")
    run = run_cli("netlist", "comparator", cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "niaset: wrote cells/comparator.spice\n"
    first = (tmp_path / "cells" / "comparator.spice").read_text().splitlines()[0]
    assert first == (
        "* generated by 'niaset netlist comparator' from designs/comparator_v1.json; "
        "edit that file, not this one"
    )
