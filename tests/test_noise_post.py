import importlib.util
import math
import subprocess
import sys

import pytest


@pytest.fixture(scope="module")
def noise(repository):
    spec = importlib.util.spec_from_file_location("noise_post", repository / "benches" / "noise_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


VDD = 1.2
EDGE_AT = 40e-12  # the middle of the clock edge in every run
END = 1.5367e-9  # the end of the runs read on the grid, 3.3 ps off the trnoise grid
STEP = 5e-12
POINTS = 308
SIGMA = 0.45e-3  # expected sigma written by the deck
KELVIN = 233.15
CHARGE = 5e-18
GAIN_STEP = 40e-6
RISE = 100e-12  # the synthetic split grows as exp((phase - ONSET) / RISE)
ONSET = 300e-12
BOLTZMANN = 1.380649e-23


def close(value, rel=1e-9):
    # pytest.approx also allows 1e-12 absolute, which would hide a wrong sigma in volts
    return pytest.approx(value, rel=rel, abs=0)


def normal(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


# files as the deck writes them

SETUP = {
    "frequency": 1e8, "density": 9.7e-17, "low_frequency": 1e6, "low_density": 1.05e-16, "gm": 4.3e-4,
    "drain": 0.51, "t_int": 2.4e-10, "amplitude": 1.39e-3, "sigma": SIGMA, "gain": GAIN_STEP, "charge": CHARGE,
    "edge": EDGE_AT, "end": END,
}


def write_setup(folder, **changes):
    values = dict(SETUP, **changes)
    lines = [f"{name} {value:g}" for name, value in values.items() if value is not None]
    (folder / "noise_density.dat").write_text("\n".join(lines) + "\n")


MULTIPLES = (0, 1, -1, 2, -2)


def decision_rows(highs, per_step=80, sigma=SIGMA, split=VDD):
    """Rows 'decision step input v(outp) v(outn)': at each step the first highs[step] decisions read high."""
    seen = [0] * 5
    rows = []
    for k in range(5 * per_step):
        m = k % 5
        high = seen[m] < highs[m]
        seen[m] += 1
        outp, outn = ((VDD + split) / 2, (VDD - split) / 2) if high else ((VDD - split) / 2, (VDD + split) / 2)
        rows.append((k, m, MULTIPLES[m] * sigma, outp, outn))
    return rows


def write_decisions(folder, rows):
    text = "* decision step input v(outp) v(outn)\n"
    text += "".join(f"{k} {m} {x:.6g} {p:.6g} {n:.6g}\n" for k, m, x, p, n in rows)
    (folder / "noise_decisions.dat").write_text(text)


def write_counts(folder, highs, per_step=80, sigma=SIGMA):
    text = "* step input decisions high\n"
    text += "".join(f"{m} {MULTIPLES[m] * sigma:.6g} {per_step} {h}\n" for m, h in enumerate(highs))
    (folder / "noise_counts.dat").write_text(text)


def growth(phase):
    return math.exp((phase - ONSET) / RISE) if phase > 0 else 0.0


def split_row(amplitude):
    """The split of one run on the 5 ps grid: amplitude * growth(phase) after the clock edge."""
    return [amplitude * growth(i * STEP - EDGE_AT) for i in range(POINTS)]


def write_splits(path, rows):
    text = "* run split at each 5 ps from 0\n"
    text += "".join(f"{name} " + " ".join(f"{v:.12e}" for v in row) + "\n" for name, row in rows.items())
    path.write_text(text)


READ_PHASE = ONSET + RISE * math.log(100)  # where the synthetic gain reaches 100


def read_phase():
    return math.ceil(READ_PHASE / STEP - 1e-9) * STEP


def read_index():
    return round((EDGE_AT + read_phase()) / STEP)


KICK_SPLITS = {"p": -2.0e-3, "q": 2.0e-3, "outp": 3.0e-3, "outn": -3.0e-3}  # splits at the reading
KICK_RUNS = {"p": "kp", "q": "kq", "outp": "ko", "outn": "kn"}


def referral_rows(kicks=KICK_SPLITS, base=0.0, gain_amplitude=None):
    g = growth(read_phase())
    rows = {"zero": split_row(base), "gain": split_row(GAIN_STEP + base if gain_amplitude is None
                                                       else gain_amplitude)}
    for node, run in KICK_RUNS.items():
        rows[run] = split_row((kicks[node] + base * g) / g)
    return rows


LATCH_SPLITS = [(-1) ** c * 4e-3 * (1 + 0.5 * (c % 3)) for c in range(32)]  # at the reading


def latch_rows(splits=LATCH_SPLITS):
    g = growth(read_phase())
    return {str(run): split_row(value / g) for run, value in enumerate(splits)}


CAPACITANCES = [
    [6.0e-15, -0.1e-15, -0.5e-15, 0.0],
    [-0.1e-15, 6.0e-15, 0.0, -0.5e-15],
    [-0.5e-15, 0.0, 10.0e-15, -1.0e-15],
    [0.0, -0.5e-15, -1.0e-15, 10.0e-15],
]


def write_caps(folder, matrix=CAPACITANCES, holders=("vhp", "vhq", "vho", "vhn")):
    text = "* driven c_p c_q c_outp c_outn\n"
    text += "".join(f"{h} " + " ".join(f"{c:.6g}" for c in row) + "\n" for h, row in zip(holders, matrix))
    (folder / "noise_caps.dat").write_text(text)


PAIR_HIGHS = (40, 69, 11, 79, 1)


def run_folder(folder, highs=PAIR_HIGHS):
    write_setup(folder)
    write_decisions(folder, decision_rows(highs))
    write_counts(folder, highs)
    write_splits(folder / "noise_referral.dat", referral_rows())
    write_splits(folder / "noise_latch_splits.dat", latch_rows())
    write_caps(folder)
    return folder


def expected_latch():
    values = LATCH_SPLITS
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return deviation / growth(read_phase())


def expected_reset():
    h = [KICK_SPLITS[node] / CHARGE for node in ("p", "q", "outp", "outn")]
    form = sum(h[i] * CAPACITANCES[i][j] * h[j] for i in range(4) for j in range(4))
    return math.sqrt(BOLTZMANN * KELVIN * form) / growth(read_phase())


# reading

def test_setup_is_read(noise, tmp_path):
    write_setup(tmp_path)
    assert noise.read_setup(tmp_path / "noise_density.dat") == SETUP


@pytest.mark.parametrize("changes, message", [
    ({"density": None}, "lacks density"),
    ({"charge": None, "gm": None}, "lacks gm, charge"),
    ({"density": 0}, "density 0 is not positive"),
    ({"t_int": -2.4e-10}, "t_int -2.4e-10 is not positive"),
    ({"sigma": float("nan")}, "sigma is not finite"),
])
def test_bad_setup_fails(noise, tmp_path, changes, message):
    write_setup(tmp_path, **changes)
    with pytest.raises(noise.FigureError, match=message):
        noise.read_setup(tmp_path / "noise_density.dat")


@pytest.mark.parametrize("text, message", [
    ("density 1e-16 2\n", "density holds 2 values, expected 1"),
    ("density x\n", "not a number"),
    ("width 1\n", "unknown name 'width'"),
    ("density 1e-16\ndensity 1e-16\n", "a second row for density"),
    ("", "lacks frequency"),
])
def test_garbled_setup_fails(noise, tmp_path, text, message):
    path = tmp_path / "noise_density.dat"
    path.write_text(text)
    with pytest.raises(noise.FigureError, match=message):
        noise.read_setup(path)


def test_missing_files_fail(noise, tmp_path):
    readers = (noise.read_setup, lambda p: noise.read_rows(p, 5), noise.read_capacitances)
    for reader in readers:
        with pytest.raises(noise.FigureError, match="no file"):
            reader(tmp_path / "absent.dat")


@pytest.mark.parametrize("text, message", [
    ("0 0 0 1.2\n", "4 fields, expected 5"),
    ("0 0 0 1.2 x\n", "not a number"),
    ("0 0 0 1.2 inf\n", "not finite"),
])
def test_garbled_rows_fail(noise, tmp_path, text, message):
    path = tmp_path / "rows.dat"
    path.write_text(text)
    with pytest.raises(noise.FigureError, match=message):
        noise.read_rows(path, 5)


def test_rows_skip_comments_and_blank_lines(noise, tmp_path):
    path = tmp_path / "rows.dat"
    path.write_text("* a heading\n\n0 1\n")
    assert noise.read_rows(path, 2) == [[0.0, 1.0]]


def test_capacitances_are_made_symmetric(noise, tmp_path):
    skewed = [row[:] for row in CAPACITANCES]
    skewed[0][1], skewed[1][0] = -0.3e-15, 0.1e-15
    write_caps(tmp_path, skewed)
    matrix = noise.read_capacitances(tmp_path / "noise_caps.dat")
    assert matrix[0][1] == close(-0.1e-15)
    assert matrix[1][0] == close(-0.1e-15)


@pytest.mark.parametrize("holders, message", [
    (("vhp", "vhq", "vho"), "lacks vhn"),
    (("vhp", "vhp", "vho", "vhn"), "a second row for vhp"),
    (("vhp", "vhq", "vho", "vhx"), "unknown holder 'vhx'"),
])
def test_capacitance_rows_must_be_complete(noise, tmp_path, holders, message):
    write_caps(tmp_path, CAPACITANCES[:len(holders)], holders)
    with pytest.raises(noise.FigureError, match=message):
        noise.read_capacitances(tmp_path / "noise_caps.dat")


def test_capacitance_must_be_positive(noise, tmp_path):
    matrix = [row[:] for row in CAPACITANCES]
    matrix[2][2] = 0.0
    write_caps(tmp_path, matrix)
    with pytest.raises(noise.FigureError, match="capacitance of outp is 0 F"):
        noise.read_capacitances(tmp_path / "noise_caps.dat")


@pytest.mark.parametrize("text, message", [
    (None, "SIGNOFF_TEMP is not set"),
    ("warm", "'warm' is not a number"),
    ("-273.15", "below absolute zero"),
])
def test_bad_temperature_fails(noise, monkeypatch, text, message):
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(noise.FigureError, match=message):
        noise.temperature()


def test_temperature_in_kelvin(noise, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert noise.temperature() == close(233.15)


# tally

def tally_of(noise, highs, rows=None, counts=None):
    rows = rows if rows is not None else decision_rows(highs)
    counts = counts if counts is not None else [[m, MULTIPLES[m] * SIGMA, 80, h] for m, h in enumerate(highs)]
    return noise.tally([list(row) for row in rows], [list(row) for row in counts], SIGMA)


def test_tally_counts_high_decisions(noise):
    inputs, numbers, highs, undecided = tally_of(noise, PAIR_HIGHS)
    assert highs == list(PAIR_HIGHS)
    assert numbers == [80] * 5
    assert inputs == [close(m * SIGMA) for m in MULTIPLES]
    assert undecided == 0


@pytest.mark.parametrize("number, message", [
    (0, "step 2 holds no decisions"),
    (79, "step 2 holds 79 decisions, expected 80"),
    (81, "step 2 holds 81 decisions, expected 80"),
])
def test_step_counts_must_be_whole(noise, number, message):
    counts = [[m, MULTIPLES[m] * SIGMA, 80, h] for m, h in enumerate(PAIR_HIGHS)]
    counts[2][2] = number
    counts[2][3] = min(counts[2][3], number)
    with pytest.raises(noise.FigureError, match=message):
        tally_of(noise, PAIR_HIGHS, counts=counts)


def test_all_decisions_absent_fails(noise):
    with pytest.raises(noise.FigureError, match="holds no decisions"):
        tally_of(noise, PAIR_HIGHS, counts=[[m, MULTIPLES[m] * SIGMA, 0, 0] for m in range(5)])


def test_counts_that_disagree_with_decisions_fail(noise):
    counts = [[m, MULTIPLES[m] * SIGMA, 80, h] for m, h in enumerate(PAIR_HIGHS)]
    counts[1][3] += 1
    with pytest.raises(noise.FigureError, match="step 1: the counts give 70 high decisions, the decisions 69"):
        tally_of(noise, PAIR_HIGHS, counts=counts)


@pytest.mark.parametrize("highs, reading", [((80,) * 5, "high"), ((0,) * 5, "low")])
def test_all_decisions_one_way_fail(noise, highs, reading):
    with pytest.raises(noise.FigureError, match=f"every decision read {reading}, at every step"):
        tally_of(noise, highs)


def test_one_way_at_some_steps_only_passes(noise):
    assert tally_of(noise, (80, 80, 0, 80, 0))[2] == [80, 80, 0, 80, 0]


def undecided_rows(count):
    rows = [list(row) for row in decision_rows(PAIR_HIGHS)]
    for row in rows[:count]:
        high = row[3] > row[4]
        row[3], row[4] = (0.6005, 0.5996) if high else (0.5996, 0.6005)
    return rows


def test_four_undecided_pass_and_five_fail(noise):
    assert tally_of(noise, PAIR_HIGHS, rows=undecided_rows(4))[3] == 4
    with pytest.raises(noise.FigureError, match="5 decisions have outputs under 1 mV apart, more than 4"):
        tally_of(noise, PAIR_HIGHS, rows=undecided_rows(5))


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.pop(), "hold 399 rows, expected 400"),
    (lambda rows: rows.__setitem__(7, [8] + rows[7][1:]), "decision 8 where decision 7 was due"),
    (lambda rows: rows.__setitem__(7, [7, 3] + rows[7][2:]), "decision 7 was taken at step 3, not 2"),
    (lambda rows: rows.__setitem__(7, [7, 2, -0.46e-3] + rows[7][3:]), "decision 7 is at -0.00046 V, not -1 sigma"),
])
def test_out_of_order_decisions_fail(noise, change, message):
    rows = [list(row) for row in decision_rows(PAIR_HIGHS)]
    change(rows)
    with pytest.raises(noise.FigureError, match=message):
        tally_of(noise, PAIR_HIGHS, rows=rows)


