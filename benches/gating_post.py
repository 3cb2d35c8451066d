import sys
from pathlib import Path

# the benches' own figure code, beside this file
sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402

FigureError = post.FigureError

SEARCH_STEPS = 12  # both ends of the range, then ten halvings
EDGES = 60
FIELDS = 8
WINDOW = 0.010  # V either side of vref at the sampling instant
LONGER = 100e-12  # s added to the aperture in the cases deck's second judging
FIRING_CASE = 20e-12  # s from the gate edge to the firing
UNDECIDED = post.UNDECIDED

# match recorded times within 0.05 ps, because ngspice prints six digits (0.01 ps near 2 ns)
TIMING = 0.05e-12

LEFT_OUT, RIGHT, WRONG = "left out", "right", "wrong"


def reference_level():
    vref, text = post.environment_number("SIGNOFF_VREF")
    if not 0 < vref < 10:
        raise FigureError(f"SIGNOFF_VREF {text!r} is not a reference level")
    return vref


# aperture

def aperture(rows):
    """Time from the gate edge to the node's fall through vref at the latest firing whose fall still
    turns the decision low, in s.

    Rows are (step, lag, edge, fired, cross, v(outp), v(outn), follows), where the SPAD fired lag after
    the edge and the node crossed vref at cross. Steps 0 and 1 try the ends of the range, where the
    decision must follow the fall and where it must not, and later steps halve the range.
    """
    for row in rows:
        step = int(row[0])
        if abs(row[3] - row[2] - row[1]) > TIMING:
            raise FigureError(f"aperture step {step}: the SPAD fired {(row[3] - row[2]) * 1e12:g} ps after "
                              f"the edge, not {row[1] * 1e12:g} ps")
        if (row[5] < row[6]) != (row[7] == 1.0):
            raise FigureError(f"aperture step {step}: the flag disagrees with v(outp) and v(outn)")
    if rows[0][7] != 1.0:
        raise FigureError(f"aperture: the search did not bracket, because a firing {rows[0][1] * 1e12:g} ps "
                          f"after the edge did not turn the decision low")
    if rows[1][7] != 0.0:
        raise FigureError(f"aperture: the search did not bracket, because a firing {rows[1][1] * 1e12:g} ps "
                          f"after the edge still turned the decision low")

    low, high = rows[0], rows[1]
    tolerance = post.PRINTED * (high[1] - low[1])
    for row in rows[2:]:
        middle = (low[1] + high[1]) / 2
        if abs(row[1] - middle) > tolerance:
            raise FigureError(f"aperture step {int(row[0])} tried {row[1]:g} s, not the midpoint {middle:g} s")
        if row[7] == 1.0:
            low = row
        else:
            high = row
    return ((low[4] - low[2]) + (high[4] - high[2])) / 2


# judging

def judge(rows, aperture, vref):
    """Verdict of each gate edge.

    Rows are (step, edge, fired, sample, level, v(outp), v(outn), high), where level is the node at
    the sampling instant sample and high means that OUTN fell.
    """
    verdicts = []
    for row in rows:
        step, edge, sample, level, outp, outn, high = int(row[0]), row[1], row[3], row[4], row[5], row[6], row[7]
        if abs(sample - edge - aperture) > TIMING:
            raise FigureError(f"edge {step} was sampled {(sample - edge) * 1e12:g} ps after it, not "
                              f"{aperture * 1e12:g} ps")
        undecided = abs(outp - outn) < UNDECIDED
        if not undecided and (outn < outp) != (high == 1.0):
            raise FigureError(f"edge {step}: the flag disagrees with v(outp) and v(outn)")
        # round the distance to 1 nV before the test, because 0.71 - 0.7 is 10.000000000000009 mV
        # in floating point and an edge exactly 10 mV from vref must be left out
        if round(abs(level - vref), 9) <= WINDOW:
            verdicts.append(LEFT_OUT)
        elif undecided or (high == 1.0) != (level > vref):
            verdicts.append(WRONG)
        else:
            verdicts.append(RIGHT)
    if verdicts.count(LEFT_OUT) == len(verdicts):
        raise FigureError(f"no edge was judged: all {len(verdicts)} were within {WINDOW * 1e3:g} mV of vref")
    return verdicts


