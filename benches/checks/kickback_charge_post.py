import math
import sys
from pathlib import Path

# the benches' own figure code, beside this folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import kickback_post  # noqa: E402
import post  # noqa: E402

FigureError = post.FigureError

PAIR = ("cgg", "cgd", "cgs", "cgdo", "cgso", "cgbo")
PIXEL = ("p_cdd", "p_capbd", "p_cgdo", "n_cdd", "n_capbd", "n_cgdo")
WAVES = ("clk", "inp", "outp", "outn", "p", "tail") + PAIR + PIXEL
FIELDS = ("inp", "p", "tail", "cj", "c_inp", "c_p", "c_tail") + PAIR + PIXEL
STATES = ("reset", "evaluated")
CASES = tuple((name, f"kickback_charge_{name}.dat", expected) for name, _, expected in kickback_post.CASES)
AGREEMENT = 0.02  # largest part by which the device quantities may differ from the held copy's AC reading


# reading

def read_capacitances(path: Path):
    """Rows 'case state' and then FIELDS: the held copy's levels, cj, the charge per volt that INP takes
    when INP, P or TAIL is driven, and the device quantities at that bias, in V and F.
    Returns {(case, state): {field: value}}."""
    if not path.is_file():
        raise FigureError(f"no file {path}")
    cases = [name for name, _, _ in CASES]
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 + len(FIELDS):
            raise FigureError(f"{path}:{number}: {len(words)} fields, expected {2 + len(FIELDS)}")
        case, state = words[0], words[1]
        if case not in cases:
            raise FigureError(f"{path}:{number}: unknown case {case!r}")
        if state not in STATES:
            raise FigureError(f"{path}:{number}: unknown state {state!r}")
        if (case, state) in rows:
            raise FigureError(f"{path}:{number}: a second row for {case} {state}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if any(not math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: a value is not finite")
        row = dict(zip(FIELDS, values))
        for field in ("cj", "c_inp"):
            if not row[field] > 0:
                raise FigureError(f"{path}:{number}: {field} is {row[field]:g} F")
        rows[case, state] = row
    missing = [f"{case} {state}" for case in cases for state in STATES if (case, state) not in rows]
    if missing:
        raise FigureError(f"{path} has no row for {', '.join(missing)}")
    junctions = {row["cj"] for row in rows.values()}
    if len(junctions) != 1:
        raise FigureError(f"{path}: cj differs between rows")
    return rows


def read_transient(path: Path):
    times, series = post.read_waves(path, len(WAVES))
    return times, dict(zip(WAVES, series))


# capacitances from the device quantities

def pair_couplings(quantities, drain, source):
    """C_gd and C_gs of the input pair device, overlap included. ngspice gives the intrinsic
    derivatives of the gate charge, which are negative, in the device's own frame, and that frame
    swaps drain and source where P lies below TAIL."""
    gd, gs = quantities["cgd"], quantities["cgs"]
    if drain < source:
        gd, gs = gs, gd
    return quantities["cgdo"] - gd, quantities["cgso"] - gs


def input_capacitance(quantities, junction):
    """Everything that INP holds with P and TAIL still: cj, the pair device's gate and the drains of
    the precharge PMOS and the quencher."""
    pair = sum(quantities[name] for name in ("cgg", "cgdo", "cgso", "cgbo"))
    return junction + pair + sum(quantities[name] for name in PIXEL)


def check_held_copy(rows):
    """The quantities against the held copy's AC reading, state by state."""
    table = {}
    for (case, state), row in rows.items():
        gd, gs = pair_couplings(row, row["p"], row["tail"])
        pairs = {
            "C_in": (row["c_inp"], input_capacitance(row, row["cj"])),
            "C_gd": (-row["c_p"], gd),
            "C_gs": (-row["c_tail"], gs),
        }
        for name, (measured, computed) in pairs.items():
            if not measured > 0 or abs(computed - measured) > AGREEMENT * measured:
                raise FigureError(f"{case} {state}: the device quantities give {name} {computed * 1e15:.4g} fF "
                                  f"where the AC reading is {measured * 1e15:.4g} fF")
        table[case, state] = pairs
    return table


# the estimate

def point(waves, times, at, junction, index=None):
    def value(name):
        return waves[name][index] if index is not None else post.sample(times, waves[name], at)
    quantities = {name: value(name) for name in PAIR + PIXEL}
    drain, source = value("p"), value("tail")
    gd, gs = pair_couplings(quantities, drain, source)
    return {"t": at, "p": drain, "tail": source, "gd": gd, "gs": gs,
            "total": input_capacitance(quantities, junction)}


def charge_estimate(times, waves, start, stop, junction):
    """INP's excursion from start, point by point from the charge that P and TAIL couple through the
    pair device over the capacitance that INP holds, with every capacitance read along the way.
    Returns rows (t, estimate, gate-drain part, charge through C_gd, charge through C_gs, C_in)."""
    points = [point(waves, times, start, junction)]
    points += [point(waves, times, t, junction, i) for i, t in enumerate(times) if start < t < stop]
    points.append(point(waves, times, stop, junction))
    if len(points) < 3:
        raise FigureError(f"no time point between {start:.4g} and {stop:.4g} s")
    estimate = drain_part = drain_charge = source_charge = 0.0
    rows = [(start, 0.0, 0.0, 0.0, 0.0, points[0]["total"] - junction)]
    for before, after in zip(points, points[1:]):
        gd = (before["gd"] + after["gd"]) / 2
        gs = (before["gs"] + after["gs"]) / 2
        total = (before["total"] + after["total"]) / 2
        if not total > 0:
            raise FigureError(f"INP holds {total:g} F at {after['t']:.4g} s")
        through_drain = gd * (after["p"] - before["p"])
        through_source = gs * (after["tail"] - before["tail"])
        estimate += (through_drain + through_source) / total
        drain_part += through_drain / total
        drain_charge += through_drain
        source_charge += through_source
        rows.append((after["t"], estimate, drain_part, drain_charge, source_charge, after["total"] - junction))
    return rows


