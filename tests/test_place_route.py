import pytest

from obcell.netlist import Netlist, Transistor
from obcell.place import PlaceError, fold, folded, orders


def device(name, kind, width, gate="A"):
    return Transistor(name, kind, "Y", gate, "VSS" if kind == "n" else "VDD", "VSS" if kind == "n" else "VDD", width, 130)


# FOLDING

@pytest.mark.parametrize("width, fingers", [(620, [620]), (625, [315, 310]), (1240, [620, 620]), (1245, [415, 415, 415])])
def test_fold_at_and_just_past_the_finger_limit(width, fingers):
    parts = folded(Netlist("x", ["A", "Y"], [device("MN", "n", width), device("MP", "p", 900)]), 620, 1000, 5, 300)
    nmos = [d.width for d in parts if d.kind == "n"]
    assert sorted(nmos, reverse=True) == sorted(fingers, reverse=True)
    assert sum(nmos) == width
    assert len([d for d in parts if d.kind == "p"]) == len(nmos)


def test_nmos_and_pmos_of_one_gate_fold_alike_in_both_orders():
    wide_p = folded(Netlist("x", ["A", "Y"], [device("MN", "n", 600), device("MP", "p", 2000)]), 620, 1000, 5, 300)
    wide_n = folded(Netlist("x", ["A", "Y"], [device("MN", "n", 1240), device("MP", "p", 600)]), 620, 1000, 5, 300)
    assert sorted(d.width for d in wide_p if d.kind == "n") == [300, 300]
    assert sorted(d.width for d in wide_n if d.kind == "p") == [300, 300]


def test_a_width_off_the_grid_does_not_fold():
    with pytest.raises(PlaceError, match="does not fold"):
        fold(device("MN", "n", 1241), 2, 5)


def test_folded_inverter_shares_diffusion(template):
    netlist = Netlist("obc_inv_x8", ["A", "Y", "VDD", "VSS"], [device("MN", "n", 4960), device("MP", "p", 8000)])
    best = orders(netlist, template)[0]
    assert len(best.gates()) == 8 and len(best.columns) == 17


# PATHFINDER ON A SMALL GRAPH

def two_rows(rules):
    """Nets A and B, each from a terminal on the left to one on the right, over an upper and a lower Metal1 row.
    B's lower row is barred to it, so only A can move."""
    from obcell.router import Graph, conflicts
    graph = Graph()
    for net, left, right in (("A", 0, 2000), ("B", 0, 2000)):
        graph.terminals[net] = [("strip", f"{net}0"), ("strip", f"{net}1")]
    for row, y in (("upper", 1000), ("lower", 0)):
        for net in ("A", "B"):
            if net == "B" and row == "lower":
                continue
            index = graph.resource([("Metal1", (0, y - 80, 2000, y + 80))], 1.0 if row == "upper" else 2.0, net)
            graph.join(("strip", f"{net}0"), ("strip", f"{net}1"), index, net)
    graph.conflicts, graph.notches = conflicts(graph.resources, rules)
    return graph


@pytest.mark.parametrize("nets", [["A", "B"], ["B", "A"]])
def test_pathfinder_moves_the_net_with_a_free_row_in_both_orders(rules, nets):
    from obcell.router import route
    graph = two_rows(rules)
    routes = route(graph, nets, passes=4)
    rows = {net: [graph.resources[i].shapes[0][1][1] for i in sorted(used)] for net, used in routes.used.items()}
    assert rows == {"A": [-80], "B": [920]}


def test_pathfinder_that_cannot_settle_names_the_nets_and_the_count(rules):
    from obcell.router import RouteError, route
    graph = two_rows(rules)
    # bar A's lower row as well (the third resource): both nets now want the one upper row
    graph.resources[2].allowed = ""
    with pytest.raises(RouteError, match=r"nets A, B still clash after 3 passes \(2 clashing resources\)"):
        route(graph, ["A", "B"], passes=3)


def test_pathfinder_offers_a_settled_pass_to_the_check_and_avoids_what_it_returns(rules):
    from obcell.router import route
    graph = two_rows(rules)
    offered = []

    def check(used):
        offered.append({net: set(indices) for net, indices in used.items()})
        # the first settled pass puts A on the lower row; refuse it once
        return {2} if len(offered) == 1 else set()

    route(graph, ["A", "B"], passes=8, check=check)
    assert len(offered) >= 2


# CELLS

def metal_of(cell, net):
    from obcell.template import region
    return region(cell.boxes("Metal1", net))


