# ----------------------------------------------------------------------------
# decks.py : ngspice decks of arcs, leakage states and index benches
# ----------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from atvorn import ROOT
from atvorn.bench import fo4
from atvorn.char.run import RunError, Task

BENCHES = ROOT / "benches"
MODELS  = {"tt": "mos_tt", "ss": "mos_ss"}

# ---- transient settings ----------------------------------------------------
# The edge starts after a short flat so the operating point is clean, and
# the window after the ramp is long enough for the slowest point of the
# grid to settle; a point that has not settled fails its settle measure.
START     = 50e-12
WINDOW    = 10e-9
STEP      = 1e-12
MAX_STEP  = 5e-12
SLEW_LOW  = 0.1
SLEW_HIGH = 0.9
SETTLED   = 0.01               # of the supply, from the final rail


@dataclass(frozen=True)
class ArcSpec:
    pin: str
    output: str
    side: tuple                  # ((pin, level), ...)
    input: str                   # rise or fall
    output_edge: str

    def label(self):
        side = "".join(f"_{pin}{level}" for pin, level in self.side)
        return f"{self.pin}{self.input[0]}_{self.output}{side}"


# ---- arcs of a cell --------------------------------------------------------
def arcs(info):
    """Every input edge that moves the output, in each side state."""
    if len(info.outputs) != 1:
        raise RunError(f"{info.name}: the characteriser takes one output")
    output = info.outputs[0]
    try:
        sensed = list(fo4.sensitised(info))
    except fo4.BenchError as error:
        raise RunError(str(error)) from None
    found = []
    for pin, side, sense in sensed:
        for edge in ("rise", "fall"):
            follows = (edge == "rise") == (sense > 0)
            found.append(ArcSpec(pin, output, side, edge,
                                 "rise" if follows else "fall"))
    if not found:
        raise RunError(f"{info.name}: no input edge moves an output")
    return found


def states(info):
    return [dict(zip(info.inputs, levels)) for levels in
            itertools.product((0, 1), repeat=len(info.inputs))]


