import filecmp

import pytest

from conftest import CENTRAL, ROOT, build
from obcell.netlist import NetlistError, read_cdl
from obcell.place import orders

CASES = ROOT / "tests" / "cases"
PORTS = ["A", "Y", "VDD", "VSS"]


def test_central_netlists_read(cells):
    for name in CENTRAL:
        netlist = read_cdl(ROOT / "cells" / f"{name}.cdl", name, cells[name].ports)
        assert all(d.length == 130 for d in netlist.transistors)


@pytest.mark.parametrize("case, message", [
    ("unknown_device", "unknown device sg13_hv_nmos"),
    ("multiplier", "MP0 carries m=; repeat the instance instead"),
    ("missing_port", "port VSS of cells.toml is missing from .SUBCKT obc_inv_x1"),
    ("no_ends", r"no complete .SUBCKT ... .ENDS"),
])
def test_bad_netlists_fail_with_a_named_error(case, message):
    with pytest.raises(NetlistError, match=message):
        read_cdl(CASES / f"{case}.cdl", "obc_inv_x1", PORTS)


def test_tie_is_cross_coupled_with_no_gate_on_a_rail(cells):
    netlist = read_cdl(ROOT / "cells" / "obc_tie.cdl", "obc_tie", cells["obc_tie"].ports)
    gates = {d.kind: d for d in netlist.transistors}
    assert gates["p"].gate == "LO" and gates["p"].drain == "HI"
    assert gates["n"].gate == "HI" and gates["n"].drain == "LO"
    assert not {d.gate for d in netlist.transistors} & {"VDD", "VSS"}


def test_clock_buffer_shares_diffusion_throughout(cells):
    netlist = read_cdl(ROOT / "cells" / "obc_clkbuf_x4.cdl", "obc_clkbuf_x4", cells["obc_clkbuf_x4"].ports)
    best = orders(netlist)[0]
    assert len(best.gates()) == 6 and len(best.columns) == 13


def test_same_netlist_and_rules_give_byte_equal_gds(rules, template, cells, tmp_path):
    for name in ("obc_clkbuf_x4", "obc_tie"):
        first = build(name, rules, template, cells, tmp_path / "first")
        second = build(name, rules, template, cells, tmp_path / "second")
        assert filecmp.cmp(first, second, shallow=False)


def test_each_central_cell_is_within_its_planned_sites(built, template, rules):
    import klayout.db as db
    for name, path in built.items():
        layout = db.Layout()
        layout.read(str(path))
        width = layout.cell(name).bbox_per_layer(layout.layer(*rules.layer("prBoundary"))).width()
        assert width <= template.planned_width(name), name
