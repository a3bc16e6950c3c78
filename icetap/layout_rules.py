from pathlib import Path

import klayout.db as db

CELL_FILE_LIMIT = 50 * 1024      # bytes


def check_cell_file(path):
    """Failures of one per-cell GDS file: missing, unreadable, empty or over the size limit."""
    path = Path(path)
    if not path.is_file():
        return [f"{path}: missing"]
    size = path.stat().st_size
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: unreadable ({str(error).splitlines()[0]})"]
    if layout.cells() == 0:
        return [f"{path}: holds no cell"]
    if size >= CELL_FILE_LIMIT:
        return [f"{path}: {size} bytes, over the {CELL_FILE_LIMIT} byte limit of a cell file"]
    return []


def check_folder(build):
    """Every rule on a build folder; its per-cell files lie in BUILD/cells."""
    cells = Path(build) / "cells"
    files = sorted(cells.glob("*.gds"))
    if not files:
        return [f"{cells}: no cell files"]
    failures = []
    for path in files:
        failures += check_cell_file(path)
    return failures