def test_printed_inputs_are_matched_to_six_digits(noise):
    rows = [list(row) for row in decision_rows(PAIR_HIGHS)]
    rows[3][2] = 2 * SIGMA * (1 + 4e-6)
    assert tally_of(noise, PAIR_HIGHS, rows=rows)[2] == list(PAIR_HIGHS)
    rows[3][2] = 2 * SIGMA + 1.2e-5 * SIGMA
    with pytest.raises(noise.FigureError, match="decision 3 is at"):
        tally_of(noise, PAIR_HIGHS, rows=rows)


def test_count_rows_must_be_in_order(noise):
    counts = [[m, MULTIPLES[m] * SIGMA, 80, h] for m, h in enumerate(PAIR_HIGHS)]
    counts[1], counts[2] = counts[2], counts[1]
    with pytest.raises(noise.FigureError, match="counts: step 2 where step 1 was due"):
        tally_of(noise, PAIR_HIGHS, counts=counts)


def test_count_of_high_decisions_must_fit(noise):
    counts = [[m, MULTIPLES[m] * SIGMA, 80, h] for m, h in enumerate(PAIR_HIGHS)]
    counts[3][3] = 81
    with pytest.raises(noise.FigureError, match="step 3 has 81 high decisions of 80"):
        tally_of(noise, PAIR_HIGHS, counts=counts)


# probit fit

def expected_highs(mu, sigma, inputs, number=80):
    return [number * normal((x - mu) / sigma) for x in inputs]


@pytest.mark.parametrize("mu, sigma", [(0.0, 0.3e-3), (-0.08e-3, 0.6e-3), (0.2e-3, 0.45e-3)])
def test_probit_recovers_exact_proportions(noise, mu, sigma):
    inputs = [m * SIGMA for m in MULTIPLES]
    fitted_mu, fitted_sigma, error, _ = noise.probit(inputs, [80] * 5, expected_highs(mu, sigma, inputs))
    assert fitted_sigma == close(sigma, rel=1e-7)
    assert fitted_mu == pytest.approx(mu, rel=0, abs=1e-10)
    assert 0 < error < sigma


def test_probit_error_matches_the_information(noise):
    mu, sigma = 0.0, 0.3e-3
    inputs = [m * SIGMA for m in MULTIPLES]
    _, _, error, _ = noise.probit(inputs, [80] * 5, expected_highs(mu, sigma, inputs))
    # information in (1/sigma, mu/sigma) for probit weights n phi^2 / (Phi (1 - Phi))
    terms = [[0.0, 0.0], [0.0, 0.0]]
    for x in inputs:
        z = (x - mu) / sigma
        p = normal(z)
        w = 80 * (math.exp(-z * z / 2) / math.sqrt(2 * math.pi)) ** 2 / (p * (1 - p))
        for i, u in enumerate((1.0, x)):
            for j, v in enumerate((1.0, x)):
                terms[i][j] += w * u * v
    determinant = terms[0][0] * terms[1][1] - terms[0][1] ** 2
    slope_error = math.sqrt(terms[0][0] / determinant)
    assert error == close(slope_error * sigma ** 2, rel=1e-6)


