"""The rastel command: build the views of catalogued cells, or list them."""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import catalogue, schematic, tech
from .errors import ParameterError

VIEWS = ("tcl", "mag", "gds", "xschem", "netlist")
MAGIC_TIMEOUT = 600


def build_cell(name, out: Path):
    """Write every view of one catalogued cell under out; return its problems (empty when built)."""
    try:
        primitive = catalogue.cell(name)
    except (ParameterError, KeyError) as error:
        return [f"{name}: {error}"]
    return build_primitive(primitive, out)


def build_primitive(primitive, out: Path):
    """Write every view of a primitive under out; nothing is written when a parameter is wrong."""
    name = primitive.name
    try:
        layout = primitive.layout()
        pins = primitive.pins()
        devices = primitive.devices()
    except ParameterError as error:
        return [f"{name}: {error}"]

    ports = [port.name for port in layout.ports]
    if ports != [pin.name for pin in pins]:
        return [f"{name}: layout ports {ports} differ from schematic pins {[p.name for p in pins]}"]

    for view in VIEWS:
        (out / view).mkdir(parents=True, exist_ok=True)
    tcl = out / "tcl" / f"{name}.tcl"
    tcl.write_text(layout.to_tcl(mag_dir=str(out / "mag"), gds_dir=str(out / "gds")))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.kit_file("magic", "sky130A.magicrc")), str(tcl)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
                             stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return [f"{name}: magic is not installed"]
    except subprocess.TimeoutExpired:
        return [f"{name}: magic took over {MAGIC_TIMEOUT} s"]
    (out / "tcl" / f"{name}.magic.log").write_text(run.stdout + run.stderr)
    problems = []
    if run.returncode != 0:
        problems.append(f"{name}: magic exited {run.returncode}")
    for path in (out / "mag" / f"{name}.mag", out / "gds" / f"{name}.gds"):
        if not path.is_file():
            problems.append(f"{name}: magic wrote no {path}")

    schematic.write_views(name, pins, devices, out / "xschem")
    try:
        schematic.netlist(name, out / "xschem", out / "netlist")
    except RuntimeError as error:
        problems.append(f"{name}: {error}")
    return problems


def build(names, out: Path, jobs: int):
    unknown = [name for name in names if name not in catalogue.CELLS]
    if unknown:
        return [f"no cell {name!r} in the catalogue" for name in unknown]
    if names == list(catalogue.CELLS):
        # a whole build starts from empty folders, so that no stale view survives
        for view in VIEWS:
            shutil.rmtree(out / view, ignore_errors=True)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda name: build_cell(name, out), names))
    return [problem for problems in results for problem in problems]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rastel", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="write the layout, schematic and netlist of cells")
    build_parser.add_argument("cells", nargs="*", help="cells to build (default: every cell)")
    build_parser.add_argument("-j", "--jobs", type=int, default=1, help="cells built at once")
    build_parser.add_argument("-o", "--out", default="build", help="folder of the built views")
    commands.add_parser("list", help="list the catalogued cells")
    args = parser.parse_args(argv)

    if args.command == "list":
        for name in catalogue.CELLS:
            primitive = catalogue.cell(name)
            print(f"{name:24} {type(primitive).__name__}")
        return 0

    names = args.cells or list(catalogue.CELLS)
    try:
        problems = build(names, Path(args.out), args.jobs)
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
