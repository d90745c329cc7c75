# ----------------------------------------------------------------------------
# test_catalogue.py : cell sizes beside the kit's cells
# ----------------------------------------------------------------------------
import pytest

from atvorn import ROOT
from atvorn.library import library_cells
from atvorn.netlist import load_cell
from atvorn.views import catalogue
from atvorn.views.catalogue import KIT_LEF, CatalogueError


def write_lef(root, text):
    path = root / KIT_LEF
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return root


def macro(name, size):
    return f"MACRO {name}\n  CLASS CORE ;\n{size}END {name}\n"


@pytest.fixture
def library(build_cell):
    return [(load_cell(name)[0], build_cell(name))
            for name in library_cells()]


# ---- kit LEF ---------------------------------------------------------------
def test_kit_sizes_from_the_kit():
    sizes = catalogue.kit_sizes()
    assert sizes["sg13g2_inv_1"] == (1.44, 3.78)
    assert sizes["sg13g2_nand2_1"] == (1.92, 3.78)


def test_missing_kit_lef(tmp_path):
    with pytest.raises(CatalogueError, match="kit cell LEF not found"):
        catalogue.kit_sizes(tmp_path)


def test_macro_without_size(tmp_path):
    root = write_lef(tmp_path, macro("a_1", "  SIZE 1 BY 2 ;\n") +
                     macro("b_1", "  SYMMETRY X Y ;\n"))
    with pytest.raises(CatalogueError, match="macro b_1 has no SIZE"):
        catalogue.kit_sizes(root)


def test_lef_without_macro(tmp_path):
    root = write_lef(tmp_path, "VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(CatalogueError, match="no macro found"):
        catalogue.kit_sizes(root)


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CatalogueError, match="PDK_ROOT is not set"):
        catalogue.kit_sizes()


# ---- table -----------------------------------------------------------------
def test_rows_and_ratios(library, template):
    text = catalogue.cells_doc(library, template, catalogue.kit_sizes())
    rows = {line.split(" | ")[0][2:]: line.split(" | ")
            for line in text.splitlines() if line.startswith("| ")}
    assert rows["INV_X1"][2:5] == ["5", "2.40 x 7.56", "18.14"]
    assert rows["INV_X1"][5:9] == ["sg13g2_inv_1", "1.44 x 3.78", "5.44",
                                   "3.3 |"]
    assert rows["NOR2_X1"][1] == "Y = !(A \\| B)"
    assert rows["TAP"][5] == "none"


def test_unknown_kit_cell(library, template):
    kit = catalogue.kit_sizes()
    del kit["sg13g2_nand2_1"]
    with pytest.raises(CatalogueError, match="NAND2_X1: kit cell "
                       "sg13g2_nand2_1 is not in the kit's LEF"):
        catalogue.cells_doc(library, template, kit)


def test_committed_document_is_current(library, template):
    text = catalogue.cells_doc(library, template, catalogue.kit_sizes())
    assert (ROOT / "doc" / "cells.md").read_text() == text
