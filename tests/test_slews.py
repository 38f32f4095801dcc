import shutil

import pytest

from conftest import ROOT
from obcell.charz.corners import read_corners
from obcell.kit import MODELS, kit_file
from obcell.slews import (ALLOWANCE_PS, DECK, SlewError, allowance, bench_deck, judged, read_by_sta, run_bench,
                          sta_values)

CASES = ROOT / "tests" / "cases"
# The latch's Liberty at slow_1p08V_125C as obcell.liberty wrote it at commit 1bc9710, with the other cells taken
# out: its constraint tables stop at 0.2 ns
TWO_BY_TWO = CASES / "dlat_constraints_2x2_slow.lib"
SLOW = "slow_1p08V_125C"


def constraint_figures(**changes):
    figures = {"setup_rise_ps": 384.4, "setup_fall_ps": 367.7, "hold_rise_ps": -329.5, "hold_fall_ps": -314.2,
               "placed_setup_rise_stored": 1.0, "placed_setup_fall_stored": 1.0, "placed_hold_rise_stored": 0.0,
               "placed_hold_fall_stored": 0.0}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def reads(**changes):
    values = {"setup_rise": 0.3844, "setup_fall": 0.3677, "hold_rise": -0.3295, "hold_fall": -0.3142, "pulse": 0.2}
    values.update(changes)
    return values


def judged_rows(figures, values, pulse=False):
    return {name: (optimistic, wrong) for name, _, _, optimistic, wrong in judged(figures, values, pulse, "test")}


# WHAT STA READS

def test_sta_reads_the_table_at_its_points_with_each_edge_and_sense(tmp_path):
    found = read_by_sta(TWO_BY_TWO, "obc_dlat_x1", 0.05, 0.05, tmp_path)
    assert found == pytest.approx({("setup", "rise"): 0.167188, ("setup", "fall"): 0.161797,
                                   ("hold", "rise"): -0.125703, ("hold", "fall"): -0.107891,
                                   ("pulse", "high"): 0.155461}, abs=1e-6)


def test_sta_extrapolates_the_straight_line_through_the_last_two_points(tmp_path):
    # Hold for D falling at D 0.05 ns against CLK 0.05 and 0.2 ns: -0.107891 and -0.0957031 ns
    by_hand = -0.107891 + (2.5074 - 0.05) / (0.2 - 0.05) * (-0.0957031 + 0.107891)
    found = read_by_sta(TWO_BY_TWO, "obc_dlat_x1", 0.05, 2.5074, tmp_path)
    assert found["hold", "fall"] == pytest.approx(by_hand, abs=2e-6)
    assert by_hand == pytest.approx(0.09178, abs=1e-5)


def test_a_report_without_one_of_its_values_fails(tmp_path):
    read_by_sta(TWO_BY_TWO, "obc_dlat_x1", 0.05, 0.05, tmp_path)
    text = (tmp_path / "sta.log").read_text()
    with pytest.raises(SlewError, match="the hold rise report holds 0 values"):
        sta_values(text.replace("library hold time", "library time", 1), "test")
    with pytest.raises(SlewError, match="no report for pulse high"):
        sta_values(text.replace("=== pulse high", ""), "test")
    with pytest.raises(SlewError, match="OpenSTA said: Warning: nokit"):
        sta_values(text + "Warning: nokit\n", "test")
    with pytest.raises(SlewError, match="is not a number"):
        sta_values(text.replace("library setup time                     -0.167188",
                                "library setup time                     -0.16x"), "test")


def test_a_liberty_without_the_latch_or_readable_text_fails(tmp_path):
    with pytest.raises(SlewError, match="has no latch obc_nokit"):
        read_by_sta(TWO_BY_TWO, "obc_nokit", 0.05, 0.05, tmp_path)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(TWO_BY_TWO.read_text()[:5000])
    with pytest.raises(Exception, match="garbled.lib"):
        read_by_sta(garbled, "obc_dlat_x1", 0.05, 0.05, tmp_path / "run")


# JUDGING

def test_values_that_agree_pass():
    assert set(judged_rows(constraint_figures(), reads()).values()) == {(False, False)}


@pytest.mark.parametrize("swept, read, optimistic", [
    (30.0, 28.01, False), (30.0, 27.99, True),
    (-329.5, -329.5 - 16.47, False), (-329.5, -329.5 - 16.48, True),
    (1000.0, 950.01, False), (1000.0, 949.99, True),
])
def test_a_read_value_just_past_its_allowance_is_optimistic(swept, read, optimistic):
    rows = judged_rows(constraint_figures(hold_rise_ps=swept), reads(hold_rise=read / 1000))
    assert rows["hold_rise"] == (optimistic, False)


def test_the_allowance_is_the_larger_of_its_two_parts():
    assert allowance(10.0) == ALLOWANCE_PS and allowance(-10.0) == ALLOWANCE_PS
    assert allowance(1000.0) == pytest.approx(50.0) and allowance(-1000.0) == pytest.approx(50.0)


@pytest.mark.parametrize("swept, read", [(200.0, 300.0), (300.0, 200.0)])
def test_only_a_read_value_below_the_sweep_is_optimistic(swept, read):
    rows = judged_rows(constraint_figures(setup_fall_ps=swept), reads(setup_fall=read / 1000))
    assert rows["setup_fall"] == (read < swept, False)


