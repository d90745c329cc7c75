# ----------------------------------------------------------------------------
# rings.py : synthetic ringed transistors for the guard ring check
# ----------------------------------------------------------------------------
import math

import gdstk

from atvorn.layout.geometry import LAYERS

RING   = 0.30      # um, tap Activ width
SPACE  = 0.80      # um, transistor to ring
WIDTH  = 1.00      # um, device Activ across the gates
LENGTH = 0.45      # um, gate length
PITCH  = 1.00      # um, finger pitch
DIFF   = 0.60      # um, Activ beyond the outer gates
ENDCAP = 0.20      # um, poly beyond Activ at the far end
PAD    = 0.50      # um, poly beyond Activ on the contact side
WELL   = 0.30      # um, NWell and pSD around a pmos
CONT   = 0.16      # um
VIA    = 0.19      # um
LAND   = 0.30      # um, Metal1 or Metal2 over a contact or via
SLOT   = 0.005     # um, one grid step

RING_OF = {"nmos": "ptap1", "pmos": "ntap1"}


class Sketch:
    """One flat cell drawn from rectangles on the kit layers."""

    def __init__(self, name="TOP", library=None):
        if library is None:
            library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.library = library
        self.cell = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number,
                                      datatype=datatype))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2,
                 cy + size / 2)

    # ---- devices ----
    def transistor(self, x, y, kind="nmos", nets=("A",), join="Metal1"):
        """Activ island at (x, y) with one straight gate per entry of nets.

        Gates of one net are joined by a bar on join over their pads.
        Returns the footprint of Activ and poly.
        """
        x1 = x + 2 * DIFF + (len(nets) - 1) * PITCH + LENGTH
        y1 = y + WIDTH
        self.box("Activ", x, y, x1, y1)
        pads = {}
        for index, net in enumerate(nets):
            gx = x + DIFF + index * PITCH
            self.box("GatPoly", gx, y - ENDCAP, gx + LENGTH, y1 + PAD)
            cx, cy = gx + LENGTH / 2, y1 + PAD / 2
            self.square("Cont", cx, cy, CONT)
            self.square("Metal1", cx, cy, LAND)
            pads.setdefault(net, []).append((cx, cy))
        for points in pads.values():
            if len(points) < 2:
                continue
            (left, cy), (right, _) = points[0], points[-1]
            if join == "Metal2":
                for cx, _ in points:
                    self.square("Via1", cx, cy, VIA)
            half = LAND / 2
            self.box(join, left - half, cy - half, right + half, cy + half)
        footprint = (x, y - ENDCAP, x1, y1 + PAD)
        if kind == "pmos":
            self.box("NWell", *grown(footprint, WELL))
            self.box("pSD", *grown(footprint, WELL))
        return footprint

    def ring(self, x0, y0, x1, y1, tap="ptap1", gap=0.0):
        """Closed tap ring; gap cuts a slot through the left side."""
        middle = (y0 + y1) / 2
        sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                 (x1 - RING, y0 + RING, x1, y1 - RING)]
        if gap:
            sides += [(x0, y0 + RING, x0 + RING, middle - gap / 2),
                      (x0, middle + gap / 2, x0 + RING, y1 - RING)]
        else:
            sides.append((x0, y0 + RING, x0 + RING, y1 - RING))
        implant = "pSD" if tap == "ptap1" else "NWell"
        for side in sides:
            self.box("Activ", *side)
            self.box(implant, *side)
        return (x0, y0, x1, y1)

    def ring_around(self, boxes, tap="ptap1", gap=0.0, space=SPACE):
        inner = grown(union(boxes), space)
        return self.ring(*grown(inner, RING), tap=tap, gap=gap)

    def ringed(self, x, y, kind="nmos", tap=None, nets=("A",), gap=0.0):
        """A transistor alone in its ring with the ring corner at (x, y)."""
        offset = RING + SPACE
        footprint = self.transistor(x + offset, y + offset + ENDCAP, kind,
                                    nets)
        return self.ring_around([footprint], tap or RING_OF[kind], gap)

    # ---- output ----
    def finish(self, oxide=True):
        if oxide and self.cell.polygons:
            (x0, y0), (x1, y1) = self.cell.bounding_box()
            self.box("ThickGateOx", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

    def write(self, path, oxide=True):
        """Writes the whole library, so finish other cells first."""
        self.finish(oxide)
        self.library.write_gds(str(path))
        return path


def grown(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


# ---- edits of generated GDS ------------------------------------------------
def cut(path, out, box, layer="Activ"):
    """Copy of a flat GDS with box removed from one layer."""
    library = gdstk.read_gds(str(path))
    (cell,) = library.top_level()
    spec = LAYERS[layer]
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == spec]
    slot = gdstk.rectangle(box[:2], box[2:])
    cell.remove(*shapes)
    cell.add(*gdstk.boolean(shapes, slot, "not", layer=spec[0],
                            datatype=spec[1]))
    library.write_gds(str(out))
    return out


def boundary(cell):
    spec = LAYERS["prBoundary"]
    (outline,) = [p for p in cell.polygons if (p.layer, p.datatype) == spec]
    return outline.bounding_box()


def turned(cell, x, y, orient):
    """Reference whose turned outline has its lower-left corner at (x, y),
    for the DEF orientations N, FS, FN and S."""
    (x0, y0), (x1, y1) = boundary(cell)
    if orient == "FS":
        return gdstk.Reference(cell, (x - x0, y + y1), x_reflection=True)
    if orient == "FN":
        return gdstk.Reference(cell, (x + x1, y - y0), rotation=math.pi,
                               x_reflection=True)
    if orient == "S":
        return gdstk.Reference(cell, (x + x1, y + y1), rotation=math.pi)
    return gdstk.Reference(cell, (x - x0, y - y0))


def array(paths, places, out, name="ARRAY"):
    """Hierarchical GDS of cell instances.

    places holds (cell, x, y, flip) with flip one of "", "MX" (mirrored
    top to bottom) and "MY" (mirrored left to right). The instance keeps
    its prBoundary corner at (x, y) after the flip.
    """
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {}
    for path in paths:
        for cell in gdstk.read_gds(str(path)).top_level():
            library.add(cell)
            cells[cell.name] = cell
    top = library.new_cell(name)
    for cell_name, x, y, flip in places:
        cell = cells[cell_name]
        (x0, y0), (x1, y1) = boundary(cell)
        if flip == "MX":
            reference = gdstk.Reference(cell, (x, y + y1 + y0),
                                        x_reflection=True)
        elif flip == "MY":
            reference = gdstk.Reference(cell, (x + x1 + x0, y),
                                        rotation=math.pi, x_reflection=True)
        else:
            reference = gdstk.Reference(cell, (x, y))
        top.add(reference)
    library.write_gds(str(out))
    return out
