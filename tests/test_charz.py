import json

import pytest

from conftest import ROOT
from obcell.charz import latch, ngspice, tables
from obcell.charz.corners import Corner, CornerError, read_corners, select, typical
from obcell.charz.energy import compare, expected_cycle, run_cycle
from obcell.liberty import LibertyWriteError, check_constraint_slews, fastest_edge, write_liberty

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
ONE_DEVICE = """* one NMOS
.lib {models} mos_tt
XM1 D G 0 0 sg13_lv_nmos w=1u l=0.13u
VD D 0 1.2
VG G 0 1.2
.control
op
let current = -i(VD)
echo "current = $&current"
.endc
.end
"""


def test_one_device_runs_with_the_kit(tmp_path):
    figures = ngspice.run(tmp_path / "run", ONE_DEVICE.format(models=ngspice.model_library()))
    assert 1e-5 < figures["current"] < 1e-3


def test_a_wrong_kit_name_fails_on_its_model_library(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r'osdi lib "[^"]*/nokit/libs.tech/ngspice/osdi/psp103.osdi"'):
        ngspice.run(tmp_path / "run", ONE_DEVICE.format(models=ngspice.model_library()), kit="nokit")


def test_a_failed_measurement_fails(tmp_path):
    deck = ONE_DEVICE.format(models=ngspice.model_library()).replace(
        "op\n", "tran 1p 10p\nmeas tran never WHEN v(D)=5 RISE=1\n")
    with pytest.raises(ngspice.SimulationError, match="never|failed"):
        ngspice.run(tmp_path / "run", deck)


def test_corners_come_from_the_locked_limits():
    names = [c.name for c in read_corners(ROOT / "signoff" / "obcell.limits.toml")]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C"]


def test_corners_of_a_garbled_limits_file_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = 'x'\nprocess = 'tt'\n")
    with pytest.raises(CornerError, match="a corner lacks"):
        read_corners(path)


# EDGES AND ENERGY

def synthetic(sense):
    """One grid point: the first edge's delay is 10 ps, the second's 30 ps; 2 fJ in each window beyond leakage."""
    index_1, index_2 = [0.05], [0.01]
    ramp, first, second, stop = tables.edge_times(0.05, 0.01, 1)
    window_1, window_2 = (second - first) * 1e-9, (stop - second) * 1e-9
    leak = -1e-9
    energy = 2e-15 / 1.2
    first_high = sense == "positive_unate"
    figures = {"p0_0_d1": 10e-12, "p0_0_d2": 30e-12, "p0_0_sr": 40e-12, "p0_0_sf": 20e-12,
               "p0_0_q1": -energy + leak * window_1, "p0_0_q2": -energy + leak * window_2, "p0_0_l1": leak, "p0_0_l2": leak,
               "p0_0_c1": -2e-15 * 1.2, "p0_0_c2": 2e-15 * 1.2,
               "p0_0_v1": 1.2 if first_high else 0.0, "p0_0_v2": 0.0 if first_high else 1.2}
    return figures, index_1, index_2


@pytest.mark.parametrize("sense, rise, fall", [("negative_unate", 0.03, 0.01), ("positive_unate", 0.01, 0.03)])
def test_edges_go_to_their_own_tables(sense, rise, fall):
    figures, index_1, index_2 = synthetic(sense)
    result, capacitance = tables.arc_tables(figures, TYPICAL, sense, index_1, index_2, 1)
    assert result["cell_rise"][0][0] == pytest.approx(rise)
    assert result["cell_fall"][0][0] == pytest.approx(fall)
    assert result["rise_transition"][0][0] == pytest.approx(0.04)
    assert result["fall_transition"][0][0] == pytest.approx(0.02)
    assert capacitance["rise"] == pytest.approx(0.002) and capacitance["fall"] == pytest.approx(0.002)


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_load_energy_comes_off_the_rising_output_only(sense):
    figures, index_1, index_2 = synthetic(sense)
    result, _ = tables.arc_tables(figures, TYPICAL, sense, index_1, index_2, 1)
    # 2 fJ in each window; the 10 fF load takes 10 fF x 1.44 V^2 = 14.4 fJ from the rising output's window only
    assert result["rise_power"][0][0] == pytest.approx(0.002 - 0.0144)
    assert result["fall_power"][0][0] == pytest.approx(0.002)


