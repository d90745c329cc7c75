# ----------------------------------------------------------------------------
# decks.py : ngspice decks of arcs, leakage states and index benches
# ----------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from atvorn import ROOT, logic
from atvorn.spice import SimulationError, extracted, fo4, kit
from atvorn.spice.pool import Task

BENCHES = ROOT / "benches"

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

# ---- drive bench -----------------------------------------------------------
DRIVE_SOURCE = "VIN in 0 PWL(0 0 50p 0 150p {vdd} 10n {vdd} 10.1n 0)"
DRIVE_TRAN   = "tran 1p 20n 0 5p"
SHAPER_LOAD  = 4


class RunError(SimulationError):
    pass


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
        sensed = list(logic.sensitised(info))
    except logic.LogicError as error:
        raise RunError(str(error)) from None
    found = []
    for pin, side, sense in sensed:
        for edge in ("rise", "fall"):
            rises = fo4.follow(edge == "rise", sense)
            found.append(ArcSpec(pin, output, side, edge,
                                 "rise" if rises else "fall"))
    if not found:
        raise RunError(f"{info.name}: no input edge moves an output")
    return found


def states(info):
    return [dict(zip(info.inputs, levels)) for levels in
            itertools.product((0, 1), repeat=len(info.inputs))]


# ---- shared parts ----------------------------------------------------------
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
    cell = extracted.netlist(netlist, info.name)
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
             *kit.header(corner),
             f".include {Path(netlist).resolve()}",
             "",
             "VDD vdd 0 {vdd}",
             "VSIDE vside 0 {vdd}",
             ramp("VIN", "in", rising_in, slew),
             extracted.instance("DUT", cell, nodes),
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
    cell = extracted.netlist(netlist, info.name)
    nodes = {pin: ("vin" if level else "0") for pin, level in state.items()}
    nodes.update({"VDD": "vdd", "VSS": "0"})
    for output in info.outputs:
        nodes[output] = f"out_{output}"
    label = "".join(f"{pin}{level}" for pin, level in state.items())
    lines = [f"* {info.name} leakage in state {label}",
             *kit.header(corner),
             f".include {Path(netlist).resolve()}",
             "",
             "VDD vdd 0 {vdd}",
             "VIN vin 0 {vdd}",
             extracted.instance("DUT", cell, nodes)]
    analysis = ["op", "let m_current = -i(VDD)"]
    names = ["current"]
    deck = "\n".join(lines + control(analysis, names))
    return Task(f"{info.name}_leak_{label}", deck, names)


# ---- index benches ---------------------------------------------------------
def first_stage(info, netlist):
    """The cell as a one-input stage in its first sensitised state."""
    return drive_stages(info, netlist)[0]


def stage(info, netlist, name="STAGE"):
    """Subcircuit of the first stage for the committed benches, side
    inputs on its own supply port."""
    first = first_stage(info, netlist)
    nodes = {pin: ("supply" if level else "0") for pin, level in first.side}
    nodes.update({first.pin: "in", first.output: "out", "VDD": "supply",
                  "VSS": "0"})
    return "\n".join([
        f"* {info.name} as a one-input stage, {first.pin} to {first.output}",
        f".include {Path(netlist).resolve()}",
        f".subckt {name} in out supply",
        extracted.instance("CELL", first.netlist, nodes),
        f".ends {name}", ""])


def drive_stages(info, netlist):
    """Every sensitised stage of the cell, each benched on its own."""
    return fo4.stages(info, extracted.netlist(netlist, info.name))


def stage_label(pin, side):
    """Switching input and side levels as a plain name (B_A1)."""
    return pin + "".join(f"_{other}{level}" for other, level in side)


def drive_chain(stage, load):
    """Shaper loaded by the cell and three copies, the cell on vdd, a
    capacitor."""
    return fo4.Chain(stage, shaper_load=SHAPER_LOAD, load=load,
                     own_supply=False)


def drive_task(stage, corner, netlist, load, name):
    """Output slew of one stage at one load, 10 to 90 % of the supply."""
    lines = [f"* {stage.netlist.name} drive bench, {stage.label()}, "
             f"load {load:.4e} F",
             *kit.header(corner),
             f".include {Path(netlist).resolve()}",
             "",
             "VDD vdd 0 {vdd}",
             DRIVE_SOURCE,
             *drive_chain(stage, load).lines()]
    analysis = [
        DRIVE_TRAN,
        f"let low = {SLEW_LOW:g} * v(vdd)[0]",
        f"let high = {SLEW_HIGH:g} * v(vdd)[0]",
        "meas tran m_rise trig v(y) val=$&low rise=1 "
        "targ v(y) val=$&high rise=1",
        "meas tran m_fall trig v(y) val=$&high fall=1 "
        "targ v(y) val=$&low fall=1"]
    names = ["rise", "fall"]
    deck = "\n".join(lines + control(analysis, names))
    return Task(name, deck, names)


def bench_task(bench, name, corner, files, names):
    """A committed bench of benches/, run with its include files."""
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise RunError(f"{path}: bench not found")
    text = path.read_text()
    for include in re.findall(r"^\.include\s+(\S+)", text, re.M):
        if include not in files and include != "corner.sp":
            raise RunError(f"{path}: includes {include}, which the "
                           "characteriser does not write")
    return Task(name, text, names, files={
        **files, "corner.sp": "\n".join(kit.header(corner)) + "\n"})
