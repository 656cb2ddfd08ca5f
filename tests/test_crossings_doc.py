# ----------------------------------------------------------------------------
# test_crossings_doc.py   known answers for the detector's mismatch table in the crossings doc
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossings_doc", ROOT / "tools" / "crossings_doc.py")
doc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(doc)


def table(lines):
    """The mismatch table's lines as {figure words: cells}."""
    out = {}
    for line in lines:
        if line.startswith("| ") and not line.startswith("| figure"):
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            out[cells[0]] = cells[1:]
    return out


def test_mean_and_three_sigma_from_each_draw(monkeypatch):
    monkeypatch.chdir(ROOT)
    mismatch = doc.read_mismatch(CASE / "crossings_detector.log")
    rows = table(doc.mismatch_section(mismatch, "crossings_detector.log"))
    # 0.94, 0.95, 0.96: mean 0.95, sigma 0.01
    assert rows["trip, vcore rising"][:2] == ["3 of 3", "0.95"]
    assert float(rows["trip, vcore rising"][2]) == pytest.approx(0.01)
    assert float(rows["trip, vcore rising"][4]) == pytest.approx(0.98)
    assert float(rows["vcore above the higher trip"][3]) == pytest.approx(100.0)


def test_a_draw_without_a_figure_is_counted_out(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = table(doc.mismatch_section(doc.read_mismatch(CASE / "crossings_detector.log"), "x"))
    assert rows["hysteresis"][0] == "2 of 3"


def test_a_log_without_its_runs_fails(tmp_path):
    log = tmp_path / "crossings_detector.log"
    log.write_text((CASE / "crossings_detector.log").read_text().replace("runs in", "ran in"))
    with pytest.raises(SystemExit):
        doc.read_mismatch(log)
