import filecmp
import re
from dataclasses import replace

import pytest

from conftest import ROOT, ProjectCopy
from obcell import cli
from obcell.build import EXTRA_SITES, chosen, make_cell, router_options
from obcell.columns import strip_length
from obcell.draw import to_layout, write_gds
from obcell.drawings import DrawingError, placement_text, read_drawings, rebuilt, write_drawings
from obcell.exact import WORK
from obcell.grid import GridBuilder
from obcell.netlist import read_cdl
from obcell.place import Contact, orders
from obcell.proof import Result, Variant, choose
from obcell.router import RouteError

DRAWINGS = ROOT / "cells" / "drawings.toml"


@pytest.fixture(scope="module")
def drawings():
    return read_drawings(DRAWINGS)


def netlist_of(cells, name):
    return read_cdl(ROOT / "cells" / f"{name}.cdl", name, cells[name].ports)


# THE COMMITTED FILE

def test_every_cell_with_transistors_has_a_chosen_drawing(drawings, cells):
    holding = [name for name, info in cells.items() if netlist_of(cells, name).transistors and not info.is_tap]
    assert list(drawings) == holding


def test_the_committed_file_is_what_its_writer_writes(drawings, cells, tmp_path):
    path = tmp_path / "drawings.toml"
    write_drawings(path, drawings, list(cells))
    assert path.read_text() == DRAWINGS.read_text()
    again = read_drawings(path)
    assert again == drawings and [d.comment for d in again.values()] == [d.comment for d in drawings.values()]


# PLACEMENT STRINGS

def test_the_latchs_first_placement_round_trips(template, cells):
    netlist = netlist_of(cells, "obc_dlat_x1")
    placed = orders(netlist, template)[0]
    again = rebuilt(netlist, template, placement_text(placed))
    assert again == placed and again.key() == placed.key()
    flags = [column.contacted for column in placed.columns if isinstance(column, Contact)]
    assert [column.contacted for column in again.columns if isinstance(column, Contact)] == flags
    assert not all(flags)
    assert again.internal == placed.internal and placed.internal


NAND2 = "VSS/VDD MN1/MP1 N0/Y MN0/MP0 Y/VDD"


@pytest.mark.parametrize("text, message", [
    ("", "the chosen placement is empty"),
    ("VSS/VDD MN9/MP1 N0/Y MN0/MP0 Y/VDD", "names MN9, which the netlist's folded devices lack"),
    ("VSS/VDD MN1/MP1 N0/Y MN1/MP0 Y/VDD", "names MN1 twice"),
    ("VDD/VSS MP1/MN1 Y/N0 MN0/MP0 Y/VDD", "puts MP1 in the NMOS row"),
    ("VSS/VDD MN1/MP1 N0/Y MN0/MP0 Q/VDD", "MN0 joins Y and N0, but the chosen placement puts N0 and Q beside it"),
    ("VSS/VDD MN1/MP1 N0/Y", "leaves out MN0, MP0"),
    ("VSS/VDD MN1/MP1 N0/Y MN0/MP0", "ends on a gate or a break"),
    ("VSS/VDD MN1/MP1 N0/Y MN0/MP0 Y", "column 4 of the chosen placement, Y, is not two names joined by /"),
    ("VSS/VDD -/- N0/Y", "gate column 1 of the chosen placement holds no device"),
    ("| " + NAND2, "column 0 of the chosen placement is a break with no contact column before it"),
    (NAND2 + " | A/-", "contact column 6 of the chosen placement holds A in the NMOS row with no device beside it"),
])
def test_a_placement_that_no_longer_fits_the_netlist_is_named(template, cells, text, message):
    netlist = netlist_of(cells, "obc_nand2_x1")
    assert rebuilt(netlist, template, NAND2).key() == orders(netlist, template)[0].key()
    with pytest.raises(DrawingError, match=f"^obc_nand2_x1: .*{re.escape(message)}"):
        rebuilt(netlist, template, text)


# THE CHOSEN DRAWING IN THE BUILD

