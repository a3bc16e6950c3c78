import klayout.db as db
import pytest

from icetap import gds, tech
from icetap.layout_rules import CELL_FILE_LIMIT, check_cell_file, check_folder, check_rows, um
from icetap.prims import Canvas, Library
from icetap.prims.cmim import cmim_unit
from icetap.prims.mos import nmos
from icetap.prims.tie import guard_ring
from icetap.prims.via import PAD, via_stack
from icetap.sca.cell import SWITCH_L, WRITE_W, sca_cell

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
    failures = check_folder(tmp_path)
    assert failures == [f"{tmp_path / 'cells'}: no cell files", f"no merged GDS in {tmp_path}"]


@pytest.mark.parametrize("good, bad", [("b_good", "a_bad"), ("a_good", "b_bad")])
def test_folder_reports_exactly_the_bad_file(tmp_path, good, bad):
    cells = tmp_path / "cells"
    cells.mkdir()
    gds_of_size(cells / f"{good}.gds", 2000)
    garbage(cells / f"{bad}.gds")

    failures = check_folder(tmp_path)
    assert len(failures) == 2 and "no merged GDS" in failures[1]
    assert f"{bad}.gds" in failures[0] and good not in failures[0]


# SYNTHETIC CAPACITOR ROW
# Four memory cells at the pitch of their INB plates, so the plates join, between two dummy
# units whose plates reach the ring's left or right side through their own via stacks.
CELLS = 4
GAP = 2000            # dummy plate to the INB plate
MARGIN = 2000         # row to the ring's inner edge
RING = 300
ENDS = ("first", "last")


