# ----------------------------------------------------------------------------
# sizing_report.py : sizing study datasheet and plot
# ----------------------------------------------------------------------------
import math
from pathlib import Path

from atvorn import ROOT
from atvorn.layout.geometry import GRID
from atvorn.study import reff
from atvorn.study import sizing_rules as rules
from atvorn.study.schematic import SizingError, fingers

DOC = ROOT / "doc" / "sizing.md"
SVG = ROOT / "doc" / "sizing.svg"

# Leakage of the schematic INV_X1 of Wn 0.6 um and Wp 1.4 um at A=1 and tt,
# in pW, from a probe run with pre_layout=0 and with pre_layout=1. It is
# quoted, not recomputed.
PROBE_LEAKAGE = (0.66, 1.19)

COLOURS = {"tt": "#1f77b4", "ss": "#ff7f0e"}
SPARE   = ("#2ca02c", "#d62728", "#9467bd", "#8c564b")


# ---- checked reads ---------------------------------------------------------
def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise SizingError(f"{what}: {value!r} is not a finite number")
    return float(value)


def entry(mapping, key, what):
    try:
        return mapping[key]
    except (KeyError, TypeError, IndexError):
        raise SizingError(f"{what}: no {key!r}") from None


def figure(figures, cell, corner, key, what):
    cells = entry(figures, cell, what)
    corners = entry(cells, corner, f"{what} {cell}")
    return finite(entry(corners, key, f"{what} {cell} {corner}"),
                  f"{what} {cell} {corner} {key}")


def searched(point):
    """Whether the ratio search found a width, so the point has figures."""
    if point.wn is None:
        if point.figures:
            raise SizingError(f"step {point.step}: FO4 figures without a "
                              "Wn and Wp")
        if point.feasible or not point.reason:
            raise SizingError(f"step {point.step}: no Wn and Wp, yet "
                              "feasible or without a reason")
        return False
    finite(point.wn, f"step {point.step} Wn")
    finite(point.wp, f"step {point.step} Wp")
    finite(point.ratio, f"step {point.step} ratio")
    return True


def corners_of(lib, cells):
    """Corners in the order of the specification's rows, the same for
    every cell."""
    found = {}
    for cell, corner in lib.limits:
        found.setdefault(cell, []).append(corner)
    names = entry(found, cells[0], "delay limits")
    for cell in cells:
        if entry(found, cell, "delay limits") != names:
            raise SizingError(f"delay limits of {cell} are at corners "
                              f"{found[cell]}, not {names}")
    for cell, corner in lib.limits:
        finite(lib.limits[(cell, corner)], f"delay limit of {cell} "
               f"{corner}")
    return names


