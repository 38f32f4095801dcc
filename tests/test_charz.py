import json

import pytest

from conftest import ROOT
from obcell.charz import ngspice, tables
from obcell.charz.corners import Corner, CornerError, read_corners, select, typical
from obcell.charz.energy import compare, expected_cycle, run_cycle
from obcell.liberty import LibertyWriteError, write_liberty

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


def test_an_input_that_no_output_follows_has_no_sensitising_levels():
    from obcell.function import sensitising
    assert sensitising("A", "B", ["A", "B"]) is None
    assert sensitising("A&B&C", "C", ["A", "B", "C"]) == {"A": 1, "B": 1}
