# ----------------------------------------------------------------------------
# block.py : cells, taps and full rows of the placed block
# ----------------------------------------------------------------------------
"""The block uses every library cell, and each of its rows is tapped and full.

Every logic cell of [library] in signoff/atvorn.toml is instantiated in the
gate netlist, and every library cell in the placed DEF. A TAP cell stands
at both ends of each row (taps.row_ends in spec/template.toml), and two
neighbouring TAP cells of a row are at most taps.max_spacing apart, edge to
edge. Every site of a row is covered by exactly one instance.
"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from atvorn import ROOT
from atvorn.checks.rings import CheckError, Failure, plural
from atvorn.layout import template as templates
from atvorn.netlist import CELLS, NetlistError, read_info

CONFIG       = ROOT / "signoff" / "atvorn.toml"
DECLARATIONS = ("input", "output", "inout", "wire")

# Rows and cells that are not mirrored about the x axis (N, FN) keep VSS at
# the bottom, the others (S, FS) keep it at the top.
MIRRORED = {"N": False, "FN": False, "S": True, "FS": True}


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    sites: int
    step: int

    @property
    def end(self):
        return self.x + self.sites * self.step


@dataclass
class Component:
    name: str
    master: str
    x: int = None
    y: int = None
    orient: str = None


@dataclass
class Placement:
    design: str
    units: int
    rows: list
    components: list


@dataclass
class Report:
    path: str
    rows: int = 0
    placed: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    widest_gap: float = None
    limit: float = None
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return self.rows > 0 and not self.failures

    def summary(self):
        verdict = "pass" if self.passed else "FAIL"
        cells = ", ".join(f"{count} {name}" for name, count in
                          sorted(self.placed.items())) or "no instance"
        line = f"{self.path}: {verdict}, {plural(self.rows, 'row')}, {cells}"
        if self.widest_gap is not None:
            line += (f", widest TAP gap {self.widest_gap:.3f} um "
                     f"(at most {self.limit:.3f} um)")
        if self.gates:
            line += f", gate netlist {sum(self.gates.values())} cells"
        if self.failures:
            line += f", {plural(len(self.failures), 'failure')}"
        return line


# ---- reading ---------------------------------------------------------------
def read_def(text):
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text,
                      re.M)
    if not design or not units or not re.search(r"^\s*END\s+DESIGN", text,
                                                 re.M):
        raise CheckError("not a whole DEF (DESIGN, UNITS or END DESIGN "
                         "missing)")

    rows = []
    for line in re.findall(r"^\s*ROW\s+([^;]*);", text, re.M):
        match = re.fullmatch(r"(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\w+)\s+"
                             r"DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*",
                             line)
        if not match or match[5] not in MIRRORED:
            raise CheckError(f"row not understood: ROW {line.strip()}")
        name, site, x, y, orient, sites, step = match.groups()
        rows.append(Row(name, site, int(x), int(y), orient, int(sites),
                        int(step)))

    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+"
                        r"COMPONENTS", text, re.M | re.S)
    if not section:
        raise CheckError("no COMPONENTS section")
    components = []
    for entry in section[2].split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise CheckError(f"component not understood: "
                             f"{' '.join(words)[:80]}")
        component = Component(words[1], words[2])
        place = re.search(r"\+\s*(?:PLACED|FIXED|COVER)\s*\(\s*(-?\d+)\s+"
                          r"(-?\d+)\s*\)\s*(\w+)", entry)
        if place:
            if place[3] not in MIRRORED:
                raise CheckError(f"{words[1]}: orientation {place[3]} not "
                                 "understood")
            component.x, component.y = int(place[1]), int(place[2])
            component.orient = place[3]
        elif not re.search(r"\+\s*UNPLACED\b", entry):
            raise CheckError(f"{words[1]}: placement not understood")
        components.append(component)
    if len(components) != int(section[1]):
        raise CheckError(f"COMPONENTS says {section[1]}, {len(components)} "
                         "read")
    return Placement(design[1], int(units[1]), rows, components)


def read_sizes(paths):
    """Width and height in um of every MACRO and SITE of the LEF files."""
    sizes = {}
    for path in paths:
        text = Path(path).read_text()
        for kind, name, body in re.findall(
                r"^\s*(MACRO|SITE)\s+(\S+)\s*$(.*?)^\s*END\s+\2\s*$", text,
                re.M | re.S):
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body,
                             re.M)
            if not size:
                raise CheckError(f"{path}: {kind} {name} has no SIZE")
            try:
                sizes[name] = (float(size[1]), float(size[2]))
            except ValueError:
                raise CheckError(f"{path}: SIZE of {name} not understood")
    return sizes


def read_gates(text):
    """Module name and instance count of each cell of a gate netlist."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b",
                         text, re.S)
    if len(modules) != 1:
        raise CheckError(f"{len(modules)} whole modules in the gate netlist, "
                         "expected one")
    name, _, body = modules[0]
    counts = {}
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*"
                             r"\((.*)\)", statement, re.S)
        if not match:
            raise CheckError(f"statement not understood: "
                             f"{' '.join(statement.split())[:80]}")
        counts[match[1]] = counts.get(match[1], 0) + 1
    return name, counts


