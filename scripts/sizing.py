"""Run one attempt of the comparator's sizing study on its own schematic netlist.

Usage: python3 scripts/sizing.py ATTEMPTS_TOML NAME [--samples-at CORNER ...]

The attempt's sub-cells and block are written as schematics only into build/study/NAME, and a
copy of the netlist with one latch_pair_n device narrowed to 0.42 um into build/study/NAME_shrunk.
The decision, offset and standby benches then run with `signoff sim --schematic` at every corner
of the attempt, each bench in its own output folder, and the figures are printed as one JSON line.
"""

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import post  # noqa: E402
from rastel import schematic  # noqa: E402
from rastel.blocks import gated_comparator as block  # noqa: E402

CONFIG = "signoff/gated_comparator.toml"
CORNERS = ("ss_m40", "ss_85", "ff_85")
SAMPLES = 40
VDD = 1.2  # every corner of the specification
LINE = re.compile(r"^(\w+) (\w+): (.*)$")
SIGMA = re.compile(r"^row offset_sigma, .*?: ([-\d.]+) mV .* at (\w+), sigma of (\d+) samples")


def sizes_of(entry):
    def size(key):
        w, l, fingers = entry[key]
        return block.Size(w, l, fingers)

    return block.Sizes(size("tail"), size("pair"), size("latch_n"), size("latch_p"), size("reset"),
                       entry.get("pair_device", "nfet_01v8_lvt"))


def write_netlists(sizes, out: Path):
    cells = block.subcells(sizes)
    for cell in cells.values():
        schematic.write_views(cell.name, cell.pins(), cell.devices(), out / "xschem")
        schematic.netlist(cell.name, out / "xschem", out / "netlist")
    return block.write(cells, out)


def shrink_latch(netlist: Path, out: Path):
    """A copy with device A of latch_pair_n narrowed to 0.42 um per finger."""
    text = netlist.read_text()
    inside = False
    lines = []
    changed = 0
    for line in text.splitlines():
        if line.startswith(".subckt latch_pair_n "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        if inside and line.startswith("XMA "):
            line, count = re.subn(r"\bW=[\d.]+", "W=0.42", line)
            changed += count
        lines.append(line)
    if changed != 1:
        raise SystemExit(f"sizing: found {changed} latch_pair_n device A lines to narrow in {netlist}")
    out.mkdir(parents=True, exist_ok=True)
    target = out / netlist.name
    target.write_text("\n".join(lines) + "\n")
    return target


def strip_dummies(netlist: Path, out: Path):
    """A copy with every dummy device removed: a bound on what the dummies cost, never a design."""
    lines, skipping, removed = [], False, 0
    for line in netlist.read_text().splitlines():
        if line.startswith("XMDUMMY"):
            skipping, removed = True, removed + 1
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        lines.append(line)
    if not removed:
        raise SystemExit(f"sizing: no dummy device in {netlist}")
    out.mkdir(parents=True, exist_ok=True)
    target = out / netlist.name
    target.write_text("\n".join(lines) + "\n")
    return target


def simulate(netlists: Path, bench, corners, out: Path, samples=0):
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", ",".join(corners),
               "--samples", str(samples), "-j", "3", "-D", f"netlists={netlists}", "--out", str(out)]
    run = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    figures = {}
    sigma = None
    for line in run.stdout.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == bench:
            values = dict(re.findall(r"(\w+)=([-\d.eE+]+)(?:,|$)", match.group(3)))
            figures[match.group(2)] = {k: float(v) for k, v in values.items() if k not in ("vp", "vn")}
            if not figures[match.group(2)]:
                figures[match.group(2)] = {"error": match.group(3)[:200]}
        found = SIGMA.match(line)
        if found:
            sigma = {"sigma_mv": float(found.group(1)), "corner": found.group(2), "samples": int(found.group(3))}
    return figures, sigma


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.strip())
    attempts = tomllib.loads(Path(argv[1]).read_text())
    name = argv[2]
    sample_corners = argv[argv.index("--samples-at") + 1:] if "--samples-at" in argv else []
    entry = attempts[name]
    study = Path("build/study")
    netlist = write_netlists(sizes_of(entry), study / name)
    if entry.get("strip_dummies", False):
        netlist = strip_dummies(netlist, study / f"{name}_bare" / "netlist")
    shrunk = shrink_latch(netlist, study / f"{name}_shrunk" / "netlist")

    corners = entry.get("corners", list(CORNERS))
    result = {"attempt": name, "sizes": {k: entry[k] for k in ("tail", "pair", "latch_n", "latch_p", "reset")},
              "pair_device": entry.get("pair_device", "nfet_01v8_lvt")}
    for bench in entry.get("benches", ["decision", "offset", "standby"]):
        result[bench], _ = simulate(netlist.parent, bench, corners, study / name / "runs" / bench)
    for corner in result["decision"]:
        folder = study / name / "runs" / "decision" / "spec" / "decision" / corner
        times, (clock, _, _, supply, clock_current) = post.read_waves(folder / "decision_wave.dat", 5)
        shares = post.energy_shares(times, clock, supply, clock_current, VDD)
        result["decision"][corner].update(vdd_fj=shares[0] * 1e15, clk_fj=shares[1] * 1e15)
    if "offset" in entry.get("benches", ["offset"]):
        result["offset_shrunk"], _ = simulate(shrunk.parent, "offset", corners, study / name / "runs" / "shrunk")
    for corner in sample_corners:
        _, result[f"sigma_{corner}"] = simulate(netlist.parent, "offset", [corner],
                                                study / name / "runs" / f"sigma_{corner}", SAMPLES)
    print(json.dumps(result))


if __name__ == "__main__":
    main(sys.argv)
