# ----------------------------------------------------------------------------
# reff.py : effective resistance of pull-down and pull-up paths
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from atvorn.layout.device import least_fingers
from atvorn.netlist import Transistor
from atvorn.spice import SimulationError, kit
from atvorn.spice.pool import Task
from atvorn.study.schematic import SizingError, device_lines

# ---- bench -----------------------------------------------------------------
# The capacitor is large beside the junctions of a few X1 devices, and the
# current is measured in the path, so the junctions do not enter R_eff.
CAPACITOR = 10e-15
STOP      = 10e-9
RAMP      = 10e-12             # gates from off to on
MAX_STEP  = 2e-12
STEPS     = 40                 # widenings of a path, 10 % of its base each
WIDEN     = 0.10
MODELS    = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


@dataclass(frozen=True)
class Network:
    """A conducting path of depth devices in series, sized so that its
    R_eff is at most share times the inverter's of the same kind."""
    name: str
    kind: str
    depth: int
    share: float


NETWORKS = {network.name: network for network in (
    Network("n1", "nmos", 1, 1.0), Network("p1", "pmos", 1, 1.0),
    Network("n2", "nmos", 2, 1.0), Network("p2", "pmos", 2, 1.0),
    Network("n3", "nmos", 3, 1.0), Network("p3", "pmos", 3, 1.0),
    Network("n1x2", "nmos", 1, 0.5), Network("p1x2", "pmos", 1, 0.5),
    Network("n1x4", "nmos", 1, 0.25), Network("p1x4", "pmos", 1, 0.25))}


def drawable(w, limit, least):
    """The least width from w up that the device split draws."""
    return least_fingers(w, limit, least).w


def widths(base, limit, least, steps=STEPS):
    """Candidate widths from the base up in steps of 10 % of it."""
    return [drawable(base * (1 + WIDEN * step), limit, least)
            for step in range(steps + 1)]


# ---- deck ------------------------------------------------------------------
def path_lines(label, kind, depth, w, l, limit, dims, template):
    """Devices of one path, its sense source at the rail and its capacitor.

    The nmos path runs from out down to VSS, the pmos path from VDD to out,
    with every gate on the deck's gate node. The output is held on the
    far rail for the operating point."""
    model = MODELS[kind]
    out, rail = f"out_{label}", f"rail_{label}"
    gate, bulk = ("gate", "0") if kind == "nmos" else ("gate", "vdd")
    nodes = [out] + [f"k{index}_{label}" for index in range(1, depth)] + \
        [rail]
    if kind == "pmos":
        nodes.reverse()
    # R_eff is recorded against w, so a w that the split would round up
    # is refused rather than measured at another width.
    split = least_fingers(w, limit, dims.least_w)
    if abs(split.w - w) > 1e-9:
        raise SizingError(f"{label}: W {w} um is not drawable, the "
                          f"{kind} finger limit {limit} um draws it as "
                          f"{split.w} um")
    lines = []
    for index in range(depth):
        upper, lower = nodes[index], nodes[index + 1]
        drain, source = (upper, lower) if kind == "nmos" else (lower, upper)
        transistor = Transistor(f"X{label}_{index}", model, drain, gate,
                                source, bulk, split.w, l, split.ng, 1)
        lines += device_lines(transistor, dims, template)
    supply = "0" if kind == "nmos" else "vdd"
    lines.append(f"vsense_{label} {rail} {supply} 0"
                 if kind == "nmos" else f"vsense_{label} {supply} {rail} 0")
    lines.append(f"c_{label} {out} 0 {CAPACITOR:g}")
    lines.append(f".ic v({out})=" + ("{vdd}" if kind == "nmos" else "0"))
    return lines


