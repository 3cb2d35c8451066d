"""Writing the views of primitives: Tcl, Magic layout and GDS, xschem symbol and schematic, netlist."""

import fcntl
import shutil
import subprocess
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from . import schematic, tech
from .errors import ParameterError

VIEWS = ("tcl", "mag", "gds", "xschem", "netlist")
MAGIC_TIMEOUT = 600
LOCK_FILE = ".rastel-build.lock"


class BuildError(RuntimeError):
    """A tool failed on a cell whose parameters were good; `problems` lists each line."""

    def __init__(self, problems):
        super().__init__("; ".join(problems))
        self.problems = list(problems)


@dataclass
class Prepared:
    """A primitive drawn in memory, with its pins and devices, ready to be written."""

    name: str
    layout: object
    pins: list
    devices: list


def prepare(primitive) -> Prepared:
    """Draw a primitive in memory and check its ports; raises ParameterError, writes nothing."""
    from .primitives import Primitive

    if not isinstance(primitive, Primitive):
        raise TypeError(f"{primitive!r} is not a rastel primitive")
    name = primitive.name
    try:
        layout = primitive.layout()
        pins = primitive.pins()
        devices = primitive.devices()
    except ParameterError as error:
        raise ParameterError(f"{name}: {error}") from None
    ports = [port.name for port in layout.ports]
    if ports != [pin.name for pin in pins]:
        raise ParameterError(f"{name}: layout ports {ports} differ from schematic pins {[p.name for p in pins]}")
    return Prepared(name, layout, pins, devices)


@contextmanager
def folder_lock(out: Path):
    """Hold the build folder for one build at a time.

    Two builds writing one folder at once can each delete or rewrite a netlist that the other has
    just written and is about to read, so the second build waits here for the first.
    """
    out.mkdir(parents=True, exist_ok=True)
    with open(out / LOCK_FILE, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def paths(name, out: Path):
    return {
        "tcl": out / "tcl" / f"{name}.tcl",
        "mag": out / "mag" / f"{name}.mag",
        "gds": out / "gds" / f"{name}.gds",
        "symbol": out / "xschem" / f"{name}.sym",
        "schematic": out / "xschem" / f"{name}.sch",
        "netlist": out / "netlist" / f"{name}.spice",
    }


def write_layout(layout, out: Path):
    """Write a layout's Tcl and run Magic on it into out/mag and out/gds; return the problems."""
    name = layout.name
    for view in ("tcl", "mag", "gds"):
        (out / view).mkdir(parents=True, exist_ok=True)
    written = paths(name, out)
    written["tcl"].write_text(layout.to_tcl(mag_dir=str(out / "mag"), gds_dir=str(out / "gds")))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.kit_file("magic", "sky130A.magicrc")),
               str(written["tcl"])]
    problems = []
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
                             stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return [f"{name}: magic is not installed"]
    except subprocess.TimeoutExpired:
        return [f"{name}: magic took over {MAGIC_TIMEOUT} s"]
    (out / "tcl" / f"{name}.magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        problems.append(f"{name}: magic exited {run.returncode}")
    for view in ("mag", "gds"):
        if not written[view].is_file():
            problems.append(f"{name}: magic wrote no {written[view]}")
    return problems


def write(prepared: Prepared, out: Path):
    """Write every view of a prepared cell under out; return its problems. The caller holds the lock."""
    name = prepared.name
    for view in VIEWS:
        (out / view).mkdir(parents=True, exist_ok=True)
    problems = write_layout(prepared.layout, out)

    schematic.write_views(name, prepared.pins, prepared.devices, out / "xschem")
    try:
        schematic.netlist(name, out / "xschem", out / "netlist")
    except RuntimeError as error:
        problems.append(f"{name}: {error}")
    return problems


def write_all(prepared_cells, out: Path, jobs=1, clean=False, blocks=()):
    """Write several prepared cells under one hold of the folder; clean empties the views first.

    blocks maps a block's name to a function that writes its views from the cells just written
    and returns its netlist; each runs after every cell.
    """
    from concurrent.futures import ThreadPoolExecutor

    out = Path(out)
    with folder_lock(out):
        if clean:
            for view in VIEWS:
                shutil.rmtree(out / view, ignore_errors=True)
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            results = list(pool.map(lambda cell: write(cell, out), prepared_cells))
        problems = [problem for problems in results for problem in problems]
        if not problems:
            for name, write_block in dict(blocks).items():
                try:
                    write_block(out)
                except (RuntimeError, ValueError, ParameterError) as error:
                    problems.append(f"{name}: {error}")
    return problems


def build(primitive, out="build"):
    """Write every view of one primitive object under out and return their paths by view.

    A wrong parameter raises ParameterError before any file is written. A tool that fails raises
    BuildError with each problem. The folder is held for this build alone while it is written.
    """
    prepared = prepare(primitive)
    out = Path(out)
    problems = write_all([prepared], out)
    if problems:
        raise BuildError(problems)
    return paths(prepared.name, out)