def test_the_chosen_drawing_is_one_attempt_without_the_placer(template, cells, drawings, monkeypatch):
    import obcell.build
    calls = []
    attempt = obcell.build.attempt

    def counted(*arguments, **options):
        calls.append((arguments, options))
        return attempt(*arguments, **options)

    def no_search(*arguments):
        raise AssertionError("the placer ran")

    monkeypatch.setattr(obcell.build, "attempt", counted)
    monkeypatch.setattr(obcell.build, "orders", no_search)
    entry = drawings["obc_nand2_x1"]
    netlist = netlist_of(cells, "obc_nand2_x1")
    cell = make_cell(netlist, cells["obc_nand2_x1"], template, entry)
    assert cell.origin == " from its chosen drawing" and cell.width == entry.sites * template.site
    assert len(calls) == 1
    arguments, options = calls[0]
    assert arguments[2] == rebuilt(netlist, template, entry.placement)
    assert (arguments[3], arguments[4], arguments[7], arguments[8]) == (entry.start, cell.width, True, entry.spread)
    assert options == {}


@pytest.mark.parametrize("name", ["obc_inv_x1", "obc_nand2_x1"])
def test_the_chosen_drawing_gives_the_searchs_gds(template, rules, cells, drawings, name, tmp_path):
    netlist, info = netlist_of(cells, name), cells[name]
    searched, drawn = tmp_path / "searched.gds", tmp_path / "drawn.gds"
    write_gds(to_layout(make_cell(netlist, info, template), rules), searched)
    write_gds(to_layout(make_cell(netlist, info, template, drawings[name]), rules), drawn)
    assert filecmp.cmp(searched, drawn, shallow=False)


def test_each_limit_of_a_chosen_drawing_just_past_it_no_longer_fits(template, cells, drawings):
    entry = drawings["obc_inv_x1"]
    netlist, info = netlist_of(cells, "obc_inv_x1"), cells["obc_inv_x1"]
    planned = template.planned[entry.cell]
    width = entry.sites * template.site
    high = width - template.margin - strip_length(template, rebuilt(netlist, template, entry.placement))
    high -= high % template.grid
    past = [(dict(sites=planned - 1), "lie outside the 3 to 7 sites"),
            (dict(sites=planned + EXTRA_SITES + 1), "lie outside the 3 to 7 sites"),
            (dict(start=template.margin - template.grid), "past a side margin"),
            (dict(start=high + template.grid), "past a side margin"),
            (dict(start=entry.start + 1), "off the 5 nm grid"),
            (dict(spread=85), "spread of 85 nm is not one that the build draws")]
    for change, message in past:
        with pytest.raises(DrawingError, match=message):
            chosen(netlist, info, template, replace(entry, **change))
    for change in (dict(sites=planned + EXTRA_SITES), dict(start=template.margin), dict(start=high)):
        try:
            chosen(netlist, info, template, replace(entry, **change))
        except RouteError:
            pass


@pytest.mark.parametrize("change, verb, reason", [
    (dict(placement="VSS/VDD MN9/MP0 Y/Y"), "fits", "the chosen placement names MN9, which the netlist's folded "
                                                    "devices lack"),
    (dict(start=10000), "fits", "the chosen start of 10000 nm puts the diffusion strip of "),
    (dict(placement="Y/VDD MN0/MP0 VSS/Y", start=315), "routes", ""),
])
def test_a_chosen_drawing_that_no_longer_fits_or_routes_falls_back_to_the_search(template, cells, drawings, change,
                                                                                   verb, reason):
    said = []
    cell = make_cell(netlist_of(cells, "obc_inv_x1"), cells["obc_inv_x1"], template,
                     replace(drawings["obc_inv_x1"], **change), say=said.append)
    assert len(said) == 1 and said[0].startswith(f"obc_inv_x1: its chosen drawing in {DRAWINGS} no longer {verb} "
                                                 f"({reason}")
    assert said[0].endswith("); searching")
    assert cell.origin.startswith(", placed after ") and cell.width == 3 * template.site


