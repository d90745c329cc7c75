# ----------------------------------------------------------------------------
# conftest.py : shared kit, template and cell fixtures
# ----------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from atvorn.layout import cell as cells
from atvorn.layout import floorplan
from atvorn.layout import template as templates
from atvorn.layout.device import DeviceRules
from atvorn.layout.rules import Rules
from atvorn.netlist import CELLS, load_cell

# Same default as the Makefile, so a bare pytest run still finds the kit.
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

CASES = Path(__file__).resolve().parent / "cases"


# ---- kit and template ------------------------------------------------------
@pytest.fixture(scope="session")
def rules():
    return Rules()


@pytest.fixture(scope="session")
def template():
    return templates.load()


@pytest.fixture(scope="session")
def dims(rules):
    return DeviceRules.from_rules(rules)


@pytest.fixture(scope="session")
def plan(rules, template):
    return floorplan.build(rules, template)


@pytest.fixture(scope="session")
def cases():
    return CASES


# ---- cells -----------------------------------------------------------------
# Built afresh for every test: routing draws Via1 into the device shapes.
@pytest.fixture
def build_cell(rules, template):
    def build(name, folder=CELLS, variant=None):
        info, netlist = load_cell(name, folder)
        return cells.build(info, netlist, rules, variant or template)
    return build


@pytest.fixture
def inverter(build_cell):
    return build_cell("INV_X1")
