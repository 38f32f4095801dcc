import dataclasses
import json
import re
import shutil

import pytest

from conftest import ROOT, one_line_error, typical_kit_liberty
from obcell.area import (AreaError, Results, latch_measured, listed, measured, read_results, resistance, strength_ratio,
                         write_area)
from obcell.charz import jobs_for, kit_cells, ngspice
from obcell.charz.corners import Corner
from obcell.charz.latch import CONSTRAINT_POINT
from obcell.charz.tables import CharacterisationError
from obcell.liberty import LibertyWriteError, compared_grid
from obcell.libread import read_liberty

CASES = ROOT / "tests" / "cases"
KIT_RESULTS = ROOT / "build" / "charz" / "kit" / "typ_1p20V_25C.json"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
POINTS = (0.0966, 0.0234, 0.3)


@pytest.fixture(scope="module")
def kit_library():
    return read_liberty(typical_kit_liberty())


# KIT CELLS

def test_kit_cells_take_pins_and_functions_from_the_kit_liberty(cells, kit_library):
    chosen = {name: cells[name] for name in ("obc_inv_x1", "obc_clkbuf_x4", "obc_tie", "obc_tap", "obc_fill_x1")}
    found = kit_cells(chosen, kit_library)
    assert list(found) == ["sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_tiehi", "sg13g2_fill_1"]
    assert found["sg13g2_inv_1"].pins == {"Y": "output", "A": "input"}
    assert found["sg13g2_inv_1"].functions == {"Y": "!(A)"}
    assert found["sg13g2_buf_4"].drive == 4 and found["sg13g2_buf_4"].functions == {"X": "A"}
    assert found["sg13g2_tiehi"].pins == {"L_HI": "output"} and found["sg13g2_tiehi"].functions == {"L_HI": "1"}
    assert found["sg13g2_fill_1"].pins == {}


def test_a_kit_cell_missing_from_the_liberty_fails(cells, kit_library):
    wrong = {"obc_inv_x1": dataclasses.replace(cells["obc_inv_x1"], kit="nokit_inv_1")}
    with pytest.raises(CharacterisationError, match="has no cell nokit_inv_1, which obc_inv_x1 is compared with"):
        kit_cells(wrong, kit_library)


@pytest.mark.parametrize("pin, message", [
    ('pin (Y) { direction : "output"; }', "sg13g2_inv_1.Y in .* has no function"),
    ('pin (Y) { direction : "inout"; function : "!A"; }', "has the direction 'inout'"),
])
def test_a_kit_pin_the_characteriser_cannot_take_fails(cells, tmp_path, pin, message):
    path = tmp_path / "kit.lib"
    path.write_text(f"library (kit) {{\n  cell (sg13g2_inv_1) {{\n    area : 5.4432;\n    {pin}\n  }}\n}}\n")
    with pytest.raises(CharacterisationError, match=message):
        kit_cells({"obc_inv_x1": cells["obc_inv_x1"]}, read_liberty(path))


def test_kit_jobs_run_the_two_compared_points_only(cells, kit_library):
    info = kit_cells({"obc_inv_x1": cells["obc_inv_x1"]}, kit_library)["sg13g2_inv_1"]
    netlist = ROOT / "build" / "extracted" / "sg13g2_inv_1.spice"
    jobs = jobs_for(info, TYPICAL, netlist, kit_library, compared_grid)
    assert [name for name, _, _ in jobs] == ["leakage", "A_Y"]
    deck = jobs[1][1]
    assert re.findall(r"alterparam cload=(\S+)", deck) == ["0.0234p", "0.3p"]
    assert "XDUT Y A VDD VSS sg13g2_inv_1" in deck


def test_a_netlist_without_a_liberty_pin_fails(cells, kit_library, tmp_path):
    info = kit_cells({"obc_inv_x1": cells["obc_inv_x1"]}, kit_library)["sg13g2_inv_1"]
    netlist = tmp_path / "sg13g2_inv_1.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y B VDD VSS\n.ends sg13g2_inv_1\n")
    with pytest.raises(CharacterisationError, match="has no port A of sg13g2_inv_1"):
        jobs_for(info, TYPICAL, netlist, kit_library, compared_grid)


