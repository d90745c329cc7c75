# ----------------------------------------------------------------------------
# fo4.py : FO4 delay, energy and leakage of logic cells
# ----------------------------------------------------------------------------
import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from atvorn.logic import LogicError
from atvorn.netlist import CELLS, NetlistError, read_info
from atvorn.spice import SimulationError, extracted
from atvorn.spice.fo4 import Chain, follow, stages
from atvorn.spice.pool import Pool, Task

# ---- bench timing ----------------------------------------------------------
# Each edge gets 10 ns to settle, far beyond the slowest FO4 delay at ss, so
# a cell that has not settled by then fails its settle measure.
FIRST_EDGE  = 1e-9
SECOND_EDGE = 11e-9
STOP        = 21e-9
RAMP        = 100e-12
STEP        = 1e-12
MAX_STEP    = 10e-12
SETTLE_BAND = 0.001           # share of the supply from the final rail


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    chain: int
    pin: str
    side: tuple                   # (pin, value) of every other input
    sense: int                    # +1 when the output follows the pin
    edge: int                     # 0 first edge, 1 second
    rising: bool                  # direction of the cell's input

    @property
    def key(self):
        return f"{self.chain}_{self.edge}"

    @property
    def output_rising(self):
        return self.rising == (self.sense > 0)

    def state(self, inputs, before):
        values = dict(self.side)
        values[self.pin] = int(self.rising != before)
        return tuple(values[name] for name in inputs)

    def label(self):
        side = " ".join(f"{name}={value}" for name, value in self.side)
        edge = "rise" if self.rising else "fall"
        return f"{self.pin} {edge}" + (f" ({side})" if side else "")


@dataclass
class CellResult:
    cell: str
    delays: dict = field(default_factory=dict)      # Arc -> s
    energies: dict = field(default_factory=dict)    # Arc -> J
    leakage: dict = field(default_factory=dict)     # state -> W

    def worst_delay(self):
        return greatest(self.delays)

    def worst_energy(self):
        return greatest(self.energies)

    def leakiest(self):
        return greatest(self.leakage)

    def mean_leakage(self):
        if not self.leakage:
            raise BenchError(f"{self.cell}: no leakage state measured")
        return sum(self.leakage.values()) / len(self.leakage)


def greatest(values):
    """Key and value of the largest entry, refusing an empty or NaN set."""
    if not values:
        raise BenchError("nothing measured to pick from")
    for key, value in values.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise BenchError(f"{key}: measured value {value!r} is not a "
                             "finite number")
    key = max(values, key=values.get)
    return key, values[key]


# ---- chains and arcs -------------------------------------------------------
def chains(info, subckt):
    """The FO4 stage of every sensitised state, one chain each."""
    if info.kind != "logic":
        raise BenchError(f"{info.name}: the FO4 bench needs a logic cell")
    return stages(info, subckt)


def arcs(found):
    """Both input edges of every chain, in chain order."""
    edges = []
    for chain, stage in enumerate(found):
        first = follow(1, stage.sense)
        edges.append(Arc(chain, stage.pin, stage.side, stage.sense, 0,
                         first == 1))
        edges.append(Arc(chain, stage.pin, stage.side, stage.sense, 1,
                         first == 0))
    return edges


def states(info):
    return list(itertools.product((0, 1), repeat=len(info.inputs)))


# ---- deck ------------------------------------------------------------------
def deck(info, subckt, header, netlist):
    """The ngspice deck of one cell, and the names it prints."""
    found = chains(info, subckt)
    edges = arcs(found)
    lines = [f"* FO4 bench of {info.name}",
             f".include {header}",
             f".include {netlist}",
             "",
             "vsupply vdd 0 {vdd}"]

    # ---- FO4 chains
    for chain, stage in enumerate(found):
        lines += ["", *Chain(stage, suffix=f"_{chain}").lines(),
                  source(f"vin_{chain}", f"in_{chain}")]

    # ---- leakage states
    lines += ["", "* leakage states, one copy and supply each"]
    for index, state in enumerate(states(info)):
        nodes = {name: ("vdd" if value else "0")
                 for name, value in zip(info.inputs, state)}
        nodes.update({info.outputs[0]: f"q_{index}",
                      "VDD": f"vleak_{index}", "VSS": "0"})
        lines.append(f"vleak_{index} vleak_{index} 0 {{vdd}}")
        lines.append(extracted.instance(f"leak_{index}", subckt, nodes))

    # ---- analyses and measures
    # Measures print their own lines, so each result is copied to a plain
    # name and printed again, and only those names are read.
    names = ["supply"]
    control = ["", ".control", "set num_threads = 1", "op",
               "let supply = v(vdd)"]
    for index, _ in enumerate(states(info)):
        control.append(f"let current_{index} = i(vleak_{index})")
        names.append(f"current_{index}")
    control.append("print " + " ".join(names))
    control += [f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
                "let half = 0.5 * v(vdd)[0]",
                f"let near_high = {1 - SETTLE_BAND:g} * v(vdd)[0]",
                f"let near_low = {SETTLE_BAND:g} * v(vdd)[0]"]
    for arc in edges:
        start = (FIRST_EDGE, SECOND_EDGE)[arc.edge]
        end = start + (SECOND_EDGE - FIRST_EDGE)
        trig = "rise" if arc.rising else "fall"
        targ = "rise" if arc.output_rising else "fall"
        band = "near_high" if arc.output_rising else "near_low"
        key = arc.key
        control += [
            f"meas tran m_delay_{key} trig v(a_{arc.chain}) val=$&half "
            f"td={start:g} {trig}=1 targ v(y_{arc.chain}) val=$&half "
            f"td={start:g} {targ}=1",
            f"meas tran m_settle_{key} when v(y_{arc.chain})=$&{band} "
            f"from={start:g} to={end:g} cross=last",
            f"meas tran m_charge_{key} integ i(vvdut_{arc.chain}) "
            f"from={start:g} to=$&m_settle_{key}"]
        for measure in ("delay", "settle", "charge"):
            control.append(f"let {measure}_{key} = m_{measure}_{key}")
        control.append(f"print delay_{key} settle_{key} charge_{key}")
        names += [f"delay_{key}", f"settle_{key}", f"charge_{key}"]
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + control), names


