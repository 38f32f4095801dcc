import itertools
import json
import shutil
import subprocess

import pytest

from conftest import ROOT, typical_liberty
from obcell.charz import latch
from obcell.charz.corners import read_corners, typical
from obcell.charz.tables import CharacterisationError
from obcell.kit import SPICEINIT, kit_file
from obcell.libread import read_liberty
from obcell.liberty import LibertyWriteError, read_results

CASES = ROOT / "tests" / "cases"
I, J = latch.CONSTRAINT_POINT
NAMES = ("CLK", "D", "Q")


def corner():
    return typical(read_corners(ROOT / "signoff" / "obcell.limits.toml"))


def latch_liberty():
    return read_liberty(typical_liberty()).cells["obc_dlat_x1"]


def plain_run(deck, folder):
    """A deck of tests/cases beside the extracted latch and the kit's .spiceinit, run by ngspice alone."""
    shutil.copyfile(CASES / deck, folder / deck)
    shutil.copyfile(ROOT / "build" / "extracted" / "obc_dlat_x1.spice", folder / "obc_dlat_x1.spice")
    shutil.copyfile(kit_file(SPICEINIT), folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": str(kit_file(SPICEINIT).parents[3]),
                               "PDK": "ihp-sg13g2"})
    assert done.returncode == 0 and "Error" not in done.stdout, done.stdout[-2000:]
    return done.stdout


# SECOND SIMULATIONS

def test_setup_of_d_rising_agrees_with_a_plain_offset_scan(tmp_path):
    said = dict(line.split(" = ") for line in plain_run("dlat_setup_scan.sp", tmp_path).splitlines()
                if line.startswith(("setup_ps =", "flat_ps =")))
    setup = next(t for t in latch_liberty().pins["D"].timings if t.timing_type == "setup_falling")
    ours = setup.tables["rise_constraint"].values[I][J] * 1000
    assert abs(float(said["setup_ps"]) - ours) <= 1.0, (said, ours)
    results = json.loads((ROOT / "build" / "charz" / "typ_1p20V_25C.json").read_text())
    group = next(g for g in results["cells"]["obc_dlat_x1"]["constraints"] if g["type"] == "setup_falling")
    assert abs(float(said["flat_ps"]) - group["rise_reference"][I][J] * 1000) <= 1.0


def test_a_closing_clock_edge_costs_what_the_supply_charge_gives(tmp_path):
    plain_run("dlat_clock_energy.sp", tmp_path)
    rows = [tuple(float(word) for word in line.split()) for line in (tmp_path / "supply.txt").read_text().splitlines()
            if line.strip()]

    # Charge by the trapezoid rule over each closing edge's window, less the current left at its end
    def energy(start, length=0.031e-9 + 1e-9):
        points = [(time, current) for time, current, *_ in rows if start <= time <= start + length]
        charge = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
        return -(charge - points[-1][1] * (points[-1][0] - points[0][0])) * 1.2 * 1e12

    by_hand = (energy(1e-9) + energy(6e-9)) / 2
    power = next(p for p in latch_liberty().pins["CLK"].internal_powers if not p.when)
    assert power.tables["fall_power"].index_1[0] == pytest.approx(0.0186)
    assert power.tables["fall_power"].values[0][0] == pytest.approx(by_hand, rel=0.05)
    # The opening edge of CLK draws almost nothing from VDD, so a swapped edge would miss by far more.
    assert abs(power.tables["rise_power"].values[0][0]) < 0.2 * by_hand


# SWEEPS

def sweep(**changes):
    figures = {"grid_offset0": 560e-12, "grid_offset11": -100e-12, "lost_at": 8.0, "failing_at": 8.0,
               "edge_pass": 109.766e-12, "edge_fail": 109.531e-12, "reference": 123.805e-12,
               "crossing_pass": 115.625e-12, "crossing_fail": 115.391e-12}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def test_a_sweep_gives_its_passing_end_and_reference():
    result = latch.swept(sweep(), "test", "setup")
    assert result["value"] == pytest.approx(0.115625)
    assert result["reference"] == pytest.approx(0.123805) and result["lost_ns"] == pytest.approx(0.109766)
    assert "reference" not in latch.swept(sweep(), "test", "hold")