def test_compared_grid_is_the_stated_point_and_the_largest_load():
    assert compared_grid([0.01, 0.1, 1.0], [0.001, 0.02, 0.3]) == ([0.1], [0.02, 0.3])
    with pytest.raises(LibertyWriteError, match="no heavier load is left"):
        compared_grid([0.01, 0.1], [0.001, 0.02])


# KIT FIGURE AGAINST A HAND-WRITTEN DECK

def test_kit_inverter_against_a_hand_written_deck(tmp_path):
    deck = (CASES / "kit_inv_1.sp").read_text()
    deck = deck.replace("{models}", str(ngspice.model_library()))
    deck = deck.replace("{netlist}", str(ROOT / "build" / "extracted" / "sg13g2_inv_1.spice"))
    hand = ngspice.run(tmp_path / "hand", deck)
    results = read_results(KIT_RESULTS, "make")
    figures = measured(results, "sg13g2_inv_1", POINTS, 5.4432)
    assert figures["fall_light"] == pytest.approx(hand["fall_ps"], rel=0.01)
    assert figures["rise_light"] == pytest.approx(hand["rise_ps"], rel=0.01)
    assert figures["capacitance"] == pytest.approx(hand["input_ff"], rel=0.01)
    assert figures["leakage"] == pytest.approx(hand["leakage_pw"], rel=0.01)
    # The two edges differ by more than the tolerance, so a swapped pair fails.
    assert figures["rise_light"] != pytest.approx(hand["fall_ps"], rel=0.01)


# FIGURES

def test_kit_liberty_figures_against_its_tables(kit_library):
    figures = listed(kit_library, "sg13g2_inv_1", POINTS, 5.4432)
    # cell_rise row 2 gives 0.127379 and 0.894211 ns at 23.4 and 300 fF, cell_fall 0.11785 and 0.732414 ns
    assert (figures["rise_light"], figures["rise_heavy"]) == (pytest.approx(127.379), pytest.approx(894.211))
    assert (figures["fall_light"], figures["fall_heavy"]) == (pytest.approx(117.85), pytest.approx(732.414))
    # (732.414 - 117.85) ps over (0.3 - 0.0234) pF is 2221.8 ohm
    assert figures["resistance"] == pytest.approx(2221.8, abs=0.1)
    assert figures["capacitance"] == pytest.approx(2.86745) and figures["leakage"] == pytest.approx(63.0032)


def test_our_figures_are_the_full_grid_entries():
    results = read_results(ROOT / "build" / "charz" / "typ_1p20V_25C.json", "make")
    arc = results.cells["obc_inv_x1"]["arcs"][0]
    figures = measured(results, "obc_inv_x1", POINTS, 4.8384)
    assert figures["fall_light"] == pytest.approx(arc["tables"]["cell_fall"][1][1] * 1000)
    assert figures["rise_heavy"] == pytest.approx(arc["tables"]["cell_rise"][1][6] * 1000)
    assert figures["fall_heavy"] == pytest.approx(arc["tables"]["cell_fall"][1][6] * 1000)


def test_fall_resistance_is_the_fall_slope():
    # 600 ps more over 0.2766 pF more is 2169.2 ohm; the rise delays play no part.
    figures = {"fall_light": 100.0, "fall_heavy": 700.0, "rise_light": 1.0, "rise_heavy": 1e6}
    assert resistance(figures, 0.0234, 0.3) == pytest.approx(2169.2, abs=0.1)


@pytest.mark.parametrize("ours, kit, ratio", [
    ({"area": 4.0, "resistance": 2000.0}, {"area": 5.0, "resistance": 1000.0}, 1.6),
    ({"area": 5.0, "resistance": 1000.0}, {"area": 4.0, "resistance": 2000.0}, 0.625),
    ({"area": 4.0, "resistance": None}, {"area": 5.0, "resistance": None}, None),
])
def test_area_times_resistance_over_the_kit_in_both_orders(ours, kit, ratio):
    assert strength_ratio(ours, kit) == (ratio if ratio is None else pytest.approx(ratio))


