from __future__ import annotations

import argparse
import math
import re
import sys
from array import array
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from niaset import NiasetError, kit

PROG = "device_voltage"
RATING_V = 1.8  # the 1.8 V devices' rating
GROUND = ("0", "gnd")  # ngspice takes both as node 0
FET_TERMINALS = ("d", "g", "s", "b")
FET_PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))
CAP_PAIRS = (("top", "bottom"),)
TERMINAL_WORDS = {"d": "drain", "g": "gate", "s": "source", "b": "body", "top": "top", "bottom": "bottom"}


class DeviceVoltageError(NiasetError):
    """An input that gives no trustworthy maximum."""


@dataclass(frozen=True)
class Element:
    name: str
    model: str  # without the kit's prefix, e.g. nfet_01v8_lvt
    nets: dict[str, str]  # terminal -> net inside the subcircuit

    @property
    def pairs(self) -> tuple[tuple[str, str], ...]:
        return CAP_PAIRS if self.model in kit.CAPS else FET_PAIRS

    @property
    def rated_1v8(self) -> bool:
        return self.model in kit.FETS and "_01v8" in self.model


@dataclass(frozen=True)
class Peak:
    element: Element
    pair: tuple[str, str]
    volts: float
    time: float

    @property
    def pair_words(self) -> str:
        return "-".join(TERMINAL_WORDS[terminal] for terminal in self.pair)


@dataclass(frozen=True)
class Waves:
    path: Path
    time: array
    columns: dict[str, array]  # lower-case vector name -> values


# TEXT

def _read_text(path: Path, what: str) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DeviceVoltageError(f"{path}: {what} not found") from None
    except IsADirectoryError:
        raise DeviceVoltageError(f"{path}: is a folder, not a {what}") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise DeviceVoltageError(f"{path}: cannot read {what} ({exc})") from None


def spice_lines(path: Path, what: str, title: bool = False) -> list[tuple[int, str]]:
    """(first line number, text) of each statement, continuations joined and comments removed."""
    statements: list[tuple[int, str]] = []
    for number, raw in enumerate(_read_text(path, what).splitlines(), start=1):
        if title and number == 1:
            continue
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise DeviceVoltageError(f"{path}:{number}: continuation with no line before it")
            first, joined = statements[-1]
            statements[-1] = (first, f"{joined} {line[1:].strip()}")
        else:
            statements.append((number, line))
    return statements


# SUBCIRCUIT

def _parse_element(path: Path, number: int, line: str) -> Element:
    words = line.split()
    where = f"{path}:{number}"
    models = [i for i, word in enumerate(words) if word.lower().startswith(kit.MODEL_PREFIX)]
    if not words[0].lower().startswith("x") or len(models) != 1:
        raise DeviceVoltageError(f"{where}: cannot read device line '{line}' (expected X<name> nets... sky130_fd_pr__<model> params)")
    place = models[0]
    model = words[place][len(kit.MODEL_PREFIX):].lower()
    if model in kit.FETS:
        terminals: tuple[str, ...] = FET_TERMINALS
    elif model in kit.CAPS:
        terminals = ("top", "bottom")
    else:
        raise DeviceVoltageError(f"{where}: {words[0]}: model {words[place]} is neither a MOSFET nor a MIM capacitor of the kit")
    if place != len(terminals) + 1:
        raise DeviceVoltageError(
            f"{where}: {words[0]}: {model} needs {len(terminals)} nets ({' '.join(terminals)}), got {place - 1}")
    nets = words[1:place]
    if any("=" in net for net in nets):
        raise DeviceVoltageError(f"{where}: {words[0]}: cannot read the nets {' '.join(nets)}")
    loose = [word for word in words[place + 1:] if not re.fullmatch(r"[A-Za-z_]\w*=\S+", word)]
    if loose:
        raise DeviceVoltageError(f"{where}: {words[0]}: cannot read '{loose[0]}' (parameters are name=value)")
    return Element(words[0], model, dict(zip(terminals, nets)))


def read_subckt(path: str | Path, name: str) -> tuple[list[str], list[Element]]:
    """The ports and the devices of one subcircuit of a netlist."""
    path = Path(path)
    statements = spice_lines(path, "netlist")
    ports: list[str] | None = None
    elements: list[Element] = []
    for number, line in statements:
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word)
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("."):
            raise DeviceVoltageError(f"{path}:{number}: cannot read '{words[0]}' inside subcircuit {name}")
        if keyword[0] in "cr" and len(words) == 4:
            # an extracted wire's capacitance or resistance: no rated device, and the
            # voltage across it is that of two nets whose devices are checked
            continue
        elements.append(_parse_element(path, number, line))
    else:
        if ports is None:
            raise DeviceVoltageError(f"{path}: subcircuit {name} not found")
        raise DeviceVoltageError(f"{path}: subcircuit {name} has no .ends")
    if not elements:
        raise DeviceVoltageError(f"{path}: subcircuit {name} holds no MOSFET or MIM capacitor")
    return ports, elements


# INSTANCE

