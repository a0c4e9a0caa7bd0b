# ----------------------------------------------------------------------------
# gdsio.py             one cell read from a GDS file
# ----------------------------------------------------------------------------
"""Reading one cell of a GDS file, failing with the caller's own error on any problem."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db


def read_cell(gds, cell: str, error: type[Exception]):
    """Returns (layout, cell) or raises `error` naming what went wrong."""
    if not Path(gds).is_file():
        raise error(f"{gds} does not exist")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise error(f"{gds} cannot be read: {exc}") from exc
    top = ly.cell(cell)
    if top is None:
        raise error(f"{gds} has no cell {cell}")
    return ly, top
