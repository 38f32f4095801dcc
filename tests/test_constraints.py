import json
import shutil

import pytest

from conftest import ROOT, one_line_error, typical_liberty
from obcell.charz.latch import CONSTRAINT_POINT
from obcell.constraints import (ConstraintError, check, liberty_constraints, printed_figures, read_sweep,
                                stored_references, write_sweep)
from obcell.libread import read_liberty

CORNER = "typ_1p20V_25C"
PRINTED = ("dlat_seq typ_1p20V_25C: qend=8.4803e-08..1.2, dq=1.238e-10..4.3346e-10, setup_rise_ps=115.62, "
           "setup_fall_ps=103.12, hold_rise_ps=-87.5, hold_fall_ps=-73.281, reference_rise_ps=123.8, "
           "reference_fall_ps=143.19, tpdq_ps=143.19\nrow dlat_setup, met: 115.625 ps (at most 250) at typ_1p20V_25C\n")
LIBERTY = {("setup", "rise"): 115.6, ("setup", "fall"): 103.2, ("hold", "rise"): -87.5, ("hold", "fall"): -73.2}
REFERENCES = {"rise": 123.8, "fall": 143.2}


def sweep(**changes):
    figures = {"setup_rise_ps": 115.6, "setup_fall_ps": 103.2, "hold_rise_ps": -87.5, "hold_fall_ps": -73.2,
               "reference_rise_ps": 123.8, "reference_fall_ps": 143.2}
    figures.update(changes)
    return figures


# PRINTED FIGURES

def test_the_printed_line_is_read_and_repeated_names_are_kept_as_none():
    figures = printed_figures(PRINTED, "dlat_seq", CORNER, "test")
    assert figures["setup_rise_ps"] == 115.62 and figures["hold_rise_ps"] == -87.5
    assert figures["dq"] is None and "row" not in figures


@pytest.mark.parametrize("text, message", [
    ("row dlat_setup, met\n", "holds 0 lines of figures for dlat_seq at typ_1p20V_25C, not one"),
    (PRINTED + PRINTED, "holds 2 lines"),
    (PRINTED.replace("setup_fall_ps=103.12", "setup_fall_ps 103.12"), "cannot read 'setup_fall_ps 103.12'"),
    (PRINTED.replace("setup_fall_ps=103.12", "setup_fall_ps=nan"), "setup_fall_ps of dlat_seq at typ_1p20V_25C is 'nan'"),
])
def test_an_unparsed_line_fails(text, message):
    with pytest.raises(ConstraintError, match=message):
        printed_figures(text, "dlat_seq", CORNER, "test")


def test_a_missing_or_garbled_sweep_file_fails(tmp_path):
    (tmp_path / "printed.txt").write_text(PRINTED)
    path = write_sweep(tmp_path / "printed.txt", "dlat_seq", "obc_dlat_x1", CORNER, tmp_path / "sweep.json")
    assert read_sweep(path, "obc_dlat_x1", CORNER)["setup_fall_ps"] == 103.12
    with pytest.raises(ConstraintError, match="holds obc_dlat_x1 at typ_1p20V_25C, not obc_dlat_x1 at slow"):
        read_sweep(path, "obc_dlat_x1", "slow_1p08V_125C")
    with pytest.raises(ConstraintError, match="no sweep .*nokit.json; `make` runs the bench"):
        read_sweep(tmp_path / "nokit.json", "obc_dlat_x1", CORNER)
    path.write_text('{"figures": ')
    with pytest.raises(ConstraintError, match="sweep.json is garbled"):
        read_sweep(path, "obc_dlat_x1", CORNER)
    with pytest.raises(ConstraintError, match="cannot read"):
        write_sweep(tmp_path / "nokit.txt", "dlat_seq", "obc_dlat_x1", CORNER, tmp_path / "other.json")


# BOUNDS

@pytest.mark.parametrize("gap, passes", [(1.4, True), (1.6, False)])
def test_a_constraint_just_inside_and_just_past_its_bound(gap, passes):
    figures = sweep(hold_fall_ps=-73.2 + gap)
    if passes:
        constraint_gap, _ = check("obc_dlat_x1", CORNER, figures, LIBERTY, REFERENCES)
        assert constraint_gap == pytest.approx(1.4)
    else:
        with pytest.raises(ConstraintError, match=r"obc_dlat_x1 at typ_1p20V_25C, hold for D falling: the sweep's "
                                                  r"hold_fall_ps is -71.6 ps and the Liberty's -73.2 ps, 1.60 ps apart"):
            check("obc_dlat_x1", CORNER, figures, LIBERTY, REFERENCES)


