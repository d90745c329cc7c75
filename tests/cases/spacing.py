# ----------------------------------------------------------------------------
# spacing.py : synthetic drains and netlists for the drain spacing check
# ----------------------------------------------------------------------------

import gdstk

from atvorn.layout.geometry import LAYERS
from cases.rings import (CONT, DIFF, ENDCAP, LAND, LENGTH, PAD, RING, VIA,
                         WIDTH, Sketch, turned)

GAP    = 0.20      # um, device Activ to its ring
SIDE   = GAP + RING  # um, device Activ to the outer edge of its ring
RAIL   = 0.44      # um, rail width
BELOW  = 1.00      # um, VSS rail below the lowest ring

# Magic's netlist of the generated INV_X1 and FILL, as signoff writes them.
MAGIC_INV = """\
* INV_X1, extracted by Magic
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X1 Y A VDD VDD sg13_hv_pmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=0.4u pre_layout=0
Cw0 A VDD 3.3177e-16
Cw1 A VSS 4.4982e-16
Cw2 A Y 6.7655e-16
Cw3 VDD VSS 2.92e-16
Cw4 VDD Y 3.7862e-16
Cw5 VSS Y 3.6538e-16
.ends INV_X1
"""

MAGIC_FILL = """\
* FILL, extracted by Magic
.subckt FILL VDD VSS
Cw0 VDD VSS 1.95e-18
Cw1 VDD untied_substrate 4.604e-17
Cw2 VDD well_n0_515_3_88 3.18e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends FILL
"""


class Drawing(Sketch):
    """nmos in their own rings, with contacted diffusions, rails and labels.

    Every device has one gate between a left and a right diffusion. VSS
    diffusions and rings are wired to the VSS rail, and every other net
    carries a label on its first pad unless it is listed in unlabelled.
    """

    def __init__(self, name="TOP", unlabelled=()):
        super().__init__(name)
        self.unlabelled = set(unlabelled)
        self.devices = []
        self.rings = []
        self.pads = {}
        self.labelled = set()

    def device(self, x, y, left, right, contacts=(True, True), ringed=True):
        """Ring with its lower-left corner at (x, y). Returns the boxes of
        the left and right diffusions."""
        ax = x + SIDE
        ay = y + SIDE + ENDCAP
        gate = f"g{len(self.devices)}"
        self.transistor(ax, ay, nets=(gate,))
        if ringed:
            self.ring_around([(ax, ay - ENDCAP, ax + 2 * DIFF + LENGTH,
                               ay + WIDTH + PAD)], space=GAP)
        ring = (x, y, ax + 2 * DIFF + LENGTH + SIDE,
                ay + WIDTH + PAD + SIDE)
        self.rings.append(ring)
        self.devices.append((right, gate, left))

        boxes = [(ax, ay, ax + DIFF, ay + WIDTH),
                 (ax + DIFF + LENGTH, ay, ax + 2 * DIFF + LENGTH,
                  ay + WIDTH)]
        for net, box, contact in zip((left, right), boxes, contacts):
            if not contact:
                continue
            cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
            self.square("Cont", cx, cy, CONT)
            self.square("Metal1", cx, cy, LAND)
            self.pads.setdefault(net, []).append((cx, cy))
            if net == "VSS":
                self.box("Metal1", cx - LAND / 2, y, cx + LAND / 2, cy)
            elif net not in self.labelled | self.unlabelled:
                self.label("Metal1.text", net, cx, cy)
                self.labelled.add(net)
        return boxes

    def label(self, layer, text, x, y):
        number, texttype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (x, y), layer=number,
                                  texttype=texttype))

    def join(self, net):
        """Via1 on every pad of net and a Metal2 bar through them."""
        points = self.pads[net]
        for cx, cy in points:
            self.square("Via1", cx, cy, VIA)
        xs, ys = [p[0] for p in points], [p[1] for p in points]
        half = LAND / 2
        self.box("Metal2", min(xs) - half, min(ys) - half, max(xs) + half,
                 max(ys) + half)

    def rails(self, rails=("VDD", "VSS"), bounds=None):
        """VSS rail below every ring with a tie down from each ring, and a
        VDD rail above. bounds = (x0, y0, x1, y1) centres the rails on the
        bottom and top edges of a cell instead."""
        x0 = min(r[0] for r in self.rings)
        x1 = max(r[2] for r in self.rings)
        bottom = min(r[1] for r in self.rings) - BELOW
        top = max(r[3] for r in self.rings) + BELOW
        if bounds:
            x0, bottom, x1, top = bounds
        half = RAIL / 2
        self.box("Metal1", x0, bottom - half, x1, bottom + half)
        self.box("Metal1", x0, top - half, x1, top + half)
        for rx0, ry0, rx1, _ in self.rings:
            cx = (rx0 + rx1) / 2
            self.square("Cont", cx, ry0 + RING / 2, CONT)
            self.box("Metal1", rx0, ry0, rx1, ry0 + RING)
            self.box("Metal1", rx0, bottom, rx0 + LAND, ry0 + RING)
        middle = (x0 + x1) / 2
        for name, y in (("VSS", bottom), ("VDD", top)):
            if name in rails:
                self.label("Metal1.text", name, middle, y)
        return x0, bottom, x1, top

    def outline(self, x0, y0, x1, y1):
        self.box("prBoundary", x0, y0, x1, y1)

    def netlist(self, folder, extra=(), rename=None):
        """Magic-style netlist of the drawn devices into folder/NAME.spice.
        extra adds ports, and rename maps a net onto another."""
        rename = rename or {}
        name = self.cell.name
        ports = sorted({rename.get(net, net) for net in
                        self.labelled | {"VDD", "VSS"}} | set(extra))
        lines = [f"* {name}, extracted by Magic",
                 f".subckt {name} {' '.join(ports)}"]
        for index, nodes in enumerate(self.devices):
            drain, gate, source = (rename.get(net, net) for net in nodes)
            lines.append(f"X{index} {drain} {gate} {source} VSS sg13_hv_nmos "
                         "w=1u l=0.45u pre_layout=0")
        lines.append(f".ends {name}")
        path = folder / f"{name}.spice"
        path.write_text("\n".join(lines) + "\n")
        return path


