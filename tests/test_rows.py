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
