import pytest

from conftest import ROOT
from obcell.lef import LefError, antenna_lines, lacking_antenna, parse_lef, read_lef, write_lef


def figures(path, cell):
    return {name: pin.figures for name, pin in read_lef(path)[cell].pins.items()}


# HAND CALCULATIONS

def test_clkbuf_x4_antenna_areas_against_a_hand_calculation(rules, template, cells, built, tmp_path):
    write_lef(built["obc_clkbuf_x4"], cells["obc_clkbuf_x4"], template, tmp_path / "c.lef")
    found = figures(tmp_path / "c.lef", "obc_clkbuf_x4")

    # A gates MN1_0 and MN1_1 (w = 0.355 um) and MP1_0 and MP1_1 (w = 0.690 um) of cells/obc_clkbuf_x4.cdl,
    # each drawn at the template's gate length of 0.13 um:
    #   (2 x 0.355 + 2 x 0.690) x 0.13 = 2.09 x 0.13 = 0.2717 um2
    length = template.length / 1000
    assert length == 0.13
    assert found["A"]["ANTENNAGATEAREA"] == pytest.approx((2 * 0.355 + 2 * 0.690) * length, abs=1e-6)
    assert found["A"]["ANTENNAGATEAREA"] == pytest.approx(0.2717, abs=1e-6)

    # X is the drain of the four MN2 fingers (w = 0.570 um) and the four MP2 fingers (w = 1.000 um). Each X
    # contact column lies between two second-stage gates and serves both, so two columns carry X on each side.
    # Between two gates a column is Cnt_f + Cnt_a + Cnt_f = 0.11 + 0.16 + 0.11 = 0.38 um wide; a column at a
    # strip end would be Cnt_c + Cnt_a + Cnt_f = 0.07 + 0.16 + 0.11 = 0.34 um, and X has none.
    #   2 x 0.38 x (0.570 + 1.000) = 1.1932 um2
    column = (2 * rules["Cnt_f"] + rules["Cnt_a"])
    assert column == pytest.approx(0.38)
    assert found["X"]["ANTENNADIFFAREA"] == pytest.approx(2 * column * (0.570 + 1.000), abs=1e-6)
    assert found["X"]["ANTENNADIFFAREA"] == pytest.approx(1.1932, abs=1e-6)
    assert "ANTENNADIFFAREA" not in found["A"] and "ANTENNAGATEAREA" not in found["X"]


def test_tie_outputs_carry_their_diffusion_and_the_gate_they_drive(rules, template, cells, built, tmp_path):
    write_lef(built["obc_tie"], cells["obc_tie"], template, tmp_path / "t.lef")
    found = figures(tmp_path / "t.lef", "obc_tie")
    # HI is the drain of MP0 (w = 0.30 um) in a strip-end column of Cnt_c + Cnt_a + Cnt_f = 0.34 um,
    # and gates MN0 (w = 0.30 um): 0.34 x 0.30 = 0.102 um2 of diffusion, 0.30 x 0.13 = 0.039 um2 of gate.
    # LO mirrors it with MN0's drain and MP0's gate.
    end_column = rules["Cnt_c"] + rules["Cnt_a"] + rules["Cnt_f"]
    assert end_column * 0.30 == pytest.approx(0.102)
    for pin in ("HI", "LO"):
        assert found[pin]["ANTENNADIFFAREA"] == pytest.approx(end_column * 0.30, abs=1e-6)
        assert found[pin]["ANTENNAGATEAREA"] == pytest.approx(0.30 * 0.13, abs=1e-6)


def test_lef_places_the_figures_as_the_kit_does(template, cells, built, tmp_path):
    write_lef(built["obc_clkbuf_x4"], cells["obc_clkbuf_x4"], template, tmp_path / "c.lef")
    text = (tmp_path / "c.lef").read_text()
    assert ("    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNAGATEAREA 0.2717 LAYER Metal1 ;\n    PORT\n") in text
    assert "    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 1.1932 LAYER Metal1 ;\n    PORT\n" in text