def test_probit_error_shrinks_with_more_decisions(noise):
    inputs = [m * SIGMA for m in MULTIPLES]
    few = noise.probit(inputs, [80] * 5, expected_highs(0, 0.3e-3, inputs, 80))[2]
    many = noise.probit(inputs, [320] * 5, expected_highs(0, 0.3e-3, inputs, 320))[2]
    assert many == close(few / 2, rel=1e-6)


@pytest.mark.parametrize("highs", [(40, 80, 0, 80, 0), (80, 80, 0, 80, 0)])
def test_separated_decisions_do_not_converge(noise, highs):
    inputs = [m * SIGMA for m in MULTIPLES]
    with pytest.raises(noise.FigureError, match="lost its information|did not converge"):
        noise.probit(inputs, [80] * 5, list(highs))


def test_decisions_that_go_the_wrong_way_fail(noise):
    inputs = [m * SIGMA for m in MULTIPLES]
    with pytest.raises(noise.FigureError, match="is not positive, so the decisions go the wrong way"):
        noise.probit(inputs, [80] * 5, [40, 11, 69, 1, 79])


def test_iteration_limit(noise, monkeypatch):
    inputs = [m * SIGMA for m in MULTIPLES]
    highs = list(PAIR_HIGHS)
    iterations = noise.probit(inputs, [80] * 5, highs)[3]
    monkeypatch.setattr(noise, "MOST_ITERATIONS", iterations)
    assert noise.probit(inputs, [80] * 5, highs)[3] == iterations
    monkeypatch.setattr(noise, "MOST_ITERATIONS", iterations - 1)
    with pytest.raises(noise.FigureError, match=f"did not converge in {iterations - 1} iterations"):
        noise.probit(inputs, [80] * 5, highs)


