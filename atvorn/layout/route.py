# ----------------------------------------------------------------------------
# route.py : two-layer channel router on Metal1 and Metal2
# ----------------------------------------------------------------------------
"""Connects ringed devices through Via1, Metal2 and channel trunks.

Every signal net takes one of three forms. A net whose Via1 points share
one track is a single Metal2 branch. A net held in one ring row, with no
port and no gate, may be a Metal2 jumper across the far side of its rings.
Any other net gets a Metal1 trunk on a channel track, with a Metal2 branch
from each track it uses. A bounded depth-first search picks one form per
net so that no two nets come within the kit's spacings, and every wire
drawn is kept in a record.
"""

import statistics
from dataclasses import dataclass, field

from atvorn.layout.geometry import Rect, snap
from atvorn.netlist import SUPPLIES

# Option trials per cell before the search gives up.
MAX_TRIALS = 20000


class RouteError(ValueError):
    pass


@dataclass
class Wire:
    net: str
    kind: str          # pad, tie, via, branch, jumper, trunk, pin
    rect: Rect

    def record(self):
        r = self.rect
        return {"net": self.net, "kind": self.kind, "layer": r.layer,
                "box": [r.x0, r.y0, r.x1, r.y1]}


@dataclass
class Option:
    net: str
    form: str          # branch, jumper, trunk
    wires: list
    points: list
    trunk: float = None
    pin: Rect = None


@dataclass
class Routing:
    wires: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    forms: dict = field(default_factory=dict)
    trunks: dict = field(default_factory=dict)

    def add(self, net, kind, layer, x0, y0, x1, y1):
        wire = Wire(net, kind, Rect(layer, x0, y0, x1, y1, net))
        self.wires.append(wire)
        return wire

    def cost(self):
        """Channel tracks used, then Metal2 and trunk length."""
        metal2 = sum(max(w.rect.width, w.rect.height) for w in self.wires
                     if w.rect.layer == "Metal2")
        trunk = sum(w.rect.width for w in self.wires if w.kind == "trunk")
        return (len(set(self.trunks.values())), round(metal2, 4),
                round(trunk, 4))


# ---- spacing ---------------------------------------------------------------
def _apart(a, b, space):
    """True when two rectangles are at least space apart along an axis."""
    return (b.x0 - a.x1 >= space - 1e-6 or a.x0 - b.x1 >= space - 1e-6 or
            b.y0 - a.y1 >= space - 1e-6 or a.y0 - b.y1 >= space - 1e-6)


def _inside(rect, box):
    return rect.x0 >= box.x0 - 1e-6 and rect.y0 >= box.y0 - 1e-6 and \
        rect.x1 <= box.x1 + 1e-6 and rect.y1 <= box.y1 + 1e-6


def _centre(rect):
    return snap((rect.x0 + rect.x1) / 2), snap((rect.y0 + rect.y1) / 2)


class _Spacing:
    def __init__(self, dims, template, plan):
        self.dims, self.template, self.plan = dims, template, plan
        self.half_via = dims.via / 2
        self.m2_half = self.half_via + dims.m2_encl_via
        self.cap = self.half_via + dims.m2_endcap_via
        self.keep_lo = template.rail_keepout
        self.keep_hi = template.height - template.rail_keepout

    def conflict(self, wire, other):
        """Why two wires of different nets, or two vias, may not stand."""
        a, b = wire.rect, other.rect
        d = self.dims
        if a.layer == "Via1" and b.layer == "Via1":
            if (a.x0, a.y0) != (b.x0, b.y0) and not _apart(a, b,
                                                          d.via_space):
                x, y = _centre(a)
                return f"Via1 at ({x}, {y}) lies within V1.b of net " \
                       f"{other.net}"
            return None
        if wire.net == other.net or a.layer != b.layer:
            return None
        if a.layer == "Metal2" and not _apart(a, b, d.m2_space):
            return f"Metal2 at x = {_centre(a)[0]} um meets net {other.net}"
        if a.layer == "Metal1" and not _apart(a, b, d.m1_space):
            x, y = _centre(a)
            return f"Metal1 at ({x}, {y}) meets net {other.net}"
        return None


# ---- one net's forms -------------------------------------------------------
def jumper_allowed(terminals, is_port):
    """A net may cross the far side of its rings when it lies in one ring
    row and has no port and no gate."""
    rows = {device.kind for device, _ in terminals}
    return not is_port and len(rows) == 1 and \
        all(terminal != "G" for _, terminal in terminals)


