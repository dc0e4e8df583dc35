#!/usr/bin/env python3
# ============================================================================
# xor.py               layout XOR of two drawings, cell by cell
# ============================================================================

import argparse
import io
import os
import subprocess
import sys
import tarfile
import tempfile
from collections import Counter

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAWING = os.path.join("build", "layout", "core.gds")


class XorError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reference drawing
# ----------------------------------------------------------------------------
def draw_reference(repo, commit, folder):
    """Layout script of one commit run in folder, returning its core GDS."""
    archive = subprocess.run(["git", "-C", repo, "archive", "--format=tar", commit], capture_output=True)
    if archive.returncode:
        raise XorError(f"git archive {commit} failed: {archive.stderr.decode().strip()}")
    with tarfile.open(fileobj=io.BytesIO(archive.stdout)) as tar:
        tar.extractall(folder, filter="data")

    script = os.path.join("layout", "core.py")
    if not os.path.isfile(os.path.join(folder, script)):
        raise XorError(f"{commit} has no {script}")
    run = subprocess.run([sys.executable, script], cwd=folder, capture_output=True, text=True)
    if run.returncode:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
        raise XorError(f"layout of {commit} failed to draw (exit {run.returncode}):\n{tail}")
    path = os.path.join(folder, DRAWING)
    if not os.path.isfile(path):
        raise XorError(f"layout of {commit} wrote no {DRAWING}")
    return path


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def load(path):
    if not os.path.isfile(path):
        raise XorError(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise XorError(f"cannot read {path}: {error}") from None
    return layout


def top_cell(layout, path):
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise XorError(f"{path} has {len(tops)} top cells, expected one")
    return tops[0]


def child_names(cell):
    layout = cell.layout()
    return {layout.cell(index).name for index in cell.each_child_cell()}


def labels(cell, index):
    found = Counter()
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found[text.string, text.x, text.y] += 1
        shapes.next()
    return found


def region(cell, index):
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def compare_cell(reference, layout, name):
    """Differences of one cell, flattened: [(layer, shapes, area um2, labels)]."""
    old, new = reference.cell(name), layout.cell(name)
    infos = {(info.layer, info.datatype) for source in (reference, layout)
             for info in (source.get_info(index) for index in source.layer_indexes())}
    rows = []
    for number, datatype in sorted(infos):
        info = db.LayerInfo(number, datatype)
        old_index, new_index = reference.find_layer(info), layout.find_layer(info)
        difference = (region(old, old_index) ^ region(new, new_index)).merged()
        old_labels, new_labels = labels(old, old_index), labels(new, new_index)
        moved = sum(((old_labels - new_labels) + (new_labels - old_labels)).values())
        if difference.count() or moved:
            area = difference.area() * layout.dbu ** 2
            rows.append((f"{number}/{datatype}", difference.count(), area, moved))
    return rows


def compare(reference_path, layout_path):
    """Lines of the record, and the names of the cells that changed."""
    reference, layout = load(reference_path), load(layout_path)
    if abs(reference.dbu - layout.dbu) > 1e-12:
        raise XorError(f"database units differ: {reference.dbu} and {layout.dbu}")
    top = top_cell(reference, reference_path)
    if top_cell(layout, layout_path).name != top.name:
        raise XorError(f"top cells differ: {top.name} and {top_cell(layout, layout_path).name}")

    names = [top.name] + sorted(child_names(top) | child_names(layout.cell(top.name)))
    for name in names:
        for source, path in ((reference, reference_path), (layout, layout_path)):
            if not source.has_cell(name):
                raise XorError(f"cell {name} is missing from {path}")

    width = max(len(name) for name in names)
    lines, changed = [], []
    for name in names:
        rows = compare_cell(reference, layout, name)
        if not rows:
            lines.append(f"{name:<{width}}  no change")
            continue
        changed.append(name)
        parts = []
        for layer_name, count, area, moved in rows:
            part = f"{layer_name} {count} shapes {area:.6f} um2"
            parts.append(part + (f" {moved} labels" if moved else ""))
        lines.append(f"{name:<{width}}  " + ", ".join(parts))
    lines.append("changed cells: " + (", ".join(changed) if changed else "none"))
    return lines, changed


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(
        description="XOR of two layouts, for the top cell and each of its child cells. "
                    "Exit 0 for no change, 1 for a change, 2 for an error.")
    parser.add_argument("files", nargs="+", metavar="GDS",
                        help="reference and layout, or the layout alone with --ref")
    parser.add_argument("--ref", help="commit whose layout script draws the reference")
    parser.add_argument("--repo", default=ROOT, help="repository that holds the commit")
    arguments = parser.parse_args(argv)
    if len(arguments.files) != (1 if arguments.ref else 2):
        parser.error("give a reference GDS and a layout GDS, or --ref COMMIT and a layout GDS")

    try:
        if arguments.ref is None:
            lines, changed = compare(*arguments.files)
        else:
            with tempfile.TemporaryDirectory(prefix="layout-xor-") as folder:
                reference = draw_reference(arguments.repo, arguments.ref, folder)
                print(f"reference {arguments.ref} drawn in a temporary checkout")
                lines, changed = compare(reference, arguments.files[0])
    except XorError as error:
        print(f"xor: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if changed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
