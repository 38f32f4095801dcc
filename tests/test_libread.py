import pytest

from conftest import ROOT, typical_kit_liberty
from obcell.libread import LibertyError, read_liberty

CASES = ROOT / "tests" / "cases"
KIT_TYPICAL = typical_kit_liberty()
KIT_SLOW = KIT_TYPICAL.with_name("sg13g2_stdcell_slow_1p08V_125C.lib")


@pytest.fixture(scope="module")
def kit():
    return read_liberty(KIT_TYPICAL)


def test_kit_libraries_read_completely(kit):
    slow = read_liberty(KIT_SLOW)
    for library in (kit, slow):
        assert len(library.cells) > 50
        assert library.time_scale == 1e-9 and library.capacitance_scale == 1e-12 and library.leakage_scale == 1e-12
    assert set(slow.cells) == set(kit.cells)
    assert kit.templates["TIMING_DELAY_7x7ds1"].variables == ("input_net_transition", "total_output_net_capacitance")


def test_kit_inverter(kit):
    cell = kit.cells["sg13g2_inv_1"]
    assert cell.area == 5.4432
    assert cell.leakage == [("A&!Y", 82.469), ("!A&Y", 43.5374)] and cell.cell_leakage_power == 63.0032
    assert cell.pins["A"].direction == "input" and cell.pins["A"].capacitance == 0.00286745
    assert cell.pins["A"].rise_capacitance == 0.0029192 and cell.pins["A"].fall_capacitance == 0.00281571
    timing = cell.pins["Y"].timings[0]
    assert (timing.related_pin, timing.timing_sense, timing.timing_type) == ("A", "negative_unate", "combinational")
    assert set(timing.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert cell.pins["Y"].internal_powers[0].tables["fall_power"].values[0][0] == 0.00154942


def test_kit_table_lookup(kit):
    table = kit.cells["sg13g2_inv_1"].pins["Y"].timings[0].tables["cell_rise"]
    assert table.at(0.0186, 0.001) == 0.0205647
    assert table.at(2.5074, 0.3) == 2.05537

    # Slew 0.0381 ns is a quarter of the way from 0.0186 to 0.0966 and load 0.0122 pF halfway from 0.001 to 0.0234.
    # Along the load, row 1 gives (0.0205647 + 0.0848969) / 2 = 0.0527308 and row 2 gives
    # (0.0398334 + 0.127379) / 2 = 0.0836062. A quarter along the slew, 0.0527308 + 0.25 * 0.0308754 = 0.06044965 ns.
    assert table.at(0.0381, 0.0122) == pytest.approx(0.06044965, rel=1e-9)

    with pytest.raises(LibertyError, match=r"sg13g2_stdcell_typ_1p20V_25C.lib:\d+: 3.0 is outside index_1"):
        table.at(3.0, 0.01)
    with pytest.raises(LibertyError, match="outside index_2"):
        table.at(0.1, 0.0005)


def test_one_dimensional_table(kit):
    power = kit.cells["sg13g2_antennanp"].pins["A"].internal_powers[0].tables["fall_power"]
    assert power.index_2 == [] and len(power.values) == 1 and power.at(0.0186) == 0.00027363
    # Halfway from 0.0186 to 0.0966 ns, (0.00027363 + 0.000274251) / 2 = 0.0002739405.
    assert power.at(0.0576) == pytest.approx(0.0002739405, rel=1e-9)


@pytest.mark.parametrize("case, line, message", [
    ("open_brace", 8, "pin (Y) is inside pin"),
    ("extra_brace", 10, "pin (Y) is inside library"),
    ("unterminated", 7, "an unterminated string"),
    ("row_length", 19, "values row 2 of cell_rise has 2 numbers, its index gives 3"),
    ("bad_number", 19, "value 'nan' is not a number"),
])
def test_garbled_file_names_file_and_line(case, line, message):
    with pytest.raises(LibertyError) as problem:
        read_liberty(CASES / f"liberty_{case}.lib")
    assert str(problem.value).startswith(f"{CASES / f'liberty_{case}.lib'}:{line}: {message}")


def test_missing_file_is_named(tmp_path):
    with pytest.raises(LibertyError, match="cannot read the Liberty .*nokit.lib"):
        read_liberty(tmp_path / "nokit.lib")
