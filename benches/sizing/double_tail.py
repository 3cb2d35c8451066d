"""Run one sizing point of the double-tail candidate of the comparator's topology study.

Usage: python3 benches/sizing/double_tail.py NAME [--corner CORNER,...] [--points FILE]

The point NAME of benches/sizing/double_tail.toml is written as schematics and a simulation netlist into
build/study/dt_NAME, with the wiring allowance of scripts/sizing.py as capacitors to VSS (each net of the
double-tail core takes the allowance of its StrongARM counterpart, double_tail.COUNTERPARTS). The decision
bench for rising outputs then runs at the given corners (ss_m40 and ff_85 unless the point or the command
line names others), and the standby bench at ff_85, with signoff sim on signoff/double_tail_study.toml.
The runs go to build/checks/dt/NAME, and the figures are printed as one JSON line and kept in
build/checks/dt/NAME/figures.json.
"""

import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import decision_rise_post  # noqa: E402
import post  # noqa: E402
import sizing  # noqa: E402
from rastel.blocks import double_tail as block  # noqa: E402
from rastel.errors import ParameterError  # noqa: E402
from rastel.blocks.gated_comparator import Size  # noqa: E402

CONFIG = "signoff/double_tail_study.toml"
POINTS = ROOT / "benches" / "sizing" / "double_tail.toml"
CORNERS = ("ss_m40", "ff_85")
STANDBY_CORNER = "ff_85"
ROLES = ("tail", "pair", "precharge", "hold", "latch_n", "latch_p", "tail_p", "inverter_n", "inverter_p")
OPTIONS = ("corners",)


class PointError(Exception):
    """A sizing point that cannot be read or run; the message says why, in one line."""


def sizes_of(entry, name="point"):
    unknown = [key for key in entry if key not in ROLES + OPTIONS]
    missing = [key for key in ROLES if key not in entry]
    if unknown or missing:
        raise PointError(f"{name}: " + (f"unknown key {unknown[0]!r}" if unknown else f"no size for {missing[0]}"))
    corners = entry.get("corners", list(CORNERS))
    if not isinstance(corners, list) or not corners or not all(isinstance(corner, str) for corner in corners):
        raise PointError(f"{name}: corners {corners!r} is not a list of corner names")
    sizes = {}
    for role in ROLES:
        value = entry[role]
        if not isinstance(value, list) or len(value) != 3:
            raise PointError(f"{name}: {role} {value!r} is not [w per finger, l, fingers]")
        sizes[role] = Size(*value)
    return block.Sizes(**sizes)


def write_netlist(sizes, out: Path):
    """The block's netlist with the wiring allowance, and the capacitors written, in fF by net."""
    cells = block.subcells(sizes)
    netlist = block.write(cells, out)
    wiring = block.wiring(cells, sizing.ALLOWANCE)
    sizing.add_wiring(netlist, wiring)
    return netlist, wiring


def simulate(netlists: Path, bench, corners, out: Path):
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", ",".join(corners), "-j",
               str(min(3, len(corners))), "-D", f"netlists={netlists}", "--out", str(out)]
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=3600)
    (out / "signoff.log").write_text(run.stdout + run.stderr)
    return run.returncode


def figures_of(folder: Path, reader):
    """A run folder's figures, or the reason that it has none."""
    try:
        found = reader(folder, sizing.VDD)
    except post.FigureError as error:
        return {"error": str(error)}
    if isinstance(found, tuple):
        found, unsettled = found
        found = {**found, "unsettled_cycles": unsettled}
    return found


def run_point(name, entry, corners=None):
    sizes = sizes_of(entry, name)
    corners = list(corners or entry.get("corners", CORNERS))
    netlist, wiring = write_netlist(sizes, ROOT / "build" / "study" / f"dt_{name}")
    runs = ROOT / "build" / "checks" / "dt" / name
    result = {"point": name, "sizes": {role: entry[role] for role in ROLES}, "wiring_ff": wiring,
              "netlist": str(netlist), "runs": str(runs)}
    for bench, bench_corners, reader in (("decision", corners, decision_rise_post.figures),
                                         ("standby", [STANDBY_CORNER], post.standby_figures)):
        out = runs / bench
        out.mkdir(parents=True, exist_ok=True)
        simulate(netlist.parent, bench, bench_corners, out)
        result[bench] = {corner: figures_of(out / "spec" / bench / corner, reader) for corner in bench_corners}
    (runs / "figures.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv):
    arguments = argv[1:]
    options = {}
    for flag in ("--corner", "--points"):
        if flag in arguments:
            index = arguments.index(flag)
            if index + 1 >= len(arguments):
                raise SystemExit(__doc__.strip())
            options[flag] = arguments[index + 1]
            del arguments[index:index + 2]
    if len(arguments) != 1:
        raise SystemExit(__doc__.strip())
    name = arguments[0]
    points = tomllib.loads(Path(options.get("--points", POINTS)).read_text())
    if name not in points:
        raise SystemExit(f"double_tail: no point {name!r} in {options.get('--points', POINTS)}")
    corners = options["--corner"].split(",") if "--corner" in options else None
    try:
        result = run_point(name, points[name], corners)
    except (PointError, ParameterError) as error:
        raise SystemExit(f"double_tail: {error}") from None
    print(json.dumps(result))
    failed = [f"{bench} at {corner}: {found['error']}" for bench in ("decision", "standby")
              for corner, found in result[bench].items() if "error" in found]
    for line in failed:
        print(f"double_tail: no figures from {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
