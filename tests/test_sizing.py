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