def test_a_pin_without_its_gate_or_diffusion_fails():
    with pytest.raises(LefError, match="input pin A reaches no gate"):
        antenna_lines("obc_x", "A", "INPUT", 0, 1000)
    with pytest.raises(LefError, match="output pin Y reaches no diffusion"):
        antenna_lines("obc_x", "Y", "OUTPUT", 1000, 0)


# MISSING FIGURES

def test_every_committed_lef_carries_its_antenna_figures():
    paths = sorted((ROOT / "lef").glob("*.lef"))
    signal = 0
    for path in paths:
        text = path.read_text()
        assert lacking_antenna(text, str(path)) == [], path.name
        signal += sum(pin.use == "SIGNAL" for macro in parse_lef(text, str(path)).values() for pin in macro.pins.values())
    assert len(paths) >= 11 and signal >= 16


@pytest.mark.parametrize("line, pin", [("      ANTENNAGATEAREA 0.2717 LAYER Metal1 ;\n", "A"),
                                       ("    ANTENNADIFFAREA 1.1932 LAYER Metal1 ;\n", "X")])
def test_a_lef_with_one_figure_removed_names_the_pin(line, pin):
    text = (ROOT / "lef" / "obc_clkbuf_x4.lef").read_text()
    assert text.count(line) == 1
    assert lacking_antenna(text.replace(line, "")) == [f"obc_clkbuf_x4 {pin}"]


def test_a_zero_figure_counts_as_missing():
    text = (ROOT / "lef" / "obc_clkbuf_x4.lef").read_text().replace("ANTENNAGATEAREA 0.2717", "ANTENNAGATEAREA 0")
    assert lacking_antenna(text) == ["obc_clkbuf_x4 A"]


# READING

@pytest.mark.parametrize("old, new, message", [
    ("    USE SIGNAL ;\n", "    USE SIGNAL\n", r"c.lef:\d+: cannot read 'USE SIGNAL'"),
    ("ANTENNAGATEAREA 0.2717", "ANTENNAGATEAREA 0.27x7", r"c.lef:\d+: ANTENNAGATEAREA has a value that is not a number"),
    ("        RECT 0 -0.14 3.84 0.14 ;\n", "        RECT 0 -0.14 3.84 ;\n", r"c.lef:\d+: RECT takes 4 values"),
    ("  END A\n", "", r"c.lef:\d+: cannot read 'PIN X' in the pin block"),
    ("END LIBRARY\n", "", "c.lef ends without END LIBRARY"),
])
def test_a_garbled_lef_fails_naming_its_line(tmp_path, old, new, message):
    text = (ROOT / "lef" / "obc_clkbuf_x4.lef").read_text()
    assert old in text
    path = tmp_path / "c.lef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LefError, match=message):
        read_lef(path)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(LefError, match="cannot read .*nokit.lef"):
        read_lef(tmp_path / "nokit.lef")


@pytest.mark.parametrize("bridged, gate", [(True, 0.26 * 0.13), (False, 0)])
def test_a_metal2_bridge_carries_the_net_to_its_gate(rules, bridged, gate):
    import klayout.db as db
    from obcell.lef import antenna_areas

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("obc_case")

    def draw(name, *box):
        cell.shapes(layout.layer(*rules.layer(name))).insert(db.Box(*box))

    # the pin's Metal1 at the left, a Via1 and Metal2 bar to a second Metal1 piece, a contact onto a
    # 0.13 um poly line that crosses 0.26 um of diffusion
    draw("Metal1", 0, 0, 300, 300)
    draw("Via1", 55, 55, 245, 245)
    draw("Via1", 1055, 55, 1245, 245)
    draw("Metal1", 1000, 0, 1300, 300)
    draw("Cont", 1070, 70, 1230, 230)
    draw("GatPoly", 1000, 0, 1300, 300)
    draw("GatPoly", 1085, 300, 1215, 1000)
    draw("Activ", 800, 600, 1500, 860)
    if bridged:
        draw("Metal2", 0, 0, 1300, 300)
    gate_area, diffusion_area = antenna_areas(layout, cell, rules, {"A": db.Point(150, 150)})["A"]
    assert gate_area / 1e6 == pytest.approx(gate, abs=1e-9)
    assert diffusion_area == 0