def _branch(spacing, net, x, y0, y1, kind="branch"):
    cap, half = spacing.cap, spacing.m2_half
    return Wire(net, kind, Rect("Metal2", x - half, min(y0, y1) - cap,
                                x + half, max(y0, y1) + cap, net))


def _access_wires(points):
    wires = []
    for point in points:
        for rect in point.rects:
            kind = "via" if rect.layer == "Via1" else "pad"
            wires.append(Wire(point.net, kind, rect))
    return wires


def _pin(spacing, net, wires):
    """Pin on the longest branch, stretched to the least length."""
    template = spacing.template
    branches = [w for w in wires if w.kind == "branch"]
    best = max(branches, key=lambda w: (w.rect.height, -w.rect.x0)).rect
    if best.height >= template.pin_min_length - 1e-9:
        return best, None
    grow = (template.pin_min_length - best.height) / 2
    centre_x = _centre(best)[0]
    y0 = max(spacing.keep_lo, best.y0 - grow)
    y1 = min(spacing.keep_hi, y0 + template.pin_min_length)
    y0 = y1 - template.pin_min_length
    extra = _branch(spacing, net, centre_x, y0 + spacing.cap, y1 - spacing.cap,
                    "pin")
    return extra.rect, extra


def _validate(spacing, option, is_port):
    """Pin, keep-out and Metal2 area of one form, or the reason it fails."""
    d, t = spacing.dims, spacing.template
    if is_port:
        pin, extra = _pin(spacing, option.net, option.wires)
        if extra is not None:
            option.wires.append(extra)
        x = _centre(pin)[0]
        if not t.is_pin_track(x):
            return f"pin at x = {x} um is off the Metal2 tracks"
        option.pin = pin
    low, high = spacing.keep_lo - 1e-9, spacing.keep_hi + 1e-9
    for wire in option.wires:
        r = wire.rect
        if r.layer in ("Metal2", "Via1") and (r.y0 < low or r.y1 > high):
            x, y = _centre(r)
            return f"{r.layer} at ({x}, {y}) lies in the rail keep-out"
        if r.layer == "Metal2" and r.width * r.height < d.m2_area - 1e-6 \
                and not (option.pin and _inside(r, option.pin)):
            return f"Metal2 at x = {_centre(r)[0]} um is below the " \
                   f"Mn.d area"
    return None


def _options(spacing, net, terminals, is_port):
    """Every form the net may take, best first, and the reasons of those
    that cannot stand on their own."""
    near = [p for device, terminal in terminals
            for p in device.access(terminal, "near")]
    if len(near) == 1 and not is_port:
        raise RouteError(f"net {net}: one terminal and no port, so the "
                         "node floats")
    columns = {}
    for point in near:
        columns.setdefault(point.x, []).append(point.y)
    candidates = []
    if len(columns) == 1:
        (x, ys), = columns.items()
        wires = _access_wires(near) + [_branch(spacing, net, x, min(ys),
                                               max(ys))]
        candidates.append(Option(net, "branch", wires, near))
    else:
        if jumper_allowed(terminals, is_port):
            far = [p for device, terminal in terminals
                   for p in device.access(terminal, "far")]
            xs = sorted(p.x for p in far)
            y = far[0].y
            jumper = Wire(net, "jumper", Rect(
                "Metal2", xs[0] - spacing.cap, y - spacing.m2_half,
                xs[-1] + spacing.cap, y + spacing.m2_half, net))
            candidates.append(Option(net, "jumper",
                                     _access_wires(far) + [jumper], far))
        centre = statistics.fmean(p.y for p in near)
        half_via = spacing.half_via
        end = half_via + spacing.dims.m1_endcap_via
        half_w = spacing.plan.trunk_width / 2
        for y in sorted(spacing.plan.trunks,
                        key=lambda t: (abs(t - centre), t)):
            wires = _access_wires(near)
            xs = sorted(columns)
            for x in xs:
                ys = columns[x] + [y]
                wires.append(_branch(spacing, net, x, min(ys), max(ys)))
                wires.append(Wire(net, "via", Rect(
                    "Via1", x - half_via, y - half_via, x + half_via,
                    y + half_via, net)))
            wires.append(Wire(net, "trunk", Rect(
                "Metal1", xs[0] - end, y - half_w, xs[-1] + end,
                y + half_w, net)))
            candidates.append(Option(net, "trunk", wires, near, trunk=y))
    options, reasons = [], []
    for option in candidates:
        reason = _validate(spacing, option, is_port)
        if reason:
            reasons.append(f"net {net}: {reason}")
        else:
            options.append(option)
    if not options and not reasons:
        reasons.append(f"net {net}: no free channel track for its trunk")
    return options, reasons