def test_an_output_that_does_not_settle_fails():
    figures, index_1, index_2 = synthetic("negative_unate")
    figures["p0_0_v2"] = 1.15
    with pytest.raises(tables.CharacterisationError, match="settles at 1.15"):
        tables.arc_tables(figures, TYPICAL, "negative_unate", index_1, index_2, 1)


def test_a_missing_point_fails():
    figures, index_1, index_2 = synthetic("negative_unate")
    del figures["p0_0_sf"]
    with pytest.raises(tables.CharacterisationError, match="no figure p0_0_sf"):
        tables.arc_tables(figures, TYPICAL, "negative_unate", index_1, index_2, 1)


def test_full_cycle_energy_against_the_liberty(tmp_path):
    built = ROOT / "build" / "charz" / "typ_1p20V_25C.json"
    netlist = ROOT / "build" / "extracted" / "obc_inv_x1.spice"
    results = json.loads(built.read_text())
    arc = results["cells"]["obc_inv_x1"]["arcs"][0]
    i, j = 1, 1
    slew, load = arc["index_1"][i], arc["index_2"][j]
    rise, fall = arc["tables"]["rise_power"][i][j], arc["tables"]["fall_power"][i][j]
    measured = run_cycle("obc_inv_x1", netlist, TYPICAL, ["A", "Y", "VDD", "VSS"], "A", "Y", slew, load, 1, tmp_path / "cycle")
    error, agrees = compare(measured, expected_cycle(rise, fall, load, 1.2))
    assert agrees, f"{error:.1%}"
    # Taking C V^2 off the falling arc as well leaves the cycle short by a whole C V^2.
    error, agrees = compare(measured, expected_cycle(rise, fall - load * 1.44, load, 1.2))
    assert not agrees


def test_liberty_writer_refuses_a_cell_without_results(cells, tmp_path):
    results = {"corner": {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}, "cells": {}}
    with pytest.raises(LibertyWriteError, match="no characterisation of obc_inv_x1"):
        write_liberty(results, {"obc_inv_x1": cells["obc_inv_x1"]}, {"obc_inv_x1": 4.8384}, tmp_path / "x.lib")


SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


@pytest.mark.parametrize("corners", [[TYPICAL, SLOW], [SLOW, TYPICAL]])
def test_the_typical_corner_is_the_tt_one_in_either_order(corners):
    assert typical(corners) is TYPICAL
    assert select(corners, ["slow_1p08V_125C"]) == [SLOW]


@pytest.mark.parametrize("corners", [[SLOW], [TYPICAL, TYPICAL]])
def test_no_or_two_typical_corners_fail(corners):
    with pytest.raises(CornerError, match="corners of the process tt"):
        typical(corners)


# MULTI-INPUT ARCS

@pytest.mark.parametrize("function, held", [("!(A&B)", 1), ("!(A|B)", 0), ("!(B&A)", 1), ("!(B|A)", 0)])
@pytest.mark.parametrize("inputs", [["A", "B"], ["B", "A"]])
def test_each_arc_holds_the_other_input_at_its_non_controlling_level(cells, tmp_path, function, held, inputs):
    from dataclasses import replace

    from obcell.charz import jobs_for
    from obcell.libread import read_liberty
    netlist = tmp_path / "obc_gate.spice"
    netlist.write_text(".subckt obc_gate A B Y VDD VSS\n.ends\n")
    info = replace(cells["obc_inv_x1"], name="obc_gate", pins={**{pin: "input" for pin in inputs}, "Y": "output"},
                   functions={"Y": function})
    decks = {name: deck for name, deck, _ in jobs_for(info, TYPICAL, netlist, read_liberty(ROOT / "tests" / "cases" / "liberty_kit.lib"))}
    assert sorted(decks) == ["A_Y", "B_Y", "leakage"]
    assert f"VSIDE_B B 0 {held * 1.2:g}\n" in decks["A_Y"] and "VSIDE_A" not in decks["A_Y"]
    assert f"VSIDE_A A 0 {held * 1.2:g}\n" in decks["B_Y"] and "VSIDE_B" not in decks["B_Y"]
    assert decks["leakage"].count("\nop\n") == 4


