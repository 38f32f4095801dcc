import dataclasses
import os
import shutil
import subprocess
from concurrent.futures import Future

import pytest

from conftest import ROOT, ProjectCopy, one_line_error
from obcell.build import check_netlist, make_cell
from obcell.charz import progress
from obcell.charz.corners import read_corners
from obcell.cli import check_corner, views
from obcell.errors import ObcellError
from obcell.kit import stdcell_liberty
from obcell.netlist import NetlistError, Netlist, Transistor, read_cdl, read_cells
from obcell.place import PlaceError, folded
from obcell.template import Template, TemplateError

CASES = ROOT / "tests" / "cases"


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


def built(root):
    """Files that a command wrote under build/, the copied rule table apart."""
    return sorted(str(path.relative_to(root)) for path in (root / "build").rglob("*")
                  if path.is_file() and path.parent.name != "rules")


def inverter(cells, nmos_width):
    netlist = read_cdl(ROOT / "cells" / "obc_inv_x1.cdl", "obc_inv_x1", cells["obc_inv_x1"].ports)
    devices = [dataclasses.replace(d, width=nmos_width) if d.kind == "n" else d for d in netlist.transistors]
    return dataclasses.replace(netlist, transistors=devices)


# ROW HEIGHT

def test_nine_tracks_are_refused_before_any_drawing(project_copy):
    edit(project_copy.root / "template" / "obcell.toml", "tracks = 8", "tracks = 9")
    one_line_error(project_copy.run("cells", "obc_tap"), "row.tracks = 9, but the row may hold at most 8 tracks")
    assert built(project_copy.root) == []


def test_eight_tracks_make_the_planned_row(template):
    assert template.height == 8 * 420


def test_finger_limits_that_leave_no_room_name_the_chosen_numbers(project_copy):
    edit(project_copy.root / "template" / "obcell.toml", "nmos_finger_max = 0.62", "nmos_finger_max = 5.0")
    one_line_error(project_copy.run("cells", "obc_tap"),
                   "row.tracks = 8 of 0.42 um, devices.nmos_finger_max = 5 um and devices.pmos_finger_max = 1 um "
                   "do not fit: the NWell bottom would have to lie above 5.79 um and below 1.57 um")
    assert built(project_copy.root) == []


@pytest.mark.parametrize("key, value, fails", [("nmos_finger_max", "0.295", True), ("nmos_finger_max", "0.30", False),
                                               ("pmos_finger_max", "0.295", True), ("pmos_finger_max", "0.30", False)])
def test_a_finger_limit_under_one_contact_is_refused(rules, tmp_path, key, value, fails):
    path = tmp_path / "obcell.toml"
    shutil.copyfile(ROOT / "template" / "obcell.toml", path)
    edit(path, {"nmos_finger_max": "nmos_finger_max = 0.62", "pmos_finger_max": "pmos_finger_max = 1.00"}[key],
         f"{key} = {value}")
    if fails:
        with pytest.raises(TemplateError, match=f"devices.{key} = 0.295 um is under 0.3 um"):
            Template.load(path, rules)
    else:
        assert Template.load(path, rules).finger_min == 300


# DEVICE WIDTHS

def test_a_device_under_act_a_is_named_before_any_drawing(project_copy):
    edit(project_copy.root / "cells" / "obc_inv_x1.cdl", "sg13_lv_nmos w=0.62u", "sg13_lv_nmos w=0.10u")
    done = project_copy.run("cells")
    one_line_error(done, "cells/obc_inv_x1.cdl:3: MN0 has w = 0.1 um, under the kit's Act.a of 0.15 um")
    assert "drew" not in done.stdout
    assert built(project_copy.root) == []


@pytest.mark.parametrize("width, message", [(145, "MN0 has w = 0.145 um, under the kit's Act.a of 0.15 um"),
                                            (295, "MN0 has w = 0.295 um; obcell draws diffusion straight, so a device "
                                                  "needs 0.3 um for one contact")])
def test_a_device_just_under_each_width_limit_is_named(cells, template, width, message):
    with pytest.raises(NetlistError, match=message):
        check_netlist(inverter(cells, width), cells["obc_inv_x1"], template)


