import importlib.util
import subprocess
import sys

import pytest

VDD = 1.2
PERIOD = 4e-9
EDGE = 50e-12
STEP = 5e-12
MOVE = 100e-12
FF = 1e-15


def near(value, rel=1e-6):
    """Relative error alone, because pytest.approx also passes anything within 1e-12 of the value,
    and so any charge or capacitance here."""
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture(scope="module")
def energy(repository):
    path = repository / "benches" / "checks" / "energy_nodes_post.py"
    spec = importlib.util.spec_from_file_location("energy_nodes_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# synthetic runs

def timeline(stop=4 * PERIOD):
    return [i * STEP for i in range(int(round(stop / STEP)) + 1)]


def clock_wave(times, cycles=4, glitch=None):
    """Low for half a period, then high, with linear edges; glitch is the peak of a short pulse
    in the middle of each reset phase."""
    values = []
    for t in times:
        phase = t % PERIOD
        rise = PERIOD / 2
        if phase < rise - EDGE / 2:
            v = 0.0
            if glitch is not None and abs(phase - PERIOD / 4) < 2 * STEP:
                v = glitch
        elif phase < rise + EDGE / 2:
            v = VDD * (phase - rise + EDGE / 2) / EDGE
        elif phase < PERIOD - EDGE / 2:
            v = VDD
        else:
            v = VDD * (PERIOD + EDGE / 2 - phase) / EDGE
        values.append(0.0 if t > cycles * PERIOD - EDGE / 2 else v)
    return values


def node_wave(times, high, lows):
    """At high in reset; falls to lows[cycle] over 100 ps soon after each rising edge, and comes
    back as soon after the falling edge."""
    values = []
    for t in times:
        v = high
        for cycle, low in enumerate(lows):
            fall = cycle * PERIOD + PERIOD / 2 + 20e-12
            back = (cycle + 1) * PERIOD + 20e-12
            if fall <= t < back:
                v = high + (low - high) * min(1.0, (t - fall) / MOVE)
            elif back <= t < back + MOVE:
                v = low + (high - low) * (t - back) / MOVE
        values.append(v)
    return values


def waves(losers=("outn", "outp", "outn", "outp"), dip=0.3, loser_low=0.0, cycles=4, glitch=None):
    times = timeline()
    outputs = {name: [loser_low if loser == name else VDD - dip for loser in losers] for name in ("outp", "outn")}
    series = {
        "clk": clock_wave(times, cycles, glitch),
        "p": node_wave(times, VDD, [0.0] * 4),
        "q": node_wave(times, VDD, [0.0] * 4),
        "outp": node_wave(times, VDD, outputs["outp"]),
        "outn": node_wave(times, VDD, outputs["outn"]),
        "tail": node_wave(times, 0.4, [0.0] * 4),
        "idd": [5e-6] * len(times),
        "iclk": [0.0] * len(times),
    }
    return times, series


def write_waves(path, times, series, names=None):
    names = names or list(series)
    lines = [" ".join(f"{t:.10e} {series[name][i]:.10e}" for name in names) for i, t in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")


OWN = {
    "reset": {"p": 6, "q": 6, "outp": 10, "outn": 10, "tail": 18, "clk": 10},
    "decided_n": {"p": 15, "q": 15, "outp": 16, "outn": 14, "tail": 26, "clk": 13},
    "decided_p": {"p": 15, "q": 15, "outp": 14, "outn": 16, "tail": 26, "clk": 13},
}
TO_CLOCK = {
    "reset": {"p": -0.5, "q": -0.5, "outp": -0.5, "outn": -0.5, "tail": -1},
    "decided_n": {"p": -0.1, "q": -0.1, "outp": -0.1, "outn": -0.1, "tail": -5},
    "decided_p": {"p": -0.1, "q": -0.1, "outp": -0.1, "outn": -0.1, "tail": -5},
}


def matrix_rows(own=OWN, to_clock=TO_CLOCK, skip=None):
    """Rows as the deck writes them; couplings between the switching nodes are set to -2 fF, which
    the sum must not use."""
    rows = []
    for state in ("reset", "decided_n", "decided_p"):
        for driven in ("p", "q", "outp", "outn", "tail", "clk"):
            if (state, driven) == skip:
                continue
            values = []
            for node in ("p", "q", "outp", "outn", "tail", "clk"):
                if node == driven:
                    values.append(own[state][node] * FF)
                elif node == "clk":
                    values.append(to_clock[state][driven] * FF)
                else:
                    values.append(-2 * FF)
            rows.append(f"{state} {driven} " + " ".join(f"{v:.6E}" for v in values))
    return rows


def write_matrix(path, rows):
    path.write_text("\n".join(rows) + "\n")


def synthetic_run(folder):
    times, series = waves()
    write_waves(folder / "energy_nodes_wave.dat", times, series)
    write_matrix(folder / "energy_nodes_caps.dat", matrix_rows())


# the capacitance file

def test_matrix_is_read_by_state_and_driven_node(energy, tmp_path):
    path = tmp_path / "caps.dat"
    write_matrix(path, matrix_rows())
    matrix = energy.read_matrix(path)
    assert matrix["decided_p", "outn"]["outn"] == near(16 * FF)
    assert matrix["reset", "tail"]["clk"] == near(-1 * FF)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:3] + ["reset tail 1e-15 x 0 0 0 0"] + rows[4:], "not a number"),
    (lambda rows: rows[:3] + ["reset tail 1e-15 nan 0 0 0 0"] + rows[4:], "not finite"),
    (lambda rows: rows[:3] + ["reset tail 1e-15 0 0 0 0"] + rows[4:], "7 fields, expected 8"),
    (lambda rows: rows[:3] + ["evaluate tail 0 0 0 0 1e-15 0"] + rows[4:], "unknown state"),
    (lambda rows: rows[:3] + ["reset base 0 0 0 0 1e-15 0"] + rows[4:], "unknown node"),
    (lambda rows: rows + rows[:1], "a second row for p in reset"),
    (lambda rows: [], "no row for p in reset"),
])
def test_garbled_matrix_fails(energy, tmp_path, change, message):
    path = tmp_path / "caps.dat"
    write_matrix(path, change(matrix_rows()))
    with pytest.raises(energy.FigureError, match=message):
        energy.read_matrix(path)


