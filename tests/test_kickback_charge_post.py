import importlib.util
import subprocess
import sys

import pytest

VDD = 1.2
PERIOD = 4e-9
RAMP = 60e-12  # 0 to 100 %, with its corners on the time grid
STEP = 5e-12
STOP = PERIOD + 1.1e-9
RISE = PERIOD / 2
FALL = PERIOD
FF = 1e-15

# the pair device's quantities and the pixel's, constant here: C_gd 4.5 fF, C_gs 6 fF, and INP holds
# 63.5 fF with cj
PAIR = {"cgg": 10 * FF, "cgd": -3 * FF, "cgs": -4.5 * FF, "cgdo": 1.5 * FF, "cgso": 1.5 * FF, "cgbo": 0.0}
PIXEL = {"p_cdd": 0.0, "p_capbd": 0.5 * FF, "p_cgdo": 0.0, "n_cdd": 0.0, "n_capbd": 0.0, "n_cgdo": 0.0}
JUNCTION = 50 * FF
C_GD, C_GS, TOTAL = 4.5 * FF, 6 * FF, 63.5 * FF


def near(value, rel=1e-6):
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture(scope="module")
def charge(repository):
    path = repository / "benches" / "checks" / "kickback_charge_post.py"
    spec = importlib.util.spec_from_file_location("kickback_charge_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# synthetic runs

def timeline():
    return [i * STEP for i in range(int(round(STOP / STEP)) + 1)]


def pwl(times, points):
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


def transient(base=1.2, tail=0.8, loser="outn", cgg=PAIR["cgg"]):
    """P falls from VDD and TAIL from tail after the edge and both come back after the fall; INP moves by
    exactly the charge that they couple through the constant capacitances."""
    times = timeline()
    clock = pwl(times, [(0, 0.0), (RISE - RAMP / 2, 0.0), (RISE + RAMP / 2, VDD), (FALL - RAMP / 2, VDD),
                        (FALL + RAMP / 2, 0.0)])
    drain = pwl(times, [(0, VDD), (RISE, VDD), (RISE + 300e-12, 0.0), (FALL, 0.0), (FALL + 600e-12, VDD)])
    source = pwl(times, [(0, tail), (RISE, tail), (RISE + 100e-12, 0.0), (FALL, 0.0), (FALL + 600e-12, tail)])
    total = TOTAL + cgg - PAIR["cgg"]
    series = {
        "clk": clock,
        "inp": [base + (C_GD * (p - VDD) + C_GS * (s - tail)) / total for p, s in zip(drain, source)],
        "outp": pwl(times, [(0, VDD), (RISE + 300e-12, VDD), (RISE + 400e-12, 0.0 if loser == "outp" else VDD),
                            (FALL, 0.0 if loser == "outp" else VDD), (FALL + 200e-12, VDD)]),
        "outn": pwl(times, [(0, VDD), (RISE + 300e-12, VDD), (RISE + 400e-12, 0.0 if loser == "outn" else VDD),
                            (FALL, 0.0 if loser == "outn" else VDD), (FALL + 200e-12, VDD)]),
        "p": drain,
        "tail": source,
    }
    for name, value in {**PAIR, **PIXEL}.items():
        series[name] = [cgg if name == "cgg" else value] * len(times)
    return times, series


WAVES = ("clk", "inp", "outp", "outn", "p", "tail") + tuple(PAIR) + tuple(PIXEL)


def write_transient(path, times, series, names=WAVES):
    lines = [" ".join(f"{t:.12e} {series[name][i]:.12e}" for name in names) for i, t in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")


def caps_row(case, state, base=1.2, tail=0.8, c_p=-C_GD, c_tail=-C_GS, c_inp=TOTAL, p=None, cj=JUNCTION,
             quantities=None):
    evaluated = state == "evaluated"
    drain = p if p is not None else (0.0 if evaluated else VDD)
    step = (C_GD * -VDD + C_GS * -tail) / TOTAL if evaluated else 0.0
    levels = [base + step, drain, 0.0 if evaluated else tail, cj, c_inp, c_p, c_tail]
    values = levels + list({**PAIR, **PIXEL, **(quantities or {})}.values())
    return f"{case} {state} " + " ".join(f"{value:.10e}" for value in values)


def caps_rows(held_tail=0.4, change=None):
    rows = {(case, state): caps_row(case, state, *((0.7, held_tail) if case == "held" else (1.2, 0.8)))
            for case in ("armed", "held") for state in ("reset", "evaluated")}
    if change:
        rows.update(change)
    return [row for row in rows.values() if row is not None]


def write_caps(path, rows):
    path.write_text("\n".join(rows) + "\n")


def synthetic_run(folder, armed_tail=0.8, held_tail=0.4):
    write_transient(folder / "kickback_charge_armed.dat", *transient(tail=armed_tail))
    write_transient(folder / "kickback_charge_held.dat", *transient(base=0.7, tail=held_tail, loser="outp"))
    rows = caps_rows(held_tail)
    rows[0] = caps_row("armed", "reset", tail=armed_tail)
    rows[1] = caps_row("armed", "evaluated", tail=armed_tail)
    write_caps(folder / "kickback_charge_caps.dat", rows)


# the capacitance file

def test_capacitances_are_read_by_case_and_state(charge, tmp_path):
    path = tmp_path / "caps.dat"
    write_caps(path, caps_rows())
    rows = charge.read_capacitances(path)
    assert rows["held", "reset"]["tail"] == near(0.4)
    assert rows["armed", "evaluated"]["c_p"] == near(-C_GD)
    assert rows["armed", "reset"]["p_capbd"] == near(0.5 * FF)


@pytest.mark.parametrize("change, message", [
    ({("held", "reset"): "held reset 0.7 1.2 0.4 x"}, "6 fields, expected 21"),
    ({("held", "reset"): caps_row("held", "reset", 0.7, 0.4).replace("7.0000000000e-01", "x", 1)}, "not a number"),
    ({("held", "reset"): caps_row("held", "reset", 0.7, float("nan"))}, "not finite"),
    ({("held", "reset"): caps_row("released", "reset", 0.7, 0.4)}, "unknown case 'released'"),
    ({("held", "reset"): caps_row("held", "decided", 0.7, 0.4)}, "unknown state 'decided'"),
    ({("held", "reset"): None}, r"no row for held reset$"),
    ({("held", "reset"): caps_row("held", "evaluated", 0.7, 0.4)}, "a second row for held evaluated"),
    ({("held", "reset"): caps_row("held", "reset", 0.7, 0.4, cj=40 * FF)}, "cj differs"),
    ({("held", "reset"): caps_row("held", "reset", 0.7, 0.4, cj=0.0)}, "cj is 0 F"),
    ({("held", "reset"): caps_row("held", "reset", 0.7, 0.4, c_inp=-TOTAL)}, "c_inp is -6.35e-14 F"),
])
def test_garbled_capacitance_file_fails(charge, tmp_path, change, message):
    path = tmp_path / "caps.dat"
    write_caps(path, caps_rows(change=change))
    with pytest.raises(charge.FigureError, match=message):
        charge.read_capacitances(path)


def test_missing_capacitance_file_fails(charge, tmp_path):
    with pytest.raises(charge.FigureError, match="no file"):
        charge.read_capacitances(tmp_path / "caps.dat")


# the device quantities

@pytest.mark.parametrize("drain, source, expected", [
    (1.2, 0.8, (4.5 * FF, 6 * FF)),
    (0.8, 1.2, (6 * FF, 4.5 * FF)),
])
def test_couplings_follow_the_device_frame(charge, drain, source, expected):
    gd, gs = charge.pair_couplings(PAIR, drain, source)
    assert (gd, gs) == (near(expected[0]), near(expected[1]))


def test_input_capacitance_sums_the_pair_gate_and_the_pixel_drains(charge):
    assert charge.input_capacitance({**PAIR, **PIXEL}, JUNCTION) == near(TOTAL)


@pytest.mark.parametrize("factor, fails", [(1.021, True), (1.019, False)])
def test_quantities_must_match_the_ac_reading(charge, tmp_path, factor, fails):
    path = tmp_path / "caps.dat"
    row = caps_row("armed", "evaluated", c_p=-C_GD / factor)
    write_caps(path, caps_rows(change={("armed", "evaluated"): row}))
    rows = charge.read_capacitances(path)
    if fails:
        with pytest.raises(charge.FigureError, match="armed evaluated: the device quantities give C_gd 4.5 fF "
                                                     "where the AC reading is 4.407 fF"):
            charge.check_held_copy(rows)
    else:
        assert charge.check_held_copy(rows)["armed", "evaluated"]["C_gd"][1] == near(C_GD)


@pytest.mark.parametrize("swapped, fails", [(True, False), (False, True)])
def test_reversed_device_is_checked_in_its_own_frame(charge, tmp_path, swapped, fails):
    # P below TAIL: the AC reading from P is what ngspice calls C_gs
    c_p, c_tail = (-C_GS, -C_GD) if swapped else (-C_GD, -C_GS)
    row = caps_row("armed", "evaluated", c_p=c_p, c_tail=c_tail, p=-0.01)
    path = tmp_path / "caps.dat"
    write_caps(path, caps_rows(change={("armed", "evaluated"): row}))
    rows = charge.read_capacitances(path)
    if fails:
        with pytest.raises(charge.FigureError, match="C_gd 6 fF where the AC reading is 4.5 fF"):
            charge.check_held_copy(rows)
    else:
        charge.check_held_copy(rows)


# the estimate

def test_estimate_is_the_coupled_charge_over_the_input_capacitance(charge):
    times, series = transient()
    rows = charge.charge_estimate(times, series, RISE - 50e-12, FALL + 1e-9, JUNCTION)
    peak = max(rows, key=lambda row: abs(row[1]))
    assert peak[1] == near((C_GD * -1.2 + C_GS * -0.8) / TOTAL)
    assert peak[2] == near(C_GD * -1.2 / TOTAL)
    assert peak[3] == near(C_GD * -1.2)
    assert peak[4] == near(C_GS * -0.8)
    assert peak[5] == near(TOTAL - JUNCTION)
    assert abs(rows[-1][1]) < 1e-12


def test_estimate_uses_the_reversed_frame_below_tail(charge):
    times, series = transient()
    # TAIL waits 50 mV above P, which dips a further 0.1 V and comes back, all in the reversed frame
    series["tail"] = [0.05 if 2.5e-9 < t < 3.5e-9 else v for t, v in zip(times, series["tail"])]
    series["p"] = [v - 0.1 * max(0.0, 1 - abs(t - 3e-9) / 100e-12) for t, v in zip(times, series["p"])]
    rows = charge.charge_estimate(times, series, 2.8e-9, 3.2e-9, JUNCTION)
    deepest = min(rows, key=lambda row: row[1])
    assert deepest[1] == near(C_GS * -0.1 / TOTAL)
    assert abs(rows[-1][1]) < 1e-12


def test_window_without_a_time_point_fails(charge):
    times, series = transient()
    with pytest.raises(charge.FigureError, match="no time point between"):
        charge.charge_estimate(times, series, 3e-9 + 1e-12, 3e-9 + 4e-12, JUNCTION)


def test_input_without_capacitance_fails(charge):
    times, series = transient(cgg=-70 * FF)
    with pytest.raises(charge.FigureError, match="INP holds"):
        charge.charge_estimate(times, series, RISE - 50e-12, FALL + 1e-9, JUNCTION)


def test_two_states_take_the_mean_of_their_ac_readings(charge, tmp_path):
    path = tmp_path / "caps.dat"
    reset = caps_row("armed", "reset", c_p=-1.5 * FF, c_tail=-2.5 * FF, c_inp=56 * FF,
                     quantities={"cgd": 0.0, "cgs": -1.0 * FF, "cgg": 2.5 * FF})
    evaluated = caps_row("armed", "evaluated", c_p=-8 * FF, c_tail=-8 * FF, c_inp=67 * FF,
                         quantities={"cgd": -6.5 * FF, "cgs": -6.5 * FF, "cgg": 13.5 * FF})
    write_caps(path, caps_rows(change={("armed", "reset"): reset, ("armed", "evaluated"): evaluated}))
    rows = charge.read_capacitances(path)
    charge.check_held_copy(rows)
    lumped = charge.two_state(rows, "armed")
    assert lumped["gd"] == near(4.75 * FF)
    assert lumped["gs"] == near(5.25 * FF)
    assert lumped["swing_p"] == near(-1.2)
    assert lumped["swing_tail"] == near(-0.8)
    assert lumped["estimate"] == near((4.75 * -1.2 + 5.25 * -0.8) / 61.5)
    assert lumped["drain_part"] == near(4.75 * -1.2 / 61.5)


# the transient

@pytest.mark.parametrize("text, message", [("", "holds 0 time points"), ("0 0 0 x\n", "not a number")])
def test_empty_or_garbled_transient_fails(charge, tmp_path, text, message):
    synthetic_run(tmp_path)
    (tmp_path / "kickback_charge_armed.dat").write_text(text)
    with pytest.raises(charge.FigureError, match=f"armed: .*{message}"):
        charge.figures(tmp_path, VDD)


def test_missing_quantity_in_the_transient_fails(charge, tmp_path):
    synthetic_run(tmp_path)
    times, series = transient(base=0.7, tail=0.4, loser="outp")
    write_transient(tmp_path / "kickback_charge_held.dat", times, series, names=WAVES[:-1])
    with pytest.raises(charge.FigureError, match="held: .*34 columns, expected 36"):
        charge.figures(tmp_path, VDD)


def test_armed_decision_the_wrong_way_fails(charge, tmp_path):
    synthetic_run(tmp_path)
    write_transient(tmp_path / "kickback_charge_armed.dat", *transient(loser="outp"))
    with pytest.raises(charge.FigureError, match="armed: .*OUTP fell where OUTN had to"):
        charge.figures(tmp_path, VDD)


@pytest.mark.parametrize("armed_tail, held_tail, worst", [(0.8, 0.4, "armed"), (0.2, 0.4, "held")])
def test_worst_case_is_the_greater_estimate(charge, tmp_path, armed_tail, held_tail, worst):
    synthetic_run(tmp_path, armed_tail, held_tail)
    _, results, found = charge.figures(tmp_path, VDD)
    assert found == worst
    assert results["armed"]["estimate"] == near((C_GD * -1.2 + C_GS * -armed_tail) / TOTAL)
    assert results["held"]["estimate"] == near((C_GD * -1.2 + C_GS * -held_tail) / TOTAL)
    assert results["held"]["bench"] == near(results["held"]["estimate"])


# the command

def run_post(repository, folder, vdd="1.2"):
    env = {"PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    command = [sys.executable, str(repository / "benches" / "checks" / "kickback_charge_post.py"), str(folder)]
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=60)


def test_command_prints_the_figures_of_the_worst_case(repository, tmp_path):
    synthetic_run(tmp_path)
    run = run_post(repository, tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(figures) == ["charge_kickback_mv", "gate_drain_mv", "two_state_mv"]
    assert float(figures["charge_kickback_mv"]) == near(160.630, rel=1e-5)
    assert float(figures["gate_drain_mv"]) == near(85.0394, rel=1e-5)
    assert float(figures["two_state_mv"]) == near(160.630, rel=1e-5)
    assert "armed: bench reading of this transient -160.6 mV" in run.stderr
    assert "the estimate is 1.000 of it" in run.stderr
    assert "armed case" in run.stderr
    assert "=" not in run.stderr


@pytest.mark.parametrize("case", ["no_caps", "empty_armed", "garbled_caps", "no_held", "no_vdd", "no_folder"])
def test_command_fails_without_printing_a_figure(repository, tmp_path, case):
    synthetic_run(tmp_path)
    folder, vdd = tmp_path, "1.2"
    if case == "no_caps":
        (tmp_path / "kickback_charge_caps.dat").unlink()
    elif case == "empty_armed":
        (tmp_path / "kickback_charge_armed.dat").write_text("")
    elif case == "garbled_caps":
        write_caps(tmp_path / "kickback_charge_caps.dat", caps_rows(change={("armed", "reset"): "armed reset 1.2"}))
    elif case == "no_held":
        (tmp_path / "kickback_charge_held.dat").unlink()
    elif case == "no_vdd":
        vdd = None
    elif case == "no_folder":
        folder = tmp_path / "nothing"
    run = run_post(repository, folder, vdd)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("kickback_charge_post.py: ")