def test_a_wrong_store_is_a_lost_level_for_setup_and_a_new_one_for_hold():
    rows = judged_rows(constraint_figures(placed_setup_rise_stored=0.0, placed_hold_fall_stored=1.0), reads())
    assert rows["setup_rise"] == (False, True) and rows["hold_fall"] == (False, True)
    assert rows["setup_fall"] == (False, False) and rows["hold_rise"] == (False, False)


def test_a_pulse_is_judged_with_the_characterisers_margin():
    figures = {"pulse_rise_ps": 141.3, "pulse_fall_ps": 135.4, "placed_pulse_rise_stored": 1.0,
               "placed_pulse_fall_stored": 0.0}
    rows = judged_rows(figures, reads(pulse=0.1554), pulse=True)
    assert rows == {"pulse_rise": (False, False), "pulse_fall": (False, True)}
    rows = judged_rows(figures, reads(pulse=0.1413), pulse=True)
    assert rows["pulse_rise"] == (True, False)


@pytest.mark.parametrize("changes, message", [
    ({"hold_fall_ps": None}, "printed no hold_fall_ps"),
    ({"placed_hold_rise_stored": None}, "printed no placed_hold_rise_stored"),
    ({"placed_setup_fall_stored": 0.5}, "placed_setup_fall_stored is 0.5, not 0 or 1"),
])
def test_a_missing_or_garbled_figure_fails(changes, message):
    with pytest.raises(SlewError, match=message):
        judged(constraint_figures(**changes), reads(), False, "test")


# THE RUN

def test_the_deck_takes_the_runs_slews_and_reads():
    deck = bench_deck(DECK.read_text(), "header.spice", "cells.spice", 0.6408, 0.05, False, reads())
    assert ".param data_slew = 0.6408n clock_slew = 0.05n" in deck
    assert ".param pulse = 0 read_setup_rise = 0.3844n read_setup_fall = 0.3677n read_hold_rise = -0.3295n " \
           "read_hold_fall = -0.3142n read_pulse = 0.2n" in deck
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    with pytest.raises(SlewError, match="holds 0 lines that begin '.param pulse'"):
        bench_deck(DECK.read_text().replace(".param pulse", ".param other"), "h", "c", 0.05, 0.05, True, reads())


@pytest.mark.parametrize("environment, message", [
    ({}, "no \\$SIGNOFF_CORNER"),
    ({"SIGNOFF_CLOCK_SLEW_NS": "fast"}, "'fast', not a slew in ns"),
    ({"SIGNOFF_CLOCK_SLEW_NS": "0"}, "not a positive slew"),
    ({"SIGNOFF_DATA_SLEW_NS": "0.05"}, "no \\$SIGNOFF_CLOCK_SLEW_NS"),
    ({"SIGNOFF_CORNER": "nokit", "SIGNOFF_CLOCK_SLEW_NS": "0.05"}, "no lib/obcell_nokit.lib"),
])
def test_a_run_without_its_settings_fails(environment, message, tmp_path):
    full = {"SIGNOFF_CORNER": SLOW, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)}
    if environment:
        full.update(environment)
    else:
        full = {}
    with pytest.raises(SlewError, match=message):
        run_bench("obc_dlat_x1", full)


def slow_run(folder, liberty_folder, data_slew, clock_slew):
    """One run of the bench at the slow corner, with a header like the one signoff writes."""
    corner = next(corner for corner in read_corners(ROOT / "signoff" / "obcell.limits.toml") if corner.name == SLOW)
    header = folder / "header.spice"
    header.write_text(f"* {SLOW}\n.lib {kit_file(MODELS)} {corner.section}\n.temp {corner.temp:g}\n"
                      f".param vdd={corner.vdd:g}\n")
    environment = {"SIGNOFF_CORNER": SLOW, "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_NETLIST": str(ROOT / "build" / "extracted" / "obc_dlat_x1.spice"),
                   "SIGNOFF_DATA_SLEW_NS": str(data_slew), "SIGNOFF_CLOCK_SLEW_NS": str(clock_slew)}
    lines = run_bench("obc_dlat_x1", environment, liberty_folder)
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


def test_the_two_by_two_tables_let_sta_pass_a_latch_that_stores_the_wrong_value(tmp_path):
    libraries = tmp_path / "lib"
    libraries.mkdir()
    shutil.copyfile(TWO_BY_TWO, libraries / f"obcell_{SLOW}.lib")
    figures = slow_run(tmp_path, libraries, 0.6408, 0.05)
    assert figures["wrong_stores"] == 2 and figures["optimistic"] == 2
    assert figures["read_hold_rise_ps"] == pytest.approx(-390.6, abs=0.1)
    assert figures["swept_hold_rise_ps"] == pytest.approx(-329.5, abs=1.0)


def test_the_committed_liberty_holds_where_the_two_by_two_failed(tmp_path):
    figures = slow_run(tmp_path, ROOT / "lib", 0.6408, 0.05)
    assert figures["wrong_stores"] == 0 and figures["optimistic"] == 0
