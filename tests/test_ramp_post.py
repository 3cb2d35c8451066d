import importlib.util
import subprocess
import sys

import pytest


@pytest.fixture(scope="module")
def ramp(repository):
    spec = importlib.util.spec_from_file_location("ramp_post", repository / "benches" / "checks" / "ramp_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


VDD = 1.2
LOW_RAIL = 2e-5
WINDOW = 0.024
CYCLES = 384
STEP = 2 * WINDOW / CYCLES


def ramp_inputs():
    return [-WINDOW + (k + 0.5) * STEP for k in range(CYCLES)]


def rows_for(inputs, high):
    """Rows as the deck writes them: OUTN low where the cycle reads high, OUTP low where it reads low."""
    return [[k, vin, VDD if up else LOW_RAIL, LOW_RAIL if up else VDD]
            for k, (vin, up) in enumerate(zip(inputs, high))]


def ramp_rows(trip):
    inputs = ramp_inputs()
    return rows_for(inputs, [vin > trip for vin in inputs])


def write_rows(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.6g}" for v in row) for row in rows) + "\n")


# reading

def test_missing_file_fails(ramp, tmp_path):
    with pytest.raises(ramp.FigureError, match="no file"):
        ramp.read_cycles(tmp_path / "offset_ramp.dat")


@pytest.mark.parametrize("text, message", [
    ("", "holds 0 cycles, expected 384"),
    ("\n\n", "holds 0 cycles, expected 384"),
    ("0 -0.02 2e-05\n", "3 fields, expected 4"),
    ("0 -0.02 2e-05 1.2 1\n", "5 fields, expected 4"),
    ("0 -0.02 x 1.2\n", "not a number"),
    ("0 -0.02 nan 1.2\n", "not finite"),
    ("0 inf 2e-05 1.2\n", "not finite"),
    ("1 -0.02 2e-05 1.2\n", "cycle 1 where cycle 0 was due"),
    ("0 -0.02 2e-05 1.2\n0 -0.0199 2e-05 1.2\n", "cycle 0 where cycle 1 was due"),
])
def test_garbled_file_fails(ramp, tmp_path, text, message):
    path = tmp_path / "offset_ramp.dat"
    path.write_text(text)
    with pytest.raises(ramp.FigureError, match=message):
        ramp.read_cycles(path)


@pytest.mark.parametrize("count", [CYCLES - 1, CYCLES + 1])
def test_cycle_count_off_by_one_fails(ramp, tmp_path, count):
    inputs = [-WINDOW + (k + 0.5) * STEP for k in range(count)]
    path = tmp_path / "offset_ramp.dat"
    write_rows(path, rows_for(inputs, [vin > 0 for vin in inputs]))
    with pytest.raises(ramp.FigureError, match=f"holds {count} cycles, expected {CYCLES}"):
        ramp.read_cycles(path)


def test_whole_file_is_read(ramp, tmp_path):
    path = tmp_path / "offset_ramp.dat"
    write_rows(path, ramp_rows(0.0031))
    rows = ramp.read_cycles(path)
    assert len(rows) == CYCLES
    assert rows[-1][0] == CYCLES - 1


# the switch

@pytest.mark.parametrize("trip", [-0.0177, -0.0031, 0.0, 0.0049, 0.0233])
def test_offset_is_midway_between_the_cycles_around_the_switch(ramp, trip):
    inputs = ramp_inputs()
    first_high = next(k for k, vin in enumerate(inputs) if vin > trip)
    expected = (inputs[first_high - 1] + inputs[first_high]) / 2
    assert ramp.trip_point(ramp_rows(trip)) == pytest.approx(expected, abs=1e-12)
    assert abs(ramp.trip_point(ramp_rows(trip)) - trip) <= STEP / 2


@pytest.mark.parametrize("before, after", [(0.1e-3, 0.2e-3), (0.2e-3, 0.1e-3)])
def test_unequal_steps_either_side_of_the_switch(ramp, before, after):
    inputs = ramp_inputs()
    middle = CYCLES // 2
    inputs[middle - 1] = inputs[middle - 2] + before
    inputs[middle] = inputs[middle - 1] + after
    inputs[middle + 1:] = [inputs[middle] + (k + 1) * STEP for k in range(CYCLES - middle - 1)]
    high = [k >= middle for k in range(CYCLES)]
    expected = inputs[middle - 1] + after / 2
    assert ramp.trip_point(rows_for(inputs, high)) == pytest.approx(expected, abs=1e-12)


def test_switch_between_the_first_two_cycles_is_found(ramp):
    inputs = ramp_inputs()
    high = [k >= 1 for k in range(CYCLES)]
    assert ramp.trip_point(rows_for(inputs, high)) == pytest.approx(-WINDOW + STEP, abs=1e-12)


def test_switch_between_the_last_two_cycles_is_found(ramp):
    inputs = ramp_inputs()
    high = [k == CYCLES - 1 for k in range(CYCLES)]
    assert ramp.trip_point(rows_for(inputs, high)) == pytest.approx(WINDOW - STEP, abs=1e-12)


@pytest.mark.parametrize("trip, reading", [(-0.03, "high"), (0.03, "low")])
def test_no_switch_in_the_window_fails(ramp, trip, reading):
    with pytest.raises(ramp.FigureError, match=f"every cycle read {reading}, so the trip point lies outside"):
        ramp.trip_point(ramp_rows(trip))


@pytest.mark.parametrize("high, count", [
    (lambda k: 192 <= k < 300, 2),
    (lambda k: k >= 192 and k != 200, 3),
    (lambda k: k >= 192 and k not in (195, 200), 5),
])
def test_noisy_boundary_fails_and_counts_the_switches(ramp, high, count):
    rows = rows_for(ramp_inputs(), [high(k) for k in range(CYCLES)])
    with pytest.raises(ramp.FigureError, match=f"switch {count} times"):
        ramp.trip_point(rows)


def test_single_switch_from_high_to_low_fails(ramp):
    inputs = ramp_inputs()
    with pytest.raises(ramp.FigureError, match="from high to low at cycle 192"):
        ramp.trip_point(rows_for(inputs, [vin < 0 for vin in inputs]))


# the input's steps

def rows_with_one_step(size):
    """Inputs that reach exactly 0 V at cycle 100 and then move by size, so that the step is exact."""
    inputs = [(k - 100) * STEP for k in range(101)]
    inputs += [size + k * STEP for k in range(CYCLES - 101)]
    return rows_for(inputs, [k >= 300 for k in range(CYCLES)])


def test_step_at_the_largest_passes(ramp):
    ramp.trip_point(rows_with_one_step(0.25e-3))


def test_step_just_past_the_largest_fails(ramp):
    with pytest.raises(ramp.FigureError, match="cycle 101: the input moved by 0.2501 mV"):
        ramp.trip_point(rows_with_one_step(0.2501e-3))


@pytest.mark.parametrize("size", [0.0, -STEP])
def test_input_that_does_not_rise_fails(ramp, size):
    with pytest.raises(ramp.FigureError, match="cycle 101: the input moved by"):
        ramp.trip_point(rows_with_one_step(size))


# undecided cycles

def rows_with_split(split):
    rows = ramp_rows(0.0)
    rows[40][2:] = [0.0, split]
    return rows


def test_split_at_the_least_decision_passes(ramp):
    assert ramp.trip_point(rows_with_split(1e-3)) == pytest.approx(0.0, abs=1e-12)


def test_split_just_under_the_least_decision_fails(ramp):
    with pytest.raises(ramp.FigureError, match="cycle 40: no decision"):
        ramp.trip_point(rows_with_split(0.999e-3))


# the command

def run_post(repository, folder=None, signoff_dir=None):
    env = {"PATH": "/usr/bin:/bin"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    arguments = [] if folder is None else [str(folder)]
    return subprocess.run([sys.executable, str(repository / "benches" / "checks" / "ramp_post.py"), *arguments],
                          capture_output=True, text=True, env=env, timeout=60)


def test_command_prints_the_offset(repository, tmp_path):
    write_rows(tmp_path / "offset_ramp.dat", ramp_rows(-0.0058))
    run = run_post(repository, tmp_path)
    assert run.returncode == 0, run.stderr
    name, value = run.stdout.strip().split(" = ")
    assert name == "ramp_offset_mv"
    assert float(value) == pytest.approx(-5.8, abs=STEP / 2 * 1e3)


def test_command_reads_the_run_folder_from_the_environment(repository, tmp_path):
    write_rows(tmp_path / "offset_ramp.dat", ramp_rows(0.0029))
    run = run_post(repository, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split(" = ")[1]) == pytest.approx(2.9, abs=STEP / 2 * 1e3)


@pytest.mark.parametrize("case, message", [
    ("missing", "no file"),
    ("empty", "holds 0 cycles"),
    ("columns", "3 fields, expected 4"),
    ("no_switch", "every cycle read low"),
    ("noisy", "switch 3 times"),
    ("no_folder", "no run folder"),
    ("no_environment", "no run folder ''"),
])
def test_command_fails_without_printing_a_figure(repository, tmp_path, case, message):
    path = tmp_path / "offset_ramp.dat"
    folder = tmp_path
    if case == "empty":
        path.write_text("")
    elif case == "columns":
        path.write_text("\n".join(" ".join(f"{v:.6g}" for v in row[:3]) for row in ramp_rows(0.0)) + "\n")
    elif case == "no_switch":
        write_rows(path, ramp_rows(0.05))
    elif case == "noisy":
        rows = ramp_rows(0.0)
        rows[100][2:] = [VDD, LOW_RAIL]
        rows[101][2:] = [VDD, LOW_RAIL]
        write_rows(path, rows)
    elif case == "no_folder":
        folder = tmp_path / "nothing"
    elif case == "no_environment":
        folder = None
    run = run_post(repository, folder)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("ramp_post.py: ")
    assert message in run.stderr