def arc_results(index_2, arcs=1, leakage=(("A", 0.05),)):
    arc = {"related": "A", "index_1": [0.0966], "index_2": index_2,
           "tables": {"cell_rise": [[0.1] * len(index_2)], "cell_fall": [[0.1] * len(index_2)]}}
    return Results(CASES / "stand_in.json", "typ_1p20V_25C",
                   {"sg13g2_inv_1": {"arcs": [arc] * arcs, "capacitance": {"A": {"rise": 0.003, "fall": 0.003}},
                                     "leakage": [list(entry) for entry in leakage]}})


@pytest.mark.parametrize("results, points, message", [
    (arc_results([0.0234, 0.3]), (0.0966, 0.0234, 0.299), "the table has no load 0.299"),
    (arc_results([0.0234, 0.3], arcs=0), POINTS, "has no arc, but the cell it is compared with has"),
    (arc_results([0.0234, 0.3]), None, "has arcs, but the cell it is compared with has none"),
    (arc_results([0.0234, 0.3], leakage=()), POINTS, "has no leakage"),
])
def test_figures_that_cannot_be_read_fail(results, points, message):
    with pytest.raises(AreaError, match=message):
        measured(results, "sg13g2_inv_1", points, 5.4432)
    with pytest.raises(AreaError, match="has no cell sg13g2_inv_2"):
        measured(results, "sg13g2_inv_2", points, 5.4432)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_cell_of_two_arcs_shows_the_larger_of_each_figure(order):
    results = arc_results([0.0234, 0.3], arcs=2)
    arcs = results.cells["sg13g2_inv_1"]["arcs"]
    slow = {"related": "B", "index_1": [0.0966], "index_2": [0.0234, 0.3],
            "tables": {"cell_rise": [[0.05, 0.2]], "cell_fall": [[0.15, 0.9]]}}
    arcs[:] = [[arcs[0], slow][i] for i in order]
    results.cells["sg13g2_inv_1"]["capacitance"]["B"] = {"rise": 0.002, "fall": 0.002}
    figures = measured(results, "sg13g2_inv_1", POINTS, 5.4432)
    # A: 100 ps both edges at both loads and 3 fF; B: rise 50 and 200 ps, fall 150 and 900 ps, 2 fF
    assert (figures["rise_light"], figures["rise_heavy"]) == (pytest.approx(100.0), pytest.approx(200.0))
    assert (figures["fall_light"], figures["fall_heavy"]) == (pytest.approx(150.0), pytest.approx(900.0))
    assert figures["capacitance"] == pytest.approx(3.0)
    # B's fall rises 750 ps over 0.2766 pF, 2711.5 ohm; A's does not rise at all
    assert figures["resistance"] == pytest.approx(2711.5, abs=0.1)


def four_arcs():
    """An XOR's four arcs, each the largest in one figure: A when !B in light rise, A when B in heavy rise, B when
    !A in light fall and B when A in heavy fall (and so in fall resistance)."""
    def arc(pin, when, rise, fall):
        return {"related": pin, "when": when, "index_1": [0.0966], "index_2": [0.0234, 0.3],
                "tables": {"cell_rise": [rise], "cell_fall": [fall]}}
    return [arc("A", "!B", [0.26, 1.80], [0.19, 0.80]), arc("A", "B", [0.22, 1.90], [0.18, 1.20]),
            arc("B", "!A", [0.24, 1.70], [0.21, 0.70]), arc("B", "A", [0.23, 1.85], [0.17, 1.30])]