def test_an_input_that_no_output_follows_has_no_side_state():
    from obcell.function import side_states
    assert side_states("A", "B", ["A", "B"]) == []
    assert side_states("A&B&C", "C", ["A", "B", "C"]) == [("positive_unate", {"A": 1, "B": 1})]


def gate(cells, tmp_path, function, inputs=("A", "B")):
    from dataclasses import replace
    netlist = tmp_path / "obc_gate.spice"
    netlist.write_text(".subckt obc_gate A B Y VDD VSS\n.ends\n")
    info = replace(cells["obc_inv_x1"], name="obc_gate", pins={**{pin: "input" for pin in inputs}, "Y": "output"},
                   functions={"Y": function})
    return info, netlist


@pytest.mark.parametrize("inputs", [["A", "B"], ["B", "A"]])
def test_each_side_state_of_an_xor_has_a_deck_of_its_own(cells, tmp_path, inputs):
    from obcell.charz import jobs_for
    from obcell.libread import read_liberty
    info, netlist = gate(cells, tmp_path, "A^B", inputs)
    decks = {name: deck for name, deck, _ in jobs_for(info, TYPICAL, netlist, read_liberty(ROOT / "tests" / "cases" / "liberty_kit.lib"))}
    assert sorted(decks) == ["A_Y_B0", "A_Y_B1", "B_Y_A0", "B_Y_A1", "leakage"]
    for name, deck in decks.items():
        if name != "leakage":
            side, level = name[4], int(name[5])
            assert f"VSIDE_{side} {side} 0 {level * 1.2:g}\n" in deck and f"VSIDE_{name[0]}" not in deck


def test_a_cell_whose_output_never_follows_an_input_fails_by_name(cells, tmp_path):
    from obcell.charz import jobs_for
    from obcell.function import FunctionError
    from obcell.libread import read_liberty
    info, netlist = gate(cells, tmp_path, "B|A&!A")
    with pytest.raises(FunctionError, match=r"the function 'B\|A&!A' never follows A: no levels of B sensitise it"):
        jobs_for(info, TYPICAL, netlist, read_liberty(ROOT / "tests" / "cases" / "liberty_kit.lib"))


# SIDE STATES THAT SHARE A WHEN