def source(name, node):
    points = [(0, 0), (FIRST_EDGE, 0), (FIRST_EDGE + RAMP, 1),
              (SECOND_EDGE, 1), (SECOND_EDGE + RAMP, 0)]
    text = " ".join(f"{time:g} {{vdd*{level}}}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


# ---- results ---------------------------------------------------------------
def result(info, subckt, values):
    """Delays, energies and leakage of one cell from its printed values."""
    outcome = CellResult(info.name)
    supply = values["supply"]
    for index, state in enumerate(states(info)):
        outcome.leakage[state] = -supply * values[f"current_{index}"]
    for arc in arcs(chains(info, subckt)):
        start = (FIRST_EDGE, SECOND_EDGE)[arc.edge]
        settle = values[f"settle_{arc.key}"]
        if settle <= start:
            raise BenchError(f"{info.name} {arc.label()}: output settled "
                             "before the edge")

        # leakage of the states on both sides of the edge, over the window
        before = outcome.leakage[arc.state(info.inputs, before=True)]
        after = outcome.leakage[arc.state(info.inputs, before=False)]
        standing = 0.5 * (before + after) * (settle - start)
        outcome.delays[arc] = values[f"delay_{arc.key}"]
        outcome.energies[arc] = (-supply * values[f"charge_{arc.key}"]
                                 - standing)
    return outcome


# ---- running ---------------------------------------------------------------
def simulate(cells, header, netlist, folder, ngspice="ngspice"):
    """Results of every cell, run side by side, in the order given."""
    subckts = extracted.read(netlist)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    benches, tasks = [], []
    for info in cells:
        if info.name not in subckts:
            raise BenchError(f"no .subckt {info.name} in {netlist}")
        text, names = deck(info, subckts[info.name], header, netlist)
        benches.append((info, subckts[info.name]))
        tasks.append(Task(info.name, text, names))

    jobs = min(len(tasks), len(os.sched_getaffinity(0)))
    pool = Pool(Path(folder) / "runs", jobs, ngspice)
    return [result(info, subckt, run.values)
            for (info, subckt), run in zip(benches, pool.map(tasks))]


# ---- figures ---------------------------------------------------------------
def figures(outcome):
    _, delay = outcome.worst_delay()
    _, energy = outcome.worst_energy()
    _, leakage = outcome.leakiest()
    return [(f"{outcome.cell}_delay_ps", delay * 1e12),
            (f"{outcome.cell}_energy_fJ", energy * 1e15),
            (f"{outcome.cell}_leakage_pW", leakage * 1e12),
            (f"{outcome.cell}_leakage_mean_pW",
             outcome.mean_leakage() * 1e12)]


def details(outcome, inputs):
    rows = ["cell,figure,condition,value,unit"]
    for arc, delay in outcome.delays.items():
        rows.append(f"{outcome.cell},delay,{arc.label()},"
                    f"{delay * 1e12:.2f},ps")
    for arc, energy in outcome.energies.items():
        rows.append(f"{outcome.cell},energy,{arc.label()},"
                    f"{energy * 1e15:.4f},fJ")
    for state, power in outcome.leakage.items():
        label = " ".join(f"{n}={v}" for n, v in zip(inputs, state))
        rows.append(f"{outcome.cell},leakage,{label},{power * 1e12:.4f},pW")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atvorn.bench.fo4")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist",
                        default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cells-dir", default=str(CELLS))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        for name, value in (("--header", args.header),
                            ("--netlist", args.netlist), ("--out", args.out)):
            if not value:
                raise BenchError(f"{name} not given and its SIGNOFF_ "
                                 "variable is not set")
        for path in (args.header, args.netlist):
            if not Path(path).is_file():
                raise BenchError(f"file not found: {path}")
        cells = [read_info(Path(args.cells_dir) / cell / "cell.toml")
                 for cell in args.cells]
        outcomes = simulate(cells, args.header, args.netlist, args.out,
                            args.ngspice)
        printed, rows = [], []
        for info, outcome in zip(cells, outcomes):
            printed += figures(outcome)
            rows += details(outcome, info.inputs)[0 if not rows else 1:]
    except (BenchError, LogicError, NetlistError, SimulationError,
            OSError) as error:
        print(f"fo4: {error}", file=sys.stderr)
        return 1

    Path(args.out, "fo4.csv").write_text("\n".join(rows) + "\n")
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
