# ------------------------------------------------------------------------------
# test_tables.py    run tables written as reStructuredText
# ------------------------------------------------------------------------------
import pytest

from nampad import tables

from runs import write_run

TABLE = """| Row | Limit | Worst | Status |
|---|---|---|---|
| Peak VDD-VSS | at most 5 | 2.9 | met on the schematic |
| Leakage | at most 2 | 3.1 | missed on the schematic |
"""

VALUES = """row,where,value,unit,netlist
hbm_vddvss,ss_bcs_3v00_85c kv=2.0 temp=-40,2.5,V,schematic
hbm_vddvss,ss_bcs_3v00_85c kv=-2.0 temp=85,2.9,V,schematic
hbm_vddvss,ff_wcs_3v60_85c kv=2.0 temp=85,2.7,V,schematic
"""


def run_folder(tmp_path, table=TABLE, values=VALUES):
    return write_run(tmp_path, table, values)


def test_markdown_rows_and_verdicts_copied(tmp_path):
    header, rows = tables.read_markdown(run_folder(tmp_path) / "spec" / "table.md")
    assert header == ["Row", "Limit", "Worst", "Status"]
    assert rows[1] == ["Leakage", "at most 2", "3.1", "missed on the schematic"]


def test_spans_per_corner_in_both_orders(tmp_path):
    records = tables.read_values(run_folder(tmp_path) / "spec" / "values.csv")
    found = tables.spans(records)
    assert found[("hbm_vddvss", "ss_bcs_3v00_85c")][:2] == (2.5, 2.9)
    assert found[("hbm_vddvss", "ff_wcs_3v60_85c")][:2] == (2.7, 2.7)
    found = tables.spans(list(reversed(records)))
    assert found[("hbm_vddvss", "ss_bcs_3v00_85c")][:2] == (2.5, 2.9)


def test_section_lists_each_row(tmp_path):
    lines = tables.section("1. Pads", run_folder(tmp_path))
    text = "\n".join(lines)
    assert "     - missed on the schematic" in text
    assert "   * - hbm_vddvss\n     - ss_bcs_3v00_85c\n     - 2.5\n     - 2.9" in text


@pytest.mark.parametrize("table", [
    TABLE.replace("| Leakage | at most 2 | 3.1 |", "| Leakage | at most 2 |"),
    TABLE.replace("|---|---|---|---|", "| - | x | - | - |"),
    "Row Limit Worst\n",
])
def test_garbled_table_fails(tmp_path, table):
    with pytest.raises(tables.TableError):
        tables.section("1. Pads", run_folder(tmp_path, table=table))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.section("1. Pads", run_folder(tmp_path, values=VALUES.replace("2.7", "n/a")))


@pytest.mark.parametrize("missing", ["table", "values"])
def test_missing_file_fails(tmp_path, missing):
    folder = run_folder(tmp_path, **{missing: None})
    with pytest.raises(tables.TableError):
        tables.section("1. Pads", folder)