def test_probit_does_not_depend_on_the_order_of_the_steps(noise):
    inputs = [m * SIGMA for m in MULTIPLES]
    highs = expected_highs(0.05e-3, 0.4e-3, inputs)
    forward = noise.probit(inputs, [80] * 5, highs)
    backward = noise.probit(inputs[::-1], [80] * 5, highs[::-1])
    assert backward[1] == close(forward[1], rel=1e-9)
    assert backward[2] == close(forward[2], rel=1e-9)


def test_all_inputs_at_zero_fail(noise):
    with pytest.raises(noise.FigureError, match="every step is at zero input"):
        noise.probit([0.0] * 5, [80] * 5, [40] * 5)


# referral, latch and reset shares

def test_referral_reads_where_the_gain_first_reaches_100(noise):
    phase, index, gain, base, kicks = noise.referral(referral_rows(), SETUP)
    assert phase == close(read_phase(), rel=1e-6)
    assert index == read_index()
    assert gain == close(growth(read_phase()), rel=1e-6)
    assert gain >= 100 > growth(read_phase() - STEP)
    assert base == 0
    for node, value in KICK_SPLITS.items():
        assert kicks[node] == close(value / CHARGE, rel=1e-6)


@pytest.mark.parametrize("base", [1e-6, -3e-6])
def test_referral_subtracts_the_zero_input_split(noise, base):
    phase, _, gain, found, kicks = noise.referral(referral_rows(base=base), SETUP)
    assert gain == close(growth(phase), rel=1e-6)
    assert found == close(base * growth(phase), rel=1e-6)
    assert kicks["p"] == close(KICK_SPLITS["p"] / CHARGE, rel=1e-6)


