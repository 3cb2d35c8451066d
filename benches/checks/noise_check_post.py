import bisect
import math
import sys
from pathlib import Path

# the bench's own figure code, beside this folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import noise_post  # noqa: E402
import post  # noqa: E402

FigureError = post.FigureError

DRAWS = noise_post.DECISIONS
KICK_CYCLES = 66
KICK_BASES = (1, 3)
KICK_GAIN = 2
FIRST_KICK = 4  # the NMOS path in this cycle and every second after it, the PMOS path in the cycles between
GRID_POINTS = 31
RESET_CYCLES = 64  # after a warm-up cycle
SWITCHES = ("p", "q", "o", "n")
READ_BEFORE_FALL = 100e-12
STOP_LEVELS = (0.01, 0.02, 0.05, 0.1, 0.2)  # V of split at which a decision could be stopped


# reading

def read_values(path: Path, names):
    """Lines 'name value' holding exactly the names given, each a positive number."""
    return post.read_named_values(path, names, positive=names)


def fit(folder: Path, stem: str, sigma):
    """Probit fit of one set of decisions, written as STEM_decisions.dat and STEM_counts.dat."""
    decisions = noise_post.read_rows(folder / f"{stem}_decisions.dat", 5)
    counts = noise_post.read_rows(folder / f"{stem}_counts.dat", 4)
    inputs, numbers, highs, undecided = noise_post.tally(decisions, counts, sigma)
    mu, fitted, error, iterations = noise_post.probit(inputs, numbers, highs)
    return {"mu": mu, "sigma": fitted, "error": error, "iterations": iterations, "highs": highs,
            "inputs": inputs, "undecided": undecided}


def describe(name, result):
    steps = ", ".join(f"{h} at {x * 1e3:+.4f} mV" for x, h in zip(result["inputs"], result["highs"]))
    return (f"{name}: sigma {result['sigma'] * 1e3:.4f} mV +- {result['error'] * 1e3:.4f} mV, "
            f"mu {result['mu'] * 1e3:+.4f} mV, {result['iterations']} iterations; "
            f"high decisions of {noise_post.PER_STEP}: {steps}")


# waves of many cycles, in the shares check

def cycles(times, clock, vdd, expected):
    """Rising edges of the clock through half supply and the reading before each following fall."""
    rising = post.crossings(times, clock, vdd / 2, rising=True)
    falling = post.crossings(times, clock, vdd / 2, rising=False)
    if len(rising) != expected:
        raise FigureError(f"the clock rose {len(rising)} times, expected {expected}")
    readings = []
    for edge in rising:
        later = [t for t in falling if t > edge]
        readings.append(later[0] - READ_BEFORE_FALL if later else None)
    return rising, readings


def split(times, outp, outn, at):
    """v(outp) - v(outn) at a time, interpolated."""
    if not times[0] <= at <= times[-1]:
        raise FigureError(f"no data at {at:.4g} s (data from {times[0]:.4g} to {times[-1]:.4g} s)")
    i = max(1, bisect.bisect_left(times, at))
    share = (at - times[i - 1]) / (times[i] - times[i - 1])
    before = outp[i - 1] - outn[i - 1]
    return before + (outp[i] - outn[i] - before) * share


# known: a held Gaussian of known sigma

def drawn_spread(rows):
    """Mean and standard deviation of the values drawn, one a decision."""
    if len(rows) != DRAWS:
        raise FigureError(f"the draws hold {len(rows)} rows, expected {DRAWS}")
    for index, (decision, _) in enumerate(rows):
        if decision != index:
            raise FigureError(f"draw {decision:g} where draw {index} was due")
    values = [value for _, value in rows]
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if deviation < noise_post.LEAST_SPREAD:
        raise FigureError(f"the draws spread by {deviation * 1e6:.3g} uV, so the draws did not vary")
    return mean, deviation


def known_figures(folder: Path):
    known = read_values(folder / "noise_known.dat", ("sigma",))["sigma"]
    result = fit(folder, "noise", known)
    mean, deviation = drawn_spread(noise_post.read_rows(folder / "noise_known_draws.dat", 2))
    log = [describe("fit", result), f"draws: mean {mean * 1e3:+.4f} mV, sigma {deviation * 1e3:.4f} mV"]
    return log, {
        "known_mv": known * 1e3,
        "known_fit_mv": result["sigma"] * 1e3,
        "known_error_mv": result["error"] * 1e3,
        "known_deviation": (result["sigma"] - known) / result["error"],
        "drawn_sigma_mv": deviation * 1e3,
    }


