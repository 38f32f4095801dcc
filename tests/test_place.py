import dataclasses

import pytest

from conftest import ROOT
from obcell.draw import to_layout, write_gds
from obcell.netlist import Netlist, Transistor, read_cdl
from obcell.build import make_cell
from obcell.place import (Break, Contact, Counter, Crossing, Gate, Orders, PlaceError, Placement, Run, crossings,
                          folded, free_rows, internal_nets, kept_runs, orders, stage_runs, z_bar_fits)

CASES = ROOT / "tests" / "cases"
SEQUENTIAL = ["D", "CLK", "Q", "VDD", "VSS"]


def mos(name, kind, drain, gate, source, width):
    body = "VSS" if kind == "n" else "VDD"
    return Transistor(name, kind, drain, gate, source, body, width, 130)


def inverter(number, source, out, n=420, p=620):
    return [mos(f"MN{number}", "n", out, source, "VSS", n), mos(f"MP{number}", "p", out, source, "VDD", p)]


def fan():
    """Three inverters on one input: each stage has one supply end, so any order needs exactly one break."""
    return Netlist("obc_fan", ["A", "Y1", "Y2", "Y3", "VDD", "VSS"],
                   inverter(1, "A", "Y1") + inverter(2, "A", "Y2") + inverter(3, "A", "Y3"))


# SPLIT COLUMN LIMIT

def test_split_column_limit_by_hand(template):
    # PMOS top 2.88, NMOS bottom 0.48, Cnt.e + Cnt.a / 2 = 0.22 each side, pad 0.30 and Gat.b 0.18
    assert template.split_max == 2880 - 480 - 2 * 220 - 300 - 180 == 1480


@pytest.mark.parametrize("over", [0, 5])
def test_split_column_at_and_just_over_the_limit(template, over):
    nmos = template.split_max - 1000 + over
    netlist = Netlist("obc_tie", ["HI", "LO", "VDD", "VSS"],
                      [mos("MN0", "n", "LO", "HI", "VSS", nmos), mos("MP0", "p", "HI", "LO", "VDD", 1000)])
    if over:
        with pytest.raises(PlaceError, match=rf"MN0 and MP0 holds {nmos + 1000} nm .* split column limit of 1480 nm"):
            orders(netlist, template)
    else:
        assert len(orders(netlist, template)[0].gates()) == 1


def test_tie_stays_one_split_column(template, cells):
    netlist = read_cdl(ROOT / "cells" / "obc_tie.cdl", "obc_tie", cells["obc_tie"].ports)
    best = orders(netlist, template)[0]
    assert len(best.gates()) == 1 and best.gates()[0].split and best.breaks() == 0


# STAGES AND BREAKS

def test_a_stage_with_no_euler_path_is_broken(template):
    # Y meets three NMOS and three PMOS, so each diffusion graph has four odd nets
    devices = [mos("MN1", "n", "Y", "A", "W", 420), mos("MN2", "n", "Y", "B", "Z", 420), mos("MN3", "n", "Y", "C", "VSS", 420),
               mos("MP1", "p", "Y", "A", "W", 620), mos("MP2", "p", "Y", "B", "Z", 620), mos("MP3", "p", "Y", "C", "VDD", 620)]
    best = orders(Netlist("obc_star", ["A", "B", "C", "W", "Z", "Y", "VDD", "VSS"], devices), template)[0]
    assert best.breaks() == 1 and len(best.gates()) == 3


def test_three_stages_whose_best_order_needs_one_break_get_exactly_one(template):
    best = orders(fan(), template)[0]
    assert best.breaks() == 1 and best.score[0] == 0
    assert sum(isinstance(c, Contact) for c in best.columns) == 5