def last_phase():
    return (POINTS - 1) * STEP - EDGE_AT


def test_gain_that_never_reaches_100_fails(noise):
    rows = referral_rows(gain_amplitude=GAIN_STEP * 99 / growth(last_phase()))
    with pytest.raises(noise.FigureError, match="did not reach 100 before the end of the run"):
        noise.referral(rows, SETUP)


def test_gain_that_just_reaches_100_at_the_last_point_passes(noise):
    rows = referral_rows(kicks={node: 0.0 for node in KICK_SPLITS},
                         gain_amplitude=GAIN_STEP * 100.0001 / growth(last_phase()))
    phase = noise.referral(rows, SETUP)[0]
    assert phase == close(last_phase(), rel=1e-6)


@pytest.mark.parametrize("split, passes", [(0.1998, True), (0.2002, False)])
def test_kick_split_past_the_linear_range_fails(noise, split, passes):
    rows = referral_rows(kicks=dict(KICK_SPLITS, outp=split))
    if passes:
        assert noise.referral(rows, SETUP)[4]["outp"] == close(split / CHARGE, rel=1e-6)
    else:
        with pytest.raises(noise.FigureError, match="referral run ko split 200.2 mV"):
            noise.referral(rows, SETUP)


def test_edge_off_the_grid_fails(noise):
    with pytest.raises(noise.FigureError, match="off the 5 ps grid"):
        noise.referral(referral_rows(), dict(SETUP, edge=EDGE_AT + 1e-12))


def test_splits_are_read_by_run(noise, tmp_path):
    write_splits(tmp_path / "splits.dat", referral_rows())
    rows = noise.read_splits(tmp_path / "splits.dat", noise.REFERRAL_RUNS, END)
    assert list(rows) == ["zero", "gain", "kp", "kq", "ko", "kn"]
    assert rows["gain"][read_index()] == close(GAIN_STEP * growth(read_phase()), rel=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda rows: rows.pop("kn"), "lacks run kn"),
    (lambda rows: rows.update(kx=rows["kp"]), "unknown run 'kx'"),
    (lambda rows: rows.update(gain=rows["gain"][:-1]), "run gain holds 307 values, expected 308"),
    (lambda rows: rows.update(zero=rows["zero"] + [0.0]), "run zero holds 309 values, expected 308"),
])
def test_bad_split_rows_fail(noise, tmp_path, damage, message):
    rows = referral_rows()
    damage(rows)
    write_splits(tmp_path / "splits.dat", rows)
    with pytest.raises(noise.FigureError, match=message):
        noise.read_splits(tmp_path / "splits.dat", noise.REFERRAL_RUNS, END)