def test_a_net_with_terminals_in_three_columns_routes_as_one_tree(template, cells):
    from conftest import ROOT
    from obcell.build import make_cell
    from obcell.netlist import read_cdl
    info = cells["obc_inv_x8"]
    cell = make_cell(read_cdl(ROOT / "cells" / "obc_inv_x8.cdl", "obc_inv_x8", info.ports), info, template)
    contacts = [box for box in cell.boxes("Cont", "Y")]
    assert len({box[0] for box in contacts}) >= 3
    assert not list(cell.boxes("Metal2", "Y"))
    assert metal_of(cell, "Y").count() == 1


def reordered(netlist):
    import dataclasses
    return dataclasses.replace(netlist, transistors=list(reversed(netlist.transistors)))


def test_two_nets_that_want_one_row_route_alike_in_both_orders_of_the_netlist(template, cells, rules, tmp_path):
    from conftest import ROOT
    from obcell.build import make_cell
    from obcell.draw import to_layout, write_gds
    from obcell.netlist import read_cdl
    info = cells["obc_nand2_x1"]
    netlist = read_cdl(ROOT / "cells" / "obc_nand2_x1.cdl", "obc_nand2_x1", info.ports)
    paths = []
    for number, version in enumerate((netlist, reordered(netlist))):
        cell = make_cell(version, info, template)
        paths.append(tmp_path / f"{number}.gds")
        write_gds(to_layout(cell, rules), paths[-1])
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_a_cell_that_cannot_settle_in_the_pass_count_names_the_nets_and_the_count(template, cells):
    from conftest import ROOT
    from obcell.build import attempt
    from obcell.columns import strip_starts
    from obcell.netlist import read_cdl
    from obcell.router import RouteError
    from obcell.shapes import Cell
    info = cells["obc_xor2_x1"]
    netlist = read_cdl(ROOT / "cells" / "obc_xor2_x1.cdl", "obc_xor2_x1", info.ports)
    placement = orders(netlist, template)[0]
    width = template.planned_width("obc_xor2_x1")
    start = strip_starts(Cell("obc_xor2_x1", width), template, placement)[0]
    with pytest.raises(RouteError, match=r"obc_xor2_x1: nets (\w+, )+\w+ still clash after 1 passes \(\d+ clashing resources\)"):
        attempt("obc_xor2_x1", template, placement, start, width, list(info.pins), passes=1)


LATCH_PORTS = ["D", "CLK", "Q", "VDD", "VSS"]


def test_the_latch_routes_in_its_planned_sites(template, rules):
    from conftest import ROOT
    from obcell.build import make_cell
    from obcell.netlist import CellInfo, read_cdl
    netlist = read_cdl(ROOT / "tests" / "cases" / "latch_buffered.cdl", "obc_dlat_x1", LATCH_PORTS)
    info = CellInfo("obc_dlat_x1", "latch", "sg13g2_dlhq_1", 1, {"D": "input", "CLK": "input", "Q": "output"},
                    {"Q": "IQ"}, False, False)
    cell = make_cell(netlist, info, template, extra_sites=0)
    assert cell.width == template.planned_width("obc_dlat_x1")


def test_two_landings_of_one_net_are_not_joined_through_its_pin(rules):
    from obcell.router import Graph, conflicts, route
    graph = Graph()
    graph.terminals["Y"] = [("strip", 0), ("strip", 1), ("pin", "Y")]
    landings = [graph.resource([("Metal1", (x, 0, x + 290, 210))], 1.0, "Y", label=(x + 145, 105)) for x in (0, 2000)]
    for number, landing in enumerate(landings):
        graph.join(("strip", number), ("pin", "Y"), landing, "Y")
    # the only wire between the two strips costs far more than a second landing
    wire = graph.resource([("Metal1", (0, 1000, 2290, 1160))], 50.0, "Y")
    graph.join(("strip", 0), ("strip", 1), wire, "Y")
    graph.conflicts, graph.notches = conflicts(graph.resources, rules)
    used = route(graph, ["Y"], passes=1).used["Y"]
    assert wire in used and len(used & set(landings)) == 1


# CONTACT STACKS

@pytest.mark.parametrize("low, high, side, supply, full, count, bottom", [
    # 1.00 um PMOS, full stacks: three contacts, packed to the rail or as far from the channel as they go
    (1880, 2880, "p", True, True, 3, 1970),
    (1880, 2880, "p", False, True, 3, 1970),
    # the same finger, stacks that free rows: one contact at the top blocks only the row under the rail
    (1880, 2880, "p", True, False, 1, 2650),
    (1880, 2880, "p", False, False, 1, 2650),
    # 0.62 um NMOS: one contact fits, at the bottom, either way
    (480, 1100, "n", True, True, 1, 550),
    (480, 1100, "n", False, False, 1, 550)])