def test_instances_in_reverse_order_give_byte_equal_gds(rules, template, cells, tmp_path):
    template = dataclasses.replace(template, planned={"obc_fan": 6})
    info = dataclasses.replace(cells["obc_inv_x1"], name="obc_fan", pins={"A": "input", "Y1": "output", "Y2": "output",
                                                                           "Y3": "output"})
    paths = []
    for name, netlist in (("forward", fan()), ("reverse", dataclasses.replace(fan(), transistors=fan().transistors[::-1]))):
        cell = make_cell(netlist, info, template)
        paths.append(tmp_path / f"{name}.gds")
        write_gds(to_layout(cell, rules), paths[-1])
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_series_stack_between_internal_nets_has_no_contact(template):
    netlist = read_cdl(CASES / "latch_buffered.cdl", "obc_dlat_x1", SEQUENTIAL)
    best = orders(netlist, template)[0]
    bare = [c for c in best.columns if isinstance(c, Contact) and not c.contacted]
    assert [(c.nmos, c.pmos) for c in bare] == [("N4", "P4")]


def test_an_internal_net_beside_a_contacted_row_takes_no_contact(template):
    from obcell.columns import frame, place_columns
    from obcell.shapes import Cell
    # a NAND stack: N0 joins the two NMOS and nothing else, while the PMOS row holds Y between the gates
    devices = [mos("MN0", "n", "Y", "A", "N0", 620), mos("MN1", "n", "N0", "B", "VSS", 620),
               mos("MP0", "p", "Y", "A", "VDD", 960), mos("MP1", "p", "Y", "B", "VDD", 960)]
    best = orders(Netlist("obc_stack", ["A", "B", "Y", "VDD", "VSS"], devices), template)[0]
    assert best.internal == {"N0"} and ("N0", "Y") in best.key()
    cell = Cell("obc_stack", 4 * template.site)
    frame(cell, template)
    devices = place_columns(cell, template, best, template.margin)
    assert not list(cell.boxes("Cont", "N0")) and list(cell.boxes("Cont", "Y"))
    assert "N0" not in {strip.net for strip in devices.strips}


# CANDIDATE LIMIT

def test_a_limit_one_short_of_the_search_names_the_limit(template):
    needed = orders(fan(), template)[0].candidates
    assert orders(fan(), template, limit=needed)[0].candidates == needed
    with pytest.raises(PlaceError, match=rf"obc_fan: the placement search used all {needed - 1} candidates"):
        orders(fan(), template, limit=needed - 1)


# METAL1 ROWS

def test_free_rows_beside_full_supply_and_signal_columns_by_hand(template):
    full = Gate(mos("MN", "n", "Y", "A", "VSS", 620), mos("MP", "p", "Y", "A", "VDD", 1000))
    # VSS strip to 0.76 and VDD strip from 1.92 leave 0.80 um less two M1.b, room for two rows at 0.34
    assert free_rows(template, Contact("VSS", "VDD"), (full,)) == 2
    # Y's full stacks sit as far from the channel as they go, NMOS strip to 0.76 and PMOS strip from 1.92, so two rows again
    assert free_rows(template, Contact("Y", "Y"), (full,)) == 2
    narrow = Gate(mos("MN", "n", "Y", "A", "VSS", 300), mos("MP", "p", "Y", "A", "VDD", 420))
    assert free_rows(template, Contact("VSS", "VDD"), (narrow, full)) == 4
    assert free_rows(template, Contact("VSS", "VDD"), (full, narrow)) == 4


# SEQUENTIAL CELLS OF THE REVIEW

@pytest.mark.parametrize("case, name, sites", [("latch_buffered", "obc_dlat_x1", 12), ("flipflop", "obc_dff_x1", 20)])
def test_sequential_cells_place_within_their_sites_without_overflow(template, case, name, sites):
    netlist = read_cdl(CASES / f"{case}.cdl", name, SEQUENTIAL)
    best = orders(netlist, template)[0]
    assert best.sites(template) <= sites and best.score[0] == 0
    assert all(not g.split or g.nmos.width + g.pmos.width <= template.split_max for g in best.gates())
    assert any(isinstance(c, Break) for c in best.columns)


# CROSSINGS

def split(nmos_gate, pmos_gate, nmos=300, pmos=420, name="M"):
    return Gate(mos(f"{name}N", "n", "Y", nmos_gate, "A", nmos), mos(f"{name}P", "p", "Y", pmos_gate, "A", pmos))


def crossing_case():
    return read_cdl(CASES / "crossing.cdl", "obc_crossing", ["A", "B", "C", "CB", "Y", "VDD", "VSS"])