@pytest.mark.parametrize("text, message", [
    ("zero 1 x\n", "not a number in run zero"),
    ("zero 1 nan\n", "run zero is not finite"),
    ("zero 1 2\nzero 1 2\n", "a second row for run zero"),
])
def test_garbled_split_rows_fail(noise, tmp_path, text, message):
    path = tmp_path / "splits.dat"
    path.write_text(text)
    with pytest.raises(noise.FigureError, match=message):
        noise.read_splits(path, ("zero",), STEP)


def test_missing_split_file_fails(noise, tmp_path):
    with pytest.raises(noise.FigureError, match="no file"):
        noise.read_splits(tmp_path / "absent.dat", ("zero",), END)


def test_latch_share_is_the_spread_over_the_gain(noise):
    g = growth(read_phase())
    sigma, error, mean = noise.latch_share(latch_rows(), read_index(), read_phase(), g)
    assert sigma == close(expected_latch(), rel=1e-6)
    assert error == close(sigma / math.sqrt(2 * 31), rel=1e-9)
    assert mean == close(sum(LATCH_SPLITS) / 32, rel=1e-6)


@pytest.mark.parametrize("spread, passes", [(1.05e-6, True), (0.95e-6, False)])
def test_latch_run_without_noise_fails(noise, spread, passes):
    splits = [1e-3 + spread * (-1) ** c for c in range(32)]
    arguments = (latch_rows(splits), read_index(), read_phase(), growth(read_phase()))
    if passes:
        assert noise.latch_share(*arguments)[0] > 0
    else:
        with pytest.raises(noise.FigureError, match="under 1 uV, so it was not applied"):
            noise.latch_share(*arguments)


@pytest.mark.parametrize("split, passes", [(-0.1998, True), (-0.2002, False)])
def test_latch_split_past_the_linear_range_fails(noise, split, passes):
    splits = list(LATCH_SPLITS)
    splits[5] = split
    arguments = (latch_rows(splits), read_index(), read_phase(), growth(read_phase()))
    if passes:
        noise.latch_share(*arguments)
    else:
        with pytest.raises(noise.FigureError, match="latch run 5 split -200.2 mV"):
            noise.latch_share(*arguments)


def test_latch_runs_must_number_32(noise, tmp_path):
    rows = latch_rows()
    rows.pop("31")
    write_splits(tmp_path / "latch.dat", rows)
    with pytest.raises(noise.FigureError, match="lacks run 31"):
        noise.read_splits(tmp_path / "latch.dat", [str(run) for run in range(32)], END)


def test_reset_share_is_kt_over_c_through_the_kicks(noise):
    kicks = {node: value / CHARGE for node, value in KICK_SPLITS.items()}
    symmetric = [[(CAPACITANCES[i][j] + CAPACITANCES[j][i]) / 2 for j in range(4)] for i in range(4)]
    g = growth(read_phase())
    assert noise.reset_share(symmetric, kicks, g, KELVIN) == close(expected_reset())


def test_reset_share_of_a_single_node(noise):
    kicks = {"p": 1e15, "q": 0.0, "outp": 0.0, "outn": 0.0}
    matrix = [[6e-15, 0, 0, 0], [0, 6e-15, 0, 0], [0, 0, 10e-15, 0], [0, 0, 0, 10e-15]]
    # kT/C on P is sqrt(kT / 6 fF); a kick of 1 V per fC moves the split by 6 V per volt on P
    expected = math.sqrt(BOLTZMANN * KELVIN / 6e-15) * 6 / 100
    assert noise.reset_share(matrix, kicks, 100.0, KELVIN) == close(expected)


def test_reset_share_without_kicks_fails(noise):
    with pytest.raises(noise.FigureError, match="not positive"):
        noise.reset_share(CAPACITANCES, {node: 0.0 for node in KICK_SPLITS}, 100.0, KELVIN)


