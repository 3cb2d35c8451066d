import math
import sys
from pathlib import Path


# the benches' own figure code, beside this folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import post  # noqa: E402

FigureError = post.FigureError

NODES = ("p", "q", "outp", "outn", "tail")
HELD = NODES + ("clk",)
STATES = ("reset", "decided_n", "decided_p")
WAVES = ("clk",) + NODES + ("idd", "iclk")
START_LEVEL = 0.1  # part of the supply at which the clock counts as starting to rise
CYCLES = (1, 2)  # the second and third, between the 2nd and 4th rising edges


# reading

def read_matrix(path: Path):
    """Rows 'state driven c_p c_q c_outp c_outn c_tail c_clk': the charge per volt of the driven node
    that each held node takes, in F. Returns {(state, driven): {node: capacitance}}."""
    if not path.is_file():
        raise FigureError(f"no file {path}")
    matrix = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 + len(HELD):
            raise FigureError(f"{path}:{number}: {len(words)} fields, expected {2 + len(HELD)}")
        state, driven = words[0], words[1]
        if state not in STATES:
            raise FigureError(f"{path}:{number}: unknown state {state!r}")
        if driven not in HELD:
            raise FigureError(f"{path}:{number}: unknown node {driven!r}")
        if (state, driven) in matrix:
            raise FigureError(f"{path}:{number}: a second row for {driven} in {state}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if any(not math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: a value is not finite")
        row = dict(zip(HELD, values))
        if not row[driven] > 0:
            raise FigureError(f"{path}:{number}: {driven} in {state} has a capacitance of {row[driven]:g} F")
        matrix[state, driven] = row
    missing = [f"{driven} in {state}" for state in STATES for driven in HELD if (state, driven) not in matrix]
    if missing:
        raise FigureError(f"{path} has no row for {', '.join(missing)}")
    return matrix


def read_transient(path: Path):
    times, series = post.read_waves(path, len(WAVES))
    return times, dict(zip(WAVES, series))


# swings

def cycle_swings(times, waves, vdd):
    """For each counted cycle, the decided state and each node's swing: its level when the clock next
    starts to rise, less its lowest level while the clock is high."""
    rising, falling = post.clock_edges(times, waves["clk"], vdd)
    starts = post.crossings(times, waves["clk"], START_LEVEL * vdd, rising=True)
    if len(starts) != post.CYCLES:
        raise FigureError(f"the clock rose through {START_LEVEL * vdd:g} V {len(starts)} times, "
                          f"expected {post.CYCLES}")
    cycles = []
    for k in CYCLES:
        lows = {}
        for node in NODES:
            inside = [value for t, value in zip(times, waves[node]) if rising[k] <= t <= falling[k]]
            if not inside:
                raise FigureError(f"cycle {k}: no time point while the clock is high")
            lows[node] = min(inside)
        fell = [node for node in ("outp", "outn") if lows[node] < vdd / 2]
        if len(fell) != 1:
            which = " and ".join(name.upper() for name in fell) or "neither output"
            raise FigureError(f"cycle {k}: {which} fell below half supply, expected exactly one")
        state = "decided_p" if fell[0] == "outp" else "decided_n"
        swings = {node: post.sample(times, waves[node], starts[k + 1]) - lows[node] for node in NODES}
        cycles.append((state, swings))
    return cycles


# energy

def node_energy(matrix, cycles, vdd):
    """Energy per decision of each node and of the clock, averaged over the cycles. A node recharged
    by dV draws C dV from VDD. The clock delivers C_clk vdd as it rises, and the charge that its
    coupling to each falling node pulls from it while it is high."""
    count = len(cycles)
    nodes = {node: {"c": 0.0, "swing": 0.0, "energy": 0.0} for node in NODES}
    clock = {"c": 0.0, "coupled": 0.0, "charge": 0.0, "energy": 0.0}
    for state, swings in cycles:
        coupled = 0.0
        for node in NODES:
            c = (matrix["reset", node][node] + matrix[state, node][node]) / 2
            nodes[node]["c"] += c / count
            nodes[node]["swing"] += swings[node] / count
            nodes[node]["energy"] += vdd * c * swings[node] / count
            # the row holds what CLK takes per volt that the node rises, and here the node falls
            coupled -= (matrix["reset", node]["clk"] + matrix[state, node]["clk"]) / 2 * swings[node]
        c_clk = (matrix["reset", "clk"]["clk"] + matrix[state, "clk"]["clk"]) / 2
        charge = c_clk * vdd + coupled
        clock["c"] += c_clk / count
        clock["coupled"] += coupled / count
        clock["charge"] += charge / count
        clock["energy"] += vdd * charge / count
    total = sum(share["energy"] for share in nodes.values()) + clock["energy"]
    return nodes, clock, total


def bench_readings(times, waves, vdd):
    """The readings of benches/post.py on the same transient: energy, and the clock's charge per
    decision as the positive part, with both signs and between the half-supply crossings."""
    from_supply, from_clock = post.energy_shares(times, waves["clk"], waves["idd"], waves["iclk"], vdd)
    if not from_supply + from_clock > 0:
        raise FigureError(f"the supplies delivered {(from_supply + from_clock) * 1e15:g} fJ per decision")
    return {
        "energy": from_supply + from_clock,
        "positive": from_clock / vdd,
        "both_signs": post.clock_charge_both_signs(times, waves["clk"], waves["iclk"], vdd),
        "between": post.clock_charge_between_crossings(times, waves["clk"], waves["iclk"], vdd),
    }


def figures(folder: Path, vdd):
    matrix = read_matrix(folder / "energy_nodes_caps.dat")
    times, waves = read_transient(folder / "energy_nodes_wave.dat")
    nodes, clock, total = node_energy(matrix, cycle_swings(times, waves, vdd), vdd)
    return nodes, clock, total, bench_readings(times, waves, vdd)


def report(nodes, clock, total, bench):
    lines = [f"{node.upper()}: {share['c'] * 1e15:.3f} fF, swing {share['swing']:.4f} V, "
             f"{share['energy'] * 1e15:.3f} fJ" for node, share in nodes.items()]
    lines.append(f"CLK: {clock['c'] * 1e15:.3f} fF, {clock['coupled'] * 1e15:.3f} fC through its coupling to "
                 f"the falling nodes, {clock['charge'] * 1e15:.3f} fC, {clock['energy'] * 1e15:.3f} fJ")
    lines.append(f"bench reading of this transient: {bench['energy'] * 1e15:.3f} fJ, the sum is "
                 f"{total / bench['energy']:.3f} of it")
    lines.append(f"CLK charge per decision: {bench['positive'] * 1e15:.3f} fC positive part, "
                 f"{bench['both_signs'] * 1e15:.3f} fC both signs, {bench['between'] * 1e15:.3f} fC between "
                 f"crossings, against {clock['charge'] * 1e15:.3f} fC from the capacitances")
    return lines


def main(argv):
    if len(argv) > 2:
        print("usage: energy_nodes_post.py [RUN_DIR], RUN_DIR by default $SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        folder = post.run_folder(argv[1] if len(argv) == 2 else None)
        nodes, clock, total, bench = figures(folder, post.supply_voltage())
    except FigureError as error:
        print(f"energy_nodes_post.py: {error}", file=sys.stderr)
        return 1
    for line in report(nodes, clock, total, bench):
        print(line, file=sys.stderr)
    print(f"energy_nodes_fj = {total * 1e15:.6g}")
    print(f"clock_nodes_fj = {clock['energy'] * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