@pytest.mark.parametrize("share, passes", [(0.019, True), (0.021, False)])
def test_a_reference_just_inside_and_just_past_its_bound(share, passes):
    figures = sweep(reference_rise_ps=123.8 * (1 + share))
    if passes:
        assert check("obc_dlat_x1", CORNER, figures, LIBERTY, REFERENCES)[1] == pytest.approx(0.019)
    else:
        with pytest.raises(ConstraintError, match=r"reference D-to-Q for D rising: .* 2\.10% apart, more than 2%"):
            check("obc_dlat_x1", CORNER, figures, LIBERTY, REFERENCES)


@pytest.mark.parametrize("rise, fall, named", [(2.5, 1.8, "setup for D rising"), (1.8, 2.5, "setup for D falling")])
def test_the_worse_of_two_edges_is_named_in_both_orders(rise, fall, named):
    figures = sweep(setup_rise_ps=115.6 + rise, setup_fall_ps=103.2 + fall)
    with pytest.raises(ConstraintError, match=f"^obc_dlat_x1 at typ_1p20V_25C, {named}: .*; 1 more figure misses$"):
        check("obc_dlat_x1", CORNER, figures, LIBERTY, REFERENCES)


@pytest.mark.parametrize("value, message", [(None, "hold_rise_ps is printed more than once"),
                                            ("absent", "hold_rise_ps is missing")])
def test_a_missing_or_repeated_figure_fails(value, message):
    figures = sweep(hold_rise_ps=value)
    if value == "absent":
        del figures["hold_rise_ps"]
    with pytest.raises(ConstraintError, match=message):
        check("obc_dlat_x1", CORNER, figures, LIBERTY, REFERENCES)


# LIBERTY AND REFERENCES

def test_the_liberty_is_read_at_the_benches_point_and_its_groups_must_be_there(tmp_path):
    found = liberty_constraints(read_liberty(typical_liberty()), "obc_dlat_x1", CONSTRAINT_POINT, 0.05)
    assert set(found) == set(LIBERTY) and found["hold", "rise"] < 0
    with pytest.raises(ConstraintError, match="holds 0.05 and 0.05 ns at \\(1, 1\\), not the bench's 0.06 ns"):
        liberty_constraints(read_liberty(typical_liberty()), "obc_dlat_x1", CONSTRAINT_POINT, 0.06)
    with pytest.raises(ConstraintError, match="holds 0.005 and 0.005 ns at \\(0, 0\\), not the bench's 0.05 ns"):
        liberty_constraints(read_liberty(typical_liberty()), "obc_dlat_x1", (0, 0), 0.05)
    text = typical_liberty().read_text()
    cut = text.replace("timing_type : hold_falling;", "timing_type : removal_falling;")
    (tmp_path / "cut.lib").write_text(cut)
    with pytest.raises(ConstraintError, match="obc_dlat_x1.D has no hold_falling group against CLK"):
        liberty_constraints(read_liberty(tmp_path / "cut.lib"), "obc_dlat_x1", CONSTRAINT_POINT, 0.05)
    with pytest.raises(ConstraintError, match="has no latch obc_inv_x1"):
        liberty_constraints(read_liberty(typical_liberty()), "obc_inv_x1", CONSTRAINT_POINT, 0.05)


def test_the_stored_references_are_read_and_must_be_there():
    results = json.loads((ROOT / "build" / "charz" / f"{CORNER}.json").read_text())
    references = stored_references(results, "obc_dlat_x1", CONSTRAINT_POINT)
    assert 100 < references["rise"] < 200 and 100 < references["fall"] < 200
    setup = next(g for g in results["cells"]["obc_dlat_x1"]["constraints"] if g["type"] == "setup_falling")
    del setup["fall_reference"]
    with pytest.raises(ConstraintError, match="has no reference 'fall_reference'"):
        stored_references(results, "obc_dlat_x1", CONSTRAINT_POINT)


def test_check_constraints_without_a_sweep_is_one_line(project_copy):
    root = project_copy.root
    for folder, name in (("lib", "obcell_typ_1p20V_25C.lib"), ("lib", "obcell_slow_1p08V_125C.lib"),
                         ("charz", "typ_1p20V_25C.json"), ("charz", "slow_1p08V_125C.json")):
        (root / "build" / folder).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / "build" / folder / name, root / "build" / folder / name)
    one_line_error(project_copy.run("check-constraints"), "no sweep build/seq/obc_dlat_x1_typ_1p20V_25C.json")
