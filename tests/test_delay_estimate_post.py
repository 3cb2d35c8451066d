import importlib.util
import math
import subprocess
import sys

import pytest


@pytest.fixture(scope="module")
def estimate(repository):
    path = repository / "benches" / "checks" / "delay_estimate_post.py"
    spec = importlib.util.spec_from_file_location("delay_estimate_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


VDD = 1.2
PERIOD = 4e-9
EDGE = 50e-12
PEAK_TIME = 50e-12
PEAK = 1.3
SLOPE = 2e9  # V/s at which the winning source node falls after its peak
THRESHOLD = 0.7
TURN_ON = PEAK_TIME + (PEAK - (VDD - THRESHOLD)) / SLOPE  # 450 ps
OFFSET = 0.1  # the losing source node stays this far above the winning one
CURRENT = 20e-6
GM = (1e-4, 6e-5, 2e-5, 2e-5)  # latch n on A and B, latch p on A and B: 100 uS per side
CAPACITANCES = {"p": 6e-15, "q": 6e-15, "outp": 10e-15, "outn": 10e-15}
SWING = VDD / 2


def close(value, rel=1e-9):
    # pytest.approx also allows 1e-12 absolute, which is a whole picosecond here
    return pytest.approx(value, rel=rel, abs=0)


def expected(current=CURRENT, gm=sum(GM) / 2, dv0=OFFSET, peak_time=PEAK_TIME, peak=PEAK,
             c_source=6e-15, c_output=10e-15):
    t_int = peak_time + c_source * (peak - (VDD - THRESHOLD)) / current
    t_reg = c_output / gm * math.log(SWING / dv0)
    fall = current * t_reg / (c_source + c_output)
    if fall >= SWING:
        return t_int, t_reg, t_int + (c_source + c_output) * SWING / current
    return t_int, t_reg, t_int + t_reg + c_output * (SWING - fall) / current


# one decision, side A winning, from the clock's rise at 0

def winning_source(local, floor=0.1):
    if local < PEAK_TIME:
        return VDD + (PEAK - VDD) * local / PEAK_TIME
    return max(floor, PEAK - SLOPE * (local - PEAK_TIME))


def one_cycle(step=10e-12, stop=1e-9, current=CURRENT, offset=OFFSET, floor=0.1, gm=GM):
    times = [i * step for i in range(int(round(stop / step)) + 1)]
    p = [winning_source(t, floor) for t in times]
    q = [value + offset if t >= PEAK_TIME else value for t, value in zip(times, p)]
    outn = [VDD if t <= TURN_ON else max(0.0, VDD - 1e9 * (t - TURN_ON)) for t in times]
    waves = {
        "clk": [VDD] * len(times), "outp": [VDD] * len(times), "outn": outn, "p": p, "q": q,
        "pair_a": [current] * len(times), "pair_b": [0.75 * current] * len(times),
        "vth_a": [THRESHOLD] * len(times), "vth_b": [THRESHOLD] * len(times),
    }
    for name, value in zip(("gm_n_a", "gm_n_b", "gm_p_a", "gm_p_b"), gm):
        waves[name] = [value] * len(times)
    return times, waves


def run_cycle(estimate, times, waves, capacitances=CAPACITANCES):
    return estimate.cycle_estimate(times, waves, 0.0, times[-1], estimate.SIDES[0], capacitances, VDD)


def test_one_decision_follows_the_model(estimate):
    times, waves = one_cycle()
    result = run_cycle(estimate, times, waves)
    t_int, t_reg, total = expected()
    assert result["latch_on"] == close(TURN_ON, rel=1e-6)
    assert result["t_int"] == close(t_int, rel=1e-6)
    assert result["tau"] == close(100e-12, rel=1e-9)
    assert result["t_reg"] == close(t_reg, rel=1e-6)
    assert result["dv0"] == close(OFFSET, rel=1e-6)
    assert result["swing"] == close(SWING, rel=1e-6)
    assert result["estimate"] == close(total, rel=1e-6)
    assert result["two_term"] == close(t_int + t_reg, rel=1e-6)


@pytest.mark.parametrize("share", [1 - 1e-6, 1 + 1e-6])
def test_output_reaching_half_supply_around_the_end_of_regeneration(estimate, share):
    # the gm that makes the common-mode drop during regeneration this share of the swing
    gm_side = CURRENT * 10e-15 * math.log(SWING / OFFSET) / (16e-15 * share * SWING)
    times, waves = one_cycle(gm=(gm_side, gm_side, 0.0, 0.0))
    result = run_cycle(estimate, times, waves)
    t_int, t_reg, _ = expected(gm=gm_side)
    if share < 1:
        fall = CURRENT * t_reg / 16e-15
        total = t_int + t_reg + 10e-15 * (SWING - fall) / CURRENT
    else:
        total = t_int + 16e-15 * SWING / CURRENT
    assert result["estimate"] == close(total, rel=1e-9)


@pytest.mark.parametrize("order", ["first", "second"])
def test_integration_starts_at_the_higher_peak_in_either_order(estimate, order):
    times, waves = one_cycle()
    early, late = (1.35, 1.33) if order == "first" else (1.33, 1.35)
    waves["p"][2], waves["p"][6] = early, late
    result = run_cycle(estimate, times, waves)
    peak_time = 20e-12 if order == "first" else 60e-12
    t_int, _, _ = expected(peak_time=peak_time, peak=1.35)
    assert result["t_int"] == close(t_int, rel=1e-6)


def test_latch_turns_on_at_its_first_crossing(estimate):
    times, waves = one_cycle()
    start = round(TURN_ON / 10e-12)
    for i in range(start + 1, start + 4):
        waves["p"][i] = 0.52
    result = run_cycle(estimate, times, waves)
    assert result["latch_on"] == close(TURN_ON, rel=1e-6)


@pytest.mark.parametrize("order", ["first", "second"])
def test_gm_read_where_the_outputs_are_closest_in_either_order(estimate, order):
    times, waves = one_cycle()
    start = round(TURN_ON / 10e-12)
    for i in range(start, len(times)):
        waves["outp"][i] = waves["outn"][i] + 0.05
    near, nearer = (start + 3, start + 8) if order == "first" else (start + 8, start + 3)
    waves["outp"][near] = waves["outn"][near] + 0.004
    waves["outp"][nearer] = waves["outn"][nearer] - 0.001
    waves["gm_n_a"][near] = 3e-4
    waves["gm_n_a"][nearer] = 5e-4
    result = run_cycle(estimate, times, waves)
    assert result["gm"] == close((5e-4 + 6e-5 + 2e-5 + 2e-5) / 2, rel=1e-12)


def test_worst_cycle_picked_in_either_order(estimate):
    low, high = {"estimate": 300e-12}, {"estimate": 310e-12}
    assert estimate.worst([low, high]) is high
    assert estimate.worst([high, low]) is high


# limits of one decision

@pytest.mark.parametrize("floor, fails", [(0.5 + 1e-6, True), (0.5 - 1e-6, False)])
def test_latch_that_never_reaches_its_threshold_fails(estimate, floor, fails):
    times, waves = one_cycle(floor=floor)
    if fails:
        with pytest.raises(estimate.FigureError, match="never reached its threshold"):
            run_cycle(estimate, times, waves)
    else:
        assert run_cycle(estimate, times, waves)["latch_on"] > 0


@pytest.mark.parametrize("offset, fails", [
    (SWING * (1 + 1e-6), True), (SWING * (1 - 1e-6), False), (0.0, True), (1e-9, False),
])
def test_source_difference_outside_zero_to_the_swing_fails(estimate, offset, fails):
    times, waves = one_cycle(offset=offset)
    if fails:
        with pytest.raises(estimate.FigureError, match="P and Q differ"):
            run_cycle(estimate, times, waves)
    else:
        assert run_cycle(estimate, times, waves)["estimate"] > 0


@pytest.mark.parametrize("current, fails", [(0.0, True), (-1e-12, True), (1e-12, False)])
def test_pair_current_must_be_positive(estimate, current, fails):
    times, waves = one_cycle(current=current)
    if fails:
        with pytest.raises(estimate.FigureError, match="pair current"):
            run_cycle(estimate, times, waves)
    else:
        assert run_cycle(estimate, times, waves)["estimate"] > 0


@pytest.mark.parametrize("gm, fails", [((0.0, 0.0, 0.0, 0.0), True), ((1e-12, 0.0, 0.0, 0.0), False)])
def test_latch_gm_must_be_positive(estimate, gm, fails):
    times, waves = one_cycle(gm=gm)
    if fails:
        with pytest.raises(estimate.FigureError, match="latch gm"):
            run_cycle(estimate, times, waves)
    else:
        assert run_cycle(estimate, times, waves)["estimate"] > 0


def test_output_already_at_half_supply_fails(estimate):
    times, waves = one_cycle()
    waves["outn"] = [VDD / 2] * len(times)
    with pytest.raises(estimate.FigureError, match="swing of 0 mV"):
        run_cycle(estimate, times, waves)


# files

def clock_wave(times):
    values = []
    for t in times:
        phase = t % PERIOD
        if phase < PERIOD / 2 - EDGE / 2:
            v = 0.0
        elif phase < PERIOD / 2 + EDGE / 2:
            v = VDD * (phase - PERIOD / 2 + EDGE / 2) / EDGE
        elif phase < PERIOD - EDGE / 2:
            v = VDD
        else:
            v = VDD * (PERIOD + EDGE / 2 - phase) / EDGE
        values.append(0.0 if t > 4 * PERIOD - EDGE / 2 else v)
    return values


def four_cycles(currents, step=5e-12):
    """Four decisions, side A winning in even cycles and side B in odd ones, each with its own pair current."""
    times = [i * step for i in range(int(round(4 * PERIOD / step)) + 1)]
    waves = {name: [] for name in ("outp", "outn", "p", "q", "pair_a", "pair_b", "vth_a", "vth_b",
                                   "gm_n_a", "gm_n_b", "gm_p_a", "gm_p_b")}
    for t in times:
        cycle = min(3, int(t // PERIOD))
        local = t - (cycle * PERIOD + PERIOD / 2)
        high = 0 <= local < PERIOD / 2 - EDGE / 2
        winner = winning_source(local) if high else VDD
        loser = winner + OFFSET if high and local >= PEAK_TIME else winner
        falling = VDD if not high or local <= TURN_ON else max(0.0, VDD - 1e9 * (local - TURN_ON))
        a_wins = cycle % 2 == 0
        waves["p"].append(winner if a_wins else loser)
        waves["q"].append(loser if a_wins else winner)
        waves["outn"].append(falling if a_wins else VDD)
        waves["outp"].append(VDD if a_wins else falling)
        current = currents[cycle] if high else 0.0
        waves["pair_a"].append(current if a_wins else 0.75 * current)
        waves["pair_b"].append(0.75 * current if a_wins else current)
        for name in ("vth_a", "vth_b"):
            waves[name].append(THRESHOLD)
        for name, value in zip(("gm_n_a", "gm_n_b", "gm_p_a", "gm_p_b"), GM):
            waves[name].append(value if high else 0.0)
    waves["clk"] = clock_wave(times)
    return times, waves


def write_run(estimate, folder, currents=(20e-6, 16e-6, 18e-6, 20e-6), capacitances=CAPACITANCES):
    times, waves = four_cycles(currents)
    lines = []
    for i, t in enumerate(times):
        lines.append(" ".join(f"{t:.10e} {waves[name][i]:.10e}" for name in estimate.WAVES))
    (folder / "delay_estimate_wave.dat").write_text("\n".join(lines) + "\n")
    (folder / "delay_estimate_caps.dat").write_text(
        "".join(f"{node} {value:.6E}\n" for node, value in capacitances.items()))


def run_post(repository, folder, vdd="1.2"):
    env = {"PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(repository / "benches" / "checks" / "delay_estimate_post.py"),
                           str(folder)], capture_output=True, text=True, env=env, timeout=120)


@pytest.mark.parametrize("currents, slowest", [
    ((20e-6, 16e-6, 18e-6, 20e-6), 16e-6),
    ((20e-6, 18e-6, 16e-6, 20e-6), 16e-6),
    ((15e-6, 18e-6, 16e-6, 20e-6), 15e-6),
    ((20e-6, 18e-6, 16e-6, 15e-6), 15e-6),
])
def test_command_prints_the_slowest_decision(estimate, repository, tmp_path, currents, slowest):
    write_run(estimate, tmp_path, currents)
    run = run_post(repository, tmp_path)
    assert run.returncode == 0, run.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    t_int, t_reg, total = expected(current=slowest)
    assert figures["delay_estimate_ps"] == close(total * 1e12, rel=1e-4)
    assert figures["t_int_ps"] == close(t_int * 1e12, rel=1e-4)
    assert figures["t_reg_ps"] == close(t_reg * 1e12, rel=1e-4)
    assert figures["two_term_ps"] == close((t_int + t_reg) * 1e12, rel=1e-4)
    assert figures["i_pair_ua"] == close(slowest * 1e6, rel=1e-6)
    assert figures["tau_ps"] == close(100, rel=1e-6)
    assert figures["c_source_ff"] == close(6, rel=1e-6)
    assert figures["c_output_ff"] == close(10, rel=1e-6)


CAPS = "p 6E-15\nq 6E-15\noutp 1E-14\noutn 1E-14\n"


@pytest.mark.parametrize("text, message", [
    (None, "no file"),
    ("", "lacks p, q, outp, outn"),
    ("p 6E-15\nq 6E-15\noutp 1E-14\n", "lacks outn"),
    ("p 6E-15\nq 6E-15\noutp 1E-14\noutn\n", "outn holds 0 values, expected 1"),
    ("p 6E-15\nq 6E-15\noutp 1E-14\noutn 1E-14 2\n", "outn holds 2 values, expected 1"),
    ("p 6E-15\nq 6E-15\noutp 1E-14\noutn 1,0E-14\n", "not a number"),
    ("p 6E-15\nq 6E-15\noutp 1E-14\nout 1E-14\n", "unknown node 'out'"),
    (CAPS + "p 6E-15\n", "a second row for p"),
    ("p 6E-15\nq 6E-15\noutp 1E-14\noutn nan\n", "outn is not finite"),
    ("p 6E-15\nq 0\noutp 1E-14\noutn 1E-14\n", "capacitance of 0"),
    ("p 6E-15\nq -1E-18\noutp 1E-14\noutn 1E-14\n", "q has a capacitance of -1e-18"),
])
def test_bad_capacitance_file_fails(estimate, tmp_path, text, message):
    path = tmp_path / "delay_estimate_caps.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(estimate.FigureError, match=message):
        estimate.read_capacitances(path)


def test_least_positive_capacitance_is_read(estimate, tmp_path):
    path = tmp_path / "delay_estimate_caps.dat"
    path.write_text("p 1E-18\nq 6E-15\noutp 1E-14\noutn 1E-14\n")
    assert estimate.read_capacitances(path)["p"] == 1e-18


@pytest.mark.parametrize("case", [
    "no_caps", "empty_caps", "garbled_caps", "no_wave", "empty_wave", "garbled_wave", "missing_quantity",
    "no_vdd", "no_folder",
])
def test_command_fails_without_printing_a_figure(estimate, repository, tmp_path, case):
    write_run(estimate, tmp_path)
    wave = tmp_path / "delay_estimate_wave.dat"
    caps = tmp_path / "delay_estimate_caps.dat"
    folder, vdd = tmp_path, "1.2"
    if case == "no_caps":
        caps.unlink()
    elif case == "empty_caps":
        caps.write_text("")
    elif case == "garbled_caps":
        caps.write_text(caps.read_text().replace("outn 1", "outn x"))
    elif case == "no_wave":
        wave.unlink()
    elif case == "empty_wave":
        wave.write_text("")
    elif case == "garbled_wave":
        lines = wave.read_text().splitlines()
        lines[100] = lines[100].replace("e", "#", 3)
        wave.write_text("\n".join(lines) + "\n")
    elif case == "missing_quantity":
        wave.write_text("\n".join(" ".join(line.split()[:-2]) for line in wave.read_text().splitlines()) + "\n")
    elif case == "no_vdd":
        vdd = None
    elif case == "no_folder":
        folder = tmp_path / "nothing"
    run = run_post(repository, folder, vdd)
    assert run.returncode == 1
    assert "=" not in run.stdout
    assert run.stderr.startswith("delay_estimate_post.py: ")