# ---- shared parts ----------------------------------------------------------
def corner_lines(corner):
    if corner.process not in MODELS:
        raise RunError(f"corner {corner.name}: no hv model section for "
                       f"process {corner.process!r}")
    return [f".lib cornerMOShv.lib {MODELS[corner.process]}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]


def subckt_ports(netlist, cell):
    try:
        return fo4.subckt_ports(Path(netlist).read_text(), cell)
    except fo4.BenchError as error:
        raise RunError(f"{netlist}: {error}") from None


def instance(name, cell, ports, nodes):
    try:
        return fo4.instance(name, ports, nodes, cell)
    except fo4.BenchError as error:
        raise RunError(str(error)) from None


def ramp(name, node, rising, slew, start=START):
    """A straight ramp whose 10 to 90 % time is the given slew."""
    full = slew / (SLEW_HIGH - SLEW_LOW)
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return (f"{name} {node} 0 PWL(0 {low} {start:.6e} {low} "
            f"{start + full:.6e} {high})")


def control(lines, names):
    """Control block: one thread, the analysis, then plain prints."""
    body = ["", ".control", "set num_threads = 1"] + lines
    body += [f"let {name} = m_{name}" for name in names]
    body += [f"print {' '.join(names)}", "quit", ".endc", ".end", ""]
    return body


# ---- arc deck --------------------------------------------------------------
def stop_time(slew):
    """End of an arc run, as the deck prints it."""
    return float(f"{START + slew / (SLEW_HIGH - SLEW_LOW) + WINDOW:.6e}")


def arc_task(info, corner, netlist, arc, slew, load, tag):
    """One arc at one point of the grid: delay, transition, charges."""
    ports = subckt_ports(netlist, info.name)
    nodes = {pin: ("vside" if level else "0") for pin, level in arc.side}
    nodes.update({arc.pin: "in", arc.output: "out", "VDD": "vdd",
                  "VSS": "0"})
    for output in info.outputs:
        nodes.setdefault(output, f"open_{output}")
    stop = stop_time(slew)
    rising_in = arc.input == "rise"
    rising_out = arc.output_edge == "rise"
    settle = (1 - SETTLED) if rising_out else SETTLED
    lines = [f"* {info.name} {arc.pin} {arc.input} to {arc.output} "
             f"{arc.output_edge}, slew {slew:.4e} s, load {load:.4e} F",
             *corner_lines(corner),
             f".include {Path(netlist).resolve()}",
             "",
             "VDD vdd 0 {vdd}",
             "VSIDE vside 0 {vdd}",
             ramp("VIN", "in", rising_in, slew),
             instance("DUT", info.name, ports, nodes),
             f"CLOAD out 0 {load:.6e}"]
    trig, targ = arc.input, arc.output_edge
    low, high = (SLEW_LOW, SLEW_HIGH) if rising_out else \
        (SLEW_HIGH, SLEW_LOW)
    analysis = [
        f"tran {STEP:g} {stop:.6e} 0 {MAX_STEP:g}",
        f"meas tran m_delay trig v(in) val={corner.vdd / 2:g} {trig}=1 "
        f"targ v(out) val={corner.vdd / 2:g} {targ}=1",
        f"meas tran m_transition trig v(out) val={low * corner.vdd:g} "
        f"{targ}=1 targ v(out) val={high * corner.vdd:g} {targ}=1",
        f"meas tran m_settle when v(out)={settle * corner.vdd:g} "
        f"{targ}=last",
        f"meas tran m_supply integ i(VDD) from=0 to={stop:.6e}",
        f"meas tran m_input integ i(VIN) from=0 to={stop:.6e}"]
    names = ["delay", "transition", "settle", "supply", "input"]
    deck = "\n".join(lines + control(analysis, names))
    return Task(f"{info.name}_{arc.label()}_{tag}", deck, names)


# ---- leakage deck ----------------------------------------------------------
def leakage_task(info, corner, netlist, state):
    ports = subckt_ports(netlist, info.name)
    nodes = {pin: ("vin" if level else "0") for pin, level in state.items()}
    nodes.update({"VDD": "vdd", "VSS": "0"})
    for output in info.outputs:
        nodes[output] = f"out_{output}"
    label = "".join(f"{pin}{level}" for pin, level in state.items())
    lines = [f"* {info.name} leakage in state {label}",
             *corner_lines(corner),
             f".include {Path(netlist).resolve()}",
             "",
             "VDD vdd 0 {vdd}",
             "VIN vin 0 {vdd}",
             instance("DUT", info.name, ports, nodes)]
    analysis = ["op", "let m_current = -i(VDD)"]
    names = ["current"]
    deck = "\n".join(lines + control(analysis, names))
    return Task(f"{info.name}_leak_{label}", deck, names)


# ---- index benches ---------------------------------------------------------
def stage(info, netlist, name="STAGE"):
    """A one-input stage of the cell, side inputs at their first state
    that lets the first input move the output."""
    spec = next(arc for arc in arcs(info) if arc.input == "rise")
    ports = subckt_ports(netlist, info.name)
    nodes = {pin: ("supply" if level else "0") for pin, level in spec.side}
    nodes.update({spec.pin: "in", spec.output: "out", "VDD": "supply",
                  "VSS": "0"})
    return "\n".join([
        f"* {info.name} as a one-input stage, {spec.pin} to {spec.output}",
        f".include {Path(netlist).resolve()}",
        f".subckt {name} in out supply",
        instance("CELL", info.name, ports, nodes),
        f".ends {name}", ""]), spec


def bench_task(bench, name, corner, files, parameters, names):
    """A committed bench of benches/, run with its include files."""
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise RunError(f"{path}: bench not found")
    text = path.read_text()
    for include in re.findall(r"^\.include\s+(\S+)", text, re.M):
        if include not in files and include not in ("corner.sp",
                                                     "point.sp"):
            raise RunError(f"{path}: includes {include}, which the "
                           "characteriser does not write")
    point = [f".param {key}={value:.6e}" for key, value in
             parameters.items()]
    return Task(name, text, names, {
        **files,
        "corner.sp": "\n".join(corner_lines(corner)) + "\n",
        "point.sp": "\n".join(point) + "\n"})
