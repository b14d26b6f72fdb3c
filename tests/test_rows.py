import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "doc"))
import rows  # noqa: E402


def test_spread_in_both_orders():
    values = [("typical", 187.9), ("slow_cold", 175.8), ("fast_hot", 207.3)]
    assert rows.spread(values) == (175.8, 187.9, 207.3)
    assert rows.spread(values[::-1]) == (175.8, 187.9, 207.3)


def test_spread_takes_the_typical_corner_at_a_rows_settings_and_none_for_samples():
    assert rows.spread([("slow_cold vdd=3.0", -61.8), ("typical vdd=3.0", -64.6)]) == (-64.6, -64.6, -61.8)
    assert rows.spread([("typical sample 2", 160.0), ("typical sample 1", 151.7)]) == (151.7, None, 160.0)


def test_typical_of_several_runs_is_the_worst_against_the_limit_in_both_orders():
    runs = [("typical", 263.9), ("typical", 404.6), ("slow_cold", 452.5)]
    assert rows.spread(runs, {"max": 500}) == (263.9, 404.6, 452.5)
    assert rows.spread(runs[1::-1] + runs[2:], {"max": 500}) == (263.9, 404.6, 452.5)
    margins = [("typical", 53.9), ("typical", 120.5)]
    assert rows.spread(margins, {"min": 0})[1] == 53.9
    assert rows.spread(margins[::-1], {"min": 0})[1] == 53.9
    # a two-sided row takes the value nearest either end
    assert rows.spread([("typical", 22.5), ("typical", 25.8)], {"min": 22, "max": 26})[1] == 25.8
    assert rows.spread([("typical", 25.8), ("typical", 22.1)], {"min": 22, "max": 26})[1] == 22.1


def test_several_unequal_typical_values_without_a_limit_fail():
    with pytest.raises(rows.RowsError):
        rows.spread([("typical", 1.0), ("typical", 2.0)], {"name": "free"})


def test_limit_text():
    assert rows.limit_text({"min": 150}) == "at least 150"
    assert rows.limit_text({"max": -35}) == "at most -35"
    assert rows.limit_text({"min": 1.2, "max": 1.5}) == "1.2 to 1.5"
    assert rows.limit_text({"min": 200, "stretch": True}) == "at least 200 (stretch)"


def test_values_table_reads_and_a_garbled_or_missing_one_fails(tmp_path):
    values, units = rows.read_values(CASES / "values.csv")
    assert values["linear_range"] == [("typical", 187.96), ("slow_cold", 175.87)]
    assert units["linear_range"] == "mV"
    with pytest.raises(rows.RowsError):
        rows.read_values(CASES / "values_garbled.csv")
    with pytest.raises(rows.RowsError):
        rows.read_values(tmp_path / "none.csv")
    with pytest.raises(rows.RowsError):
        rows.spread([])


def test_report_without_a_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"lock": {"items": []}}}')
    with pytest.raises(rows.RowsError):
        rows.read_status(path)
    path.write_text('{"checks": {"spec": {"items": [{"name": "thd", "status": "pass"}]}}}')
    assert rows.read_status(path) == {"thd": "pass"}


