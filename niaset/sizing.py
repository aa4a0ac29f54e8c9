from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from niaset import NiasetError, kit

TOP_KEYS = ("cell", "kit", "ports", "devices", "capacitors")
TOP_OPTIONAL = ("wells",)
DEVICE_KEYS = ("name", "model", "d", "g", "s", "b", "w", "l", "fingers", "group")
CAP_KEYS = ("name", "model", "top", "bottom", "w", "l", "group")
CAP_OPTIONAL = ("fingers",)
WELL_KEYS = ("name", "kind", "net")

# Names that can stand in a SPICE line: no spaces, no '=' or parentheses.
_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_NET = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.\[\]<>#:/+-]*$")


class SizingError(NiasetError):
    """A sizing file that cannot be used, with one clear message."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float  # noqa: E741 - the kit's own parameter name
    fingers: int
    group: str

    @property
    def kit_model(self) -> str:
        return kit.kit_model(self.model)

    @property
    def nets(self) -> tuple[str, str, str, str]:
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    top: str
    bottom: str
    w: float
    l: float  # noqa: E741
    fingers: int
    group: str

    @property
    def kit_model(self) -> str:
        return kit.kit_model(self.model)

    @property
    def nets(self) -> tuple[str, str]:
        return (self.top, self.bottom)


@dataclass(frozen=True)
class Well:
    name: str
    kind: str  # "pwell" (isolated, in deep n-well) or "nwell"
    net: str


@dataclass(frozen=True)
class Sizing:
    path: Path
    cell: str
    kit: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    capacitors: tuple[Capacitor, ...]
    wells: tuple[Well, ...] = ()

    @property
    def kit_root(self) -> Path:
        return kit.kit_root(self.kit)

    def nets(self) -> set[str]:
        """Every net that a device or capacitor terminal names."""
        found: set[str] = set()
        for item in (*self.devices, *self.capacitors):
            found.update(item.nets)
        return found


def _fmt(value: object) -> str:
    """A value as the file has it, for messages."""
    if isinstance(value, str):
        return repr(value)
    try:
        return json.dumps(value)
    except (TypeError, ValueError):
        return repr(value)


class _Checker:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, where: str | None, message: str) -> SizingError:
        prefix = f"{self.path}: " if where is None else f"{self.path}: {where}: "
        return SizingError(prefix + message)

    def keys(self, obj: object, where: str, required: tuple[str, ...],
             optional: tuple[str, ...] = ()) -> dict:
        if not isinstance(obj, dict):
            raise self.fail(where, f"must be a JSON object, got {_fmt(obj)}")
        missing = [k for k in required if k not in obj]
        if missing:
            raise self.fail(
                where,
                f"missing key{'s' if len(missing) > 1 else ''} {', '.join(missing)} "
                f"(needs {', '.join(required)}"
                + (f"; optional {', '.join(optional)}" if optional else "")
                + ")",
            )
        unknown = [k for k in obj if k not in required and k not in optional]
        if unknown:
            raise self.fail(
                where,
                f"unknown key{'s' if len(unknown) > 1 else ''} {', '.join(map(str, unknown))} "
                f"(allowed: {', '.join(required + optional)})",
            )
        return obj

    def name(self, value: object, where: str | None, what: str) -> str:
        if not isinstance(value, str) or not _NAME.match(value):
            raise self.fail(
                where,
                f"{what} must be a name of letters, digits and '_' "
                f"(not starting with a digit), got {_fmt(value)}",
            )
        return value

    def net(self, value: object, where: str, what: str) -> str:
        if not isinstance(value, str) or not _NET.match(value):
            raise self.fail(where, f"net {what} must be a net name without spaces, got {_fmt(value)}")
        return value

    def size(self, value: object, where: str, model: str, what: str, minimum: float) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise self.fail(where, f"{model} needs a number for {what} (um), got {_fmt(value)}")
        if value < minimum:
            raise self.fail(
                where, f"{model} needs {what} >= {format_number(minimum)} um, got {format_number(value)}"
            )
        return float(value)

    def fingers(self, value: object, where: str, model: str) -> int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise self.fail(where, f"{model} needs fingers as an integer >= 1, got {_fmt(value)}")
        return value


def format_bins(bins: tuple[tuple[float, float], ...]) -> str:
    return ", ".join(f"{format_number(w)}/{format_number(l_)}" for w, l_ in bins)


def format_number(value: float) -> str:
    """A number without trailing zeros: 2.0 -> '2', 0.150 -> '0.15'."""
    value = float(value)
    if value.is_integer() and abs(value) < 1e15:
        return str(int(value))
    return repr(value)


def load_sizing(path: str | Path) -> Sizing:
    """Read and check a sizing file; raise SizingError on the first problem."""
    path = Path(path)
    c = _Checker(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise c.fail(None, "sizing file not found") from None
    except IsADirectoryError:
        raise c.fail(None, "is a folder, not a sizing file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise c.fail(None, f"cannot read sizing file ({exc})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise c.fail(None, f"not valid JSON: {exc.msg} at line {exc.lineno} column {exc.colno}") from None

    top = c.keys(data, "top level", TOP_KEYS, TOP_OPTIONAL)

    cell = c.name(top["cell"], None, "cell")
    kit_name = top["kit"]
    if kit_name != kit.KIT:
        raise c.fail(None, f"kit must be {kit.KIT!r}, got {_fmt(kit_name)}")
    try:
        kit.kit_root(kit_name)
    except kit.KitError as exc:
        raise c.fail(None, str(exc)) from None

    ports_raw = top["ports"]
    if not isinstance(ports_raw, list) or not ports_raw:
        raise c.fail(None, f"ports must be a non-empty list of net names, got {_fmt(ports_raw)}")
    ports: list[str] = []
    seen_ports: dict[str, str] = {}
    for p in ports_raw:
        c.net(p, "ports", str(p))
        if p.upper() in seen_ports:
            raise c.fail("ports", f"port {p} is listed twice (each port once)")
        seen_ports[p.upper()] = p
        ports.append(p)

    if not isinstance(top["devices"], list):
        raise c.fail(None, f"devices must be a list, got {_fmt(top['devices'])}")
    if not isinstance(top["capacitors"], list):
        raise c.fail(None, f"capacitors must be a list, got {_fmt(top['capacitors'])}")

    names: dict[str, tuple[str, str]] = {}

    def claim(name: str, where: str, slot: str) -> None:
        key = name.upper()  # SPICE names are case-insensitive
        if key in names:
            first, first_slot = names[key]
            raise c.fail(
                where,
                f"duplicate name: {first_slot} is already named {first}; "
                "names must be unique (case does not count)",
            )
        names[key] = (name, slot)

    def entry(raw: object, slot: str, required: tuple[str, ...],
              optional: tuple[str, ...] = ()) -> tuple[dict, str, str]:
        where = slot
        if isinstance(raw, dict) and isinstance(raw.get("name"), str) and raw["name"]:
            where = raw["name"]
        obj = c.keys(raw, where, required, optional)
        name = c.name(obj["name"], where, "name")
        claim(name, where, slot)
        return obj, name, where

    devices: list[Device] = []
    for i, raw in enumerate(top["devices"]):
        obj, name, where = entry(raw, f"devices[{i}]", DEVICE_KEYS)
        model = obj["model"]
        if model not in kit.FETS:
            if model in kit.CAPS:
                raise c.fail(where, f"{model} is a capacitor model; list it under capacitors")
            raise c.fail(
                where,
                f"unknown device model {_fmt(model)} (allowed: {', '.join(kit.FETS)})",
            )
        limits = kit.FETS[model]
        d, g, s, b = (c.net(obj[t], where, t) for t in ("d", "g", "s", "b"))
        w = c.size(obj["w"], where, model, "w", limits.min_w)
        l_ = c.size(obj["l"], where, model, "l", limits.min_l)
        size = limits.bin_of(w, l_)
        if size is None:
            raise c.fail(
                where,
                f"{model} exists only at W/L (um) {format_bins(limits.bins)}; "
                f"got {format_number(w)}/{format_number(l_)}",
            )
        # A size within the tolerance of a bin is written as the bin, so the netlist names the kit's size.
        w, l_ = size
        fingers = c.fingers(obj["fingers"], where, model)
        group = c.name(obj["group"], where, "group")
        devices.append(Device(name, model, d, g, s, b, w, l_, fingers, group))

    caps: list[Capacitor] = []
    for i, raw in enumerate(top["capacitors"]):
        obj, name, where = entry(raw, f"capacitors[{i}]", CAP_KEYS, CAP_OPTIONAL)
        model = obj["model"]
        if model not in kit.CAPS:
            if model in kit.FETS:
                raise c.fail(where, f"{model} is a transistor model; list it under devices")
            raise c.fail(
                where,
                f"unknown capacitor model {_fmt(model)} (allowed: {', '.join(kit.CAPS)})",
            )
        limits = kit.CAPS[model]
        top_net = c.net(obj["top"], where, "top")
        bottom_net = c.net(obj["bottom"], where, "bottom")
        w = c.size(obj["w"], where, model, "w", limits.min_w)
        l_ = c.size(obj["l"], where, model, "l", limits.min_l)
        fingers = c.fingers(obj.get("fingers", 1), where, model)
        group = c.name(obj["group"], where, "group")
        caps.append(Capacitor(name, model, top_net, bottom_net, w, l_, fingers, group))

    if not devices and not caps:
        raise c.fail(None, "no devices and no capacitors")

    wells = _wells(c, top, entry)
    _check_bodies(c, devices, wells)

    sizing = Sizing(
        path, cell, kit_name, tuple(ports), tuple(devices), tuple(caps),
        tuple(wells),
    )

    # The port list must name exactly nets of this block: a port that no
    # terminal uses would be a dangling pin of the subcircuit.
    used = {n.upper() for n in sizing.nets()}
    unused = [p for p in ports if p.upper() not in used]
    if unused:
        raise c.fail(
            "ports",
            f"port{'s' if len(unused) > 1 else ''} {', '.join(unused)} "
            f"{'are' if len(unused) > 1 else 'is'} not connected to any device or capacitor "
            "(ports must be nets of this block)",
        )
    return sizing


def _wells(c: _Checker, top: dict, entry) -> list[Well]:
    if "wells" not in top:
        return []
    if not isinstance(top["wells"], list):
        raise c.fail(None, f"wells must be a list, got {_fmt(top['wells'])}")

    wells: list[Well] = []
    for i, raw in enumerate(top["wells"]):
        obj, name, where = entry(raw, f"wells[{i}]", WELL_KEYS)
        kind = obj["kind"]
        if kind not in kit.WELL_KINDS:
            raise c.fail(
                where,
                f"unknown well kind {_fmt(kind)} (allowed: {', '.join(kit.WELL_KINDS)})",
            )
        net = c.net(obj["net"], where, f"of {name}")
        wells.append(Well(name, kind, net))
    return wells


def _check_bodies(c: _Checker, devices: list[Device], wells: list[Well]) -> None:
    a_well = {"pwell": "a pwell", "nwell": "an nwell"}
    well_nets: dict[str, dict[str, str]] = {kind: {} for kind in kit.WELL_KINDS}
    for well in wells:
        well_nets[well.kind].setdefault(well.net.upper(), well.net)

    # BODY OF EACH DEVICE
    for dev in devices:
        body = kit.FETS[dev.model].body
        key = dev.b.upper()
        if body == "substrate":
            if key != kit.SUBSTRATE_NET:
                raise c.fail(
                    dev.name,
                    f"{dev.model} needs b on {kit.SUBSTRATE_NET}, got {_fmt(dev.b)} "
                    "(a native device sits on the substrate, never in an isolated well)",
                )
            continue
        rail = kit.SUBSTRATE_NET if body == "pwell" else kit.NWELL_NET
        allowed = well_nets[body]
        if key == rail or key in allowed:
            continue
        listed = f"{body} nets: {', '.join(allowed.values())}" if allowed else f"no {body} in wells"
        other = "nwell" if body == "pwell" else "pwell"
        hint = f", the net of {a_well[other]}" if key in well_nets[other] else ""
        raise c.fail(
            dev.name,
            f"{dev.model} needs b on {rail} or on the net of {a_well[body]} ({listed}), "
            f"got {_fmt(dev.b)}{hint}",
        )

    # EMPTY WELLS
    for well in wells:
        held = [
            dev for dev in devices
            if kit.FETS[dev.model].body == well.kind and dev.b.upper() == well.net.upper()
        ]
        if not held:
            fet = "nfet" if well.kind == "pwell" else "pfet"
            raise c.fail(
                well.name,
                f"{well.kind} on net {well.net} holds no device (no {fet} has b on {well.net})",
            )