def without(text, cell):
    return re.sub(rf"# Written by `obcell route-proof {cell} .*?\n\n", "", text, flags=re.DOTALL)


def test_cells_names_each_way_a_cell_was_drawn_and_two_builds_are_byte_equal(tmp_path):
    names = ["obc_inv_x1", "obc_nand2_x1"]
    project = ProjectCopy(tmp_path / "project")
    path = project.root / "cells" / "drawings.toml"
    built = {}
    for run, seed in (("first", "1"), ("second", "2"), ("searched", "1")):
        if run == "searched":
            path.write_text(without(path.read_text(), "obc_nand2_x1").replace("start = 105\n", "start = 10000\n", 1))
        done = project.run("cells", *names, seed=seed)
        assert done.returncode == 0, done.stderr
        built[run] = done.stdout.splitlines()
        for name in names:
            (project.root / "build" / "gds" / f"{name}.gds").rename(project.root / f"{name}.{run}.gds")
    for name in names:
        for run in ("second", "searched"):
            assert filecmp.cmp(project.root / f"{name}.first.gds", project.root / f"{name}.{run}.gds", shallow=False)
    assert re.fullmatch(r"obcell: drew obc_inv_x1 in 3 sites from its chosen drawing, [0-9.]+ s", built["first"][0])
    assert re.fullmatch(r"obcell: drew obc_nand2_x1 in 4 sites from its chosen drawing, [0-9.]+ s", built["first"][1])
    lines = built["searched"]
    assert lines[0] == ("obcell: obc_inv_x1: its chosen drawing in cells/drawings.toml no longer fits (the chosen "
                        "start of 10000 nm puts the diffusion strip of 810 nm past a side margin; in 1440 nm it "
                        "starts from 105 to 525 nm); searching")
    assert re.fullmatch(r"obcell: drew obc_inv_x1 in 3 sites, placed after \d+ candidates, [0-9.]+ s", lines[1])
    assert lines[2] == "obcell: obc_nand2_x1 has no chosen drawing in cells/drawings.toml; searching"
    assert re.fullmatch(r"obcell: drew obc_nand2_x1 in 4 sites, placed after \d+ candidates, [0-9.]+ s", lines[3])


# A MISSING OR GARBLED FILE

@pytest.mark.parametrize("pattern, replacement, message", [
    (None, None, "cells/drawings.toml: no such file"),
    (r"sites = 3\n", "sites = 3\nsites = 4\n", "cells/drawings.toml: not valid TOML"),
    (r"start = 105\n", "", "cells/drawings.toml: obc_inv_x1 has no start"),
    (r'router = "pathfinder"', 'router = "maze"', "cells/drawings.toml: obc_inv_x1.router 'maze' is not a router; "
                                                  "the routers are pathfinder and exact"),
    (r"spread = 0", 'spread = "0"', "cells/drawings.toml: obc_inv_x1.spread must be a whole number"),
    (r'stacks = "full"', 'stacks = "tall"', "cells/drawings.toml: obc_inv_x1.stacks 'tall' is neither full nor short"),
    (r"router = ", "route = 1\nrouter = ", "cells/drawings.toml: obc_inv_x1.route is not a key of a drawing"),
    (r"# Written by `obcell route-proof obc_inv_x1 .*\n", "", "cells/drawings.toml: obc_inv_x1 has no comment line"),
])
def test_a_missing_or_garbled_drawings_file_stops_cells_before_any_cell_is_drawn(project_copy, monkeypatch, capsys,
                                                                                 pattern, replacement, message):
    path = project_copy.root / "cells" / "drawings.toml"
    if pattern is None:
        path.unlink()
    else:
        path.write_text(re.sub(pattern, replacement, path.read_text(), count=1))
    monkeypatch.chdir(project_copy.root)
    assert cli.main(["cells", "obc_tap", "obc_inv_x1"]) == 1
    out, err = capsys.readouterr()
    assert "drew" not in out
    assert len(err.splitlines()) == 1 and err.startswith(f"obcell: {message}"), err


