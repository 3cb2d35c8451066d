import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402

FigureError = post.FigureError

STEPS = (0, 1, -1, 2, -2)  # input in units of the expected sigma, in the deck's order
PER_STEP = 80
DECISIONS = PER_STEP * len(STEPS)
UNDECIDED = 1e-3  # V between the outputs at the reading
MOST_UNDECIDED = 4
PRINTED = 1e-5  # ngspice's echo keeps six digits
MOST_ITERATIONS = 50
CONVERGED = 1e-9  # change of the fitted parameters, relative, at which the fit stops
KICKED = {"p": "kp", "q": "kq", "outp": "ko", "outn": "kn"}  # the referral run of each kicked node
REFERRAL_RUNS = ("zero", "gain") + tuple(KICKED.values())
LATCH_RUNS = 32
READ_GAIN = 100  # the split is read where the input's gain to it first reaches this
GRID = 5e-12
LINEAR_SPLIT = 0.2  # V of split at the reading, beyond which the latch is no longer linear
LEAST_SPREAD = 1e-6  # V of spread in the split, under which the noise sources count as off
NODES = ("p", "q", "outp", "outn")
HOLDERS = ("vhp", "vhq", "vho", "vhn")
BOLTZMANN = 1.380649e-23
SETUP = ("frequency", "density", "low_frequency", "low_density", "gm", "drain", "t_int", "amplitude", "sigma",
         "gain", "charge", "edge", "end")
POSITIVE = ("frequency", "density", "low_frequency", "low_density", "gm", "t_int", "amplitude", "sigma", "gain",
            "charge", "edge", "end")


# reading