@pytest.mark.parametrize("shares", [
    [(3e-4, 3e-5), (1e-4, 1e-5), (5e-5, 0.0)],
    [(5e-5, 0.0), (1e-4, 1e-5), (3e-4, 3e-5)],
])
def test_shares_add_by_root_sum_of_squares(noise, shares):
    total, error = noise.combine(shares)
    assert total == close(math.sqrt(9e-8 + 1e-8 + 2.5e-9))
    assert error == close(math.sqrt((3e-4 * 3e-5) ** 2 + (1e-4 * 1e-5) ** 2) / total)


# the whole script

def run_script(repository, folder, temperature="-40"):
    env = {"SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    if temperature is not None:
        env["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, str(repository / "benches" / "noise_post.py"), str(folder)],
                          capture_output=True, text=True, env=env)


def figures_of(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


def test_script_prints_the_total_and_each_share(repository, noise, tmp_path):
    result = run_script(repository, run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["sigma_mv", "sigma_error_mv", "pair_mv", "pair_error_mv", "latch_mv",
                             "latch_error_mv", "reset_mv"]
    inputs = [m * SIGMA for m in MULTIPLES]
    _, pair, pair_error, _ = noise.probit(inputs, [80] * 5, list(PAIR_HIGHS))
    latch, reset = expected_latch(), expected_reset()
    total = math.sqrt(pair ** 2 + latch ** 2 + reset ** 2)
    assert figures["pair_mv"] == close(pair * 1e3, rel=1e-5)
    assert figures["pair_error_mv"] == close(pair_error * 1e3, rel=1e-5)
    assert figures["latch_mv"] == close(latch * 1e3, rel=1e-5)
    assert figures["latch_error_mv"] == close(latch / math.sqrt(62) * 1e3, rel=1e-5)
    assert figures["reset_mv"] == close(reset * 1e3, rel=1e-5)
    assert figures["sigma_mv"] == close(total * 1e3, rel=1e-5)
    error = math.sqrt((pair * pair_error) ** 2 + (latch * latch / math.sqrt(62)) ** 2) / total
    assert figures["sigma_error_mv"] == close(error * 1e3, rel=1e-5)
    assert "fit: mu" in result.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda f: (f / "noise_decisions.dat").write_text(""), "hold 0 rows, expected 400"),
    (lambda f: (f / "noise_counts.dat").unlink(), "no file"),
    (lambda f: write_counts(f, PAIR_HIGHS, per_step=0), "step 0 holds no decisions"),
    (lambda f: (write_decisions(f, decision_rows((80,) * 5)), write_counts(f, (80,) * 5)),
     "every decision read high, at every step"),
    (lambda f: (write_decisions(f, decision_rows((40, 80, 0, 80, 0))), write_counts(f, (40, 80, 0, 80, 0))),
     "lost its information|did not converge"),
    (lambda f: (f / "noise_latch_splits.dat").unlink(), "no file"),
    (lambda f: (f / "noise_caps.dat").unlink(), "no file"),
    (lambda f: (f / "noise_referral.dat").write_text("zero 1 2\n"), "run zero holds 2 values, expected 308"),
    (lambda f: write_setup(f, amplitude=None), "lacks amplitude"),
])
def test_script_fails_without_a_figure(repository, tmp_path, damage, message):
    folder = run_folder(tmp_path)
    damage(folder)
    result = run_script(repository, folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("noise_post.py: ")
    assert any(part in result.stderr for part in message.split("|"))


def test_script_needs_the_temperature(repository, tmp_path):
    result = run_script(repository, run_folder(tmp_path), temperature=None)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_TEMP is not set" in result.stderr


def test_script_needs_a_run_folder(repository, tmp_path):
    result = run_script(repository, tmp_path / "absent")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no run folder" in result.stderr