def test_a_transmission_gate_beside_its_tristate_crosses_through_a_blocking_column(template):
    found = orders(crossing_case(), template)
    swapped = next(p for p in found if p.key()[:5] == (("A", "A"), ("C", "CB"), ("Y", "Y"), ("CB", "C"), ("N1", "P1")))
    # Y joins its NMOS and PMOS strips between the two splits, 0.51 um apart, too close for a landing on a track
    assert swapped.crossings(template) == [Crossing(1, 3, ("C", "CB"), False)]


def test_split_columns_that_do_not_swap_cross_nothing(template):
    same = [Contact("A", "A"), split("C", "CB"), Contact("Y", "Y"), split("C", "CB", name="T"), Contact("B", "B")]
    half = [Contact("A", "A"), split("C", "CB"), Contact("Y", "Y"), split("CB", "D", name="T"), Contact("B", "B")]
    apart = [Contact("A", "A"), split("C", "CB"), Contact("Y", "Y"), Gate(mos("FN", "n", "Y", "D", "Z", 300), None),
             Contact("Z", None), split("CB", "C", name="T"), Contact("B", "B")]
    assert crossings(same, template) == crossings(half, template) == crossings(apart, template) == []


@pytest.mark.parametrize("pmos, room", [(930, True), (935, False)])
def test_z_bar_room_by_hand_either_side_of_the_limit(template, pmos, room):
    # PMOS top 2.88 and NMOS bottom 0.48 leave 2.40 um. The bar, Gat.a 0.13 high, keeps Gat.b 0.18 from the two
    # halves that it passes, which end Gat.c 0.18 beyond their diffusion, so an NMOS of 0.62 leaves the PMOS
    # 2.40 - 2 x 0.36 - 0.13 - 0.62 = 0.93 um. Such columns are over the split column limit, which the placer
    # never passes, so the test builds them.
    columns = [Contact("A", "A"), split("C", "CB", 620, pmos), Contact("VSS", "VDD"), split("CB", "C", 620, pmos, "T"),
               Contact("B", "B")]
    assert crossings(columns, template) == [Crossing(1, 3, ("C", "CB"), room)]


def test_z_bar_takes_the_direction_that_fits_whichever_column_comes_first(template):
    # Only the bar from the wide NMOS half up to the wide PMOS half fits: the other direction passes 0.62 and 1.00
    wide_pmos, wide_nmos = split("C", "CB", 300, 1000), split("CB", "C", 620, 420, "T")
    assert z_bar_fits(wide_pmos, wide_nmos, template) and z_bar_fits(wide_nmos, wide_pmos, template)
    first, second = split("C", "CB", 600, 960), split("CB", "C", 620, 960, "T")
    assert not z_bar_fits(first, second, template) and not z_bar_fits(second, first, template)


@pytest.mark.parametrize("pitch, room", [(730, True), (735, False)])
def test_metal2_join_between_the_splits_by_hand_either_side_of_the_limit(template, pitch, room):
    # Gate to contact 0.255 um and Cnt.a + 2 Cnt.c + Act.b = 0.51 across the break put the splits 1.02 um apart.
    # With Y on both sides nothing else narrows that stretch, and a Via1 landing of 0.29 um falls in it at any
    # offset of a track grid up to 1.02 - 0.29 = 0.73 um.
    columns = [Contact("A", "A"), split("C", "CB"), Contact("Y", "Y"), Break(), Contact("Y", "Y"),
               split("CB", "C", name="T"), Contact("B", "B")]
    assert crossings(columns, dataclasses.replace(template, pin_pitch=pitch)) == \
        [Crossing(1, 5, ("C", "CB"), room)]
    # Another net across the break leaves 1.02 - 0.255 - 0.08 - 0.18 = 0.505 um, short of the block's 0.77
    columns[4] = Contact("Z", "Z")
    assert crossings(columns, template) == [Crossing(1, 5, ("C", "CB"), False)]