# random: trnoise against trrandom of the same density

def random_figures(folder: Path):
    setup = read_values(folder / "noise_random.dat", ("density", "t_int", "amplitude", "sigma"))
    trnoise = fit(folder, "noise_trnoise", setup["sigma"])
    trrandom = fit(folder, "noise_trrandom", setup["sigma"])
    difference = trnoise["sigma"] - trrandom["sigma"]
    combined = math.sqrt(trnoise["error"] ** 2 + trrandom["error"] ** 2)
    log = [
        f"density {setup['density']:.4g} V^2/Hz, amplitude {setup['amplitude'] * 1e3:.4f} mV, "
        f"expected sigma {setup['sigma'] * 1e3:.4f} mV over {setup['t_int'] * 1e12:.1f} ps",
        describe("trnoise", trnoise),
        describe("trrandom", trrandom),
    ]
    return log, {
        "random_trnoise_mv": trnoise["sigma"] * 1e3,
        "random_trnoise_error_mv": trnoise["error"] * 1e3,
        "random_trrandom_mv": trrandom["sigma"] * 1e3,
        "random_trrandom_error_mv": trrandom["error"] * 1e3,
        "random_difference_mv": difference * 1e3,
        "random_combined_error_mv": combined * 1e3,
        "random_deviation": difference / combined,
    }


# stop: the sign of a decision against the split it passed on the way

def at_risk(rows, level):
    """Decisions whose split passed the level on the side opposite their final sign.

    Rows are (decision, step, input, v(outp), v(outn), most, least), the split being v(outp) - v(outn) over the
    run; a decision is high where OUTN lies below OUTP at the end. An undecided decision, with its outputs under
    noise_post.UNDECIDED apart, counts where its split passed the level on either side.
    """
    count = 0
    for _, _, _, outp, outn, most, least in rows:
        final = outp - outn
        if abs(final) < noise_post.UNDECIDED:
            count += most > level or least < -level
        elif final > 0:
            count += least < -level
        else:
            count += most > level
    return count


def stop_figures(folder: Path):
    setup = read_values(folder / "noise_stop.dat", ("density", "t_int", "amplitude", "sigma"))
    rows = noise_post.read_rows(folder / "noise_stop_decisions.dat", 7)
    for index, (_, _, _, outp, outn, most, least) in enumerate(rows):
        final = outp - outn
        if most < least:
            raise FigureError(f"decision {index}: the greatest split {most:g} V lies under the least {least:g} V")
        slack = noise_post.PRINTED * max(1.0, abs(final))
        if not least - slack <= final <= most + slack:
            raise FigureError(f"decision {index}: the final split {final:g} V lies outside "
                              f"{least:g} V to {most:g} V")
    counts = noise_post.read_rows(folder / "noise_stop_counts.dat", 4)
    inputs, numbers, highs, undecided = noise_post.tally([row[:5] for row in rows], counts, setup["sigma"])
    mu, fitted, error, iterations = noise_post.probit(inputs, numbers, highs)
    result = {"mu": mu, "sigma": fitted, "error": error, "iterations": iterations, "highs": highs,
              "inputs": inputs, "undecided": undecided}
    risks = {level: at_risk(rows, level) for level in STOP_LEVELS}
    log = [describe("fit", result),
           f"{undecided} decisions undecided; at risk if stopped at a split of "
           + ", ".join(f"{level * 1e3:g} mV: {count}" for level, count in risks.items())]
    results = {"stop_sigma_mv": fitted * 1e3, "stop_error_mv": error * 1e3, "stop_undecided": undecided}
    for level, count in risks.items():
        results[f"stop_at_risk_{level * 1e3:g}mv"] = count
    return log, results


# shares: the latch by kicks along the decision, the reset switches by their own noise

