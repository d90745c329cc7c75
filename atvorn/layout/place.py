# ----------------------------------------------------------------------------
# place.py : ring order in the nmos and pmos rows
# ----------------------------------------------------------------------------
"""Places devices in columns with complementary gates aligned."""

import itertools
import math
from dataclasses import dataclass

from atvorn.layout.device import Device, DeviceRules, ring_extent
from atvorn.netlist import SUPPLIES

# Each device may be mirrored; past this many combinations the search
# would take minutes per cell.
MAX_ARRANGEMENTS = 1024


class PlaceError(ValueError):
    pass


@dataclass
class Column:
    track: int
    nmos: object = None
    pmos: object = None


def _pair(netlist):
    """Pair each nmos with the first free pmos on the same gate net."""
    nmos = [d for d in netlist.devices if d.kind == "nmos"]
    pmos = [d for d in netlist.devices if d.kind == "pmos"]
    columns, used = [], set()
    for n in nmos:
        match = next((p for p in pmos if p.gate == n.gate and
                      p.name not in used), None)
        if match is not None:
            used.add(match.name)
        columns.append((n, match))
    for p in pmos:
        if p.name not in used:
            columns.append((None, p))
    return columns


def orders(transistor):
    """(S, D) nets of the leftmost column first, the preferred one first.

    A supply goes left. With an even finger count both outer columns carry
    S, and a supply must be there to reach its ring sideways.
    """
    source, drain = transistor.source, transistor.drain
    preferred = (drain, source) if drain in SUPPLIES and \
        source not in SUPPLIES else (source, drain)
    other = preferred[::-1]
    if transistor.ng % 2 == 0 and (set(preferred) & set(SUPPLIES)):
        return [preferred]
    return [preferred] if other == preferred else [preferred, other]


def _check(netlist):
    for transistor in netlist.devices:
        if transistor.m != 1:
            raise PlaceError(f"{netlist.name} {transistor.name}: m = "
                             f"{transistor.m}; parallel devices need one "
                             "ring each, so write them out")


def place(netlist, rules, template, plan, chosen=None):
    """Devices, columns and width for one choice of terminal orders."""
    _check(netlist)
    dims = DeviceRules.from_rules(rules)
    chosen = chosen or {}
    pitch = template.pin_pitch
    margin = template.ring_margin
    devices, columns = [], []
    right_edge = {"nmos": margin - dims.act_space, "pmos":
                  margin - dims.act_space}
    for pair in _pair(netlist):
        # first gate track whose rings clear the previous ones
        needed = 0.0
        for transistor in pair:
            if transistor is None:
                continue
            left, _ = ring_extent(transistor.l, transistor.ng, dims,
                                  template)
            edge = right_edge[transistor.kind] + dims.act_space + left
            needed = max(needed, edge)
        track = max(0, math.ceil((needed - template.pin_offset) / pitch
                                 - 1e-9))
        column = Column(track)
        gate_x = template.pin_x(track)
        for transistor in pair:
            if transistor is None:
                continue
            source, drain = chosen.get(transistor.name,
                                       orders(transistor)[0])
            nets = {"S": source, "D": drain, "G": transistor.gate,
                    "B": transistor.bulk}
            row = plan.nmos if transistor.kind == "nmos" else plan.pmos
            device = Device(transistor.name, transistor.kind, transistor.w,
                            transistor.l, nets, gate_x, row, dims, template,
                            ng=transistor.ng)
            devices.append(device)
            setattr(column, transistor.kind, device)
            right_edge[transistor.kind] = device.ring[2]
        columns.append(column)
    extent = max(right_edge.values()) + margin
    sites = max(1, math.ceil(extent / template.site_width - 1e-9))
    return devices, columns, sites


def arrangements(netlist, rules, template, plan):
    """Every choice of terminal orders, the preferred one first."""
    names = [t.name for t in netlist.devices]
    options = [orders(t) for t in netlist.devices]
    count = math.prod(len(o) for o in options)
    if count > MAX_ARRANGEMENTS:
        raise PlaceError(f"{netlist.name}: {count} terminal orders exceed "
                         f"the search limit of {MAX_ARRANGEMENTS}")
    for choice in itertools.product(*options):
        yield place(netlist, rules, template, plan, dict(zip(names, choice)))
