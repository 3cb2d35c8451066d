"""Figures of benches/sizing/decision_rise.sp, for a comparator whose outputs are low in reset and rise.

Usage: python3 benches/sizing/decision_rise_post.py [RUN_DIR]

RUN_DIR defaults to $SIGNOFF_DIR, and the supply to $SIGNOFF_VDD. A missing, short or garbled wave file,
a clock that does not rise and fall five times, a decision that goes the wrong way and one that is not
made stop the script with status 1 before any figure is printed.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import post  # noqa: E402
from post import (FigureError, crossings, energy_shares, read_waves, run_folder, sample,  # noqa: E402
                  supply_voltage)

CYCLES = 5  # four from the operating point, then one after the clock has idled low
SETTLED = 0.9  # of the supply, the mirror of 0.12 V for an output that falls


def clock_edges(times, clock, vdd):
    rising, falling = post.clock_edges(times, clock, vdd, CYCLES)
    if any(not rise < fall for rise, fall in zip(rising, falling)):
        raise FigureError("the clock fell before it rose in one of its cycles")
    return rising, falling


def decisions(times, clock, outp, outn, vdd):
    """Delay and settled time of each cycle, from the clock's rise through half supply.

    Both outputs must be below half supply as the clock rises. INP is above INN in the first, third
    and fifth cycles, so OUTP must rise there and OUTN in the others, and the other output must stay
    below half supply until the clock falls. The delay ends
    where the rising output crosses half supply, and the settled time where it passes SETTLED of
    the supply. A cycle that has not settled when the clock falls is given the time to that fall,
    a lower bound, and is listed in the third element of the answer.
    """
    rising, falling = clock_edges(times, clock, vdd)
    delays, settled, unsettled = [], [], []
    for cycle, (start, stop) in enumerate(zip(rising, falling)):
        high, low = (outp, outn) if cycle % 2 == 0 else (outn, outp)
        names = ("OUTP", "OUTN") if cycle % 2 == 0 else ("OUTN", "OUTP")
        for name, values in zip(names, (high, low)):
            if sample(times, values, start) >= vdd / 2:
                raise FigureError(f"cycle {cycle + 1}: {name} was not reset below half supply as the clock rose")
        rises = [t for t in crossings(times, high, vdd / 2, rising=True) if start < t < stop]
        wrong = [t for t in crossings(times, low, vdd / 2, rising=True) if start < t < stop]
        if wrong:
            raise FigureError(f"cycle {cycle + 1}: {names[1]} rose where {names[0]} had to")
        if not rises:
            raise FigureError(f"cycle {cycle + 1}: {names[0]} did not rise before the clock fell")
        delays.append(rises[0] - start)
        done = [t for t in crossings(times, high, SETTLED * vdd, rising=True) if rises[0] <= t < stop]
        if done:
            settled.append(done[0] - start)
        else:
            settled.append(stop - start)
            unsettled.append(cycle + 1)
    return delays, settled, unsettled


def figures(folder: Path, vdd):
    times, (clock, outp, outn, supply, clock_current) = read_waves(folder / "decision_wave.dat", 5)
    delays, settled, unsettled = decisions(times, clock, outp, outn, vdd)
    from_supply, from_clock = energy_shares(times, clock, supply, clock_current, vdd)
    found = {"delay_ps": max(delays) * 1e12, "settled_ps": max(settled) * 1e12,
             "energy_fj": (from_supply + from_clock) * 1e15, "energy_vdd_fj": from_supply * 1e15,
             "energy_clk_fj": from_clock * 1e15}
    for cycle, (delay, settle) in enumerate(zip(delays, settled), start=1):
        found[f"delay_{cycle}_ps"] = delay * 1e12
        found[f"settled_{cycle}_ps"] = settle * 1e12
    return found, unsettled


def main(argv):
    if len(argv) > 2:
        print("usage: decision_rise_post.py [RUN_DIR]", file=sys.stderr)
        return 1
    try:
        folder = run_folder(argv[1] if len(argv) == 2 else None)
        found, unsettled = figures(folder, supply_voltage())
    except FigureError as error:
        print(f"decision_rise_post.py: {error}", file=sys.stderr)
        return 1
    for cycle in unsettled:
        print(f"decision_rise_post.py: cycle {cycle} had not settled above {SETTLED:g} of the supply when the "
              f"clock fell, so its settled time is the time to that fall", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
