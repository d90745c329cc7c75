# ----------------------------------------------------------------------------
# merge_gds.py : routed DEF and cell layouts into one GDS
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db

from atvorn.checks import block


class MergeError(RuntimeError):
    pass


def components(def_path):
    """Top cell name and the master of each component."""
    try:
        placement = block.read_def(Path(def_path).read_text())
    except (OSError, block.CheckError) as error:
        raise MergeError(f"{def_path}: {error}")
    return placement.design, {c.name: c.master
                              for c in placement.components}


def merge(def_path, lefs, layer_map, cell_gds, out):
    top_name, masters = components(def_path)

    # ---- DEF with the cells' own layouts ----
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    # KLayout looks for relative LEF and layout paths beside the DEF.
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.map_file = str(Path(layer_map).resolve())
    config.macro_resolution_mode = 0
    config.macro_layout_files = [str(Path(path).resolve())
                                 for path in cell_gds]
    layout = db.Layout()
    layout.read(str(def_path), options)

    # ---- the result must hold exactly what was placed ----
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [top_name]:
        raise MergeError(f"top cells {tops}, expected [{top_name}]")
    top = layout.cell(top_name)
    drawn = {}
    for path in cell_gds:
        source = db.Layout()
        source.read(str(path))
        for cell in source.top_cells():
            drawn[cell.name] = cell.bbox()
    placed, vias = {}, 0
    for instance in top.each_inst():
        name = instance.cell.name
        if name.startswith("VIA_") and name not in masters.values():
            vias += 1
            continue
        placed[name] = placed.get(name, 0) + 1
    wanted = {}
    for master in masters.values():
        wanted[master] = wanted.get(master, 0) + 1
    if placed != wanted:
        raise MergeError(f"instances in the GDS {placed} differ from the "
                         f"DEF's {wanted}")
    for name in wanted:
        if name not in drawn:
            raise MergeError(f"no GDS of cell {name}")
        cell = layout.cell(name)
        if cell.is_ghost_cell() or cell.is_empty():
            raise MergeError(f"cell {name} came in empty")
        if cell.bbox() != drawn[name]:
            raise MergeError(f"cell {name} differs from its GDS "
                             f"({cell.bbox()} against {drawn[name]})")

    layout.write(str(out))
    return top_name, placed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge_gds.py")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True,
                        help="technology LEF first, then the cells'")
    parser.add_argument("--map", required=True, help="kit layer map")
    parser.add_argument("--gds", nargs="+", required=True,
                        help="layout of each cell")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        top, placed = merge(args.def_path, args.lef, args.map, args.gds,
                            args.out)
    except (MergeError, RuntimeError, OSError) as error:
        print(f"merge_gds: {error}", file=sys.stderr)
        return 1
    counts = ", ".join(f"{count} {name}" for name, count in
                       sorted(placed.items()))
    print(f"{args.out}: top cell {top}, {counts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
