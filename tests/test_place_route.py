import pytest

from obcell.netlist import Netlist, Transistor
from obcell.place import PlaceError, fold, folded, orders
from obcell.route import negotiate


def device(name, kind, width, gate="A"):
    return Transistor(name, kind, "Y", gate, "VSS" if kind == "n" else "VDD", "VSS" if kind == "n" else "VDD", width, 130)


# FOLDING

@pytest.mark.parametrize("width, fingers", [(620, [620]), (625, [315, 310]), (1240, [620, 620]), (1245, [415, 415, 415])])
def test_fold_at_and_just_past_the_finger_limit(width, fingers):
    parts = folded(Netlist("x", ["A", "Y"], [device("MN", "n", width), device("MP", "p", 600)]), 620, 1000, 5)
    nmos = [d.width for d in parts if d.kind == "n"]
    assert sorted(nmos, reverse=True) == sorted(fingers, reverse=True)
    assert sum(nmos) == width
    assert len([d for d in parts if d.kind == "p"]) == len(nmos)


def test_nmos_and_pmos_of_one_gate_fold_alike_in_both_orders():
    wide_p = folded(Netlist("x", ["A", "Y"], [device("MN", "n", 600), device("MP", "p", 2000)]), 620, 1000, 5)
    wide_n = folded(Netlist("x", ["A", "Y"], [device("MN", "n", 1240), device("MP", "p", 600)]), 620, 1000, 5)
    assert sorted(d.width for d in wide_p if d.kind == "n") == [300, 300]
    assert sorted(d.width for d in wide_n if d.kind == "p") == [300, 300]


def test_a_width_off_the_grid_does_not_fold():
    with pytest.raises(PlaceError, match="does not fold"):
        fold(device("MN", "n", 1241), 2, 5)


def test_folded_inverter_shares_diffusion(template):
    netlist = Netlist("obc_inv_x8", ["A", "Y", "VDD", "VSS"], [device("MN", "n", 4960), device("MP", "p", 8000)])
    best = orders(netlist, template)[0]
    assert len(best.gates()) == 8 and len(best.columns) == 17


# NEGOTIATION

def clashes(pairs):
    table = {frozenset(pair) for pair in pairs}
    return lambda net, index, other, other_index: frozenset({(net, index), (other, other_index)}) in table


@pytest.mark.parametrize("nets", [["A", "B"], ["B", "A"]])
def test_negotiation_moves_the_net_with_a_free_alternative(nets):
    # B has one route, which clashes with A's first; A must take its second, whichever net goes first.
    chosen = negotiate(nets, {"A": 2, "B": 1}, clashes([(("A", 0), ("B", 0))]), passes=4)
    assert chosen == {"A": 1, "B": 0}


def test_negotiation_that_cannot_settle_names_the_nets():
    result = negotiate(["A", "B"], {"A": 1, "B": 1}, clashes([(("A", 0), ("B", 0))]), passes=3)
    assert result == {"A", "B"}


def test_negotiation_keeps_the_first_ranked_routes_when_nothing_clashes():
    assert negotiate(["A", "B", "C"], {"A": 3, "B": 2, "C": 4}, clashes([]), passes=1) == {"A": 0, "B": 0, "C": 0}


# PIN ACCESS

def router_for(name, rules, template, cells):
    from conftest import ROOT
    from obcell.netlist import read_cdl
    from obcell.route import Cell, Router, columns, frame, strip_starts
    info = cells[name]
    netlist = read_cdl(ROOT / "cells" / f"{name}.cdl", name, info.ports)
    placement = orders(netlist, template)[0]
    cell = Cell(name, template.planned_width(name))
    frame(cell, template)
    positions, terminals = columns(cell, template, placement, strip_starts(cell, template, placement)[0])
    return Router(cell, template, placement, positions, terminals, list(info.pins))


@pytest.mark.parametrize("gap, reachable", [(210, True), (205, False)])
def test_pin_access_pad_at_and_just_inside_the_metal2_space(rules, template, cells, gap, reachable):
    router = router_for("obc_inv_x1", rules, template, cells)
    landing = (615, 1175, 825, 1465)
    mine = [("Metal1", "A", landing)]
    # the Via1 pad on the landing reaches 145 nm above its centre; another net's Metal2 starts gap above that
    wire = ("Metal2", "B", (0, 1320 + 145 + gap, 1440, 1320 + 145 + gap + 200))
    assert router.reachable((720, 1320), mine, [wire]) is reachable
    below = ("Metal2", "B", (0, 1320 - 145 - gap - 200, 1440, 1320 - 145 - gap))
    assert router.reachable((720, 1320), mine, [below]) is reachable


@pytest.mark.parametrize("gap, reachable", [(210, True), (205, False)])
def test_a_landing_on_two_tracks_needs_both_clear(rules, template, cells, gap, reachable):
    router = router_for("obc_inv_x1", rules, template, cells)
    # tracks 720 and 1200 under one landing, labelled at its centre; the wire passes over 1200 only
    mine = [("Metal1", "A", (615, 1175, 1305, 1465))]
    wire = ("Metal2", "B", (1100, 1320 + 145 + gap, 1440, 1320 + 145 + gap + 200))
    assert router.reachable((960, 1320), mine, [wire]) is reachable
    # the same wire beside the track at 720 does not touch its pad, so a landing on 720 alone stays reachable
    assert router.reachable((720, 1320), [("Metal1", "A", (615, 1175, 825, 1465))], [wire]) is True


# METAL2 BRIDGE

@pytest.mark.parametrize("second_left, vias", [(300, 2), (305, 3)])
def test_metal1_pieces_that_touch_take_one_via(rules, template, cells, second_left, vias):
    router = router_for("obc_inv_x1", rules, template, cells)
    y = template.row_low
    points = [(100, y - 80, 300, y + 80), (second_left, y - 80, 500, y + 80), (900, y - 80, 1100, y + 80)]
    shapes = router.bridge_shapes("A", y, points, points)
    assert sum(layer == "Via1" for layer, _, _ in shapes) == vias
