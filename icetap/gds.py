from pathlib import Path

import klayout.db as db

from icetap import tech


def write_cells(layout, folder):
    """Write every cell to FOLDER/NAME.gds on its own; children stay references by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in layout.each_cell():
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.clear_cells()
        options.add_this_cell(cell.cell_index())
        options.keep_instances = True
        path = folder / f"{cell.name}.gds"
        layout.write(str(path), options)
        written.append(path)
    return written


def merge(files, top, out):
    """Read per-cell files into one layout and write the hierarchy under TOP."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    for path in files:
        layout.read(str(path))
    cell = layout.cell(top)
    if cell is None:
        raise ValueError(f"merge: no cell {top} in {len(files)} files")
    ghosts = [c.name for c in layout.each_cell() if c.is_ghost_cell()]
    if ghosts:
        raise ValueError(f"merge: cells referenced but not given: {', '.join(sorted(ghosts))}")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), options)
    return out