@pytest.mark.parametrize("shift", range(4))
def test_a_cell_of_four_arcs_shows_the_largest_of_each_figure(shift):
    arcs = four_arcs()
    results = Results(CASES / "stand_in.json", "typ_1p20V_25C",
                      {"obc_xor2_x1": {"arcs": arcs[shift:] + arcs[:shift], "leakage": [["!A&!B", 0.14], ["A&B", 0.09]],
                                       "capacitance": {"A": {"rise": 0.004, "fall": 0.0042},
                                                       "B": {"rise": 0.0044, "fall": 0.0043}}}})
    figures = measured(results, "obc_xor2_x1", POINTS, 12.9024)
    assert (figures["rise_light"], figures["rise_heavy"]) == (pytest.approx(260.0), pytest.approx(1900.0))
    assert (figures["fall_light"], figures["fall_heavy"]) == (pytest.approx(210.0), pytest.approx(1300.0))
    # B's 4.35 fF against A's 4.1; B when A falls 1130 ps more over 0.2766 pF, 4085.3 ohm; the mean of two leakages
    assert figures["capacitance"] == pytest.approx(4.35)
    assert figures["resistance"] == pytest.approx(4085.3, abs=0.1)
    assert figures["leakage"] == pytest.approx(115.0)


def test_kit_xor_figures_are_the_worst_of_its_six_arcs(kit_library):
    figures = listed(kit_library, "sg13g2_xor2_1", POINTS, 14.5152)
    # Row 2 of each arc's tables: A when !B rises slowest, 0.241829 and 1.83807 ns, and falls slowest at the light
    # load, 0.179129 ns. A's arc without a when and its arc when B fall in 1.30596 ns at 0.3 pF.
    assert (figures["rise_light"], figures["rise_heavy"]) == (pytest.approx(241.829), pytest.approx(1838.07))
    assert (figures["fall_light"], figures["fall_heavy"]) == (pytest.approx(179.129), pytest.approx(1305.96))
    # (1305.96 - 176.361) ps over 0.2766 pF is 4083.9 ohm; A's 5.74527 fF against B's 5.13561
    assert figures["resistance"] == pytest.approx(4083.9, abs=0.1)
    assert figures["capacitance"] == pytest.approx(5.74527)


# LATCHES

def constraint(slews, value):
    """A constraint table over slews on both pins, each entry value(D slew, enable slew)."""
    return [[value(data, enable) for enable in slews] for data in slews]


def latch_entry(enable="CLK", slews=(0.05, 0.2), tpcq=((0.20, 0.23),)):
    """A latch's characterisation with distinct figures at every point, so a wrong index gives a wrong figure."""
    def arc(related, kind, rise, fall):
        return {"related": related, "type": kind, "index_1": [0.0966], "index_2": [0.0234, 0.3],
                "tables": {"cell_rise": [[rise, rise * 4]], "cell_fall": [[fall, fall * 4]]}}
    groups = [{"type": f"{check}_falling", "pin": "D", "related": enable, "index_1": list(slews), "index_2": list(slews),
               "rise_constraint": constraint(slews, lambda data, clock: sign * (0.1 + data + 2 * clock)),
               "fall_constraint": constraint(slews, lambda data, clock: sign * (0.08 + 3 * data + clock))}
              for check, sign in (("setup", 1), ("hold", -1))]
    return {"arcs": [arc("D", "combinational", 0.21, 0.23)] + [arc(enable, "rising_edge", *pair) for pair in tpcq],
            "capacitance": {"D": {"rise": 0.0022, "fall": 0.0024}, enable: {"rise": 0.0038, "fall": 0.0040}},
            "leakage": [["!D&CLK&!Q", 0.17], ["D&CLK&Q", 0.13]], "constraints": groups}


def latch_results(cell="obc_dlat_x1", **options):
    return Results(CASES / "stand_in.json", "typ_1p20V_25C", {cell: latch_entry(**options)})


