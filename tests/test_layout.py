# ----------------------------------------------------------------------------
# test_layout.py   the layout script's strap-drop and centroid gates, on copies of the script
# ----------------------------------------------------------------------------
# make layout writes no GDS when a source strap drops more than 0.1 mV at full scale (design
# review R10), or when a matched group's centroid lies beyond its bound from its reference's
# (design review R18). These cases run copies of layout/kapsi_stage.py in a temporary tree: as
# it is, with the units' strap narrowed from 14 um to 2 um, and with two places of the N array's
# map swapped, drawer's slips that the gates must stop.
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT = shutil.which("klayout")
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def run_copy(tmp_path, edit=None):
    if KLAYOUT is None or not KIT.is_dir():
        pytest.fail("klayout or the kit's KLayout folder is missing: the layout cannot be drawn")
    (tmp_path / "layout").mkdir()
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    text = (ROOT / "layout" / "kapsi_stage.py").read_text()
    if edit:
        old, new = edit
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "layout" / "kapsi_stage.py").write_text(text)
    gds = tmp_path / "out.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(KIT), KAPSI_GDS=str(gds))
    proc = subprocess.run([KLAYOUT, "-zz", "-r", str(tmp_path / "layout" / "kapsi_stage.py")],
                          env=env, capture_output=True, text=True, timeout=300)
    return proc, gds


def test_layout_as_drawn_passes_the_strap_gate(tmp_path):
    proc, gds = run_copy(tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert gds.is_file()
    assert "source straps at full scale" in proc.stdout
    assert "matched arrays: each group's centroid" in proc.stdout
    assert "beyond its bound" not in proc.stdout


def test_narrow_unit_strap_is_refused(tmp_path):
    proc, gds = run_copy(tmp_path, ('WIDE = {"sn_out": 14.0', 'WIDE = {"sn_out": 2.0'))
    assert proc.returncode != 0
    assert "strap drop above 0.1 mV: sn_out" in proc.stdout
    assert not gds.exists()


def test_misplaced_low_range_unit_is_refused(tmp_path):
    # a low-range unit and the charge-return unit beside it swapped in the N array's middle row:
    # the 5's centroid moves 0.2 pitch from N_ref's, the 20's 0.05 pitch (still within)
    proc, gds = run_copy(tmp_path, ('"H H H L K R P H H H H"', '"H H H K L R P H H H H"'))
    assert proc.returncode != 0
    assert "centroid offset beyond its bound: N5/N_ref" in proc.stdout
    assert "N20/N_ref" not in proc.stdout.split("centroid offset beyond its bound:")[1]
    assert not gds.exists()