def test_a_device_of_exactly_act_a_is_drawn(cells, template):
    assert make_cell(inverter(cells, 150), cells["obc_inv_x1"], template).width == 3 * template.site


def test_a_device_of_exactly_one_contact_is_drawn(cells, template):
    assert make_cell(inverter(cells, 300), cells["obc_inv_x1"], template).width == 3 * template.site


# FOLDING

def test_a_finger_limit_that_folds_a_partner_under_one_contact_is_named(project_copy):
    edit(project_copy.root / "template" / "obcell.toml", "pmos_finger_max = 1.00", "pmos_finger_max = 0.96")
    done = project_copy.run("cells", "obc_clkbuf_x4")
    one_line_error(done, "obc_clkbuf_x4: devices.pmos_finger_max = 0.96 um folds MP2_0 of 1 um into 2 fingers, and "
                         "MN2_0 of 0.57 um folds alike into fingers of 0.285 um, under the 0.3 um that holds a contact")
    assert built(project_copy.root) == []


def device(name, kind, width):
    supply = "VSS" if kind == "n" else "VDD"
    return Transistor(name, kind, "Y", "A", supply, supply, width, 130)


@pytest.mark.parametrize("nmos, pmos, message", [
    (590, 2000, "devices.pmos_finger_max = 1 um folds MP of 2 um into 2 fingers, and MN of 0.59 um folds alike "
                "into fingers of 0.295 um"),
    (1240, 590, "devices.nmos_finger_max = 0.62 um folds MN of 1.24 um into 2 fingers, and MP of 0.59 um folds "
                "alike into fingers of 0.295 um"),
])
def test_the_limit_that_set_the_finger_count_is_named_in_both_orders(nmos, pmos, message):
    netlist = Netlist("x", ["A", "Y"], [device("MN", "n", nmos), device("MP", "p", pmos)])
    with pytest.raises(PlaceError, match=message):
        folded(netlist, 620, 1000, 5, 300)


# CHARACTERISATION WORKERS

@pytest.mark.parametrize("workers", ["-1", "0"])
def test_fewer_than_one_worker_is_refused(project_copy, workers):
    one_line_error(project_copy.run("charz", "--workers", workers, "obc_inv_x1"),
                   f"--workers {workers}: at least one ngspice process must run")
    assert built(project_copy.root) == []


def test_one_worker_characterises_and_counts_its_runs(project_copy):
    extracted = project_copy.root / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copyfile(ROOT / "build" / "extracted" / "obc_inv_x1.spice", extracted / "obc_inv_x1.spice")
    done = project_copy.run("charz", "--workers", "1", "--corner", "typ_1p20V_25C", "obc_inv_x1")
    assert done.returncode == 0, done.stderr
    counts = [line for line in done.stdout.splitlines() if line.startswith("obcell: typ_1p20V_25C, ")]
    assert counts and counts[-1].endswith(" runs")
    done_runs, total = counts[-1].split(", ")[1].split(" of ")
    assert done_runs == total.split()[0]
    assert (project_copy.root / "build" / "charz" / "typ_1p20V_25C.json").is_file()


def finished(value=None, problem=None):
    future = Future()
    if problem:
        future.set_exception(problem)
    else:
        future.set_result(value)
    return future


def test_progress_counts_each_corner_by_tenths(capsys):
    corners = ["typ"] * 20 + ["slow"] * 3
    progress([finished() for _ in corners], corners)
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if "typ" in line] == [f"obcell: typ, {n} of 20 runs" for n in range(2, 21, 2)]
    assert [line for line in lines if "slow" in line] == [f"obcell: slow, {n} of 3 runs" for n in (1, 2, 3)]


def test_progress_stops_at_a_failed_run():
    with pytest.raises(ObcellError, match="planted"):
        progress([finished(), finished(problem=ObcellError("planted"))], ["typ", "typ"])


# CELL KINDS

@pytest.mark.parametrize("kind", ['kind = "flip-flop"\nff = { clocked_on = "A", next_state = "A" }',
                                  'kind = "latch"\nlatch = { enable = "A", data_in = "A" }'])
