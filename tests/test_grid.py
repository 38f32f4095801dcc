import pytest

from obcell.exact import NoRouting, Table, find_core, route_exact
from obcell.grid import GridBuilder, fine_rows
from obcell.router import Graph, RouteError
from obcell.shapes import distance


# FINE GRID

def test_fine_rows_against_a_hand_calculation(template):
    # Half the in-cell pitch of 0.34 um, through the channel rows at 1.32 and 1.66 um, out to 0.40 um from each
    # rail's centre (half the rail, M1.b and half a wire).
    assert fine_rows(template) == tuple(range(470, 2851, 170))


def test_grid_columns_are_at_most_half_the_contacted_pitch_apart(template, cells):
    from conftest import latch_columns
    _, devices = latch_columns(template, cells)
    builder = GridBuilder(devices, template, ["D", "CLK", "Q"])
    xs = builder.columns_x
    assert max(b - a for a, b in zip(xs, xs[1:])) <= 255
    assert set(devices.contact_centres()) | set(devices.gate_centres()) <= set(xs)
    assert set(xs) >= {x for x in template.pin_tracks(devices.cell.width) if xs[0] <= x <= xs[-1]}


# SPACES AS CONFLICTS

def facing(rules, gap):
    """Nets A and B, each with one Metal1 wire between its two terminals, the wires gap nm apart."""
    graph = Graph()
    for net, y in (("A", 0), ("B", 160 + gap)):
        graph.terminals[net] = [("strip", f"{net}0"), ("strip", f"{net}1")]
        index = graph.resource([("Metal1", (0, y, 2000, y + 160))], 1.0, net)
        graph.join(("strip", f"{net}0"), ("strip", f"{net}1"), index, net)
    return graph


@pytest.mark.parametrize("nets", [["A", "B"], ["B", "A"]])
def test_wires_just_inside_the_space_rule_route_and_one_grid_step_closer_are_refused(rules, nets):
    space = rules.nm("M1_b")
    assert not Table(facing(rules, space), rules).near
    routes = route_exact(facing(rules, space), nets, rules, repair=False)
    assert routes.used == {"A": {0}, "B": {1}}
    assert Table(facing(rules, space - 5), rules).near
    with pytest.raises(NoRouting):
        route_exact(facing(rules, space - 5), nets, rules, repair=False)


def test_grid_node_pairs_within_m1_b_conflict_and_those_at_it_do_not(template, cells, rules):
    from conftest import latch_columns
    _, devices = latch_columns(template, cells)
    graph = GridBuilder(devices, template, ["D", "CLK", "Q"]).build()
    table = Table(graph, rules)
    x = devices.gate_centres()[3]
    low, high = template.row_low, template.row_low + template.inner_pitch // 2
    number = {table.boxes[n]: n for n in range(len(table.boxes)) if table.layers[n] == "Metal1"}
    half = rules.nm("M1_a") // 2

    def node(y):
        return number[(x - half, y - half, x + half, y + half)]

    pairs = set(table.near)
    assert (min(node(low), node(high)), max(node(low), node(high))) in pairs
    far = low + template.inner_pitch
    assert distance(table.boxes[node(low)], table.boxes[node(far)]) == rules.nm("M1_b")
    assert (min(node(low), node(far)), max(node(low), node(far))) not in pairs


# POLY BARS

def bars_of(graph):
    found = {}
    for (net, vertex), edges in graph.edges.items():
        for other, resource in edges:
            if net is not None and vertex[0] == "gate" and other[0] == "gate" and vertex[1] < other[1]:
                found.setdefault((vertex[1], other[1]), set()).add(resource)
    return found


def test_no_grid_bar_passes_another_line_and_one_joins_the_clock_halves_across_the_storage_column(template, cells,
                                                                                                    rules):
    from conftest import latch_columns
    _, devices = latch_columns(template, cells, 85)
    graph = GridBuilder(devices, template, ["D", "CLK", "Q"]).build()
    lines = devices.lines
    bars = bars_of(graph)
    assert bars and all(lines[a].net == lines[b].net for a, b in bars)
    for (first, second), resources in bars.items():
        for resource in resources:
            for _, box in graph.resources[resource].shapes:
                assert all(distance(box, line.box) >= rules.nm("Gat_b")
                           for index, line in enumerate(lines) if index not in (first, second))
    crossing = [pair for pair in bars if {lines[pair[0]].half, lines[pair[1]].half} == {"n", "p"}]
    assert crossing and {lines[first].net for first, _ in crossing} <= {"CLK", "CLKB"}


def test_a_bar_between_two_lines_with_another_line_between_them_is_refused(template, cells):
    from conftest import latch_columns
    _, devices = latch_columns(template, cells)
    graph = GridBuilder(devices, template, ["D", "CLK", "Q"]).build()
    lines = devices.lines
    apart = []
    for first, left in enumerate(lines):
        for second, right in enumerate(lines):
            between = [line for line in lines if left.x < line.x < right.x and line.half == "both"]
            if left.net == right.net and between:
                apart.append((first, second) if first < second else (second, first))
    assert apart
    assert not set(apart) & set(bars_of(graph))


# CORES