# ---- search ----------------------------------------------------------------
def _conflict(spacing, option, placed):
    wires = option.wires
    for i, wire in enumerate(wires):
        for other in wires[i + 1:]:
            if wire.rect.layer == other.rect.layer == "Via1":
                reason = spacing.conflict(wire, other)
                if reason:
                    return reason
        for other in placed:
            reason = spacing.conflict(wire, other)
            if reason:
                return reason
    return None


def route(devices, ports, rules, template, plan, dims, limit=MAX_TRIALS):
    routing = Routing()
    spacing = _Spacing(dims, template, plan)

    # ---- supply terminals tie to their ring, signal terminals collect ----
    nets, fixed = {}, []
    for device in devices:
        fixed += [Wire(r.net, "device", r) for r in device.shapes().rects
                  if r.layer == "Metal1"]
        for terminal in ("G", "S", "D"):
            net = device.nets.get(terminal)
            if net is None:
                continue
            if net in SUPPLIES:
                if terminal == "G":
                    raise RouteError(f"{device.name}: gate tied to {net} is "
                                     "not drawn yet")
                if net != device.nets["B"]:
                    raise RouteError(f"{device.name}: {terminal} on {net} "
                                     "differs from its ring's supply")
                for rect in device.ring_ties(terminal):
                    routing.wires.append(Wire(net, "tie", rect))
                for x, y in device.column_points(terminal):
                    routing.terminals.append((device.name, terminal, net,
                                              (x, y), "ring"))
                continue
            nets.setdefault(net, []).append((device, terminal))
    fixed += routing.wires
    for net in ports:
        if net not in SUPPLIES and net not in nets:
            raise RouteError(f"port {net} reaches no terminal")

    options, reasons = {}, {}
    for net in sorted(nets):
        options[net], reasons[net] = _options(spacing, net, nets[net],
                                              net in ports)
    order = sorted(nets, key=lambda n: (len(options[n]), n))

    # ---- depth-first choice of one form per net ----
    # Each choice strikes the options of later nets that it conflicts
    # with, so a branch that leaves a net without options ends at once.
    between = {}

    def pair(option, other):
        key = (id(option), id(other))
        if key not in between:
            between[key] = next(
                (reason for wire in option.wires for theirs in other.wires
                 if (reason := spacing.conflict(wire, theirs))), None)
        return between[key]

    failure = [-1, ""]
    trials = [0]

    def fail(net, conflicts):
        depth = order.index(net)
        if depth <= failure[0]:
            return
        if all(option.form == "trunk" for option, _ in conflicts):
            message = f"net {net}: no free channel track for its trunk " \
                      f"({conflicts[0][1]})"
        else:
            message = f"net {net}: {conflicts[0][1]}"
        failure[:] = [depth, message]

    live = {}
    for net in order:
        if not options[net]:
            raise RouteError(reasons[net][0])
        live[net], conflicts = [], []
        for option in options[net]:
            reason = _conflict(spacing, option, fixed)
            if reason:
                conflicts.append((option, reason))
            else:
                live[net].append(option)
        if not live[net]:
            fail(net, conflicts)
            raise RouteError(failure[1])

    chosen = {}

    def search(depth, live):
        if depth == len(order):
            return True
        net = order[depth]
        for option in live[net]:
            trials[0] += 1
            if trials[0] > limit:
                raise RouteError(f"no routing within {limit} trials; "
                                 f"deepest failure: {failure[1]}")
            remaining, dead = {}, None
            for later in order[depth + 1:]:
                kept, struck = [], []
                for other in live[later]:
                    reason = pair(other, option)
                    if reason:
                        struck.append((other, reason))
                    else:
                        kept.append(other)
                if not kept:
                    dead = (later, struck)
                    break
                remaining[later] = kept
            if dead:
                fail(*dead)
                continue
            chosen[net] = option
            if search(depth + 1, remaining):
                return True
            del chosen[net]
        return False

    if not search(0, live):
        raise RouteError(failure[1])

    # ---- record ----
    for net in sorted(chosen):
        option = chosen[net]
        routing.wires.extend(option.wires)
        routing.forms[net] = option.form
        if option.trunk is not None:
            routing.trunks[net] = option.trunk
        if option.pin is not None:
            routing.pins[net] = option.pin
        for point in option.points:
            routing.terminals.append((point.device, point.terminal, net,
                                      (point.x, point.y), point.side))
    return routing
