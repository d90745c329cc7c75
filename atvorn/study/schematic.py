# ----------------------------------------------------------------------------
# schematic.py : sized cell netlists with drawn diffusion and wiring
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, replace

from atvorn.layout.device import DeviceRules, finger_pitch, least_fingers
from atvorn.layout.geometry import GRID

SUPPLIES = ("VDD", "VSS")


class SizingError(ValueError):
    pass


# ---- wiring capacitance ----------------------------------------------------
@dataclass(frozen=True)
class Wiring:
    """Capacitance to the rails of an input pin and of a driven node, read
    from the extracted INV_X1."""
    input_vdd: float
    input_vss: float
    input_output: float          # input to the node it drives
    node_vdd: float
    node_vss: float

    def rows(self):
        return [("input to VDD", self.input_vdd),
                ("input to VSS", self.input_vss),
                ("input to output", self.input_output),
                ("output or inner node to VDD", self.node_vdd),
                ("output or inner node to VSS", self.node_vss)]


def wiring(inverter):
    """Wiring of the extracted INV_X1 (an atvorn.spice.extracted.Netlist)."""
    found = {}
    for first, second, farads in inverter.capacitors:
        key = frozenset((first, second))
        found[key] = found.get(key, 0.0) + farads
    pairs = {"input_vdd": ("A", "VDD"), "input_vss": ("A", "VSS"),
             "input_output": ("A", "Y"), "node_vdd": ("Y", "VDD"),
             "node_vss": ("Y", "VSS")}
    values = {}
    for name, pair in pairs.items():
        farads = found.get(frozenset(pair))
        if farads is None or not math.isfinite(farads) or farads <= 0:
            raise SizingError(f"{inverter.path}: no capacitance between "
                              f"{pair[0]} and {pair[1]} in {inverter.name}")
        values[name] = farads
    return Wiring(**values)


# ---- sizes -----------------------------------------------------------------
def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def sized(netlist, sizes, template, dims):
    """The netlist with each device at the (w, l) given for it, split into
    the least fingers that the template's limit allows. W is the drawn one,
    rounded up where the split needs it."""
    devices = []
    for transistor in netlist.devices:
        if transistor.name not in sizes:
            raise SizingError(f"{netlist.name}: no size for "
                              f"{transistor.name}")
        w, l = sizes[transistor.name]
        limit = template.nmos_finger_max if transistor.kind == "nmos" \
            else template.pmos_finger_max
        split = least_fingers(w, limit, dims.least_w)
        devices.append(replace(transistor, w=split.w, l=l, ng=split.ng))
    unknown = set(sizes) - {device.name for device in netlist.devices}
    if unknown:
        raise SizingError(f"{netlist.name}: sizes for devices it does not "
                          f"hold: {sorted(unknown)}")
    return replace(netlist, devices=devices)


# ---- diffusion figures -----------------------------------------------------
def fingers(transistor, dims, template):
    """One (drain, source, w, ad, pd, as, ps) per finger, in um and um2.

    Columns alternate source and drain from the left, as the generator
    draws them. An outer column holds the diffusion beyond the gate
    (diff_end) and its whole perimeter; a column between two fingers is
    split in half between them, as Magic's extraction splits it."""
    if not isinstance(dims, DeviceRules):
        raise SizingError("device rules are needed for diffusion figures")
    width = round(transistor.w / transistor.ng, 6)
    outer = dims.diff_end
    inner = finger_pitch(transistor.l, dims, template) - transistor.l
    ends = {"S": transistor.source, "D": transistor.drain}
    found = []
    for finger in range(transistor.ng):
        left, right = finger, finger + 1
        figures = {}
        for column in (left, right):
            terminal = "S" if column % 2 == 0 else "D"
            if column in (0, transistor.ng):
                figures[terminal] = (width * outer, 2 * (width + outer))
            else:
                figures[terminal] = (width * inner / 2, width + inner)
        found.append((ends["D"], ends["S"], width, figures["D"],
                      figures["S"]))
    return found


def device_lines(transistor, dims, template, nodes=None):
    """Device lines of one transistor in the form signoff extract writes,
    one line per finger with pre_layout=0, its terminals renamed by nodes."""
    nodes = nodes or {}
    lines = []
    for index, (drain, source, width, (ad, pd), (as_, ps)) in enumerate(
            fingers(transistor, dims, template)):
        pins = [nodes.get(net, net) for net in
                (drain, transistor.gate, source, transistor.bulk)]
        lines.append(f"X{transistor.name.lstrip('Xx')}_{index} "
                     f"{' '.join(pins)} {transistor.model} ad={ad:.6g}p "
                     f"pd={pd:.6g}u as={as_:.6g}p ps={ps:.6g}u w={width:g}u "
                     f"l={transistor.l:g}u pre_layout=0")
    return lines


# ---- cell netlist ----------------------------------------------------------
def subckt(info, netlist, wiring, dims, template):
    """A .subckt of the sized cell, with the INV_X1 wiring on its pins and
    nodes. Every input pin takes the inverter's input capacitance, and the
    output and every inner node take its output's, since each is a drain
    wired across the cell like the inverter's output."""
    if len(info.outputs) != 1:
        raise SizingError(f"{info.name}: the sizing study needs one output")
    output = info.outputs[0]
    lines = [f"* {info.name}, schematic of the sizing study",
             f".subckt {info.name} {' '.join(info.pins)}"]
    for transistor in netlist.devices:
        lines += device_lines(transistor, dims, template)
    inner = sorted(netlist.nets() - set(info.pins))
    count = 0

    def capacitor(first, second, farads):
        nonlocal count
        lines.append(f"Cw{count} {first} {second} {farads:.6g}")
        count += 1

    for pin in info.inputs:
        capacitor(pin, "VDD", wiring.input_vdd)
        capacitor(pin, "VSS", wiring.input_vss)
        capacitor(pin, output, wiring.input_output)
    for node in [output, *inner]:
        capacitor(node, "VDD", wiring.node_vdd)
        capacitor(node, "VSS", wiring.node_vss)
    lines += [f".ends {info.name}", ""]
    return "\n".join(lines)


def check_length(l):
    """A centred gate has its edges on the grid only when L is a whole
    number of two grid steps."""
    if not on_grid(l / 2):
        raise SizingError(f"L {l} um puts a centred gate's edges off "
                              f"the {GRID} um grid")
