import filecmp

import pytest

from conftest import CENTRAL, ROOT
from obcell.netlist import NetlistError, read_cdl, read_cells
from obcell.place import orders
from obcell.build import make_cell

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
    ("duplicate_instance", r"duplicate_instance.cdl:3: the instance MN0 is already on line 2"),
    ("continued_duplicate", r"continued_duplicate.cdl:4: the instance MN0 is already on line 2"),
    ("parameter_twice", r"parameter_twice.cdl:2: MN0 gives w= twice"),
    ("missing_terminal", r"missing_terminal.cdl:2: the MOS line has too few terminals"),
    ("floating_port", r"port A of .SUBCKT obc_inv_x1 reaches no device"),
    ("one_terminal_net", r"one_terminal_net.cdl:2: net AA reaches only the gate of MN0"),
])
def test_bad_netlists_fail_with_a_named_error(case, message):
    with pytest.raises(NetlistError, match=message):
        read_cdl(CASES / f"{case}.cdl", "obc_inv_x1", PORTS)


def test_a_net_that_only_gates_reach_is_named():
    with pytest.raises(NetlistError, match=r"undriven_net.cdl:4: net N2 reaches only gates, so nothing drives it"):
        read_cdl(CASES / "undriven_net.cdl", "obc_buf_x2", ["A", "X", "VDD", "VSS"])


def test_a_gate_length_the_template_does_not_draw_names_both(template, cells):
    netlist = read_cdl(CASES / "long_gate.cdl", "obc_inv_x1", PORTS)
    message = r"long_gate.cdl:2: MN0 has l = 140 nm, but the template draws every gate at 130 nm"
    with pytest.raises(NetlistError, match=message):
        make_cell(netlist, cells["obc_inv_x1"], template)


# CELL KINDS

def test_every_cell_has_its_kind_from_the_cell_list(cells):
    kinds = {name: info.kind for name, info in cells.items()}
    assert kinds["obc_dlat_x1"] == "latch" and cells["obc_dlat_x1"].sequential and not cells["obc_inv_x1"].sequential
    assert cells["obc_dlat_x1"].latch == {"enable": "CLK", "data_in": "D"}
    assert kinds["obc_tap"] == "tap" and kinds["obc_fill_x1"] == "filler" and kinds["obc_tie"] == "tie"
    assert kinds["obc_inv_x1"] == "combinational" and cells["obc_clkbuf_x4"].clock and not cells["obc_buf_x2"].clock
    assert cells["obc_nand2_x1"].block_gate and cells["obc_nor2_x1"].block_gate and not cells["obc_inv_x1"].block_gate


def test_a_tap_is_known_by_its_kind_not_its_name(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[well_ties]\nkind = "tap"\nkit = "sg13g2_fill_1"\npins = {}\nfunctions = {}\n\n'
                    '[obc_tap]\nkind = "filler"\nkit = "sg13g2_fill_1"\npins = {}\nfunctions = {}\n')
    found = read_cells(path)
    assert found["well_ties"].is_tap and not found["obc_tap"].is_tap


@pytest.mark.parametrize("entry, message", [
    ('kind = "flipflop"\n', r"cell obc_x has the kind 'flipflop'; use one of combinational, tie, tap"),
    ("", r"cell obc_x lacks 'kind'"),
    ('kind = "filler"\n', r"cell obc_x of kind filler has signal pins"),
    ('kind = "combinational"\nclock = "yes"\n', r"cell obc_x gives clock = 'yes'"),
    ('kind = "combinational"\nblock_gate = 1\n', r"cell obc_x gives block_gate = 1"),
    ('kind = "latch"\n', r"cell obc_x of kind latch lacks a latch table"),
    ('kind = "combinational"\nlatch = { enable = "A", data_in = "A" }\n', r"cell obc_x of kind combinational has a latch table"),
    ('kind = "latch"\nlatch = { enable = "A" }\n', r"the latch table of obc_x holds enable; it needs enable and data_in"),
    ('kind = "latch"\nlatch = { enable = "Y", data_in = "A" }\n', r"the latch enable of obc_x is 'Y', which is not an input pin"),
    ('kind = "latch"\nlatch = "A"\n', r"the latch table of obc_x holds 'A'; it needs enable and data_in"),
])
def test_a_missing_or_wrong_kind_is_named(tmp_path, entry, message):
    path = tmp_path / "cells.toml"
    path.write_text(f'[obc_x]\n{entry}kit = "sg13g2_inv_1"\npins = {{ A = "input", Y = "output" }}\n'
                    'functions = { Y = "!A" }\n')
    with pytest.raises(NetlistError, match=message):
        read_cells(path)


def test_a_subcircuit_with_a_name_and_no_ports_is_read():
    netlist = read_cdl(CASES / "no_ports.cdl", "obc_fill_x1")
    assert netlist.name == "obc_fill_x1" and netlist.ports == [] and netlist.transistors == []


def test_tie_is_cross_coupled_with_no_gate_on_a_rail(cells):
    netlist = read_cdl(ROOT / "cells" / "obc_tie.cdl", "obc_tie", cells["obc_tie"].ports)
    gates = {d.kind: d for d in netlist.transistors}
    assert gates["p"].gate == "LO" and gates["p"].drain == "HI"
    assert gates["n"].gate == "HI" and gates["n"].drain == "LO"
    assert not {d.gate for d in netlist.transistors} & {"VDD", "VSS"}


def test_clock_buffer_shares_diffusion_throughout(template, cells):
    netlist = read_cdl(ROOT / "cells" / "obc_clkbuf_x4.cdl", "obc_clkbuf_x4", cells["obc_clkbuf_x4"].ports)
    best = orders(netlist, template)[0]
    assert len(best.gates()) == 6 and len(best.columns) == 13 and best.breaks() == 0


def test_builds_in_two_processes_give_byte_equal_gds(project_copy):
    names = ["obc_buf_x2", "obc_clkbuf_x4", "obc_tie"]
    for seed in ("1", "2"):
        done = project_copy.run("cells", *names, seed=seed)
        assert done.returncode == 0, done.stderr
        for name in names:
            (project_copy.root / "build" / "gds" / f"{name}.gds").rename(project_copy.root / f"{name}.{seed}.gds")
    for name in names:
        assert filecmp.cmp(project_copy.root / f"{name}.1.gds", project_copy.root / f"{name}.2.gds", shallow=False), name


def test_each_central_cell_is_within_its_planned_sites(built, template, rules):
    import klayout.db as db
    for name, path in built.items():
        layout = db.Layout()
        layout.read(str(path))
        width = layout.cell(name).bbox_per_layer(layout.layer(*rules.layer("prBoundary"))).width()
        assert width <= template.planned_width(name), name
