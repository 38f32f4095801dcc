import json

import pytest

from conftest import ROOT, build, latch_columns, read
from obcell.rules import RuleError, RuleTable, c4m_values, cross_check, kit_values
from obcell.template import Template


def edit(path, change):
    table = json.loads(path.read_text())
    change(table["drc_rules"])
    path.write_text(json.dumps(table))


def test_every_shared_rule_agrees(rules, kit_table_copy):
    compared = cross_check(c4m_values(), kit_values(kit_table_copy))
    assert {"Gat_b", "Cnt_f", "M1_b", "NW_c", "pSD_c"} <= set(compared)


def test_cross_check_fails_on_one_changed_value(kit_table_copy):
    edit(kit_table_copy, lambda rules: rules.update(Gat_b=0.185))
    with pytest.raises(RuleError, match="Gat_b: c4m 0.18, kit 0.185"):
        RuleTable.build(kit_table_copy)


def test_missing_kit_rule_is_named(kit_table_copy):
    edit(kit_table_copy, lambda rules: rules.pop("LU_a"))
    with pytest.raises(RuleError, match="rule LU_a is missing"):
        RuleTable.build(kit_table_copy)


def test_garbled_kit_table_is_named(kit_table_copy):
    kit_table_copy.write_text('{"drc_rules": {"Gat_b": 0.18,')
    with pytest.raises(RuleError, match="sg13g2_tech_default.json is garbled"):
        RuleTable.build(kit_table_copy)


def test_missing_kit_table_is_named(tmp_path):
    with pytest.raises(RuleError, match="cannot read the kit's DRC rule table"):
        RuleTable.build(tmp_path / "none.json")


def test_rule_that_is_not_a_number(kit_table_copy):
    edit(kit_table_copy, lambda rules: rules.update(NW_e="wide"))
    with pytest.raises(RuleError, match="rule NW_e .* is not a number"):
        RuleTable.build(kit_table_copy)


def test_garbled_and_short_rule_table_copies(rules, tmp_path):
    path = tmp_path / "rules.json"
    rules.write(path)
    assert RuleTable.load(path).values == rules.values
    data = json.loads(path.read_text())
    del data["rules"]["Cnt_f"]
    path.write_text(json.dumps(data))
    with pytest.raises(RuleError, match="rule Cnt_f is missing"):
        RuleTable.load(path)
    path.write_text("rules = 1")
    with pytest.raises(RuleError, match="is garbled"):
        RuleTable.load(path)


def table_copy(rules, tmp_path, change):
    path = tmp_path / "rules.json"
    rules.write(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("value, message", [
    (0, "rule M1_b = 0 must be positive; only a rule that the kit's own table gives as 0 may be 0"),
    (-0.18, "rule M1_b = -0.18 must be positive"),
    ("0.18", "rule M1_b .*is not a number"),
])
def test_a_rule_that_is_not_positive_is_named(rules, tmp_path, value, message):
    path = table_copy(rules, tmp_path, lambda data: data["rules"].update(M1_b=value))
    with pytest.raises(RuleError, match=message):
        RuleTable.load(path)


def test_a_rule_the_kit_gives_as_zero_may_be_zero(rules, tmp_path):
    path = table_copy(rules, tmp_path, lambda data: data["rules"].update(M1_c=0))
    assert RuleTable.load(path)["M1_c"] == 0


@pytest.mark.parametrize("spec", [[8], [8, -1], [8, 0.5], "8/0"])
def test_a_layer_that_is_not_a_layer_and_datatype_is_named(rules, tmp_path, spec):
    path = table_copy(rules, tmp_path, lambda data: data["layers"].update(Metal1=spec))
    with pytest.raises(RuleError, match="layer Metal1 must be a GDS layer and datatype"):
        RuleTable.load(path)


# RULE COPIES MOVE GEOMETRY

def changed_copy(rules, tmp_path, name, delta):
    path = tmp_path / "rules.json"
    rules.write(path)
    data = json.loads(path.read_text())
    data["rules"][name] = round(data["rules"][name] + delta, 6)
    path.write_text(json.dumps(data))
    return RuleTable.load(path)


def contact_to_gate(layout, cell, rules):
    import klayout.db as db
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("Cont"))))
    active = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("Activ"))))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("GatPoly"))))
    on_active = contacts.inside(active)
    gates = poly & active
    return min(pair.distance() for pair in on_active.separation_check(gates, 1000).each())