# ROUTERS

def test_router_names_give_attempts_arguments():
    assert router_options("pathfinder") == {}
    assert router_options("exact") == {"exact": WORK, "builder": GridBuilder}
    with pytest.raises(RouteError, match="no router 'maze'; the routers are pathfinder and exact"):
        router_options("maze")


# CHOICE

def routing(sites, placement, full, spread, start, doubled):
    return Result(Variant(sites, placement, full, spread, start), "routes", "", doubled)


@pytest.mark.parametrize("candidates, picked", [
    ([routing(13, 0, True, 0, 105, 2), routing(12, 1, False, 85, 300, 0)], Variant(12, 1, False, 85, 300)),
    ([routing(12, 0, True, 0, 105, 1), routing(12, 0, True, 0, 300, 2)], Variant(12, 0, True, 0, 300)),
    ([routing(12, 1, True, 0, 105, 0), routing(12, 0, False, 0, 105, 2)], Variant(12, 1, True, 0, 105)),
    ([routing(12, 0, True, 85, 105, 2), routing(12, 3, True, 0, 105, 0)], Variant(12, 3, True, 0, 105)),
])
def test_choice_takes_the_narrowest_width_the_first_drawing_and_its_best_start_in_both_orders(candidates, picked):
    failing = Result(Variant(11, 0, True, 0, 105), "undecided", "PathFinder gave up")
    for order in (candidates, candidates[::-1]):
        assert choose([failing, *order], 3) == picked


def test_choice_takes_the_earlier_start_on_a_tie_and_stops_where_all_pins_land_twice():
    starts = [routing(12, 0, True, 0, start, doubled) for start, doubled in ((300, 1), (105, 1))]
    assert choose(starts, 3).start == 300
    starts = [routing(12, 0, True, 0, start, doubled) for start, doubled in ((300, 2), (105, 3))]
    assert choose(starts, 2).start == 300 and choose(starts, 3).start == 105


def test_choice_of_nothing_routing_is_none():
    assert choose([Result(Variant(12, 0, True, 0, 105), "no routing", "")], 3) is None


# ROUTE-PROOF --CHOOSE

def proof_arguments(path, *more):
    return ["route-proof", "obc_inv_x1", "--cdl", "cells/obc_inv_x1.cdl", "--sites", "3", "--router", "pathfinder",
            "--workers", "1", "--drawings", str(path), *more]