def test_the_counts_give_a_bracket_under_a_quarter_picosecond():
    assert latch.OFFSET_STEP_NS * 1000 / 2 ** latch.BISECTIONS < latch.BRACKET_PS
    assert latch.OFFSET_STEP_NS * 1000 / 2 ** (latch.BISECTIONS - 1) > latch.BRACKET_PS
    deck = latch.constraint_deck("obc_dlat_x1", "latch.spice", corner(), ["D", "CLK", "Q", "VDD", "VSS"], NAMES,
                                 "setup", "rise", 0.05, 0.05)
    assert deck.count(f"while k < {latch.GRID_OFFSETS}") == 2 and deck.count(f"while step < {latch.BISECTIONS}") == 2


@pytest.mark.parametrize("data_slew, clock_slew", itertools.product(latch.CONSTRAINT_SLEWS_NS, repeat=2))
def test_slower_ramps_widen_the_step_and_keep_the_bracket(data_slew, clock_slew):
    step, bisections = latch.grid(latch.ramp_growth(data_slew, clock_slew))
    assert step >= latch.OFFSET_STEP_NS
    assert step * 1000 / 2 ** bisections <= latch.OFFSET_STEP_NS * 1000 / 2 ** latch.BISECTIONS < latch.BRACKET_PS
    deck = latch.constraint_deck("obc_dlat_x1", "latch.spice", corner(), ["D", "CLK", "Q", "VDD", "VSS"], NAMES,
                                 "hold", "fall", data_slew, clock_slew)
    assert deck.count(f"while step < {bisections}") == 2


@pytest.mark.parametrize("slews, step_ps", [((0.05, 0.05), 4.1667), ((0.0501, 2.5074), 4.175), ((0.0499, 0.06), 4.1667),
                                             ((0.005,), 4.1667), ((0.119, 0.2), 9.9167), ((0.121, 2.5074), 10.0)])
def test_the_time_step_is_a_twentieth_of_the_faster_ramp_within_its_bounds(slews, step_ps):
    assert latch.time_step(*slews) * 1000 == pytest.approx(step_ps, abs=1e-4)


def test_a_setup_run_starts_with_d_and_a_hold_run_with_clk():
    decks = {check: latch.constraint_deck("obc_dlat_x1", "latch.spice", corner(), ["D", "CLK", "Q", "VDD", "VSS"],
                                          NAMES, check, "rise", 2.5074, 0.05) for check in ("setup", "hold")}
    assert "let earliest = 2.3895e-09 + o" in decks["setup"] and "let latest = closing - o + " in decks["setup"]
    assert "let earliest = 2.3895e-09 - o" in decks["hold"] and "let latest = closing + o + " in decks["hold"]


def test_every_constraint_of_the_liberty_lies_inside_its_sweeps_grid():
    for each in read_corners(ROOT / "signoff" / "obcell.limits.toml"):
        cell = read_liberty(ROOT / "lib" / f"obcell_{each.name}.lib").cells["obc_dlat_x1"]
        for timing in cell.pins["D"].timings:
            check = {"setup_falling": "setup", "hold_falling": "hold"}.get(timing.timing_type)
            if check is None:
                continue
            for table in (timing.tables["rise_constraint"], timing.tables["fall_constraint"]):
                assert list(table.index_1) == list(table.index_2) == list(latch.CONSTRAINT_SLEWS_NS)
                for (i, data_slew), (j, clock_slew) in itertools.product(enumerate(table.index_1), repeat=2):
                    safe, step, _ = latch.window(check, data_slew, clock_slew)
                    assert safe - (latch.GRID_OFFSETS - 1) * step < table.values[i][j] < safe


@pytest.mark.parametrize("fail, passes", [(115.391e-12, True), (115.155e-12, False)])
def test_a_bracket_just_past_the_bisection_count_fails(fail, passes):
    if passes:
        latch.swept(sweep(crossing_fail=fail), "test", "setup")
    else:
        with pytest.raises(CharacterisationError, match="bracketed to 0.470 ps, wider than 0.25 ps"):
            latch.swept(sweep(crossing_fail=fail), "test", "setup")


@pytest.mark.parametrize("changes, message", [
    ({"lost_at": 0.0}, "Q does not store the new level even at the safe end of the sweep, 560.0 ps"),
    ({"lost_at": -1.0}, "Q never fails to store the new level between 560.0 and -100.0 ps"),
    ({"failing_at": 0.0}, "D-to-Q is 10% above its reference even at the safe end"),
    ({"crossing_pass": None}, "the sweep printed no crossing_pass"),
])
def test_a_sweep_that_never_crosses_is_named(changes, message):
    with pytest.raises(CharacterisationError, match=message):
        latch.swept(sweep(**changes), "test", "setup")


