import re
import subprocess
import sys

import pytest

from conftest import ROOT, ProjectCopy

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))

# Draws the latch's columns with no routing, and prints our rule check's findings on them.
COLUMNS = """
import sys
from pathlib import Path
sys.path.insert(0, str(Path.cwd()))
from obcell.cli import CELLS, load_rules, load_template
from obcell.columns import frame, place_columns
from obcell.draw import to_layout
from obcell.netlist import read_cdl, read_cells
from obcell.place import orders
from obcell.rulecheck import check_rules
from obcell.shapes import Cell
rules = load_rules()
template = load_template(rules)
info = read_cells(CELLS)["obc_dlat_x1"]
netlist = read_cdl(Path("cells") / "obc_dlat_x1.cdl", "obc_dlat_x1", info.ports)
cell = Cell("obc_dlat_x1", template.planned_width("obc_dlat_x1"))
frame(cell, template)
place_columns(cell, template, orders(netlist, template)[0], template.margin)
print("\\n".join(check_rules(to_layout(cell, rules), "obc_dlat_x1", rules)))
"""


def plant(copy, patch):
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy.root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def column_findings(copy):
    result = subprocess.run([sys.executable, "-c", COLUMNS], cwd=copy.root, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


# PATCHES

def test_each_patch_is_configured_and_says_it_is_a_test_bug():
    configured = re.findall(r'^patch = "([^"]+)"', (ROOT / "signoff" / "obcell.toml").read_text(), re.MULTILINE)
    assert sorted(configured) == [str(path.relative_to(ROOT)) for path in FAULTS]
    for path in FAULTS:
        assert path.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_each_patch_applies_to_a_copy(patch, tmp_path):
    plant(ProjectCopy(tmp_path / "copy", sources=True), patch)


# POLY SPACING

def test_our_rule_check_names_the_planted_poly_space(tmp_path):
    clean = column_findings(ProjectCopy(tmp_path / "clean", sources=True))
    assert not [line for line in clean if line.startswith("Gat.b")]
    planted = ProjectCopy(tmp_path / "planted", sources=True)
    plant(planted, ROOT / "tests" / "faults" / "poly_spacing.patch")
    found = [line for line in column_findings(planted) if line.startswith("Gat.b")]
    assert found and all("GatPoly space 0.175 um, under 0.180 um" in line for line in found)