def read_rows(path: Path, fields: int):
    """Rows of numbers, skipping blank lines and those that start with '*'."""
    if not path.is_file():
        raise FigureError(f"no file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != fields:
            raise FigureError(f"{path}:{number}: {len(words)} fields, expected {fields}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise FigureError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    return rows


def read_setup(path: Path):
    """Lines 'name value' of the deck's small-signal results and settings."""
    return post.read_named_values(path, SETUP, POSITIVE)


def read_capacitances(path: Path):
    """Rows 'holder c_p c_q c_outp c_outn': the charge per volt on each node with 1 V on the holder's node."""
    matrix = post.read_keyed_rows(path, HOLDERS, len(NODES), noun="holder", comments=True, fold=str.lower)
    rows = [matrix[holder] for holder in HOLDERS]
    for i, node in enumerate(NODES):
        if not rows[i][i] > 0:
            raise FigureError(f"{path}: the capacitance of {node} is {rows[i][i]:g} F, not positive")
    # MOS capacitances are not reciprocal, and a quadratic form sees only the symmetric part
    return [[(rows[i][j] + rows[j][i]) / 2 for j in range(len(NODES))] for i in range(len(NODES))]


def temperature():
    celsius, text = post.environment_number("SIGNOFF_TEMP")
    if not celsius > -273.15:
        raise FigureError(f"SIGNOFF_TEMP {text!r} lies below absolute zero")
    return celsius + 273.15


# decisions of the pair's noise

def tally(decisions, counts, sigma):
    """Inputs, decisions and high decisions of each step, checked against the rows the deck wrote.

    Decisions are (decision, step, input, v(outp), v(outn)); a decision is high where OUTN lies below OUTP.
    Counts are (step, input, decisions, high).
    """
    if len(counts) != len(STEPS):
        raise FigureError(f"the counts hold {len(counts)} steps, expected {len(STEPS)}")
    for index, (step, value, number, high) in enumerate(counts):
        if step != index:
            raise FigureError(f"counts: step {step:g} where step {index} was due")
        if number == 0:
            raise FigureError(f"counts: step {index} holds no decisions")
        if number != PER_STEP:
            raise FigureError(f"counts: step {index} holds {number:g} decisions, expected {PER_STEP}")
        if high != int(high) or not 0 <= high <= number:
            raise FigureError(f"counts: step {index} has {high:g} high decisions of {number:g}")
        if abs(value - STEPS[index] * sigma) > PRINTED * sigma:
            raise FigureError(f"counts: step {index} is at {value:g} V, not {STEPS[index]} sigma")

    if len(decisions) != DECISIONS:
        raise FigureError(f"the decisions hold {len(decisions)} rows, expected {DECISIONS}")
    highs = [0] * len(STEPS)
    undecided = 0
    for index, (decision, step, value, outp, outn) in enumerate(decisions):
        if decision != index:
            raise FigureError(f"decision {decision:g} where decision {index} was due")
        if step != index % len(STEPS):
            raise FigureError(f"decision {index} was taken at step {step:g}, not {index % len(STEPS)}")
        if abs(value - STEPS[index % len(STEPS)] * sigma) > PRINTED * sigma:
            raise FigureError(f"decision {index} is at {value:g} V, not {STEPS[index % len(STEPS)]} sigma")
        if abs(outp - outn) < UNDECIDED:
            undecided += 1
        if outn < outp:
            highs[index % len(STEPS)] += 1
    if undecided > MOST_UNDECIDED:
        raise FigureError(f"{undecided} decisions have outputs under {UNDECIDED * 1e3:g} mV apart, "
                          f"more than {MOST_UNDECIDED}")
    for index, (_, _, _, high) in enumerate(counts):
        if highs[index] != high:
            raise FigureError(f"step {index}: the counts give {high:g} high decisions, the decisions {highs[index]}")
    if sum(highs) == 0 or sum(highs) == DECISIONS:
        reading = "high" if sum(highs) else "low"
        raise FigureError(f"every decision read {reading}, at every step")
    inputs = [STEPS[index] * sigma for index in range(len(STEPS))]
    return inputs, [PER_STEP] * len(STEPS), highs, undecided


def normal(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def density(z):
    return math.exp(-z * z / 2) / math.sqrt(2 * math.pi)


def probit(inputs, numbers, highs):
    """Maximum-likelihood fit of P(high) = Phi((x - mu) / sigma) to the decisions at each input.

    Returns mu, sigma, the standard error of sigma and the iterations. Decisions that separate
    perfectly drive sigma to zero, and the fit then stops without converging.
    """
    scale = max(abs(x) for x in inputs)
    if not scale > 0:
        raise FigureError("every step is at zero input")
    xs = [x / scale for x in inputs]
    a, b = 0.0, 1.0

    def information(a, b):
        terms = [[0.0, 0.0], [0.0, 0.0]]
        score = [0.0, 0.0]
        for x, n, h in zip(xs, numbers, highs):
            z = a + b * x
            p = min(max(normal(z), 1e-300), 1 - 1e-16)
            d = density(z)
            weight = n * d * d / (p * (1 - p))
            residual = (h - n * p) * d / (p * (1 - p))
            for i, u in enumerate((1.0, x)):
                score[i] += residual * u
                for j, v in enumerate((1.0, x)):
                    terms[i][j] += weight * u * v
        return terms, score

    for iteration in range(1, MOST_ITERATIONS + 1):
        terms, score = information(a, b)
        determinant = terms[0][0] * terms[1][1] - terms[0][1] * terms[1][0]
        if not determinant > 0 or not math.isfinite(determinant):
            raise FigureError(f"the fit lost its information at iteration {iteration} (slope {b:g} per {scale:g} V)")
        da = (terms[1][1] * score[0] - terms[0][1] * score[1]) / determinant
        db = (terms[0][0] * score[1] - terms[1][0] * score[0]) / determinant
        a, b = a + da, b + db
        if abs(da) < CONVERGED * max(1.0, abs(a)) and abs(db) < CONVERGED * max(1.0, abs(b)):
            break
    else:
        raise FigureError(f"the fit did not converge in {MOST_ITERATIONS} iterations (slope {b:g} per {scale:g} V)")
    if not b > 0:
        raise FigureError(f"the fitted slope {b:g} per {scale:g} V is not positive, so the decisions go the wrong way")

    terms, _ = information(a, b)
    determinant = terms[0][0] * terms[1][1] - terms[0][1] * terms[1][0]
    if not determinant > 0:
        raise FigureError("the fit has no information at its optimum")
    b_error = math.sqrt(terms[0][0] / determinant)
    sigma = scale / b
    return -a * scale / b, sigma, sigma * b_error / b, iteration


# latch and reset shares

def read_splits(path: Path, names, end):
    """Rows 'run v0 v1 ...': the split v(outp) - v(outn) of each named run on the 5 ps grid from 0 to end."""
    points = math.floor(end / GRID + 1e-6) + 1
    return post.read_keyed_rows(path, names, points, noun="run", prefix="run ", comments=True)


def grid_index(at):
    index = round(at / GRID)
    if abs(index * GRID - at) > 1e-3 * GRID:
        raise FigureError(f"{at:.4g} s is off the {GRID * 1e12:g} ps grid")
    return index


def referral(rows, setup):
    """The phase after the clock edge at which the split is read, its grid index, the input's gain there,
    the zero-input split and the split per coulomb kicked into each node."""
    start = grid_index(setup["edge"])
    zero, stepped = rows["zero"], rows["gain"]
    if start >= len(zero):
        raise FigureError(f"the runs end before the clock edge at {setup['edge']:.4g} s")
    for index in range(start, len(zero)):
        gain = (stepped[index] - zero[index]) / setup["gain"]
        if gain >= READ_GAIN:
            break
    else:
        raise FigureError(f"the input's gain to the split did not reach {READ_GAIN} before the end of the run "
                          f"({gain:g} at {(index - start) * GRID * 1e12:.0f} ps)")
    phase = (index - start) * GRID
    for run in REFERRAL_RUNS:
        value = rows[run][index]
        if abs(value) > LINEAR_SPLIT:
            raise FigureError(f"referral run {run} split {value * 1e3:g} mV at {phase * 1e12:.0f} ps, "
                              f"past the {LINEAR_SPLIT * 1e3:g} mV of the linear range")
    kicks = {node: (rows[run][index] - zero[index]) / setup["charge"] for node, run in KICKED.items()}
    return phase, index, gain, zero[index], kicks


def latch_share(rows, index, phase, gain):
    """Input-referred sigma of the latch noise from the spread of the split at the reading, and its
    standard error."""
    values = []
    for run in range(LATCH_RUNS):
        value = rows[str(run)][index]
        if abs(value) > LINEAR_SPLIT:
            raise FigureError(f"latch run {run} split {value * 1e3:g} mV at {phase * 1e12:.0f} ps, "
                              f"past the {LINEAR_SPLIT * 1e3:g} mV of the linear range")
        values.append(value)
    mean = sum(values) / len(values)
    freedom = len(values) - 1
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / freedom)
    if deviation < LEAST_SPREAD:
        raise FigureError(f"the latch noise spread the split by {deviation * 1e6:.3g} uV, under "
                          f"{LEAST_SPREAD * 1e6:g} uV, so it was not applied")
    sigma = deviation / gain
    return sigma, sigma / math.sqrt(2 * freedom), mean


def reset_share(capacitances, kicks, gain, kelvin):
    """Input-referred sigma of the kT/C that the reset switches leave on P, Q, OUTP and OUTN."""
    h = [kicks[node] for node in NODES]
    form = sum(h[i] * capacitances[i][j] * h[j] for i in range(len(NODES)) for j in range(len(NODES)))
    if not form > 0:
        raise FigureError(f"the kicks and capacitances give a variance of {form:g}, not positive")
    return math.sqrt(BOLTZMANN * kelvin * form) / gain


def combine(shares):
    """Root sum of squares of (sigma, error) pairs, with the error propagated."""
    total = math.sqrt(sum(sigma * sigma for sigma, _ in shares))
    error = math.sqrt(sum((sigma * error) ** 2 for sigma, error in shares)) / total
    return total, error


# figures of a run folder

def figures(folder: Path, vdd, kelvin):
    setup = read_setup(folder / "noise_density.dat")
    decisions = read_rows(folder / "noise_decisions.dat", 5)
    counts = read_rows(folder / "noise_counts.dat", 4)
    inputs, numbers, highs, undecided = tally(decisions, counts, setup["sigma"])
    mu, pair, pair_error, iterations = probit(inputs, numbers, highs)

    referrals = read_splits(folder / "noise_referral.dat", REFERRAL_RUNS, setup["end"])
    phase, index, gain, base, kicks = referral(referrals, setup)
    latches = read_splits(folder / "noise_latch_splits.dat", [str(run) for run in range(LATCH_RUNS)], setup["end"])
    latch, latch_error, latch_mean = latch_share(latches, index, phase, gain)
    capacitances = read_capacitances(folder / "noise_caps.dat")
    reset = reset_share(capacitances, kicks, gain, kelvin)

    total, error = combine([(pair, pair_error), (latch, latch_error), (reset, 0.0)])
    log = [
        f"pair density {setup['density']:.4g} V^2/Hz at {setup['frequency']:g} Hz and "
        f"{setup['low_density']:.4g} V^2/Hz at {setup['low_frequency']:g} Hz, gm {setup['gm'] * 1e6:.1f} uS, "
        f"drains at {setup['drain']:.3f} V",
        f"integration {setup['t_int'] * 1e12:.1f} ps, expected sigma {setup['sigma'] * 1e3:.4f} mV, "
        f"trnoise amplitude {setup['amplitude'] * 1e3:.4f} mV",
        "high decisions " + ", ".join(f"{h} of {n} at {x * 1e3:+.4f} mV" for x, n, h in zip(inputs, numbers, highs)),
        f"fit: mu {mu * 1e3:+.4f} mV, sigma {pair * 1e3:.4f} mV +- {pair_error * 1e3:.4f} mV, {iterations} iterations, "
        f"{undecided} decisions under {UNDECIDED * 1e3:g} mV apart",
        f"read {phase * 1e12:.0f} ps after the clock edge, input gain {gain:.1f}, "
        f"zero-input split {base * 1e3:.4f} mV",
        "kicks " + ", ".join(f"{node} {kicks[node] * 1e-15:.4g} mV/fC" for node in NODES),
        "capacitances " + ", ".join(f"{node} {capacitances[i][i] * 1e15:.3f} fF" for i, node in enumerate(NODES)),
        f"latch run: mean split {latch_mean * 1e3:+.3f} mV at the reading, sigma {latch * 1e3:.4f} mV",
    ]
    return log, {
        "sigma_mv": total * 1e3,
        "sigma_error_mv": error * 1e3,
        "pair_mv": pair * 1e3,
        "pair_error_mv": pair_error * 1e3,
        "latch_mv": latch * 1e3,
        "latch_error_mv": latch_error * 1e3,
        "reset_mv": reset * 1e3,
    }


def main(argv):
    if len(argv) > 2:
        print("usage: noise_post.py [RUN_DIR], RUN_DIR by default $SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        folder = post.run_folder(argv[1] if len(argv) == 2 else None)
        log, results = figures(folder, post.supply_voltage(), temperature())
    except FigureError as error:
        print(f"noise_post.py: {error}", file=sys.stderr)
        return 1
    for line in log:
        print(line, file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