def library_kinds(config=CONFIG, cells=CELLS):
    """Kind (logic, tap or fill) of each cell of [library]."""
    try:
        data = tomllib.loads(Path(config).read_text())
        names = data["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{config}: no [library] cells ({error})")
    try:
        return {name: read_info(Path(cells) / name / "cell.toml").kind
                for name in names}
    except NetlistError as error:
        raise CheckError(str(error))


# ---- checks ----------------------------------------------------------------
def check_uses(kinds, gates, placed, report):
    for name, kind in kinds.items():
        if kind == "logic" and not gates.get(name):
            report.failures.append(Failure(name, "logic cell of the library "
                                           "not in the gate netlist"))
        if not placed.get(name):
            report.failures.append(Failure(name, "library cell not placed "
                                           "in the block"))


def check_rows(placement, sizes, tap, spacing, row_ends, report):
    units = placement.units
    limit = round(spacing * units)
    report.rows = len(placement.rows)
    report.limit = spacing

    def fail(row, reason, x=None):
        where = None if x is None else round(x / units, 4)
        y = None if x is None else round(row.y / units, 4)
        report.failures.append(Failure(row.name, reason, where, y))

    if tap not in sizes:
        raise CheckError(f"no LEF size of the tap cell {tap}")
    tap_width = round(sizes[tap][0] * units)

    members = {index: [] for index in range(len(placement.rows))}
    for component in placement.components:
        report.placed[component.master] = \
            report.placed.get(component.master, 0) + 1
        if component.x is None:
            report.failures.append(Failure(component.name, "not placed"))
            continue
        if component.master not in sizes:
            report.failures.append(Failure(component.name, "no LEF size of "
                                           f"{component.master}"))
            continue
        index = next((index for index, row in enumerate(placement.rows)
                      if row.y == component.y and
                      row.x <= component.x < row.end), None)
        if index is None:
            report.failures.append(Failure(
                component.name, "on no row", round(component.x / units, 4),
                round(component.y / units, 4)))
            continue
        members[index].append(component)

    gaps = []
    for index, row in enumerate(placement.rows):
        if row.site in sizes:
            width, height = sizes[row.site]
            if round(width * units) != row.step:
                fail(row, f"step {row.step / units} um differs from the "
                     f"{width} um site")
        else:
            fail(row, f"no LEF size of site {row.site}")
            height = None

        # every site covered once
        cells = sorted(members[index], key=lambda component: component.x)
        cursor = row.x
        for component in cells:
            width, tall = sizes[component.master]
            if height is not None and abs(tall - height) > 1e-9:
                fail(row, f"{component.name} ({component.master}) is not "
                     "one row high", component.x)
            if (component.x - row.x) % row.step:
                fail(row, f"{component.name} off the site grid", component.x)
            if MIRRORED[component.orient] != MIRRORED[row.orient]:
                fail(row, f"{component.name} is {component.orient} in a "
                     f"row of {row.orient}", component.x)
            if component.x > cursor:
                fail(row, f"{(component.x - cursor) / row.step:g} empty "
                     "sites", cursor)
            elif component.x < cursor:
                fail(row, f"{component.name} overlaps the cell before it",
                     component.x)
            cursor = max(cursor, component.x + round(width * units))
        if cursor < row.end:
            fail(row, f"{(row.end - cursor) / row.step:g} empty sites at "
                 "the right end", cursor)
        elif cursor > row.end:
            fail(row, "cells reach past the right end", row.end)

        # taps at the ends and between
        taps = [component for component in cells if component.master == tap]
        if not taps:
            fail(row, f"no {tap}")
            continue
        if row_ends:
            if taps[0].x != row.x:
                fail(row, f"no {tap} at the left end", row.x)
            if taps[-1].x + tap_width != row.end:
                fail(row, f"no {tap} at the right end", row.end)
        for left, right in zip(taps, taps[1:]):
            gap = right.x - left.x - tap_width
            gaps.append(gap)
            if gap > limit:
                fail(row, f"{tap} gap {gap / units:.3f} um over "
                     f"{spacing:.3f} um", left.x + tap_width)
    if gaps:
        report.widest_gap = max(gaps) / units


# ---- entry points ----------------------------------------------------------
def check(def_path, lefs, netlist=None, template=None, kinds=None):
    report = Report(str(def_path))
    try:
        template = template or templates.load()
        kinds = library_kinds() if kinds is None else kinds
        placement = read_def(Path(def_path).read_text())
        sizes = read_sizes(lefs)
        check_rows(placement, sizes, template.tap_cell,
                   template.tap_spacing, template.tap_row_ends, report)
        if netlist is not None:
            module, report.gates = read_gates(Path(netlist).read_text())
            if module != placement.design:
                report.failures.append(Failure(
                    "", f"gate netlist of {module}, DEF of "
                    f"{placement.design}"))
            check_uses(kinds, report.gates, report.placed, report)
    except (CheckError, templates.TemplateError, OSError,
            UnicodeDecodeError) as error:
        report.failures.append(Failure("", f"check did not run: "
                                       f"{type(error).__name__}: {error}"))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atvorn.checks.block")
    parser.add_argument("--lef", nargs="+", required=True,
                        help="site and cell LEF files")
    parser.add_argument("--netlist", help="gate netlist of the block")
    parser.add_argument("def_path", metavar="DEF")
    options = parser.parse_args(argv)
    report = check(options.def_path, options.lef, options.netlist)
    print(report.summary())
    for failure in report.failures:
        print(f"  {failure}")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
