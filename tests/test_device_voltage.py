from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from array import array
from pathlib import Path

import pytest

from conftest import CASES, REPO
from niaset import device_voltage, kit

NGSPICE = shutil.which("ngspice")

CELLS = CASES / "device_voltage_cells.spice"
DECK = CASES / "device_voltage_deck.sp"
WAVES = CASES / "device_voltage_waves.txt"

# Vectors of the test deck, in the order the hand-written file has them.
VECTORS = ("v(sig)", "v(drain)", "v(ck)", "v(supply)", "v(xdut.boost)", "v(xdut.mid)", "v(xdut.in)", "i(vsupply)")
QUIET = {"v(sig)": 0.2, "v(drain)": 0.2, "v(ck)": 0.0, "v(supply)": 1.8,
         "v(xdut.boost)": 0.2, "v(xdut.mid)": 0.0, "v(xdut.in)": 0.2, "i(vsupply)": -1e-6}


def write_raw(path: Path, points: list[dict[str, float]], names=VECTORS) -> Path:
    """An ASCII raw file as ngspice writes it, one point each 1 ns."""
    lines = ["Title: xdut test deck", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(points)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{i}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for i, name in enumerate(names, 1)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{index * 1e-9:.15e}")
        lines += [f"\t{point[name]:.15e}" for name in names]
    path.write_text("\n".join(lines) + "\n")
    return path


def point(**changes: float) -> dict[str, float]:
    values = dict(QUIET)
    values.update({f"v(xdut.{key})" if key in ("boost", "mid") else f"v({key})": value
                   for key, value in changes.items()})
    return values


def run(capsys, cells=CELLS, deck=DECK, waves=WAVES, subckt="pair", instance="xdut"):
    code = device_voltage.main(["--cells", str(cells), "--subckt", subckt, "--instance", instance,
                                "--deck", str(deck), "--waves", str(waves)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}


def comment(out: str, prefix: str) -> str:
    lines = [line for line in out.splitlines() if line.startswith(f"* {prefix}")]
    assert len(lines) == 1, out
    return lines[0]


def assert_fails(capsys, text: str, **files):
    code, out, err = run(capsys, **files)
    assert code == 1
    assert out == ""
    assert len(err.strip().splitlines()) == 1, err
    assert err.startswith("device_voltage: error: ")
    assert text in err, err


# HAND-WRITTEN RUN

def test_hand_written_run(capsys):
    # v(xdut.in) holds 5 V, which would make XMS the worst 1.8 V device at 4.8 V gate-source if the port IN were read by its inner name.
    code, out, err = run(capsys)
    assert code == 0, err
    assert figures(out) == {"vmax_device_v": 3.0, "vmax_device_1v8_v": 2.5}
    assert comment(out, "worst device") == "* worst device: XMN (nfet_03v3_nvt) gate-source 3.00000 V at 1.0000 ns"
    assert comment(out, "worst 1.8 V") == "* worst 1.8 V device: XMS (nfet_01v8_lvt) gate-body 2.50000 V at 1.0000 ns"


def test_ports_are_read_through_the_instance_line():
    ports, _ = device_voltage.read_subckt(CELLS, "pair")
    placed, nets = device_voltage.read_instance(DECK, "xdut")
    assert device_voltage.port_vectors("pair", ports, "xdut", placed, nets) == {
        "in": "v(sig)", "out": "v(drain)", "clk": "v(ck)", "vdd": "v(supply)", "vss": None}


def test_comment_lines_are_not_figures(capsys):
    _, out, _ = run(capsys)
    for line in out.splitlines():
        assert re.match(r"^\w+ = \S+$", line) or line.startswith("* "), line


def test_as_a_module(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    done = subprocess.run([sys.executable, "-m", "niaset.device_voltage", "--cells", str(CELLS), "--subckt", "pair",
                           "--instance", "xdut", "--deck", str(DECK), "--waves", str(WAVES)],
                          capture_output=True, text=True, env=env, cwd=tmp_path, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "vmax_device_1v8_v = 2.50000" in done.stdout


# LIMIT

@pytest.mark.parametrize("volts, over", [(1.801, True), (1.799, False)])
def test_just_past_and_just_inside_the_limit(capsys, tmp_path, volts, over):
    waves = write_raw(tmp_path / "waves.txt", [point(), point(boost=volts), point()])
    code, out, _ = run(capsys, waves=waves)
    assert code == 0
    assert comment(out, "worst 1.8 V").startswith("* worst 1.8 V device: XMS (nfet_01v8_lvt) gate-body")
    assert figures(out)["vmax_device_1v8_v"] == pytest.approx(volts, abs=1e-6)
    assert (figures(out)["vmax_device_1v8_v"] > device_voltage.RATING_V) is over
    assert ("* over 1.8 V: XMS" in out) is over


# WORST DEVICE AND PAIR

@pytest.mark.parametrize("changes, device, volts", [
    ({"boost": 1.6, "mid": 0.5}, "XMS", 1.6),  # XMS gate-body 1.6 V, XCB 1.1 V
    ({"boost": 1.2, "mid": -0.4}, "XCB", 1.6),  # XCB 1.6 V, XMS gate-body 1.2 V
])
def test_worst_device_first_and_last(capsys, tmp_path, changes, device, volts):
    waves = write_raw(tmp_path / "waves.txt", [point(), point(**changes), point()])
    code, out, _ = run(capsys, waves=waves)
    assert code == 0
    assert comment(out, "worst device").startswith(f"* worst device: {device} ")
    assert figures(out)["vmax_device_v"] == pytest.approx(volts, abs=1e-6)


@pytest.mark.parametrize("first, second, pair, volts", [
    ({"boost": 1.5, "sig": -0.2}, {"drain": 1.6}, "gate-source", 1.7),  # then drain-body 1.6 V
    ({"drain": 1.8}, {"boost": 1.4, "sig": -0.2}, "drain-body", 1.8),  # then gate-source 1.6 V
])
def test_worst_pair_gate_source_and_drain_body(capsys, tmp_path, first, second, pair, volts):
    waves = write_raw(tmp_path / "waves.txt", [point(), point(**first), point(**second)])
    code, out, _ = run(capsys, waves=waves)
    assert code == 0
    assert comment(out, "worst 1.8 V").startswith(f"* worst 1.8 V device: XMS (nfet_01v8_lvt) {pair} {volts:.5f} V")


# BINARY RAW FILE

def write_binary(path: Path, ascii_raw: Path, cut: int = 0) -> Path:
    """The binary form of an ASCII raw file, less its last cut bytes."""
    head, values = ascii_raw.read_text().split("Values:\n")
    words = values.split()
    count = int(re.search(r"No. Variables: (\d+)", head)[1])
    numbers = [float(word) for index, word in enumerate(words) if index % (count + 1)]
    data = array("d", numbers).tobytes()
    path.write_bytes((head + "Binary:\n").encode() + data[:len(data) - cut])
    return path


def test_binary_reads_as_ascii(capsys, tmp_path):
    code, out, _ = run(capsys, waves=write_binary(tmp_path / "waves.raw", WAVES))
    assert code == 0
    assert out == run(capsys)[1]


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("which", ["cells", "deck", "waves"])
def test_missing_file(capsys, tmp_path, which):
    assert_fails(capsys, "not found", **{which: tmp_path / "missing"})


def test_folder_for_a_file(capsys, tmp_path):
    assert_fails(capsys, "is a folder", waves=tmp_path)


def test_subckt_not_found(capsys):
    assert_fails(capsys, "subcircuit comparator not found", subckt="comparator")


def test_garbled_device_line(capsys):
    assert_fails(capsys, "XCB: cap_mim_m3_1 needs 2 nets", cells=CASES / "device_voltage_cells_garbled.spice")


def test_subckt_of_wiring_alone(capsys):
    # a resistor is read as extracted wiring, so a subcircuit of nothing else has no device
    assert_fails(capsys, "subcircuit decoy holds no MOSFET or MIM capacitor", subckt="decoy", instance="xother")


@pytest.mark.parametrize("text, message", [
    ("XMQ OUT IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", "XMQ: nfet_01v8 needs 4 nets (d g s b), got 3"),
    ("XMQ OUT IN VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9", "neither a MOSFET nor a MIM capacitor"),
    ("XMQ OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l", "XMQ: cannot read 'l'"),
    ("XMQ OUT IN VSS VSS nfet w=1 l=0.15", "cannot read device line 'XMQ OUT IN VSS VSS nfet"),
    ("MQ OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", "cannot read device line 'MQ OUT"),
    (".include other.spice", "cannot read '.include' inside subcircuit pair"),
    ("Cw0 BOOST", "cannot read device line 'Cw0 BOOST'"),
])
def test_unreadable_lines(capsys, tmp_path, text, message):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("XCB BOOST MID", f"{text}\nXCB BOOST MID"))
    assert_fails(capsys, message, cells=cells)


def test_extracted_wiring_lines_are_no_devices(capsys, tmp_path):
    # an extracted netlist adds wire capacitances and resistances between the devices
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("XCB BOOST MID", "Cw0 BOOST VSS 4.8e-16\nRw1 MID MID__1 27.1\n"
                                                                  "XCB BOOST MID"))
    code, out, err = run(capsys, cells=cells)
    assert code == 0, err
    assert figures(out) == {"vmax_device_v": 3.0, "vmax_device_1v8_v": 2.5}


def test_subckt_without_ends(capsys, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().rsplit(".ends", 1)[0])
    assert_fails(capsys, "subcircuit pair has no .ends", cells=cells)


@pytest.mark.parametrize("deck, message", [
    ("title\nxdut a b c pair\n", "instance xdut connects 3 nets, but pair has 5 ports"),
    ("title\nxdut a b c d e other\n", "instance xdut is of other, not of pair"),
    ("title\nxdut a b c d e pair\nxdut a b c d e pair\n", "instance xdut is defined 2 times"),
    ("title\n.subckt wrap a b c d e\nxdut a b c d e pair\n.ends\n", "no instance xdut at the top level"),
])
def test_instance_lines_that_fail(capsys, tmp_path, deck, message):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    assert_fails(capsys, message, deck=path)


@pytest.mark.parametrize("missing, net", [("v(xdut.mid)", "MID of XMN"), ("v(sig)", "IN of XMS")])
def test_net_without_waveform(capsys, tmp_path, missing, net):
    names = tuple(name for name in VECTORS if name != missing)
    waves = write_raw(tmp_path / "waves.txt", [point(), point()], names=names)
    assert_fails(capsys, f"no waveform {missing} for net {net}", waves=waves)


def test_empty_waveform_file(capsys):
    assert_fails(capsys, "waveform file is empty", waves=CASES / "device_voltage_empty.txt")


def test_waveform_file_without_points(capsys, tmp_path):
    assert_fails(capsys, "raw file holds no points", waves=write_raw(tmp_path / "waves.txt", []))


def test_garbled_waveform_file(capsys):
    assert_fails(capsys, "point 1: cannot read value '2.5OOOOOOOOOOOOOOe+00'",
                 waves=CASES / "device_voltage_garbled.txt")


def test_nan_in_waveform_file(capsys):
    assert_fails(capsys, "v(xdut.mid) is nan at point 1", waves=CASES / "device_voltage_nan.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.rsplit("\n\t", 1)[0] + "\n", "holds 29 words of values, 3 points of 9 variables need 30"),
    (lambda text: text + text, "(a second plot or trailing data)"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "holds complex data"),
    (lambda text: text.replace("0\ttime\ttime", "0\tfrequency\tfrequency"), "the first variable is frequency"),
    (lambda text: text.replace("Values:", "Data:"), "no 'Values:' or 'Binary:' line"),
    (lambda text: text.replace("No. Points: 3", "No. Points: three"), "lacks a readable"),
    (lambda text: text.replace(" 1\t1.0", " 7\t1.0"), "point 1 is numbered '7'"),
    (lambda text: text.replace("\t8\ti(vsupply)\tcurrent\n", ""), "lists fewer than 9 variables"),
])
def test_damaged_ascii_waveform_file(capsys, tmp_path, edit, message):
    waves = tmp_path / "waves.txt"
    waves.write_text(edit(WAVES.read_text()))
    assert_fails(capsys, message, waves=waves)


def test_cut_binary_waveform_file(capsys, tmp_path):
    waves = write_binary(tmp_path / "waves.raw", WAVES, cut=8)
    assert_fails(capsys, "binary data holds 208 bytes, 3 points of 9 variables need 216", waves=waves)


# AGAINST NGSPICE

# Terminal voltages of the boost cell in the deck's own names: d, g, s, b, or top, bottom.
BOOST_TERMINALS = {
    "XP": ("v(xdut.clkb)", "v(ck)", "v(supply)", "v(supply)"),
    "XN": ("v(xdut.clkb)", "v(ck)", "0", "0"),
    "XS": ("v(supply)", "v(ck)", "v(xdut.boot)", "0"),
    "XG": ("v(drain)", "v(xdut.boot)", "v(sig)", "0"),
    "XC": ("v(xdut.boot)", "v(xdut.clkb)"),
}


def ngspice_measures() -> str:
    lines = []
    for device, nets in BOOST_TERMINALS.items():
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                name = f"{device}_{first}{second}".lower()
                lines.append(f"let d{name} = abs({nets[first]} - {nets[second]})")
                lines.append(f"meas tran m{name} max d{name}")
    return "\n".join(lines)


def test_maximum_agrees_with_ngspice(tmp_path):
    if NGSPICE is None:
        pytest.fail("ngspice is not on the path")
    deck = (CASES / "device_voltage_boost.sp").read_text().format(
        lib=kit.spice_lib(), cells=CASES / "device_voltage_boost.spice",
        binary="boost.raw", ascii="boost_ascii.raw", measures=ngspice_measures())
    (tmp_path / "boost.sp").write_text(deck)
    done = subprocess.run([NGSPICE, "-b", "boost.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    measured: dict[str, float] = {}
    for name, value in re.findall(r"(?m)^m(x\w+?)_\d\d\s*=\s*(\S+)", done.stdout):
        measured[name.upper()] = max(measured.get(name.upper(), 0.0), float(value))
    assert sorted(measured) == sorted(BOOST_TERMINALS), done.stdout[-2000:]
    largest = max(measured.values())
    assert largest > 1.8  # the boosted gate is above the supply

    ports, elements = device_voltage.read_subckt(CASES / "device_voltage_boost.spice", "boost")
    placed, nets = device_voltage.read_instance(tmp_path / "boost.sp", "xdut")
    vectors = device_voltage.port_vectors("boost", ports, "xdut", placed, nets)
    for waves in ("boost.raw", "boost_ascii.raw"):
        found = device_voltage.peaks(elements, vectors, device_voltage.read_waves(tmp_path / waves), "xdut")
        assert {peak.element.name: pytest.approx(peak.volts, abs=1e-3) for peak in found} == measured
        # XS source-body and XG gate-body both span BOOT to ground, so either may stand as the worst.
        assert measured[device_voltage.worst(found).element.name] == pytest.approx(largest, abs=1e-3)