def row_library(dummies=ENDS, ring="closed", ring_top=None, signal=None, short=None, shift=None,
                drop=None, outside=None, reverse=False):
    """The row as a library whose top cell is sca_row4; each option spoils one thing, and drop
    leaves a layer out of the first dummy."""
    library = Library()
    cell = sca_cell(library)
    unit = cmim_unit(library)
    canvas = Canvas(library, "sca_row4")
    pitch = cell.port("INB").box.width()
    plate = unit.bbox().width()
    right = CELLS * pitch
    x = {"first": -GAP - plate, "last": right + GAP}
    inner = db.Box(x["first"] - MARGIN, -MARGIN, x["last"] + plate + MARGIN, cell.bbox().top + MARGIN)
    if ring == "mim":
        # Below the Metal1 of the cells' storage-node stacks, so the ring stays on VSS
        inner.top = plate - tech.MIM_C + 290 if ring_top is None else ring_top
    side = {"first": inner.left - RING // 2, "last": inner.right + RING // 2}

    # CELLS AND DUMMIES
    places = [(cell, k * pitch, 0) for k in range(CELLS)]
    places += [(unit, x[end], (shift or {}).get(end, 0)) for end in dummies]
    for prim, px, py in reversed(places) if reverse else places:
        if prim is unit and drop and px == x["first"]:
            _flat_copy(canvas, unit, px, py, drop)
        else:
            canvas.place(prim, px, py)

    # DUMMY PLATES TO THE RING
    for end in dummies:
        edge = x[end] if end == "first" else x[end] + plate
        inset = tech.MIM_C + tech.TM1_IN_MIM
        if signal != end:
            y = plate // 4
            canvas.box("Metal5", edge, y - PAD["Metal5"] // 2, side[end], y + PAD["Metal5"] // 2)
            canvas.place(via_stack(library, "Metal1", "Metal5"), side[end], y)
        y = 3 * plate // 4
        top_edge = edge + inset if end == "first" else edge - inset
        canvas.box("TopMetal1", top_edge, y - tech.TM1_A // 2, side[end], y + tech.TM1_A // 2)
        canvas.place(via_stack(library, "Metal1", "TopMetal1"), side[end], y)
        if end in (signal, short):
            inb = 0 if end == "first" else right
            canvas.box("Metal5", edge, plate // 2 - PAD["Metal5"] // 2, inb, plate // 2 + PAD["Metal5"] // 2)

    # RING
    sides = [db.Box(inner.left - RING, inner.bottom - RING, inner.right + RING, inner.bottom),
             db.Box(inner.left - RING, inner.top, inner.right + RING, inner.top + RING),
             db.Box(inner.left - RING, inner.bottom, inner.left, inner.top),
             db.Box(inner.right, inner.bottom, inner.right + RING, inner.top)]
    if ring in ("closed", "mim"):
        canvas.place(guard_ring(library, inner, "ptap", RING))
    elif ring == "cut":
        cut = db.Region(db.Box(0, inner.top - 500, 1000, inner.top + RING + 500))
        for layer, grow in (("Activ", 0), ("pSD", tech.PSD_C1)):
            drawn = db.Region([box.enlarged(grow, grow) for box in sides]) - cut
            canvas.cell.shapes(library.layer(layer)).insert(drawn)
        for box in sides:
            canvas.box("Metal1", box.left, box.bottom, box.right, box.top)
    if ring != "none":
        canvas.pin("VSS", "Metal1", sides[0], label=True)

    # WRITE SWITCH ON X OF THE THIRD CELL, ABOVE THE RING
    if outside:
        write = nmos(library, WRITE_W, SWITCH_L)
        centre = 2 * pitch + plate // 2
        drain = write.port("D").box
        origin = db.Point(centre - drain.center().x, inner.top + RING + 2000)
        canvas.place(write, origin.x, origin.y)
        stack_y = origin.y + drain.center().y
        canvas.place(via_stack(library, "Metal1", "TopMetal1"), centre, stack_y)
        strap = canvas.box("TopMetal1", centre - tech.TM1_A // 2, plate // 2, centre + tech.TM1_A // 2, stack_y)
        canvas.pin(outside, "TopMetal1", strap, label=True)
    return library


def _flat_copy(canvas, prim, x, y, drop):
    """Place a cell's shapes flat, leaving out one layer."""
    layout = canvas.library.layout
    for index in layout.layer_indexes():
        if layout.get_info(index).layer == tech.LAYERS[drop][0]:
            continue
        for item in prim.cell.begin_shapes_rec(index).each():
            shape = item.shape().polygon.transformed(item.trans())
            canvas.cell.shapes(index).insert(shape.moved(x, y))


def draw_row(path, **options):
    row_library(**options).layout.write(str(path))
    return path


def row_sizes():
    """Cell pitch and dummy plate width in nm."""
    library = Library()
    return sca_cell(library).port("INB").box.width(), cmim_unit(library).bbox().width()


def unit_x(end):
    """Left MIM edge in um of the first or last memory cell, the end unit once its dummy is gone."""
    pitch, _ = row_sizes()
    return um(tech.MIM_C + (0 if end == "first" else (CELLS - 1) * pitch))


def mim_x():
    """Left MIM edge in um of every unit of the row, dummies included."""
    pitch, plate = row_sizes()
    lefts = [-GAP - plate] + [k * pitch for k in range(CELLS)] + [CELLS * pitch + GAP]
    return [um(left + tech.MIM_C) for left in lefts]


def judge(path):
    notes = []
    failures = check_rows(path, notes)
    return failures, notes


ROW_AT = "sca_row4.gds, sca_row4: capacitor row at y 0.6 to 8.71 um"


# DUMMY RULE
@pytest.mark.parametrize("reverse", [False, True])
def test_clean_row_passes(tmp_path, reverse):
    assert judge(draw_row(tmp_path / "sca_row4.gds", reverse=reverse)) == ([], [])


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("end", ENDS)
def test_missing_dummy_fails(tmp_path, end, reverse):
    kept = [other for other in ENDS if other != end]
    failures, _ = judge(draw_row(tmp_path / "sca_row4.gds", dummies=kept, reverse=reverse))
    assert failures == [f"{ROW_AT}: no dummy at the {end} end (the {end} unit at x {unit_x(end)} um "
                        f"has its TopMetal1 plate on net X and its Metal5 plate on net INB)"]


@pytest.mark.parametrize("end", ENDS)
def test_dummy_one_grid_off_the_row_edges_is_no_dummy(tmp_path, end):
    failures, _ = judge(draw_row(tmp_path / "sca_row4.gds", shift={end: tech.GRID}))
    assert len(failures) == 1 and f"no dummy at the {end} end" in failures[0]
    assert f"x {unit_x(end)} um" in failures[0]


@pytest.mark.parametrize("end", ENDS)
def test_dummy_plate_on_signal_net_fails(tmp_path, end):
    failures, _ = judge(draw_row(tmp_path / "sca_row4.gds", signal=end))
    x = mim_x()[0 if end == "first" else -1]
    assert failures == [f"{ROW_AT}: the {end} unit at x {x} um has its Metal5 plate on net INB, "
                        f"not the ring's net VSS"]


@pytest.mark.parametrize("end", ENDS)
def test_ring_net_shorted_to_signal_fails(tmp_path, end):
    failures, _ = judge(draw_row(tmp_path / "sca_row4.gds", short=end))
    assert failures == [f"{ROW_AT}: the ring's net VSS also carries INB"]


@pytest.mark.parametrize("layer, missing", [("Metal5", "no Metal5 plate under it"),
                                            ("Vmim", "no TopMetal1 plate over Vmim")])
def test_dummy_without_a_plate_fails(tmp_path, layer, missing):
    failures, _ = judge(draw_row(tmp_path / "sca_row4.gds", drop=layer))
    assert failures == [f"{ROW_AT}: the first unit at x {mim_x()[0]} um has {missing}"]


# RING RULE
def outside_units(failures):
    return [line for line in failures if "lies inside no closed ptap ring" in line]


def outside_devices(failures):
    return [line for line in failures if line.split(": ")[1].startswith("device at")]


@pytest.mark.parametrize("ring", ["cut", "none"])
def test_open_or_missing_ring_fails(tmp_path, ring):
    failures, _ = judge(draw_row(tmp_path / "sca_row4.gds", ring=ring))
    for end in ENDS:
        x = mim_x()[0 if end == "first" else -1]
        assert (f"{ROW_AT}: the {end} unit at x {x} um has no closed ptap ring with Metal1 "
                f"around it to tie its plates to") in failures
    assert outside_units(failures) == [f"{ROW_AT}: MIM unit at x {x} um lies inside no closed ptap ring"
                                       for x in mim_x()]
    assert len(outside_devices(failures)) == 2 * CELLS
    assert len(failures) == 2 + len(mim_x()) + 2 * CELLS


def test_ring_around_mim_units_only_fails(tmp_path):
    failures, _ = judge(draw_row(tmp_path / "sca_row4.gds", ring="mim"))
    assert len(failures) == 2 * CELLS and failures == outside_devices(failures)
    assert all("on storage node X lies outside the ptap ring" in line for line in failures)


@pytest.mark.parametrize("over, units", [(0, 0), (tech.GRID, len(mim_x()))])
def test_ring_edge_on_the_mim_edge(tmp_path, over, units):
    mim_top = row_sizes()[1] - tech.MIM_C
    failures, _ = judge(draw_row(tmp_path / "sca_row4.gds", ring="mim", ring_top=mim_top - over))
    assert len(outside_units(failures)) == units


@pytest.mark.parametrize("label", ["X2", "S2"])
def test_write_switch_outside_a_closed_ring_fails(tmp_path, label):
    library = row_library(outside=label)
    library.layout.write(str(tmp_path / "sca_row4.gds"))
    top = library.layout.cell("sca_row4")
    gates = db.Region(top.begin_shapes_rec(library.layer("GatPoly"))) & db.Region(
        top.begin_shapes_rec(library.layer("Activ")))
    highest = max(gates.each(), key=lambda gate: gate.bbox().top).bbox().center()

    failures, _ = judge(tmp_path / "sca_row4.gds")
    assert failures == [f"sca_row4.gds, sca_row4: device at ({um(highest.x)}, {um(highest.y)}) um "
                        f"on storage node {label} lies outside the ptap ring"]


# LAYOUTS WITHOUT A ROW
def single(library, draw, name):
    canvas = Canvas(library, name)
    for k, prim in enumerate(draw):
        canvas.place(prim, k * 2 * prim.bbox().width(), 0)
    return canvas


def test_single_cell_and_single_mim_get_a_note(tmp_path):
    for name, draw in (("one_cell", sca_cell), ("one_mim", cmim_unit)):
        library = Library()
        single(library, [draw(library)], name)
        library.layout.write(str(tmp_path / f"{name}.gds"))
        failures, notes = judge(tmp_path / f"{name}.gds")
        assert failures == [] and len(notes) == 1
        assert f"{name}.gds, {name}" in notes[0] and "no capacitor row" in notes[0]


def test_two_mim_units_are_a_row(tmp_path):
    library = Library()
    unit = cmim_unit(library)
    single(library, [unit, unit], "two_mim")
    library.layout.write(str(tmp_path / "two_mim.gds"))
    failures, notes = judge(tmp_path / "two_mim.gds")
    assert notes == [] and len(outside_units(failures)) == 2


def test_missing_merged_file_fails(tmp_path):
    failures, _ = judge(tmp_path / "sca_row4.gds")
    assert len(failures) == 1 and "sca_row4.gds: missing" in failures[0]


def test_garbled_merged_file_fails(tmp_path):
    failures, _ = judge(garbage(tmp_path / "sca_row4.gds"))
    assert len(failures) == 1 and "sca_row4.gds: unreadable" in failures[0]


# BUILD FOLDER WITH A MERGED ROW
def row_build(folder, **options):
    library = row_library(**options)
    gds.write_cells(library.layout, folder / "cells")
    gds.merge(sorted((folder / "cells").glob("*.gds")), "sca_row4", folder / "sca_row4.gds")
    return folder


def test_folder_without_merged_gds_fails(tmp_path):
    row_build(tmp_path).joinpath("sca_row4.gds").unlink()
    assert check_folder(tmp_path, note=print) == [f"no merged GDS in {tmp_path}"]


def test_folder_with_clean_row_passes(tmp_path):
    notes = []
    assert check_folder(row_build(tmp_path), note=notes.append) == []
    assert notes == []


def test_folder_reports_a_bad_row(tmp_path):
    failures = check_folder(row_build(tmp_path, dummies=["first"]), note=print)
    assert len(failures) == 1 and failures[0].startswith("sca_row4.gds, sca_row4:")
    assert "no dummy at the last end" in failures[0]


def test_folder_notes_a_cell_without_row(tmp_path):
    library = Library()
    sca_cell(library)
    gds.write_cells(library.layout, tmp_path / "cells")
    gds.merge(sorted((tmp_path / "cells").glob("*.gds")), "sca_cell", tmp_path / "sca_cell.gds")
    notes = []
    assert check_folder(tmp_path, note=notes.append) == []
    assert len(notes) == 1 and "sca_cell.gds, sca_cell: no capacitor row" in notes[0]