def two_state(rows, case):
    """The step of INP from just before the edge to the end of the evaluation, with the mean of the two
    states' AC readings: (C_gd dV_P + C_gs dV_TAIL) / (cj + C_in)."""
    reset, evaluated = rows[case, "reset"], rows[case, "evaluated"]
    gd = -(reset["c_p"] + evaluated["c_p"]) / 2
    gs = -(reset["c_tail"] + evaluated["c_tail"]) / 2
    total = (reset["c_inp"] + evaluated["c_inp"]) / 2
    swing_p = evaluated["p"] - reset["p"]
    swing_tail = evaluated["tail"] - reset["tail"]
    return {"gd": gd, "gs": gs, "total": total, "swing_p": swing_p, "swing_tail": swing_tail,
            "estimate": (gd * swing_p + gs * swing_tail) / total, "drain_part": gd * swing_p / total,
            "step": evaluated["inp"] - reset["inp"]}


# figures of a run folder

def case_figures(folder: Path, stem, expected, rows, vdd):
    times, waves = read_transient(folder / stem)
    start, rise, fall, stop = kickback_post.decision_window(times, waves["clk"], vdd)
    output = kickback_post.fallen_output(times, waves, rise, fall, vdd)
    if expected is not None and output != expected:
        raise FigureError(f"{stem}: {output.upper()} fell where {expected.upper()} had to")
    junction = next(iter(rows.values()))["cj"]
    series = charge_estimate(times, waves, start, stop, junction)
    peak = max(series, key=lambda row: abs(row[1]))
    _, bench, instant = kickback_post.peak_excursion(times, waves["inp"], start, stop)
    inside = [value for t, value in zip(times, waves["p"]) if start <= t <= stop]
    return {"instant": peak[0], "estimate": peak[1], "drain_part": peak[2], "drain_charge": peak[3],
            "source_charge": peak[4], "c_in_start": series[0][5], "c_in_peak": peak[5],
            "swing_p": min(inside) - post.sample(times, waves["p"], start), "junction": junction,
            "bench": bench, "bench_instant": instant}


def figures(folder: Path, vdd):
    rows = read_capacitances(folder / "kickback_charge_caps.dat")
    table = check_held_copy(rows)
    results = {}
    for name, stem, expected in CASES:
        try:
            results[name] = case_figures(folder, stem, expected, rows, vdd)
        except FigureError as error:
            raise FigureError(f"{name}: {error}") from None
        results[name]["two_state"] = two_state(rows, name)
    worst = max(results, key=lambda name: abs(results[name]["estimate"]))
    return table, results, worst


def report(table, results):
    lines = []
    for (case, state), pairs in table.items():
        readings = [f"{name} {measured * 1e15:.4g} fF by AC, {computed * 1e15:.4g} fF from the quantities"
                    for name, (measured, computed) in pairs.items()]
        lines.append(f"{case} {state}: " + ", ".join(readings))
    for name, result in results.items():
        lines.append(f"{name}: estimate {result['estimate'] * 1e3:+.4g} mV at {result['instant'] * 1e9:.4g} ns, "
                     f"{result['drain_part'] * 1e3:+.4g} mV of it through C_gd")
        lines.append(f"{name}: {result['drain_charge'] * 1e15:+.4g} fC through C_gd and "
                     f"{result['source_charge'] * 1e15:+.4g} fC through C_gs, P swings {result['swing_p']:+.4g} V")
        lines.append(f"{name}: C_in {result['c_in_start'] * 1e15:.4g} fF at the start and "
                     f"{result['c_in_peak'] * 1e15:.4g} fF at the peak besides cj {result['junction'] * 1e15:.4g} fF")
        lines.append(f"{name}: bench reading of this transient {result['bench'] * 1e3:+.4g} mV at "
                     f"{result['bench_instant'] * 1e9:.4g} ns, the estimate is "
                     f"{result['estimate'] / result['bench']:.3f} of it")
        lumped = result["two_state"]
        lines.append(f"{name}: two states, C_gd {lumped['gd'] * 1e15:.4g} fF over {lumped['swing_p']:+.4g} V, "
                     f"C_gs {lumped['gs'] * 1e15:.4g} fF over {lumped['swing_tail']:+.4g} V, cj + C_in "
                     f"{lumped['total'] * 1e15:.4g} fF: {lumped['estimate'] * 1e3:+.4g} mV, of it "
                     f"{lumped['drain_part'] * 1e3:+.4g} mV through C_gd, against a step of "
                     f"{lumped['step'] * 1e3:+.4g} mV")
    return lines


def main(argv):
    if len(argv) > 2:
        print("usage: kickback_charge_post.py [RUN_DIR], RUN_DIR by default $SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        folder = post.run_folder(argv[1] if len(argv) == 2 else None)
        table, results, worst = figures(folder, post.supply_voltage())
    except FigureError as error:
        print(f"kickback_charge_post.py: {error}", file=sys.stderr)
        return 1
    for line in report(table, results):
        print(line, file=sys.stderr)
    print(f"{worst} case", file=sys.stderr)
    result = results[worst]
    print(f"charge_kickback_mv = {abs(result['estimate']) * 1e3:.6g}")
    print(f"gate_drain_mv = {abs(result['drain_part']) * 1e3:.6g}")
    print(f"two_state_mv = {abs(result['two_state']['estimate']) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
