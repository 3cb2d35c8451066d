"""Run one attempt of the comparator's sizing study on its own schematic netlist.

Usage: python3 scripts/sizing.py ATTEMPTS_TOML NAME [--samples-at CORNER ...]

The attempt's sub-cells and block are written as schematics only into build/study/NAME, and a
copy of the netlist with one latch_pair_n device narrowed to 0.42 um into build/study/NAME_shrunk.
Unless the attempt says `wiring = false`, the block's netlist carries the layout's wiring
allowance as capacitors to VSS on named nets (ALLOWANCE), and a pair whose body is on TAIL adds
its p-well's capacitance to TAIL. The benches then run with `signoff sim --schematic` at the
attempt's corners, each bench in its own output folder, and the figures are printed as one JSON
line, with the capacitors that were written.
"""

import concurrent.futures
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
CROSS = "signoff/cross_checks.toml"
CORNERS = ("ss_m40", "ss_85", "ff_85")
# the floorplan's wiring allowance in fF (architecture, Budgets); CLKB exists only in the core whose
# P and Q reset through NMOS switches, and is given the tail's share
ALLOWANCE = {"P": 4.0, "Q": 4.0, "OUTP": 4.0, "OUTN": 4.0, "CLK": 5.0, "TAIL": 2.0, "CLKB": 2.0}
WELL_FF_PER_UM2 = 0.12  # isolated p-well over deep n-well
SAMPLES = 40
VDD = 1.2  # every corner of the specification
LINE = re.compile(r"^(\w+) (\w+): (.*)$")
SIGMA = re.compile(r"^row offset_sigma, .*?: ([-\d.]+) mV .* at (\w+), sigma of (\d+) samples")


def sizes_of(entry):
    def size(key):
        w, l, fingers = entry[key]
        return block.Size(w, l, fingers)

    return block.Sizes(size("tail"), size("pair"), size("latch_n"), size("latch_p"), size("reset"),
                       entry.get("pair_device", "nfet_01v8_lvt"), entry.get("pq_reset", "pmos"),
                       entry.get("pair_body", "VSS"),
                       size("equaliser") if "equaliser" in entry else None)


def well_area(cells):
    """Area in um2 of the deep n-well under the input pair, where its p-well is isolated, else 0."""
    pair = cells["diff_pair_n"]
    if pair.ring_kind != "dnw":
        return 0.0
    x0, y0, x1, y1 = pair.layout().bbox(["dnwell"])
    return (x1 - x0) * (y1 - y0) / 1e6


def wiring_of(entry, cells):
    """The capacitors in fF that the attempt's netlist carries, by net."""
    if not entry.get("wiring", True):
        return {}
    nets = {net for instance in block.instances(cells) for net in instance.nets.values()}
    chosen = {net: value for net, value in ALLOWANCE.items() if net in nets}
    area = well_area(cells)
    if area:
        chosen["TAIL"] = round(chosen.get("TAIL", 0.0) + WELL_FF_PER_UM2 * area, 3)
    return chosen


def add_wiring(netlist: Path, wiring):
    """Capacitors to VSS on the block's nets, written inside its subcircuit before .ends."""
    if not wiring:
        return
    lines = netlist.read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if line.startswith(f".subckt {block.NAME} ")), None)
    if start is None:
        raise SystemExit(f"sizing: no subcircuit {block.NAME} in {netlist}")
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    added = [f"CWIRE_{net} {net} VSS {value}f" for net, value in sorted(wiring.items())]
    netlist.write_text("\n".join(lines[:end] + added + lines[end:]) + "\n")


def write_netlists(sizes, out: Path, entry=None):
    cells = block.subcells(sizes)
    for cell in cells.values():
        schematic.write_views(cell.name, cell.pins(), cell.devices(), out / "xschem")
        schematic.netlist(cell.name, out / "xschem", out / "netlist")
    netlist = block.write(cells, out)
    wiring = wiring_of(entry or {}, cells)
    add_wiring(netlist, wiring)
    return netlist, wiring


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


NUMBER = re.compile(r"(\w+)=(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?:,|$)")


def figures_of(text, bench, corners, out):
    """Each corner's figures from what signoff sim printed, and the sigma line of a mismatch run.

    A figure printed as a range over the run's vectors (vp=0.1..1.2) is not a figure and is left
    out; a corner with no figures reads as an error naming the run's folder.
    """
    figures = {}
    sigma = None
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == bench:
            values = dict(NUMBER.findall(match.group(3)))
            figures[match.group(2)] = {k: float(v) for k, v in values.items() if k not in ("vp", "vn")}
            if not figures[match.group(2)]:
                figures[match.group(2)] = {"error": match.group(3)[:200]}
        found = SIGMA.match(line)
        if found:
            sigma = {"sigma_mv": float(found.group(1)), "corner": found.group(2), "samples": int(found.group(3))}
    for corner in corners:
        if corner not in figures:
            figures[corner] = {"error": f"no figures from {bench} (see {out})"}
    return figures, sigma