def test_a_sequential_kind_on_an_inverter_is_refused_before_any_drawing(project_copy, kind):
    edit(project_copy.root / "cells" / "cells.toml", '[obc_inv_x1]\nkind = "combinational"', f"[obc_inv_x1]\n{kind}")
    done = project_copy.run("cells", "obc_inv_x1")
    one_line_error(done, f"obc_inv_x1 is of kind {kind.split(chr(34))[1]} in cells.toml, but no stage of its netlist "
                         "feeds back to its own input")
    assert built(project_copy.root) == []


def test_the_latch_netlist_as_combinational_is_refused(cells):
    info = dataclasses.replace(cells["obc_dlat_x1"], kind="combinational", latch=None)
    netlist = read_cdl(ROOT / "cells" / "obc_dlat_x1.cdl", "obc_dlat_x1", info.ports)
    with pytest.raises(NetlistError, match="obc_dlat_x1 is of kind combinational in cells.toml, but its netlist holds "
                                           "a storage loop through X, XF"):
        netlist.check_kind(info)


def test_storage_loops_of_the_library_and_a_pass_gate_mux(cells):
    def loop(path, name, inputs):
        return read_cdl(path, name).storage_loop(inputs)

    assert loop(ROOT / "cells" / "obc_dlat_x1.cdl", "obc_dlat_x1", ["D", "CLK"]) == ["X", "XF"]
    assert loop(ROOT / "cells" / "obc_tie.cdl", "obc_tie", []) == ["HI", "LO"]
    for name, info in cells.items():
        if info.kind == "combinational":
            assert loop(ROOT / "cells" / f"{name}.cdl", name, [p for p, d in info.pins.items() if d == "input"]) == []
    # Inputs passed through transmission gates join no stage, so the mux is not a loop.
    assert loop(CASES / "mux2_pass.cdl", "obc_mux2_pass", ["A", "B", "S"]) == []