def test_a_hold_sweep_flipped_at_its_safe_end_is_named():
    with pytest.raises(CharacterisationError, match="Q stores the new level even at the safe end"):
        latch.swept(sweep(lost_at=0.0), "test", "hold")


def test_a_pulse_that_never_stores_is_named():
    figures = {"grid_offset0": 660e-12, "grid_offset11": 0.0, "grid_excursion0": 0.0, "lost_at": 0.0}
    with pytest.raises(CharacterisationError, match="even a pulse of 660.0 ps stores nothing"):
        latch.pulsed(figures, "test", 1.2)


# INTERPOLATION GUARD

SLEWS = list(latch.CONSTRAINT_SLEWS_NS)


def interpolated(slews, values, x):
    k = max(n for n in range(len(slews) - 1) if slews[n] <= x)
    share = (x - slews[k]) / (slews[k + 1] - slews[k])
    return values[k] + share * (values[k + 1] - values[k])


def test_a_downward_bend_is_raised_so_that_interpolation_stays_on_or_above_it():
    def curve(x):
        return 500 * x - 100 * x * x
    raised = [curve(x) + error for x, error in zip(SLEWS, latch.chord_errors(SLEWS, [curve(x) for x in SLEWS], I))]
    for k in [I - 1] + list(range(I + 1, len(SLEWS) - 1)):
        for share in (0.05, 0.25, 0.5, 0.75, 0.95):
            x = SLEWS[k] + share * (SLEWS[k + 1] - SLEWS[k])
            assert interpolated(SLEWS, raised, x) >= curve(x) - 1e-9
    # A quadratic's second differences are exact, so the widest interval's midpoint is met exactly
    middle = (SLEWS[-2] + SLEWS[-1]) / 2
    assert interpolated(SLEWS, raised, middle) == pytest.approx(curve(middle))
    assert raised[I] == curve(SLEWS[I])


def test_the_interval_below_the_kept_point_is_raised_at_its_lower_end_only():
    slews, values = [0.005, 0.05, 0.174], [0.0, 1.0, 1.5]
    bend = 2 * ((1.5 - 1.0) / 0.124 - 1.0 / 0.045) / 0.169
    errors = latch.chord_errors(slews, values, 1)
    assert errors == [pytest.approx(-bend * 0.045 ** 2 / 2), 0.0, 0.0]
    # Held at the lower end instead, the same line raises both ends of its upper interval
    held_low = latch.chord_errors(slews, values, 0)
    assert held_low[0] == 0.0 and held_low[1] == held_low[2] == pytest.approx(-bend * 0.124 ** 2 / 8)


def test_an_upward_bend_is_left_as_it_is():
    assert latch.chord_errors(SLEWS, [100 * x * x + 3 * x for x in SLEWS], I) == [0.0] * len(SLEWS)


@pytest.mark.parametrize("flip", [False, True])
def test_only_the_downward_end_of_a_line_is_raised(flip):
    bend = [-(x - 1.0) ** 3 for x in SLEWS]
    errors = latch.chord_errors(SLEWS, [-value for value in bend] if flip else bend, I)
    # The curve bends down above 1 ns unflipped and below it flipped
    if flip:
        assert errors[0] > 0 and errors[I] == errors[6] == 0.0 and all(error > 0 for error in errors[2:6])
    else:
        assert errors[:4] == [0.0] * 4 and all(error > 0 for error in errors[4:])


def test_the_table_takes_each_axis_guard():
    def down(x):
        return 500 * x - 100 * x * x

    def across(x):
        return 40 * x * x
    table = [[down(x) + across(y) for y in SLEWS] for x in SLEWS]
    raised = latch.guarded(table, SLEWS)
    errors = latch.chord_errors(SLEWS, [down(x) for x in SLEWS], I)
    for i, j in itertools.product(range(len(SLEWS)), repeat=2):
        assert raised[i][j] - table[i][j] == pytest.approx(errors[i])
    assert raised[I][J] == table[I][J]


def test_a_line_of_two_points_is_left_and_a_short_or_unheld_line_fails():
    assert latch.chord_errors([0.05, 0.2], [1.0, 0.5], 0) == [0.0, 0.0]
    with pytest.raises(CharacterisationError, match="holds 2 values over 3 slews"):
        latch.chord_errors([0.05, 0.2, 0.6], [1.0, 0.5], 0)
    with pytest.raises(CharacterisationError, match="of 3 slews holds no point 3 to keep"):
        latch.chord_errors([0.05, 0.2, 0.6], [1.0, 0.5, 0.2], 3)
    with pytest.raises(CharacterisationError, match="0.04, 0.2, 0.6 ns hold no benches' point of 0.05 ns"):
        latch.guarded([[1.0] * 3] * 3, [0.04, 0.2, 0.6])


