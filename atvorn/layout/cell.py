# ----------------------------------------------------------------------------
# cell.py : cell assembly and GDS writer
# ----------------------------------------------------------------------------
"""Assembles rails, bands, rings and routes into one cell."""

import datetime
import json
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from atvorn.layout import floorplan, place, route
from atvorn.layout.device import DeviceRules, contact_row
from atvorn.layout.geometry import LAYERS, Label, Rect, Shapes, snap


class CellError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    width: float
    height: float
    sites: int
    shapes: Shapes
    bands: list
    pins: dict                     # net -> list of Rect on pin layers
    routing: object = None
    devices: list = field(default_factory=list)

    @property
    def area(self):
        return round(self.width * self.height, 4)


# ---- template parts of every cell ------------------------------------------
def _rails(shapes, width, template):
    half = template.rail_width / 2
    pins = {}
    for net, y in (("VSS", 0.0), ("VDD", template.height)):
        rect = shapes.add("Metal1", 0, y - half, width, y + half, net)
        pins[net] = [rect]
        shapes.labels.append(Label("Metal1.text", snap(width / 2), y, net))
    return pins


def _bands(width, template, plan, holes):
    """ThickGateOx, NWell and pSD polygons as gdstk shapes."""
    over = template.tgo_overhang
    polygons = [("ThickGateOx", [gdstk.rectangle(
        (-over, -over), (width + over, template.height + over))])]
    nov = plan.nwell_overhang
    polygons.append(("NWell", [gdstk.rectangle(
        (-nov, plan.nwell_y0), (width + nov, plan.nwell_y1))]))
    band = gdstk.rectangle((0, 0), (width, plan.psd_top))
    cutouts = [gdstk.rectangle((x0, y0), (x1, y1))
               for x0, y0, x1, y1 in holes]
    psd = gdstk.boolean(band, cutouts, "not") if cutouts else [band]
    polygons.append(("pSD", psd))
    return polygons


# ---- logic cells -----------------------------------------------------------
def arrange(netlist, rules, template, plan, dims):
    """The routable choice of terminal orders that uses the fewest channel
    tracks and the least wire; the first one's error if none routes."""
    best, first_error = None, None
    for devices, _, sites in place.arrangements(netlist, rules, template,
                                                plan):
        try:
            routing = route.route(devices, netlist.ports, rules, template,
                                  plan, dims)
        except route.RouteError as error:
            first_error = first_error or error
            continue
        if best is None or routing.cost() < best[1].cost():
            best = (devices, routing, sites)
    if best is None:
        raise first_error
    return best


def build_logic(info, netlist, rules, template):
    plan = floorplan.build(rules, template)
    dims = DeviceRules.from_rules(rules)
    devices, routing, sites = arrange(netlist, rules, template, plan, dims)
    width = snap(sites * template.site_width)
    shapes = Shapes()
    pins = _rails(shapes, width, template)
    holes = []
    for device in devices:
        shapes.extend(device.shapes())
        if device.kind == "nmos":
            x0, y0, x1, y1 = device.hole
            e = dims.psd_encl_ptap
            holes.append((x0 + e, device.to_abs_y(y0) + e, x1 - e,
                          device.to_abs_y(y1) - e))
    for wire in routing.wires:
        shapes.rects.append(wire.rect)
    for net, rect in routing.pins.items():
        pin = Rect("Metal2.pin", rect.x0, rect.y0, rect.x1, rect.y1, net)
        shapes.rects.append(pin)
        pins[net] = [pin]
        shapes.labels.append(Label("Metal2.text", snap((rect.x0 + rect.x1)
                                   / 2), snap((rect.y0 + rect.y1) / 2), net))
    for net in info.pins:
        if net not in pins:
            raise CellError(f"{info.name}: pin {net} was not drawn")
    return Cell(info.name, width, template.height, sites, shapes,
                _bands(width, template, plan, holes), pins, routing, devices)


