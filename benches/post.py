"""Figures of the comparator benches, read from the files that each deck writes in its run folder.

Usage: python3 benches/post.py decision|offset|standby [RUN_DIR]

RUN_DIR defaults to $SIGNOFF_DIR, and the supply to $SIGNOFF_VDD. A file that is missing, short or
garbled, a decision that goes the wrong way and a search that does not replay exactly all stop the
script with status 1 before any figure is printed. A decision whose falling output is not yet settled
when the clock falls is named on stderr, and settled_ps then reads as a lower bound.
"""

import math
import os
import sys
from pathlib import Path

CYCLES = 4  # gate cycles from the operating point, the input changing sign in each
DECISION_CYCLES = CYCLES + 1  # the decision run adds one after the clock has idled low
MUST_FALL = ("OUTN", "OUTP", "OUTN", "OUTP", "OUTP")  # in each cycle of the decision run
SETTLED = 0.1  # part of the supply under which the falling output counts as settled
APERTURE_STEPS = 10  # both ends of the range, then eight halvings
OFFSET_STEPS = 9
OFFSET_RANGE = 0.064  # V, either side of zero
OFFSET_HISTORIES = ("fired1", "fired2", "fired4", "armed4", "same", "other")  # run without mismatch only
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

def clock_edges(times, clock, vdd, cycles=CYCLES):
    rising = crossings(times, clock, vdd / 2, rising=True)
    falling = crossings(times, clock, vdd / 2, rising=False)
    if len(rising) != cycles or len(falling) != cycles:
        raise FigureError(f"the clock rose {len(rising)} and fell {len(falling)} times, expected {cycles} each")
    return rising, falling


def energy_edges(times, clock, vdd):
    """Clock edges of a run of four cycles or of the decision run's five, whose 2nd and 3rd cycles
    the energy counts alike."""
    count = len(crossings(times, clock, vdd / 2, rising=True))
    return clock_edges(times, clock, vdd, DECISION_CYCLES if count == DECISION_CYCLES else CYCLES)


def decision_delays(times, clock, outp, outn, vdd):
    """Delay of each cycle from the clock's rise to the output that must fall, through half supply.

    The run has four cycles from the operating point and a fifth after the clock has idled low.
    The input is above INN in cycles 0 and 2, so OUTN must fall, and below it in cycles 1, 3 and 4,
    so OUTP must fall; the other output must stay above half supply until the clock falls.
    """
    rising, falling = clock_edges(times, clock, vdd, DECISION_CYCLES)
    outputs = {"OUTP": outp, "OUTN": outn}
    delays = []
    for cycle, (start, stop) in enumerate(zip(rising, falling)):
        names = (MUST_FALL[cycle], "OUTP" if MUST_FALL[cycle] == "OUTN" else "OUTN")
        low, high = outputs[names[0]], outputs[names[1]]
        falls = [t for t in crossings(times, low, vdd / 2, rising=False) if start < t < stop]
        wrong = [t for t in crossings(times, high, vdd / 2, rising=False) if start < t < stop]
        if wrong:
            raise FigureError(f"cycle {cycle}: {names[1]} fell where {names[0]} had to")
        if not falls:
            raise FigureError(f"cycle {cycle}: {names[0]} did not fall before the clock fell")
        delays.append(falls[0] - start)
    return delays


def settled_times(times, clock, outp, outn, vdd):
    """Time of each cycle from the clock's rise through half supply until the output that must fall
    stays under a tenth of the supply, and the cycles in which it was not yet under it when the clock
    fell through half supply. Such a cycle reads as the time from the rise to that fall, a lower bound.
    """
    rising, falling = clock_edges(times, clock, vdd, DECISION_CYCLES)
    level = SETTLED * vdd
    settled, unsettled = [], []
    for cycle, (start, stop) in enumerate(zip(rising, falling)):
        name = MUST_FALL[cycle]
        low = outn if name == "OUTN" else outp
        if not sample(times, low, stop) < level:
            settled.append(stop - start)
            unsettled.append(cycle)
            continue
        falls = [t for t in crossings(times, low, level, rising=False) if start < t < stop]
        if not falls:
            raise FigureError(f"cycle {cycle}: {name} was under {level:g} V throughout the cycle")
        settled.append(falls[-1] - start)
    return settled, unsettled


def energy_shares(times, clock, supply_current, clock_current, vdd):
    """Energy per decision from VDD and from CLK over two whole cycles, from the 2nd to the 4th
    rise of the clock. Only the charge that the clock delivers counts; what it takes back is not
    credited."""
    rising, _ = energy_edges(times, clock, vdd)
    start, stop = rising[1], rising[3]
    supply = integral(times, supply_current, start, stop)
    delivered = integral(times, positive_part(clock_current), start, stop)
    return vdd * supply / 2, vdd * delivered / 2


def decision_energy(times, clock, supply_current, clock_current, vdd):
    return sum(energy_shares(times, clock, supply_current, clock_current, vdd))


def clock_charge_both_signs(times, clock, clock_current, vdd):
    """The clock's charge over the same two cycles with both signs: a reading that must not be used."""
    rising, _ = energy_edges(times, clock, vdd)
    return integral(times, clock_current, rising[1], rising[3]) / 2


def clock_charge_between_crossings(times, clock, clock_current, vdd):
    """The clock's charge from its rise to its fall through half supply: a reading that must not be used."""
    rising, falling = energy_edges(times, clock, vdd)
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


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign; of equal magnitudes the first counts, so a
    history counts only where it reads larger than the search from the operating point."""
    if not offsets:
        raise FigureError("no offset to choose from")
    return max(offsets, key=abs)


def mismatch_switch(path: Path):
    """True where the deck wrote MC_MM_SWITCH as 1, False where 0; any other reading fails."""
    value = read_named_values(path, ("mismatch",))["mismatch"]
    if value not in (0.0, 1.0):
        raise FigureError(f"{path}: mismatch {value:g} is neither 0 nor 1")
    return value == 1.0


def search_offset(path: Path):
    rows = read_records(path, 5, OFFSET_STEPS)
    try:
        return offset(rows)
    except FigureError as error:
        raise FigureError(f"{path.name}: {error}") from None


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
    settled, unsettled = settled_times(times, clock, outp, outn, vdd)
    energy = decision_energy(times, clock, supply, clock_current, vdd)
    rows = read_records(folder / "decision_aperture.dat", 5, APERTURE_STEPS)
    figures = {"delay_ps": max(delays) * 1e12, "settled_ps": max(settled) * 1e12, "energy_fj": energy * 1e15,
               "aperture_ps": aperture(rows) * 1e12}
    for cycle in unsettled:
        print(f"post.py decision: cycle {cycle} did not settle: its falling output was not under "
              f"{SETTLED * vdd:g} V when the clock fell, so settled_ps is a lower bound", file=sys.stderr)
    return figures


def offset_figures(folder: Path, vdd):
    """With mismatch the search from the operating point alone; without, the worst of it and the
    searches after each history, and each of them under its own name."""
    searches = {"op": "offset_steps.dat"}
    with_mismatch = mismatch_switch(folder / "offset_mismatch.dat")
    if not with_mismatch:
        searches.update({name: f"offset_{name}.dat" for name in OFFSET_HISTORIES})
    offsets = {name: search_offset(folder / file) for name, file in searches.items()}
    if with_mismatch:
        return {"offset_mv": offsets["op"] * 1e3}
    figures = {"offset_mv": worst_offset(list(offsets.values())) * 1e3}
    figures.update({f"offset_{name}_mv": value * 1e3 for name, value in offsets.items()})
    return figures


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