def test_contact_stacks_against_a_hand_calculation(template, low, high, side, supply, full, count, bottom):
    from obcell.template import stack_place
    assert stack_place(template, low, high, side, supply, full) == (count, bottom)


def test_full_stacks_are_tried_before_stacks_that_free_rows(template, cells):
    from conftest import ROOT
    from obcell.build import make_cell
    from obcell.netlist import read_cdl
    counts = {}
    for name in ("obc_inv_x1", "obc_xor2_x1"):
        info = cells[name]
        cell = make_cell(read_cdl(ROOT / "cells" / f"{name}.cdl", name, info.ports), info, template)
        # contacts of the PMOS diffusion of 1.00 um fingers, outside the tie line
        counts[name] = sum(1 for box in cell.boxes("Cont") if 1880 <= box[1] and box[3] <= 2880)
    assert counts["obc_inv_x1"] == 6
    assert counts["obc_xor2_x1"] < 3 * 4


# FINISHING

def finishing_cell(template, gap, other_at):
    from obcell.columns import frame
    from obcell.shapes import Cell
    cell = Cell("obc_case", 6 * template.site)
    frame(cell, template)
    cell.add("Metal1", "A", (500, 1240, 1000, 1400))
    cell.add("Metal1", "A", (1000 + gap, 1240, 1500 + gap, 1400))
    cell.add("Metal1", "B", (1000, other_at, 1200, other_at + 160))
    return cell


def test_a_notch_of_one_net_is_filled(template):
    from obcell.build import finish
    from obcell.template import region
    cell = finishing_cell(template, 100, 1760)
    finish(cell, template, ["A", "B"])
    assert region(cell.boxes("Metal1", "A")).count() == 1


def test_a_notch_fill_that_would_come_near_another_net_fails_by_name(template):
    from obcell.build import FinishError, finish
    # B sits 175 nm above the gap that A's fill would close
    cell = finishing_cell(template, 100, 1575)
    with pytest.raises(FinishError, match="A on Metal1 would come within 180 nm of another net"):
        finish(cell, template, ["A", "B"])


def test_a_pin_landing_under_metal2_of_the_cell_is_refused(rules, template):
    from obcell.build import landings_under_metal2
    from obcell.router import Graph
    graph = Graph()
    landing = graph.resource([("Metal1", (95, 1215, 385, 1425)), ("keep", (140, 1175, 340, 1465))], 1.0, "A",
                             label=(240, 1320))
    # Metal2 of the same net, 5 nm inside Mn.b above the Via1 pad that the block's router would put there
    near = graph.resource([("Metal2", (140, 1465 + 205, 340, 2000))], 1.0)
    far = graph.resource([("Metal2", (140, 1465 + 210, 340, 2000))], 1.0)
    assert landings_under_metal2(graph, {"A": {landing, near}}, rules.nm("Mn_b")) == {landing, near}
    assert landings_under_metal2(graph, {"A": {landing, far}}, rules.nm("Mn_b")) == set()


def test_the_tristate_series_pair_is_drawn_at_gat_b(template, rules):
    from conftest import ROOT
    from obcell.columns import frame, place_columns, strip_starts
    from obcell.netlist import read_cdl
    from obcell.place import Contact
    from obcell.shapes import Cell
    netlist = read_cdl(ROOT / "tests" / "cases" / "latch_buffered.cdl", "obc_dlat_x1", LATCH_PORTS)
    placement = orders(netlist, template)[0]
    cell = Cell("obc_dlat_x1", template.planned_width("obc_dlat_x1"))
    frame(cell, template)
    devices = place_columns(cell, template, placement, strip_starts(cell, template, placement)[0])
    bare = [index for index, column in enumerate(placement.columns) if isinstance(column, Contact) and not column.contacted]
    assert len(bare) == 1
    left, right = (line for line in devices.lines if line.column in (bare[0] - 1, bare[0] + 1) and line.half in ("n", "both"))
    assert right.box[0] - left.box[2] == rules.nm("Gat_b")
    assert not [box for box in cell.boxes("Cont") if left.box[2] <= box[0] and box[2] <= right.box[0]]


# SPREAD STRIPS AND BARS ACROSS SPLIT HALVES

def test_the_spread_against_a_hand_calculation(template):
    from obcell.build import spreads
    # a contacted pitch of 0.13 + 2 x 0.11 + 0.16 um puts the contact column 0.255 um from each gate; 0.34 um is
    # the in-cell Metal1 pitch
    assert spreads(template) == (0, 340 - 255)