# ---- tap and filler --------------------------------------------------------
def build_tap(info, rules, template):
    plan = floorplan.build(rules, template)
    dims = DeviceRules.from_rules(rules)
    width = snap(info.sites * template.site_width)
    shapes = Shapes()
    pins = _rails(shapes, width, template)
    margin, rw = template.ring_margin, template.ring_width
    edge = dims.act_encl_cont
    pitch = dims.cont + dims.cont_space
    xs = contact_row(margin + edge, width - margin - edge, dims.cont, pitch)
    if not xs:
        raise CellError(f"{info.name}: {info.sites} sites hold no tap contact")
    inset = dims.ring_metal_inset(rw)
    for net, y0 in (("VSS", margin), ("VDD", template.height - margin - rw)):
        shapes.add("Activ", margin, y0, width - margin, y0 + rw, net)
        for x in xs:
            shapes.add("Cont", x, y0 + edge, x + dims.cont,
                       y0 + edge + dims.cont)
        shapes.add("Metal1", margin + edge - dims.m1_endcap, y0 + inset,
                   width - margin - edge + dims.m1_endcap, y0 + rw - inset,
                   net)
    return Cell(info.name, width, template.height, info.sites, shapes,
                _bands(width, template, plan, []), pins)


def build_fill(info, rules, template):
    plan = floorplan.build(rules, template)
    width = snap(info.sites * template.site_width)
    shapes = Shapes()
    pins = _rails(shapes, width, template)
    return Cell(info.name, width, template.height, info.sites, shapes,
                _bands(width, template, plan, []), pins)


def build(info, netlist, rules, template):
    if info.kind == "logic":
        return build_logic(info, netlist, rules, template)
    if info.kind == "tap":
        return build_tap(info, rules, template)
    if info.kind == "fill":
        return build_fill(info, rules, template)
    raise CellError(f"{info.name}: unknown cell kind {info.kind}")


# ---- GDS -------------------------------------------------------------------
GDS_DATE = datetime.datetime(2026, 1, 1)


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)
    for rect in cell.shapes.rects:
        layer, datatype = LAYERS[rect.layer]
        top.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                layer=layer, datatype=datatype))
    for name, polygons in cell.bands:
        layer, datatype = LAYERS[name]
        for polygon in polygons:
            polygon.layer, polygon.datatype = layer, datatype
            top.add(polygon)
    layer, datatype = LAYERS["prBoundary"]
    top.add(gdstk.rectangle((0, 0), (cell.width, cell.height), layer=layer,
                            datatype=datatype))
    for label in cell.shapes.labels:
        layer, texttype = LAYERS[label.layer]
        top.add(gdstk.Label(label.text, (label.x, label.y), layer=layer,
                            texttype=texttype))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # fixed header date, so an unchanged cell is rewritten byte for byte
    library.write_gds(str(path), timestamp=GDS_DATE)


def write_route_record(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    routing = cell.routing
    data = {"cell": cell.name,
            "wires": [w.record() for w in routing.wires] if routing else [],
            "terminals": [list(t) for t in routing.terminals]
            if routing else [],
            "pins": {net: [r.x0, r.y0, r.x1, r.y1]
                     for net, r in sorted(routing.pins.items())}
            if routing else {},
            "rails": {net: [r.x0, r.y0, r.x1, r.y1]
                      for net, (r,) in sorted(cell.pins.items())
                      if r.layer == "Metal1"},
            "devices": [{"device": unit.name,
                         "boxes": [[r.x0, r.y0, r.x1, r.y1]
                                   for r in unit.inner_metal()]}
                        for unit in cell.devices],
            "rings": [{"device": unit.name, "net": unit.nets["B"],
                       "boxes": [[r.x0, r.y0, r.x1, r.y1]
                                 for r in unit.ring_metal()]}
                      for unit in cell.devices]}
    path.write_text(json.dumps(data, indent=1) + "\n")
