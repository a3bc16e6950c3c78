import klayout.db as db
import pytest

from icetap.layout_rules import CELL_FILE_LIMIT, check_cell_file, check_folder

BOX_RECORD = 64      # bytes of one rectangle in GDS


def write_gds(path, boxes, text):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("filler")
    metal = layout.layer(8, 0)
    for k in range(boxes):
        cell.shapes(metal).insert(db.Box(k * 400, 0, k * 400 + 160, 160))
    cell.shapes(layout.layer(8, 2)).insert(db.Text(text, db.Trans(0, 0)))
    layout.write(str(path))
    return path.stat().st_size


def gds_of_size(path, size):
    """Pad with rectangles to within one record of SIZE, then lengthen the label to hit it."""
    text = "fill"
    boxes = (size - write_gds(path, 0, text)) // BOX_RECORD
    text += "x" * (size - write_gds(path, boxes, text))
    assert write_gds(path, boxes, text) == size
    return path


def garbage(path):
    path.write_bytes(bytes(range(256)) * 8)
    return path


# ONE CELL FILE
def test_file_just_under_limit_passes(tmp_path):
    assert check_cell_file(gds_of_size(tmp_path / "under.gds", CELL_FILE_LIMIT - 2)) == []


@pytest.mark.parametrize("excess", [0, 2, BOX_RECORD])
def test_file_at_or_over_limit_fails(tmp_path, excess):
    failures = check_cell_file(gds_of_size(tmp_path / "over.gds", CELL_FILE_LIMIT + excess))
    assert len(failures) == 1 and "limit" in failures[0]


def test_missing_file_fails(tmp_path):
    failures = check_cell_file(tmp_path / "absent.gds")
    assert len(failures) == 1 and "missing" in failures[0]


def test_garbage_file_fails(tmp_path):
    failures = check_cell_file(garbage(tmp_path / "noise.gds"))
    assert len(failures) == 1 and "unreadable" in failures[0]


# BUILD FOLDER
def test_empty_folder_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    assert len(check_folder(tmp_path)) == 1


@pytest.mark.parametrize("good, bad", [("b_good", "a_bad"), ("a_good", "b_bad")])
def test_folder_reports_exactly_the_bad_file(tmp_path, good, bad):
    cells = tmp_path / "cells"
    cells.mkdir()
    gds_of_size(cells / f"{good}.gds", 2000)
    garbage(cells / f"{bad}.gds")

    failures = check_folder(tmp_path)
    assert len(failures) == 1
    assert f"{bad}.gds" in failures[0] and good not in failures[0]