def deck(corner, network, candidates, l, limit, dims, template):
    """One path per candidate width, all in one run."""
    lines = [f"* R_eff of {network.name} ({network.depth} {network.kind} in "
             "series) at each candidate width",
             *kit.header(corner), "", "vsupply vdd 0 {vdd}",
             gate_source(network.kind),
             "* the trapezoid rule rings on the path current, gear does not",
             ".option method=gear"]
    vectors = []
    for index, w in enumerate(candidates):
        label = f"{network.name}_{index}"
        lines += ["", *path_lines(label, network.kind, network.depth, w, l,
                                   limit, dims, template)]
        vectors += [f"v(out_{label})", f"i(vsense_{label})"]
    lines += ["", ".control", "set num_threads = 1",
              "set wr_vecnames", "set wr_singlescale",
              f"tran {MAX_STEP / 2:g} {STOP:g} 0 {MAX_STEP:g}",
              "let supply = v(vdd)[0]", "print supply",
              f"wrdata reff.dat {' '.join(vectors)}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def gate_source(kind):
    """Gates ramp from off to on at the start of the run."""
    off, on = ("0", "{vdd}") if kind == "nmos" else ("{vdd}", "0")
    return f"vgate gate 0 pwl(0 {off} {RAMP:g} {on})"


# ---- measurement -----------------------------------------------------------
def average(times, volts, amps, vdd, kind, start=RAMP):
    """Average of V/I over the output's move from its rail to VDD/2, with V
    across the path, by the trapezoid rule in V.

    The gate ramp couples the output past its rail, so the average starts
    where the output comes back to the rail after the ramp."""
    if not len(times) == len(volts) == len(amps):
        raise SimulationError("R_eff: time, output and current tables "
                              "differ in length")
    samples = []
    for time, volt, amp in zip(times, volts, amps):
        if not all(math.isfinite(value) for value in (time, volt, amp)):
            raise SimulationError("R_eff: a sample is not finite")
        if time >= start:
            samples.append((volt if kind == "nmos" else vdd - volt,
                            abs(amp)))
    if len(samples) < 2:
        raise SimulationError("R_eff: fewer than two samples after the "
                              "gate ramp")

    # ---- start on the rail
    # The move starts after the last sample at or past the rail that comes
    # before the output first reaches VDD/2.
    half = vdd / 2
    end = next((index for index, (volt, _) in enumerate(samples)
                if volt <= half), None)
    if end is None:
        raise SimulationError("R_eff: the output did not reach VDD/2")
    past = [index for index in range(end) if samples[index][0] >= vdd]
    begin = past[-1] + 1 if past else 0
    if begin == 0:
        if samples[0][0] < (1 - 0.01) * vdd:
            raise SimulationError(f"R_eff: the path starts at "
                                  f"{samples[0][0]:.4g} V across it, not "
                                  f"at the {vdd:g} V rail")
    else:
        samples = [between(samples[begin - 1], samples[begin], vdd),
                   *samples[begin:]]

    return trapezoid(samples, vdd, "R_eff")


def trapezoid(samples, vdd, label):
    """Average of V/I over V by the trapezoid rule, from the first sample
    (V across, |I|) down to VDD/2."""
    half = vdd / 2
    total = 0.0
    for previous, current in zip(samples, samples[1:]):
        if previous[1] <= 0 or current[1] <= 0:
            raise SimulationError(f"{label}: no current in the path")
        if current[0] > previous[0] + 1e-6 * vdd:
            raise SimulationError(f"{label}: the voltage turned back before "
                                  "VDD/2")
        if current[0] <= half:
            current = between(previous, current, half)
            total += 0.5 * (previous[0] / previous[1]
                            + current[0] / current[1]) \
                * (previous[0] - current[0])
            return total / (samples[0][0] - half)
        total += 0.5 * (previous[0] / previous[1] + current[0] / current[1]) \
            * (previous[0] - current[0])
    raise SimulationError(f"{label}: the voltage does not reach VDD/2")


def between(first, second, volt):
    """The sample at volt on the line from first to second."""
    share = (first[0] - volt) / (first[0] - second[0])
    return (volt, first[1] + share * (second[1] - first[1]))


def measured(result, network, count, vdd):
    table = result.tables["reff.dat"]
    found = []
    for index in range(count):
        label = f"{network.name}_{index}"
        try:
            volts = table[f"v(out_{label})"]
            amps = table[f"i(vsense_{label})"]
        except KeyError as error:
            raise SimulationError(f"R_eff {network.name}: no column "
                                  f"{error}") from None
        try:
            found.append(average(table["time"], volts, amps, vdd,
                                 network.kind))
        except SimulationError as error:
            raise SimulationError(f"{network.name} at candidate {index}: "
                                  f"{error}") from None
    return found


def first_within(values, target):
    """Index of the first value at most the target, or None. Every value
    is checked, the ones after the first within the target too."""
    for value in values:
        if not isinstance(value, float) or not math.isfinite(value):
            raise SimulationError(f"R_eff {value!r} is not a finite number")
    return next((index for index, value in enumerate(values)
                 if value <= target), None)


# ---- sizing ----------------------------------------------------------------
@dataclass
class Sized:
    network: str
    w: float
    reff: float                  # ohm, at the chosen width
    target: float                # ohm
    steps: int                   # widenings taken


def size(pool, corner, wn, wp, ln, lp, dims, template, names=None):
    """Width of every network, the inverter's R_eff first. Each path is
    one run holding all its candidate widths."""
    names = list(names or NETWORKS)
    unknown = [name for name in names if name not in NETWORKS]
    if unknown or not {"n1", "p1"} <= set(names):
        raise SizingError(f"networks {names}: every sizing needs the "
                          f"inverter's n1 and p1, and {unknown} are unknown")
    base = {"nmos": wn, "pmos": wp}
    length = {"nmos": ln, "pmos": lp}
    limit = {"nmos": template.nmos_finger_max,
             "pmos": template.pmos_finger_max}
    tasks, plans = [], []
    for name in names:
        network = NETWORKS[name]
        candidates = widths(base[network.kind], limit[network.kind],
                            dims.least_w) \
            if network.share < 1 or network.depth > 1 \
            else [base[network.kind]]
        text = deck(corner, network, candidates, length[network.kind],
                    limit[network.kind], dims, template)
        tasks.append(Task(f"reff_{name}", text, ["supply"], ["reff.dat"]))
        plans.append((network, candidates))
    results = pool.map(tasks)
    values = {}
    for (network, candidates), result in zip(plans, results):
        vdd = result.values["supply"]
        values[network.name] = (candidates,
                                measured(result, network, len(candidates),
                                         vdd))
    inverter = {"nmos": values["n1"][1][0], "pmos": values["p1"][1][0]}
    found = {}
    for network, _ in plans:
        candidates, reffs = values[network.name]
        target = network.share * inverter[network.kind]
        index = first_within(reffs, target * (1 + 1e-9))
        if index is None:
            raise SizingError(f"{network.name}: no width up to "
                              f"{candidates[-1]} um brings R_eff to "
                              f"{target:.4g} ohm or below "
                              f"(least {min(reffs):.4g} ohm)")
        found[network.name] = Sized(network.name, candidates[index],
                                    reffs[index], target, index)
    return found
