# ----------------------------------------------------------------------------
# connectivity.py : router wire records against the cell schematic
# ----------------------------------------------------------------------------
"""The nets that the router drew must be the nets of the schematic.

A graph is built from a cell's route record: every wire is a node, wires
that touch on one layer or meet through Via1 are joined, each terminal
point joins the wires under it, each pin joins the Metal2 under it, and
rails, ring metal and the Metal1 drawn inside each ring join the Metal1
they touch, so a wire that crosses a device's column is seen. Its pieces must group the
device terminals and ports exactly as the schematic's nets do.
"""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from atvorn.netlist import CELLS, NetlistError, load_cell

TERMINALS = ("G", "S", "D")
METALS    = ("Metal1", "Metal2")


class CheckError(ValueError):
    pass


@dataclass
class Verdict:
    cell: str
    problems: list = field(default_factory=list)

    @property
    def matches(self):
        return not self.problems

    def summary(self):
        if self.matches:
            return f"{self.cell}: match"
        return f"{self.cell}: mismatch, " + "; ".join(self.problems)


# ---- record ----------------------------------------------------------------
def _box(value, where):
    if not (isinstance(value, list) and len(value) == 4 and
            all(isinstance(v, (int, float)) and not isinstance(v, bool)
                for v in value)):
        raise CheckError(f"{where}: box {value!r} is not four numbers")
    x0, y0, x1, y1 = value
    if x1 < x0 or y1 < y0:
        raise CheckError(f"{where}: box {value!r} is not in order")
    return tuple(float(v) for v in value)


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"route record not found: {path}")
    try:
        data = json.loads(path.read_text())
        wires = [(w["net"], w["layer"], _box(w["box"], f"{path} wire"))
                 for w in data["wires"]]
        terminals = []
        for item in data["terminals"]:
            device, terminal, net, point, how = item
            if not (isinstance(point, list) and len(point) == 2):
                raise CheckError(f"{path}: terminal {item!r} has no point")
            terminals.append((device, terminal, net,
                              (float(point[0]), float(point[1])), how))
        pins = {net: _box(box, f"{path} pin {net}")
                for net, box in data["pins"].items()}
        rails = {net: _box(box, f"{path} rail {net}")
                 for net, box in data["rails"].items()}
        rings = [(ring["device"],
                  [_box(b, f"{path} ring") for b in ring["boxes"]])
                 for ring in data["rings"]]
        wires += [(None, "Metal1", _box(b, f"{path} device"))
                  for unit in data["devices"] for b in unit["boxes"]]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"route record {path} is unreadable: {error!r}")
    return data.get("cell"), wires, terminals, pins, rails, rings


# ---- geometry --------------------------------------------------------------
EPS = 1e-6


