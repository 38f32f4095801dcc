import importlib
import pkgutil
import re

import pytest

import obcell
from conftest import ROOT, one_line_error
from obcell import cli
from obcell.errors import ObcellError


def test_an_unknown_corner_lists_the_known_ones(project_copy):
    done = project_copy.run("charz", "--corner", "typ", "obc_inv_x1")
    one_line_error(done, "no corner typ; the corners are typ_1p20V_25C, slow_1p08V_125C")


@pytest.mark.parametrize("command", [["charz", "obc_inv_x1"], ["rules"]])
def test_a_missing_kit_file_names_its_path(project_copy, command):
    done = project_copy.run(*command, PDK_ROOT="/nonexistent")
    one_line_error(done, "the kit file /nonexistent/ihp-sg13g2/")


def test_lef_of_a_cell_not_drawn_is_one_line(project_copy):
    one_line_error(project_copy.run("lef", "obc_inv_x1"), "cannot read build/gds/obc_inv_x1.gds")


def test_an_unknown_cell_is_one_line(project_copy):
    one_line_error(project_copy.run("cells", "obc_nokit_x1"), "no cell obc_nokit_x1 in cells/cells.toml")


def test_a_failed_template_check_leaves_no_gds(project_copy, monkeypatch):
    root = project_copy.root
    monkeypatch.chdir(root)
    assert cli.main(["cells", "obc_tie", "obc_tap"]) == 0
    assert (root / "build" / "gds" / "obc_tie.gds").exists()

    import obcell.template
    monkeypatch.setattr(obcell.template, "check_cell", lambda layout, cell, template, is_tap: (
        ["a finding planted by the test"] if cell.name == "obc_tap" else []))
    assert cli.main(["cells", "obc_tie", "obc_tap"]) == 1
    assert not (root / "build" / "gds" / "obc_tie.gds").exists()
    assert not (root / "build" / "gds" / "obc_tap.gds").exists()
    assert "| obc_tap | 1 | 1 | 0.48 | 2 | 2 | fails | clean | a finding planted by the test |" in (root / "build" / "reports" / "template.md").read_text()


def test_a_failed_rule_check_leaves_no_gds(project_copy, monkeypatch, capsys):
    root = project_copy.root
    monkeypatch.chdir(root)
    import obcell.rulecheck
    planted = "M1.b: Metal1 space 0.175 um, under 0.180 um, at (0.240, 0.300) um"
    monkeypatch.setattr(obcell.rulecheck, "check_rules", lambda layout, cell, rules: (
        [planted] if cell == "obc_tap" else []))
    assert cli.main(["cells", "obc_tie", "obc_tap"]) == 1
    assert not (root / "build" / "gds" / "obc_tie.gds").exists()
    assert not (root / "build" / "gds" / "obc_tap.gds").exists()
    out, err = capsys.readouterr()
    row = f"| obc_tap | 1 | 1 | 0.48 | 2 | 2 | fits | 1 finding | {planted} |"
    assert row not in out and "obcell: wrote build/reports/template.md" in out
    assert row in (root / "build" / "reports" / "template.md").read_text()
    assert err == ("obcell: obc_tap breaks kit layout rules; no GDS written, findings in "
                   "build/reports/template.md\n")


def test_every_command_describes_itself():
    top = cli.parser()
    assert top.description
    commands = next(action for action in top._actions if action.dest == "command")
    for name, sub in commands.choices.items():
        assert sub.description, name
        for action in sub._actions:
            assert action.help, f"{name} {action.dest}"


def test_every_error_of_obcell_is_one_the_cli_catches():
    modules = [importlib.import_module(f"obcell.{info.name}") for info in pkgutil.walk_packages(obcell.__path__)
               if info.name != "__main__"]
    errors = [value for module in modules for value in vars(module).values()
              if isinstance(value, type) and issubclass(value, Exception) and value.__module__ == module.__name__]
    assert len(errors) >= 14
    assert all(issubclass(error, ObcellError) for error in errors), [e for e in errors if not issubclass(e, ObcellError)]


def test_readme_lists_every_command_and_option():
    readme = (ROOT / "README.md").read_text()
    top = cli.parser()
    commands = next(action for action in top._actions if action.dest == "command")
    for name, sub in commands.choices.items():
        assert f"`{name}" in readme, name
        for action in sub._actions:
            for option in action.option_strings:
                if option.startswith("--") and option != "--help":
                    assert option in readme, f"{name} {option}"


def test_readme_set_up_gives_the_makefiles_defaults():
    readme = (ROOT / "README.md").read_text()
    set_up = readme[readme.index("## Set-up"):readme.index("## Make targets")]
    defaults = dict(re.findall(r"^(?:export )?(\w+) \?= (\S+)$", (ROOT / "Makefile").read_text(), re.MULTILINE))
    assert set(defaults) == {"PYTHON", "PDK_ROOT", "FLOW_HOME"}
    for name, value in defaults.items():
        assert f"| `{name}` | `{value}` |" in set_up, name
    assert "```sh\nmake\nmake test\n```" in set_up and "`.ci/run`" in set_up
    ci = (ROOT / ".ci" / "run").read_text()
    assert "unset PYTHON" in ci and not re.search(r"(PYTHON|PDK_ROOT|FLOW_HOME)=", ci)


def test_cells_says_each_cell_with_its_time_and_names_the_report(project_copy):
    done = project_copy.run("cells", "obc_tap", "obc_tie")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert re.fullmatch(r"obcell: drew obc_tap in 1 sites, [0-9.]+ s", lines[0])
    assert re.fullmatch(r"obcell: drew obc_tie in 3 sites from its chosen drawing, [0-9.]+ s", lines[1])
    assert lines[2] == "obcell: wrote build/reports/template.md"
    assert "| cell |" not in done.stdout