@pytest.mark.parametrize("slews", [(0.05, 0.2), (0.2, 0.05)])
def test_latch_setup_and_hold_are_the_entries_at_50_ps(slews):
    figures = latch_measured(latch_results(slews=slews), "obc_dlat_x1", ("CLK", "D"), POINTS, 19.3536)
    # 0.1 + 0.05 + 0.1 ns for D rising and 0.08 + 0.15 + 0.05 ns for D falling, hold the same with the sign turned
    assert (figures["setup_rise"], figures["setup_fall"]) == (pytest.approx(250.0), pytest.approx(280.0))
    assert (figures["hold_rise"], figures["hold_fall"]) == (pytest.approx(-250.0), pytest.approx(-280.0))
    assert (figures["tpdq_rise"], figures["tpdq_fall"]) == (pytest.approx(210.0), pytest.approx(230.0))
    assert (figures["data_capacitance"], figures["enable_capacitance"]) == (pytest.approx(2.3), pytest.approx(3.9))
    assert figures["leakage"] == pytest.approx(150.0)


def test_latch_figures_of_the_built_characterisation():
    results = read_results(ROOT / "build" / "charz" / "typ_1p20V_25C.json", "make")
    setup = results.cells["obc_dlat_x1"]["constraints"][0]
    i, j = CONSTRAINT_POINT
    assert setup["type"] == "setup_falling" and setup["index_1"][i] == setup["index_2"][j] == 0.05
    figures = latch_measured(results, "obc_dlat_x1", ("CLK", "D"), POINTS, 19.3536)
    assert figures["setup_rise"] == pytest.approx(setup["rise_constraint"][i][j] * 1000)
    assert figures["setup_fall"] == pytest.approx(setup["fall_constraint"][i][j] * 1000)


@pytest.mark.parametrize("tpcq", [((0.20, 0.25), (0.22, 0.21)), ((0.22, 0.21), (0.20, 0.25))])
def test_a_latch_of_two_enable_arcs_shows_the_larger_of_each_edge(tpcq):
    figures = latch_measured(latch_results(tpcq=tpcq), "obc_dlat_x1", ("CLK", "D"), POINTS, 19.3536)
    assert (figures["tpcq_rise"], figures["tpcq_fall"]) == (pytest.approx(220.0), pytest.approx(250.0))


@pytest.mark.parametrize("cell, enable", [("obc_dlat_x1", "CLK"), ("sg13g2_dlhq_1", "GATE")])
def test_a_latch_without_constraints_fails_by_name(cell, enable):
    results = latch_results(cell, enable=enable)
    del results.cells[cell]["constraints"]
    with pytest.raises(AreaError, match=rf"stand_in.json: {cell} has no constraints, so its setup and hold are unknown$"):
        latch_measured(results, cell, (enable, "D"), POINTS, 19.3536)
    results = latch_results(cell, enable=enable)
    results.cells[cell]["constraints"].pop()
    with pytest.raises(AreaError, match=f"{cell} has no hold_falling constraint of D against {enable}$"):
        latch_measured(results, cell, (enable, "D"), POINTS, 19.3536)
    with pytest.raises(AreaError, match="the table has no D slew 0.05"):
        latch_measured(latch_results(cell, enable=enable, slews=(0.1, 0.2)), cell, (enable, "D"), POINTS, 19.3536)


def test_a_latch_stands_beside_its_kit_cell_in_a_table_of_its_own(cells, template, tmp_path):
    ours = latch_results()
    kit = latch_results("sg13g2_dlhq_1", enable="GATE", tpcq=((0.26, 0.26),))
    out = tmp_path / "area.md"
    write_area({"obc_dlat_x1": cells["obc_dlat_x1"]}, template, ROOT / "build" / "gds", typical_kit_liberty(),
               [(ours, kit)], out)
    text = out.read_text()
    assert "## Latches by one method" in text and "not characterised yet" not in text
    assert "The enable is CLK on obc_dlat_x1 and GATE on sg13g2_dlhq_1." in text
    assert ("| obc_dlat_x1 | 19.3536 | 96.6 | 23.4 | 2.30 | 3.90 | 210.0 | 230.0 | 200.0 | 230.0 | 250.0 | 280.0 | "
            "-250.0 | -280.0 | 150.0 | 0.627 |") in text
    assert "| sg13g2_dlhq_1 | 30.8448 | 96.6 | 23.4 | 2.30 | 3.90 | 210.0 | 230.0 | 260.0 | 260.0 |" in text


