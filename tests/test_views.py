import re

import pytest

from conftest import typical_kit_liberty, typical_liberty
from obcell.area import AreaError, kit_areas, rows
from obcell.lef import write_lef, write_site
from obcell.function import FunctionError, verilog
from obcell.libread import read_liberty
from obcell.verilog import write_verilog


def test_area_row_against_a_hand_calculation(cells, template, built, tmp_path):
    table = rows({"obc_inv_x1": cells["obc_inv_x1"]}, template, built["obc_inv_x1"].parent, kit_liberty())
    # 3 sites of 0.48 um on a 3.36 um row, against sg13g2_inv_1 at 5.4432 um2 in the kit's typical Liberty
    assert table[0]["area"] == pytest.approx(3 * 0.48 * 3.36, abs=1e-9)
    assert table[0]["kit_area"] == pytest.approx(5.4432)
    assert table[0]["ratio"] == pytest.approx(4.8384 / 5.4432, abs=1e-6)


def kit_liberty():
    return typical_kit_liberty()


def test_area_fails_on_a_kit_liberty_without_the_cell(cells, template, built, tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text('library (kit) {\n  cell ("sg13g2_buf_1") {\n    area : 7.0;\n  }\n}\n')
    with pytest.raises(AreaError, match="no cell sg13g2_inv_1"):
        rows({"obc_inv_x1": cells["obc_inv_x1"]}, template, built["obc_inv_x1"].parent, path)


def test_area_fails_on_a_garbled_or_missing_kit_liberty(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text('library (kit) {\n  cell ("sg13g2_inv_1") {\n    pin (A) { }\n')
    with pytest.raises(AreaError, match=r"kit.lib:2: .*never closed"):
        kit_areas(path)
    path.write_text('library (kit) {\n  cell ("sg13g2_inv_1") {\n    pin (A) { }\n  }\n}\n')
    with pytest.raises(AreaError, match="has no area"):
        kit_areas(path)
    with pytest.raises(AreaError, match="cannot read"):
        kit_areas(tmp_path / "nokit.lib")


def test_lef_size_pins_and_site(cells, template, built, tmp_path):
    write_lef(built["obc_clkbuf_x4"], cells["obc_clkbuf_x4"], template, tmp_path / "c.lef")
    text = (tmp_path / "c.lef").read_text()
    assert "SIZE 3.84 BY 3.36 ;" in text and "SITE obcSite ;" in text
    assert re.search(r"PIN VDD\n\s+DIRECTION INOUT ;\n\s+USE POWER ;\n\s+SHAPE ABUTMENT ;", text)
    assert "RECT 0 -0.14 3.84 0.14 ;" in text
    write_site(template, tmp_path / "site.lef")
    assert "SIZE 0.48 BY 3.36 ;" in (tmp_path / "site.lef").read_text()


def test_verilog_functions(cells, tmp_path):
    assert verilog("!A", {"A": "input"}) == "~A"
    assert verilog("1", {}) == "1'b1"
    with pytest.raises(FunctionError, match="cannot write 'B'"):
        verilog("!B", {"A": "input"})
    write_verilog(cells["obc_inv_x1"], tmp_path / "inv.v")
    assert "assign Y = ~A;" in (tmp_path / "inv.v").read_text()


def test_the_latch_model_is_a_latch_with_no_delays(cells, tmp_path):
    write_verilog(cells["obc_dlat_x1"], tmp_path / "latch.v")
    text = (tmp_path / "latch.v").read_text()
    assert "from cells/cells.toml." in text and "Liberty" not in text
    assert "  always @(CLK or D)\n    if (CLK) IQ = D;\n  assign Q = IQ;\n" in text
    assert "posedge" not in text and "specify" not in text


def test_only_flip_flops_are_left_uncharacterised(cells):
    import dataclasses
    from obcell.cli import characterised
    flip_flop = dataclasses.replace(cells["obc_dlat_x1"], name="obc_x", kind="flip-flop", latch=None,
                                    ff={"clocked_on": "CLK", "next_state": "D"})
    assert set(characterised({**cells, "obc_x": flip_flop})) == set(cells)


def test_the_latch_checks_are_the_typical_liberty_at_the_50_ps_point(cells, tmp_path):
    from obcell.charz.latch import CONSTRAINT_POINT
    I, J = CONSTRAINT_POINT
    library = read_liberty(typical_liberty())
    write_verilog(cells["obc_dlat_x1"], tmp_path / "latch.v", library, (1, 1), "lib/typ.lib", CONSTRAINT_POINT)
    text = (tmp_path / "latch.v").read_text()
    pins = library.cells["obc_dlat_x1"].pins
    groups = {timing.timing_type: timing.tables for timing in pins["D"].timings}
    for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        setup, hold = (groups[kind][table].values[I][J] for kind in ("setup_falling", "hold_falling"))
        assert hold < 0
        assert f"    $setuphold(negedge CLK, {edge} D, {setup:.4f}, {hold:.4f});" in text
    width = next(t for t in pins["CLK"].timings if t.timing_type == "min_pulse_width").tables["rise_constraint"]
    assert f"    $width(posedge CLK, {width.values[0][J]:.4f});" in text
    assert "(posedge CLK => (Q +: D)) = (" in text and "(D => Q) = (" in text


def test_specify_delay_is_the_typical_table_entry_at_the_stated_point(cells, tmp_path):
    from obcell.libread import read_liberty
    from obcell.liberty import STATED_POINT
    library = read_liberty(typical_liberty())
    write_verilog(cells["obc_inv_x1"], tmp_path / "inv.v", library, STATED_POINT, "typical")
    text = (tmp_path / "inv.v").read_text()
    rise, fall = re.search(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);", text).groups()
    tables = library.cells["obc_inv_x1"].pins["Y"].timings[0].tables
    i, j = STATED_POINT
    assert float(rise) == pytest.approx(tables["cell_rise"].values[i][j], abs=5e-5)
    assert float(fall) == pytest.approx(tables["cell_fall"].values[i][j], abs=5e-5)
    assert float(rise) != pytest.approx(float(fall), abs=5e-5)


# THE XOR'S LIBERTY AND VERILOG

# 8 planned sites of 0.48 um on the 3.36 um row; the cell has no layout yet to measure
XOR_AREA = 8 * 0.48 * 3.36


def xor_liberty(results, folder):
    from conftest import XOR
    from obcell.liberty import write_liberty
    path = folder / "xor.lib"
    write_liberty(results, {XOR.name: XOR}, {XOR.name: XOR_AREA}, path)
    return path


def test_xor_liberty_writes_each_arc_under_its_when(xor_schematic, tmp_path):
    from obcell.libread import read_liberty
    results, _ = xor_schematic
    path = xor_liberty(results, tmp_path)
    text = path.read_text()
    assert ('      timing () {\n        related_pin : "A";\n        sdf_cond : "(B == 1\'b1)";\n'
            '        timing_sense : negative_unate;\n        timing_type : combinational;\n        when : "B";\n'
            '        cell_rise (delay_table_2x2_1) {\n') in text
    assert '      internal_power () {\n        related_pin : "B";\n        when : "!A";\n        rise_power (' in text
    pin = read_liberty(path).cells["obc_xor2_x1"].pins["Y"]
    assert [(t.related_pin, t.timing_sense, t.when, t.attributes["sdf_cond"]) for t in pin.timings] == [
        ("A", "positive_unate", "!B", "(B == 1'b0)"), ("A", "negative_unate", "B", "(B == 1'b1)"),
        ("B", "positive_unate", "!A", "(A == 1'b0)"), ("B", "negative_unate", "A", "(A == 1'b1)")]
    assert [(power.related_pin, power.when) for power in pin.internal_powers] == [
        ("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    for timing, arc in zip(pin.timings, results["cells"]["obc_xor2_x1"]["arcs"]):
        assert timing.tables["cell_fall"].values[1][1] == pytest.approx(arc["tables"]["cell_fall"][1][1], rel=1e-5)


def test_xor_liberty_without_an_sdf_cond_fails(xor_schematic, tmp_path):
    import copy

    from obcell.liberty import LibertyWriteError
    results = copy.deepcopy(xor_schematic[0])
    del results["cells"]["obc_xor2_x1"]["arcs"][1]["sdf_cond"]
    with pytest.raises(LibertyWriteError, match="obc_xor2_x1: the arc from A to Y when B has no sdf_cond"):
        xor_liberty(results, tmp_path)


def test_xor_specify_holds_each_arc_under_its_condition(xor_schematic, tmp_path):
    from conftest import XOR
    from obcell.libread import read_liberty
    from obcell.liberty import STATED_POINT
    library = read_liberty(xor_liberty(xor_schematic[0], tmp_path))
    write_verilog(XOR, tmp_path / "xor.v", library, STATED_POINT, "xor.lib")
    text = (tmp_path / "xor.v").read_text()
    assert "assign Y = A ^ B;" in text
    found = re.findall(r"    if \(\((\w) == 1'b([01])\)\) \((\w) => Y\) = \(([0-9.]+), ([0-9.]+)\);", text)
    assert [(side, level, pin) for side, level, pin, _, _ in found] == [
        ("B", "0", "A"), ("B", "1", "A"), ("A", "0", "B"), ("A", "1", "B")]
    i, j = STATED_POINT
    for (_, _, _, rise, fall), timing in zip(found, library.cells["obc_xor2_x1"].pins["Y"].timings):
        assert float(rise) == pytest.approx(timing.tables["cell_rise"].values[i][j], abs=5e-5)
        assert float(fall) == pytest.approx(timing.tables["cell_fall"].values[i][j], abs=5e-5)
    # B low and B high differ by more than the rounding in both edges
    (_, _, _, rise_low, fall_low), (_, _, _, rise_high, fall_high) = found[:2]
    assert abs(float(rise_low) - float(rise_high)) > 0.01 and abs(float(fall_low) - float(fall_high)) > 0.01


def test_xor_specify_without_an_sdf_cond_fails(xor_schematic, tmp_path):
    from conftest import XOR
    from obcell.libread import read_liberty
    from obcell.liberty import STATED_POINT
    from obcell.verilog import VerilogError
    library = read_liberty(xor_liberty(xor_schematic[0], tmp_path))
    del library.cells["obc_xor2_x1"].pins["Y"].timings[2].attributes["sdf_cond"]
    with pytest.raises(VerilogError, match="the arc of obc_xor2_x1 from B to Y when !A has no sdf_cond"):
        write_verilog(XOR, tmp_path / "xor.v", library, STATED_POINT, "xor.lib")