# ---- two drains facing each other -------------------------------------------
def facing(distance, dy=0.0, left="Y", right="Z", name="TOP"):
    """Two rings side by side whose drains face each other.

    The drain of the first device lies on its right and that of the second
    on its left. With dy the second device is raised so that the drains
    meet at their corners, distance apart in x alone.
    """
    drawing = Drawing(name)
    first = drawing.device(0, 0, "VSS", left)
    x = first[1][2] + distance - SIDE
    y = WIDTH + dy if dy else 0.0
    drawing.device(round(x, 4), y, right, "VSS")
    drawing.rails()
    return drawing


def row(gaps, nets):
    """Devices in a row, the gaps between facing diffusions given in order.

    nets holds (left, right) of each device.
    """
    drawing = Drawing()
    boxes = drawing.device(0, 0, *nets[0])
    for gap, pair in zip(gaps, nets[1:]):
        x = boxes[1][2] + gap - SIDE
        boxes = drawing.device(round(x, 4), 0, *pair)
    drawing.rails()
    return drawing


def stack(distance):
    """NAND2-like nmos stack: VSS, then n1 with no label, then Y.

    The first device holds VSS and n1, the second Y and n1 again, so the
    stack node of the first faces Y of the second, distance apart. The two
    n1 diffusions are tied on Metal2 over the Y pad.
    """
    drawing = Drawing("NAND2_LIKE", unlabelled=("n1",))
    first = drawing.device(0, 0, "VSS", "n1")
    x = first[1][2] + distance - SIDE
    drawing.device(round(x, 4), 0, "Y", "n1")
    drawing.join("n1")
    drawing.rails()
    return drawing


# ---- a cell with a prBoundary, for abutment --------------------------------
def edge_cell(margin, name="EDGE", drain="Y"):
    """One ring whose drain lies margin plus SIDE from the right edge.

    Mirrored left to right and abutted, two instances put their drains
    2 * (margin + SIDE) apart.
    """
    drawing = Drawing(name)
    drawing.device(margin, BELOW, "VSS", drain)
    ring = drawing.rings[-1]
    width = round(ring[2] + margin, 4)
    height = round(ring[3] + BELOW, 4)
    drawing.rails(bounds=(0, 0, width, height))
    drawing.outline(0, 0, width, height)
    return drawing, width, height


def flatten(path, out, extra=()):
    """Flat copy of a GDS without labels, as signoff's abutment array.

    extra adds (layer, box) rectangles to it.
    """
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    flat = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = flat.new_cell("checked")
    copy = top.copy("flat", deep_copy=True).flatten()
    cell.add(*copy.polygons)
    for layer, (x0, y0, x1, y1) in extra:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number,
                                 datatype=datatype))
    flat.write_gds(str(out))
    return out


ORIENT = {"": "N", "MX": "FS", "MY": "FN", "R180": "S"}


def place(paths, places, out, name="ARRAY"):
    """Hierarchical GDS of cell instances, as cases.rings.array, with the
    flips "", "MX", "MY" and "R180"."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    found = {}
    for path in paths:
        for cell in gdstk.read_gds(str(path)).top_level():
            library.add(cell)
            found[cell.name] = cell
    top = library.new_cell(name)
    for cell_name, x, y, flip in places:
        top.add(turned(found[cell_name], x, y, ORIENT[flip]))
    library.write_gds(str(out))
    return out
