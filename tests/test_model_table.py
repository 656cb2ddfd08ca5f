# ----------------------------------------------------------------------------
# test_model_table.py   fitted-parameter tables from the model bench's output
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_run"


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def test_known_values_land_in_their_corner(tmp_path):
    lines = "\n".join(model_table.tables(CASE, "case run"))
    assert "| g_c | gain, cathodic, full range |  | 1.00236 | 1.00123 | 1.00109 | 1.00367 | 1.00329 |" in lines
    assert "| err63_pct, worse polarity | 0.010 | 0.048 | 0.200 | 0.005 | 0.011 |" in lines
    # v0 in mV, not V
    assert "| v0_c | compliance v0, sink | mV | 55.5 |" in lines


def test_markers_are_replaced_once(tmp_path):
    target = tmp_path / "doc.md"
    target.write_text(f"head\n{model_table.BEGIN}\nstale table\n{model_table.END}\ntail\n")
    model_table.main([str(CASE), "case run", str(target)])
    text = target.read_text()
    assert text.startswith("head\n") and text.endswith("tail\n") and "stale table" not in text
    target.write_text("no markers\n")
    with pytest.raises(SystemExit):
        model_table.main([str(CASE), "case run", str(target)])


def test_missing_corner_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "model" / "ss_hot")
    with pytest.raises(model_table.TableError):
        model_table.tables(run, "case run")


def test_garbled_or_doubled_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "model" / "tt" / "command.log"
    text = log.read_text()
    log.write_text(text.replace("g_c = 1.00236", "g_c = one"))
    with pytest.raises(model_table.TableError):
        model_table.tables(run, "case run")
    log.write_text(text + "err63_pct = 0.5\n")
    with pytest.raises(model_table.TableError):
        model_table.tables(run, "case run")
