# ----------------------------------------------------------------------------
# rings.py : guard ring check of transistors in a GDS
# ----------------------------------------------------------------------------
"""Every hv gate lies alone in the hole of a closed tap ring.

A ptap1 ring is placed around an nmos and an ntap1 ring around a pmos.
Rings that touch merge into one tap polygon with several holes and fail.
"""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from atvorn.layout.geometry import LAYERS

GDS_HEADER = b"\x00\x06\x00\x02"
CONDUCTORS = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2"]
RING_OF    = {"nmos": "ptap1", "pmos": "ntap1"}


class CheckError(ValueError):
    pass


@dataclass
class Failure:
    cell: str
    reason: str
    x: float = None
    y: float = None

    def __str__(self):
        if self.x is None:
            return f"{self.cell}: {self.reason}" if self.cell else self.reason
        return f"{self.cell} ({self.x:.3f}, {self.y:.3f}) um: {self.reason}"


@dataclass
class Report:
    path: str
    cells: list = field(default_factory=list)
    transistors: int = 0
    rings: int = 0
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return bool(self.cells) and not self.failures

    def summary(self):
        verdict = "pass" if self.passed else "FAIL"
        line = (f"{self.path}: {verdict}, cells {' '.join(self.cells) or '-'}"
                f", {plural(self.transistors, 'transistor')}, "
                f"{plural(self.rings, 'ring')}")
        if self.failures:
            line += f", {plural(len(self.failures), 'failure')}"
        elif self.transistors == 0:
            line += " (no transistor to check)"
        return line


def plural(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


# ---- reading ---------------------------------------------------------------
def read(path):
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    # KLayout picks its reader from the file name and content, so a LEF file
    # loads as a layout with no transistor and would pass. Only GDS is read.
    if head != GDS_HEADER:
        raise CheckError("not a GDS stream")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.top_cells():
        raise CheckError("no top cell")
    return layout


def flat_region(layout, top, name):
    layer = layout.find_layer(*LAYERS[name])
    if layer is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(layer))


# ---- classification --------------------------------------------------------
# Each kind is found by one region operation over every gate or ring, not
# one per shape, because a block holds hundreds of each.
def _boxes(region):
    return {polygon.bbox() for polygon in region.each()}


def _loose(polygons):
    region = db.Region(polygons)
    region.merged_semantics = False
    return region


def gate_kinds(gates, nwell, psd):
    """nmos for a gate clear of NWell and pSD, pmos for one inside both."""
    region = _loose(gates)
    nmos = _boxes(region.not_overlapping(nwell).not_overlapping(psd))
    pmos = _boxes(region.inside(nwell).inside(psd))
    return ["nmos" if g.bbox() in nmos else "pmos" if g.bbox() in pmos
            else None for g in gates]


def tap_kinds(rings, nwell, psd):
    """ptap1 for a ring inside pSD and clear of NWell, ntap1 the reverse."""
    region = _loose(rings)
    ptap = _boxes(region.not_overlapping(nwell).inside(psd))
    ntap = _boxes(region.inside(nwell).not_overlapping(psd))
    return ["ptap1" if r.bbox() in ptap else "ntap1" if r.bbox() in ntap
            else None for r in rings]


