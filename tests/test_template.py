import copy

import klayout.db as db
import pytest

from conftest import CENTRAL, ROOT, build, read
from obcell.template import Template, TemplateError, check_cell


def findings(path, name, template, change=None, is_tap=False):
    layout = read(path)
    cell = layout.cell(name)
    if change:
        change(layout, cell)
    return check_cell(layout, cell, template, is_tap)


def layer(layout, rules, name):
    return layout.layer(*rules.layer(name))


def replace(layout, cell, index, *boxes):
    cell.shapes(index).clear()
    for box in boxes:
        cell.shapes(index).insert(db.Box(*box))


def test_every_central_cell_fits(built, template):
    for name in CENTRAL:
        assert findings(built[name], name, template, is_tap=name == "obc_tap") == [], name


# CASES JUST PAST EACH LIMIT

def test_rail_five_nm_too_wide(built, template, rules):
    def widen(layout, cell):
        cell.shapes(layer(layout, rules, "Metal1")).insert(db.Box(0, -145, 1440, 145))
        cell.shapes(layer(layout, rules, "Metal1.pin")).insert(db.Box(0, -145, 1440, 145))
    found = findings(built["obc_inv_x1"], "obc_inv_x1", template, widen)
    assert any("rails end at" in f for f in found) and any("wider than 280" in f for f in found)


@pytest.mark.parametrize("edge", [0, 1, 2, 3])
def test_nwell_edge_one_grid_off(built, template, rules, edge):
    box = [-template.nwell_side, template.nwell_bottom, 1440 + template.nwell_side, template.nwell_top]
    box[edge] += 5 if edge in (1, 3) else -5 if edge == 0 else 5

    def move(layout, cell):
        replace(layout, cell, layer(layout, rules, "NWell"), box)
    assert any(f.startswith("NWell is") for f in findings(built["obc_inv_x1"], "obc_inv_x1", template, move))


def test_psd_overhang_one_grid_off(built, template, rules):
    def move(layout, cell):
        replace(layout, cell, layer(layout, rules, "pSD"),
                (-template.psd_side + 5, template.psd_bottom, 1440 + template.psd_side, template.psd_top),
                template.tie_implant(1440))
    found = findings(built["obc_inv_x1"], "obc_inv_x1", template, move)
    assert found == [f"pSD differs from the template's by XOR at ({-template.psd_side}, {template.psd_bottom}, "
                     f"{-template.psd_side + 5}, {template.psd_top})"]


@pytest.mark.parametrize("left, fails", [(100, True), (105, False)])
def test_diffusion_at_and_one_grid_inside_the_margin(built, template, rules, left, fails):
    def add(layout, cell):
        cell.shapes(layer(layout, rules, "Activ")).insert(db.Box(left, 2000, left + 300, 2600))
        cell.shapes(layer(layout, rules, "GatPoly")).insert(db.Box(left + 100, 1900, left + 230, 2700))
    found = findings(built["obc_inv_x1"], "obc_inv_x1", template, add)
    assert any("side margin" in f for f in found) == fails


def test_width_not_whole_sites(built, template, rules):
    def stretch(layout, cell):
        replace(layout, cell, layer(layout, rules, "prBoundary"), (0, 0, 1445, template.height))
    assert any("not a whole number" in f for f in findings(built["obc_inv_x1"], "obc_inv_x1", template, stretch))


def test_a_cell_over_its_planned_sites_is_drawn_wider_and_fits(rules, template, cells, tmp_path):
    # Width is an area figure for sign-off's goals, never a template fault that stops the build.
    smaller = copy.copy(template)
    smaller.planned = dict(template.planned, obc_inv_x1=2)
    layout = read(build("obc_inv_x1", rules, smaller, cells, tmp_path))
    cell = layout.cell("obc_inv_x1")
    assert cell.bbox_per_layer(layer(layout, rules, "prBoundary")).width() == 3 * template.site
    assert check_cell(layout, cell, smaller) == []


@pytest.mark.parametrize("name, pin, probe, finding", [
    # A of obc_nand2_x1 lands on the track at 1.68 um only, so 5 nm off leaves it no landing.
    ("obc_nand2_x1", "A", (1670, 1310, 1690, 1330), True),
    # Y of obc_inv_x1 covers the tracks at 0.72 and 1.20 um, so 5 nm off still leaves the one at 1.20.
    ("obc_inv_x1", "Y", (710, 630, 730, 650), False)])
def test_pin_off_every_track(built, template, rules, name, pin, probe, finding):
    def shift(layout, cell):
        pins = layer(layout, rules, "Metal1.pin")
        moved = db.Region(cell.shapes(pins))
        a_pin = moved.interacting(db.Region(db.Box(*probe)))
        cell.shapes(pins).clear()
        cell.shapes(pins).insert((moved - a_pin) + a_pin.moved(5, 0))
    found = findings(built[name], name, template, shift)
    assert (f"pin {pin} holds no Via1 landing on a pin track" in found) is finding, found


# TIES

