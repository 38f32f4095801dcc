import subprocess

import pytest

from conftest import ROOT

RESULTS = ROOT / "build" / "block" / "central" / "results" / "ihp-sg13g2" / "central" / "base"
MASTERS = """read_db {odb}
foreach master [lsort -unique [lmap inst [[ord::get_db_block] getInsts] {{[$inst getMaster] getName}}]] {{
  puts "master $master"
}}
"""


def masters(odb, tmp_path):
    script = tmp_path / "masters.tcl"
    script.write_text(MASTERS.format(odb=odb))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return {line.split()[1] for line in done.stdout.splitlines() if line.startswith("master ")}


def test_the_routed_block_holds_every_drawn_row_cell(cells, tmp_path):
    used = masters(RESULTS / "6_final.odb", tmp_path)
    missing = sorted(set(cells) - used)
    assert not missing, f"6_final.odb lacks {missing}"


TAPS = """read_db {odb}
foreach inst [[ord::get_db_block] getInsts] {{
  if {{[[$inst getMaster] getType] in {{CORE_WELLTAP ENDCAP}}}} {{ puts "tap [$inst getName]" }}
}}
"""


def test_the_routed_block_holds_no_inserted_tap(tmp_path):
    script = tmp_path / "taps.tcl"
    script.write_text(TAPS.format(odb=RESULTS / "6_final.odb"))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert [line.split()[1] for line in done.stdout.splitlines() if line.startswith("tap ")] == ["tap"]


def test_every_master_of_the_routed_block_has_a_liberty_cell():
    # OpenROAD names a LEF master with no Liberty cell in ORD-2011 and then leaves its arcs out of timing.
    logs = sorted((ROOT / "build" / "block" / "central" / "logs").rglob("*.log"))
    assert logs
    said = [line for path in logs for line in path.read_text().splitlines() if "ORD-2011" in line]
    assert said == []


def test_the_master_list_is_read_from_the_database(tmp_path):
    # The placed database before the filler step holds no obc_fill_x1, so the same listing must miss it.
    used = masters(RESULTS / "5_2_route.odb", tmp_path)
    assert "obc_inv_x1" in used and "obc_fill_x1" not in used


REPORT = """[INFO ODB-0227] LEF file
cell_area_um2 = 529.0
placed_area_um2 = 211.3
tap_area_um2 = 3.2256
taps = tap TAP_1
core_area_um2 = 529.0
rows = 5
instances = 243
setup_slack_ns = 0.9462
hold_slack_ns = 0.9186
latch_slack_ns = 0.4838
"""


def test_block_report_figures_and_utilisation(tmp_path):
    from obcell.block import read_figures, write_report
    figures = read_figures(REPORT)
    # 211.3 um2 of cells without fill in a core of 529.0 um2 is 39.94 %
    assert write_report(figures, tmp_path / "r.md", "a test", ["tap"]) == pytest.approx(39.94, abs=0.01)
    text = (tmp_path / "r.md").read_text()
    assert "| worst setup slack | 946.2 ps |" in text and "| worst hold slack | 918.6 ps |" in text
    assert "| rows | 5 |" in text and "| worst setup slack through the latch's Q | 483.8 ps |" in text
    # two one-site TAPs of 1.6128 um2 are 1.53 % of 211.3 um2, and the one the netlist lacks was inserted
    assert "| TAPs and end caps | 2, 3.23 um2, 1.5 % of the placed instance area |" in text
    assert "The flow inserted 1: TAP_1." in text


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("hold_slack_ns = 0.9186\n", ""), "no hold_slack_ns"),
    (REPORT.replace("latch_slack_ns = 0.4838\n", ""), "no latch_slack_ns"),
    (REPORT.replace("taps = tap TAP_1\n", ""), "no taps"),
    (REPORT.replace("rows = 5\n", ""), "no rows"),
    (REPORT.replace("0.9462", "INF"), "cannot read"),
    (REPORT.replace("core_area_um2 = 529.0", "core_area_um2 = 0"), "core area is not positive"),
])
def test_block_report_fails_on_a_missing_or_garbled_figure(text, message):
    from obcell.block import BlockError, read_figures
    with pytest.raises(BlockError, match=message):
        read_figures(text)


def test_a_block_without_taps_reads_an_empty_list(tmp_path):
    from obcell.block import read_figures, write_report
    figures = read_figures(REPORT.replace("taps = tap TAP_1", "taps =").replace("3.2256", "0"))
    assert figures["taps"] == []
    write_report(figures, tmp_path / "r.md", "a test", ["tap"])
    assert "| TAPs and end caps | 0, 0.00 um2, 0.0 % of the placed instance area |" in (tmp_path / "r.md").read_text()


ROWS = """read_db {odb}
puts "rows [llength [[ord::get_db_block] getRows]]"
"""


def test_the_routed_block_has_the_rows_its_config_gives(template, tmp_path):
    import re
    config = (ROOT / "block" / "central" / "config.mk").read_text()
    low, high = (float(v) for v in re.search(r"^export CORE_AREA = \S+ (\S+) \S+ (\S+)$", config, re.M).groups())
    script = tmp_path / "rows.tcl"
    script.write_text(ROWS.format(odb=RESULTS / "6_final.odb"))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    rows = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("rows ")]
    assert rows == [round((high - low) * 1000 / template.height)] == [5]