def layer_shapes(layout, cell, spec):
    import klayout.db as db
    return sorted(str(p) for p in db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged().each())


def test_cnt_f_copy_moves_exactly_the_contact_to_gate_space(rules, cells, tmp_path):
    base_template = Template.load(ROOT / "template" / "obcell.toml", rules)
    moved_rules = changed_copy(rules, tmp_path, "Cnt_f", 0.005)
    moved_template = Template.load(ROOT / "template" / "obcell.toml", moved_rules)
    base = read(build("obc_inv_x1", rules, base_template, cells, tmp_path / "base"))
    moved = read(build("obc_inv_x1", moved_rules, moved_template, cells, tmp_path / "moved"))
    base_cell, moved_cell = base.cell("obc_inv_x1"), moved.cell("obc_inv_x1")
    assert contact_to_gate(base, base_cell, rules) == 110
    assert contact_to_gate(moved, moved_cell, rules) == 115
    for name in ("NWell", "pSD", "prBoundary"):
        assert layer_shapes(base, base_cell, rules.layer(name)) == layer_shapes(moved, moved_cell, rules.layer(name))
    base_active = layer_shapes(base, base_cell, rules.layer("Activ"))
    assert base_active != layer_shapes(moved, moved_cell, rules.layer("Activ"))


def test_m1_b_copy_one_grid_wider_no_longer_fits_the_channel_rows(rules, tmp_path):
    from obcell.template import TemplateError
    base = Template.load(ROOT / "template" / "obcell.toml", rules)
    assert base.row_high - base.row_low == rules.nm("Cnt_a") + rules.nm("M1_b")
    wider = changed_copy(rules, tmp_path, "M1_b", 0.005)
    with pytest.raises(TemplateError, match="fewer than two Metal1 rows"):
        Template.load(ROOT / "template" / "obcell.toml", wider)


def latch_lines(template, cells):
    placement, devices = latch_columns(template, cells)
    return placement, sorted(devices.lines, key=lambda line: (line.box[0], line.box[1]))


def test_gat_b_copy_moves_exactly_the_tristate_poly_space(rules, cells, tmp_path):
    from obcell.place import Contact
    moved_rules = changed_copy(rules, tmp_path, "Gat_b", 0.005)
    moved_template = Template.load(ROOT / "template" / "obcell.toml", moved_rules)
    placement, base = latch_lines(Template.load(ROOT / "template" / "obcell.toml", rules), cells)
    moved_placement, moved = latch_lines(moved_template, cells)
    assert moved_placement.key() == placement.key()
    series = [index for index, column in enumerate(placement.columns)
              if isinstance(column, Contact) and not column.contacted]
    assert len(series) == 1

    # every line keeps its width and height
    assert [(line.net, line.half, line.box[2] - line.box[0], line.box[1], line.box[3]) for line in base] == \
        [(line.net, line.half, line.box[2] - line.box[0], line.box[1], line.box[3]) for line in moved]

    # the gaps between neighbouring lines: only the series pair's grows, by 5 nm
    def gaps(lines):
        xs = sorted({(line.box[0], line.box[2], line.column) for line in lines})
        return [(left[2], right[2], right[0] - left[1]) for left, right in zip(xs, xs[1:])]
    changed = [(before, after) for before, after in zip(gaps(base), gaps(moved)) if before != after]
    assert changed == [((series[0] - 1, series[0] + 1, rules.nm("Gat_b")),
                        (series[0] - 1, series[0] + 1, rules.nm("Gat_b") + 5))]
