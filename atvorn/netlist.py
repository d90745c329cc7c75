# ----------------------------------------------------------------------------
# netlist.py : hand-written cell schematics and cell.toml
# ----------------------------------------------------------------------------
"""Reads cells/CELL/CELL.sp and cells/CELL/cell.toml."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from atvorn import ROOT

CELLS = ROOT / "cells"
SUPPLIES = ("VDD", "VSS")
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    m: int

    @property
    def kind(self):
        return "nmos" if self.model.endswith("nmos") else "pmos"


@dataclass
class CellNetlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        return found


@dataclass(frozen=True)
class CellInfo:
    name: str
    kind: str
    function: str
    pins: tuple
    inputs: tuple
    outputs: tuple
    drive: int
    sites: int
    kit_cell: str = ""


def _length(text, where):
    match = re.fullmatch(r"((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)"
                         r"([unm]?)", text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read length {text!r}")
    if float(match.group(1)) <= 0:
        raise NetlistError(f"{where}: length {text!r} is not positive")
    if not match.group(2):
        raise NetlistError(f"{where}: length {text!r} has no unit, and "
                           "ngspice would read it as metres; write it in "
                           "um (for example 0.6u)")
    return round(float(match.group(1)) * SCALE[match.group(2)], 4)


def _count(params, key, where):
    text = params.get(key, "1")
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise NetlistError(f"{where}: {key}={text} is not a whole number of "
                           "at least 1")
    return int(text)


def logical_lines(text):
    """SPICE lines with continuations joined and $ comments cut."""
    lines, current = [], ""
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+"):
            current += " " + line[1:]
            continue

        # a comment line does not end the line that a continuation extends
        if line.lstrip().startswith("*"):
            continue
        if current:
            lines.append(current)
        current = line
    if current:
        lines.append(current)
    return lines


def read_spice(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"schematic not found: {path}")
    lines = logical_lines(path.read_text())

    cell = None
    for number, text in enumerate(lines, 1):
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise NetlistError(f"{path}: nested .subckt")
            cell = CellNetlist(words[1], words[2:])
        elif head == ".ends":
            if cell is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            return cell
        elif head.startswith("xm") or head.startswith("m"):
            if cell is None:
                raise NetlistError(f"{path}: device outside .subckt")
            where = f"{path} {words[0]}"
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:]
                          if "=" in w)
            if len(nodes) != 5:
                raise NetlistError(f"{where}: expected d g s b model")
            model = nodes[4]
            if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
                raise NetlistError(f"{where}: model {model} is not an hv "
                                   "device")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{where}: missing {key}")
            cell.devices.append(Transistor(
                words[0], model, *nodes[:4],
                w=_length(params["w"], where), l=_length(params["l"], where),
                ng=_count(params, "ng", where), m=_count(params, "m", where)))
        elif head.startswith("."):
            continue
        else:
            raise NetlistError(f"{path}: cannot read line {text!r}")
    raise NetlistError(f"{path}: no complete .subckt")


def read_info(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"cell description not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{path}: {error}")
    table = data.get("cell", {})
    keys = {"name", "kind", "function", "pins", "inputs", "outputs",
            "drive", "sites", "kit_cell"}
    unknown = set(table) - keys
    if unknown:
        raise NetlistError(f"{path}: unknown keys {sorted(unknown)}")
    missing = keys - set(table) - {"sites", "function", "kit_cell"}
    if missing:
        raise NetlistError(f"{path}: missing keys {sorted(missing)}")
    return CellInfo(table["name"], table["kind"], table.get("function", ""),
                    tuple(table["pins"]), tuple(table["inputs"]),
                    tuple(table["outputs"]), int(table["drive"]),
                    int(table.get("sites", 0)), table.get("kit_cell", ""))


def load_cell(name, cells=CELLS):
    folder = Path(cells) / name
    info = read_info(folder / "cell.toml")
    netlist = read_spice(folder / f"{name}.sp")
    if netlist.name != name or info.name != name:
        raise NetlistError(f"{folder}: cell name differs from {name}")
    if tuple(netlist.ports) != info.pins:
        raise NetlistError(f"{folder}: .subckt ports {netlist.ports} differ "
                           f"from cell.toml pins {list(info.pins)}")
    return info, netlist