def test_stretch_rows_take_their_status_from_the_notes(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"spec": {"items": [], "notes": ["stretch row linear_range_stretch, missed on the '
                    'schematic: 175.87 mV (at least 200) at slow_cold"]}}}')
    assert rows.read_status(path) == {"linear_range_stretch": "missed (stretch)"}


# README AND DATASHEET FROM ONE RUN

AREAS = {leaf: 100.0 * (index + 1) for index, leaf in enumerate(rows.LEAVES)}


def build_of(tmp_path, values, areas=AREAS):
    """A build folder as signoff leaves it, with the given {row: [(where, value)]} for the filter, a linear
    range for palwell_gm and the given drawn area of every leaf."""
    config_values = {name: {} for name in rows.CONFIGS} | {"palwell": values}
    config_values["palwell_gm"] = {"linear_range": [("typical", 190.0)]}
    for name, found in config_values.items():
        folder = tmp_path / "build" / name
        (folder / "spec").mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"]
        lines += [f"{row},\"{where}\",{value},u,extracted" for row, pairs in found.items() for where, value in pairs]
        (folder / "spec/values.csv").write_text("\n".join(lines) + "\n")
        items = ", ".join(f'{{"name": "{row}", "status": "pass"}}' for row in found)
        figures = f'{{"{name}.area_um2": {areas[name]}}}' if name in areas else "{}"
        (folder / "report.json").write_text(f'{{"figures": {figures}, "checks": {{"spec": {{"items": [{items}]}}}}}}')
    return tmp_path / "build"


def documents(tmp_path):
    readme, sheet = tmp_path / "README.md", tmp_path / "datasheet.md"
    readme.write_text(f"# Palwell\n\nBefore.\n\n{rows.RESULTS_BEGIN}\nold\n{rows.RESULTS_END}\n\nAfter.\n")
    sheet.write_text(f"# Datasheet\n\n{rows.BEGIN}\nold\n{rows.END}\n\nRest.\n\n{rows.AREAS_BEGIN}\nold\n{rows.AREAS_END}\n")
    return readme, sheet


def every_result(offset=3.0):
    values = {row: [("typical", 10.0), ("slow_cold", 5.0), ("fast_hot", 20.0)] for row in rows.RESULTS}
    values["offset"] = [("typical, sigma of 30 samples", offset)]
    return values


def test_readme_and_datasheet_come_from_the_same_run(tmp_path):
    readme, sheet = documents(tmp_path)
    build = build_of(tmp_path, every_result())
    rows.main(["the run on commit abc", "--build", str(build), "--sheet", str(sheet), "--readme", str(readme)])
    text = readme.read_text()
    assert text.startswith("# Palwell\n\nBefore.\n\n") and text.endswith("\n\nAfter.\n") and "old" not in text
    assert "from the run on commit abc." in text and "from the run on commit abc." in sheet.read_text()
    lines = [line for line in text.splitlines() if line.startswith("| ") and " | pass |" in line]
    assert [line.split(" | ")[1] for line in lines] == list(rows.RESULTS)
    assert f"| {rows.RESULTS['thd']} | thd | at most -35 | 5 | 10 | 20 | u | pass |" in text
    assert "| offset | at most 10 | 3 | 3 | 3 | u | pass |" in text
    assert "| linear_range | at least 150 | 190 | 190 | 190 | u | extracted palwell_gm alone | pass |" in sheet.read_text()
    assert "\n\nRest.\n\n" in sheet.read_text()


def test_a_missing_main_row_fails_and_leaves_both_files(tmp_path):
    readme, sheet = documents(tmp_path)
    values = every_result()
    del values["noise"]
    before = readme.read_text(), sheet.read_text()
    with pytest.raises(rows.RowsError, match="noise"):
        rows.main(["a run", "--build", str(build_of(tmp_path, values)), "--sheet", str(sheet), "--readme", str(readme)])
    assert (readme.read_text(), sheet.read_text()) == before


def test_markers_missing_doubled_or_reversed_fail(tmp_path):
    path = tmp_path / "README.md"
    for text in ("no markers\n", f"{rows.RESULTS_BEGIN}\n{rows.RESULTS_BEGIN}\n{rows.RESULTS_END}\n",
                 f"{rows.RESULTS_END}\n{rows.RESULTS_BEGIN}\n"):
        path.write_text(text)
        with pytest.raises(rows.RowsError):
            rows.replaced(path, rows.RESULTS_BEGIN, rows.RESULTS_END, ["x"])
    with pytest.raises(rows.RowsError):
        rows.replaced(tmp_path / "absent.md", rows.RESULTS_BEGIN, rows.RESULTS_END, ["x"])
    path.write_text(f"a\n{rows.RESULTS_BEGIN}\nold\n{rows.RESULTS_END}\nb\n")
    assert rows.replaced(path, rows.RESULTS_BEGIN, rows.RESULTS_END, ["x", "y"]) == \
        f"a\n{rows.RESULTS_BEGIN}\nx\ny\n{rows.RESULTS_END}\nb\n"


# COMMAND LINE

def run_rows(tmp_path, build, readme, sheet, top=ROOT / "cells/palwell.spice"):
    return subprocess.run([sys.executable, str(ROOT / "doc/rows.py"), "the run on commit abc", "--build", str(build),
                           "--sheet", str(sheet), "--readme", str(readme), "--top", str(top)],
                          capture_output=True, text=True)


def test_command_line_writes_both_files_from_a_build_folder(tmp_path):
    readme, sheet = documents(tmp_path)
    done = run_rows(tmp_path, build_of(tmp_path, every_result()), readme, sheet)
    assert done.returncode == 0, done.stderr
    assert "| power at mid code | power | at most 10 | 5 | 10 | 20 | u | pass |" in readme.read_text()
    assert "| noise | at most 200 | 5 | 10 | 20 | u | every leaf extracted | pass |" in sheet.read_text()


def test_command_line_fails_plainly_on_a_missing_row_folder_or_marker(tmp_path):
    readme, sheet = documents(tmp_path)
    values = every_result()
    del values["power"]
    before = readme.read_text(), sheet.read_text()
    done = run_rows(tmp_path, build_of(tmp_path, values), readme, sheet)
    assert done.returncode != 0 and done.stderr.startswith("rows.py: ") and "power" in done.stderr
    assert "Traceback" not in done.stderr and (readme.read_text(), sheet.read_text()) == before

    done = run_rows(tmp_path, tmp_path / "no_build", readme, sheet)
    assert done.returncode != 0 and "no such table" in done.stderr and "Traceback" not in done.stderr

    readme.write_text("# Palwell\n\nNo table yet.\n")
    done = run_rows(tmp_path, build_of(tmp_path / "whole", every_result()), readme, sheet)
    assert done.returncode != 0 and "markers" in done.stderr and sheet.read_text() == before[1]


# AREAS

TOP = """.subckt top A B VSS
xgm1 A B palwell_gm
xgm2 B A palwell_gm
xc1  A VSS palwell_cap
* xc9 A VSS palwell_cap
xladder A B palwell_ladder
xservo A palwell_servo
xbias A palwell_bias
xtrim A palwell_trim
xfollow A palwell_follower
.ends top
"""


def test_area_table_counts_each_leaf_by_its_instances(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP)
    lines = rows.areas(build_of(tmp_path, every_result()), top)
    assert "| palwell_gm | 100.0 um2 | 2 | 200.0 um2 |" in lines
    assert "| palwell_cap | 700.0 um2 | 1 | 700.0 um2 |" in lines
    assert lines[-1] == "| whole IP, as the sum of the drawn leaves | | | 2900.0 um2 |"


def test_area_table_fails_on_a_missing_figure_or_instance(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP.replace("xtrim A palwell_trim\n", ""))
    with pytest.raises(rows.RowsError, match="no instance of palwell_trim"):
        rows.areas(build_of(tmp_path, every_result()), top)
    top.write_text(TOP)
    areas = dict(AREAS)
    del areas["palwell_servo"]
    with pytest.raises(rows.RowsError, match="no area figure of palwell_servo"):
        rows.areas(build_of(tmp_path / "other", every_result(), areas), top)