def _interior(polygon):
    part = polygon.decompose_convex()[0]
    points = list(part.each_point())
    return db.Point(sum(p.x for p in points) // len(points),
                    sum(p.y for p in points) // len(points))


def inner_point(polygon, dbu):
    point = _interior(polygon)
    return db.DPoint(point.x * dbu, point.y * dbu)


def islands_and_rings(activ, poly):
    """Activ islands with their gates, and Activ polygons with holes."""
    gates = list((activ & poly).each_merged())
    step = 10000
    buckets = {}
    for gate in gates:
        centre = gate.bbox().center()
        buckets.setdefault((centre.x // step, centre.y // step),
                           []).append(gate)
    islands, rings = [], []
    for polygon in activ.each_merged():
        box = polygon.bbox()
        held = []
        for i in range(box.left // step, box.right // step + 1):
            for j in range(box.bottom // step, box.top // step + 1):
                held += [g for g in buckets.get((i, j), [])
                         if box.contains(g.bbox().center()) and
                         polygon.inside(_interior(g))]
        if held:
            islands.append((polygon, sorted(held, key=lambda g: (
                g.bbox().left, g.bbox().bottom))))
        elif polygon.holes():
            rings.append(polygon)
    return islands, rings


def gate_nets(regions, gates, name, dbu):
    """Net of every gate through GatPoly, Cont, Metal1, Via1 and Metal2."""
    extractor = db.LayoutToNetlist(name, dbu)
    layers = [regions[layer] for layer in CONDUCTORS]
    for layer, region in zip(CONDUCTORS, layers):
        extractor.register(region, layer)
    for lower, upper in zip(layers, layers[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(layers[-1])
    extractor.extract_netlist()

    nets = []
    for gate in gates:
        net = extractor.probe_net(regions["GatPoly"], inner_point(gate, dbu))
        if net is None:
            raise CheckError("gate poly has no net")
        nets.append(net.cluster_id)
    return nets


# ---- one top cell ----------------------------------------------------------
def check_cell(layout, top, report):
    dbu = layout.dbu
    regions = {name: flat_region(layout, top, name) for name in LAYERS}
    poly, nwell, psd = regions["GatPoly"], regions["NWell"], regions["pSD"]
    oxide = regions["ThickGateOx"]

    def fail(reason, box=None):
        if box is None:
            report.failures.append(Failure(top.name, reason))
        else:
            centre = box.center()
            report.failures.append(Failure(top.name, reason,
                                           round(centre.x * dbu, 4),
                                           round(centre.y * dbu, 4)))

    # islands and taps
    islands, rings = islands_and_rings(regions["Activ"], poly)
    report.transistors += len(islands)
    report.rings += len(rings)

    # closed rings
    holes = []
    for ring, kind in zip(rings, tap_kinds(rings, nwell, psd)):
        if ring.holes() > 1:
            fail(f"rings touch: one tap polygon holds {ring.holes()} holes",
                 ring.bbox())
        for index in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(index)))
            holes.append({"hole": hole, "kind": kind, "held": 0,
                          "own": False})

    # transistors
    every_gate = [g for _, gates in islands for g in gates]
    nets = gate_nets(regions, every_gate, top.name, dbu)
    kinds = gate_kinds(every_gate, nwell, psd)
    bare = _boxes(_loose(every_gate).not_inside(oxide))
    start = 0
    for polygon, gates in islands:
        box = polygon.bbox()
        own = nets[start:start + len(gates)]
        found = set(kinds[start:start + len(gates)])
        start += len(gates)

        kind = found.pop() if len(found) == 1 else None
        if kind is None:
            fail("transistor of unknown type (neither hv nmos nor hv pmos)",
                 box)
        for gate in gates:
            if gate.bbox() in bare:
                fail("gate outside ThickGateOx", gate.bbox())
        if len(set(own)) > 1:
            fail(f"{len(gates)} gates on {len(set(own))} nets share one "
                 "Activ island", box)

        island = db.Region(polygon)
        around = [h for h in holes if box.inside(h["hole"].bbox()) and
                  not island.inside(db.Region(h["hole"])).is_empty()]
        for hole in around:
            hole["held"] += 1
        if not around:
            fail("gate in no closed ring", box)
            continue
        inner = min(around, key=lambda h: h["hole"].area())
        inner["own"] = True
        if kind and inner["kind"] != RING_OF[kind]:
            fail(f"{kind} in a {inner['kind'] or 'mixed tap'} ring", box)

    # Nested rings are accepted. A hole fails when it is the innermost ring
    # of one transistor and holds another, even one with a ring of its own.
    for hole in holes:
        if hole["own"] and hole["held"] > 1:
            fail(f"{hole['held']} transistors in one ring",
                 hole["hole"].bbox())


# ---- entry points ----------------------------------------------------------
def check(path):
    report = Report(str(path))
    try:
        layout = read(path)
        for top in layout.top_cells():
            report.cells.append(top.name)
            check_cell(layout, top, report)
    except Exception as error:
        report.failures.append(Failure("", f"check did not run: "
                                       f"{type(error).__name__}: {error}"))
    return report


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m atvorn.checks.rings GDS [GDS ...]",
              file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        report = check(path)
        print(report.summary())
        for failure in report.failures:
            print(f"  {failure}")
        if not report.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
