import importlib.util
import math
import subprocess
import sys

import pytest


@pytest.fixture(scope="module")
def check(repository):
    path = repository / "benches" / "checks" / "noise_check_post.py"
    spec = importlib.util.spec_from_file_location("noise_check_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


VDD = 1.2
PERIOD = 4e-9
EDGE = 62.5e-12
STEP = 5e-12
KELVIN = 358.15
BOLTZMANN = 1.380649e-23
KNOWN = 4e-3
SIGMA = 0.65e-3
CHARGE = 5e-18
GAIN_STEP = 40e-6
GRID = 50e-12
RISE = 100e-12
ONSET = 300e-12
MULTIPLES = (0, 1, -1, 2, -2)


def close(value, rel=1e-9):
    # pytest.approx also allows 1e-12 absolute, which would hide a wrong sigma in volts
    return pytest.approx(value, rel=rel, abs=0)


def normal(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def refused(check, figures, folder, damage, message):
    damage(folder)
    with pytest.raises(check.FigureError, match=message):
        figures(folder)


# decisions as the decks write them

def write_decisions(folder, stem, highs, sigma, per_step=80):
    seen = [0] * 5
    lines = ["* decision step input v(outp) v(outn)"]
    for k in range(5 * per_step):
        m = k % 5
        high = seen[m] < highs[m]
        seen[m] += 1
        outp, outn = (VDD, 0.0) if high else (0.0, VDD)
        lines.append(f"{k} {m} {MULTIPLES[m] * sigma:.6g} {outp:g} {outn:g}")
    (folder / f"{stem}_decisions.dat").write_text("\n".join(lines) + "\n")
    counts = ["* step input decisions high"]
    counts += [f"{m} {MULTIPLES[m] * sigma:.6g} {per_step} {h}" for m, h in enumerate(highs)]
    (folder / f"{stem}_counts.dat").write_text("\n".join(counts) + "\n")


def rounded_highs(sigma_ratio, mu_ratio=0.0):
    """High decisions of 80 at each step for a true sigma sigma_ratio times the step unit."""
    return [round(80 * normal((m - mu_ratio) / sigma_ratio)) for m in MULTIPLES]


def write_draws(folder, values):
    lines = ["* decision drawn"] + [f"{k} {v:.6g}" for k, v in enumerate(values)]
    (folder / "noise_known_draws.dat").write_text("\n".join(lines) + "\n")


DRAWS = [KNOWN * math.sqrt(2) * math.sin(0.7 * k + 0.3) for k in range(400)]


def known_folder(folder, highs=None):
    (folder / "noise_known.dat").write_text(f"sigma {KNOWN:g}\n")
    write_decisions(folder, "noise", highs or rounded_highs(1.0), KNOWN)
    write_draws(folder, DRAWS)
    return folder


def random_folder(folder, first=None, second=None):
    (folder / "noise_random.dat").write_text(
        f"density 1.4e-16\nt_int 1.58e-10\namplitude 1.68e-3\nsigma {SIGMA:g}\n")
    write_decisions(folder, "noise_trnoise", first or rounded_highs(0.9), SIGMA)
    write_decisions(folder, "noise_trrandom", second or rounded_highs(1.0), SIGMA)
    return folder


# waves for the shares check

def clock_at(t):
    phase = t % PERIOD
    if t < EDGE / 2 or phase < PERIOD / 2 - EDGE / 2:
        level = 0.0
    elif phase < PERIOD / 2 + EDGE / 2:
        level = (phase - PERIOD / 2 + EDGE / 2) / EDGE
    elif phase < PERIOD - EDGE / 2:
        level = 1.0
    else:
        level = (PERIOD + EDGE / 2 - phase) / EDGE
    return VDD * level


def growth(phase):
    return math.exp((phase - ONSET) / RISE) if phase > 0 else 0.0


def read_phase():
    return math.ceil((ONSET + RISE * math.log(100)) / STEP - 1e-9) * STEP


def wave(cycles, *amplitude_sets):
    """Clock, then outp and outn for each set of per-cycle amplitudes of the split."""
    count = int(round(cycles * PERIOD / STEP))
    columns = [[] for _ in range(2 + 2 * len(amplitude_sets))]
    for i in range(count + 1):
        t = i * STEP
        cycle = min(int(t // PERIOD), cycles - 1)
        phase = t - cycle * PERIOD - PERIOD / 2
        columns[0].append(t)
        columns[1].append(clock_at(t))
        for n, amplitudes in enumerate(amplitude_sets):
            value = amplitudes[cycle] * growth(phase) if 0 <= phase < PERIOD / 2 else 0.0
            columns[2 + 2 * n].append(VDD / 2 + value / 2)
            columns[3 + 2 * n].append(VDD / 2 - value / 2)
    return columns


def write_wave(path, columns):
    lines = []
    for i, t in enumerate(columns[0]):
        lines.append(" ".join(f"{t:.12e} {series[i]:.12e}" for series in columns[1:]))
    path.write_text("\n".join(lines) + "\n")


def nmos_kick(j):
    return 2e-3 * math.exp(-((j - 8) / 4) ** 2)  # split at the reading


def pmos_kick(j):
    return -1e-3 * math.exp(-((j - 10) / 3) ** 2)


def kick_amplitudes():
    g = growth(read_phase())
    amplitudes = [0.0] * 66
    amplitudes[2] = GAIN_STEP
    for j in range(31):
        amplitudes[4 + 2 * j] = nmos_kick(j) / g
        amplitudes[5 + 2 * j] = pmos_kick(j) / g
    return amplitudes


def copy_amplitudes(gain_factor=1.0):
    amplitudes = [0.0] * 66
    amplitudes[2] = GAIN_STEP * gain_factor
    return amplitudes


RESET_SPLITS = [3e-3 * math.cos(1.3 * c) for c in range(64)]


def reset_amplitudes(splits=RESET_SPLITS, gain_factor=1.0):
    """The copy's splits scale with its gain, so its input-referred spread stays the same."""
    return [0.0] + [value * gain_factor / growth(read_phase()) for value in splits]


def density_n(j):
    return 3e-24 * j / 30


def density_p(j):
    return 1e-24 * (j / 30) ** 2


def write_densities(folder, rows=None):
    lines = ["* step phase p out s_outn s_vdd"]
    for j in range(31) if rows is None else rows:
        lines.append(f"{j} {j * GRID:.6g} 0.5 1.0 {density_n(j) + density_p(j):.6g} {2 * density_p(j):.6g}")
    (folder / "noise_latch_density.dat").write_text("\n".join(lines) + "\n")


SWITCH_G = 55e-6


def write_switches(folder, nodes=("p", "q", "o", "n"), ratio=0.8):
    s_i = ratio * 4 * BOLTZMANN * KELVIN * SWITCH_G
    lines = ["* node s_i g"] + [f"{node} {s_i:.6g} {SWITCH_G:.6g}" for node in nodes]
    (folder / "noise_switches.dat").write_text("\n".join(lines) + "\n")


def shares_folder(folder, gain_factor=1.0):
    (folder / "noise_shares.dat").write_text(f"charge {CHARGE:g}\ngain {GAIN_STEP:g}\ngrid {GRID:g}\n")
    write_densities(folder)
    write_switches(folder)
    write_wave(folder / "noise_kick_wave.dat", wave(66, kick_amplitudes(), copy_amplitudes(gain_factor)))
    write_wave(folder / "noise_reset_wave.dat", wave(65, reset_amplitudes(gain_factor=gain_factor)))
    return folder


def expected_latch():
    g = growth(read_phase())
    weights = [GRID / 2 if j in (0, 30) else GRID for j in range(31)]
    variance = sum(w * (density_n(j) * (nmos_kick(j) / CHARGE) ** 2 + density_p(j) * (pmos_kick(j) / CHARGE) ** 2)
                   for j, w in enumerate(weights))
    return math.sqrt(variance) / g


def expected_reset():
    mean = sum(RESET_SPLITS) / 64
    deviation = math.sqrt(sum((v - mean) ** 2 for v in RESET_SPLITS) / 63)
    return deviation / growth(read_phase())


# known

def test_known_sigma_is_recovered(check, tmp_path):
    log, figures = check.known_figures(known_folder(tmp_path))
    assert figures["known_mv"] == close(4.0)
    assert abs(figures["known_fit_mv"] - 4.0) < figures["known_error_mv"]
    assert figures["known_deviation"] == close((figures["known_fit_mv"] - 4.0) / figures["known_error_mv"], rel=1e-6)
    mean = sum(DRAWS) / 400
    assert figures["drawn_sigma_mv"] == close(math.sqrt(sum((v - mean) ** 2 for v in DRAWS) / 399) * 1e3, rel=1e-4)
    assert any("draws" in line for line in log)


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_known_fit_follows_the_decisions(check, tmp_path, ratio):
    figures = check.known_figures(known_folder(tmp_path, rounded_highs(ratio)))[1]
    assert abs(figures["known_fit_mv"] - 4.0 * ratio) < 3 * figures["known_error_mv"]


@pytest.mark.parametrize("damage, message", [
    (lambda f: (f / "noise_known.dat").write_text(""), "lacks sigma"),
    (lambda f: (f / "noise_known.dat").write_text("sigma -0.004\n"), "sigma -0.004 is not positive"),
    (lambda f: write_draws(f, DRAWS[:399]), "the draws hold 399 rows, expected 400"),
    (lambda f: write_draws(f, [1e-3] * 400), "so the draws did not vary"),
    (lambda f: (f / "noise_known_draws.dat").unlink(), "no file"),
    (lambda f: (f / "noise_decisions.dat").write_text(""), "hold 0 rows"),
    (lambda f: write_decisions(f, "noise", [80] * 5, KNOWN), "every decision read high"),
])
def test_known_fails_on_bad_input(check, tmp_path, damage, message):
    refused(check, check.known_figures, known_folder(tmp_path), damage, message)


def test_draws_out_of_order_fail(check, tmp_path):
    folder = known_folder(tmp_path)
    text = (folder / "noise_known_draws.dat").read_text().replace("\n5 ", "\n6 ", 1)
    (folder / "noise_known_draws.dat").write_text(text)
    with pytest.raises(check.FigureError, match="draw 6 where draw 5 was due"):
        check.known_figures(folder)


# random

@pytest.mark.parametrize("first, second", [(0.9, 1.1), (1.1, 0.9)])
def test_random_compares_both_fits_in_either_order(check, tmp_path, first, second):
    folder = random_folder(tmp_path, rounded_highs(first), rounded_highs(second))
    figures = check.random_figures(folder)[1]
    difference = figures["random_trnoise_mv"] - figures["random_trrandom_mv"]
    combined = math.hypot(figures["random_trnoise_error_mv"], figures["random_trrandom_error_mv"])
    assert figures["random_difference_mv"] == close(difference, rel=1e-6)
    assert figures["random_combined_error_mv"] == close(combined, rel=1e-6)
    assert figures["random_deviation"] == close(difference / combined, rel=1e-6)
    assert (difference < 0) == (first < second)


@pytest.mark.parametrize("damage, message", [
    (lambda f: (f / "noise_trrandom_counts.dat").unlink(), "no file"),
    (lambda f: write_decisions(f, "noise_trnoise", [0] * 5, SIGMA), "every decision read low"),
    (lambda f: write_decisions(f, "noise_trrandom", [40] * 5, SIGMA, per_step=0), "holds no decisions"),
    (lambda f: (f / "noise_random.dat").write_text("density 1e-16\nsigma 1e-3\n"), "lacks t_int, amplitude"),
])
def test_random_fails_on_bad_input(check, tmp_path, damage, message):
    refused(check, check.random_figures, random_folder(tmp_path), damage, message)


# stop

def stop_folder(folder, extremes=None, highs=None):
    """Decisions with full outputs, each with the greatest and least split of its run.

    extremes maps a decision to its (most, least); the others passed no more than 1 mV on the side opposite
    their final sign.
    """
    (folder / "noise_stop.dat").write_text(
        f"density 1.4e-16\nt_int 1.58e-10\namplitude 1.68e-3\nsigma {SIGMA:g}\n")
    write_decisions(folder, "noise_stop", highs or rounded_highs(1.0), SIGMA)
    extremes = extremes or {}
    lines = []
    for line in (folder / "noise_stop_decisions.dat").read_text().splitlines():
        words = line.split()
        if words[0].startswith("*"):
            lines.append(line + " most least")
            continue
        final = float(words[3]) - float(words[4])
        default = (final, -1e-3) if final > 0 else (1e-3, final)
        most, least = extremes.get(int(words[0]), default)
        lines.append(f"{line} {most:g} {least:g}")
    (folder / "noise_stop_decisions.dat").write_text("\n".join(lines) + "\n")
    return folder


def decision_sign(folder, k):
    words = (folder / "noise_stop_decisions.dat").read_text().splitlines()[k + 1].split()
    return float(words[3]) > float(words[4])


def test_stop_counts_no_decision_at_risk_when_none_turns(check, tmp_path):
    log, figures = check.stop_figures(stop_folder(tmp_path))
    assert figures["stop_undecided"] == 0
    assert [figures[f"stop_at_risk_{m}mv"] for m in (10, 20, 50, 100, 200)] == [0] * 5
    assert abs(figures["stop_sigma_mv"] - SIGMA * 1e3) < 3 * figures["stop_error_mv"]


@pytest.mark.parametrize("past", [0.0499, 0.0501])
def test_stop_counts_a_turn_just_past_each_side_of_a_level(check, tmp_path, past):
    probe = stop_folder(tmp_path)
    high = [k for k in range(400) if decision_sign(probe, k)][0]
    low = [k for k in range(400) if not decision_sign(probe, k)][0]
    folder = stop_folder(tmp_path, {high: (VDD, -past), low: (past, -VDD)})
    figures = check.stop_figures(folder)[1]
    expected = 2 if past > 0.05 else 0
    assert figures["stop_at_risk_50mv"] == expected
    assert figures["stop_at_risk_20mv"] == 2
    assert figures["stop_at_risk_100mv"] == 0


def test_stop_counts_an_undecided_decision_that_passed_a_level(check, tmp_path):
    folder = stop_folder(tmp_path)
    path = folder / "noise_stop_decisions.dat"
    lines = path.read_text().splitlines()
    words = lines[1].split()
    lines[1] = " ".join(words[:3] + ["0.6405", "0.6401", "0.03", "-0.001"])
    path.write_text("\n".join(lines) + "\n")
    figures = check.stop_figures(folder)[1]
    assert figures["stop_undecided"] == 1
    assert figures["stop_at_risk_20mv"] == 1
    assert figures["stop_at_risk_50mv"] == 0


def replace_extremes(folder, most, least):
    path = folder / "noise_stop_decisions.dat"
    lines = path.read_text().splitlines()
    lines[1] = " ".join(lines[1].split()[:5] + [most, least])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda f: (f / "noise_stop_decisions.dat").unlink(), "no file"),
    (lambda f: (f / "noise_stop_counts.dat").write_text(""), "counts hold 0 steps"),
    (lambda f: (f / "noise_stop.dat").write_text("density 1e-16\n"), "lacks t_int"),
    (lambda f: replace_extremes(f, "-0.5", "0.5"), "lies under the least"),
    (lambda f: replace_extremes(f, "0.1", "-0.1"), "lies outside"),
    (lambda f: replace_extremes(f, "0.1", "x"), "not a number"),
    (lambda f: write_decisions(f, "noise_stop", [0] * 5, SIGMA), "fields, expected 7"),
])
def test_stop_fails_on_bad_input(check, tmp_path, damage, message):
    refused(check, check.stop_figures, stop_folder(tmp_path), damage, message)


# shares

def test_shares_by_kicks_and_by_switch_noise(check, tmp_path):
    log, figures = check.shares_figures(shares_folder(tmp_path), VDD, KELVIN)
    assert figures["shares_latch_mv"] == close(expected_latch() * 1e3, rel=1e-5)
    assert figures["shares_reset_mv"] == close(expected_reset() * 1e3, rel=1e-5)
    assert figures["shares_reset_error_mv"] == close(expected_reset() / math.sqrt(126) * 1e3, rel=1e-5)
    assert any("0.800 of 4kTg" in line for line in log)


def test_reset_share_uses_the_copys_own_gain(check, tmp_path):
    figures = check.shares_figures(shares_folder(tmp_path, gain_factor=2.0), VDD, KELVIN)[1]
    assert figures["shares_reset_mv"] == close(expected_reset() * 1e3, rel=1e-5)
    assert figures["shares_latch_mv"] == close(expected_latch() * 1e3, rel=1e-5)


def test_latch_by_kicks_weights_the_ends_by_half(check):
    densities = [1.0] * 31
    kicks = [1.0] * 31
    zero = [0.0] * 31
    assert check.latch_by_kicks(densities, zero, kicks, zero, 1.0, GRID) == close(math.sqrt(30 * GRID))


@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_largest_term_is_found_in_either_order(check, first, second):
    kicks = [0.0] * 31
    kicks[5], kicks[20] = first, second
    assert check.largest_term([1.0] * 31, [0.0] * 31, kicks, [0.0] * 31) == (5 if first > second else 20)
    assert check.largest_term([0.0] * 31, [1.0] * 31, [0.0] * 31, kicks) == (5 if first > second else 20)


def test_latch_by_kicks_without_any_response_fails(check):
    with pytest.raises(check.FigureError, match="no latch variance"):
        check.latch_by_kicks([1.0] * 31, [1.0] * 31, [0.0] * 31, [0.0] * 31, 100.0, GRID)


def test_densities_split_into_nmos_and_pmos(check, tmp_path):
    write_densities(tmp_path)
    nmos, pmos = check.read_densities(tmp_path / "noise_latch_density.dat", GRID)
    assert nmos[15] == close(density_n(15), rel=1e-5)
    assert pmos[15] == close(density_p(15), rel=1e-5)


@pytest.mark.parametrize("rows, message", [
    (range(30), "holds 30 grid points, expected 31"),
    ([0, 2] + list(range(2, 31)), "grid point 2 where 1 was due"),
])
def test_bad_density_grid_fails(check, tmp_path, rows, message):
    write_densities(tmp_path, rows)
    with pytest.raises(check.FigureError, match=message):
        check.read_densities(tmp_path / "noise_latch_density.dat", GRID)


def test_density_off_the_grid_fails(check, tmp_path):
    write_densities(tmp_path)
    path = tmp_path / "noise_latch_density.dat"
    path.write_text(path.read_text().replace("\n3 1.5e-10 ", "\n3 1.6e-10 "))
    with pytest.raises(check.FigureError, match="grid point 3 at 1.6e-10 s, not 1.5e-10 s"):
        check.read_densities(path, GRID)


@pytest.mark.parametrize("nodes, message", [
    (("p", "q", "o"), "lacks n"),
    (("p", "q", "o", "o"), "a second row for o"),
    (("p", "q", "o", "x"), "unknown node 'x'"),
])
def test_switch_rows_must_be_complete(check, tmp_path, nodes, message):
    write_switches(tmp_path, nodes)
    with pytest.raises(check.FigureError, match=message):
        check.read_switches(tmp_path / "noise_switches.dat", KELVIN)


def test_switch_density_is_referred_to_a_voltage(check, tmp_path):
    write_switches(tmp_path, ratio=1.0)
    rows = check.read_switches(tmp_path / "noise_switches.dat", KELVIN)
    assert rows["p"][0] == close(4 * BOLTZMANN * KELVIN / SWITCH_G, rel=1e-5)
    assert rows["p"][1] == close(1.0, rel=1e-5)


@pytest.mark.parametrize("split, passes", [(0.1998, True), (0.2002, False)])
def test_reset_split_past_the_linear_range_fails(check, tmp_path, split, passes):
    folder = shares_folder(tmp_path)
    splits = list(RESET_SPLITS)
    splits[9] = split
    write_wave(folder / "noise_reset_wave.dat", wave(65, reset_amplitudes(splits)))
    if passes:
        check.shares_figures(folder, VDD, KELVIN)
    else:
        with pytest.raises(check.FigureError, match="reset cycle 10 split 200.2 mV"):
            check.shares_figures(folder, VDD, KELVIN)


def test_reset_run_without_noise_fails(check, tmp_path):
    folder = shares_folder(tmp_path)
    write_wave(folder / "noise_reset_wave.dat", wave(65, reset_amplitudes([0.0] * 64)))
    with pytest.raises(check.FigureError, match="was not applied"):
        check.shares_figures(folder, VDD, KELVIN)


@pytest.mark.parametrize("damage, message", [
    (lambda f: (f / "noise_switches.dat").unlink(), "no file"),
    (lambda f: (f / "noise_latch_density.dat").write_text(""), "holds 0 grid points"),
    (lambda f: (f / "noise_shares.dat").write_text("charge 5e-18\ngain 4e-05\n"), "lacks grid"),
    (lambda f: write_wave(f / "noise_kick_wave.dat", wave(65, kick_amplitudes()[:65], copy_amplitudes()[:65])),
     "the clock rose 65 times, expected 66"),
    (lambda f: write_wave(f / "noise_reset_wave.dat", wave(64, reset_amplitudes()[:64])),
     "the clock rose 64 times, expected 65"),
])
def test_shares_fail_on_bad_input(check, tmp_path, damage, message):
    folder = shares_folder(tmp_path)
    damage(folder)
    with pytest.raises(check.FigureError, match=message):
        check.shares_figures(folder, VDD, KELVIN)


# the whole script

def run_script(repository, mode, folder):
    env = {"SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "85", "PATH": "/usr/bin:/bin"}
    script = repository / "benches" / "checks" / "noise_check_post.py"
    return subprocess.run([sys.executable, str(script), mode, str(folder)], capture_output=True, text=True, env=env)


def test_script_prints_the_known_figures(repository, tmp_path):
    result = run_script(repository, "known", known_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["known_mv", "known_fit_mv", "known_error_mv", "known_deviation", "drawn_sigma_mv"]


def test_script_prints_the_shares(repository, tmp_path):
    result = run_script(repository, "shares", shares_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["shares_latch_mv", "shares_reset_mv", "shares_reset_error_mv"]


@pytest.mark.parametrize("mode, make, damage", [
    ("known", known_folder, lambda f: (f / "noise_counts.dat").write_text("")),
    ("random", random_folder, lambda f: (f / "noise_trnoise_decisions.dat").write_text("0 0 0 x 1\n")),
    ("shares", shares_folder, lambda f: (f / "noise_reset_wave.dat").unlink()),
    ("stop", stop_folder, lambda f: (f / "noise_stop_decisions.dat").write_text("")),
])
def test_script_fails_without_a_figure(repository, tmp_path, mode, make, damage):
    folder = make(tmp_path)
    damage(folder)
    result = run_script(repository, mode, folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"noise_check_post.py {mode}: ")


def test_script_needs_a_known_mode(repository, tmp_path):
    result = run_script(repository, "pair", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "usage" in result.stderr
