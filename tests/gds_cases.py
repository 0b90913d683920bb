"""Small GDS cases and a runner for the project's own checks of the GDS."""

import subprocess
import sys

import klayout.db as db


def write_gds(path, shapes, child_shapes=None, child_at=(0, 0), labels=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("okepor")
    for layer, boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, texts in (labels or {}).items():
        for text, x, y in texts:
            top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, boxes in child_shapes.items():
            for box in boxes:
                child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_at))))
    layout.write(str(path))
    return path


def run_check(script, path, top="okepor"):
    """Exit code, the figures printed as "name = number", and stderr of one check."""
    result = subprocess.run([sys.executable, str(script), str(path), top],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr
