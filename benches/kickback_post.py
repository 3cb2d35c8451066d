import sys
from pathlib import Path

# the benches' own figure code, beside this script
sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402

FigureError = post.FigureError

WAVES = ("clk", "inp", "outp", "outn")
# each case, its file, and the output that must fall (None where either may)
CASES = (
    ("armed", "kickback_armed.dat", "outn"),
    ("held", "kickback_held.dat", None),
)
START_LEVEL = 0.01  # part of the supply at which the clock counts as starting to rise
AFTER_FALL = 1e-9  # s, the window closes this long after the clock falls through half supply


# reading

def read_case(path: Path):
    times, series = post.read_waves(path, len(WAVES))
    return times, dict(zip(WAVES, series))


# the decision and its window

def decision_window(times, clock, vdd):
    """Start, rise, fall and end of the window in s: from the clock's rise through 1 % of the supply,
    just before its edge, to 1 ns after its fall through half supply."""
    rising = post.crossings(times, clock, vdd / 2, rising=True)
    falling = post.crossings(times, clock, vdd / 2, rising=False)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise FigureError(f"the clock rose {len(rising)} and fell {len(falling)} times, expected one rise "
                          f"and then one fall")
    starts = [t for t in post.crossings(times, clock, START_LEVEL * vdd, rising=True) if t < rising[0]]
    if not starts:
        raise FigureError(f"the clock never rose through {START_LEVEL * vdd:g} V before its edge")
    return starts[-1], rising[0], falling[0], falling[0] + AFTER_FALL


def fallen_output(times, waves, rise, fall, vdd):
    """The one output that fell below half supply while the clock was high."""
    fell = []
    for name in ("outp", "outn"):
        inside = [value for t, value in zip(times, waves[name]) if rise <= t <= fall]
        if not inside:
            raise FigureError("no time point while the clock is high")
        if min(inside) < vdd / 2:
            fell.append(name)
    if len(fell) != 1:
        which = " and ".join(name.upper() for name in fell) or "neither output"
        raise FigureError(f"{which} fell below half supply, expected exactly one")
    return fell[0]


def peak_excursion(times, values, start, stop):
    """Level at start, and the signed excursion from it of greatest size from start to stop with its
    instant, both ends interpolated."""
    base = post.sample(times, values, start)
    points = [(start, 0.0)]
    points += [(t, value - base) for t, value in zip(times, values) if start < t < stop]
    points.append((stop, post.sample(times, values, stop) - base))
    instant, excursion = max(points, key=lambda point: abs(point[1]))
    return base, excursion, instant


# figures of a run folder

def case_reading(path: Path, expected, vdd):
    times, waves = read_case(path)
    start, rise, fall, stop = decision_window(times, waves["clk"], vdd)
    output = fallen_output(times, waves, rise, fall, vdd)
    if expected is not None and output != expected:
        raise FigureError(f"{path.name}: {output.upper()} fell where {expected.upper()} had to")
    base, excursion, instant = peak_excursion(times, waves["inp"], start, stop)
    return {"base": base, "excursion": excursion, "instant": instant, "start": start, "stop": stop,
            "output": output}


def figures(folder: Path, vdd):
    readings = {}
    for name, stem, expected in CASES:
        try:
            readings[name] = case_reading(folder / stem, expected, vdd)
        except FigureError as error:
            raise FigureError(f"{name}: {error}") from None
    worst = max(readings, key=lambda name: abs(readings[name]["excursion"]))
    return readings, worst


def report(readings, worst):
    lines = [f"{name}: INP {reading['base']:.6g} V at {reading['start'] * 1e9:.4g} ns, peak "
             f"{reading['excursion'] * 1e3:+.4g} mV at {reading['instant'] * 1e9:.4g} ns in the window to "
             f"{reading['stop'] * 1e9:.4g} ns, {reading['output'].upper()} fell"
             for name, reading in readings.items()]
    lines.append(f"kickback_mv is the {worst} case")
    return lines


def main(argv):
    if len(argv) > 2:
        print("usage: kickback_post.py [RUN_DIR], RUN_DIR by default $SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        folder = post.run_folder(argv[1] if len(argv) == 2 else None)
        readings, worst = figures(folder, post.supply_voltage())
    except FigureError as error:
        print(f"kickback_post.py: {error}", file=sys.stderr)
        return 1
    for line in report(readings, worst):
        print(line, file=sys.stderr)
    print(f"kickback_mv = {abs(readings[worst]['excursion']) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
