import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path.cwd()))

from obcell import build  # noqa: E402
from obcell.cli import BUILD, CELLS, load_rules, load_template  # noqa: E402
from obcell.draw import to_layout, write_gds  # noqa: E402
from obcell.netlist import read_cdl, read_cells  # noqa: E402

NAME = "obc_dlat_x1"

# obcell's own rule check refuses a cell whose poly space is under Gat.b before any GDS is written
# (tests/test_faults.py shows that it does). This build turns it off in its own process only, so that
# sign-off's drc judges the planted cell.
build.rule_findings = lambda cell, rules: []

rules = load_rules()
template = load_template(rules)
info = read_cells(CELLS)[NAME]
netlist = read_cdl(Path("cells") / f"{NAME}.cdl", NAME, info.ports)
path = BUILD / "gds" / f"{NAME}.gds"
write_gds(to_layout(build.make_cell(netlist, info, template), rules), path)

# CONFIRM THE PLANTED SPACE
layout = db.Layout()
layout.read(str(path))
poly = db.Region(layout.cell(NAME).begin_shapes_rec(layout.layer(*rules.layer("GatPoly"))))
planted = rules.nm("Gat_b") - template.grid
spaces = sorted({pair.distance() for pair in poly.space_check(rules.nm("Gat_b")).each()})
if spaces != [planted]:
    sys.exit(f"poly_spacing: {path} holds poly spaces {spaces} nm under Gat.b, not one of {planted} nm; "
             f"the fault is not planted")
print(f"poly_spacing: {path} holds a poly space of {planted} nm, Gat.b less one grid")