# ---- formatting ------------------------------------------------------------
def sig(value, digits=3):
    """A value to the given significant figures, never in exponent form."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def cell_text(value):
    return str(value).replace("|", "\\|")


def table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |",
             "|" + "---|" * len(heads)]
    lines += ["| " + " | ".join(cell_text(value) for value in row) + " |"
              for row in rows]
    return lines


# ---- sections --------------------------------------------------------------
def design(rules, lib, best):
    low, high = rules.RATIO_BAND
    wn_count = len(rules.wn_values(lib.template))
    wp_count = len(rules.wp_values())
    rows = [(name, f"{finite(farads, 'wiring ' + name) * 1e15:.3f}")
            for name, farads in lib.wiring.rows()]
    for name, farads in lib.wiring.rows():
        if farads <= 0:
            raise SizingError(f"wiring {name}: {farads!r} F is not positive")

    _, inverter = rules.sized_netlist(lib, best, "INV_X1")
    diffusion = []
    for device in inverter.devices:
        for index, (drain, source, width, (ad, pd), (as_, ps)) in enumerate(
                fingers(device, lib.dims, lib.template)):
            diffusion.append((device.name, index, drain, source,
                              f"{width:g}", f"{ad:.4g}", f"{pd:.4g}",
                              f"{as_:.4g}", f"{ps:.4g}"))
    before, after = PROBE_LEAKAGE
    return [
        "## 1 Design",
        "",
        f"L is swept from the kit's least value ({rules.L_MIN['nmos']:g} um "
        f"nmos, {rules.L_MIN['pmos']:g} um pmos) in steps of 10 % of it, up "
        f"to step {rules.L_STEPS} at {1 + 0.1 * rules.L_STEPS:g} times the "
        f"least. Each L is rounded up to {rules.L_GRID * 1000:.0f} nm, twice "
        f"the {GRID * 1000:g} nm layout grid, because a gate centred on a "
        "track has both edges on the grid only at such a length.",
        "",
        f"At each L the FO4 inverter is sized at {rules.SEARCH_CORNER} for a "
        f"ratio of the output's rise time to its fall time, each from 10 % to "
        f"90 % of the swing as the thesis defines them, between {low:g} and "
        f"{high:g}. Wn "
        f"starts at {rules.W_MIN:g} um, and Wp runs from {rules.W_MIN:g} um "
        f"to {rules.WP_TOP:g} times that in steps of 10 % ({wp_count} "
        "values). When no Wp brings the ratio into the band, Wn is widened "
        "by 10 % and the Wp values are run again, up to the nmos finger "
        f"limit of {lib.template.nmos_finger_max:g} um ({wn_count} values). "
        f"The search is bounded by count, at most {wn_count * wp_count} FO4 "
        "runs per step. The Wp values run side by side in batches, and the "
        "first value in the band in order of width is taken, so the result "
        "does not depend on which run ends first.",
        "",
        f"Every other network is sized by its effective resistance at "
        f"{rules.SEARCH_CORNER} (section 5). The widths give the device "
        "sizes of every release 0.1 and 0.2 cell (section 6), and each cell "
        "is built to measure the total area.",
        "",
        "A step is infeasible when no width gives a ratio in the band, or "
        "when the worst FO4 delay of INV_X1 exceeds "
        f"{rules.MARGIN:g} times the specification's limit at any corner. "
        "The sweep ends at the first infeasible step that follows a feasible "
        "one. Steps run side by side in waves, and a step evaluated past "
        "that point is dropped from the record.",
        "",
        "The schematic netlists of INV_X1, NAND2_X1 and NOR2_X1 carry the "
        "wiring capacitance of the extracted INV_X1. Every input pin takes "
        "the capacitance of the inverter's input, and the output and every "
        "inner node take that of the inverter's output, since each is a "
        "drain wired across the cell in the same way. The values are given "
        "in the table below.",
        "",
        *table(["Capacitance", "Value (fF)"], rows),
        "",
        "Each finger of a device is written as a device line of its own, "
        "with the AS, AD, PS and PD that the generator draws. Columns "
        "alternate source and drain from the left. An outer column is "
        f"diff_end ({lib.dims.diff_end:g} um) wide and carries its full "
        "perimeter, and a column between two fingers is split in half "
        "between them, as Magic's extraction splits it. Every line has "
        "pre_layout=0, as `signoff extract` writes it. With pre_layout=1 the "
        "kit's model adds its own overlap and fringe terms, and in a probe "
        "run of the earlier INV_X1 sizes (Wn 0.6 um, Wp 1.4 um) this raised "
        "the leakage of the schematic at A=1 from "
        f"{before:g} pW to {after:g} pW at tt. That rise had been put down "
        "to the missing diffusion figures, which the model computes from W "
        "when they are left out.",
        "",
        "The diffusion figures of the chosen INV_X1 devices are given per "
        "finger in the table below.",
        "",
        *table(["Device", "Finger", "Drain", "Source", "W (um)", "AD (um2)",
                "PD (um)", "AS (um2)", "PS (um)"], diffusion),
        "",
    ]


def sweep(rules, points, corners, flags):
    text = [
        "## 2 Sweep",
        "",
        "Delays are the worst FO4 delay of each cell over its arcs, energy "
        "is the worst INV_X1 energy per transition, and leakage is the mean "
        "and the greatest INV_X1 leakage over its input states. The ratio is "
        f"that of the search at {rules.SEARCH_CORNER}. A step whose search "
        "found no ratio in the band is given with the figures of the width "
        "nearest the band.",
        "",
    ]
    heads = ["Step", "L nmos (um)", "L pmos (um)", "Wn (um)", "Wp (um)",
             "Ratio", *(f"{cell} delay (ps)" for cell in rules.LOGIC),
             "INV_X1 energy (fJ)", "INV_X1 mean leakage (pW)",
             "INV_X1 leakiest (pW)", "Total area (um2)", "Feasible"]
    for corner in corners:
        rows = []
        for point, ran in zip(points, flags):
            what = f"step {point.step}"
            if point.total_area is not None:
                area = f"{finite(point.total_area, what + ' area'):.1f}"
            else:
                area = point.area_failure or "not built"
            state = "yes" if point.feasible else point.reason or "no"
            if not ran:
                rows.append((point.step, f"{point.l_nmos:g}",
                             f"{point.l_pmos:g}", *["not found"] * 3,
                             *["not run"] * 6, area, state))
                continue
            delays = [figure(point.figures, cell, corner, "delay", what)
                      for cell in rules.LOGIC]
            inverter = [figure(point.figures, "INV_X1", corner, key, what)
                        for key in ("energy", "leakage_mean", "leakage_max")]
            rows.append((point.step, f"{point.l_nmos:g}", f"{point.l_pmos:g}",
                         f"{point.wn:g}", f"{point.wp:g}",
                         f"{point.ratio:.3f}",
                         *(f"{delay:.1f}" for delay in delays),
                         f"{inverter[0]:.1f}", sig(inverter[1]),
                         sig(inverter[2]), area, state))
        text += [f"The swept steps at {corner} are given below.", "",
                 *table(heads, rows), ""]

    counts = [(point.step, len(point.tries),
               len({tuple(row[:1]) for row in point.tries}))
              for point in points]
    text += ["The widths that the ratio search tried at each step, up to "
             "the first in the band, are counted below. Runs of a batch "
             "past that width are not counted, so the count does not depend "
             "on the number of workers.", "",
             *table(["Step", "Widths tried", "Wn values tried"], counts), ""]
    return text


def plot(svg):
    return [
        "## 3 Plot",
        "",
        "The mean INV_X1 leakage (left, log scale) and the worst INV_X1 FO4 "
        "delay (right) are plotted against the nmos L at both corners.",
        "",
        f"![Leakage and delay against L]({svg.name})",
        "",
    ]


def choice(rules, points, verdicts, best, least_area, lib, corners):
    least_area = finite(least_area, "least area")
    bounds = []
    for cell in rules.LOGIC:
        for corner in corners:
            limit = lib.limits[(cell, corner)]
            bounds.append((cell, corner, f"{limit:g}",
                           f"{rules.MARGIN * limit:g}"))
    rows = []
    for point in points:
        verdict = entry(verdicts, point.step, "verdicts")
        if (verdict == "chosen") != (point is best):
            raise SizingError(f"step {point.step}: verdict {verdict!r} "
                              f"disagrees with the chosen step {best.step}")
        area = f"{point.total_area:.1f}" if point.total_area is not None \
            else "not built"
        rows.append((point.step, f"{point.l_nmos:g}", f"{point.l_pmos:g}",
                     area, verdict))
    if best not in points:
        raise SizingError(f"chosen step {best.step} is not among the swept "
                          "points")
    return [
        "## 4 Choice",
        "",
        "A step is a candidate when it is feasible, when the worst FO4 delay "
        f"of each of {', '.join(rules.LOGIC[:-1])} and {rules.LOGIC[-1]} "
        f"is at most {rules.MARGIN:g} times the specification's limit at "
        "every corner, when every cell could be built, and when its total "
        f"area is at most {rules.AREA_RATIO:g} times the least total area "
        f"of the sweep. The least area is {least_area:.1f} um2, so the bound "
        f"is {rules.AREA_RATIO * least_area:.1f} um2. Of the candidates, "
        "the step with the least mean INV_X1 leakage at ss is chosen, and a "
        "tie goes to the smaller area.",
        "",
        "The specification's limits and the bounds they give are listed "
        "below.",
        "",
        *table(["Cell", "Corner", "Limit (ps)", "Bound (ps)"], bounds),
        "",
        "The verdict on every swept step is given below.",
        "",
        *table(["Step", "L nmos (um)", "L pmos (um)", "Total area (um2)",
                "Verdict"], rows),
        "",
    ]


def resistance(rules, best):
    rows = []
    for name, value in best.networks.items():
        network = entry(reff.NETWORKS, name, "R_eff networks")
        what = f"network {name}"
        rows.append((name, network.kind, network.depth, f"{network.share:g}",
                     f"{finite(entry(value, 'w', what), what + ' w'):g}",
                     f"{finite(entry(value, 'reff', what), what) / 1e3:.2f}",
                     f"{finite(entry(value, 'target', what), what) / 1e3:.2f}",
                     entry(value, "steps", what)))
    missing = sorted(set(reff.NETWORKS) - set(best.networks))
    if missing:
        raise SizingError(f"step {best.step}: no width for networks "
                          f"{missing}")
    return [
        "## 5 Effective Resistance",
        "",
        f"Every network is sized at {rules.SEARCH_CORNER} by its effective "
        "resistance, averaged over the output's move from its rail to VDD/2 "
        f"into a {reff.CAPACITOR * 1e15:g} fF capacitor. The inverter's own "
        "devices (n1 and p1) set the target of each kind. Every other "
        f"network is widened from the inverter's width in steps of "
        f"{reff.WIDEN * 100:g} % of it, at most {reff.STEPS} times, until "
        "its R_eff is at most its share of the inverter's. The networks of "
        "the chosen step are given below.",
        "",
        *table(["Network", "Kind", "Depth", "Share", "W (um)",
                "R_eff (kohm)", "Target (kohm)", "Steps"], rows),
        "",
    ]


def sizes(rules, lib, best):
    text = [
        "## 6 Cell Sizes",
        "",
        f"The device sizes below are those of the chosen step, with L "
        f"{best.l_nmos:g} um nmos and {best.l_pmos:g} um pmos. A device "
        "wider than the finger limit is split into the fewest equal fingers "
        "on the grid, and a width with no such split is rounded up by less "
        "than one grid step per finger.",
        "",
    ]
    for number, (cell, devices) in enumerate(
            rules.cell_table(lib, best).items(), 1):
        area = finite(entry(best.areas, cell, f"step {best.step} areas"),
                      f"{cell} area")
        rows = [(device, f"{w:g}", f"{l:g}", ng)
                for device, (w, l, ng) in devices.items()]
        text += [f"### 6.{number} {cell}", "",
                 f"{cell} holds {len(rows)} devices and is {area:.2f} um2.",
                 "", *table(["Device", "W (um)", "L (um)", "Fingers"], rows),
                 ""]
    return text


def extracted(rules, best, drawn, corners):
    rows = []
    for cell in rules.LOGIC:
        for corner in corners:
            predicted = figure(best.figures, cell, corner, "delay",
                               f"step {best.step}")
            found = figure(drawn, cell, corner, "delay", "extracted")
            if predicted <= 0:
                raise SizingError(f"step {best.step} {cell} {corner}: delay "
                                  f"{predicted} ps is not positive")
            rows.append((cell, corner, f"{predicted:.1f}", f"{found:.1f}",
                         f"{found / predicted:.3f}",
                         sig(figure(best.figures, cell, corner,
                                    "leakage_mean", f"step {best.step}")),
                         sig(figure(drawn, cell, corner, "leakage_mean",
                                    "extracted"))))
    return [
        "## 7 Extracted Cells Against the Prediction",
        "",
        "The extracted figures come from the FO4 bench run, in the same run, "
        "on the netlists named by --netlists. They are set against the "
        "prediction of the chosen step in the table below, with the ratio "
        "of the extracted delay to the predicted one. The INV_X1 rows agree "
        "by construction, because the schematics take their wiring and "
        "diffusion figures from that same extracted INV_X1, so they show "
        "only that the schematic writer reproduces it.",
        "",
        *table(["Cell", "Corner", "Predicted delay (ps)",
                "Extracted delay (ps)", "Ratio", "Predicted leakage (pW)",
                "Extracted leakage (pW)"], rows),
        "",
    ]


def document(points, verdicts, best, least_area, lib, drawn, run,
             svg=SVG):
    corners = corners_of(lib, rules.LOGIC)
    flags = [searched(point) for point in points]
    if not searched(best):
        raise SizingError(f"chosen step {best.step} has no Wn and Wp")
    text = [
        "<!-- generated by atvorn/study/sizing.py (make sizing); do not "
        "edit -->",
        "# Atvorn Sizing Study",
        "",
        f"The chosen step is {best.step}, with L {best.l_nmos:g} um nmos and "
        f"{best.l_pmos:g} um pmos, and the inverter at Wn {best.wn:g} um and "
        f"Wp {best.wp:g} um. Every figure below comes from {run}.",
        "",
    ]
    text += design(rules, lib, best)
    text += sweep(rules, points, corners, flags)
    text += plot(Path(svg))
    text += choice(rules, points, verdicts, best, least_area, lib, corners)
    text += resistance(rules, best)
    text += sizes(rules, lib, best)
    text += extracted(rules, best, drawn, corners)
    return "\n".join(text)


# ---- plot ------------------------------------------------------------------
def nice_step(span, count=5):
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 5, 10):
        if factor * power >= raw:
            return factor * power
    return 10 * power


def linear_ticks(low, high):
    if high <= low:
        low, high = low - 1, high + 1
    step = nice_step(high - low)
    first = math.floor(low / step) * step
    last = math.ceil(high / step) * step
    count = round((last - first) / step)
    return first, last, [round(first + index * step, 10)
                         for index in range(count + 1)]


def series(points, corners, key):
    """(L nmos, figure) of INV_X1 per corner, for points with figures."""
    found = {}
    for corner in corners:
        values = [(point.l_nmos,
                   figure(point.figures, "INV_X1", corner, key,
                          f"step {point.step}"))
                  for point in points if point.wn is not None]
        if not values:
            raise SizingError(f"no swept point has INV_X1 figures at "
                              f"{corner} to plot")
        found[corner] = values
    return found


def svg_text(points, corners, run):
    """Mean INV_X1 leakage (log) and worst FO4 delay against L nmos."""
    width, height, margin, gap = 760, 380, 60, 90
    panel = (width - 2 * margin - gap) / 2
    leakage = series(points, corners, "leakage_mean")
    delay = series(points, corners, "delay")
    lengths = [length for values in delay.values() for length, _ in values]
    x_low, x_high, x_ticks = linear_ticks(min(lengths), max(lengths))

    leaks = [value for values in leakage.values() for _, value in values]
    if min(leaks) <= 0:
        raise SizingError("a mean leakage is not positive, no log axis")
    power_low = math.floor(math.log10(min(leaks)))
    power_high = max(math.ceil(math.log10(max(leaks))), power_low + 1)
    delays = [value for values in delay.values() for _, value in values]
    y_low, y_high, y_ticks = linear_ticks(min(delays), max(delays))

    def x(left, value):
        return left + (value - x_low) / (x_high - x_low) * panel

    def y_log(value):
        share = (math.log10(value) - power_low) / (power_high - power_low)
        return height - margin - share * (height - 2 * margin)

    def y_lin(value):
        share = (value - y_low) / (y_high - y_low)
        return height - margin - share * (height - 2 * margin)

    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" '
        f'height="{height}" font-family="sans-serif" font-size="11">',
        f"<!-- generated by atvorn/study/sizing.py, {run} -->",
        f'<rect width="{width}" height="{height}" fill="white"/>',
    ]
    panels = [(margin, leakage, y_log, "mean INV_X1 leakage (pW)",
               [(10 ** power, f"1e{power}")
                for power in range(power_low, power_high + 1)]),
              (margin + panel + gap, delay, y_lin,
               "worst INV_X1 FO4 delay (ps)",
               [(value, f"{value:g}") for value in y_ticks])]
    for left, data, y, label, ticks in panels:
        middle = left + panel / 2
        lines.append(f'<rect x="{left}" y="{margin}" width="{panel}" '
                     f'height="{height - 2 * margin}" fill="none" '
                     'stroke="black"/>')
        for value in x_ticks:
            lines.append(f'<text x="{x(left, value):.1f}" '
                         f'y="{height - margin + 15}" '
                         f'text-anchor="middle">{value:g}</text>')
        for value, text in ticks:
            lines.append(f'<text x="{left - 5}" y="{y(value) + 4:.1f}" '
                         f'text-anchor="end">{text}</text>')
        lines.append(f'<text x="{middle}" y="{height - 20}" '
                     'text-anchor="middle">L nmos (um)</text>')
        lines.append(f'<text x="{middle}" y="{margin - 10}" '
                     f'text-anchor="middle">{label}</text>')
        for index, (corner, values) in enumerate(data.items()):
            colour = COLOURS.get(corner, SPARE[index % len(SPARE)])
            path = " ".join(f"{x(left, length):.1f},{y(value):.1f}"
                            for length, value in values)
            lines.append(f'<polyline points="{path}" fill="none" '
                         f'stroke="{colour}"/>')
            lines += [f'<circle cx="{x(left, length):.1f}" '
                      f'cy="{y(value):.1f}" r="2.5" fill="{colour}"/>'
                      for length, value in values]
            lines.append(f'<text x="{left + panel - 30}" '
                         f'y="{margin + 15 + 14 * index}" '
                         f'fill="{colour}">{corner}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# ---- output ----------------------------------------------------------------
def write(points, verdicts, best, least_area, lib, drawn, run, doc=DOC,
          svg=SVG):
    """doc/sizing.md and doc/sizing.svg, both built before either is
    written so that a bad figure leaves neither half written."""
    doc, svg = Path(doc), Path(svg)
    text = document(points, verdicts, best, least_area, lib, drawn, run, svg)
    picture = svg_text(points, corners_of(lib, rules.LOGIC), run)
    doc.parent.mkdir(parents=True, exist_ok=True)
    svg.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(text)
    svg.write_text(picture)
    return doc, svg