def test_choose_writes_its_entry_in_the_cells_order_and_keeps_the_others(drawings, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "drawings.toml"
    others = {"obc_nand2_x1": drawings["obc_nand2_x1"],
              "obc_dff_x1": replace(drawings["obc_nand2_x1"], cell="obc_dff_x1", comment="# Planted by the test.")}
    write_drawings(path, others, [])
    assert cli.main(proof_arguments(path, "--choose")) == 0
    written = read_drawings(path)
    assert list(written) == ["obc_inv_x1", "obc_nand2_x1", "obc_dff_x1"]
    assert written["obc_inv_x1"] == drawings["obc_inv_x1"]
    assert written["obc_inv_x1"].comment == ("# Written by `obcell route-proof obc_inv_x1 --cdl cells/obc_inv_x1.cdl "
                                             "--cells cells/cells.toml --sites 3 --router pathfinder --choose "
                                             f"--drawings {path}`.")
    for name, entry in others.items():
        assert written[name] == entry and written[name].comment == entry.comment
    assert capsys.readouterr().out.endswith(f"obcell: wrote obc_inv_x1's chosen drawing to {path}: 3 sites, full "
                                            "stacks, a spread of 0 nm, the strip from 105 nm\n")


def test_choose_with_nothing_routing_fails_by_name_and_writes_nothing(drawings, tmp_path, monkeypatch, capsys):
    import obcell.proof
    monkeypatch.chdir(ROOT)

    def fails(name, *arguments, **options):
        raise RouteError(f"{name}: a failure planted by the test")

    monkeypatch.setattr(obcell.proof, "attempt", fails)
    path, report = tmp_path / "drawings.toml", tmp_path / "proof.md"
    write_drawings(path, {"obc_nand2_x1": drawings["obc_nand2_x1"]}, [])
    before = path.read_text()
    assert cli.main(proof_arguments(path, "--choose", "--out", str(report))) == 1
    assert capsys.readouterr().err == ("obcell: obc_inv_x1: no drawing routes at 3 sites with pathfinder, so there is "
                                       "none to choose; nothing written\n")
    assert path.read_text() == before and not report.exists()


def test_pathfinder_leaves_what_it_does_not_route_undecided_and_says_that_it_ran(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "proof.md"
    assert cli.main(proof_arguments(tmp_path / "drawings.toml", "--out", str(report))) == 0
    text = report.read_text()
    assert text.split("\n\n")[2].startswith("PathFinder (obcell/router.py), the build's router, routes each drawing")
    assert "| undecided | - |" in text and "| no routing | - |" not in text and "| routes | 2 |" in text
    assert not (tmp_path / "drawings.toml").exists()


@pytest.mark.parametrize("more, message", [
    ([], "route-proof needs --out, --choose or both"),
    (["--choose", "--router", "exact-coarse"], "--choose needs a router that the build draws with, pathfinder or exact"),
])
def test_route_proof_without_an_output_or_choosing_with_the_coarse_router_fails_by_name(tmp_path, monkeypatch,
                                                                                         capsys, more, message):
    monkeypatch.chdir(ROOT)
    assert cli.main(proof_arguments(tmp_path / "drawings.toml", *more)) == 1
    assert capsys.readouterr().err.startswith(f"obcell: {message}")
    assert not (tmp_path / "drawings.toml").exists()


def test_route_proof_says_each_verdict_once_and_two_workers_write_one_workers_report(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    reports = []
    for workers in ("1", "2"):
        report = tmp_path / f"proof_{workers}.md"
        arguments = proof_arguments(tmp_path / "drawings.toml", "--out", str(report))
        arguments[arguments.index("--workers") + 1] = workers
        assert cli.main(arguments) == 0
        lines = [line for line in capsys.readouterr().out.splitlines() if re.match(r"obcell: \d+/\d+: ", line)]
        total = int(lines[0].split("/")[1].split(":")[0])
        assert sorted(int(line.split()[1].split("/")[0]) for line in lines) == list(range(1, total + 1))
        assert all(re.search(r": 3 sites, placement \d, (full|short), spread \d+, start \d+: (routes|undecided) "
                             r"in \d+ s$", line) for line in lines)
        reports.append(report.read_text().replace(str(report), "REPORT"))
    assert reports[0] == reports[1]


def test_route_proof_on_some_placements_tries_only_theirs_and_names_them(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "proof.md"
    assert cli.main(proof_arguments(tmp_path / "drawings.toml", "--out", str(report), "--placements", "2,0")) == 0
    text = report.read_text()
    assert "--placements 0,2 --out" in text
    tried = {int(line.split("|")[2]) for line in text.splitlines() if line.startswith("| 3 | ") and "sites" not in line
             and line.count("|") == 8}
    assert tried == {0, 2}


@pytest.mark.parametrize("more, message", [
    (["--placements", "9"], "no placement 9 of obc_inv_x1: the placer gives"),
    (["--placements", "0,x"], "--placements '0,x' is not a list of placement numbers"),
    (["--placements", "0", "--choose"], "--choose takes the build's whole search and no --placements"),
])
def test_route_proof_refuses_placements_it_cannot_take_by_name(tmp_path, monkeypatch, capsys, more, message):
    monkeypatch.chdir(ROOT)
    assert cli.main(proof_arguments(tmp_path / "drawings.toml", "--out", str(tmp_path / "proof.md"), *more)) == 1
    assert capsys.readouterr().err.startswith(f"obcell: {message}")
    assert not (tmp_path / "proof.md").exists() and not (tmp_path / "drawings.toml").exists()