def test_a_spread_strip_puts_each_inner_contact_column_one_metal1_pitch_from_its_gates(template, cells):
    from obcell.columns import spread_columns, strip_length
    from obcell.place import Contact, Gate
    from conftest import latch_columns
    placement, devices = latch_columns(template, cells, 85)
    widened = spread_columns(placement)
    assert widened and all(isinstance(placement.columns[index], Contact) for index in widened)
    for index in widened:
        assert devices.centre(index) - devices.centre(index - 1) == template.inner_pitch
        assert devices.centre(index + 1) - devices.centre(index) == template.inner_pitch
    # an end column and the uncontacted series column keep their pitch
    _, plain = latch_columns(template, cells, 0)
    for index, column in enumerate(placement.columns):
        if index not in widened and isinstance(column, Contact) and 0 < index < len(placement.columns) - 1:
            assert devices.positions[index][1] - devices.positions[index][0] == \
                plain.positions[index][1] - plain.positions[index][0]
    diffusion = [box for box in devices.cell.boxes("Activ") if box[1] > 0 and box[3] < template.height]
    drawn = max(box[2] for box in diffusion) - min(box[0] for box in diffusion)
    assert drawn == strip_length(template, placement, 85) == placement.length(template) + 2 * 85 * len(widened)
    assert sum(isinstance(column, Gate) and column.split for column in placement.columns) == 2


def test_a_bar_joins_the_split_halves_of_one_net_across_a_contact_column(template, cells, rules):
    from obcell.router import GraphBuilder
    from obcell.shapes import distance
    from conftest import latch_columns
    _, devices = latch_columns(template, cells, 85)
    graph = GraphBuilder(devices, template, ["D", "CLK", "Q"]).build()
    lines = devices.lines
    bars = {}
    for (net, vertex), edges in graph.edges.items():
        for other, resource in edges:
            if net is not None and vertex[0] == "gate" and other[0] == "gate" and vertex[1] < other[1]:
                bars.setdefault((vertex[1], other[1]), set()).add(resource)
    assert all(lines[first].net == lines[second].net for first, second in bars)
    crossing = [(first, second) for first, second in bars
                if {lines[first].half, lines[second].half} == {"n", "p"} and lines[first].column != lines[second].column]
    assert crossing and {lines[first].net for first, _ in crossing} <= {"CLK", "CLKB"}
    for first, second in crossing:
        for resource in bars[(first, second)]:
            for _, box in graph.resources[resource].shapes:
                for index, line in enumerate(lines):
                    if index not in (first, second):
                        assert distance(box, line.box) >= rules.nm("Gat_b")
                for active in devices.cell.boxes("Activ"):
                    assert distance(box, active) >= rules.nm("Gat_d")


def test_two_latches_side_by_side_route_in_twice_the_latch_sites(template):
    from dataclasses import replace
    from conftest import ROOT
    from obcell.build import routed
    from obcell.netlist import SUPPLIES, read_cdl
    from obcell.place import Break, Contact, Gate, Placement
    single = read_cdl(ROOT / "cells" / "obc_dlat_x1.cdl", "obc_dlat_x1", LATCH_PORTS)
    latch = orders(single, template)[0]
    width = template.planned_width("obc_dlat_x1")
    assert routed(single, template, [latch], width, ["D", "CLK", "Q"]).width == width

    # A second copy with its nets and devices renamed, after a break
    def second(net):
        return net if net is None or net in SUPPLIES else net + "2"

    def renamed(device):
        return None if device is None else replace(device, name=device.name + "B", drain=second(device.drain),
                                                   gate=second(device.gate), source=second(device.source))

    def copy(column):
        if isinstance(column, Contact):
            return replace(column, nmos=second(column.nmos), pmos=second(column.pmos))
        if isinstance(column, Gate):
            return Gate(renamed(column.nmos), renamed(column.pmos))
        return column

    pins = ["D", "CLK", "Q", "D2", "CLK2", "Q2"]
    netlist = Netlist("obc_two_latches", pins + ["VDD", "VSS"], single.transistors + [renamed(d) for d in single.transistors])
    columns = list(latch.columns) + [Break()] + [copy(column) for column in latch.columns]
    internal = latch.internal | {second(net) for net in latch.internal}
    placement = Placement(columns, latch.score, latch.candidates, frozenset(internal))
    assert routed(netlist, template, [placement], 2 * width, pins).width == 2 * width
