# ----------------------------------------------------------------------------
# reff_probe.py : R_eff swap, average and slave path probes
# ----------------------------------------------------------------------------
"""python tests/cases/review/reff_probe.py OUT  (8 ngspice runs, 2 workers)"""
import sys
from pathlib import Path

from atvorn.layout import template as templates
from atvorn.layout.device import DeviceRules, least_fingers
from atvorn.layout.rules import Rules
from atvorn.netlist import Transistor
from atvorn.spice import kit
from atvorn.spice.pool import Pool, Task
from atvorn.study import reff, reff_hand, sizing
from atvorn.study.schematic import device_lines

out = Path(sys.argv[1])
corner = kit.corner("tt")
template = templates.load()
dims = DeviceRules.from_rules(Rules())
pool = Pool(out / "runs", 2)
choice = reff_hand.chosen(sizing.read_table())

# ---- swap of the two R_eff values against the DC sweeps
measured = reff_hand.measured(pool, corner, choice, dims, template)
sweeps = reff_hand.swept(pool, corner, choice, dims, template)
width = {"nmos": choice["wn"], "pmos": choice["wp"]}
print(f"R_eff {measured}, DC sweep {sweeps}")
for kind, other in (("nmos", "pmos"), ("pmos", "nmos")):
    ratio = measured[other] * width[kind] / (sweeps[kind] * width[kind])
    passed = 1 / reff_hand.DC_FACTOR <= ratio <= reff_hand.DC_FACTOR
    print(f"swapped: {other} R_eff x W{kind[0]} over {kind} sweep x "
          f"W{kind[0]} = {ratio:.3f} {'PASS' if passed else 'MISS'}")

# ---- voltage and time average of V/I over the same move
for name in ("n1", "p1"):
    network = reff.NETWORKS[name]
    kind = network.kind
    w = width[kind]
    l = choice["l_nmos"] if kind == "nmos" else choice["l_pmos"]
    limit = template.nmos_finger_max if kind == "nmos" \
        else template.pmos_finger_max
    text = reff.deck(corner, network, [w], l, limit, dims, template)
    result = pool.run(Task(f"probe_{name}", text, ["supply"], ["reff.dat"]))
    vdd = result.values["supply"]
    table = result.tables["reff.dat"]
    times, volts = table["time"], table[f"v(out_{name}_0)"]
    amps = table[f"i(vsense_{name}_0)"]
    by_volt = reff.average(times, volts, amps, vdd, kind)
    samples = [(t, (v if kind == "nmos" else vdd - v), abs(i))
               for t, v, i in zip(times, volts, amps) if t >= reff.RAMP]
    half_at = next(k for k, q in enumerate(samples) if q[1] <= vdd / 2)
    start = max([index for index in range(half_at)
                 if samples[index][1] >= vdd], default=0)
    total, span = 0.0, 0.0
    for a, b in zip(samples[start:], samples[start + 1:]):
        if b[1] <= vdd / 2:
            break
        total += 0.5 * (a[1] / a[2] + b[1] / b[2]) * (b[0] - a[0])
        span += b[0] - a[0]
    print(f"{name}: average over V {by_volt:.1f} ohm, over time "
          f"{total / span:.1f} ohm, ratio {by_volt / (total / span):.3f}")

# ---- DFFR_X1 slave path s1 to VSS: XMN7 (n1) over XMN5, XMN6 (n2)
table = sizing.read_table()
cell = table["cell"]["DFFR_X1"]
lines = ["* DFFR_X1 slave pull-down path beside n1", *kit.header(corner), "",
         "vsupply vdd 0 {vdd}", reff.gate_source("nmos"),
         ".option method=gear"]
nodes = ["out_s", "m2", "c1", "rail_s"]
for index, device in enumerate(("XMN7", "XMN5", "XMN6")):
    split = least_fingers(cell[device]["w"], template.nmos_finger_max,
                          dims.least_w)
    lines += device_lines(Transistor(f"Xs{index}", "sg13_hv_nmos",
                                     nodes[index], "gate", nodes[index + 1],
                                     "0", split.w, cell[device]["l"],
                                     split.ng, 1), dims, template)
lines += ["vsense_s rail_s 0 0", f"c_s out_s 0 {reff.CAPACITOR:g}",
          ".ic v(out_s)={vdd}"]
lines += reff.path_lines("n1_0", "nmos", 1, choice["wn"], choice["l_nmos"],
                         template.nmos_finger_max, dims, template)
lines += ["", ".control", "set num_threads = 1", "set wr_vecnames",
          "set wr_singlescale",
          f"tran {reff.MAX_STEP / 2:g} {reff.STOP:g} 0 {reff.MAX_STEP:g}",
          "let supply = v(vdd)[0]", "print supply",
          "wrdata reff.dat v(out_s) i(vsense_s) v(out_n1_0) i(vsense_n1_0)",
          "quit", ".endc", ".end", ""]
result = pool.run(Task("probe_slave", "\n".join(lines), ["supply"],
                       ["reff.dat"]))
vdd = result.values["supply"]
data = result.tables["reff.dat"]
slave = reff.average(data["time"], data["v(out_s)"], data["i(vsense_s)"],
                     vdd, "nmos")
single = reff.average(data["time"], data["v(out_n1_0)"],
                      data["i(vsense_n1_0)"], vdd, "nmos")
print(f"DFFR_X1 s1 pull-down through XMN7, XMN5, XMN6: R_eff {slave:.1f} ohm, "
      f"inverter n1 {single:.1f} ohm, ratio {slave / single:.2f}")
print(f"{pool.count} ngspice runs")
