# ------------------------------------------------------------------------------
# runs.py    signoff run folders for the table tests
# ------------------------------------------------------------------------------


def write_run(tmp_path, table, values):
    """A run folder holding spec/table.md and spec/values.csv; None leaves one out."""
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    if table is not None:
        (spec / "table.md").write_text(table)
    if values is not None:
        (spec / "values.csv").write_text(values)
    return tmp_path / "run"
