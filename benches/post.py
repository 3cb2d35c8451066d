"""Figures of the comparator benches, read from the files that each deck writes in its run folder.

Usage: python3 benches/post.py decision|offset|standby [RUN_DIR]

RUN_DIR defaults to $SIGNOFF_DIR, and the supply to $SIGNOFF_VDD. A file that is missing, short or
garbled, a decision that goes the wrong way and a search that does not replay exactly all stop the
script with status 1 before any figure is printed.
"""

import math
import os
import sys
from pathlib import Path

CYCLES = 4  # gate cycles of the decision run, the input changing sign in each
APERTURE_STEPS = 10  # both ends of the range, then eight halvings
OFFSET_STEPS = 9
OFFSET_RANGE = 0.064  # V, either side of zero
STANDBY_DELAY = 100e-9  # the window starts this long after the last clock edge
STANDBY_LEAST_WINDOW = 50e-9
UNDECIDED = 1e-3  # V between the outputs at the sampling instant
PRINTED = 1e-5  # ngspice's echo keeps six digits, so a search step is matched to this part of its range


class FigureError(Exception):
    """The run's files cannot give the figure; the message says why, in one line."""


# reading

def read_waves(path: Path, count: int):
    """Time and count vectors from ngspice's wrdata file, which repeats the time before each vector."""
    if not path.is_file():
        raise FigureError(f"no file {path}")
    times, series = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2 * count:
            raise FigureError(f"{path}:{number}: {len(values)} columns, expected {2 * count}")
        if any(values[2 * i] != values[0] for i in range(count)):
            raise FigureError(f"{path}:{number}: the vectors' times differ")
        if any(not math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: a value is not finite")
        if times and values[0] <= times[-1]:
            raise FigureError(f"{path}:{number}: time does not increase")
        times.append(values[0])
        for i in range(count):
            series[i].append(values[2 * i + 1])
    if len(times) < 3:
        raise FigureError(f"{path} holds {len(times)} time points")
    return times, series


def read_records(path: Path, fields: int, steps: int):
    """Rows of a search, each 'step value ... flag', in step order."""
    if not path.is_file():
        raise FigureError(f"no file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != fields:
            raise FigureError(f"{path}:{number}: {len(words)} fields, expected {fields}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if row[0] != len(rows):
            raise FigureError(f"{path}:{number}: step {words[0]} where step {len(rows)} was due")
        if row[-1] not in (0.0, 1.0):
            raise FigureError(f"{path}:{number}: decision flag {words[-1]} is not 0 or 1")
        rows.append(row)
    if len(rows) != steps:
        raise FigureError(f"{path} holds {len(rows)} steps, expected {steps}")
    return rows


def read_keyed_rows(path: Path, keys, values=1, noun="name", prefix="", comments=False, fold=None):
    """Lines 'key number ...' that hold each of keys once, with `values` finite numbers after it.

    Blank lines are skipped, and with comments also those whose first word starts with '*'. fold
    maps a key as written onto the keys given. A message names a key as prefix + key ('run zero')
    and one not among the keys as noun 'key'. Returns {key: [numbers]}.
    """
    if not path.is_file():
        raise FigureError(f"no file {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or (comments and words[0].startswith("*")):
            continue
        key = fold(words[0]) if fold else words[0]
        if key not in keys:
            raise FigureError(f"{path}:{number}: unknown {noun} {words[0]!r}")
        label = prefix + key
        if key in found:
            raise FigureError(f"{path}:{number}: a second row for {label}")
        if len(words) - 1 != values:
            raise FigureError(f"{path}:{number}: {label} holds {len(words) - 1} values, expected {values}")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in {label}: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise FigureError(f"{path}:{number}: {label} is not finite")
        found[key] = numbers
    missing = [prefix + key for key in keys if key not in found]
    if missing:
        raise FigureError(f"{path} lacks {', '.join(missing)}")
    return found


def read_named_values(path: Path, names, positive=()):
    """Lines 'name value' holding exactly the names given, each once and a finite number, and
    those named in positive above zero."""
    found = {name: values[0] for name, values in read_keyed_rows(path, names).items()}
    for name in positive:
        if name in found and not found[name] > 0:
            raise FigureError(f"{path}: {name} {found[name]:g} is not positive")
    return found


# waveform arithmetic

def crossings(times, values, level, rising):
    """Times where values cross level in one sense, by linear interpolation."""
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1] - level, values[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * a / (a - b))
    return found


def sample(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise FigureError(f"no data at {at:.4g} s (data from {times[0]:.4g} to {times[-1]:.4g} s)")
    for i in range(1, len(times)):
        if times[i] >= at:
            span = times[i] - times[i - 1]
            return values[i - 1] + (values[i] - values[i - 1]) * (at - times[i - 1]) / span
    return values[-1]


def integral(times, values, start, stop):
    """Trapezoidal integral of values from start to stop, both ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise FigureError(f"cannot integrate from {start:.4g} to {stop:.4g} s over data from "
                          f"{times[0]:.4g} to {times[-1]:.4g} s")
    points = [(start, sample(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, sample(times, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def positive_part(values):
    return [max(0.0, value) for value in values]


# decision

def clock_edges(times, clock, vdd):
    rising = crossings(times, clock, vdd / 2, rising=True)
    falling = crossings(times, clock, vdd / 2, rising=False)
    if len(rising) != CYCLES or len(falling) != CYCLES:
        raise FigureError(f"the clock rose {len(rising)} and fell {len(falling)} times, expected {CYCLES} each")
    return rising, falling


def decision_delays(times, clock, outp, outn, vdd):
    """Delay of each cycle from the clock's rise to the output that must fall, through half supply.

    The input is above INN in even cycles, so OUTN must fall, and below it in odd ones, so OUTP
    must fall; the other output must stay above half supply until the clock falls.
    """
    rising, falling = clock_edges(times, clock, vdd)
    delays = []
    for cycle, (start, stop) in enumerate(zip(rising, falling)):
        low, high = (outn, outp) if cycle % 2 == 0 else (outp, outn)
        names = ("OUTN", "OUTP") if cycle % 2 == 0 else ("OUTP", "OUTN")
        falls = [t for t in crossings(times, low, vdd / 2, rising=False) if start < t < stop]
        wrong = [t for t in crossings(times, high, vdd / 2, rising=False) if start < t < stop]
        if wrong:
            raise FigureError(f"cycle {cycle}: {names[1]} fell where {names[0]} had to")
        if not falls:
            raise FigureError(f"cycle {cycle}: {names[0]} did not fall before the clock fell")
        delays.append(falls[0] - start)
    return delays


def energy_shares(times, clock, supply_current, clock_current, vdd):
    """Energy per decision from VDD and from CLK over two whole cycles, from the 2nd to the 4th
    rise of the clock. Only the charge that the clock delivers counts; what it takes back is not
    credited."""
    rising, _ = clock_edges(times, clock, vdd)
    start, stop = rising[1], rising[3]
    supply = integral(times, supply_current, start, stop)
    delivered = integral(times, positive_part(clock_current), start, stop)
    return vdd * supply / 2, vdd * delivered / 2


def decision_energy(times, clock, supply_current, clock_current, vdd):
    return sum(energy_shares(times, clock, supply_current, clock_current, vdd))


def clock_charge_both_signs(times, clock, clock_current, vdd):
    """The clock's charge over the same two cycles with both signs: a reading that must not be used."""
    rising, _ = clock_edges(times, clock, vdd)
    return integral(times, clock_current, rising[1], rising[3]) / 2


def clock_charge_between_crossings(times, clock, clock_current, vdd):
    """The clock's charge from its rise to its fall through half supply: a reading that must not be used."""
    rising, falling = clock_edges(times, clock, vdd)
    return integral(times, clock_current, rising[1], falling[1])


def aperture(rows):
    """Latest reversal after the clock edge that still turns the decision over, in s.

    Rows are (step, tflip, v(outp), v(outn), follows). Steps 0 and 1 try the ends of the range,
    where the decision must follow the reversal and must not; later steps halve the range.
    """
    for row in rows:
        if (row[2] < row[3]) != (row[4] == 1.0):
            raise FigureError(f"aperture step {int(row[0])}: the flag disagrees with v(outp) and v(outn)")
    low, high = rows[0][1], rows[1][1]
    if rows[0][4] != 1.0:
        raise FigureError("aperture: a reversal at the clock edge did not turn the decision over")
    if rows[1][4] != 0.0:
        raise FigureError(f"aperture: the decision was still open {high * 1e12:g} ps after the edge")
    tolerance = PRINTED * (high - low)
    for row in rows[2:]:
        middle = (low + high) / 2
        if abs(row[1] - middle) > tolerance:
            raise FigureError(f"aperture step {int(row[0])} tried {row[1]:g} s, not the midpoint {middle:g} s")
        if row[4] == 1.0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# offset

def offset(rows):
    """Signed input offset in V from a bisection over +-64 mV.

    Rows are (step, differential input, v(outp), v(outn), positive), where positive means that
    OUTN fell, so that the input read as above the trip point and the trip point lies below it.
    """
    low, high = -OFFSET_RANGE, OFFSET_RANGE
    metastable = []
    for row in rows:
        middle = (low + high) / 2
        if abs(row[1] - middle) > PRINTED * 2 * OFFSET_RANGE:
            raise FigureError(f"offset step {int(row[0])} tried {row[1] * 1e3:g} mV, not the midpoint "
                              f"{middle * 1e3:g} mV")
        # near the trip point the latch may still be resolving at the sampling instant, so the
        # sign of the split is the decision; under 1 mV apart it is no decision
        undecided = abs(row[2] - row[3]) < UNDECIDED
        # a circuit without mismatch is balanced at exactly zero input, where either answer is
        # right and the printed voltages may be equal
        balanced = abs(middle) <= PRINTED * 2 * OFFSET_RANGE
        # a latch still metastable at the reading had its input at the trip point, within what it
        # resolves in one evaluation; the deck goes on by the sign of the split, and the steps after
        # must then close in on that input
        if undecided and not balanced:
            if metastable:
                raise FigureError(f"offset step {int(row[0])}: no decision (v(outp) {row[2]:g} V, "
                                  f"v(outn) {row[3]:g} V), after step {int(metastable[0][0])} gave none")
            metastable.append((row[0], middle))
        if not undecided and (row[3] < row[2]) != (row[4] == 1.0):
            raise FigureError(f"offset step {int(row[0])}: the flag disagrees with v(outp) and v(outn)")
        if row[4] == 1.0:
            high = middle
        else:
            low = middle
    if len({row[4] for row in rows}) == 1:
        raise FigureError(f"every step read the same way, so the trip point lies at or past the "
                          f"+-{OFFSET_RANGE * 1e3:g} mV range")
    found = (low + high) / 2
    for step, middle in metastable:
        if abs(found - middle) > high - low + PRINTED * 2 * OFFSET_RANGE:
            raise FigureError(f"offset step {int(step)}: no decision at {middle * 1e3:g} mV, and the search "
                              f"ended at {found * 1e3:g} mV, not within one last step of it")
    return found


# standby

def standby_current(times, clock, supply_current, vdd):
    """Mean supply current from 100 ns after the last clock edge to the end of the run."""
    edges = crossings(times, clock, vdd / 2, True) + crossings(times, clock, vdd / 2, False)
    if not edges:
        raise FigureError("the clock never crossed half supply")
    start = max(edges) + STANDBY_DELAY
    stop = times[-1]
    if stop - start < STANDBY_LEAST_WINDOW:
        raise FigureError(f"the window after the last edge is {max(0.0, stop - start) * 1e9:.3g} ns, "
                          f"under {STANDBY_LEAST_WINDOW * 1e9:g} ns")
    return integral(times, supply_current, start, stop) / (stop - start)


# figures of a run folder

def run_folder(argument=None):
    """The run folder named on the command line, or else $SIGNOFF_DIR; it must exist."""
    name = argument if argument is not None else os.environ.get("SIGNOFF_DIR", "")
    if not name or not Path(name).is_dir():
        raise FigureError(f"no run folder {name!r}")
    return Path(name)


def environment_number(name):
    """The number in the environment variable that signoff sets, with its text for messages."""
    text = os.environ.get(name)
    if text is None:
        raise FigureError(f"{name} is not set")
    try:
        return float(text), text
    except ValueError:
        raise FigureError(f"{name} {text!r} is not a number") from None


def supply_voltage():
    vdd, text = environment_number("SIGNOFF_VDD")
    if not vdd > 0:
        raise FigureError(f"SIGNOFF_VDD {text!r} is not positive")
    return vdd


def decision_figures(folder: Path, vdd):
    times, (clock, outp, outn, supply, clock_current) = read_waves(folder / "decision_wave.dat", 5)
    delays = decision_delays(times, clock, outp, outn, vdd)
    energy = decision_energy(times, clock, supply, clock_current, vdd)
    rows = read_records(folder / "decision_aperture.dat", 5, APERTURE_STEPS)
    return {"delay_ps": max(delays) * 1e12, "energy_fj": energy * 1e15, "aperture_ps": aperture(rows) * 1e12}


def offset_figures(folder: Path, vdd):
    rows = read_records(folder / "offset_steps.dat", 5, OFFSET_STEPS)
    return {"offset_mv": offset(rows) * 1e3}


def standby_figures(folder: Path, vdd):
    figures = {}
    for name, stem in (("current_na", "standby_low"), ("current_high_na", "standby_high")):
        times, (clock, supply) = read_waves(folder / f"{stem}.dat", 2)
        figures[name] = standby_current(times, clock, supply, vdd) * 1e9
    return figures


BENCHES = {"decision": decision_figures, "offset": offset_figures, "standby": standby_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)} [RUN_DIR]", file=sys.stderr)
        return 1
    try:
        folder = run_folder(argv[2] if len(argv) == 3 else None)
        figures = BENCHES[argv[1]](folder, supply_voltage())
    except FigureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
