# ----------------------------------------------------------------------------
# extracted.py : cell netlists as signoff extract writes them
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from atvorn.spice import SimulationError

SI     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)"
                    r"([fpnum]?)", re.I)


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)     # (kind, d, g, s, values)
    capacitors: list = field(default_factory=list)  # (node, node, farads)
    path: Path = None


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise SimulationError(f"{where}: unreadable value {text!r}")
    value = float(match.group(1)) * SI[match.group(2).lower()]
    if not math.isfinite(value):
        raise SimulationError(f"{where}: value {text!r} is not finite")
    return value


# ---- reading ---------------------------------------------------------------
def read(path):
    """Every .subckt of a netlist file, by name. Devices are the kit's hv
    MOSFETs and wiring capacitors; any other line is refused."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no netlist")
    found, current = {}, None
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number_}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SimulationError(f"{where}: .subckt inside "
                                      f"{current.name}")
            if len(words) < 2:
                raise SimulationError(f"{where}: .subckt without a name")
            if words[1] in found:
                raise SimulationError(f"{where}: {words[1]} defined twice")
            current = Netlist(words[1], words[2:], path=path)
        elif head == ".ends":
            if current is None:
                raise SimulationError(f"{where}: .ends outside a .subckt")
            found[current.name] = current
            current = None
        elif current is None:
            raise SimulationError(f"{where}: unparsed line {line!r}")
        elif head.startswith("x") and len(words) > 5 \
                and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            values = {}
            for word in words[6:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise SimulationError(f"{where}: unparsed line {line!r}")
                values[key.lower()] = number(value, where)
            kind = "nmos" if words[5] == "sg13_hv_nmos" else "pmos"
            current.devices.append((kind, words[1], words[2], words[3],
                                    values))
        elif head.startswith("c") and len(words) == 4:
            current.capacitors.append((words[1], words[2],
                                       number(words[3], where)))
        else:
            raise SimulationError(f"{where}: unparsed line {line!r}")
    if current is not None:
        raise SimulationError(f"{path}: {current.name} has no .ends")
    if not found:
        raise SimulationError(f"{path}: no .subckt")
    return found


def netlist(path, cell):
    found = read(path)
    if cell not in found:
        raise SimulationError(f"{path}: no .subckt {cell}")
    return found[cell]


# ---- instances -------------------------------------------------------------
def instance(name, netlist, nodes):
    """x line of the cell with each port on the node given for it."""
    missing = [port for port in netlist.ports if port not in nodes]
    if missing:
        raise SimulationError(f"{netlist.name}: no node for ports {missing}")
    unknown = [port for port in nodes if port not in netlist.ports]
    if unknown:
        raise SimulationError(f"{netlist.name}: no port {unknown} in "
                              f"{netlist.path}")
    return (f"x{name} {' '.join(nodes[port] for port in netlist.ports)} "
            f"{netlist.name}")