def read_instance(path: str | Path, instance: str) -> tuple[str, list[str]]:
    """The subcircuit and the nets of one top-level instance line of a deck."""
    path = Path(path)
    found: list[tuple[int, list[str]]] = []
    depth = 0
    control = False
    for number, line in spice_lines(path, "deck", title=True):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif not control and depth == 0 and keyword == instance.lower():
            found.append((number, words))
    if not found:
        raise DeviceVoltageError(f"{path}: no instance {instance} at the top level")
    if len(found) > 1:
        raise DeviceVoltageError(f"{path}: instance {instance} is defined {len(found)} times")
    number, words = found[0]
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if len(plain) < 2:
        raise DeviceVoltageError(f"{path}:{number}: cannot read instance line '{' '.join(words)}'")
    return plain[-1], plain[:-1]


def port_vectors(cell: str, ports: list[str], instance: str, placed: str, nets: list[str]) -> dict[str, str | None]:
    """Vector name of the top-level net on each port, in lower case; None for ground."""
    if placed.lower() != cell.lower():
        raise DeviceVoltageError(f"instance {instance} is of {placed}, not of {cell}")
    if len(nets) != len(ports):
        raise DeviceVoltageError(
            f"instance {instance} connects {len(nets)} nets, but {cell} has {len(ports)} ports")
    vectors: dict[str, str | None] = {}
    for port, net in zip(ports, nets):
        vectors[port.lower()] = None if net.lower() in GROUND else f"v({net.lower()})"
    return vectors


def vector_of(net: str, ports: dict[str, str | None], instance: str) -> str | None:
    key = net.lower()
    if key in ports:
        return ports[key]
    if key in GROUND:
        return None
    return f"v({instance.lower()}.{key})"


# WAVES

def _header(path: Path, lines: list[str]) -> tuple[list[str], int]:
    fields: dict[str, str] = {}
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.strip() == "Variables:":
            break
        if ":" not in line:
            raise DeviceVoltageError(f"{path}: line {index}: not an ngspice raw file header line: '{line[:60]}'")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()
    else:
        raise DeviceVoltageError(f"{path}: not an ngspice raw file (no 'Variables:' line)")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise DeviceVoltageError(f"{path}: raw file header lacks a readable 'No. Variables' or 'No. Points'") from None
    names: list[str] = []
    for position in range(count):
        if index >= len(lines):
            raise DeviceVoltageError(f"{path}: raw file lists fewer than {count} variables")
        parts = lines[index].split()
        index += 1
        if len(parts) < 3 or parts[0] != str(position):
            raise DeviceVoltageError(f"{path}: line {index}: cannot read variable {position}: '{lines[index - 1].strip()}'")
        names.append(parts[1].lower())
    if "complex" in fields.get("flags", "").lower():
        raise DeviceVoltageError(f"{path}: holds complex data, not a transient run")
    if not names or names[0] != "time":
        raise DeviceVoltageError(f"{path}: the first variable is {names[0] if names else 'missing'}, not time")
    if points < 1:
        raise DeviceVoltageError(f"{path}: raw file holds no points")
    return names, points


