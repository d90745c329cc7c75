# ----------------------------------------------------------------------------
# block.py : routed blocks of cell instances with their DEF
# ----------------------------------------------------------------------------

import gdstk

from atvorn.layout.geometry import LAYERS
from cases.rings import LAND, VIA, boundary, turned
from cases.spacing import edge_cell

UNITS = 1000      # DEF units per um
WIRE  = 0.20      # um, width of a drawn wire
PIN   = 0.20      # um, side of a block pin
SITE  = 0.48      # um, AtvornSite width

# Cuts between each metal and the next one up.
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3",
        "Metal4": "Via4", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}
ABOVE = {"Metal1": "Metal2", "Metal2": "Metal3", "Metal3": "Metal4",
         "Metal4": "Metal5", "Metal5": "TopMetal1", "TopMetal1": "TopMetal2"}


def units(value):
    return round(value * UNITS)


class Block:
    """Cell instances placed as a DEF places them, with the routing drawn
    in the top cell and its DEF written alongside.

    The pins of a cell are the points of its labels, so a cell's GDS must
    carry one label per pin.
    """

    def __init__(self, paths, name="block"):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cells = {}
        for path in paths:
            for cell in gdstk.read_gds(str(path)).top_level():
                self.cells[cell.name] = cell
        self.top = self.library.new_cell(name)
        self.name = name
        self.components = {}
        self.pins = {}
        self.nets = {}
        self.routes = {}

    # ---- placement ----
    def place(self, name, macro, x, y, orient="N"):
        """Instance whose turned outline has its lower-left corner at
        (x, y), for orient N, FN, FS or S."""
        cell = self.cells[macro]
        if cell not in self.library.cells:
            self.library.add(cell)
        self.top.add(turned(cell, x, y, orient))
        self.components[name] = (macro, x, y, orient)

    def size(self, macro):
        (x0, y0), (x1, y1) = boundary(self.cells[macro])
        return round(x1 - x0, 4), round(y1 - y0, 4)

    def pin_point(self, instance, pin):
        """Label point of a pin of a placed instance."""
        macro, x, y, orient = self.components[instance]
        cell = self.cells[macro]
        (x0, y0), (x1, y1) = boundary(cell)
        (label,) = [label for label in cell.labels if label.text == pin]
        u, v = label.origin[0] - x0, label.origin[1] - y0
        width, height = x1 - x0, y1 - y0
        if orient in ("FN", "S"):
            u = width - u
        if orient in ("FS", "S"):
            v = height - v
        return round(x + u, 4), round(y + v, 4)

    def ports(self, macro):
        return sorted(label.text for label in self.cells[macro].labels
                      if label.text not in ("VDD", "VSS"))

    # ---- routing ----
    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number,
                                     datatype=datatype))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2,
                 cy + size / 2)

    def stack(self, x, y, lower, upper):
        """Cuts and landings from lower up to upper at (x, y)."""
        layer = lower
        while layer != upper:
            self.square(CUTS[layer], x, y, VIA)
            layer = ABOVE[layer]
            self.square(layer, x, y, LAND)

    def wire(self, net, layer, points):
        """Manhattan wire through points, recorded for the DEF."""
        half = WIRE / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)
        self.routes.setdefault(net, []).append((layer, points))

    def pin(self, name, net, layer, x, y):
        """Block pin centred on (x, y), drawn as the DEF reader draws it."""
        self.square(layer, x, y, PIN)
        self.pins[name] = (net, layer, x, y)

    def connect(self, net, *connections):
        self.nets.setdefault(net, []).extend(connections)

    # ---- files ----
    def write(self, folder, name=None):
        name = name or self.name
        gds, def_path = folder / f"{name}.gds", folder / f"{name}.def"
        self.library.write_gds(str(gds))
        def_path.write_text(self.def_text())
        return gds, def_path

    def def_text(self):
        half = units(PIN / 2)
        right = max(x + self.size(macro)[0]
                    for macro, x, _, _ in self.components.values())
        top = max(y + self.size(macro)[1]
                  for macro, _, y, _ in self.components.values())
        lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;',
                 f"DESIGN {self.name} ;", f"UNITS DISTANCE MICRONS {UNITS} ;",
                 f"DIEAREA ( 0 0 ) ( {units(right)} {units(top)} ) ;"]
        rows = sorted({(y, orient in ("FS", "S"))
                       for _, _, y, orient in self.components.values()})
        for index, (y, flipped) in enumerate(rows):
            lines.append(f"ROW ROW_{index} AtvornSite 0 {units(y)} "
                         f"{'FS' if flipped else 'N'} DO "
                         f"{round(right / SITE)} BY 1 STEP {units(SITE)} 0 ;")

        lines.append(f"COMPONENTS {len(self.components)} ;")
        for name, (macro, x, y, orient) in self.components.items():
            lines.append(f"    - {name} {macro} + PLACED ( {units(x)} "
                         f"{units(y)} ) {orient} ;")
        lines.append("END COMPONENTS")

        lines.append(f"PINS {len(self.pins)} ;")
        for name, (net, layer, x, y) in self.pins.items():
            lines += [f"    - {name} + NET {net} + DIRECTION INPUT + USE "
                      "SIGNAL",
                      "      + PORT",
                      f"        + LAYER {layer} ( {-half} {-half} ) "
                      f"( {half} {half} )",
                      f"        + PLACED ( {units(x)} {units(y)} ) N ;"]
        lines.append("END PINS")

        lines += ["SPECIALNETS 2 ;",
                  "    - VDD ( * VDD ) + USE POWER ;",
                  "    - VSS ( * VSS ) + USE GROUND ;",
                  "END SPECIALNETS"]

        lines.append(f"NETS {len(self.nets)} ;")
        for net, connections in self.nets.items():
            text = " ".join(f"( {owner} {pin} )" for owner, pin in
                            connections)
            lines.append(f"    - {net} {text} + USE SIGNAL")
            for index, (layer, points) in enumerate(self.routes.get(net,
                                                                    [])):
                where = " ".join(f"( {units(x)} {units(y)} )"
                                 for x, y in points)
                lead = "+ ROUTED" if index == 0 else "NEW"
                lines.append(f"      {lead} {layer} {where}")
            lines[-1] += " ;"
        lines += ["END NETS", "END DESIGN"]
        return "\n".join(lines) + "\n"