def test_missing_node_row_fails(energy, tmp_path):
    path = tmp_path / "caps.dat"
    write_matrix(path, matrix_rows(skip=("decided_n", "tail")))
    with pytest.raises(energy.FigureError, match=r"no row for tail in decided_n$"):
        energy.read_matrix(path)


def test_missing_matrix_file_fails(energy, tmp_path):
    with pytest.raises(energy.FigureError, match="no file"):
        energy.read_matrix(tmp_path / "caps.dat")


@pytest.mark.parametrize("value, fails", [(0.0, True), (1e-21, False)])
def test_own_capacitance_must_be_positive(energy, tmp_path, value, fails):
    own = {state: dict(values) for state, values in OWN.items()}
    own["reset"]["tail"] = value / FF
    path = tmp_path / "caps.dat"
    write_matrix(path, matrix_rows(own=own))
    if fails:
        with pytest.raises(energy.FigureError, match="tail in reset has a capacitance of 0 F"):
            energy.read_matrix(path)
    else:
        assert energy.read_matrix(path)["reset", "tail"]["tail"] == value


# the transient

def test_missing_node_in_the_transient_fails(energy, tmp_path):
    times, series = waves()
    path = tmp_path / "wave.dat"
    write_waves(path, times, series, names=[name for name in series if name != "tail"])
    with pytest.raises(energy.FigureError, match="14 columns, expected 16"):
        energy.read_transient(path)


@pytest.mark.parametrize("text, message", [("", "holds 0 time points"), ("0 1 0 x\n", "not a number")])
def test_empty_or_garbled_transient_fails(energy, tmp_path, text, message):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(energy.FigureError, match=message):
        energy.read_transient(path)


def test_swings_are_reset_level_less_lowest_level(energy):
    times, series = waves()
    cycles = energy.cycle_swings(times, series, VDD)
    assert [state for state, _ in cycles] == ["decided_p", "decided_n"]
    first = cycles[0][1]
    assert first["p"] == near(VDD)
    assert first["outp"] == near(VDD)
    assert first["outn"] == near(0.3)
    assert first["tail"] == near(0.4)


@pytest.mark.parametrize("losers, states", [
    (("outn", "outp", "outn", "outp"), ["decided_p", "decided_n"]),
    (("outp", "outn", "outp", "outn"), ["decided_n", "decided_p"]),
])
def test_decided_state_follows_the_output_that_fell(energy, losers, states):
    times, series = waves(losers=losers)
    assert [state for state, _ in energy.cycle_swings(times, series, VDD)] == states


@pytest.mark.parametrize("dip, fails", [(VDD / 2 + 0.01, True), (VDD / 2 - 0.01, False)])
def test_winner_dipping_past_half_supply_fails(energy, dip, fails):
    times, series = waves(dip=dip)
    if fails:
        with pytest.raises(energy.FigureError, match="cycle 1: OUTP and OUTN fell"):
            energy.cycle_swings(times, series, VDD)
    else:
        assert len(energy.cycle_swings(times, series, VDD)) == 2