def test_a_flip_flop_needs_its_ff_table(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[obc_x]\nkind = "flip-flop"\nkit = "sg13g2_dfrbpq_1"\npins = { D = "input", CLK = "input", '
                    'Q = "output" }\nfunctions = { Q = "IQ" }\n')
    with pytest.raises(NetlistError, match="cell obc_x of kind flip-flop lacks an ff table"):
        read_cells(path)
    edit(path, "functions", 'ff = { clocked_on = "CLK", next_state = "D" }\nfunctions')
    assert read_cells(path)["obc_x"].ff == {"clocked_on": "CLK", "next_state": "D"}


# CELL LIST

def test_a_cell_without_a_netlist_is_named_before_any_drawing(project_copy):
    with open(project_copy.root / "cells" / "cells.toml", "a") as out:
        out.write('\n[obc_new_x1]\nkind = "combinational"\nkit = "sg13g2_inv_1"\ndrive = 1\n'
                  'pins = { A = "input", Y = "output" }\nfunctions = { Y = "!A" }\n')
    done = project_copy.run("cells")
    one_line_error(done, "cannot read cells/obc_new_x1.cdl")
    assert "drew" not in done.stdout
    assert built(project_copy.root) == []


def test_a_key_that_is_not_a_table_is_named(project_copy):
    path = project_copy.root / "cells" / "cells.toml"
    path.write_text("version = 1\n" + path.read_text())
    one_line_error(project_copy.run("cells"), "cells/cells.toml: version = 1 is not a cell; each cell is a table "
                                              "[version]")


def make_copy(root):
    copy = ProjectCopy(root, sources=True)
    for name in ("Makefile", "requirements.txt", "signoff/obcell.toml"):
        shutil.copyfile(ROOT / name, root / name)
    return copy


def make(copy, target):
    # A make that runs pytest passes its flags down, and a sub-make would then name its folder.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run(["make", "-n", target], cwd=copy.root, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_make_names_a_garbled_cell_list_in_one_line(tmp_path):
    copy = make_copy(tmp_path / "project")
    with open(copy.root / "cells" / "cells.toml", "a") as out:
        out.write("[obc_x\n")
    done = make(copy, "rules")
    said = (done.stdout + done.stderr).strip().splitlines()
    assert done.returncode != 0
    assert len(said) == 1 and "obcell: cells/cells.toml is garbled" in said[0], said


def test_make_reads_the_cell_list(tmp_path):
    copy = make_copy(tmp_path / "project")
    done = make(copy, "build/extracted/kit.stamp")
    assert done.returncode == 0, done.stderr
    assert "signoff extract signoff/obcell.toml sg13g2_buf_2 " in done.stdout


# VIEWS

def test_views_copy_nothing_while_one_view_is_missing(project_copy, monkeypatch):
    root = project_copy.root
    monkeypatch.chdir(root)
    pairs = views(read_cells(root / "cells" / "cells.toml"), read_corners(root / "signoff" / "obcell.limits.toml"))
    for built_path, _ in pairs:
        built_path.parent.mkdir(parents=True, exist_ok=True)
        built_path.write_text(f"built {built_path.name}\n")
    missing = root / "build" / "lef" / "obc_inv_x1.lef"
    missing.unlink()
    one_line_error(project_copy.run("views"), "not built: build/lef/obc_inv_x1.lef; run make first, nothing was copied")
    assert not any(committed.exists() for _, committed in pairs if committed.parts[0] != "signoff")
    assert "built" not in (root / "signoff" / "obcell.limits.toml").read_text()

    missing.write_text("built obc_inv_x1.lef\n")
    done = project_copy.run("views")
    assert done.returncode == 0, done.stderr
    assert all(committed.read_text() == f"built {committed.name}\n" for _, committed in pairs)


# AREA REPORT

def test_area_refuses_the_kits_slow_liberty(project_copy):
    slow = stdcell_liberty("slow_1p08V_125C")
    one_line_error(project_copy.run("area", "--kit-liberty", str(slow)),
                   f"{slow} is at 1.08 V and 125 C, but the area report compares at the typical corner typ_1p20V_25C")
    assert built(project_copy.root) == []


def test_the_kits_typical_liberty_is_at_the_typical_corner():
    corner = next(c for c in read_corners(ROOT / "signoff" / "obcell.limits.toml") if c.process == "tt")
    check_corner(stdcell_liberty(corner.name), corner)
    with pytest.raises(ObcellError, match="gives no nom_voltage or no nom_temperature"):
        check_corner(CASES / "liberty_kit.lib", corner)


# BLOCK REPORT

def test_block_report_without_a_routed_block_names_it(project_copy):
    one_line_error(project_copy.run("block-report"), "no routed block build/block/central/results/ihp-sg13g2/"
                                                      "central/base/6_final.odb; `make block` routes it")


def test_a_failed_report_script_gives_openroads_reason(tmp_path):
    from obcell.block import BlockError, run_report
    with pytest.raises(BlockError, match=r"\[ERROR ORD-0007\] .*6_final.odb does not exist"):
        run_report(tmp_path, ROOT / "lib" / "obcell_typ_1p20V_25C.lib", ROOT / "block" / "central" / "central.sdc",
                   script=str(ROOT / "block" / "central" / "report.tcl"))


# LEF

@pytest.fixture
def drawn_tap(project_copy):
    folder = project_copy.root / "build" / "gds"
    folder.mkdir(parents=True)
    shutil.copyfile(ROOT / "build" / "gds" / "obc_tap.gds", folder / "obc_tap.gds")
    return project_copy


def test_lef_refuses_a_template_of_another_row_height(drawn_tap):
    template = drawn_tap.root / "template" / "obcell.toml"
    for old, new in (("tracks = 8", "tracks = 7"), ("nmos_finger_max = 0.62", "nmos_finger_max = 0.42"),
                     ("pmos_finger_max = 1.00", "pmos_finger_max = 0.60")):
        edit(template, old, new)
    one_line_error(drawn_tap.run("lef", "obc_tap"), "build/gds/obc_tap.gds is 3.36 um high, but the template's row is "
                                                    "2.94 um")
    assert built(drawn_tap.root) == ["build/gds/obc_tap.gds"]


def test_lef_of_the_template_the_cells_were_drawn_with(drawn_tap):
    done = drawn_tap.run("lef", "obc_tap")
    assert done.returncode == 0, done.stderr
    assert "SIZE 0.48 BY 3.36 ;" in (drawn_tap.root / "build" / "lef" / "obc_tap.lef").read_text()