# ---- two inverters in a row ------------------------------------------------
def inverters(paths, layer="Metal3", cut=False, short=False):
    """u1 drives u2 through n1 on layer. Pin a feeds u1 on Metal3 and y
    leaves u2 without routing.

    cut leaves a gap in the middle of n1, and short joins n1 to a with a
    Metal3 patch.
    """
    block = Block(paths)
    width, _ = block.size("INV_X1")
    block.place("u1", "INV_X1", 0.0, 0.0)
    block.place("u2", "INV_X1", width, 0.0)
    (ax, _), (yx, _) = block.pin_point("u1", "A"), block.pin_point("u1", "Y")
    (bx, _) = block.pin_point("u2", "A")

    # a from the pin to u1 on Metal3
    block.pin("a", "a", "Metal3", -1.0, 2.5)
    block.stack(ax, 2.5, "Metal2", "Metal3")
    block.wire("a", "Metal3", [(-1.0, 2.5), (ax, 2.5)])
    block.connect("a", ("PIN", "a"), ("u1", "A"))

    # n1 from u1 to u2 on layer
    block.stack(yx, 4.5, "Metal2", layer)
    block.stack(bx, 4.5, "Metal2", layer)
    if cut:
        middle = (yx + bx) / 2
        block.wire("n1", layer, [(yx, 4.5), (middle - 0.3, 4.5)])
        block.wire("n1", layer, [(middle + 0.3, 4.5), (bx, 4.5)])
    else:
        block.wire("n1", layer, [(yx, 4.5), (bx, 4.5)])
    block.connect("n1", ("u1", "Y"), ("u2", "A"))
    if short:
        block.box("Metal3", ax - 0.1, 2.4, yx + 0.1, 4.6)

    block.connect("y", ("u2", "Y"))
    return block


# ---- rows of generated cells -----------------------------------------------
def rows(paths, pattern, count, row_count):
    """row_count rows of count instances taken from pattern in turn, every
    second row flipped to share its rails, and every port on a DEF net of
    its own."""
    block = Block(paths)
    height = block.size(pattern[0])[1]
    number = 0
    for row in range(row_count):
        x, y = 0.0, row * height
        for index in range(count):
            macro = pattern[(row + index) % len(pattern)]
            orient = ("N", "FN") if row % 2 == 0 else ("FS", "S")
            name = f"u{number}"
            block.place(name, macro, round(x, 4), y, orient[index % 2])
            for pin in block.ports(macro):
                block.connect(f"{name}_{pin}", (name, pin))
            x += block.size(macro)[0]
            number += 1
    return block


# ---- drains facing across two instances ------------------------------------
def edge_pairs(folder, margins):
    """Pairs of one-ring cells, the second of each pair mirrored so that
    the two drains face each other 2 * (margin + SIDE) apart.

    Each margin has a cell of its own (EDGE0, EDGE1 and so on), written
    with its netlist into folder, and each drain a net (y1, y2 and so on).
    """
    paths = []
    for index, margin in enumerate(margins):
        drawing, _, _ = edge_cell(margin, name=f"EDGE{index}")
        paths.append(drawing.write(folder / f"EDGE{index}.gds"))
        drawing.netlist(folder)
    block = Block(paths)
    x, number = 0.0, 0
    for index in range(len(margins)):
        width, _ = block.size(f"EDGE{index}")
        for orient in ("N", "FN"):
            number += 1
            block.place(f"u{number}", f"EDGE{index}", x, 0.0, orient)
            block.connect(f"y{number}", (f"u{number}", "Y"))
            x = round(x + width, 4)
    return block
