# ------------------------------------------------------------------------------
# tables.py    sign-off run tables as reStructuredText
# ------------------------------------------------------------------------------
"""Write the row tables that `signoff sim` leaves in a run folder
(spec/table.md and spec/values.csv) into a reStructuredText document.
Verdicts are copied from signoff's table as printed; nothing is judged here."""
import argparse
import csv
import sys
from pathlib import Path


class TableError(Exception):
    """A run table is missing or garbled."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_markdown(path):
    """Header and rows of the one pipe table in a markdown file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: no table rows")
    cells = []
    for number, line in enumerate(lines, start=1):
        if not (line.startswith("|") and line.endswith("|")):
            raise TableError(f"{path}: line {number} is not a table row")
        cells.append([cell.strip() for cell in line[1:-1].split("|")])
    header, rule, rows = cells[0], cells[1], cells[2:]
    if not all(set(cell) <= set("-:") and cell for cell in rule):
        raise TableError(f"{path}: line 2 is not a header rule")
    for number, row in enumerate(rows, start=3):
        if len(row) != len(header):
            raise TableError(f"{path}: line {number} has {len(row)} cells, the header {len(header)}")
    return header, rows


def read_values(path, allow_empty=False):
    """Every (row, where, value, unit, netlist) record of values.csv.

    ALLOW_EMPTY reads a file with the header alone as no records.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        records = list(reader)
        columns = reader.fieldnames or []
    wanted = {"row", "where", "value", "unit", "netlist"}
    if not wanted <= set(columns):
        raise TableError(f"{path}: columns {sorted(columns)}, expected {sorted(wanted)}")
    if not records and not allow_empty:
        raise TableError(f"{path}: no records")
    for number, record in enumerate(records, start=2):
        if None in record or None in record.values():
            raise TableError(f"{path}: line {number} does not have {len(columns)} fields")
    for number, record in enumerate(records, start=2):
        try:
            record["value"] = float(record["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: line {number} value '{record['value']}' "
                             "is not a number") from None
    return records


def spans(records):
    """Least and greatest value of each row at each corner, in run order."""
    found = {}
    for record in records:
        corner = record["where"].split()[0]
        key = (record["row"], corner)
        value = record["value"]
        if key in found:
            least, greatest, unit, netlist = found[key]
            found[key] = (min(least, value), max(greatest, value), unit, netlist)
        else:
            found[key] = (value, value, record["unit"], record["netlist"])
    return found


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def section(title, folder):
    """Row table and per-corner spans of one `signoff sim` run folder."""
    folder = Path(folder)
    header, rows = read_markdown(folder / "spec" / "table.md")
    records = read_values(folder / "spec" / "values.csv")
    lines = [title, "-" * len(title), "",
             f"The rows below are signoff's own table of the run in {folder.name}, "
             "with its verdicts as printed.", ""]
    lines += list_table(f"{title}: rows", header, rows)
    lines += ["The next table gives the least and greatest value of each row at each "
              "corner of the same run.", ""]
    body = [[row, corner, f"{least:.5g}", f"{greatest:.5g}", unit, netlist]
            for (row, corner), (least, greatest, unit, netlist) in spans(records).items()]
    lines += list_table(f"{title}: values per corner",
                        ["Row", "Corner", "Least", "Greatest", "Unit", "Netlist"], body)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    parser.add_argument("--title", required=True)
    parser.add_argument("--intro", required=True, help="file holding the opening paragraphs")
    parser.add_argument("--run", required=True, help="the run that made the tables, named in the text")
    parser.add_argument("groups", nargs="+", help="TITLE=FOLDER, one per signoff sim run")
    args = parser.parse_args(argv)
    name = Path(args.out).name
    lines = [".. " + "-" * 78, f".. {name}    {args.title.lower()}", ".. " + "-" * 78, "",
             "=" * len(args.title), args.title, "=" * len(args.title), ""]
    intro = Path(args.intro)
    if not intro.is_file():
        raise TableError(f"{intro}: no such file")
    lines += intro.read_text().rstrip().splitlines() + ["", f"Run: {args.run}.", ""]
    for group in args.groups:
        title, separator, folder = group.partition("=")
        if not separator:
            raise TableError(f"group '{group}' is not TITLE=FOLDER")
        lines += section(title, folder)
    Path(args.out).write_text("\n".join(lines).rstrip() + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)
