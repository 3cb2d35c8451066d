"""The rastel command: build the views of catalogued cells or of a cells file, or list them."""

import argparse
import sys
from pathlib import Path

from . import catalogue, cellfile, views
from .blocks import gated_comparator
from .errors import ParameterError


def build(names, out: Path, jobs: int):
    """Build catalogued cells and blocks; a whole build empties the view folders first. Returns the problems.

    A block brings its sub-cells into the build, because its schematic needs their symbols and its
    layout their .mag.
    """
    unknown = [name for name in names if name not in catalogue.CELLS and name not in catalogue.BLOCKS]
    if unknown:
        return [f"no cell {name!r} in the catalogue" for name in unknown]
    blocks = {name: catalogue.BLOCKS[name] for name in names if name in catalogue.BLOCKS}
    cells = [name for name in names if name in catalogue.CELLS]
    for make in blocks.values():
        cells += [cell.name for cell in make().values() if cell.name not in cells]
    try:
        prepared = [views.prepare(catalogue.cell(name)) for name in cells]
    except ParameterError as error:
        return [str(error)]
    writers = {name: (lambda out, make=make, name=name: gated_comparator.write_views(make(), out, name))
               for name, make in blocks.items()}
    return views.write_all(prepared, out, jobs, clean=names == everything(), blocks=writers)


def everything():
    return list(catalogue.CELLS) + list(catalogue.BLOCKS)


def build_file(path, out: Path, jobs: int):
    """Build every cell of a cells file; nothing is written unless every cell is good."""
    try:
        prepared = [views.prepare(cell) for cell in cellfile.read(path)]
    except (ParameterError, cellfile.CellFileError) as error:
        return [str(error)], []
    return views.write_all(prepared, out, jobs), [cell.name for cell in prepared]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rastel", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="write the layout, schematic and netlist of cells")
    build_parser.add_argument("cells", nargs="*", help="catalogued cells to build (default: every cell)")
    build_parser.add_argument("--cells", dest="cells_file", metavar="FILE",
                              help="build the cells that a TOML file lists instead of catalogued ones")
    build_parser.add_argument("-j", "--jobs", type=int, default=1, help="cells built at once")
    build_parser.add_argument("-o", "--out", default="build", help="folder of the built views")
    commands.add_parser("list", help="list the catalogued cells")
    args = parser.parse_args(argv)

    if args.command == "list":
        for name in catalogue.CELLS:
            primitive = catalogue.cell(name)
            print(f"{name:24} {type(primitive).__name__}")
        for name in catalogue.BLOCKS:
            print(f"{name:24} block")
        return 0

    out = Path(args.out)
    try:
        if args.cells_file is not None:
            if args.cells:
                problems, names = ["give catalogued cell names or --cells FILE, not both"], []
            else:
                problems, names = build_file(args.cells_file, out, args.jobs)
        else:
            names = args.cells or everything()
            problems = build(names, out, args.jobs)
    except RuntimeError as error:
        problems = [str(error)]
    for problem in problems:
        print(f"rastel: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"rastel: built {len(names)} cell(s) in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