def test_the_order_without_a_crossing_wins_whichever_run_comes_first(template):
    netlist = crossing_case()
    devices = folded(netlist, template.nmos_max, template.pmos_max, template.grid, template.finger_min)
    internal = internal_nets(netlist, devices)
    runs = stage_runs(devices, template, Counter(netlist.name, 1000))
    blocked = next(run for run in runs if any(not c.room for c in crossings(list(run.columns), template, internal)))
    clear = next(run for run in runs if not crossings(list(run.columns), template, internal))
    for candidates in ([blocked, clear], [clear, blocked]):
        search = Orders([candidates], template, internal, Counter(netlist.name, 1000), 8)
        assert search.search()[0][1] == Placement(list(clear.columns)).key()
    # Both have no overflow and no break, and the crossing outweighs a lower density and a shorter span
    worse, better = (search.score(list(run.columns), ()) for run in (blocked, clear))
    assert worse[:3] == (0, 0, 1) and better[:3] == (0, 0, 0) and worse[3:] < better[3:]


def test_a_run_whose_end_split_can_meet_another_stage_on_its_nmos_gate_is_kept(template):
    full = Gate(mos("FN", "n", "Y", "D", "E", 300), mos("FP", "p", "Y", "D", "E", 420))
    best = [Run((Contact(f"E{i}", f"E{i}"), full, Contact("Y", "Y")), (0, 0, i)) for i in range(4)]
    late = Run((Contact("E9", "E9"), split("C", "CB"), full, Contact("Y", "Y")), (0, 1, 0))
    for other, kept in (("C", best + [late]), ("CB", best)):
        partner = Run((Contact("Z", "Z"), split(other, "D", name="T"), Contact("W", "W")), (0, 1, 0))
        assert kept_runs([best + [late], [partner]]) == [kept, [partner]]


def test_latch_keeps_its_placement_and_adds_the_best_order_without_blocked_crossings(template, cells):
    netlist = read_cdl(ROOT / "cells" / "obc_dlat_x1.cdl", "obc_dlat_x1", cells["obc_dlat_x1"].ports)
    found = orders(netlist, template)
    assert [p.score[:3] for p in found] == [(0, 1, 1)] * 7 + [(0, 2, 0)]
    assert found[0].key()[5:8] == (("CLK", "CLKB"), ("X", "X"), ("CLKB", "CLK"))
    assert found[-1].crossings(template) == [] and found[-1].candidates < 200000
    # A limit one short cuts only the second search, which then keeps what it reached
    short = orders(netlist, template, limit=found[-1].candidates - 1)
    assert [p.key() for p in short[:7]] == [p.key() for p in found[:7]]
    assert short[0].candidates == found[-1].candidates - 1


def test_flipflop_placements_and_their_crossings(template):
    netlist = read_cdl(CASES / "flipflop_sized.cdl", "obc_dff_x1", SEQUENTIAL)
    found = orders(netlist, template)
    counts = [(len(p.crossings(template)), sum(not c.room for c in p.crossings(template))) for p in found]
    assert counts == [(2, 2)] * 7 + [(0, 0)]
    assert [p.score[:3] for p in found] == [(0, 1, 2)] * 7 + [(2, 3, 0)]
    # Each latch's transmission gate and tristate stand at the two ends of its strip, so the slave's
    # transmission gate meets the master's tristate across a break, both on CI
    key = found[-1].key()
    meeting = (("CI", "CB"), ("S", "S"), ("|", "|"), ("M", "M"), ("CI", "CB"))
    assert any(key[index:index + 5] == meeting for index in range(len(key)))


def test_every_pair_within_the_split_column_limit_has_room_for_a_z_bar(template):
    # The bar needs 2 (Gat.c + Gat.b) + Gat.a = 0.85 um of channel beside the two halves that it passes, less
    # than the 0.92 um that the split column limit already keeps for two gate contact pads and Gat.b
    step = 4 * template.grid
    columns = [split("C", "CB", n, p) for n in range(template.finger_min, template.nmos_max + 1, step)
               for p in range(template.finger_min, template.pmos_max + 1, step) if n + p <= template.split_max]
    assert len(columns) > 100
    assert all(z_bar_fits(first, second, template) for first in columns for second in columns)
