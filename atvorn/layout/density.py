# ----------------------------------------------------------------------------
# density.py : channel density of a placed or routed cell
# ----------------------------------------------------------------------------
"""Counts the trunks that cross a vertical cut of the routing channel.

A span runs from a net's leftmost to its rightmost Via1 in the channel,
widened at each end by the trunk's Metal1 end and half of M1.b. Two spans
that only touch may share a track, so they do not cross one cut.
"""

import math
from dataclasses import dataclass

from atvorn.layout.route import jumper_allowed
from atvorn.netlist import SUPPLIES


class DensityError(ValueError):
    pass


@dataclass(frozen=True)
class Span:
    net: str
    x0: float
    x1: float


def _margin(dims):
    return dims.via / 2 + dims.m1_endcap_via + dims.m1_space / 2


# ---- spans -----------------------------------------------------------------
def placed_spans(devices, ports, dims):
    """Spans of every net that needs a trunk once placed.

    A net whose channel Via1 share one Metal2 track is a branch, and a net
    that may jump across the far side of its rings is left out, so the
    count is the least that the router can need.
    """
    terminals = {}
    for device in devices:
        for terminal in ("G", "S", "D"):
            net = device.nets.get(terminal)
            if net is None or net in SUPPLIES:
                continue
            terminals.setdefault(net, []).append((device, terminal))
    margin = _margin(dims)
    spans = []
    for net in sorted(terminals):
        found = terminals[net]
        xs = sorted({point.x for device, terminal in found
                     for point in device.access(terminal, "near")})
        if len(xs) < 2 or jumper_allowed(found, net in ports):
            continue
        spans.append(Span(net, round(xs[0] - margin, 4),
                          round(xs[-1] + margin, 4)))
    return spans


def routed_spans(routing, dims):
    """Spans of the trunks that the router drew."""
    half = dims.m1_space / 2
    return [Span(wire.net, round(wire.rect.x0 - half, 4),
                 round(wire.rect.x1 + half, 4))
            for wire in routing.wires if wire.kind == "trunk"]


# ---- count -----------------------------------------------------------------
def density(spans):
    """Most spans that cross one vertical cut."""
    events = []
    for span in spans:
        if not isinstance(span, Span):
            raise DensityError(f"not a span: {span!r}")
        ends = (span.x0, span.x1)
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                   and math.isfinite(x) for x in ends):
            raise DensityError(f"net {span.net}: span ends {ends} are not "
                               "numbers")
        if span.x1 <= span.x0:
            raise DensityError(f"net {span.net}: span ends {ends} are not "
                               "in order")
        events += [(round(span.x0, 4), 1), (round(span.x1, 4), -1)]

    # an end sorts before a start at the same x, so touching spans share
    count = best = 0
    for _, step in sorted(events):
        count += step
        best = max(best, count)
    return best