def _touch(a, b):
    """Boxes that overlap or share an edge of some length."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx > -EPS and dy > -EPS and (dx > EPS or dy > EPS)


def _overlap(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]) > EPS and \
        min(a[3], b[3]) - max(a[1], b[1]) > EPS


def _holds(box, point):
    return box[0] - EPS <= point[0] <= box[2] + EPS and \
        box[1] - EPS <= point[1] <= box[3] + EPS


# ---- graphs ----------------------------------------------------------------
def routed_graph(wires, terminals, pins, rails, rings):
    graph = nx.Graph()
    for index, (_, layer, box) in enumerate(wires):
        graph.add_node(("wire", index))
    for i, (_, layer_a, a) in enumerate(wires):
        for j in range(i + 1, len(wires)):
            _, layer_b, b = wires[j]
            joined = False
            if layer_a == layer_b and layer_a in METALS:
                joined = _touch(a, b)
            elif "Via1" in (layer_a, layer_b) and \
                    {layer_a, layer_b} & set(METALS):
                joined = _overlap(a, b)
            if joined:
                graph.add_edge(("wire", i), ("wire", j))

    # terminal points, pins and rings
    for number, (device, terminal, _, point, how) in enumerate(terminals):
        node = ("terminal", device, terminal, number)
        graph.add_node(node)
        layers = ("Metal1",) if how == "ring" else ("Metal1", "Via1")
        for index, (_, layer, box) in enumerate(wires):
            if layer in layers and _holds(box, point):
                graph.add_edge(node, ("wire", index))
    for net, pin in pins.items():
        graph.add_node(("port", net))
        for index, (_, layer, box) in enumerate(wires):
            if layer == "Metal2" and _overlap(box, pin):
                graph.add_edge(("port", net), ("wire", index))
    for net, rail in rails.items():
        graph.add_node(("port", net))
        for index, (_, layer, box) in enumerate(wires):
            if layer == "Metal1" and _touch(box, rail):
                graph.add_edge(("port", net), ("wire", index))
    for device, boxes in rings:
        graph.add_node(("ring", device))
        for net, rail in rails.items():
            if any(_touch(rail, side) for side in boxes):
                graph.add_edge(("ring", device), ("port", net))
        for index, (_, layer, box) in enumerate(wires):
            if layer == "Metal1" and any(_touch(box, side) for side in boxes):
                graph.add_edge(("ring", device), ("wire", index))
    return graph


def _bipartite(devices, ports):
    """Devices joined to nets by their gate and source/drain counts.

    devices maps a device to a list of (kind, net) with kind G or SD, so a
    source and drain that trade places give the same graph.
    """
    graph = nx.Graph()
    for device, links in devices.items():
        graph.add_node(("device", device), label=device)
        for kind, net in links:
            graph.add_node(("net", net), label="")
            edge = graph.get_edge_data(("device", device), ("net", net))
            if edge is None:
                graph.add_edge(("device", device), ("net", net), G=0, SD=0)
                edge = graph.get_edge_data(("device", device), ("net", net))
            edge[kind] += 1
    for port, net in ports.items():
        graph.add_node(("net", net), label="")
        graph.add_node(("port", port), label=port)
        graph.add_edge(("port", port), ("net", net), G=0, SD=0)
    return graph


def schematic_graph(netlist):
    devices = {unit.name: [("G", unit.gate), ("SD", unit.source),
                           ("SD", unit.drain)] for unit in netlist.devices}
    return _bipartite(devices, {port: port for port in netlist.ports})


def layout_graph(routed, terminals):
    """The same graph with the routed pieces as nets."""
    piece = {}
    for index, members in enumerate(nx.connected_components(routed)):
        for node in members:
            piece[node] = index
    devices = {}
    for number, (device, terminal, _, _, _) in enumerate(terminals):
        kind = "G" if terminal == "G" else "SD"
        found = piece[("terminal", device, terminal, number)]
        links = devices.setdefault(device, [])
        if (kind, found, terminal) not in [(k, n, t) for k, n, t in links]:
            links.append((kind, found, terminal))
    devices = {device: [(kind, net) for kind, net, _ in links]
               for device, links in devices.items()}
    ports = {node[1]: piece[node] for node in routed
             if node[0] == "port"}
    return _bipartite(devices, ports)


def _problems(netlist, routed, terminals):
    """Nets that differ, with each drawn terminal named as the schematic
    names it, taking the router's orientation of source and drain."""
    schematic = {unit.name: unit for unit in netlist.devices}
    named = {}
    for number, (device, terminal, net, _, _) in enumerate(terminals):
        unit, label = schematic.get(device), terminal
        if unit is not None and terminal != "G" and \
                unit.source != unit.drain and \
                net == (unit.drain if terminal == "S" else unit.source):
            label = "D" if terminal == "S" else "S"
        named[("terminal", device, terminal, number)] = f"{device}.{label}"
    groups = []
    for members in nx.connected_components(routed):
        found = {named[n] for n in members if n[0] == "terminal"}
        found |= {f"port {n[1]}" for n in members if n[0] == "port"}
        if found:
            groups.append(found)

    wanted = {}
    for unit in netlist.devices:
        for terminal, net in zip(TERMINALS, (unit.gate, unit.source,
                                             unit.drain)):
            wanted.setdefault(net, set()).add(f"{unit.name}.{terminal}")
    for port in netlist.ports:
        wanted.setdefault(port, set()).add(f"port {port}")
    where = {}
    for index, group in enumerate(groups):
        for member in group:
            where.setdefault(member, set()).add(index)
    problems = []
    for net in sorted(wanted):
        members = wanted[net]
        pieces = set().union(*(where.get(m, set()) for m in members))
        missing = sorted(m for m in members if m not in where)
        if missing:
            problems.append(f"net {net}: {', '.join(missing)} reached by "
                            "no wire")
        if len(pieces) > 1:
            problems.append(f"net {net}: split into {len(pieces)} pieces")
        for index in sorted(pieces):
            strays = sorted(groups[index] - members)
            if strays:
                problems.append(f"net {net}: joined to {', '.join(strays)}")
    return problems


# ---- comparison ------------------------------------------------------------
def compare(cell, netlist, wires, terminals, pins, rails, rings):
    verdict = Verdict(cell)
    routed = routed_graph(wires, terminals, pins, rails, rings)
    drawn = layout_graph(routed, terminals)
    wanted = schematic_graph(netlist)
    same = nx.is_isomorphic(
        drawn, wanted,
        node_match=lambda a, b: a["label"] == b["label"],
        edge_match=lambda a, b: (a["G"], a["SD"]) == (b["G"], b["SD"]))
    if not same:
        verdict.problems = _problems(netlist, routed, terminals) or \
            ["the drawn graph differs from the schematic's"]
    return verdict


def check_cell(name, routes, cells=CELLS):
    try:
        _, netlist = load_cell(name, cells)
    except NetlistError as error:
        raise CheckError(str(error))
    recorded, *parts = read_record(Path(routes) / f"{name}.json")
    if recorded != name:
        raise CheckError(f"route record of {name} names cell {recorded!r}")
    return compare(name, netlist, *parts)


# ---- sign-off's lvs verdict ------------------------------------------------
def lvs_verdicts(path):
    """Pass or fail of each cell's match item in signoff's report."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"signoff report not found: {path}")
    try:
        items = json.loads(path.read_text())["checks"]["lvs"]["items"]
        return {item["name"]: item["status"] for item in items
                if "/" not in item["name"]}
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"signoff report {path} holds no lvs items: "
                         f"{error!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atvorn.checks.connectivity")
    parser.add_argument("--routes", required=True)
    parser.add_argument("--cells-dir", default=str(CELLS))
    parser.add_argument("--lvs", help="signoff report.json to agree with")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    try:
        lvs = lvs_verdicts(args.lvs) if args.lvs else None
        for name in args.cells:
            verdict = check_cell(name, args.routes, args.cells_dir)
            line = verdict.summary()
            if lvs is None:
                failed |= not verdict.matches
            elif name not in lvs:
                line += f"; signoff lvs has no item {name}"
                failed = True
            elif lvs[name] not in ("pass", "fail"):
                line += f"; signoff lvs item {name} is {lvs[name]}"
                failed = True
            else:
                agree = (lvs[name] == "pass") == verdict.matches
                line += f"; signoff lvs {lvs[name]}, " + \
                    ("agrees" if agree else "DISAGREES")
                failed |= not agree
            print(line)
    except CheckError as error:
        print(f"connectivity: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