def ties_replaced(rules, lines=None, contacts=None):
    """A change that swaps the cell's tie lines or tie contacts for the boxes given."""
    def change(layout, cell):
        active, poly = layer(layout, rules, "Activ"), layer(layout, rules, "GatPoly")
        contact = layer(layout, rules, "Cont")
        devices = db.Region(cell.shapes(active)).merged().interacting(db.Region(cell.shapes(poly)))
        if lines is not None:
            kept = db.Region(cell.shapes(active)).merged().interacting(devices)
            replace(layout, cell, active)
            cell.shapes(active).insert(kept)
            for box in lines:
                cell.shapes(active).insert(db.Box(*box))
        if contacts is not None:
            kept = db.Region(cell.shapes(contact)).interacting(devices) + db.Region(cell.shapes(contact)).interacting(
                db.Region(cell.shapes(poly)))
            replace(layout, cell, contact)
            cell.shapes(contact).insert(kept)
            for box in contacts:
                cell.shapes(contact).insert(db.Box(*box))
    return change


@pytest.mark.parametrize("name", ["obc_inv_x1", "obc_tap"])
def test_tie_line_one_grid_off(built, template, rules, name):
    width = 480 if name == "obc_tap" else 1440
    (_, low), (_, high) = template.tie_lines(width)
    moved = [(low[0], low[1] + 5, low[2], low[3] + 5), high]
    found = findings(built[name], name, template, ties_replaced(rules, lines=moved), is_tap=name == "obc_tap")
    assert any(f.startswith("tie diffusion differs from the template's by XOR") for f in found), found


def test_tie_contact_off_its_site_centre(built, template, rules):
    contacts = [box for _, box in template.tie_contacts(1440)]
    left, bottom, right, top = contacts[1]
    contacts[1] = (left + 5, bottom, right + 5, top)
    found = findings(built["obc_inv_x1"], "obc_inv_x1", template, ties_replaced(rules, contacts=contacts))
    assert any(f.startswith("tie contacts differ from the template's by XOR at (640, -80, 805, 80)") for f in found), found


def test_missing_tie_in_a_logic_cell(built, template, rules):
    (_, low), _ = template.tie_lines(1440)
    found = findings(built["obc_inv_x1"], "obc_inv_x1", template, ties_replaced(rules, lines=[low]))
    assert any(f.startswith("tie diffusion differs from the template's by XOR at (0, 3210, 1440, 3510)") for f in found), found


def test_tie_in_fill(built, template, rules):
    (_, low), _ = template.tie_lines(480)

    def add(layout, cell):
        cell.shapes(layout.layer(*rules.layer("Activ"))).insert(db.Box(*low))
    found = findings(built["obc_fill_x1"], "obc_fill_x1", template, add)
    assert found == ["tie diffusion in a cell that holds no tie, at (0, -150, 480, 150)"]


def test_substrate_tie_implant_missing_in_a_logic_cell(built, template, rules):
    def remove(layout, cell):
        replace(layout, cell, layer(layout, rules, "pSD"),
                (-template.psd_side, template.psd_bottom, 1440 + template.psd_side, template.psd_top))
    found = findings(built["obc_inv_x1"], "obc_inv_x1", template, remove)
    assert any(f.startswith("pSD differs from the template's by XOR") for f in found), found


def test_off_grid_coordinate(built, template, rules):
    def add(layout, cell):
        cell.shapes(layer(layout, rules, "Metal1")).insert(db.Box(602, 2000, 762, 2300))
    assert any("off the 5 nm grid" in f for f in findings(built["obc_inv_x1"], "obc_inv_x1", template, add))


# TEMPLATE FILE

def test_missing_template_file(rules, tmp_path):
    with pytest.raises(TemplateError, match="cannot read template"):
        Template.load(tmp_path / "obcell.toml", rules)


def test_garbled_template_file(rules, tmp_path):
    path = tmp_path / "obcell.toml"
    path.write_text("[row\nsite = obcSite\n")
    with pytest.raises(TemplateError, match="is garbled"):
        Template.load(path, rules)


def test_template_value_off_the_grid(rules, tmp_path):
    path = tmp_path / "obcell.toml"
    path.write_text((ROOT / "template" / "obcell.toml").read_text().replace("rail_width = 0.28", "rail_width = 0.282"))
    with pytest.raises(TemplateError, match="rail_width = 282 nm is off the 5 nm grid"):
        Template.load(path, rules)


@pytest.mark.parametrize("name, value, fails", [
    ("rail_width", "0.285", True), ("rail_width", "0.29", False), ("site_width", "0.485", True), ("site_width", "0.49", False),
])
def test_a_value_of_which_half_is_drawn_takes_an_even_number_of_grid_steps(rules, tmp_path, name, value, fails):
    path = tmp_path / "obcell.toml"
    text = (ROOT / "template" / "obcell.toml").read_text()
    old = {"rail_width": "rail_width = 0.28", "site_width": "site_width = 0.48"}[name]
    path.write_text(text.replace(old, f"{name} = {value}"))
    message = f"row.{name} = {round(float(value) * 1000)} nm: half of it is drawn"
    if fails:
        with pytest.raises(TemplateError, match=message):
            Template.load(path, rules)
    else:
        loaded = Template.load(path, rules)
        assert (loaded.rail_width, loaded.site) in ((290, 480), (280, 490))


def test_template_without_planned_sites(rules, tmp_path):
    path = tmp_path / "obcell.toml"
    text = (ROOT / "template" / "obcell.toml").read_text()
    path.write_text(text[:text.index("[planned_sites]")])
    with pytest.raises(TemplateError, match="no planned_sites"):
        Template.load(path, rules)