@pytest.mark.parametrize("low, fails", [(VDD / 2 + 0.01, True), (VDD / 2 - 0.01, False)])
def test_loser_staying_above_half_supply_fails(energy, low, fails):
    times, series = waves(loser_low=low, dip=0.1)
    if fails:
        with pytest.raises(energy.FigureError, match="cycle 1: neither output fell"):
            energy.cycle_swings(times, series, VDD)
    else:
        assert len(energy.cycle_swings(times, series, VDD)) == 2


@pytest.mark.parametrize("glitch, fails", [(0.1 * VDD + 0.01, True), (0.1 * VDD - 0.01, False)])
def test_clock_glitch_past_the_start_level_fails(energy, glitch, fails):
    times, series = waves(glitch=glitch)
    if fails:
        with pytest.raises(energy.FigureError, match="rose through 0.12 V 8 times"):
            energy.cycle_swings(times, series, VDD)
    else:
        assert len(energy.cycle_swings(times, series, VDD)) == 2


def test_three_cycles_fail(energy):
    times, series = waves(cycles=3)
    with pytest.raises(energy.FigureError, match="expected 4"):
        energy.cycle_swings(times, series, VDD)


# the sum

def test_sum_of_c_v_dv(energy, tmp_path):
    synthetic_run(tmp_path)
    nodes, clock, total, _ = energy.figures(tmp_path, VDD)
    # P and Q: 10.5 fF over 1.2 V; each output loses once at 12 fF over 1.2 V and wins once at 13 fF
    # over 0.3 V; TAIL: 22 fF over 0.4 V
    assert nodes["p"]["energy"] == near(VDD * 10.5 * FF * 1.2)
    assert nodes["outp"]["energy"] == near(VDD * (12 * FF * 1.2 + 13 * FF * 0.3) / 2)
    assert nodes["tail"]["energy"] == near(VDD * 22 * FF * 0.4)
    # CLK: 11.5 fF over 1.2 V, and couplings of 3 fF to TAIL and 0.3 fF to the others
    coupled = 3 * FF * 0.4 + 0.3 * FF * (1.2 + 1.2 + 1.2 + 0.3)
    assert clock["coupled"] == near(coupled)
    assert clock["energy"] == near(VDD * (11.5 * FF * VDD + coupled))
    assert total == near(82.164e-15)


def test_bench_readings_of_the_same_transient(energy):
    times, series = waves()
    # the current of 20 fF on the clock, so 24 fC per decision
    clock = series["clk"]
    series["iclk"] = [0.0] + [20 * FF * (b - a) / STEP for a, b in zip(clock, clock[1:])]
    bench = energy.bench_readings(times, series, VDD)
    assert bench["positive"] == near(24 * FF, rel=0.01)
    assert abs(bench["both_signs"]) < 0.01 * 24 * FF
    assert bench["energy"] == near(VDD * (5e-6 * PERIOD + 24 * FF), rel=0.01)


def test_no_supply_energy_fails(energy):
    times, series = waves()
    series["idd"] = [0.0] * len(times)
    with pytest.raises(energy.FigureError, match="delivered 0 fJ"):
        energy.bench_readings(times, series, VDD)


# the command

def run_post(repository, folder, vdd="1.2"):
    env = {"PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    command = [sys.executable, str(repository / "benches" / "checks" / "energy_nodes_post.py"), str(folder)]
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=60)


def test_command_prints_both_figures(repository, tmp_path):
    synthetic_run(tmp_path)
    run = run_post(repository, tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["energy_nodes_fj"]) == near(82.164, rel=1e-5)
    assert float(figures["clock_nodes_fj"]) == near(19.404, rel=1e-5)
    assert "TAIL: 22.000 fF, swing 0.4000 V, 10.560 fJ" in run.stderr
    assert "=" not in run.stderr


@pytest.mark.parametrize("case", ["no_matrix", "empty_wave", "missing_node", "no_vdd", "no_folder"])
def test_command_fails_without_printing_a_figure(repository, tmp_path, case):
    synthetic_run(tmp_path)
    folder, vdd = tmp_path, "1.2"
    if case == "no_matrix":
        (tmp_path / "energy_nodes_caps.dat").unlink()
    elif case == "empty_wave":
        (tmp_path / "energy_nodes_wave.dat").write_text("")
    elif case == "missing_node":
        write_matrix(tmp_path / "energy_nodes_caps.dat", matrix_rows(skip=("reset", "outp")))
    elif case == "no_vdd":
        vdd = None
    elif case == "no_folder":
        folder = tmp_path / "nothing"
    run = run_post(repository, folder, vdd)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("energy_nodes_post.py: ")
