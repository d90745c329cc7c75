# ----------------------------------------------------------------------------
# place.py : ring order in the nmos and pmos rows
# ----------------------------------------------------------------------------
"""Places devices in columns with complementary gates aligned."""

import math
from dataclasses import dataclass

from atvorn.layout.device import Device, DeviceRules
from atvorn.netlist import SUPPLIES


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


def _half_width(dims, template, transistor):
    return transistor.l / 2 + dims.diff_end + dims.gap_side() + \
        template.ring_width


def _orient(transistor):
    """Terminal nets left and right of the gate: the supply side goes left."""
    if transistor.drain in SUPPLIES and transistor.source not in SUPPLIES:
        return {"S": transistor.drain, "D": transistor.source}
    return {"S": transistor.source, "D": transistor.drain}


def place(netlist, rules, template, plan):
    dims = DeviceRules.from_rules(rules)
    for transistor in netlist.devices:
        if transistor.ng != 1 or transistor.m != 1:
            raise PlaceError(f"{netlist.name} {transistor.name}: only single "
                             "fingers are drawn (ng = 1, m = 1)")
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
            half = _half_width(dims, template, transistor)
            edge = right_edge[transistor.kind] + dims.act_space + half
            needed = max(needed, edge)
        track = max(0, math.ceil((needed - template.pin_offset) / pitch
                                 - 1e-9))
        column = Column(track)
        gate_x = template.pin_x(track)
        for transistor in pair:
            if transistor is None:
                continue
            nets = _orient(transistor)
            nets.update(G=transistor.gate, B=transistor.bulk)
            row = plan.nmos if transistor.kind == "nmos" else plan.pmos
            device = Device(transistor.name, transistor.kind, transistor.w,
                            transistor.l, nets, gate_x, row, dims, template)
            devices.append(device)
            setattr(column, transistor.kind, device)
            right_edge[transistor.kind] = device.ring[2]
        columns.append(column)
    extent = max(right_edge.values()) + margin
    sites = max(1, math.ceil(extent / template.site_width - 1e-9))
    return devices, columns, sites
