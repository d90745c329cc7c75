# ----------------------------------------------------------------------------
# cli.py : command line of the Atvorn generator
# ----------------------------------------------------------------------------
"""python -m atvorn.cli build | cells"""

import argparse
import sys
import tomllib
from pathlib import Path

from atvorn import ROOT
from atvorn.layout import cell as cells
from atvorn.layout import template as templates
from atvorn.layout.rules import Rules
from atvorn.netlist import CELLS, load_cell
from atvorn.views import catalogue, cdl, lef, verilog

CONFIG = ROOT / "signoff" / "atvorn.toml"


def library_cells(config=CONFIG):
    data = tomllib.loads(Path(config).read_text())
    return list(data["library"]["cells"])


def build(out, names, kit, source=CELLS, layout_only=False):
    """Every view of the named cells, or with layout_only just the GDS, LEF
    and route record, as routing cases need."""
    out = Path(out)
    rules = Rules(kit=kit)
    template = templates.load()
    loaded, built = [], []
    folders = ("gds", "lef", "route") if layout_only else \
        ("gds", "lef", "verilog", "cdl", "route", "doc")
    for folder in folders:
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "lef" / "atvorn_site.lef").write_text(lef.site_lef(template))
    for name in names:
        info, netlist = load_cell(name, source)
        cell = cells.build(info, netlist, rules, template)
        cells.write_gds(cell, out / "gds" / f"{name}.gds")
        cells.write_route_record(cell, out / "route" / f"{name}.json")
        (out / "lef" / f"{name}.lef").write_text(
            lef.cell_lef(cell, info, template))
        if not layout_only:
            (out / "verilog" / f"{name}.v").write_text(
                verilog.cell_verilog(info))
        loaded.append((info, netlist))
        built.append((info, cell))
        print(f"{name:8s} {cell.sites:3d} sites {cell.width:6.2f} x "
              f"{cell.height:.2f} um  {cell.area:7.3f} um2")
    if layout_only:
        return
    (out / "cdl" / "atvorn.cdl").write_text(cdl.library_cdl(loaded))
    (out / "doc" / "cells.md").write_text(
        catalogue.cells_doc(built, template, catalogue.kit_sizes()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atvorn")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="draw every cell and write views")
    make.add_argument("--out", default=str(ROOT / "build"))
    make.add_argument("--kit", default="ihp-sg13g2")
    make.add_argument("--source", default=str(CELLS),
                      help="folder of cell schematics")
    make.add_argument("--layout-only", action="store_true",
                      help="GDS, LEF and route record only")
    make.add_argument("cells", nargs="*")
    sub.add_parser("cells", help="list the library's cells")
    args = parser.parse_args(argv)
    try:
        if args.command == "cells":
            print(" ".join(library_cells()))
        else:
            build(args.out, args.cells or library_cells(), args.kit,
                  Path(args.source), args.layout_only)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"atvorn: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
