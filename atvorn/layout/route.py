# ----------------------------------------------------------------------------
# route.py : two-layer channel router on Metal1 and Metal2
# ----------------------------------------------------------------------------
"""Connects ringed devices through Via1 and Metal2 branches.

Every terminal reaches Metal2 through Via1 inside its ring. Terminals on
one track share a Metal2 branch; a net on several tracks gets a Metal1
trunk on a channel track. Every wire drawn is kept in a record.
"""

from dataclasses import dataclass, field

from atvorn.layout.geometry import Rect, snap
from atvorn.netlist import SUPPLIES


class RouteError(ValueError):
    pass


@dataclass
class Wire:
    net: str
    kind: str          # pad, tie, via, branch, trunk, pin
    rect: Rect

    def record(self):
        r = self.rect
        return {"net": self.net, "kind": self.kind, "layer": r.layer,
                "box": [r.x0, r.y0, r.x1, r.y1]}


@dataclass
class Routing:
    wires: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def add(self, net, kind, layer, x0, y0, x1, y1):
        wire = Wire(net, kind, Rect(layer, x0, y0, x1, y1, net))
        self.wires.append(wire)
        return wire


def _terminal_points(devices, template, routing):
    """Via1 points per net, and supply ties made inside the rings."""
    points, terminals = {}, []
    pitch = template.pin_pitch
    for device in devices:
        for terminal in ("G", "S", "D"):
            net = device.nets[terminal]
            if net in SUPPLIES:
                if terminal == "G":
                    raise RouteError(f"{device.name}: gate tied to {net} is "
                                     "not drawn yet")
                if net != device.nets["B"]:
                    raise RouteError(f"{device.name}: {terminal} on {net} "
                                     "differs from its ring's supply")
                routing.wires.append(Wire(net, "tie",
                                          device.ring_tie(terminal)))
                terminals.append((device.name, terminal, net, "ring"))
                continue
            if terminal == "G":
                track_x = device.gate_x
            else:
                side = -1 if terminal == "S" else 1
                track_x = snap(device.gate_x + side * pitch)
            x, y, drawn = device.via_point(terminal, track_x)
            for rect in drawn:
                kind = "via" if rect.layer == "Via1" else "pad"
                routing.wires.append(Wire(net, kind, rect))
            points.setdefault(net, []).append((x, y))
            terminals.append((device.name, terminal, net, (x, y)))
    return points, terminals


def route(devices, ports, rules, template, plan, dims):
    routing = Routing()
    points, routing.terminals = _terminal_points(devices, template, routing)
    half_via = dims.via / 2
    m2_half = half_via + dims.m2_encl_via
    cap = half_via + dims.m2_endcap_via
    keep_lo = template.rail_keepout
    keep_hi = template.height - template.rail_keepout
    occupied = {}
    trunks = list(plan.trunks)

    def branch(net, x, y0, y1, kind="branch"):
        y0, y1 = min(y0, y1), max(y0, y1)
        for other, lo, hi in occupied.get(x, []):
            if other != net and lo < y1 + cap + dims.m2_space and \
                    y0 - cap - dims.m2_space < hi:
                raise RouteError(f"net {net}: Metal2 at x = {x} um meets "
                                 f"net {other}")
        occupied.setdefault(x, []).append((net, y0 - cap, y1 + cap))
        return routing.add(net, kind, "Metal2", x - m2_half, y0 - cap,
                           x + m2_half, y1 + cap)

    for net in sorted(points):
        spots = sorted(points[net])
        for x, y in spots:
            if y - cap < keep_lo - 1e-9 or y + cap > keep_hi + 1e-9:
                raise RouteError(f"net {net}: Via1 at ({x}, {y}) lies in the "
                                 "rail keep-out")
        columns = {}
        for x, y in spots:
            columns.setdefault(x, []).append(y)
        segments = []
        if len(columns) == 1:
            (x, ys), = columns.items()
            segments.append(branch(net, x, min(ys), max(ys)))
        else:
            if not trunks:
                raise RouteError(f"net {net}: no free channel track for its "
                                 "trunk")
            trunk_y = trunks.pop(0)
            xs = sorted(columns)
            for x in xs:
                ys = columns[x] + [trunk_y]
                segments.append(branch(net, x, min(ys), max(ys)))
                routing.add(net, "via", "Via1", x - half_via,
                            trunk_y - half_via, x + half_via,
                            trunk_y + half_via)
            end = half_via + dims.m1_endcap_via
            half_w = plan.trunk_width / 2
            routing.add(net, "trunk", "Metal1", xs[0] - end,
                        trunk_y - half_w, xs[-1] + end, trunk_y + half_w)

        # ---- pin on the longest branch, stretched to the least length ----
        if net in ports:
            best = max(segments, key=lambda w: (w.rect.height, -w.rect.x0))
            rect = best.rect
            if rect.height < template.pin_min_length - 1e-9:
                grow = (template.pin_min_length - rect.height) / 2
                centre_x = (rect.x0 + rect.x1) / 2
                y0 = max(keep_lo, rect.y0 - grow)
                y1 = min(keep_hi, y0 + template.pin_min_length)
                y0 = y1 - template.pin_min_length
                extra = branch(net, centre_x, y0 + cap, y1 - cap, "pin")
                rect = extra.rect
            x_centre = snap((rect.x0 + rect.x1) / 2)
            if not template.is_pin_track(x_centre):
                raise RouteError(f"net {net}: pin at x = {x_centre} um is "
                                 "off the Metal2 tracks")
            routing.pins[net] = rect
    for net in ports:
        if net not in SUPPLIES and net not in routing.pins:
            raise RouteError(f"port {net} reaches no terminal")
    return routing