# JOINED TABLES

def points(setup_rise, setup_fall, pulse_rise, pulse_fall):
    index = [0.05, 0.2]
    found = []
    for check in ("setup", "hold"):
        for edge, value in (("rise", setup_rise), ("fall", setup_fall)):
            for i in range(2):
                for j in range(2):
                    point = {"check": check, "edge": edge, "i": i, "j": j, "index": index, "value": value + i + 10 * j,
                             "bracket_ps": 0.234, "lost_ns": 0.0}
                    if check == "setup":
                        point["reference"] = 0.12
                    found.append(point)
    pulses = [{"edge": edge, "j": j, "index": index, "value": value + j, "bracket_ps": 0.234}
              for edge, value in (("rise", pulse_rise), ("fall", pulse_fall)) for j in range(2)]
    return {"constraint_points": found, "pulse_points": pulses}


@pytest.mark.parametrize("rise, fall", [(0.3, 0.1), (0.1, 0.3)])
def test_each_data_edge_keeps_its_own_table_and_the_wider_pulse_is_taken(cells, rise, fall):
    entry = points(rise, fall, rise, fall)
    latch.finish_cell(entry, cells["obc_dlat_x1"])
    setup = next(g for g in entry["constraints"] if g["type"] == "setup_falling")
    assert setup["rise_constraint"][0][0] == rise and setup["fall_constraint"][0][0] == fall
    assert setup["rise_constraint"][1][0] == rise + 1 and setup["rise_constraint"][0][1] == rise + 10
    assert entry["pulse"]["rise_constraint"] == [max(rise, fall), max(rise, fall) + 1]


def test_a_missing_constraint_point_is_named(cells):
    entry = points(0.1, 0.1, 0.1, 0.1)
    entry["constraint_points"].pop()
    with pytest.raises(CharacterisationError, match="3 of 4 hold points for D falling"):
        latch.finish_cell(entry, cells["obc_dlat_x1"])


def clock_figures(levels=latch.LEVELS_AFTER):
    figures = {}
    for n, level in enumerate(levels, 1):
        figures |= {f"p0_0_q{n}": -1e-15, f"p0_0_l{n}": 0.0, f"p0_0_v{n}": level * 1.2}
    return figures | {"p0_0_d1": 1e-10, "p0_0_d2": 1e-10, "p0_0_sr": 5e-11, "p0_0_sf": 5e-11, "p0_0_cr": -4e-15,
                      "p0_0_cf": 4e-15}


def test_a_clock_edge_where_q_never_switches_is_named():
    assert latch.clock_arc_tables(clock_figures(), corner(), [0.05], [0.005], 1, "test")[0]["cell_rise"] == [[0.1]]
    with pytest.raises(CharacterisationError, match="after event 3 Q settles at 0 V, not at 1.2 V"):
        latch.clock_arc_tables(clock_figures([0] * 8), corner(), [0.05], [0.005], 1, "test")


def test_a_leakage_state_that_lost_its_level_is_named():
    figures = {f"{state}{stored}_{name}": (stored * 1.2 if name == "level" else 1e-10)
               for stored in (0, 1) for state in ("transparent", "closed", "moved") for name in ("leakage", "level")}
    values = latch.leakage_values(figures, corner(), NAMES, "test")
    assert [when for when, _ in values] == ["!D&CLK&!Q", "!D&!CLK&!Q", "D&!CLK&!Q", "D&CLK&Q", "D&!CLK&Q",
                                            "!D&!CLK&Q"]
    figures["moved1_level"] = 0.0
    with pytest.raises(CharacterisationError, match="Q sits at 0 V in the moved state, not at 1.2 V"):
        latch.leakage_values(figures, corner(), NAMES, "test")


# RESULT FILES

def test_a_missing_or_garbled_result_file_fails(tmp_path):
    with pytest.raises(LibertyWriteError, match="cannot read"):
        read_results(tmp_path / "nokit.json")
    (tmp_path / "garbled.json").write_text('{"corner": ')
    with pytest.raises(LibertyWriteError, match="garbled.json is garbled"):
        read_results(tmp_path / "garbled.json")
