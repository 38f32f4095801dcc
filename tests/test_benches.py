import re
import subprocess

import pytest

from conftest import ROOT


def bench_figures(bench, corner):
    result = subprocess.run(["signoff", "sim", "signoff/obcell.toml", bench, "--corner", corner], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(l for l in result.stdout.splitlines() if l.startswith(f"{bench} {corner}:"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


@pytest.mark.parametrize("corner", ["typ_1p20V_25C"])
def test_clkbuf_x4_mismatch_against_a_hand_calculation(corner):
    figures = bench_figures("clkbuf_x4", corner)
    rise, fall = figures["delay_rise_ps"], figures["delay_fall_ps"]
    slew_rise, slew_fall = figures["slew_rise_ps"], figures["slew_fall_ps"]
    # |rise - fall| over their mean, in percent, from the figures that the bench printed
    assert figures["delay_mismatch_pct"] == pytest.approx(abs(rise - fall) / ((rise + fall) / 2) * 100, abs=0.01)
    assert figures["slew_mismatch_pct"] == pytest.approx(abs(slew_rise - slew_fall) / ((slew_rise + slew_fall) / 2) * 100, abs=0.01)
    assert figures["input_slew_ps"] == pytest.approx(50, abs=0.5)
