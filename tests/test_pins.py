import pytest

from conftest import ROOT, one_line_error
from obcell.lef import Macro, Pin, read_lef, write_lef
from obcell.pins import PinsError, access, pad_clear, write_report
from obcell.template import region

CASES = ROOT / "tests" / "cases"


def macro(pin_boxes, obstructions=(), width=1440):
    pin = Pin("A", "INPUT", "SIGNAL", {}, [("Metal1", box) for box in pin_boxes])
    return Macro("obc_case", width, 3360, {"A": pin}, [("Metal2", box) for box in obstructions])


# HAND COUNT

def test_buf_x2_pins_against_a_hand_count(template):
    found = {item.pin: item for item in access(read_lef(CASES / "pins_buf_x2.lef")["obc_buf_x2"], template)}

    # The cell is 2.40 um wide, so its tracks are at x = 0.24, 0.72, 1.20, 1.68 and 2.16 um.
    # X is RECT 1.255 0.82 1.415 2.84 and RECT 1.095 1.58 1.255 1.95. Only the track at 1.20 runs through it.
    # Via1 enclosure 0.21 wide and 0.29 tall on x = 1.20 spans x 1.095 to 1.305, which X covers for
    # y 1.58 to 1.95 only, so the centre lies in 1.58 + 0.145 = 1.725 to 1.95 - 0.145 = 1.805.
    # Turned, 0.29 wide, it spans x 1.055 to 1.345 and leaves X at 1.095: no centre.
    # The Metal2 pad is 0.29 tall. The OBS bridge tops out at y 1.42, so the pad's bottom must be at
    # 1.42 + Mn.b = 1.63 or higher, and the centre at 1.63 + 0.145 = 1.775 or higher.
    # One track crossed, one with a landing, centres 1.775 to 1.805.
    assert found["X"].crossed == [1200]
    assert found["X"].windows == {1200: [(1775, 1805)]}

    # A is RECT 0.6 1.53 0.76 1.79, RECT 0.76 1.58 0.825 1.79 and RECT 0.615 1.79 0.825 1.99 about the track at
    # 0.72. The upright enclosure (x 0.615 to 0.825) fits from y 1.58 to 1.99, centres 1.725 to 1.845, and the
    # bridge cuts that to 1.775 to 1.845.
    assert found["A"].crossed == [720]
    assert found["A"].windows == {720: [(1775, 1845)]}


# LIMITS

@pytest.mark.parametrize("gap, clear", [(210, True), (205, False)])
def test_pad_at_and_just_inside_mn_b_from_an_obstruction(template, gap, clear):
    # the pad is 0.20 um wide and 0.29 um tall about (240, 1320): x 140 to 340, y 1175 to 1465
    for box in [(0, 1465 + gap, 1440, 1665 + gap), (0, 975 - gap, 1440, 1175 - gap), (340 + gap, 1000, 540 + gap, 1600)]:
        assert pad_clear(240, 1320, region([box]), template) is clear, box
    found = access(macro([(135, 1175, 345, 1465)], [(0, 1465 + gap, 1440, 1665 + gap)]), template)[0]
    assert found.windows == {240: [(1320, 1320)] if clear else []}


@pytest.mark.parametrize("right, windows", [(345, [(1320, 1320)]), (340, [])])
def test_enclosure_just_fitting_and_just_short(template, right, windows):
    # 0.21 x 0.29 about (240, 1320) needs x 135 to 345 and y 1175 to 1465
    assert access(macro([(135, 1175, right, 1465)]), template)[0].windows == {240: windows}


@pytest.mark.parametrize("right, crossed", [(240, []), (245, [240])])
def test_a_pin_ending_on_a_track_does_not_cross_it(template, right, crossed):
    assert access(macro([(100, 1000, right, 1600)]), template)[0].crossed == crossed


def test_two_runs_on_one_track_are_both_reported(template):
    # two upright landings joined by a strip too narrow for the enclosure
    found = access(macro([(135, 1000, 345, 1290), (215, 1290, 265, 1600), (135, 1600, 345, 1890)]), template)[0]
    assert found.windows == {240: [(1145, 1145), (1745, 1745)]}


# REPORT

def test_report_counts_tracks_and_lists_single_landings(template, tmp_path):
    accesses = access(read_lef(CASES / "pins_buf_x2.lef")["obc_buf_x2"], template)
    text = write_report(accesses, template, tmp_path / "pins.md", "obcell pins")
    assert "| obc_buf_x2 | X | output | 1 | 1 | 1.200: 1.775 to 1.805 |" in text
    assert "on one track only: obc_buf_x2 A, X." in text


def test_a_pin_without_a_landing_fails_after_the_report(template, tmp_path):
    accesses = access(macro([(135, 1175, 340, 1465)]), template)
    with pytest.raises(PinsError, match="obc_case A offer no legal Via1 landing"):
        write_report(accesses, template, tmp_path / "pins.md", "obcell pins")
    assert "| obc_case | A | input | 1 | 0 | none |" in (tmp_path / "pins.md").read_text()


# ROUTED CELLS

def test_routed_pins_land_on_two_tracks_where_the_cell_has_room(template, cells, built, tmp_path):
    # The outputs of obc_inv_x1 and obc_clkbuf_x4 take a landing across two tracks; their inputs settle on one.
    landed = {}
    for name in ("obc_clkbuf_x4", "obc_inv_x1"):
        write_lef(built[name], cells[name], template, tmp_path / f"{name}.lef")
        landed.update({(name, item.pin): len(item.landed) for item in access(read_lef(tmp_path / f"{name}.lef")[name], template)})
    assert landed == {("obc_clkbuf_x4", "A"): 1, ("obc_clkbuf_x4", "X"): 2, ("obc_inv_x1", "A"): 1, ("obc_inv_x1", "Y"): 2}


# COMMAND

def test_pins_without_a_built_lef_is_one_line(project_copy):
    one_line_error(project_copy.run("pins", "obc_inv_x1"), "cannot read build/lef/obc_inv_x1.lef")


def test_pins_on_a_garbled_lef_names_the_line(project_copy):
    folder = project_copy.root / "build" / "lef"
    folder.mkdir(parents=True)
    text = (CASES / "pins_buf_x2.lef").read_text().replace("obc_buf_x2", "obc_inv_x1")
    (folder / "obc_inv_x1.lef").write_text(text.replace("    PORT\n", "    PORT A\n", 1))
    one_line_error(project_copy.run("pins", "obc_inv_x1"), "build/lef/obc_inv_x1.lef:17: cannot read 'PORT A' in the pin block")


def test_a_lef_without_the_cell_fails(project_copy):
    folder = project_copy.root / "build" / "lef"
    folder.mkdir(parents=True)
    (folder / "obc_inv_x1.lef").write_text((CASES / "pins_buf_x2.lef").read_text())
    one_line_error(project_copy.run("pins", "obc_inv_x1"), "build/lef/obc_inv_x1.lef holds no macro obc_inv_x1")
