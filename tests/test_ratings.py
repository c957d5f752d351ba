import os
import subprocess
import textwrap

from helpers import ROOT

PYTHON = os.environ.get("PYTHON_EXE", "python3")

# A 10 mA path: a Metal2 strap of the given width in nm, and a row of Via1 cuts at its end
WRITER = textwrap.dedent("""
    import sys
    import klayout.db as db
    path, width, cuts, drop = sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), sys.argv[4]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("output_core")
    if drop != "Metal2":
        top.shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 20000, width))
    via = layout.layer(19, 0)
    for cut in range(cuts):
        top.shapes(via).insert(db.Box(-1000, 100 + cut * 410, -810, 290 + cut * 410))
    layout.write(path)
""")

RUNNER = textwrap.dedent("""
    import sys
    sys.path.insert(0, sys.argv[1])
    import ratings
    ratings.check(sys.argv[2], "output_core", [
        ("strap", 10, ("Metal2",), (10, -1, 10, 30)),
        ("strap cuts", 10, ("Via1",), (-1.2, 0, -0.5, 30)),
    ])
""")


def check(tmp_path, width, cuts, drop="none"):
    gds = tmp_path / "path.gds"
    (tmp_path / "writer.py").write_text(WRITER)
    (tmp_path / "runner.py").write_text(RUNNER)
    subprocess.run([PYTHON, str(tmp_path / "writer.py"), str(gds), str(width), str(cuts), drop], check=True, timeout=60)
    return subprocess.run([PYTHON, str(tmp_path / "runner.py"), str(ROOT / "layout"), str(gds)],
                          capture_output=True, text=True, timeout=60)


def test_rated_path_passes(tmp_path):
    result = check(tmp_path, 5000, 25)
    assert result.returncode == 0, result.stdout
    assert "all 2 elements within" in result.stdout


def test_narrow_strap_fails(tmp_path):
    result = check(tmp_path, 2500, 25)
    assert result.returncode == 1
    assert "under the kit's DC rating: strap" in result.stdout


def test_too_few_cuts_fails(tmp_path):
    result = check(tmp_path, 5000, 12)
    assert result.returncode == 1
    assert "strap cuts" in result.stdout.splitlines()[-1]


def test_missing_layer_fails(tmp_path):
    result = check(tmp_path, 5000, 25, drop="Metal2")
    assert result.returncode == 1
    assert "no Metal2" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "ratings.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no layout" in result.stdout


def test_missing_cell_fails(tmp_path):
    check(tmp_path, 5000, 25)
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "ratings.py"), str(tmp_path / "path.gds"), "--cell", "bias"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "has no cell bias" in result.stdout