def simulate(netlists: Path, bench, corners, out: Path, samples=0, config=CONFIG):
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", ",".join(corners),
               "--samples", str(samples), "-j", "2", "-D", f"netlists={netlists}", "--out", str(out)]
    run = subprocess.run(command, capture_output=True, text=True, timeout=7200)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.txt").write_text(run.stdout + run.stderr)
    figures, sigma = figures_of(run.stdout, bench, [] if samples else corners, out)
    return figures, sigma


def energy_phases(folder: Path):
    """Energy per decision from VDD in the evaluation and reset phases and from CLK, in fJ, over the
    decision bench's counted cycles (2nd to 4th clock rise); the three add up to its energy."""
    waves = post.read_waves(folder / "decision_wave.dat", 5)
    times, (clock, _, _, supply, clock_current) = waves
    rising, falling = post.crossings(times, clock, VDD / 2, True), post.crossings(times, clock, VDD / 2, False)
    if len(rising) < 4 or len(falling) < 3:
        raise post.FigureError(f"{folder}: {len(rising)} clock rises, expected at least 4")
    evaluation = sum(post.integral(times, supply, rising[k], falling[k]) for k in (1, 2))
    reset = sum(post.integral(times, supply, falling[k], rising[k + 1]) for k in (1, 2))
    delivered = post.integral(times, post.positive_part(clock_current), rising[1], rising[3])
    return {"evaluation_fj": VDD * evaluation / 2 * 1e15, "reset_fj": VDD * reset / 2 * 1e15,
            "clk_fj": VDD * delivered / 2 * 1e15}


SIX = ["tt_m40", "tt_85", "ss_m40", "ss_85", "ff_m40", "ff_85"]
# the bench, its configuration and the corners that bound it in the topology study
PLAN = {
    "decision": (CONFIG, SIX),
    "offset": (CONFIG, SIX),
    "standby": (CONFIG, ["ff_85"]),
    "noise": (CONFIG, ["tt_85", "ff_85"]),
    "kickback": (CONFIG, ["tt_m40"]),
    "energy_nodes": (CROSS, ["ff_85"]),
    "energy_input": (CROSS, ["ff_85"]),
}


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.strip())
    attempts = tomllib.loads(Path(argv[1]).read_text())
    name = argv[2]
    sample_corners = argv[argv.index("--samples-at") + 1:] if "--samples-at" in argv else []
    entry = attempts[name]
    study = Path("build/study")
    netlist, wiring = write_netlists(sizes_of(entry), study / name, entry)
    if entry.get("strip_dummies", False):
        netlist = strip_dummies(netlist, study / f"{name}_bare" / "netlist")
    shrunk = shrink_latch(netlist, study / f"{name}_shrunk" / "netlist")

    topology = entry.get("study", False)
    benches = entry.get("benches", list(PLAN) if topology else ["decision", "offset", "standby"])
    result = {"attempt": name, "sizes": {k: entry[k] for k in ("tail", "pair", "latch_n", "latch_p", "reset")},
              "pair_device": entry.get("pair_device", "nfet_01v8_lvt"),
              "pq_reset": entry.get("pq_reset", "pmos"), "pair_body": entry.get("pair_body", "VSS"),
              "wiring_ff": wiring}
    runs = study / name / "runs"
    jobs = []
    for bench in benches:
        config, corners = PLAN[bench] if topology else (CONFIG, entry.get("corners", list(CORNERS)))
        jobs.append((bench, netlist.parent, bench, corners, runs / bench, 0, config))
    if "offset" in benches:
        corners = SIX if topology else entry.get("corners", list(CORNERS))
        jobs.append(("offset_shrunk", shrunk.parent, "offset", corners, runs / "shrunk", 0, CONFIG))
    for corner in sample_corners:
        jobs.append((f"sigma_{corner}", netlist.parent, "offset", [corner], runs / f"sigma_{corner}", SAMPLES, CONFIG))
    with concurrent.futures.ThreadPoolExecutor(int(entry.get("jobs", 3))) as pool:
        done = pool.map(lambda job: (job[0], simulate(*job[1:])), jobs)
        for key, (figures, sigma) in done:
            result[key] = sigma if key.startswith("sigma_") else figures
    for corner, figures in result.get("decision", {}).items():
        folder = runs / "decision" / "spec" / "decision" / corner
        try:
            figures.update(energy_phases(folder))
        except post.FigureError as error:
            figures["phases_error"] = str(error)
    print(json.dumps(result))


if __name__ == "__main__":
    main(sys.argv)
