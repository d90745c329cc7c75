# ----------------------------------------------------------------------------
# fo4.py : fanout-of-four chain around a one-input stage
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from atvorn import logic
from atvorn.spice import SimulationError
from atvorn.spice.extracted import instance

FANOUT = 4


@dataclass(frozen=True)
class Stage:
    """A cell as a one-input stage: one input switches, the others are
    tied to the rails at a state in which that input moves the output."""
    netlist: object              # atvorn.spice.extracted.Netlist
    pin: str
    output: str
    side: tuple                  # ((pin, level), ...)
    sense: int                   # +1 when the output follows the pin

    def line(self, name, source, sink, supply="vdd"):
        nodes = {pin: ("vdd" if level else "0") for pin, level in self.side}
        nodes.update({self.pin: source, self.output: sink, "VDD": supply,
                      "VSS": "0"})
        return instance(name, self.netlist, nodes)

    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.pin} switching, " + (side or "no side input")


def follow(level, sense):
    """Logic level at a stage's output, True for high, for a level at its
    switching input."""
    return bool(level) if sense > 0 else not level


def stages(info, netlist):
    """One stage for every sensitised input state of a one-output cell."""
    if len(info.outputs) != 1:
        raise SimulationError(f"{info.name}: an FO4 chain needs a cell with "
                              "one output")
    if set(netlist.ports) != set(info.pins):
        raise SimulationError(f"{info.name}: netlist ports {netlist.ports} "
                              f"differ from the pins {list(info.pins)}")
    try:
        found = [Stage(netlist, pin, info.outputs[0], side, sense)
                 for pin, side, sense in logic.sensitised(info)]
    except logic.LogicError as error:
        raise SimulationError(str(error)) from None
    if not found:
        raise SimulationError(f"{info.name}: no input moves the output")
    return found


# ---- chain -----------------------------------------------------------------
@dataclass(frozen=True)
class Chain:
    """Shaper, cell under test on its own supply, and its load.

    Nodes carry the suffix: in, a (the cell's input), y (its output), l1
    to l4 (the loads' outputs) and t1_1 to t4_4 (the tails' outputs). The
    bench writes the source on in, or on a when there is no shaper, and
    the vdd supply of every other stage."""
    stage: Stage
    suffix: str = ""
    shaper: bool = True
    shaper_load: int = 1         # copies on a, the cell under test included
    fanout: int = FANOUT         # copies on y
    tails: int = FANOUT          # copies on each load
    load: float = None           # capacitor on y in place of the copies
    own_supply: bool = True      # vdut source for the cell under test

    def node(self, name):
        return f"{name}{self.suffix}"

    def lines(self):
        if self.shaper_load < 1 or (self.load is None and self.fanout < 1) \
                or self.tails < 0:
            raise SimulationError(f"chain{self.suffix}: shaper load "
                                  f"{self.shaper_load}, fanout {self.fanout} "
                                  f"and tails {self.tails} build no chain")
        if self.load is not None and not self.load > 0:
            raise SimulationError(f"chain{self.suffix}: load {self.load!r} "
                                  "is not a positive capacitance")
        stage, node = self.stage, self.node
        lines = [f"* chain{self.suffix}: {stage.label()}"]
        supply = "vdd"
        if self.own_supply:
            supply = node("vdut")
            lines.append(f"v{supply} {supply} 0 {{vdd}}")

        # ---- shaper and its side copies
        if self.shaper:
            lines.append(stage.line(node("shaper"), node("in"), node("a")))
            for copy in range(1, self.shaper_load):
                lines.append(stage.line(node(f"side{copy}"), node("a"),
                                        node(f"s{copy}")))

        # ---- cell under test
        lines.append(stage.line(node("dut"), node("a"), node("y"), supply))

        # ---- load
        if self.load is not None:
            lines.append(f"c{node('load')} {node('y')} 0 {self.load:.6e}")
            return lines
        return lines + fanout_lines(stage, node("y"), self.fanout,
                                    self.tails, suffix=self.suffix)


def fanout_lines(stage, source, fanout=FANOUT, tails=FANOUT, supply="vdd",
                 suffix=""):
    """Copies of the stage on the source node, each loaded by as many
    tails, with outputs l1 to l4 and t1_1 to t4_4."""
    lines = []
    for load in range(1, fanout + 1):
        lines.append(stage.line(f"load{load}{suffix}", source,
                                f"l{load}{suffix}", supply))
        for tail in range(1, tails + 1):
            lines.append(stage.line(f"tail{load}_{tail}{suffix}",
                                    f"l{load}{suffix}",
                                    f"t{load}_{tail}{suffix}", supply))
    return lines
