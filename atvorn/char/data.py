# ----------------------------------------------------------------------------
# data.py : stored characterisation results, read and checked
# ----------------------------------------------------------------------------
"""Raw results of one corner, kept in build/char/CORNER/ as JSON.

Every figure is in SI units (s, F, J, W, V, C). Tables are lists of rows,
one row per slew of the index and one column per load.
"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from atvorn import ROOT
from atvorn.runs import RunError, checked
from atvorn.spice.kit import Corner

STORE = ROOT / "build" / "char"
EDGES = ("rise", "fall")
TABLES = ("delay", "transition", "energy")


class DataError(ValueError):
    pass


# ---- records ---------------------------------------------------------------
@dataclass
class Index:
    slew: list                   # 10 to 90 % input transition, s
    load: list                   # output capacitance, F
    unit_load: float             # input capacitance of INV_X1, F
    fo4: dict                    # drive -> {"slew": s, "load": F}
    anchors: list = field(default_factory=list)   # bench results, text
    runs: int = 0


@dataclass
class Arc:
    pin: str
    output: str
    side: dict                   # every other input -> 0 or 1
    input: str                   # rise or fall, of the pin
    output_edge: str             # rise or fall, of the output
    delay: list                  # 50 % to 50 %, s
    transition: list             # 10 to 90 % of the output, s
    energy: list                 # internal energy, J
    charge: list                 # charge drawn through the pin, C


@dataclass
class Leakage:
    state: dict                  # input -> 0 or 1
    power: float                 # W


@dataclass
class CellData:
    cell: str
    corner: Corner
    index: Index
    netlist: str
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)  # pin -> {rise, fall}, F
    leakage: list = field(default_factory=list)
    runs: int = 0


# ---- checks ----------------------------------------------------------------
def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise DataError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _mapping(value, where):
    if not isinstance(value, dict):
        raise DataError(f"{where}: {value!r} is not a JSON object")
    return value


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise DataError(f"{where}: {value!r} is not a run count")
    return value


def _axis(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise DataError(f"{where}: needs a list of at least two values")
    values = [finite(value, f"{where}[{i}]") for i, value in
              enumerate(values)]
    if any(v <= 0 for v in values) or any(
            b <= a for a, b in zip(values, values[1:])):
        raise DataError(f"{where}: values must be positive and rising, "
                        f"got {values}")
    return values


def _table(rows, index, where):
    if not isinstance(rows, list) or len(rows) != len(index.slew):
        raise DataError(f"{where}: needs {len(index.slew)} rows")
    table = []
    for i, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(index.load):
            raise DataError(f"{where}[{i}]: needs {len(index.load)} values")
        table.append([finite(value, f"{where}[{i}][{j}]")
                      for j, value in enumerate(row)])
    return table


def _level(value, where):
    if value not in (0, 1) or isinstance(value, bool):
        raise DataError(f"{where}: level {value!r} is not 0 or 1")
    return value


def _index(raw, where):
    try:
        index = Index(**raw)
    except TypeError as error:
        raise DataError(f"{where}: {error}") from None
    index.slew = _axis(index.slew, f"{where}.slew")
    index.load = _axis(index.load, f"{where}.load")
    index.unit_load = finite(index.unit_load, f"{where}.unit_load")
    if not _mapping(index.fo4, f"{where}.fo4"):
        raise DataError(f"{where}.fo4: no drive strength")
    for drive, point in index.fo4.items():
        for key in ("slew", "load"):
            if key not in point:
                raise DataError(f"{where}.fo4.{drive}: no {key}")
            finite(point[key], f"{where}.fo4.{drive}.{key}")
    return index


def cell_from_dict(raw, where="cell data"):
    try:
        corner = Corner(**raw["corner"])
        index = _index(raw["index"], f"{where}.index")
        data = CellData(raw["cell"], corner, index, raw["netlist"],
                        runs=_count(raw.get("runs", 0), f"{where}.runs"))
        finite(corner.vdd, f"{where}.corner.vdd")
        finite(corner.temp, f"{where}.corner.temp")
        for n, item in enumerate(raw["arcs"]):
            at = f"{where}.arcs[{n}]"
            arc = Arc(**item)
            if arc.input not in EDGES or arc.output_edge not in EDGES:
                raise DataError(f"{at}: edges {arc.input}, "
                                f"{arc.output_edge} are not rise or fall")
            arc.side = {pin: _level(level, f"{at}.side.{pin}")
                        for pin, level in
                        _mapping(arc.side, f"{at}.side").items()}
            for name in TABLES + ("charge",):
                setattr(arc, name, _table(getattr(arc, name), index,
                                          f"{at}.{name}"))
            data.arcs.append(arc)
        capacitance = _mapping(raw["capacitance"], f"{where}.capacitance")
        for pin, edges in capacitance.items():
            _mapping(edges, f"{where}.capacitance.{pin}")
            data.capacitance[pin] = {
                edge: finite(edges[edge], f"{where}.capacitance.{pin}."
                              f"{edge}") for edge in EDGES}
        for n, item in enumerate(raw["leakage"]):
            at = f"{where}.leakage[{n}]"
            state = {pin: _level(level, f"{at}.{pin}") for pin, level in
                     _mapping(item["state"], f"{at}.state").items()}
            data.leakage.append(Leakage(
                state, finite(item["power"], at)))
    except KeyError as error:
        raise DataError(f"{where}: missing {error}") from None
    except TypeError as error:
        raise DataError(f"{where}: {error}") from None
    if not data.arcs:
        raise DataError(f"{where}: no arc")
    if not data.leakage:
        raise DataError(f"{where}: no leakage state")
    return data


# ---- files -----------------------------------------------------------------
def folder(corner, store=STORE):
    return Path(store) / corner


def save_index(corner, index, store=STORE, run=None):
    path = folder(corner.name, store) / "index.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    raw = {"corner": asdict(corner), "index": asdict(index)}
    if run is not None:
        raw["run"] = checked(run)
    path.write_text(json.dumps(raw, indent=1) + "\n")
    return path


def load_index(corner, store=STORE):
    path = folder(corner, store) / "index.json"
    raw = _read(path)
    try:
        return Corner(**raw["corner"]), _index(raw["index"], str(path))
    except (KeyError, TypeError) as error:
        raise DataError(f"{path}: {error}") from None


def load_run(corner, store=STORE):
    """The characterisation run that wrote a corner's index."""
    path = folder(corner, store) / "index.json"
    raw = _read(path)
    if "run" not in raw:
        raise DataError(f"{path}: no run record, characterise again")
    try:
        return checked(raw["run"], f"{path}: run")
    except RunError as error:
        raise DataError(str(error)) from None


def save_cell(data, store=STORE):
    path = folder(data.corner.name, store) / f"{data.cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(data), indent=1) + "\n")
    return path


def load_cell(corner, cell, store=STORE):
    path = folder(corner, store) / f"{cell}.json"
    return cell_from_dict(_read(path), str(path))


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no stored results, run the "
                        "characteriser first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: {error}") from None