def state_arc(rise, fall, when="!B|!C"):
    return {"related": "A", "output": "Y", "sense": "positive_unate", "when": when, "sdf_cond": "-",
            "index_1": [0.1], "index_2": [0.01, 0.02], "tables": {"cell_rise": [rise], "cell_fall": [fall]}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_states_of_one_when_keep_the_slowest_entry_of_each_table(order):
    # the first state is slower in rise at the light load and in fall at the heavy one, the second the other way
    runs = [state_arc([0.30, 0.40], [0.20, 0.50]), state_arc([0.25, 0.45], [0.22, 0.35])]
    other = state_arc([0.9, 0.9], [0.9, 0.9], when="B&C")
    (merged, kept) = tables.slowest([runs[order[0]], other, runs[order[1]]])
    assert merged["tables"] == {"cell_rise": [[0.30, 0.45]], "cell_fall": [[0.22, 0.50]]}
    assert kept["when"] == "B&C" and kept["tables"]["cell_rise"] == [[0.9, 0.9]]
    assert runs[0]["tables"]["cell_rise"] == [[0.30, 0.40]]


def test_unate_arcs_of_different_inputs_or_outputs_stay_apart():
    first = {**state_arc([0.1, 0.2], [0.1, 0.2]), "when": ""}
    assert len(tables.slowest([first, {**first, "related": "B"}, {**first, "output": "Z"}])) == 3


def test_pin_capacitance_is_the_mean_over_its_side_states():
    # 4 and 2 fF rising, 3 and 5 fF falling
    found = [{"rise": 0.004, "fall": 0.003}, {"rise": 0.002, "fall": 0.005}]
    assert tables.mean_capacitance(found) == {"rise": pytest.approx(0.003), "fall": pytest.approx(0.004)}
    assert tables.mean_capacitance(found[:1]) == found[0]


# THE XOR ON ITS SCHEMATIC

def test_xor_arcs_come_out_under_their_whens(xor_schematic):
    results, _ = xor_schematic
    entry = results["cells"]["obc_xor2_x1"]
    assert [(arc["related"], arc["sense"], arc["when"], arc["sdf_cond"]) for arc in entry["arcs"]] == [
        ("A", "positive_unate", "!B", "(B == 1'b0)"), ("A", "negative_unate", "B", "(B == 1'b1)"),
        ("B", "positive_unate", "!A", "(A == 1'b0)"), ("B", "negative_unate", "A", "(A == 1'b1)")]
    assert [when for when, _ in entry["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_xor_against_a_hand_written_deck(xor_schematic, tmp_path):
    results, netlist = xor_schematic
    deck = (ROOT / "tests" / "cases" / "xor2_schematic.sp").read_text()
    hand = ngspice.run(tmp_path / "hand", deck.replace("{models}", str(ngspice.model_library())).replace("{netlist}", str(netlist)))
    # With A risen, Y is high with B low and low with B high.
    assert hand["y0_high"] > 1.19 and hand["y1_high"] < 0.01
    entry = results["cells"]["obc_xor2_x1"]
    low, high = (next(arc for arc in entry["arcs"] if arc["related"] == "A" and arc["when"] == when) for when in ("!B", "B"))
    i, j = 1, 1
    assert (low["index_1"][i], low["index_2"][j]) == (0.0966, 0.0234)

    def ps(arc, table):
        return arc["tables"][table][i][j] * 1000

    assert ps(low, "cell_rise") == pytest.approx(hand["rise_b0_ps"], rel=0.01)
    assert ps(low, "cell_fall") == pytest.approx(hand["fall_b0_ps"], rel=0.01)
    assert ps(high, "cell_fall") == pytest.approx(hand["fall_b1_ps"], rel=0.01)
    assert ps(high, "cell_rise") == pytest.approx(hand["rise_b1_ps"], rel=0.01)
    assert ps(low, "rise_transition") == pytest.approx(hand["slew_rise_b0_ps"], rel=0.01)
    assert ps(high, "fall_transition") == pytest.approx(hand["slew_fall_b1_ps"], rel=0.01)
    # The two side states differ by more than the tolerance in every delay, so swapped whens fail.
    for table, hand_low, hand_high in (("cell_rise", "rise_b0_ps", "rise_b1_ps"), ("cell_fall", "fall_b0_ps", "fall_b1_ps")):
        assert ps(low, table) != pytest.approx(hand[hand_high], rel=0.03)
        assert ps(high, table) != pytest.approx(hand[hand_low], rel=0.03)
    capacitance = entry["capacitance"]["A"]
    assert (capacitance["rise"] + capacitance["fall"]) / 2 * 1000 == pytest.approx(hand["input_ff"], rel=0.01)
    leakage = dict(entry["leakage"])
    assert leakage["!A&!B"] * 1000 == pytest.approx(hand["leakage_b0_pw"], rel=0.01)
    assert leakage["!A&B"] * 1000 == pytest.approx(hand["leakage_b1_pw"], rel=0.01)
    assert leakage["!A&!B"] != pytest.approx(leakage["!A&B"], rel=0.03)


@pytest.mark.parametrize("when, held", [("!B", 0), ("B", 1)])
def test_xor_energy_of_each_when_against_a_full_cycle(xor_schematic, tmp_path, when, held):
    results, netlist = xor_schematic
    arcs = {arc["when"]: arc for arc in results["cells"]["obc_xor2_x1"]["arcs"] if arc["related"] == "A"}
    i, j = 1, 1
    slew, load = arcs[when]["index_1"][i], arcs[when]["index_2"][j]
    measured = run_cycle("obc_xor2_x1", netlist, TYPICAL, ["A", "B", "Y", "VDD", "VSS"], "A", "Y", slew, load, 1,
                         tmp_path / "cycle", held={"B": held})

    def expected(arc):
        return expected_cycle(arc["tables"]["rise_power"][i][j], arc["tables"]["fall_power"][i][j], load, 1.2)

    error, agrees = compare(measured, expected(arcs[when]))
    assert agrees, f"{error:.1%}"
    # the other when's energies miss the cycle
    error, agrees = compare(measured, expected(arcs["B" if when == "!B" else "!B"]))
    assert not agrees


@pytest.mark.parametrize("sense, held", [("positive_unate", 1), ("negative_unate", 0)])
def test_an_xor_arc_timed_in_the_other_side_state_fails(xor_schematic, tmp_path, sense, held):
    from obcell.charz import arc_job
    from obcell.function import Arc
    from obcell.libread import read_liberty
    from conftest import XOR, typical_kit_liberty
    _, netlist = xor_schematic
    # Each sense with B at the other level leaves Y at the rail that the deck does not wait for.
    swapped = Arc("A", sense, ({"B": held},), "B" if held else "!B", f"(B == 1'b{held})")
    name, deck, finish = arc_job(XOR, TYPICAL, netlist, read_liberty(typical_kit_liberty()), ["A", "B", "Y", "VDD", "VSS"],
                                 swapped, {"B": held}, "Y", lambda slews, loads: ([slews[1]], [loads[1]]))
    with pytest.raises(tables.CharacterisationError, match=r"point 0,0: the output settles at .* V, not at the rail"):
        finish(ngspice.run(tmp_path / name, deck))


# FIRST CONSTRAINT SLEW

def edge_results(fast_cell, first=0.005, pulse_first=0.005, fast=0.0064):
    def arc(fall):
        return {"related": "A", "tables": {"rise_transition": [[0.02, 0.04], [0.03, 0.05]],
                                           "fall_transition": [[fall, 0.03], [0.02, 0.04]]}}
    cells = {name: {"arcs": [arc(fast if name == fast_cell else 0.009)]} for name in ("obc_inv_x1", "obc_inv_x8")}
    cells["obc_dlat_x1"] = {"arcs": [arc(0.012)],
                            "constraints": [{"index_1": [first, 0.05], "index_2": [first, 0.05]}],
                            "pulse": {"index_1": [pulse_first, 0.05]}}
    return {"corner": {"name": "typ_1p20V_25C"}, "cells": cells}


@pytest.mark.parametrize("fast_cell", ["obc_inv_x1", "obc_inv_x8"])
def test_constraint_tables_must_start_at_or_below_the_fastest_edge(fast_cell):
    assert fastest_edge(edge_results(fast_cell)) == (0.0064, fast_cell, "fall_transition")
    check_constraint_slews(edge_results(fast_cell, first=0.0064, pulse_first=0.0064))
    with pytest.raises(LibertyWriteError, match=f"obc_dlat_x1: a constraint table starts at 0.0065 ns, above the "
                                                f"0.0064 ns fall_transition of {fast_cell} at typ_1p20V_25C"):
        check_constraint_slews(edge_results(fast_cell, first=0.0065))
    with pytest.raises(LibertyWriteError, match="starts at 0.0065 ns"):
        check_constraint_slews(edge_results(fast_cell, pulse_first=0.0065))


def test_a_missing_transition_table_fails_the_first_slew_check():
    results = edge_results("obc_inv_x1")
    del results["cells"]["obc_inv_x8"]["arcs"][0]["tables"]["fall_transition"]
    with pytest.raises(LibertyWriteError, match="obc_inv_x8: the arc from A has no fall_transition"):
        check_constraint_slews(results)
    results = edge_results("obc_inv_x1")
    for cell in results["cells"].values():
        cell["arcs"] = []
    with pytest.raises(LibertyWriteError, match="no cell has a transition table"):
        check_constraint_slews(results)
    del results["cells"]["obc_dlat_x1"]
    check_constraint_slews(results)


def test_the_built_libraries_start_their_constraints_below_every_edge():
    for built in sorted((ROOT / "build" / "charz").glob("*.json")):
        results = json.loads(built.read_text())
        slew, _, _ = fastest_edge(results)
        assert latch.CONSTRAINT_SLEWS_NS[0] <= slew < latch.BENCH_SLEW_NS
        check_constraint_slews(results)