def read_densities(path: Path, grid):
    """Densities of the NMOS and PMOS latch devices on one output at each grid point, in A^2/Hz,
    from rows 'step phase p out s_outn s_vdd' as noise.sp splits them."""
    rows = noise_post.read_rows(path, 6)
    if len(rows) != GRID_POINTS:
        raise FigureError(f"{path} holds {len(rows)} grid points, expected {GRID_POINTS}")
    nmos, pmos = [], []
    for index, (step, phase, _, _, s_outn, s_vdd) in enumerate(rows):
        if step != index:
            raise FigureError(f"{path}: grid point {step:g} where {index} was due")
        if abs(phase - index * grid) > noise_post.PRINTED * GRID_POINTS * grid:
            raise FigureError(f"{path}: grid point {index} at {phase:g} s, not {index * grid:g} s")
        if s_outn < 0 or s_vdd < 0:
            raise FigureError(f"{path}: grid point {index} has a negative density")
        pmos.append(s_vdd / 2)
        nmos.append(max(0.0, s_outn - s_vdd / 2))
    return nmos, pmos


def read_switches(path: Path, kelvin):
    """Density of each reset switch's noise referred to a voltage, s_i / g^2, and s_i / (4kTg)."""
    rows = {}
    for node, (s_i, g) in post.read_keyed_rows(path, SWITCHES, 2, noun="node", comments=True).items():
        if not (s_i > 0 and g > 0):
            raise FigureError(f"{path}: the density and conductance of {node} must be positive")
        rows[node] = (s_i / g ** 2, s_i / (4 * noise_post.BOLTZMANN * kelvin * g))
    return rows


def trapezoid_weights(count, step):
    return [step / 2 if index in (0, count - 1) else step for index in range(count)]


def kick_referral(times, clock, outputs, vdd, setup):
    """Reading phase, input gain and split per coulomb for each kick, from the kick run.

    outputs maps each circuit's name to its (outp, outn). The phase is set on the comparator, where
    the input's gain to the split first reaches noise_post.READ_GAIN, and the copy is read there too.
    """
    edges, readings = cycles(times, clock, vdd, KICK_CYCLES)
    outp, outn = outputs["xdut"]

    def gain_at(phase, pair):
        bases = [split(times, *pair, edges[cycle] + phase) for cycle in KICK_BASES]
        base = sum(bases) / len(bases)
        return (split(times, *pair, edges[KICK_GAIN] + phase) - base) / setup["gain"], base

    if readings[KICK_GAIN] is None:
        raise FigureError(f"kick cycle {KICK_GAIN} has no reading")
    steps = int((readings[KICK_GAIN] - edges[KICK_GAIN]) / noise_post.GRID)
    for index in range(steps + 1):
        phase = index * noise_post.GRID
        gain, base = gain_at(phase, (outp, outn))
        if gain >= noise_post.READ_GAIN:
            break
    else:
        raise FigureError(f"the input's gain to the split did not reach {noise_post.READ_GAIN} before the reading")

    nmos, pmos = [], []
    for point in range(GRID_POINTS):
        for cycle, responses in ((FIRST_KICK + 2 * point, nmos), (FIRST_KICK + 2 * point + 1, pmos)):
            value = split(times, outp, outn, edges[cycle] + phase)
            if abs(value) > noise_post.LINEAR_SPLIT:
                raise FigureError(f"kick cycle {cycle} split {value * 1e3:g} mV at {phase * 1e12:.0f} ps, past the "
                                  f"{noise_post.LINEAR_SPLIT * 1e3:g} mV of the linear range")
            responses.append((value - base) / setup["charge"])
    copy_gain, copy_base = gain_at(phase, outputs["copy"])
    if not copy_gain > 0:
        raise FigureError(f"the copy's gain to its split is {copy_gain:g} at {phase * 1e12:.0f} ps")
    return phase, gain, nmos, pmos, copy_gain, copy_base


def latch_by_kicks(nmos_density, pmos_density, nmos_kicks, pmos_kicks, gain, grid):
    """Input-referred sigma of the latch devices' noise: the one-sided densities halved, weighted by the
    square of each kick's split per coulomb, summed over the grid and doubled for the other side."""
    weights = trapezoid_weights(GRID_POINTS, grid)
    variance = sum(w * (sn * hn ** 2 + sp * hp ** 2)
                   for w, sn, sp, hn, hp in zip(weights, nmos_density, pmos_density, nmos_kicks, pmos_kicks))
    if not variance > 0:
        raise FigureError("the kicks and densities give no latch variance")
    return math.sqrt(variance) / gain


