import os
import subprocess
import textwrap

import pytest

from helpers import ROOT

PYTHON = os.environ.get("PYTHON_EXE", "python3")

# Two Nx = 5 halves of each device, emitter windows on EmWind (33/0) 1.85 um apart
WRITER = textwrap.dedent("""
    import sys
    import klayout.db as db
    order, path, drop = sys.argv[1], sys.argv[2], sys.argv[3]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("output_core")
    emitter = layout.layer(33, 0)
    cells = {}
    for name in ("q1_half", "q2_half"):
        if name == drop:
            continue
        cell = layout.create_cell(name)
        for finger in range(5):
            cell.shapes(emitter).insert(db.Box(finger * 1850 - 35, -450, finger * 1850 + 35, 450))
        cells[name[1]] = cell
    for slot, device in enumerate(order):
        if device in cells:
            top.insert(db.CellInstArray(cells[device].cell_index(), db.Trans(slot * 14500, 0)))
    layout.write(path)
""")


def check(tmp_path, order, drop="none"):
    gds = tmp_path / f"{order}.gds"
    writer = tmp_path / "writer.py"
    writer.write_text(WRITER)
    subprocess.run([PYTHON, str(writer), order, str(gds), drop], check=True, timeout=60)
    return subprocess.run([PYTHON, str(ROOT / "layout" / "centroid.py"), str(gds)],
                          capture_output=True, text=True, timeout=60)


def test_common_centroid_passes(tmp_path):
    result = check(tmp_path, "1221")
    assert result.returncode == 0, result.stdout
    assert "within 0.000 um" in result.stdout


@pytest.mark.parametrize("order", ["1122", "1212"])
def test_offset_pair_fails(tmp_path, order):
    result = check(tmp_path, order)
    assert result.returncode == 1
    assert "input pair centroids differ by" in result.stdout


def test_missing_device_fails(tmp_path):
    result = check(tmp_path, "1221", drop="q2_half")
    assert result.returncode == 1
    assert "places no q2_half" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "centroid.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no layout" in result.stdout
