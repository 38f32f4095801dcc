import json
import time

import klayout.db as db
import pytest

from conftest import ROOT, read
from obcell.netlist import read_cells
from obcell.rulecheck import COVERED, UNVALUED, RuleCheckError, check_rules
from obcell.rules import RuleError, RuleTable


def layout_of(rules, shapes, name="t", dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*rules.layer(layer))
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    return layout


def findings(rules, shapes):
    return check_rules(layout_of(rules, shapes), "t", rules)


def named(found):
    return {line.split(":")[0] for line in found}


def grown(box, left, bottom, right, top):
    return (box[0] - left, box[1] - bottom, box[2] + right, box[3] + top)


# CASES AT AND JUST PAST EACH LIMIT
# Each builder takes the rule table and an offset from the limit in nm: 0 is at the limit, -5 one
# grid step past it, and for an exact size +5 one step past it the other way.

def _strip(r, key, d):
    """A 0.2 um wide strip of the key's area, 5 nm shorter for d = -5."""
    area = round(r[key] * 1e6)
    assert area % 200 == 0, key
    return (0, 0, 200, area // 200 + d)


def _pair(width, space, d):
    return [(0, 0, width, 1000), (width + space + d, 0, 2 * width + space + d, 1000)]


def _on_pad(contact):
    """A contact on a GatPoly pad under a Metal1 pad, both 100 nm past it all round."""
    return {"Cont": [contact], "GatPoly": [grown(contact, 100, 100, 100, 100)],
            "Metal1": [grown(contact, 100, 100, 100, 100)]}


def _via(r, metal1, metal2):
    via = (0, 0, r.nm("V1_a"), r.nm("V1_a"))
    return {"Via1": [via], "Metal1": [grown(via, *metal1)], "Metal2": [grown(via, *metal2)]}


def _act_c(r, d):
    s, cap = r.nm("Act_c") + d, r.nm("Gat_c")
    return {"Activ": [(0, 0, s + r.nm("Gat_a") + r.nm("Act_c"), 500)],
            "GatPoly": [(s, -cap, s + r.nm("Gat_a"), 500 + cap)]}


def _cnt_c(r, d):
    contact = (r.nm("Cnt_c") + d, 120, r.nm("Cnt_c") + d + r.nm("Cnt_a"), 120 + r.nm("Cnt_a"))
    return {"Activ": [(0, 0, 600, 400)], "Cont": [contact], "Metal1": [grown(contact, 50, 100, 50, 100)]}


def _cnt_d(r, d):
    contact = (r.nm("Cnt_d") + d, 120, r.nm("Cnt_d") + d + r.nm("Cnt_a"), 120 + r.nm("Cnt_a"))
    return {"GatPoly": [(0, 0, 400, 400)], "Cont": [contact], "Metal1": [grown(contact, 50, 100, 50, 100)]}


def _cnt_e(r, d):
    bottom = 400 + r.nm("Cnt_e") + d
    contact = (220, bottom, 220 + r.nm("Cnt_a"), bottom + r.nm("Cnt_a"))
    pad = r.nm("Cnt_d")
    return {"Activ": [(0, 0, 600, 400)], "Cont": [contact], "GatPoly": [grown(contact, pad, pad, pad, pad)],
            "Metal1": [grown(contact, 100, 100, 100, 100)]}


def _cnt_f(r, d):
    right = 435 - r.nm("Cnt_f") - d
    contact = (right - r.nm("Cnt_a"), 120, right, 120 + r.nm("Cnt_a"))
    return {"Activ": [(0, 0, 1000, 400)], "GatPoly": [(435, -180, 565, 580)], "Cont": [contact],
            "Metal1": [grown(contact, 50, 100, 50, 100)]}


CASES = {
    "Act_a": lambda r, d: {"Activ": [(0, 0, r.nm("Act_a") + d, 1000)]},
    "Act_b": lambda r, d: {"Activ": _pair(300, r.nm("Act_b"), d)},
    "Act_c": _act_c,
    "Act_d": lambda r, d: {"Activ": [_strip(r, "Act_d", d)]},
    "Gat_a": lambda r, d: {"GatPoly": [(0, 0, r.nm("Gat_a") + d, 1000)]},
    "Gat_b": lambda r, d: {"GatPoly": _pair(300, r.nm("Gat_b"), d)},
    "Gat_c": lambda r, d: {"Activ": [(0, 0, 600, 400)],
                           "GatPoly": [(235, -r.nm("Gat_c") - d, 365, 400 + r.nm("Gat_c"))]},
    "Gat_d": lambda r, d: {"Activ": [(0, 0, 600, 400)],
                           "GatPoly": [(150, 400 + r.nm("Gat_d") + d, 450, 800 + r.nm("Gat_d") + d)]},
    "Gat_e": lambda r, d: {"GatPoly": [_strip(r, "Gat_e", d)]},
    "Cnt_a": lambda r, d: _on_pad((0, 0, r.nm("Cnt_a") + d, r.nm("Cnt_a") + d)),
    "Cnt_b": lambda r, d: {"Cont": [(0, 0, 160, 160), (160 + r.nm("Cnt_b") + d, 0, 320 + r.nm("Cnt_b") + d, 160)],
                           "GatPoly": [(-100, -100, 420 + r.nm("Cnt_b") + d, 260)],
                           "Metal1": [(-100, -100, 420 + r.nm("Cnt_b") + d, 260)]},
    "Cnt_c": _cnt_c,
    "Cnt_d": _cnt_d,
    "Cnt_e": _cnt_e,
    "Cnt_f": _cnt_f,
    "M1_a": lambda r, d: {"Metal1": [(0, 0, r.nm("M1_a") + d, 1000)]},
    "M1_b": lambda r, d: {"Metal1": _pair(300, r.nm("M1_b"), d)},
    "M1_c": lambda r, d: {"Cont": [(0, 0, 160, 160)], "GatPoly": [(-100, -100, 260, 260)],
                          "Metal1": [(-r.nm("M1_c1"), -r.nm("M1_c") - d, 560, 160 + r.nm("M1_c") - d)]},
    "M1_c1": lambda r, d: {"Cont": [(0, 0, 160, 160)], "GatPoly": [(-100, -100, 260, 260)],
                           "Metal1": [(0, -r.nm("M1_c1") - d, 160, 560)]},
    "M1_d": lambda r, d: {"Metal1": [_strip(r, "M1_d", d)]},
    "V1_a": lambda r, d: {"Via1": [(0, 0, r.nm("V1_a") + d, r.nm("V1_a") + d)],
                          "Metal1": [(-50, -50, r.nm("V1_a") + d + 50, 500)],
                          "Metal2": [(-50, -50, r.nm("V1_a") + d + 50, 700)]},
    "V1_b": lambda r, d: {"Via1": [(0, 0, 190, 190), (190 + r.nm("V1_b") + d, 0, 380 + r.nm("V1_b") + d, 190)],
                          "Metal1": [(-50, -50, 430 + r.nm("V1_b") + d, 240)],
                          "Metal2": [(-50, -50, 430 + r.nm("V1_b") + d, 240)]},
    "V1_c": lambda r, d: _via(r, (r.nm("V1_c") + d, 50, r.nm("V1_c"), 400), (5, 50, 5, 600)),
    "V1_c1": lambda r, d: _via(r, (10, r.nm("V1_c1") + d, 10, 400), (5, 50, 5, 600)),
    "Mn_a": lambda r, d: {"Metal2": [(0, 0, r.nm("Mn_a") + d, 1000)]},
    "Mn_b": lambda r, d: {"Metal2": _pair(300, r.nm("Mn_b"), d)},
    "Mn_c": lambda r, d: _via(r, (10, 50, 10, 400), (r.nm("Mn_c") + d, 50, r.nm("Mn_c") - d, 600)),
    "Mn_c1": lambda r, d: _via(r, (10, 50, 10, 400), (5, r.nm("Mn_c1") + d, 5, 600)),
    "Mn_d": lambda r, d: {"Metal2": [_strip(r, "Mn_d", d)]},
}

# What one grid step past each limit breaks beyond the rule itself: a poly contact's pad meets
# Gat.d when its contact meets Cnt.e, since Cnt.e = Cnt.d + Gat.d.
ALSO = {"Cnt_e": {"Gat.d"}}


def test_every_covered_rule_has_a_case():
    assert set(CASES) == set(COVERED)


@pytest.mark.parametrize("key", COVERED)
def test_at_the_limit_is_clean(rules, key):
    assert findings(rules, CASES[key](rules, 0)) == []


@pytest.mark.parametrize("key", COVERED)
def test_one_grid_step_past_the_limit_is_named(rules, key):
    found = findings(rules, CASES[key](rules, -rules.grid_nm))
    assert named(found) == {key.replace("_", ".")} | ALSO.get(key, set()), found


@pytest.mark.parametrize("key", ["Cnt_a", "V1_a"])
def test_an_exact_size_one_grid_step_too_large(rules, key):
    found = findings(rules, CASES[key](rules, rules.grid_nm))
    assert named(found) == {key.replace("_", ".")}, found


# AGAINST HAND CALCULATIONS

def test_metal1_space_names_rule_layer_distance_and_place(rules):
    # M1.b = 0.18 um, so boxes at x 0..0.3 and 0.475..0.775 um leave 0.175 um between them, centred
    # on x = 0.3875 um and y = 0.5 um. klayout's box centre drops the half nanometre.
    found = findings(rules, {"Metal1": [(0, 0, 300, 1000), (475, 0, 775, 1000)]})
    assert found == ["M1.b: Metal1 space 0.175 um, under 0.180 um, at (0.387, 0.500) um"]


def test_metal1_area_figure(rules):
    # 0.2 by 0.445 um is 0.089 um2, under M1.d = 0.09 um2, centred on y = 0.2225 um.
    found = findings(rules, {"Metal1": [(0, 0, 200, 445)]})
    assert found == ["M1.d: Metal1 area 0.0890 um2, under 0.0900 um2, at (0.100, 0.222) um"]


def test_poly_contact_near_activ_figure(rules):
    # The contact's bottom edge is 0.135 um above Activ's top at 0.4 um, under Cnt.e = 0.14 um, and
    # the gap between them is centred on y = 0.4675 um.
    found = findings(rules, _cnt_e(rules, -5))
    assert "Cnt.e: Cont on GatPoly space to Activ 0.135 um, under 0.140 um, at (0.300, 0.467) um" in found


# ENDCAPS

def test_via1_landing_with_its_endcap_on_one_side_only(rules):
    # Metal1 reaches 0.4 um past the via's top and 0.01 um past its other three sides.
    found = findings(rules, _via(rules, (10, 10, 10, 400), (5, 50, 5, 600)))
    assert sorted(found) == [f"V1.c1: Metal1 endcap of Via1 0.010 um, under 0.050 um, and no two opposite sides reach "
                             f"it, at {where} um" for where in ("(0.000, 0.095)", "(0.095, 0.000)", "(0.190, 0.095)")]


def test_via1_landing_with_its_endcaps_on_two_adjacent_sides(rules):
    found = findings(rules, _via(rules, (10, 10, 400, 400), (5, 50, 5, 600)))
    assert named(found) == {"V1.c1"}, found
    assert len(found) == 2


def _corner(rules, outline):
    contact = (1035, 1240, 1195, 1400)
    layout = layout_of(rules, {"Cont": [contact], "GatPoly": [grown(contact, 100, 100, 100, 100)]})
    metal = db.Polygon([db.Point(x, y) for x, y in outline])
    layout.cell("t").shapes(layout.layer(*rules.layer("Metal1"))).insert(metal)
    return check_rules(layout, "t", rules)


def test_contact_in_the_inside_corner_of_metal1(rules):
    # Taken from obc_tie's gate contact. Metal1 turns a corner at it, so its top and bottom sides are each
    # covered in part by 0 um, and its left and right by 0.14 and 0.11 um. The short sides are
    # opposite ones, as the kit's deck reads them.
    assert _corner(rules, [(1095, 1110), (1095, 1240), (895, 1240), (895, 2860), (1055, 2860), (1055, 1400),
                           (1305, 1400), (1305, 1110)]) == []


def test_contact_in_the_inside_corner_of_metal1_with_a_short_side(rules):
    # The lower arm now covers the whole bottom side but reaches only 0.045 um past the right one,
    # so the top and right sides fall short, and they are adjacent.
    found = _corner(rules, [(1035, 1110), (1035, 1240), (895, 1240), (895, 2860), (1055, 2860), (1055, 1400),
                            (1240, 1400), (1240, 1110)])
    assert named(found) == {"M1.c1"}, found


# METRICS

def test_a_notch_is_measured_within_one_polygon(rules):
    def u_shape(gap):
        return db.Polygon([db.Point(x, y) for x, y in [(0, 0), (500 + gap, 0), (500 + gap, 800), (250 + gap, 800),
                                                       (250 + gap, 300), (250, 300), (250, 800), (0, 800)]])

    for gap, rule in ((rules.nm("M1_b"), set()), (rules.nm("M1_b") - 5, {"M1.b"})):
        layout = layout_of(rules, {})
        layout.cell("t").shapes(layout.layer(*rules.layer("Metal1"))).insert(u_shape(gap))
        assert named(check_rules(layout, "t", rules)) == rule, gap


def test_an_l_of_two_nets_has_no_space_to_itself(rules):
    # Two nets drawn as overlapping boxes merge into one polygon, whose inside corner is no space.
    assert findings(rules, {"Metal1": [(0, 0, 1000, 160), (0, 0, 160, 1000)]}) == []


@pytest.mark.parametrize("step, fails", [(120, True), (130, False)])
def test_corner_to_corner_space_is_euclidian(rules, step, fails):
    # The deck measures M1.b corner to corner: 0.12 um each way is 0.170 um apart, 0.13 um is 0.184 um.
    found = findings(rules, {"Metal1": [(0, 0, 300, 300), (300 + step, 300 + step, 600 + step, 600 + step)]})
    assert found == (["M1.b: Metal1 space 0.170 um, under 0.180 um, at (0.360, 0.360) um"] if fails else []), found


# CONTACT PLACEMENT

def test_gate_poly_inside_activ_has_no_end_cap(rules):
    found = findings(rules, {"Activ": [(0, 0, 600, 400)], "GatPoly": [(235, 0, 365, 400)]})
    assert "Gat.c" in named(found), found
    found = findings(rules, {"Activ": [(0, 0, 600, 600)], "GatPoly": [(235, 100, 365, 500)]})
    assert "Gat.c: GatPoly inside Activ with no end cap at (0.300, 0.300) um" in found


def test_gate_poly_ending_inside_activ(rules):
    found = findings(rules, {"Activ": [(0, 0, 600, 400)], "GatPoly": [(235, 200, 365, 800)]})
    assert "Gat.c: GatPoly ends inside Activ at (0.300, 0.300) um" in found


def test_contact_on_both_poly_and_activ(rules):
    contact = (220, 120, 380, 280)
    found = findings(rules, {"Activ": [(0, 0, 600, 400)], "GatPoly": [(220, -180, 380, 580)], "Cont": [contact],
                             "Metal1": [grown(contact, 50, 100, 50, 100)]})
    assert "Cnt.j: Cont on both GatPoly and Activ at (0.300, 0.200) um" in found


def test_contact_on_neither_poly_nor_activ(rules):
    contact = (0, 0, 160, 160)
    found = findings(rules, {"Cont": [contact], "Metal1": [grown(contact, 100, 100, 100, 100)]})
    assert found == ["Cnt.g: Cont on neither Activ nor GatPoly at (0.080, 0.080) um"]


def test_contact_reaching_past_its_activ(rules):
    contact = (-20, 120, 140, 280)
    found = findings(rules, {"Activ": [(0, 0, 600, 400)], "Cont": [contact],
                             "Metal1": [grown(contact, 50, 100, 50, 100)]})
    assert "Cnt.c: Cont on Activ reaches past it at (-0.010, 0.200) um" in found


def test_via_without_metal2(rules):
    found = findings(rules, {"Via1": [(0, 0, 190, 190)], "Metal1": [(-50, -50, 240, 500)]})
    assert named(found) == {"Mn.c"}, found


# INPUTS

def test_missing_layers_are_nothing_to_check(rules):
    assert findings(rules, {}) == []
    assert findings(rules, {"Metal1": [(0, 0, 300, 300)]}) == []


def test_covered_rules_are_rule_table_keys(rules):
    assert all(key in rules.values for key in COVERED)
    assert not any(key in rules.values for key in UNVALUED)


def test_a_rule_table_without_m1_b_fails_to_load(tmp_path):
    data = json.loads((ROOT / "rules" / "sg13g2_rules.json").read_text())
    del data["rules"]["M1_b"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(data))
    with pytest.raises(RuleError, match="M1_b"):
        RuleTable.load(path)


def test_a_rule_table_without_m1_b_stops_the_check(rules):
    values = {key: value for key, value in rules.values.items() if key != "M1_b"}
    table = RuleTable(values, rules.layers, rules.sources, {"M1_c"})
    with pytest.raises(RuleError, match="M1_b"):
        check_rules(layout_of(rules, {"Metal1": [(0, 0, 300, 300)]}), "t", table)


def test_a_layer_map_without_via1_stops_the_check(rules):
    layers = {name: spec for name, spec in rules.layers.items() if name != "Via1"}
    table = RuleTable(rules.values, layers, rules.sources, {"M1_c"})
    with pytest.raises(RuleError, match="Via1"):
        check_rules(layout_of(rules, {}), "t", table)


def test_a_cell_not_in_the_layout(rules):
    with pytest.raises(RuleCheckError, match="no cell obc_nokit_x1"):
        check_rules(layout_of(rules, {}), "obc_nokit_x1", rules)


def test_a_layout_in_another_database_unit(rules):
    with pytest.raises(RuleCheckError, match="database unit"):
        check_rules(layout_of(rules, {}, dbu=0.0005), "t", rules)


# BUILT CELLS
# These read the GDS that `make` wrote under build/gds.

def built_cells():
    names = list(read_cells(ROOT / "cells" / "cells.toml"))
    missing = [name for name in names if not (ROOT / "build" / "gds" / f"{name}.gds").exists()]
    assert not missing, f"no GDS of {', '.join(missing)} under build/gds; run make first"
    return names


def test_every_built_cell_is_clean(rules):
    for name in built_cells():
        assert check_rules(read(ROOT / "build" / "gds" / f"{name}.gds"), name, rules) == [], name


def test_the_check_takes_under_half_a_second_a_cell(rules):
    for name in built_cells():
        layout = read(ROOT / "build" / "gds" / f"{name}.gds")
        start = time.perf_counter()
        check_rules(layout, name, rules)
        assert time.perf_counter() - start < 0.5, name
