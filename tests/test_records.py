# ------------------------------------------------------------------------------
# test_records.py    model records read from signoff run tables
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from nampad import records, tables

from runs import write_run

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak VDD-VSS | no limit | 1.95 | V | tt_3v30_27c kv=2.0 pad=1.0 | 0.37 | 1.95 | measured (stretch) |
| Clamp on-time | no limit |  | us |  |  |  | not measured (stretch) |
"""

VALUES = """row,where,value,unit,netlist
model_hbm_vddvss,tt_3v30_27c kv=2.0 pad=1.0,1.95137,V,configured
model_hbm_vddvss,tt_3v30_27c kv=-2.0 pad=1.0,0.365621,V,configured
model_hbm_vddvss,tt_3v30_27c kv=2.0 pad=2.0,1.95137,V,configured
"""


def run_folder(tmp_path, table=TABLE, values=VALUES):
    return write_run(tmp_path, table, values)


def sweep(folder, pads=(1.0, 2.0)):
    return records.Sweep(
        "HBM zap", "model_hbm", folder,
        [("pad", "Pad", list(pads), records.pad_name), ("kv", "Zap (kV)", [2.0, -2.0], "g")],
        [("model_hbm_vddvss", "Peak VDD-VSS (V)", ".3f"),
         ("model_hbm_release", "Clamp on-time (us)", records.release)],
        "The table gives every pad and zap of the sweep.")


def test_sweep_rows(tmp_path):
    lines, _ = records.section(2, sweep(run_folder(tmp_path)), Path("img/model_hbm_sweep.png"))
    text = "\n".join(lines)
    assert text.startswith("2. HBM zap\n==========\n")
    assert "   * - INP\n     - 2\n     - 1.951\n     - not measured\n" in text
    assert "   * - INP\n     - -2\n     - 0.366\n     - not measured\n" in text
    assert "   * - INN\n     - -2\n     - not measured\n     - not measured\n" in text
    assert "     - not measured (stretch)" in text
    assert ".. image:: img/model_hbm_sweep.png" in text


def test_spread_axis_becomes_columns(tmp_path):
    folder = run_folder(tmp_path)
    spread = sweep(folder)
    spread.rows = spread.rows[:1]
    spread.spread = "kv"
    header, body = records.sweep_table(spread, records.read_values(folder / "spec" / "values.csv"))
    assert header == ["Pad", "Peak VDD-VSS (V), 2", "Peak VDD-VSS (V), -2"]
    assert body == [["INP", "1.951", "0.366"], ["INN", "1.951", "not measured"]]


def test_header_alone_is_no_records(tmp_path):
    folder = run_folder(tmp_path, values="row,where,value,unit,netlist\n")
    assert records.read_values(folder / "spec" / "values.csv") == []


def test_missing_values_fail(tmp_path):
    folder = run_folder(tmp_path, values=None)
    with pytest.raises(records.RecordError):
        records.section(1, sweep(folder), Path("img/model_hbm_sweep.png"))


def test_missing_table_fails(tmp_path):
    folder = run_folder(tmp_path, table=None)
    with pytest.raises(tables.TableError):
        records.section(1, sweep(folder), Path("img/model_hbm_sweep.png"))


@pytest.mark.parametrize("values", [
    VALUES.replace("0.365621", "n/a"),
    VALUES.replace("0.365621", "nan"),
    VALUES.replace("kv=-2.0 pad=1.0", "kv-2.0 pad=1.0"),
    VALUES.replace("kv=-2.0 pad=1.0", "kv=minus pad=1.0"),
    VALUES.replace(",configured\n", "\n", 1),
    VALUES.replace("row,where", "row;where"),
    "",
])
def test_garbled_values_fail(tmp_path, values):
    folder = run_folder(tmp_path, values=values)
    with pytest.raises(records.RecordError):
        records.section(1, sweep(folder), Path("img/model_hbm_sweep.png"))


def test_value_outside_the_sweep_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.section(1, sweep(run_folder(tmp_path), pads=(1.0,)), Path("img/model_hbm_sweep.png"))


def test_duplicate_value_fails(tmp_path):
    folder = run_folder(tmp_path, values=VALUES + VALUES.splitlines()[1] + "\n")
    with pytest.raises(records.RecordError):
        records.section(1, sweep(folder), Path("img/model_hbm_sweep.png"))


def test_command_exits_non_zero_on_missing_run(tmp_path):
    code = records.main(["--out", str(tmp_path / "model.rst"), "--images", str(tmp_path / "img"),
                         "--run", "make model", "--thd", str(tmp_path / "absent"),
                         "--freq", "1e3", "--g4", "0", "--hbm", str(tmp_path / "absent"),
                         "--kv", "2", "--pad", "1"])
    assert code == 1
    assert not (tmp_path / "model.rst").exists()