# RESULTS FILES

def test_a_missing_or_garbled_characterisation_fails(tmp_path):
    with pytest.raises(AreaError, match=r"no characterisation .*nokit.json; `obcell charz --kit` writes it"):
        read_results(tmp_path / "nokit.json", "`obcell charz --kit`")
    path = tmp_path / "garbled.json"
    path.write_text('{"cells": {')
    with pytest.raises(AreaError, match="garbled.json is garbled"):
        read_results(path, "make")
    path.write_text('{"cells": {}}')
    with pytest.raises(AreaError, match="garbled.json is garbled: no 'corner'"):
        read_results(path, "make")


def test_area_without_the_kit_characterisation_is_one_line(project_copy):
    charz = project_copy.root / "build" / "charz"
    charz.mkdir(parents=True)
    for path in (ROOT / "build" / "charz").glob("*.json"):
        shutil.copyfile(path, charz / path.name)
    done = project_copy.run("area")
    one_line_error(done, "no characterisation build/charz/kit/typ_1p20V_25C.json; `obcell charz --kit` writes it")


# REPORT

def constant(cell, leakage_nw):
    return {cell: {"arcs": [], "capacitance": {}, "leakage": [["", leakage_nw]]}}


def test_cells_without_arcs_show_area_and_leakage(cells, template, built, tmp_path):
    ours = Results(tmp_path / "ours.json", "typ_1p20V_25C", constant("obc_tie", 0.0096))
    kit = Results(tmp_path / "kit.json", "typ_1p20V_25C", constant("sg13g2_tiehi", 0.0532))
    out = tmp_path / "area.md"
    write_area({"obc_tie": cells["obc_tie"]}, template, built["obc_tie"].parent, typical_kit_liberty(), [(ours, kit)], out)
    text = out.read_text()
    assert text.startswith("# Cell area against the kit\n\nGenerated by `build/venv/bin/python -m obcell area`")
    assert "| obc_tie | 3 | 3 | 4.8384 | sg13g2_tiehi | 7.2576 | 0.667 |" in text
    assert "| obc_tie | 4.8384 | - | - | - | - | - | - | - | 9.6 | - | - |" in text
    assert "| sg13g2_tiehi | 7.2576 | - | - | - | - | - | - | - | 53.2 | - | - |" in text
    assert "obc_tie and sg13g2_tiehi have no input, only constant outputs." in text
    # the kit's own Liberty gives sg13g2_tiehi a cell_leakage_power of 58.0661 pW
    assert "| sg13g2_tiehi | 7.2576 | - | - | - | - | - | - | - | 58.1 | - |" in text


def test_results_of_different_corners_fail(cells, template, built, tmp_path):
    ours = Results(tmp_path / "ours.json", "typ_1p20V_25C", constant("obc_tie", 0.0096))
    kit = Results(tmp_path / "kit.json", "slow_1p08V_125C", constant("sg13g2_tiehi", 0.0532))
    with pytest.raises(AreaError, match="ours.json is of typ_1p20V_25C and .*kit.json of slow_1p08V_125C"):
        write_area({"obc_tie": cells["obc_tie"]}, template, built["obc_tie"].parent, typical_kit_liberty(),
                   [(ours, kit)], tmp_path / "area.md")


def test_the_built_kit_results_hold_the_kit_cell_of_every_characterised_cell_at_both_corners(cells):
    from obcell.cli import characterised
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        data = json.loads((KIT_RESULTS.parent / f"{corner}.json").read_text())
        assert sorted(data["cells"]) == sorted({info.kit for info in characterised(cells).values()})
        for entry in data["cells"].values():
            for arc in entry["arcs"]:
                assert len(arc["index_1"]) == 1 and len(arc["index_2"]) == 2
