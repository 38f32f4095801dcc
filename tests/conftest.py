import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from obcell.draw import to_layout, write_gds  # noqa: E402
from obcell.netlist import read_cdl, read_cells  # noqa: E402
from obcell.build import make_cell  # noqa: E402
from obcell.rules import RuleTable  # noqa: E402
from obcell.template import Template  # noqa: E402

CENTRAL = ["obc_inv_x1", "obc_buf_x2", "obc_clkbuf_x4", "obc_tie", "obc_tap", "obc_fill_x1", "obc_nand2_x1", "obc_nor2_x1"]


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
    cell = make_cell(netlist, info, template)
    path = Path(folder) / f"{name}.gds"
    write_gds(to_layout(cell, rules), path)
    return path


@pytest.fixture(scope="session")
def built(rules, template, cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {name: build(name, rules, template, cells, folder) for name in CENTRAL}


def latch_columns(template, cells, spread=0):
    """The latch's first placement drawn from the left margin, with no routing: (placement, devices)."""
    from obcell.columns import frame, place_columns
    from obcell.place import orders
    from obcell.shapes import Cell
    info = cells["obc_dlat_x1"]
    netlist = read_cdl(ROOT / "cells" / "obc_dlat_x1.cdl", "obc_dlat_x1", info.ports)
    placement = orders(netlist, template)[0]
    cell = Cell("obc_dlat_x1", template.planned_width("obc_dlat_x1"))
    frame(cell, template)
    return placement, place_columns(cell, template, placement, template.margin, spread=spread)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def typical_liberty():
    from obcell.cli import typical_liberty as path
    return ROOT / path()


def typical_kit_liberty():
    from obcell.cli import typical_kit_liberty as path
    return path()


@pytest.fixture
def kit_table_copy(tmp_path):
    source = RuleTable.build.__globals__["kit_table_path"]()
    target = tmp_path / "sg13g2_tech_default.json"
    shutil.copyfile(source, target)
    return target


class ProjectCopy:
    """The sources that obcell reads, copied to a folder of their own, with obcell run there as a user would. With
    sources, obcell itself is copied too, so that a patch applied to the copy is what runs there."""

    def __init__(self, root, sources=False):
        self.root = root
        for folder in ("cells", "template") + (("obcell",) if sources else ()):
            shutil.copytree(ROOT / folder, root / folder)
        (root / "signoff").mkdir()
        shutil.copyfile(ROOT / "signoff" / "obcell.limits.toml", root / "signoff" / "obcell.limits.toml")
        (root / "build" / "rules").mkdir(parents=True)
        shutil.copyfile(ROOT / "rules" / "sg13g2_rules.json", root / "build" / "rules" / "sg13g2_rules.json")

    def run(self, *arguments, seed="0", **environment):
        values = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED=seed, **environment)
        return subprocess.run([sys.executable, "-m", "obcell", *arguments], cwd=self.root, env=values,
                              capture_output=True, text=True, timeout=600)


def one_line_error(done, message):
    assert done.returncode == 1, done.stdout + done.stderr
    assert "Traceback" not in done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("obcell: ") and message in lines[0], done.stderr


@pytest.fixture
def project_copy(tmp_path):
    return ProjectCopy(tmp_path / "project")


# THE XOR ON ITS SCHEMATIC
# These tests simulate obc_xor2_x1's CDL, so that a characteriser fault shows apart from the layout's parasitics.

XOR = read_cells(ROOT / "cells" / "cells.toml")["obc_xor2_x1"]


def schematic_netlist(cell, folder):
    """A cell's CDL as ngspice reads it: the kit's transistors are subcircuits, so each M line becomes an X line."""
    path = Path(folder) / f"{cell}.spice"
    path.write_text(re.sub(r"^M", "XM", (ROOT / "cells" / f"{cell}.cdl").read_text(), flags=re.MULTILINE))
    return path


@pytest.fixture(scope="session")
def xor_schematic(tmp_path_factory):
    """obc_xor2_x1 characterised on its schematic at the typical corner, over the first two slews and the first two
    loads of sg13g2_xor2_1's tables, by three workers: (results, netlist)."""
    from obcell.charz import run_cells
    from obcell.charz.corners import read_corners, typical
    from obcell.libread import read_liberty
    folder = tmp_path_factory.mktemp("xor")
    netlist = schematic_netlist(XOR.name, folder)
    corner = typical(read_corners(ROOT / "signoff" / "obcell.limits.toml"))
    run_cells({XOR.name: XOR}, [corner], read_liberty(typical_kit_liberty()), folder, folder / "charz", 3,
              lambda index_1, index_2: (index_1[:2], index_2[:2]))
    return json.loads((folder / "charz" / f"{corner.name}.json").read_text()), netlist


# LISTED MISSES

MISSES = ROOT / "tests" / "misses"


def listed_misses(path=MISSES):
    """Test ids that fail today and stay in, each with its reason; a garbled line or an id without reason fails."""
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        test, _, reason = line.partition("  ")
        if not test.startswith("tests/") or "::" not in test or not reason.strip():
            raise pytest.UsageError(f"{path}:{number}: a listed miss is a test id, two spaces and its reason")
        found[test.strip()] = reason.strip()
    return found


def pytest_collection_modifyitems(config, items):
    # A listed miss runs and must still fail; once it passes, strict marking fails it so that the list shrinks.
    misses = listed_misses()
    seen = set()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=True))
            seen.add(item.nodeid)
    selected = {item.nodeid.split("[")[0] for item in items}
    stale = [test for test in misses if test not in seen and test.split("::")[0] in {s.split("::")[0] for s in selected}
             and not config.getoption("keyword") and not config.getoption("markexpr")]
    if stale:
        raise pytest.UsageError(f"tests/misses lists tests that do not exist: {', '.join(stale)}")
