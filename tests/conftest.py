import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from obcell.draw import to_layout, write_gds  # noqa: E402
from obcell.netlist import read_cdl, read_cells  # noqa: E402
from obcell.place import orders  # noqa: E402
from obcell.route import make_cell  # noqa: E402
from obcell.rules import RuleTable  # noqa: E402
from obcell.template import Template  # noqa: E402

CENTRAL = ["obc_inv_x1", "obc_buf_x2", "obc_clkbuf_x4", "obc_tie", "obc_tap", "obc_fill_x1"]


@pytest.fixture(scope="session")
def rules():
    return RuleTable.build()


@pytest.fixture(scope="session")
def template(rules):
    return Template.load(ROOT / "template" / "obcell.toml", rules)


@pytest.fixture(scope="session")
def cells():
    return read_cells(ROOT / "cells" / "cells.toml")


def build(name, rules, template, cells, folder):
    info = cells[name]
    netlist = read_cdl(ROOT / "cells" / f"{name}.cdl", name, info.ports)
    cell = make_cell(netlist, info, template, orders(netlist, template) if netlist.transistors else [])
    path = Path(folder) / f"{name}.gds"
    write_gds(to_layout(cell, rules), path)
    return path


@pytest.fixture(scope="session")
def built(rules, template, cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {name: build(name, rules, template, cells, folder) for name in CENTRAL}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture
def kit_table_copy(tmp_path):
    source = RuleTable.build.__globals__["kit_table_path"]()
    target = tmp_path / "sg13g2_tech_default.json"
    shutil.copyfile(source, target)
    return target
