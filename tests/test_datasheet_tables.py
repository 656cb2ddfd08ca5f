# ----------------------------------------------------------------------------
# test_datasheet_tables.py   known answers for the datasheet's results tables
# ----------------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet_tables",
                                              ROOT / "tools" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

COLUMNS = ["row", "about", "limit", "least", "typical", "greatest", "unit", "netlist", "status"]


def rows_of(lines):
    """Table lines as {row name: {column: cell}}."""
    out = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        assert len(cells) == len(COLUMNS), line
        out[cells[0]] = dict(zip(COLUMNS, cells))
    return out


def case_run(tmp_path):
    """A copy of the case's run folder, to be changed by a test."""
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    return run


def table(run, pending=CASE / "pending"):
    return rows_of(tables.table(run, CASE / "case.toml", pending))


# known answers

def test_known_answer():
    rows = table(CASE / "run")
    assert list(rows) == ["gain", "offset", "balance", "ripple", "leak", "model"]
    gain = rows["gain"]
    assert (gain["least"], gain["typical"], gain["greatest"]) == ("50.2 (ss)", "50.5", "52.5 (ff)")
    assert gain["limit"] == "at least 50" and gain["status"] == "met"
    offset = rows["offset"]
    assert offset["least"] == "-0.3 (sample 3)"
    assert offset["greatest"] == "1.5 (sample 2)"
    assert offset["typical"] == "0.56667 (mean of 3)"
    balance = rows["balance"]
    assert balance["limit"] == "-2 to 2 at 3 sigma"
    assert (balance["least"], balance["typical"], balance["greatest"]) == \
        ("-0.8 (mean - 3 sigma)", "0.2 (mean)", "1.2 (mean + 3 sigma)")
    assert rows["ripple"]["about"] == "Ripple \\| peak to peak"
    assert rows["ripple"]["status"] == "stretch, missed"
    assert rows["leak"]["status"] == "unmet"
    assert rows["leak"]["greatest"] == "3 (ff)"
    assert rows["model"]["status"] == "pending: the model is not built yet"
    assert rows["model"]["least"] == "-"
    assert gain["netlist"] == "amp extracted"


def test_values_in_the_other_order(tmp_path):
    run = case_run(tmp_path)
    path = run / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header] + lines[::-1]) + "\n")
    assert table(run) == table(CASE / "run")


def test_all_schematic_run(tmp_path):
    run = case_run(tmp_path)
    (run / "netlists" / "amp.spice").unlink()
    assert table(run)["gain"]["netlist"] == "schematic"


# inputs that must fail

def test_garbled_values_fail(tmp_path):
    run = case_run(tmp_path)
    shutil.copy(CASE / "garbled_values.csv", run / "spec" / "values.csv")
    with pytest.raises(tables.TableError):
        table(run)


def test_missing_values_fail(tmp_path):
    run = case_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(tables.TableError):
        table(run)


def test_wrong_unit_fails(tmp_path):
    run = case_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("leak,ff,3.0,nA", "leak,ff,3.0,uA"))
    with pytest.raises(tables.TableError):
        table(run)


def test_absent_row_not_pending_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("case:spec:other   a row that does not exist\n")
    with pytest.raises(tables.TableError):
        table(CASE / "run", pending)


def test_missing_status_table_fails(tmp_path):
    run = case_run(tmp_path)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(tables.TableError):
        table(run)


# documents

def test_block_goes_between_the_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"head\n{tables.BEGIN}\nold\n{tables.END}\ntail\n")
    tables.write(document, [tables.BEGIN, "new", tables.END])
    assert document.read_text() == f"head\n{tables.BEGIN}\nnew\n{tables.END}\ntail\n"


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("no markers\n")
    with pytest.raises(tables.TableError):
        tables.write(document, [tables.BEGIN, "new", tables.END])


def test_command_line_fails_on_a_missing_run(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"{tables.BEGIN}\n{tables.END}\n")
    with pytest.raises(SystemExit) as stop:
        tables.main([str(tmp_path / "no_run"), "--run-name", "test", str(document)])
    assert stop.value.code != 0
