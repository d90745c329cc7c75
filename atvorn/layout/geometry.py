# ----------------------------------------------------------------------------
# geometry.py : rectangles, labels and the kit layer map
# ----------------------------------------------------------------------------
"""Plain rectangle geometry shared by devices, router and writers."""

import math
from dataclasses import dataclass, field

# ---- kit layers (GDS layer, datatype) ----
LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "Metal1":       (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.text":  (8, 25),
    "Metal2":       (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.text":  (10, 25),
    "pSD":          (14, 0),
    "Via1":         (19, 0),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "NWell":        (31, 0),
    "ThickGateOx":  (44, 0),
    "Via3":         (49, 0),
    "Metal4":       (50, 0),
    "Via4":         (66, 0),
    "Metal5":       (67, 0),
    "TopVia1":      (125, 0),
    "TopMetal1":    (126, 0),
    "TopVia2":      (133, 0),
    "TopMetal2":    (134, 0),
    "prBoundary":   (189, 4),
}

GRID = 0.005


def snap(value):
    """Round to the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def snap_down(value):
    """Round down onto the manufacturing grid."""
    return round(math.floor(round(value / GRID, 6)) * GRID, 4)


def snap_up(value):
    """Round up onto the manufacturing grid."""
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise ValueError(f"unknown layer {self.layer}")
        for name in ("x0", "y0", "x1", "y1"):
            object.__setattr__(self, name, snap(getattr(self, name)))
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: "
                             f"({self.x0}, {self.y0}) ({self.x1}, {self.y1})")

    @property
    def width(self):
        return round(self.x1 - self.x0, 4)

    @property
    def height(self):
        return round(self.y1 - self.y0, 4)

    def moved(self, dx=0.0, dy=0.0):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy,
                    self.x1 + dx, self.y1 + dy, self.net)

    def flipped_y(self, axis):
        """Mirror about the horizontal line y = axis."""
        return Rect(self.layer, self.x0, 2 * axis - self.y1,
                    self.x1, 2 * axis - self.y0, self.net)

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and \
            self.y0 <= other.y1 and other.y0 <= self.y1


@dataclass(frozen=True)
class Label:
    layer: str
    x: float
    y: float
    text: str


@dataclass
class Shapes:
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=""):
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def extend(self, other):
        self.rects.extend(other.rects)
        self.labels.extend(other.labels)

    def on(self, layer):
        return [rect for rect in self.rects if rect.layer == layer]
