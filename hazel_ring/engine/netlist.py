# ----------------------------------------------------------------------------
# netlist.py  CDL reader and device folding
# ----------------------------------------------------------------------------

from __future__ import annotations

import os
import re
from dataclasses import dataclass, replace
from decimal import Decimal

# ----------------------------------------------------------------------------
# Kit rules
# ----------------------------------------------------------------------------

SUPPLIES         = ("VGND", "VNB", "VPB", "VPWR")
FOREIGN_SUPPLIES = ("VDD", "VSS", "GND", "VCC", "VEE")

MODELS = {
    "sky130_fd_pr__nfet_01v8":     "n",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
BULKS = {"n": "VNB", "p": "VPB"}

LENGTH_NM    = 150
MIN_WIDTH_NM = 420
GRID_NM      = 5

_NUMBER     = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d{1,3})?")
_PARAMETERS = ("w", "l", "m")


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

class NetlistError(Exception):
    """A netlist problem, reported as FILE:LINE: what is wrong."""

    def __init__(self, path, line: int, what: str):
        super().__init__(f"{path}:{line}: {what}")
        self.path = os.fspath(path)
        self.line = line
        self.what = what


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    line: int

    def terminals(self) -> tuple[str, str, str, str]:
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    devices: tuple[Device, ...]
    path: str

    def nets(self) -> tuple[str, ...]:
        found = set(self.ports)
        for device in self.devices:
            found.update(device.terminals())
        return tuple(sorted(found))


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read_cdl(path) -> Cell:
    """Read one subcircuit from a CDL file and check it against the kit rules."""
    path = os.fspath(path)
    with open(path, "rb") as stream:
        data = stream.read()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise NetlistError(path, line, "not UTF-8 text") from None

    cards = _cards(path, text)
    header = None
    directions: dict[str, str] = {}
    devices: list[Device] = []
    end_line = None

    for line, tokens in cards:
        keyword = tokens[0].upper()
        if keyword == ".SUBCKT" and header is not None:
            raise NetlistError(path, line, "second .SUBCKT, one subcircuit per file")
        if end_line is not None:
            raise NetlistError(path, line, f"{tokens[0]} after .ENDS")

        if keyword == ".SUBCKT":
            header = (line, tokens)
        elif header is None:
            raise NetlistError(path, line, f"{tokens[0]} before .SUBCKT")
        elif keyword == "*.PININFO":
            _read_pininfo(path, line, tokens[1:], directions)
        elif keyword == ".ENDS":
            _check_ends(path, line, tokens, header[1])
            end_line = line
        elif keyword.startswith("."):
            raise NetlistError(path, line, f"unsupported control card {tokens[0]}")
        else:
            devices.append(_read_device(path, line, tokens))

    if header is None:
        last = max(text.count("\n") + (not text.endswith("\n")), 1)
        raise NetlistError(path, last, "no .SUBCKT card")
    header_line, header_tokens = header
    if end_line is None:
        raise NetlistError(path, header_line, ".SUBCKT has no .ENDS")

    name, ports = _read_header(path, header_line, header_tokens)
    inputs, outputs = _check_ports(path, header_line, ports, directions)
    _check_nets(path, header_line, ports, devices)
    _check_devices(path, devices)

    return Cell(name=name, ports=ports, inputs=inputs, outputs=outputs,
                devices=tuple(devices), path=path)


