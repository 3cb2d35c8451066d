import importlib.util
import subprocess
import sys

import pytest

VDD = 1.2
PERIOD = 4e-9
RAMP = 60e-12  # 0 to 100 %, with its corners on the time grid
STEP = 5e-12
STOP = PERIOD + 1.1e-9
RISE = PERIOD / 2  # the clock's half-supply crossings
FALL = PERIOD
START = RISE - RAMP / 2 + 0.01 * RAMP  # its rise through 1 % of the supply
END = FALL + 1e-9


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


@pytest.fixture(scope="module")
def kickback(repository):
    path = repository / "benches" / "kickback_post.py"
    spec = importlib.util.spec_from_file_location("kickback_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# synthetic runs

def timeline(stop=STOP):
    return [i * STEP for i in range(int(round(stop / STEP)) + 1)]


def clock_wave(times, low=0.0):
    """One reset and one evaluation."""
    values = []
    for t in times:
        if t < RISE - RAMP / 2:
            v = low
        elif t < RISE + RAMP / 2:
            v = low + (VDD - low) * (t - RISE + RAMP / 2) / RAMP
        elif t < FALL - RAMP / 2:
            v = VDD
        elif t < FALL + RAMP / 2:
            v = VDD * (FALL + RAMP / 2 - t) / RAMP
        else:
            v = 0.0
        values.append(v)
    return values


def pwl(times, points):
    """Piecewise linear through (time, value) points, flat outside them."""
    values = []
    for t in times:
        if t <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t < t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def input_wave(times, base, kick, spike=None):
    """INP at base until the edge, down by kick over 200 ps, back over 600 ps after the fall; spike is
    (time, size) of a 10 ps triangle."""
    values = pwl(times, [(0, base), (RISE, base), (RISE + 200e-12, base - kick), (FALL, base - kick),
                         (FALL + 600e-12, base)])
    if spike is not None:
        at, size = spike
        values = [v + size * max(0.0, 1 - abs(t - at) / 10e-12) for t, v in zip(times, values)]
    return values


def output_wave(times, low):
    return pwl(times, [(0, VDD), (RISE + 300e-12, VDD), (RISE + 400e-12, low), (FALL, low), (FALL + 200e-12, VDD)])


def case_waves(kick, base=1.2, loser="outn", loser_low=0.0, winner_low=VDD, spike=None, stop=STOP, clock_low=0.0):
    times = timeline(stop)
    series = {
        "clk": clock_wave(times, clock_low),
        "inp": input_wave(times, base, kick, spike),
        "outp": output_wave(times, loser_low if loser == "outp" else winner_low),
        "outn": output_wave(times, loser_low if loser == "outn" else winner_low),
    }
    return times, series


def write_waves(path, times, series):
    lines = [" ".join(f"{t:.12e} {series[name][i]:.12e}" for name in ("clk", "inp", "outp", "outn"))
             for i, t in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")


def synthetic_run(folder, armed=0.15, held=0.08):
    write_waves(folder / "kickback_armed.dat", *case_waves(armed))
    write_waves(folder / "kickback_held.dat", *case_waves(held, base=0.7, loser="outp"))


# the window

def test_window_runs_from_the_start_of_the_edge_to_1_ns_after_the_fall(kickback):
    times, series = case_waves(0.1)
    start, rise, fall, stop = kickback.decision_window(times, series["clk"], VDD)
    assert start == near(START)
    assert rise == near(RISE)
    assert fall == near(FALL)
    assert stop == near(END)


@pytest.mark.parametrize("low, fails", [(0.01 * VDD + 1e-3, True), (0.01 * VDD - 1e-3, False)])
def test_clock_that_never_starts_below_1_percent_fails(kickback, low, fails):
    times, series = case_waves(0.1, clock_low=low)
    if fails:
        with pytest.raises(kickback.FigureError, match="never rose through 0.012 V"):
            kickback.decision_window(times, series["clk"], VDD)
    else:
        assert kickback.decision_window(times, series["clk"], VDD)[0] < RISE


def test_second_rise_of_the_clock_fails(kickback):
    times, series = case_waves(0.1)
    clock = [v if t < FALL + 0.5e-9 else VDD for t, v in zip(times, series["clk"])]
    with pytest.raises(kickback.FigureError, match="rose 2 and fell 1 times"):
        kickback.decision_window(times, clock, VDD)


def test_clock_without_an_edge_fails(kickback):
    times, _ = case_waves(0.1)
    with pytest.raises(kickback.FigureError, match="rose 0 and fell 0 times"):
        kickback.decision_window(times, [0.0] * len(times), VDD)


# the peak

def test_peak_is_the_excursion_from_the_level_at_the_start(kickback):
    times, series = case_waves(0.15, base=1.21)
    base, excursion, instant = kickback.peak_excursion(times, series["inp"], START, END)
    assert base == near(1.21)
    assert excursion == near(-0.15)
    assert RISE + 200e-12 <= instant <= FALL


@pytest.mark.parametrize("kick, spike, expected", [
    (0.10, 0.12, -0.10),
    (0.10, 0.22, 0.12),
    (-0.10, -0.22, -0.12),
    (-0.10, -0.12, 0.10),
])
def test_peak_keeps_the_greater_size_of_either_sign(kickback, kick, spike, expected):
    times, series = case_waves(kick, spike=(3e-9, spike))
    _, excursion, _ = kickback.peak_excursion(times, series["inp"], START, END)
    assert excursion == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("at, counted", [
    (START - 15e-12, False),
    (START + 15e-12, True),
    (END - 15e-12, True),
    (END + 15e-12, False),
])
def test_spike_counts_only_inside_the_window(kickback, at, counted):
    times, series = case_waves(0.05, spike=(at, -0.3))
    # a spike before the start moves nothing, because the level is read at the start
    _, excursion, _ = kickback.peak_excursion(times, series["inp"], START, END)
    if counted:
        assert excursion < -0.2
    else:
        assert excursion == near(-0.05)


def test_run_that_ends_before_the_window_does_fails(kickback, tmp_path):
    path = tmp_path / "kickback_armed.dat"
    write_waves(path, *case_waves(0.1, stop=END - 10e-12))
    with pytest.raises(kickback.FigureError, match="no data at"):
        kickback.case_reading(path, "outn", VDD)


# the decision

@pytest.mark.parametrize("low, fails", [(VDD / 2 + 0.01, True), (VDD / 2 - 0.01, False)])
def test_output_must_fall_below_half_supply(kickback, tmp_path, low, fails):
    path = tmp_path / "kickback_armed.dat"
    write_waves(path, *case_waves(0.1, loser_low=low))
    if fails:
        with pytest.raises(kickback.FigureError, match="neither output fell"):
            kickback.case_reading(path, "outn", VDD)
    else:
        assert kickback.case_reading(path, "outn", VDD)["output"] == "outn"


@pytest.mark.parametrize("low, fails", [(VDD / 2 - 0.01, True), (VDD / 2 + 0.01, False)])
def test_winner_dipping_below_half_supply_fails(kickback, tmp_path, low, fails):
    path = tmp_path / "kickback_armed.dat"
    write_waves(path, *case_waves(0.1, winner_low=low))
    if fails:
        with pytest.raises(kickback.FigureError, match="OUTP and OUTN fell"):
            kickback.case_reading(path, "outn", VDD)
    else:
        assert kickback.case_reading(path, "outn", VDD)["output"] == "outn"


def test_armed_decision_the_wrong_way_fails(kickback, tmp_path):
    path = tmp_path / "kickback_armed.dat"
    write_waves(path, *case_waves(0.1, loser="outp"))
    with pytest.raises(kickback.FigureError, match="OUTP fell where OUTN had to"):
        kickback.case_reading(path, "outn", VDD)


@pytest.mark.parametrize("loser", ["outp", "outn"])
def test_held_decision_may_go_either_way(kickback, tmp_path, loser):
    path = tmp_path / "kickback_held.dat"
    write_waves(path, *case_waves(0.1, base=0.7, loser=loser))
    assert kickback.case_reading(path, None, VDD)["output"] == loser


# the worst case

@pytest.mark.parametrize("armed, held, worst", [(0.15, 0.08, "armed"), (0.08, 0.15, "held")])
def test_worst_case_is_the_greater_excursion(kickback, tmp_path, armed, held, worst):
    synthetic_run(tmp_path, armed, held)
    readings, found = kickback.figures(tmp_path, VDD)
    assert found == worst
    assert readings["armed"]["excursion"] == near(-armed)
    assert readings["held"]["excursion"] == near(-held)


# reading

@pytest.mark.parametrize("text, message", [
    ("", "holds 0 time points"),
    ("0 0 0 1.2 0 x 0 1.2\n", "not a number"),
    ("0 0 0 1.2 0 1.2\n", "6 columns, expected 8"),
])
def test_empty_or_garbled_file_fails(kickback, tmp_path, text, message):
    synthetic_run(tmp_path)
    (tmp_path / "kickback_held.dat").write_text(text)
    with pytest.raises(kickback.FigureError, match=f"held: .*{message}"):
        kickback.figures(tmp_path, VDD)


def test_missing_file_fails(kickback, tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "kickback_armed.dat").unlink()
    with pytest.raises(kickback.FigureError, match="armed: no file"):
        kickback.figures(tmp_path, VDD)


# the command

def run_post(repository, folder, vdd="1.2"):
    env = {"PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    command = [sys.executable, str(repository / "benches" / "kickback_post.py"), str(folder)]
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=60)


def test_command_prints_the_worst_case_and_logs_both(repository, tmp_path):
    synthetic_run(tmp_path, 0.15, 0.08)
    run = run_post(repository, tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["kickback_mv = 150"]
    assert "armed: INP 1.2 V" in run.stderr
    assert "held: INP 0.7 V" in run.stderr
    assert "peak -80 mV" in run.stderr
    assert "kickback_mv is the armed case" in run.stderr
    assert "=" not in run.stderr


@pytest.mark.parametrize("case", ["no_armed", "empty_held", "garbled_armed", "no_vdd", "bad_vdd", "no_folder"])
def test_command_fails_without_printing_a_figure(repository, tmp_path, case):
    synthetic_run(tmp_path)
    folder, vdd = tmp_path, "1.2"
    if case == "no_armed":
        (tmp_path / "kickback_armed.dat").unlink()
    elif case == "empty_held":
        (tmp_path / "kickback_held.dat").write_text("")
    elif case == "garbled_armed":
        text = (tmp_path / "kickback_armed.dat").read_text().splitlines()
        text[500] = text[500].replace("e", "x", 1)
        (tmp_path / "kickback_armed.dat").write_text("\n".join(text) + "\n")
    elif case == "no_vdd":
        vdd = None
    elif case == "bad_vdd":
        vdd = "1,2"
    elif case == "no_folder":
        folder = tmp_path / "nothing"
    run = run_post(repository, folder, vdd)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("kickback_post.py: ")
