import sys

import pytest

from conftest import ROOT
from obcell.exact import NoRouting, route_exact
from obcell.router import RouteError
from test_place_route import two_rows


def rows_of(graph, routes):
    return {net: [graph.resources[i].shapes[0][1][1] for i in sorted(used)] for net, used in routes.used.items()}


# EXACT ROUTER ON A SMALL GRAPH

@pytest.mark.parametrize("nets", [["A", "B"], ["B", "A"]])
def test_exact_router_gives_the_free_row_to_the_net_that_can_move_in_both_orders(rules, nets):
    graph = two_rows(rules)
    assert rows_of(graph, route_exact(graph, nets, rules)) == {"A": [-80], "B": [920]}


@pytest.mark.parametrize("upper, lower, row", [(1.0, 2.0, 920), (2.0, 1.0, -80)])
def test_exact_router_takes_the_cheaper_of_two_free_rows_in_both_orders(rules, upper, lower, row):
    graph = two_rows(rules)
    graph.resources[0].base, graph.resources[2].base = upper, lower
    assert rows_of(graph, route_exact(graph, ["A"], rules)) == {"A": [row]}


def test_exact_router_proves_no_routing_when_both_nets_need_the_one_row(rules):
    graph = two_rows(rules)
    graph.resources[2].allowed = ""
    with pytest.raises(NoRouting, match="proves that the graph holds no routing"):
        route_exact(graph, ["A", "B"], rules)


def test_exact_router_offers_its_routing_to_the_check_and_cuts_what_it_refuses(rules):
    graph = two_rows(rules)
    offered = []

    def check(used):
        offered.append({net: set(indices) for net, indices in used.items()})
        return {0} if len(offered) == 1 else set()

    routes = route_exact(graph, ["A"], rules, check=check)
    assert offered[0] == {"A": {0}} and routes.used == {"A": {2}} and routes.passes == 2


def test_a_refusal_that_leaves_nothing_is_not_a_proof(rules):
    graph = two_rows(rules)
    with pytest.raises(RouteError, match="no routing left once the finishing checks refused 2") as caught:
        route_exact(graph, ["A"], rules, check=lambda used: set(used["A"]))
    assert not isinstance(caught.value, NoRouting)


def test_exact_router_without_ortools_fails_by_name(rules, monkeypatch):
    for module in ("ortools", "ortools.sat", "ortools.sat.python", "ortools.sat.python.cp_model"):
        monkeypatch.setitem(sys.modules, module, None)
    with pytest.raises(RouteError, match="needs the ortools package"):
        route_exact(two_rows(rules), ["A", "B"], rules)


# THE LATCH, AGAINST PATHFINDER

@pytest.fixture(scope="module")
def latch(template):
    from obcell.build import spreads
    from obcell.columns import strip_starts
    from obcell.netlist import read_cdl
    from obcell.place import orders
    from obcell.shapes import Cell
    from test_place_route import LATCH_PORTS
    netlist = read_cdl(ROOT / "cells" / "obc_dlat_x1.cdl", "obc_dlat_x1", LATCH_PORTS)
    placement = orders(netlist, template)[0]
    width = template.planned_width("obc_dlat_x1")
    spread = spreads(template)[1]
    drawn = Cell("obc_dlat_x1", width)
    return placement, width, spread, strip_starts(drawn, template, placement), strip_starts(drawn, template, placement, spread)


def test_both_routers_route_the_latch_flush_right_with_its_strip_spread(template, latch):
    from obcell.build import attempt
    placement, width, spread, _, starts = latch
    pins = ["D", "CLK", "Q"]
    for exact in (None, 60.0):
        cell, _ = attempt("obc_dlat_x1", template, placement, max(starts), width, pins, spread=spread, exact=exact)
        assert cell.width == width


def test_exact_router_proves_the_unspread_centred_latch_unroutable_where_pathfinder_fails(template, latch):
    from obcell.build import attempt
    placement, width, _, starts, _ = latch
    pins = ["D", "CLK", "Q"]
    with pytest.raises(NoRouting):
        attempt("obc_dlat_x1", template, placement, starts[0], width, pins, exact=60.0)
    with pytest.raises(RouteError, match="still clash"):
        attempt("obc_dlat_x1", template, placement, starts[0], width, pins)


def test_a_work_limit_too_small_to_decide_is_neither_a_routing_nor_a_proof(template, latch):
    from obcell.build import attempt
    # The centred strip as drawn, which PathFinder's pass does not route, so the repair leaves it to the whole graph.
    placement, width, _, starts, _ = latch
    with pytest.raises(RouteError, match="within its work limit of 0.001") as caught:
        attempt("obc_dlat_x1", template, placement, starts[0], width, ["D", "CLK", "Q"], exact=0.001)
    assert not isinstance(caught.value, NoRouting)


# ROUTING PROOF REPORT

def test_proof_tries_the_drawings_of_the_build_in_its_order(template, latch):
    from obcell.netlist import read_cdl
    from obcell.proof import variants
    from test_place_route import LATCH_PORTS
    placement, width, spread, plain, spread_starts = latch
    netlist = read_cdl(ROOT / "cells" / "obc_dlat_x1.cdl", "obc_dlat_x1", LATCH_PORTS)
    found = variants(netlist, template, [placement], width // template.site)
    assert [(v.full, v.spread, v.start) for v in found] == [
        (full, value, start) for full in (True, False) for value, starts in ((0, plain), (spread, spread_starts))
        for start in starts]


def test_route_proof_refuses_garbled_sites_and_a_missing_netlist(tmp_path, monkeypatch):
    from obcell.cli import main
    monkeypatch.chdir(ROOT)
    cells = str(ROOT / "tests" / "cases" / "flipflop_cells.toml")
    out = str(tmp_path / "proof.md")
    assert main(["route-proof", "obc_dff_x1", "--cdl", "tests/cases/flipflop.cdl", "--cells", cells,
                 "--sites", "20,x", "--out", out]) == 1
    assert main(["route-proof", "obc_dff_x1", "--cdl", str(tmp_path / "none.cdl"), "--cells", cells,
                 "--sites", "20", "--out", out]) == 1
    assert main(["route-proof", "obc_nocell", "--cdl", "tests/cases/flipflop.cdl", "--cells", cells,
                 "--sites", "20", "--out", out]) == 1
    assert not (tmp_path / "proof.md").exists()


def test_the_report_counts_each_verdict_by_width_and_escapes_breaks(template, latch, tmp_path):
    from obcell.proof import Result, Variant, write_report
    placement = latch[0]
    results = [Result(Variant(12, 0, True, 0, 105), "routes", "", 2),
               Result(Variant(12, 0, False, 0, 105), "no routing", ""),
               Result(Variant(13, 0, True, 0, 105), "undecided", ""),
               Result(Variant(13, 0, True, 85, 105), "undecided", "")]
    path = tmp_path / "proof.md"
    write_report(path, "x.cdl", "obc_dlat_x1", template, [placement], results, "exact-coarse", 60.0, "obcell route-proof")
    text = path.read_text()
    assert "| 12 | 2 | 1 | 1 | 0 | 0 |" in text and "| 13 | 2 | 0 | 0 | 2 | 0 |" in text
    assert "| 12 | 0 | full | 0 | 105 | routes | 2 |" in text and "| 13 | 0 | full | 85 | 105 | undecided | - |" in text
    assert "\\|/\\|" in text and " |/| " not in text
    # The latch's strip: 10 sites, one break, and its one crossing, CLK and CLKB across the X column, without room
    assert "| 0 | 10 | 1 | 1 | 1 | CLKB/CLKB " in text