def crossing(rules, third=True):
    """Nets A and B on one Metal1 layer over a grid of three columns by two rows: A from the lower left to the upper
    right, B from the upper left to the lower right, so they must cross. C, in a column of its own far to the right,
    routes alone."""
    graph = Graph()
    xs, ys = (0, 1000, 2000), (0, 1000)
    for x in xs:
        for y in ys:
            graph.vertex_resource[("m1", x, y)] = graph.resource([("Metal1", (x - 80, y - 80, x + 80, y + 80))], 0.05)
    for y in ys:
        for left, right in zip(xs, xs[1:]):
            graph.join(("m1", left, y), ("m1", right, y), graph.resource([("Metal1", (left - 80, y - 80, right + 80,
                                                                                      y + 80))], 1.0))
    for x in xs:
        graph.join(("m1", x, 0), ("m1", x, 1000), graph.resource([("Metal1", (x - 80, -80, x + 80, 1080))], 1.0))
    ends = {"A": (("m1", 0, 0), ("m1", 2000, 1000)), "B": (("m1", 0, 1000), ("m1", 2000, 0))}
    if third:
        ends["C"] = None
        for y in ys:
            graph.vertex_resource[("m1", 5000, y)] = graph.resource([("Metal1", (4920, y - 80, 5080, y + 80))], 0.05)
        graph.join(("m1", 5000, 0), ("m1", 5000, 1000), graph.resource([("Metal1", (4920, -80, 5080, 1080))], 1.0))
        ends["C"] = (("m1", 5000, 0), ("m1", 5000, 1000))
    for net, (first, second) in ends.items():
        graph.terminals[net] = [("strip", f"{net}0"), ("strip", f"{net}1")]
        graph.join(("strip", f"{net}0"), first, None, net)
        graph.join(("strip", f"{net}1"), second, None, net)
    columns = [(-200, 200), (800, 1200), (1800, 2200), (4800, 5200)]
    return graph, columns


def test_the_core_of_two_nets_that_must_cross_on_one_layer_names_them_and_their_columns(rules):
    graph, columns = crossing(rules)
    with pytest.raises(NoRouting):
        route_exact(graph, ["A", "B", "C"], rules, repair=False)
    nets, found, decided = find_core(graph, ["A", "B", "C"], rules, columns)
    assert nets == ["A", "B"] and decided
    assert found and set(found) <= {0, 1, 2}


def test_no_core_where_the_graph_holds_a_routing(rules):
    graph, columns = crossing(rules)
    assert find_core(graph, ["A", "C"], rules, columns) is None


def test_a_core_run_that_cannot_decide_is_neither_a_core_nor_a_routing(rules):
    graph, columns = crossing(rules)
    assert find_core(graph, ["A", "B", "C"], rules, columns, work=0.0) is None
    with pytest.raises(RouteError, match="within its work limit") as caught:
        route_exact(graph, ["A", "B", "C"], rules, work=0.0, repair=False)
    assert not isinstance(caught.value, NoRouting)


# DETERMINISM

MODEL_TEXT = """
import hashlib, sys
sys.path.insert(0, {root!r})
from obcell.cli import load_rules, load_template
from obcell.columns import frame, place_columns, ties
from obcell.exact import Model, Table
from obcell.grid import GridBuilder
from obcell.netlist import read_cdl, read_cells
from obcell.place import orders
from obcell.rules import RuleTable
from obcell.shapes import Cell
from obcell.template import Template
rules = RuleTable.build()
template = Template.load({template!r}, rules)
info = read_cells({cells!r})["obc_nand2_x1"]
netlist = read_cdl({cdl!r}, "obc_nand2_x1", info.ports)
cell = Cell("obc_nand2_x1", template.planned_width("obc_nand2_x1"))
frame(cell, template)
ties(cell, template)
devices = place_columns(cell, template, orders(netlist, template)[0], template.margin)
graph = GridBuilder(devices, template, list(info.pins)).build()
model = Model(Table(graph, rules), sorted(graph.terminals))
print(hashlib.sha256(str(model.model.Proto()).encode()).hexdigest())
"""


def test_the_exact_model_does_not_hang_on_the_hash_seed():
    import os
    import subprocess
    import sys
    from conftest import ROOT
    script = MODEL_TEXT.format(root=str(ROOT), template=str(ROOT / "template" / "obcell.toml"),
                               cells=str(ROOT / "cells" / "cells.toml"), cdl=str(ROOT / "cells" / "obc_nand2_x1.cdl"))
    found = set()
    for seed in ("1", "4"):
        run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                             env={**os.environ, "PYTHONHASHSEED": seed}, check=True)
        found.add(run.stdout.strip())
    assert len(found) == 1


def test_route_proof_refuses_cores_from_pathfinder(tmp_path, monkeypatch, capsys):
    from conftest import ROOT
    from obcell.cli import main
    monkeypatch.chdir(ROOT)
    out = tmp_path / "proof.md"
    assert main(["route-proof", "obc_inv_x1", "--cdl", "cells/obc_inv_x1.cdl", "--sites", "3", "--router",
                 "pathfinder", "--core", "--out", str(out)]) == 1
    assert "--core needs an exact router" in capsys.readouterr().err
    assert not out.exists()