def _cards(path: str, text: str) -> list[tuple[int, list[str]]]:
    cards: list[tuple[int, list[str]]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped:
            continue

        if stripped.startswith("+"):
            if not cards:
                raise NetlistError(path, number, "continuation line with no card before it")
            cards[-1][1].append(stripped[1:])
            continue

        if stripped.startswith("*") and not stripped.upper().startswith("*.PININFO"):
            continue
        cards.append((number, [stripped]))

    # Spaces around "=" are legal in SPICE, so they are closed up before splitting.
    result = []
    for number, pieces in cards:
        joined = re.sub(r"\s*=\s*", "=", " ".join(pieces))
        result.append((number, joined.split()))
    return result


def _read_header(path: str, line: int, tokens: list[str]) -> tuple[str, tuple[str, ...]]:
    if len(tokens) < 2:
        raise NetlistError(path, line, ".SUBCKT has no name")
    name, ports = tokens[1], tokens[2:]

    for port in ports:
        if "=" in port:
            raise NetlistError(path, line, f"parameter {port} on .SUBCKT is not supported")
    seen = set()
    for port in ports:
        if port.upper() in seen:
            raise NetlistError(path, line, f"port {port} is listed twice")
        seen.add(port.upper())
    return name, tuple(ports)


def _read_pininfo(path: str, line: int, tokens: list[str], directions: dict[str, str]) -> None:
    for token in tokens:
        pin, colon, direction = token.rpartition(":")
        if not colon or not pin:
            raise NetlistError(path, line, f"PININFO entry {token} has no direction")
        direction = direction.upper()
        if direction not in ("I", "O", "B"):
            raise NetlistError(path, line, f"PININFO entry {token} has unknown direction")
        if directions.get(pin, direction) != direction:
            raise NetlistError(path, line, f"PININFO gives {pin} two directions")
        directions[pin] = direction


def _check_ends(path: str, line: int, tokens: list[str], header: list[str]) -> None:
    if len(tokens) > 2:
        raise NetlistError(path, line, "garbled .ENDS card")
    if len(tokens) == 2 and len(header) > 1 and tokens[1].upper() != header[1].upper():
        raise NetlistError(path, line, f".ENDS {tokens[1]} does not close .SUBCKT {header[1]}")


def _read_device(path: str, line: int, tokens: list[str]) -> Device:
    name = tokens[0]
    if name[0].upper() not in ("X", "M"):
        raise NetlistError(path, line, f"unsupported element {name}, only X or M devices")

    positional = [token for token in tokens if "=" not in token]
    assigned = [token for token in tokens if "=" in token]
    if len(positional) != 6 or tokens[:6] != positional:
        raise NetlistError(path, line, f"garbled card, expected NAME D G S B MODEL W= L=, "
                                       f"found {len(tokens)} fields")
    _, drain, gate, source, bulk, model = positional

    canonical = {key.lower(): key for key in MODELS}.get(model.lower())
    if canonical is None:
        raise NetlistError(path, line, f"unknown device model {model}")

    values: dict[str, Decimal] = {}
    for token in assigned:
        key, _, text = token.partition("=")
        key = key.lower()
        if key not in _PARAMETERS:
            raise NetlistError(path, line, f"unsupported parameter {token}")
        if key in values:
            raise NetlistError(path, line, f"parameter {key} given twice")
        values[key] = _micrometres(path, line, token, text)

    if "w" not in values or "l" not in values:
        raise NetlistError(path, line, f"{name} needs both W and L")
    if values.get("m", 1) != 1:
        raise NetlistError(path, line, f"m={values['m']} is not supported, write one card per device")

    length_nm = values["l"] * 1000
    if length_nm != LENGTH_NM:
        raise NetlistError(path, line, f"L={values['l']} um, only {LENGTH_NM / 1000} um is allowed")

    width_nm = values["w"] * 1000
    if width_nm < MIN_WIDTH_NM:
        raise NetlistError(path, line, f"W={values['w']} um is under the "
                                       f"{MIN_WIDTH_NM / 1000} um minimum")
    if width_nm % GRID_NM != 0:
        raise NetlistError(path, line, f"W={values['w']} um is off the "
                                       f"{GRID_NM / 1000} um grid")

    return Device(name=name, kind=MODELS[canonical], model=canonical,
                  drain=drain, gate=gate, source=source, bulk=bulk,
                  w=int(width_nm) / 1000, l=LENGTH_NM / 1000, line=line)


def _micrometres(path: str, line: int, token: str, text: str) -> Decimal:
    body = text[:-1] if text[-1:] in ("u", "U") else text
    if not _NUMBER.fullmatch(body):
        raise NetlistError(path, line, f"cannot read {token} as a number")
    return Decimal(body)


# ----------------------------------------------------------------------------
# Whole-cell checks
# ----------------------------------------------------------------------------

def _check_ports(path: str, line: int, ports: tuple[str, ...],
                 directions: dict[str, str]) -> tuple[tuple[str, ...], tuple[str, ...]]:
    for supply in SUPPLIES:
        if supply not in ports:
            raise NetlistError(path, line, f"supply port {supply} is missing")
    if not directions:
        raise NetlistError(path, line, "no *.PININFO line")

    for pin in directions:
        if pin not in ports:
            raise NetlistError(path, line, f"PININFO names {pin}, which is not a port")
    for port in ports:
        if port not in directions:
            raise NetlistError(path, line, f"port {port} has no direction in PININFO")
        if port not in SUPPLIES and directions[port] == "B":
            raise NetlistError(path, line, f"port {port} is bidirectional, use I or O")

    inputs = tuple(port for port in ports if port not in SUPPLIES and directions[port] == "I")
    outputs = tuple(port for port in ports if port not in SUPPLIES and directions[port] == "O")
    expected = inputs + SUPPLIES + outputs
    if ports != expected:
        raise NetlistError(path, line, f"ports out of the kit's order, expected "
                                       f"{' '.join(expected)}")
    return inputs, outputs


def _check_nets(path: str, line: int, ports: tuple[str, ...], devices: list[Device]) -> None:
    uses = [(line, port) for port in ports]
    uses += [(device.line, net) for device in devices for net in device.terminals()]

    # ngspice folds case, so nets differing only in case would merge in simulation.
    spellings: dict[str, str] = {}
    for use_line, net in uses:
        upper = net.upper()
        if upper in SUPPLIES and net != upper:
            raise NetlistError(path, use_line, f"net {net} collides with supply {upper}")
        if upper in FOREIGN_SUPPLIES:
            raise NetlistError(path, use_line, f"net {net} is a foreign supply name, "
                                               f"use {' '.join(SUPPLIES)}")
        first = spellings.setdefault(upper, net)
        if first != net:
            raise NetlistError(path, use_line, f"nets {first} and {net} differ only in case")


def _check_devices(path: str, devices: list[Device]) -> None:
    names: set[str] = set()
    for device in devices:
        if device.name.upper() in names:
            raise NetlistError(path, device.line, f"device {device.name} is named twice")
        names.add(device.name.upper())

        if device.bulk != BULKS[device.kind]:
            raise NetlistError(path, device.line, f"{device.kind}fet {device.name} has bulk "
                                                  f"{device.bulk}, must be {BULKS[device.kind]}")


# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------

def fold(cell: Cell, max_w_n: float, max_w_p: float) -> Cell:
    """Split every device wider than its row maximum into parallel fingers."""
    limits = {"n": _limit_units(max_w_n), "p": _limit_units(max_w_p)}

    devices: list[Device] = []
    for device in cell.devices:
        devices.extend(_fold_device(cell.path, device, limits[device.kind]))

    names: set[str] = set()
    for device in devices:
        if device.name.upper() in names:
            raise NetlistError(cell.path, device.line, f"finger {device.name} clashes "
                                                       f"with an existing device")
        names.add(device.name.upper())
    return replace(cell, devices=tuple(devices))


def _limit_units(width: float) -> int:
    # The limit is rounded down to the grid so that no finger can exceed it.
    units = int(width * 1000 / GRID_NM + 1e-6)
    if units <= 0:
        raise ValueError(f"row maximum width {width} um is below the {GRID_NM / 1000} um grid")
    return units


def _fold_device(path: str, device: Device, limit: int) -> list[Device]:
    width_nm = round(device.w * 1000)
    if abs(device.w * 1000 - width_nm) > 1e-6 or width_nm % GRID_NM:
        raise NetlistError(path, device.line, f"{device.name} W={device.w} um is off the "
                                              f"{GRID_NM / 1000} um grid")
    units = width_nm // GRID_NM
    if units <= limit:
        return [device]

    count = -(-units // limit)
    base, extra = divmod(units, count)
    if base * GRID_NM < MIN_WIDTH_NM:
        raise NetlistError(path, device.line,
                           f"{device.name} W={device.w} um needs {count} fingers of at most "
                           f"{limit * GRID_NM / 1000} um, and {base * GRID_NM / 1000} um "
                           f"is under the {MIN_WIDTH_NM / 1000} um minimum")

    fingers = []
    for index in range(count):
        finger_units = base + 1 if index < extra else base
        fingers.append(replace(device, name=f"{device.name}_f{index}",
                               w=finger_units * GRID_NM / 1000))
    return fingers
