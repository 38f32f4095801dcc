import dataclasses
import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("clkbuf_sizing", ROOT / "tools" / "clkbuf_sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def test_mismatch_against_a_hand_calculation():
    # |98.75 - 99.07| / 98.91 = 0.3235 %
    assert sizing.mismatch(98.75, 99.07) == pytest.approx(0.3235, abs=1e-4)
    assert sizing.mismatch(99.07, 98.75) == sizing.mismatch(98.75, 99.07)
    # a rise twice the fall is 66.7 %, far past the 10 % limit
    assert sizing.mismatch(200.0, 100.0) == pytest.approx(66.667, abs=1e-3)


LOG = "delay_rise = 9.875e-11\ndelay_fall = 9.907e-11\nslew_rise = 3.748e-11\nslew_fall = 3.595e-11\nslew_input = 5.0e-11\n"


def test_log_figures_are_read_in_picoseconds():
    figures = sizing.parse_log(LOG, "ok.log")
    assert figures["delay_rise"] == pytest.approx(98.75) and figures["slew_fall"] == pytest.approx(35.95)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("slew_fall = 3.595e-11\n", ""), "no value for slew_fall"),
    (LOG + "Error: measure slew_fall failed\n", "failed"),
    ("Note: library couldn't be loaded\n" + LOG, "couldn't be loaded"),
    (LOG.replace("9.907e-11", "-1.0e-11"), "delay_fall = -1"),
])
def test_failed_or_garbled_logs_fail(text, message):
    with pytest.raises(sizing.RunFailure, match=message):
        sizing.parse_log(text, "bad.log")


SIZES = (355, 690, 570, 1000)

X8_DEVICES = (
    [f"XMN1_{finger} N1 A VSS VSS sg13_lv_nmos w=0.355u l=0.13u ng=1" for finger in range(4)]
    + [f"XMP1_{finger} N1 A VDD VDD sg13_lv_pmos w=0.690u l=0.13u ng=1" for finger in range(4)]
    + [f"XMN2_{finger} X N1 VSS VSS sg13_lv_nmos w=0.570u l=0.13u ng=1" for finger in range(8)]
    + [f"XMP2_{finger} X N1 VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1" for finger in range(8)]
)


def device_lines(deck):
    return sorted(line for line in deck.splitlines() if line.startswith("XM"))


def test_x8_deck_has_four_and_eight_fingers_of_each_kind():
    lines = sizing.deck_text(sizing.CELLS["x8"], SIZES, "tt").splitlines()
    assert device_lines("\n".join(lines)) == sorted(X8_DEVICES)
    assert ".SUBCKT obc_clkbuf_x8 A X VDD VSS" in lines
    assert "CLOAD x 0 4.000e-14" in lines


def test_the_committed_x8_netlist_is_the_sized_one():
    sizing.check_netlist(sizing.CELLS["x8"], SIZES, ROOT / "cells" / "obc_clkbuf_x8.cdl")


@pytest.mark.parametrize("changes, message", [
    ({"stage1_fingers": 3}, "0 device lines missing and 2 extra"),
    ({"stage2_fingers": 9}, "2 device lines missing and 0 extra"),
])
def test_a_wrong_finger_count_fails_the_sizing_check(changes, message):
    wrong = dataclasses.replace(sizing.CELLS["x8"], **changes)
    with pytest.raises(sizing.SizingFailure, match=message):
        sizing.check_netlist(wrong, SIZES, ROOT / "cells" / "obc_clkbuf_x8.cdl")