def largest_term(nmos_density, pmos_density, nmos_kicks, pmos_kicks):
    """Grid point whose kicks add most to the latch variance."""
    terms = [sn * hn ** 2 + sp * hp ** 2 for sn, sp, hn, hp in zip(nmos_density, pmos_density, nmos_kicks, pmos_kicks)]
    return max(range(len(terms)), key=terms.__getitem__)


def reset_by_noise(times, clock, outp, outn, vdd, phase, gain):
    """Input-referred sigma of the copy's split at the reading phase with the switches' noise on."""
    edges, _ = cycles(times, clock, vdd, RESET_CYCLES + 1)
    values = []
    for cycle in range(1, RESET_CYCLES + 1):
        value = split(times, outp, outn, edges[cycle] + phase)
        if abs(value) > noise_post.LINEAR_SPLIT:
            raise FigureError(f"reset cycle {cycle} split {value * 1e3:g} mV at {phase * 1e12:.0f} ps, past the "
                              f"{noise_post.LINEAR_SPLIT * 1e3:g} mV of the linear range")
        values.append(value)
    mean = sum(values) / len(values)
    freedom = len(values) - 1
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / freedom)
    if deviation < noise_post.LEAST_SPREAD:
        raise FigureError(f"the switches' noise spread the split by {deviation * 1e6:.3g} uV, under "
                          f"{noise_post.LEAST_SPREAD * 1e6:g} uV, so it was not applied")
    sigma = deviation / gain
    return sigma, sigma / math.sqrt(2 * freedom)


def shares_figures(folder: Path, vdd, kelvin):
    setup = read_values(folder / "noise_shares.dat", ("charge", "gain", "grid"))
    nmos_density, pmos_density = read_densities(folder / "noise_latch_density.dat", setup["grid"])
    switches = read_switches(folder / "noise_switches.dat", kelvin)
    times, (clock, outp, outn, copy_outp, copy_outn) = post.read_waves(folder / "noise_kick_wave.dat", 5)
    phase, gain, nmos_kicks, pmos_kicks, copy_gain, copy_base = kick_referral(
        times, clock, {"xdut": (outp, outn), "copy": (copy_outp, copy_outn)}, vdd, setup)
    latch = latch_by_kicks(nmos_density, pmos_density, nmos_kicks, pmos_kicks, gain, setup["grid"])
    times, (clock, outp, outn) = post.read_waves(folder / "noise_reset_wave.dat", 3)
    reset, reset_error = reset_by_noise(times, clock, outp, outn, vdd, phase, copy_gain)

    peak = largest_term(nmos_density, pmos_density, nmos_kicks, pmos_kicks)
    log = [
        f"read {phase * 1e12:.0f} ps after the clock edge, input gain {gain:.1f} on the comparator and "
        f"{copy_gain:.1f} on the copy (zero-input split {copy_base * 1e3:+.4f} mV)",
        f"largest kick term at {peak * setup['grid'] * 1e12:.0f} ps: NMOS {nmos_kicks[peak] * 1e-15:+.4g} mV/fC "
        f"at {nmos_density[peak]:.3g} A^2/Hz, PMOS {pmos_kicks[peak] * 1e-15:+.4g} mV/fC "
        f"at {pmos_density[peak]:.3g} A^2/Hz",
        "switches: " + ", ".join(f"{node} {density:.4g} V^2/Hz ({ratio:.3f} of 4kTg)"
                                 for node, (density, ratio) in switches.items()),
    ]
    return log, {
        "shares_latch_mv": latch * 1e3,
        "shares_reset_mv": reset * 1e3,
        "shares_reset_error_mv": reset_error * 1e3,
    }


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("known", "random", "shares", "stop"):
        print("usage: noise_check_post.py known|random|shares|stop [RUN_DIR], RUN_DIR by default $SIGNOFF_DIR",
              file=sys.stderr)
        return 1
    try:
        folder = post.run_folder(argv[2] if len(argv) == 3 else None)
        if argv[1] == "known":
            log, results = known_figures(folder)
        elif argv[1] == "random":
            log, results = random_figures(folder)
        elif argv[1] == "stop":
            log, results = stop_figures(folder)
        else:
            log, results = shares_figures(folder, post.supply_voltage(), noise_post.temperature())
    except FigureError as error:
        print(f"noise_check_post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for line in log:
        print(line, file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
