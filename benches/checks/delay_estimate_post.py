import math
import sys
from pathlib import Path


# the benches' own figure code, beside this folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import post  # noqa: E402

FigureError = post.FigureError

NODES = ("p", "q", "outp", "outn")
WAVES = ("clk", "outp", "outn", "p", "q", "pair_a", "pair_b", "vth_a", "vth_b",
         "gm_n_a", "gm_n_b", "gm_p_a", "gm_p_b")
LATCH = ("gm_n_a", "gm_n_b", "gm_p_a", "gm_p_b")

# INP is above INN in even cycles, so side A (P, OUTN) decides, and below it in odd ones
SIDES = (
    {"pair": "pair_a", "source": "p", "threshold": "vth_a", "gate": "outp", "output": "outn"},
    {"pair": "pair_b", "source": "q", "threshold": "vth_b", "gate": "outn", "output": "outp"},
)


# reading

def read_capacitances(path: Path):
    """Rows 'node capacitance', in F, one for each of P, Q, OUTP and OUTN."""
    capacitances = {node: values[0] for node, values in post.read_keyed_rows(path, NODES, noun="node").items()}
    for node, value in capacitances.items():
        if not value > 0:
            raise FigureError(f"{path}: {node} has a capacitance of {value:g} F")
    return capacitances


def read_transient(path: Path):
    times, series = post.read_waves(path, len(WAVES))
    return times, dict(zip(WAVES, series))


# estimate

def cycle_estimate(times, waves, start, stop, side, capacitances, vdd):
    """Hand estimate of one decision, from the clock's rise at start until the falling output
    reaches half supply, with every time in s from start."""
    inside = [i for i, t in enumerate(times) if start <= t <= stop]
    if len(inside) < 2:
        raise FigureError(f"{len(inside)} time points while the clock is high")
    source, output = waves[side["source"]], waves[side["output"]]

    # integration
    peak = max(inside, key=lambda i: source[i])
    after = [i for i in inside if i >= peak]
    overdrive = [waves[side["gate"]][i] - source[i] - waves[side["threshold"]][i] for i in after]
    turns_on = post.crossings([times[i] for i in after], overdrive, 0.0, rising=True)
    if not turns_on:
        raise FigureError(f"the latch device on {side['source'].upper()} never reached its threshold")
    on = turns_on[0]
    current = post.sample(times, waves[side["pair"]], on)
    if not current > 0:
        raise FigureError(f"the pair current on {side['source'].upper()} is {current:g} A")
    c_source, c_output = capacitances[side["source"]], capacitances[side["output"]]
    t_int = times[peak] - start + c_source * (source[peak] - post.sample(times, source, on)) / current

    # regeneration
    # The latch starts from the difference between P and Q. Its gm is read where the outputs are closest,
    # which is after the clock's kick has pushed them apart the wrong way.
    dv0 = abs(post.sample(times, waves["p"], on) - post.sample(times, waves["q"], on))
    swing = post.sample(times, output, on) - vdd / 2
    if not 0 < dv0 < swing:
        raise FigureError(f"P and Q differ by {dv0 * 1e3:g} mV against a swing of {swing * 1e3:g} mV")
    closest = min((i for i in after if times[i] >= on), key=lambda i: abs(waves["outp"][i] - waves["outn"][i]))
    gm = sum(waves[name][closest] for name in LATCH) / 2
    if not gm > 0:
        raise FigureError(f"the latch gm per side is {gm:g} S")
    tau = c_output / gm
    t_reg = tau * math.log(swing / dv0)

    # output slew
    # Until the outputs part, the source node follows the falling output and takes its share of the pair current.
    fall = current * t_reg / (c_source + c_output)
    if fall >= swing:
        t_out = (c_source + c_output) * swing / current
    else:
        t_out = t_reg + c_output * (swing - fall) / current

    return {
        "estimate": t_int + t_out, "two_term": t_int + t_reg, "t_int": t_int, "latch_on": on - start,
        "tau": tau, "t_reg": t_reg, "t_out": t_out, "dv0": dv0, "swing": swing, "current": current,
        "gm": gm, "c_source": c_source, "c_output": c_output,
    }


def estimates(times, waves, capacitances, vdd):
    rising, falling = post.clock_edges(times, waves["clk"], vdd)
    found = []
    for cycle, (start, stop) in enumerate(zip(rising, falling)):
        try:
            found.append(cycle_estimate(times, waves, start, stop, SIDES[cycle % 2], capacitances, vdd))
        except FigureError as error:
            raise FigureError(f"cycle {cycle}: {error}") from None
    return found


def worst(found):
    return max(found, key=lambda quantities: quantities["estimate"])


def figures(folder: Path, vdd):
    capacitances = read_capacitances(folder / "delay_estimate_caps.dat")
    times, waves = read_transient(folder / "delay_estimate_wave.dat")
    found = estimates(times, waves, capacitances, vdd)
    chosen = worst(found)
    return found, {
        "delay_estimate_ps": chosen["estimate"] * 1e12,
        "two_term_ps": chosen["two_term"] * 1e12,
        "t_int_ps": chosen["t_int"] * 1e12,
        "latch_on_ps": chosen["latch_on"] * 1e12,
        "tau_ps": chosen["tau"] * 1e12,
        "t_reg_ps": chosen["t_reg"] * 1e12,
        "t_out_ps": chosen["t_out"] * 1e12,
        "dv0_mv": chosen["dv0"] * 1e3,
        "swing_mv": chosen["swing"] * 1e3,
        "i_pair_ua": chosen["current"] * 1e6,
        "gm_latch_us": chosen["gm"] * 1e6,
        "c_source_ff": chosen["c_source"] * 1e15,
        "c_output_ff": chosen["c_output"] * 1e15,
    }


def main(argv):
    if len(argv) > 2:
        print("usage: delay_estimate_post.py [RUN_DIR], RUN_DIR by default $SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        found, results = figures(post.run_folder(argv[1] if len(argv) == 2 else None), post.supply_voltage())
    except FigureError as error:
        print(f"delay_estimate_post.py: {error}", file=sys.stderr)
        return 1
    for cycle, quantities in enumerate(found):
        print(f"cycle {cycle}: estimate {quantities['estimate'] * 1e12:.1f} ps, t_int {quantities['t_int'] * 1e12:.1f} ps "
              f"(latch on at {quantities['latch_on'] * 1e12:.1f} ps), tau {quantities['tau'] * 1e12:.1f} ps, "
              f"t_reg {quantities['t_reg'] * 1e12:.1f} ps, t_out {quantities['t_out'] * 1e12:.1f} ps", file=sys.stderr)
    for figure, value in results.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
