import math
import sys
from pathlib import Path

CYCLES = 384
LARGEST_STEP = 0.25e-3  # V of input between two decisions, the bisection's resolution
UNDECIDED = 1e-3  # V between the outputs at the sampling instant
RECORD = "offset_ramp.dat"


# the benches' own figure code, beside this folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import post  # noqa: E402

FigureError = post.FigureError


def read_cycles(path: Path):
    """Rows of (cycle, input, v(outp), v(outn)) in cycle order."""
    if not path.is_file():
        raise FigureError(f"no file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise FigureError(f"{path}:{number}: {len(words)} fields, expected 4")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise FigureError(f"{path}:{number}: a value is not finite")
        if row[0] != len(rows):
            raise FigureError(f"{path}:{number}: cycle {words[0]} where cycle {len(rows)} was due")
        rows.append(row)
    if len(rows) != CYCLES:
        raise FigureError(f"{path} holds {len(rows)} cycles, expected {CYCLES}")
    return rows


def decisions(rows):
    """True for each cycle where OUTN fell, so that the input read as above the trip point."""
    high = []
    for cycle, _, outp, outn in rows:
        if abs(outp - outn) < UNDECIDED:
            raise FigureError(f"cycle {int(cycle)}: no decision (v(outp) {outp:g} V, v(outn) {outn:g} V)")
        high.append(outn < outp)
    return high


def trip_point(rows):
    """Input in V midway between the last cycle that read low and the first that read high."""
    inputs = [row[1] for row in rows]
    for cycle, (before, after) in enumerate(zip(inputs, inputs[1:]), start=1):
        if not 0 < after - before <= LARGEST_STEP:
            raise FigureError(f"cycle {cycle}: the input moved by {(after - before) * 1e3:g} mV, not by more "
                              f"than 0 and at most {LARGEST_STEP * 1e3:g} mV")

    high = decisions(rows)
    switches = [cycle for cycle in range(1, len(high)) if high[cycle] != high[cycle - 1]]
    if not switches:
        reading = "high" if high[0] else "low"
        raise FigureError(f"every cycle read {reading}, so the trip point lies outside the ramp from "
                          f"{inputs[0] * 1e3:g} to {inputs[-1] * 1e3:g} mV")
    if len(switches) > 1:
        raise FigureError(f"the decisions switch {len(switches)} times between {inputs[switches[0] - 1] * 1e3:g} "
                          f"and {inputs[switches[-1]] * 1e3:g} mV, so the boundary is noisy")
    cycle = switches[0]
    if not high[cycle]:
        raise FigureError(f"the decisions switch from high to low at cycle {cycle}, "
                          f"{inputs[cycle] * 1e3:g} mV, while the input rises")
    return (inputs[cycle - 1] + inputs[cycle]) / 2


def main(argv):
    if len(argv) > 2:
        print("usage: ramp_post.py [RUN_DIR]", file=sys.stderr)
        return 1
    try:
        folder = post.run_folder(argv[1] if len(argv) == 2 else None)
        offset = trip_point(read_cycles(folder / RECORD))
    except FigureError as error:
        print(f"ramp_post.py: {error}", file=sys.stderr)
        return 1
    print(f"ramp_offset_mv = {offset * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
