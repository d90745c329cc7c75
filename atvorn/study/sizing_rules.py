# ----------------------------------------------------------------------------
# sizing_rules.py : sweep bounds, device roles and sized tables
# ----------------------------------------------------------------------------
import math

from atvorn.study import reff
from atvorn.study.schematic import SizingError, sized

# ---- sweep -----------------------------------------------------------------
L_MIN       = {"nmos": 0.45, "pmos": 0.40}
L_STEPS     = 20               # 10 % of the least L each, up to three times
L_GRID      = 0.01             # a centred gate needs L on two grid steps
W_MIN       = 0.30
WP_TOP      = 6.0              # Wp up to six times its least
RATIO_BAND  = (0.9, 1.1)       # t_rise / t_fall, 10 % to 90 %, FO4 inverter
MARGIN      = 0.9              # of the specification's FO4 limit
AREA_RATIO  = 1.25             # of the least-area point
SEARCH_CORNER = "tt"
CHOICE_CORNER = "ss"           # corner of the leakage that decides

LOGIC   = ("INV_X1", "NAND2_X1", "NOR2_X1")
RELEASE_01 = ("INV_X1", "NAND2_X1", "NOR2_X1", "TAP", "FILL")
RELEASE_02 = ("INV_X4", "BUF_X2", "AOI21_X1", "MUX2_X1", "DFFR_X1", "TIEHI",
              "TIELO")

# ---- path of every device --------------------------------------------------
# Each device takes the width of a network of atvorn.study.reff: n1 and p1
# are the inverter's, n2/p2/n3 stacks of that depth on the worst conducting
# path, n1x2/p1x2 and n1x4/p1x4 the X2 and X4 output devices. Devices in
# parallel take the width of one path.
ROLES = {
    "INV_X1":   {"XMN0": "n1", "XMP0": "p1"},
    "NAND2_X1": {"XMN0": "n2", "XMN1": "n2", "XMP0": "p1", "XMP1": "p1"},
    "NOR2_X1":  {"XMN0": "n1", "XMN1": "n1", "XMP0": "p2", "XMP1": "p2"},
    "INV_X4":   {"XMN0": "n1x4", "XMP0": "p1x4"},
    "BUF_X2":   {"XMN0": "n1", "XMP0": "p1", "XMN1": "n1x2",
                 "XMP1": "p1x2"},
    "AOI21_X1": {"XMN0": "n2", "XMN1": "n2", "XMN2": "n1",
                 "XMP0": "p2", "XMP1": "p2", "XMP2": "p2"},
    "MUX2_X1":  {"XMN0": "n2", "XMN1": "n2", "XMN2": "n1", "XMN3": "n2",
                 "XMN4": "n2", "XMN5": "n1",
                 "XMP0": "p2", "XMP1": "p2", "XMP2": "p1", "XMP3": "p2",
                 "XMP4": "p2", "XMP5": "p1"},
    # master: clock inverters, transmission gate, NAND with RN, clocked
    # inverter keeper (n2/p2); slave: transmission gate, clocked NAND
    # keeper (n3, and p2 through the parallel pair), output inverters
    "DFFR_X1":  {"XMN0": "n1", "XMN1": "n1", "XMN2": "n1", "XMN3": "n2",
                 "XMN4": "n2", "XMN5": "n2", "XMN6": "n2", "XMN7": "n1",
                 "XMN8": "n3", "XMN9": "n3", "XMN10": "n3", "XMN11": "n1",
                 "XMN12": "n1",
                 "XMP0": "p1", "XMP1": "p1", "XMP2": "p2", "XMP3": "p1",
                 "XMP4": "p2", "XMP5": "p1", "XMP6": "p1", "XMP7": "p2",
                 "XMP8": "p1", "XMP9": "p2", "XMP10": "p2", "XMP11": "p1",
                 "XMP12": "p1"},
    "TIEHI":    {"XMN0": "n1", "XMN1": "n1", "XMP0": "p1", "XMP1": "p1"},
    "TIELO":    {"XMN0": "n1", "XMN1": "n1", "XMP0": "p1", "XMP1": "p1"},
}



# ---- sweep values ----------------------------------------------------------
def lengths(step):
    """L of both devices at a step of 10 % of the least L, each rounded up
    to the 10 nm on which a centred gate has its edges on the grid."""
    if not 0 <= step <= L_STEPS:
        raise SizingError(f"L step {step} lies outside 0 to {L_STEPS}")
    found = []
    for kind in ("nmos", "pmos"):
        value = L_MIN[kind] * (1 + 0.1 * step)
        found.append(round(math.ceil(round(value / L_GRID, 6)) * L_GRID, 4))
    return tuple(found)


def wn_values(template):
    """Wn from the least width up in 10 % steps to the nmos finger limit."""
    values, step = [], 0
    while True:
        value = round(W_MIN * (1 + 0.1 * step), 4)
        if value > template.nmos_finger_max + 1e-9:
            return values
        values.append(value)
        step += 1


def wp_values():
    count = round((WP_TOP - 1) / 0.1)
    return [round(W_MIN * (1 + 0.1 * step), 4) for step in range(count + 1)]



# ---- sized cells -----------------------------------------------------------
def sizes_of(lib, point, name):
    """(w, l) of every device of a cell at a point."""
    _, netlist = lib.loaded[name]
    found = {}
    for device in netlist.devices:
        network = reff.NETWORKS[ROLES[name][device.name]]
        w = point.networks[network.name]["w"]
        l = point.l_nmos if device.kind == "nmos" else point.l_pmos
        found[device.name] = (w, l)
    return found


def sized_netlist(lib, point, name):
    info, netlist = lib.loaded[name]
    if not netlist.devices:
        return info, netlist
    return info, sized(netlist, sizes_of(lib, point, name), lib.template,
                       lib.dims)


def cell_table(lib, point):
    """(w, l, ng) of every device of every sized cell at the point."""
    table = {}
    for name in (*RELEASE_01, *RELEASE_02):
        _, netlist = sized_netlist(lib, point, name)
        table[name] = {device.name: (device.w, device.l, device.ng)
                       for device in netlist.devices}
    return {name: devices for name, devices in table.items() if devices}
