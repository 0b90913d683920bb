"""Reading the drawn core for the project's own checks of the GDS."""

from pathlib import Path

import klayout.db as db


class MeasureError(Exception):
    pass


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: cannot read it as a layout: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise MeasureError(f"{path}: no cell named {top}")
    return layout, cell


def shapes(layout, cell, layer, kind=db.Region):
    """Every shape of one layer under cell, flattened; empty where the layout lacks the layer."""
    index = layout.find_layer(*layer)
    if index is None:
        return kind()
    return kind(cell.begin_shapes_rec(index))