def read_waves(path: str | Path) -> Waves:
    """A transient run from an ngspice raw file, ASCII or binary."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise DeviceVoltageError(f"{path}: waveform file not found") from None
    except IsADirectoryError:
        raise DeviceVoltageError(f"{path}: is a folder, not a waveform file") from None
    except OSError as exc:
        raise DeviceVoltageError(f"{path}: cannot read waveform file ({exc})") from None
    if not data.strip():
        raise DeviceVoltageError(f"{path}: waveform file is empty")

    # The header is text up to a line 'Values:' (ASCII) or 'Binary:' (doubles in host order).
    marker = re.search(rb"^(Values|Binary):[ \t]*\r?\n", data, re.M)
    if marker is None:
        raise DeviceVoltageError(f"{path}: not an ngspice raw file (no 'Values:' or 'Binary:' line)")
    try:
        head = data[:marker.start()].decode("ascii")
    except UnicodeDecodeError:
        raise DeviceVoltageError(f"{path}: raw file header is not text") from None
    names, points = _header(path, head.splitlines())
    body = data[marker.end():]
    count = len(names)

    if marker[1] == b"Binary":
        size = points * count * 8
        if len(body) != size:
            raise DeviceVoltageError(
                f"{path}: binary data holds {len(body)} bytes, {points} points of {count} variables need {size}"
                + (" (a second plot or trailing data)" if len(body) > size else ""))
        values = array("d")
        values.frombytes(body)
        columns = [values[position::count] for position in range(count)]
    else:
        columns = _ascii_columns(path, body, points, count)

    named = {}
    for name, column in zip(names, columns):
        if name in named:
            raise DeviceVoltageError(f"{path}: variable {name} is listed twice")
        bad = next((i for i, value in enumerate(column) if not math.isfinite(value)), None)
        if bad is not None:
            raise DeviceVoltageError(
                f"{path}: {name} is {column[bad]} at point {bad} (time {columns[0][bad]:.6g} s)")
        named[name] = column
    return Waves(path, columns[0], named)


def _ascii_columns(path: Path, body: bytes, points: int, count: int) -> list[array]:
    try:
        words = body.decode("ascii").split()
    except UnicodeDecodeError:
        raise DeviceVoltageError(f"{path}: ASCII values are not text") from None
    stride = count + 1
    if len(words) != points * stride:
        raise DeviceVoltageError(
            f"{path}: holds {len(words)} words of values, {points} points of {count} variables need {points * stride}"
            + (" (a second plot or trailing data)" if len(words) > points * stride else ""))
    flat = array("d")
    for point in range(points):
        row = words[point * stride:(point + 1) * stride]
        if row[0] != str(point):
            raise DeviceVoltageError(f"{path}: point {point} is numbered '{row[0]}'")
        try:
            flat.extend(float(word) for word in row[1:])
        except ValueError:
            bad = next(word for word in row[1:] if not _is_number(word))
            raise DeviceVoltageError(f"{path}: point {point}: cannot read value '{bad}'") from None
    return [flat[position::count] for position in range(count)]


def _is_number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True


# MAXIMA

def peaks(elements: list[Element], vectors: dict[str, str | None], waves: Waves, instance: str) -> list[Peak]:
    """The largest voltage between any two terminals of each element, in netlist order."""
    def column(net: str, element: Element) -> array | None:
        name = vector_of(net, vectors, instance)
        if name is None:
            return None
        if name in waves.columns:
            return waves.columns[name]
        bare = name[2:-1]
        if bare in waves.columns:
            return waves.columns[bare]
        raise DeviceVoltageError(f"{waves.path}: no waveform {name} for net {net} of {element.name}")

    # Many devices share a pair of nets, so each pair is scanned once.
    scanned: dict[frozenset[str], tuple[float, int]] = {}
    result = []
    for element in elements:
        candidates = []
        for first, second in element.pairs:
            key = frozenset((element.nets[first].lower(), element.nets[second].lower()))
            if key not in scanned:
                scanned[key] = _largest(column(element.nets[first], element), column(element.nets[second], element))
            volts, point = scanned[key]
            candidates.append(Peak(element, (first, second), volts, waves.time[point]))
        result.append(max(candidates, key=lambda peak: peak.volts))
    return result


def _largest(a: array | None, b: array | None) -> tuple[float, int]:
    if a is None and b is None:
        return 0.0, 0
    if b is None:
        spread = [abs(x) for x in a]
    elif a is None:
        spread = [abs(y) for y in b]
    else:
        spread = [abs(x - y) for x, y in zip(a, b)]
    volts = max(spread)
    return volts, spread.index(volts)


def worst(found: list[Peak]) -> Peak | None:
    return max(found, key=lambda peak: peak.volts, default=None)


# REPORT

def describe(peak: Peak) -> str:
    return (f"{peak.element.name} ({peak.element.model}) {peak.pair_words} "
            f"{peak.volts:.5f} V at {peak.time * 1e9:.4f} ns")


def report(found: list[Peak]) -> list[str]:
    overall = worst(found)
    rated = [peak for peak in found if peak.element.rated_1v8]
    worst_rated = worst(rated)
    if overall is None or worst_rated is None:
        raise DeviceVoltageError("the subcircuit holds no 1.8 V device")
    lines = [
        f"vmax_device_v = {overall.volts:.5f}",
        f"* worst device: {describe(overall)}",
        f"vmax_device_1v8_v = {worst_rated.volts:.5f}",
        f"* worst 1.8 V device: {describe(worst_rated)}",
    ]
    # List every 1.8 V device over its rating, so that one run shows all that must change.
    for peak in rated:
        if peak.volts > RATING_V:
            lines.append(f"* over {RATING_V} V: {describe(peak)}")
    return lines


def measure(cells: str | Path, subckt: str, instance: str, deck: str | Path, waves: str | Path) -> list[str]:
    ports, elements = read_subckt(cells, subckt)
    placed, nets = read_instance(deck, instance)
    vectors = port_vectors(subckt, ports, instance, placed, nets)
    run = read_waves(waves)
    return report(peaks(elements, vectors, run, instance))


class _Parser(argparse.ArgumentParser):
    def error(self, message: str):  # type: ignore[override]
        self.print_usage(sys.stderr)
        self.exit(1, f"{PROG}: error: {message}\n")


def main(argv: Sequence[str] | None = None) -> int:
    parser = _Parser(prog=PROG, description="Largest voltage across the terminals of each device of a subcircuit in a transient run.")
    parser.add_argument("--cells", required=True, help="netlist that defines the subcircuit (cells.spice)")
    parser.add_argument("--subckt", required=True, help="subcircuit name, e.g. comparator")
    parser.add_argument("--instance", required=True, help="its instance in the deck, e.g. xdut")
    parser.add_argument("--deck", required=True, help="deck that was simulated (run.sp)")
    parser.add_argument("--waves", required=True, help="ngspice raw file of the run, ASCII or binary")
    args = parser.parse_args(argv)
    try:
        lines = measure(args.cells, args.subckt, args.instance, args.deck, args.waves)
    except NiasetError as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
