import argparse
import re
import shutil
import sys
import tempfile
from pathlib import Path

from icetap import gds, layout_rules
from icetap.netlist import mos_count, to_spice
from icetap.prims import Library

PREFIXES = {"f": 1e-15, "p": 1e-12}


def parse_capacitance(text):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*([fp])F?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"capacitance {text!r} is not a number with f or p, e.g. 100f")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def build_cell(capacitance):
    from icetap.sca.cell import sca_cell
    library = Library()
    cell = sca_cell(library, 100e-15 if capacitance is None else capacitance)
    return library, {cell.name: cell}


def build_prims(capacitance):
    from icetap.prims.testcells import TEST_CELLS
    if capacitance is not None:
        raise ValueError("the primitive test cells have fixed sizes and take no --cap")
    library = Library()
    tops = [draw(library) for draw in TEST_CELLS]
    return library, {prim.name: prim for prim in tops}


def build_chain(capacitance):
    from icetap.sca.chain import chain
    if capacitance is not None:
        raise ValueError("the write chain has no storage capacitor and takes no --cap")
    library = Library()
    top = chain(library)
    return library, {top.name: top}


def build_row(capacitance, cells=16):
    from icetap.sca.row import row
    library = Library()
    top = row(library, cells, 100e-15 if capacitance is None else capacitance)
    return library, {top.name: top}


BLOCKS = {"cell": build_cell, "prims": build_prims, "chain": build_chain, "row": build_row}

# Instances of a top cell that together make one cell column of the channel
COLUMNS = {"chain": ("XS0",), "row": ("C0", "D0")}


def parse_cells(text):
    from icetap.sca.row import LARGEST_ROW, SMALLEST_ROW
    if not re.fullmatch(r"\s*[0-9]+\s*", text) or not SMALLEST_ROW <= int(text) <= LARGEST_ROW:
        raise argparse.ArgumentTypeError(f"cells {text!r} is not a whole number from {SMALLEST_ROW} to {LARGEST_ROW}")
    return int(text)


def build(args):
    # Everything is drawn in memory and written to a scratch folder first, so a failed
    # build leaves the last good one in place.
    if args.cells is not None and args.block != "row":
        sys.exit(f"icetap build: --cells is for the row, not the {args.block}")
    try:
        library, tops = BLOCKS[args.block](args.cap, *([] if args.cells is None else [args.cells]))
    except ValueError as error:
        sys.exit(f"icetap build: {error}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".build-", dir=out.parent))
    try:
        gds.write_cells(library.layout, scratch / "cells")
        for name, prim in tops.items():
            (scratch / f"{name}.spice").write_text(
                f"* {name}, written by icetap build\n" + to_spice(prim.circuit))
        if out.exists():
            shutil.rmtree(out)
        scratch.rename(out)
    finally:
        if scratch.exists():
            shutil.rmtree(scratch)
    for name, prim in tops.items():
        print(f"{name}: {out / 'cells'} and {out / (name + '.spice')}")
        print(f"{name}: {devices(prim.circuit, COLUMNS.get(args.block, ()))}")


def devices(circuit, column):
    line = f"{mos_count(circuit)} MOS devices"
    if column:
        parts = [inst for inst in circuit.instances if inst.name in column]
        if len(parts) != len(column):
            raise ValueError(f"{circuit.name}: no instances {', '.join(column)} to count as one cell column")
        names = ", ".join(f"{inst.name} {inst.circuit.name}" for inst in parts)
        line += f", {sum(mos_count(inst.circuit) for inst in parts)} in one cell column ({names})"
    return line


def merge(args):
    files = sorted(Path(args.cells).glob("*.gds"))
    if not files:
        sys.exit(f"icetap merge: no GDS files in {args.cells}")
    try:
        gds.merge(files, args.top, args.out)
    except ValueError as error:
        sys.exit(f"icetap {error}")
    print(f"{args.top}: {args.out} from {len(files)} cell files")


def check(args):
    if not args.layout_only:
        sys.exit("icetap check: only --layout-only is built so far (see signoff/pending)")
    failures = layout_rules.check_folder(args.build)
    for line in failures:
        print(line)
    print(f"icetap check --layout-only {args.build}: {'FAIL' if failures else 'PASS'}")
    sys.exit(1 if failures else 0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icetap")
    commands = parser.add_subparsers(dest="command", required=True)

    p = commands.add_parser("build", help="draw a block: one GDS per cell and its netlist")
    p.add_argument("block", choices=sorted(BLOCKS))
    p.add_argument("--cap", type=parse_capacitance, help="storage capacitance of the cell, 100f if not given")
    p.add_argument("--cells", type=parse_cells, help="memory cells in the row, 16 if not given")
    p.add_argument("--out", required=True)
    p.set_defaults(run=build)

    p = commands.add_parser("merge", help="merge per-cell GDS files under one top cell")
    p.add_argument("cells")
    p.add_argument("top")
    p.add_argument("out")
    p.set_defaults(run=merge)

    p = commands.add_parser("check", help="own layout rules of a build folder")
    p.add_argument("build")
    p.add_argument("--layout-only", action="store_true")
    p.set_defaults(run=check)

    args = parser.parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    main()
