# ----------------------------------------------------------------------------
# place.py : ring order in the nmos and pmos rows
# ----------------------------------------------------------------------------
"""Places devices in columns with complementary gates aligned."""

import itertools
import math
from dataclasses import dataclass

from atvorn.layout import density
from atvorn.layout.device import Device, DeviceRules, ring_extent
from atvorn.netlist import SUPPLIES

# Each device may be mirrored. Every combination is placed and estimated
# up to this count; past it, the preferred choice is improved one device
# at a time, with this many placements at most.
MAX_ARRANGEMENTS = 1024

# Arrangements of best estimate handed to the router.
ROUTED_CANDIDATES = 16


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


def estimate(devices, ports, dims):
    """Channel density, then total span length, of one placement."""
    spans = density.placed_spans(devices, ports, dims)
    return density.density(spans), round(sum(s.x1 - s.x0 for s in spans), 4)


def _improved(netlist, score):
    """Every choice met while flipping one device at a time, with its
    estimate. Each flip that lowers the estimate is kept, and passes
    repeat until none does or the placement count is spent."""
    choice = {t.name: orders(t)[0] for t in netlist.devices}
    flippable = [t for t in netlist.devices if len(orders(t)) == 2]
    seen = {tuple(choice.values()): score(choice)}
    best = seen[tuple(choice.values())]
    improved = True
    while improved and len(seen) < MAX_ARRANGEMENTS:
        improved = False
        for transistor in flippable:
            trial = dict(choice)
            first, second = orders(transistor)
            trial[transistor.name] = second if choice[transistor.name] == \
                first else first
            key = tuple(trial.values())
            if key in seen:
                continue
            seen[key] = score(trial)
            if seen[key] < best:
                choice, best, improved = trial, seen[key], True
            if len(seen) >= MAX_ARRANGEMENTS:
                break
    return seen


def arrangements(netlist, rules, template, plan):
    """Choices of terminal orders for the router, best estimate first and
    the preferred one first among equals."""
    _check(netlist)
    dims = DeviceRules.from_rules(rules)
    ports = set(netlist.ports)
    names = [t.name for t in netlist.devices]

    def score(chosen):
        devices, _, _ = place(netlist, rules, template, plan, chosen)
        return estimate(devices, ports, dims)

    options = [orders(t) for t in netlist.devices]
    count = math.prod(len(o) for o in options)
    if count > MAX_ARRANGEMENTS:
        seen = _improved(netlist, score)
    else:
        seen = {key: score(dict(zip(names, key)))
                for key in itertools.product(*options)}
    ranked = sorted(enumerate(seen.items()),
                    key=lambda item: (item[1][1], item[0]))
    for _, (key, _) in ranked[:ROUTED_CANDIDATES]:
        yield place(netlist, rules, template, plan, dict(zip(names, key)))
