# ============================================================================
# test_layout_xor.py   known answers of the layout XOR record
# ============================================================================
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
XOR = os.path.join(ROOT, "layout", "xor.py")

# A top cell with two blocks. The block box can be moved along x and the
# other block's label renamed.
DRAW = """
import sys
import klayout.db as db

path, shift, label = sys.argv[1], float(sys.argv[2]), sys.argv[3]
layout = db.Layout()
layout.dbu = 0.001
top, block, other = (layout.create_cell(name) for name in ("top", "block", "other"))
metal = layout.layer(10, 0)
block.shapes(metal).insert(db.DBox(shift, 0, shift + 1, 1))
other.shapes(metal).insert(db.DBox(0, 0, 2, 2))
other.shapes(layout.layer(10, 25)).insert(db.DText(label, 1, 1))
top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(0, 0))))
top.insert(db.DCellInstArray(other.cell_index(), db.DTrans(db.DVector(5, 0))))
if "--no-other" in sys.argv:
    layout.delete_cell(other.cell_index())
layout.write(path)
"""


def klayout_python():
    """Interpreter with the klayout module, as the Makefile picks it."""
    python = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE")
    assert python, "neither KLAYOUT_PYTHON nor PYTHON_EXE names a Python with the klayout module"
    check = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    assert check.returncode == 0, f"{python} has no klayout module: {check.stderr}"
    return python


@pytest.fixture(scope="module")
def python():
    return klayout_python()


def draw(python, path, shift=0.0, label="a", *flags):
    subprocess.run([python, "-c", DRAW, str(path), str(shift), label, *flags], check=True)
    return str(path)


def xor(python, *arguments):
    return subprocess.run([python, XOR, *arguments], capture_output=True, text=True)


def test_identical_files_show_no_change(python, tmp_path):
    reference = draw(python, tmp_path / "reference.gds")
    layout = draw(python, tmp_path / "layout.gds")
    run = xor(python, reference, layout)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split()[0] for line in lines[:-1]] == ["top", "block", "other"]
    assert all(line.endswith("no change") for line in lines[:-1])
    assert lines[-1] == "changed cells: none"


def test_moved_shape_names_cell_and_layer(python, tmp_path):
    reference = draw(python, tmp_path / "reference.gds")
    layout = draw(python, tmp_path / "layout.gds", 0.5)
    run = xor(python, reference, layout)
    assert run.returncode == 1, run.stderr
    lines = dict(line.split(None, 1) for line in run.stdout.splitlines()[:-1])

    # Two 0.5 x 1 um slivers
    assert lines["block"] == "10/0 2 shapes 1.000000 um2"
    assert lines["top"] == "10/0 2 shapes 1.000000 um2"
    assert lines["other"] == "no change"
    assert run.stdout.splitlines()[-1] == "changed cells: top, block"


def test_renamed_label_is_a_change(python, tmp_path):
    reference = draw(python, tmp_path / "reference.gds")
    layout = draw(python, tmp_path / "layout.gds", 0.0, "b")
    run = xor(python, reference, layout)
    assert run.returncode == 1, run.stderr
    lines = dict(line.split(None, 1) for line in run.stdout.splitlines()[:-1])
    assert lines["other"] == "10/25 0 shapes 0.000000 um2 2 labels"
    assert lines["block"] == "no change"


def test_missing_file_fails(python, tmp_path):
    reference = draw(python, tmp_path / "reference.gds")
    run = xor(python, reference, str(tmp_path / "absent.gds"))
    assert run.returncode == 2
    assert "absent.gds" in run.stderr
    assert "changed cells" not in run.stdout


def test_garbled_file_fails(python, tmp_path):
    reference = draw(python, tmp_path / "reference.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    run = xor(python, reference, str(garbled))
    assert run.returncode == 2
    assert "changed cells" not in run.stdout


def test_missing_cell_fails(python, tmp_path):
    reference = draw(python, tmp_path / "reference.gds")
    layout = draw(python, tmp_path / "layout.gds", 0.0, "a", "--no-other")
    run = xor(python, reference, layout)
    assert run.returncode == 2
    assert "cell other is missing" in run.stderr


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), "-c", "user.name=xor test", "-c", "user.email=xor@test.invalid",
                    *arguments], check=True, capture_output=True)


@pytest.mark.parametrize("script", ["raise SystemExit(3)\n", "print('drew nothing')\n"])
def test_reference_that_does_not_draw_fails(python, tmp_path, script):
    repo = tmp_path / "repo"
    (repo / "layout").mkdir(parents=True)
    (repo / "layout" / "core.py").write_text(script)
    git(repo, "init", "-q")
    git(repo, "add", "layout/core.py")
    git(repo, "commit", "-q", "-m", "layout")
    layout = draw(python, tmp_path / "layout.gds")
    run = xor(python, "--repo", str(repo), "--ref", "HEAD", layout)
    assert run.returncode == 2
    assert "changed cells" not in run.stdout


def test_unknown_commit_fails(python, tmp_path):
    layout = draw(python, tmp_path / "layout.gds")
    run = xor(python, "--ref", "nokit-commit", layout)
    assert run.returncode == 2
    assert "nokit-commit" in run.stderr