def counts(verdicts):
    return {
        "judged": len(verdicts) - verdicts.count(LEFT_OUT),
        "left_out": verdicts.count(LEFT_OUT),
        "gate_errors": verdicts.count(WRONG),
    }


def unresolved(rows, verdicts, vdd):
    """Judged edges whose outputs were not on either side of half supply at the read instant."""
    count = 0
    for row, verdict in zip(rows, verdicts):
        low, high = (row[6], row[5]) if row[7] == 1.0 else (row[5], row[6])
        if verdict != LEFT_OUT and not low < vdd / 2 < high:
            count += 1
    return count


def firing_case(rows, verdicts):
    """Level and verdict of the edge that the SPAD fired exactly FIRING_CASE after."""
    found = [i for i, row in enumerate(rows) if abs(row[2] - row[1] - FIRING_CASE) <= TIMING]
    if len(found) != 1:
        raise FigureError(f"{len(found)} edges fired {FIRING_CASE * 1e12:g} ps after the edge, expected 1")
    index = found[0]
    if verdicts[index] == LEFT_OUT:
        raise FigureError(f"the edge that fired {FIRING_CASE * 1e12:g} ps after the edge was left out at "
                          f"{rows[index][4]:g} V")
    return rows[index][4], verdicts[index]


def same_sweep(rows, longer_rows):
    for row, other in zip(rows, longer_rows):
        if row[:3] != other[:3] or row[5:] != other[5:]:
            raise FigureError(f"edge {int(row[0])} differs between the two judgings of the sweep")


# figures of a run folder

def gating_figures(folder: Path, vref, vdd):
    searched = aperture(post.read_records(folder / "gating_aperture.dat", FIELDS, SEARCH_STEPS))
    rows = post.read_records(folder / "gating_edges.dat", FIELDS, EDGES)
    verdicts = judge(rows, searched, vref)
    return {"aperture_ps": searched * 1e12} | counts(verdicts) | {"unresolved": unresolved(rows, verdicts, vdd)}


def cases_figures(folder: Path, vref, vdd):
    searched = aperture(post.read_records(folder / "gating_aperture.dat", FIELDS, SEARCH_STEPS))
    rows = post.read_records(folder / "gating_edges.dat", FIELDS, EDGES)
    longer_rows = post.read_records(folder / "gating_edges_long.dat", FIELDS, EDGES)
    same_sweep(rows, longer_rows)

    verdicts = judge(rows, searched, vref)
    longer = counts(judge(longer_rows, searched + LONGER, vref))
    level, verdict = firing_case(rows, verdicts)
    figures = {"aperture_ps": searched * 1e12} | counts(verdicts)
    if longer["left_out"] > figures["left_out"]:
        raise FigureError(f"the aperture {LONGER * 1e12:g} ps longer left out {longer['left_out']} edges, "
                          f"more than the {figures['left_out']} of the measured one")

    figures |= {name + "_long": value for name, value in longer.items()}
    figures["fire_20ps_level_v"] = level
    figures["fire_20ps_errors"] = int(verdict == WRONG)
    return figures


MODES = {"gating": gating_figures, "cases": cases_figures}


def main(argv):
    arguments = argv[1:]
    mode = "gating"
    if arguments and arguments[0] in MODES:
        mode = arguments.pop(0)
    if len(arguments) > 1:
        print("usage: gating_post.py [cases] [RUN_DIR]", file=sys.stderr)
        return 1
    try:
        folder = post.run_folder(arguments[0] if arguments else None)
        figures = MODES[mode](folder, reference_level(), post.supply_voltage())
    except FigureError as error:
        print(f"gating_post.py {mode}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
