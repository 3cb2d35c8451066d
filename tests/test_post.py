import subprocess
import sys

import pytest


VDD = 1.2
PERIOD = 4e-9
EDGE = 50e-12


def clock_wave(times, cycles=4):
    """Low for half a period, then high, with linear edges, as the benches drive CLK."""
    values = []
    for t in times:
        phase = t % PERIOD
        rise, fall = PERIOD / 2, PERIOD
        if phase < rise - EDGE / 2:
            v = 0.0
        elif phase < rise + EDGE / 2:
            v = VDD * (phase - rise + EDGE / 2) / EDGE
        elif phase < fall - EDGE / 2:
            v = VDD
        else:
            v = VDD * (fall + EDGE / 2 - phase) / EDGE
        values.append(0.0 if t > cycles * PERIOD - EDGE / 2 else v)
    return values


def output_wave(times, delays, falls_in):
    """An output that falls linearly over 40 ps, centred on each given delay after a rising edge, in the cycles listed,
    and is held low until the clock's falling edge has ended."""
    values = []
    for t in times:
        cycle = int((t - EDGE / 2) // PERIOD)
        start = cycle * PERIOD + PERIOD / 2
        v = VDD
        if cycle in falls_in and start <= t:
            centre = start + delays[cycle]
            v = min(VDD, max(0.0, VDD / 2 - VDD * (t - centre) / 40e-12))
        values.append(v)
    return values


def timeline(step=1e-12, stop=4 * PERIOD):
    count = int(round(stop / step))
    return [i * step for i in range(count + 1)]


def write_wave(path, times, series):
    lines = []
    for i, t in enumerate(times):
        lines.append(" ".join(f"{t:.10e} {values[i]:.10e}" for values in series))
    path.write_text("\n".join(lines) + "\n")


# reading

def test_garbled_wave_line_fails(post, tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 1 0 2\n1e-12 x 1e-12 2\n2e-12 1 2e-12 2\n")
    with pytest.raises(post.FigureError, match="not a number"):
        post.read_waves(path, 2)


@pytest.mark.parametrize("text, message", [
    ("0 1 0 2\n1e-12 1 1e-12\n2e-12 1 2e-12 2\n", "3 columns, expected 4"),
    ("0 1 0 2\n1e-12 1 2e-12 2\n2e-12 1 2e-12 2\n", "times differ"),
    ("0 1 0 2\n2e-12 1 2e-12 2\n1e-12 1 1e-12 2\n", "time does not increase"),
    ("0 1 0 2\n1e-12 1 1e-12 2\n", "holds 2 time points"),
    ("", "holds 0 time points"),
    ("0 1 0 2\n1e-12 nan 1e-12 2\n2e-12 1 2e-12 2\n", "not finite"),
])
def test_malformed_wave_files_fail(post, tmp_path, text, message):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(post.FigureError, match=message):
        post.read_waves(path, 2)


def test_missing_files_fail(post, tmp_path):
    with pytest.raises(post.FigureError, match="no file"):
        post.read_waves(tmp_path / "none.dat", 2)
    with pytest.raises(post.FigureError, match="no file"):
        post.read_records(tmp_path / "none.dat", 5, 9)


@pytest.mark.parametrize("text, message", [
    ("0 0 1 0 1\n2 0 1 0 1\n", "step 2 where step 1 was due"),
    ("0 0 1 0 2\n", "flag 2 is not 0 or 1"),
    ("0 0 1 0\n", "4 fields, expected 5"),
    ("0 0 1 0 1\n", "holds 1 steps, expected 2"),
    ("0 zero 1 0 1\n1 0 1 0 1\n", "not a number"),
])
def test_malformed_records_fail(post, tmp_path, text, message):
    path = tmp_path / "r.dat"
    path.write_text(text)
    with pytest.raises(post.FigureError, match=message):
        post.read_records(path, 5, 2)


# delay

STOP = 1e-6  # the clock idles low this long before the decision run's fifth cycle


def decision_waves(delays, swap=None):
    """Five cycles as the decision run drives them, drawn on a periodic time line whose points after
    the fourth period are then moved on by STOP, so that the stop is one flat segment."""
    pattern = timeline(stop=5 * PERIOD)
    outn = output_wave(pattern, delays, falls_in={0, 2} if swap is None else swap[0])
    outp = output_wave(pattern, delays, falls_in={1, 3, 4} if swap is None else swap[1])
    times = [t + STOP if t > 4 * PERIOD + EDGE else t for t in pattern]
    return times, clock_wave(pattern, cycles=5), outp, outn


def test_delay_is_edge_to_half_supply(post):
    times, clock, outp, outn = decision_waves([300e-12, 410e-12, 305e-12, 400e-12, 395e-12])
    delays = post.decision_delays(times, clock, outp, outn, VDD)
    assert [round(d * 1e12) for d in delays] == [300, 410, 305, 400, 395]


@pytest.mark.parametrize("order", [[300e-12, 450e-12, 300e-12, 300e-12, 300e-12],
                                   [450e-12, 300e-12, 300e-12, 300e-12, 300e-12],
                                   [300e-12, 300e-12, 300e-12, 300e-12, 450e-12]])
def test_worst_delay_picked_in_either_order(post, order):
    times, clock, outp, outn = decision_waves(order)
    assert round(max(post.decision_delays(times, clock, outp, outn, VDD)) * 1e12) == 450


def test_wrong_output_falling_fails(post):
    # in cycle 1 OUTN falls where OUTP must
    times, clock, outp, outn = decision_waves([300e-12] * 5, swap=({0, 1, 2}, {3, 4}))
    with pytest.raises(post.FigureError, match="cycle 1: OUTN fell where OUTP had to"):
        post.decision_delays(times, clock, outp, outn, VDD)


def test_no_decision_fails(post):
    times, clock, outp, outn = decision_waves([300e-12] * 5, swap=({0, 2}, {1, 4}))
    with pytest.raises(post.FigureError, match="cycle 3: OUTP did not fall"):
        post.decision_delays(times, clock, outp, outn, VDD)


def test_missing_clock_edge_fails(post):
    times = timeline(stop=3 * PERIOD)
    clock = clock_wave(times, cycles=3)
    with pytest.raises(post.FigureError, match="rose 3 and fell 3 times, expected 4"):
        post.clock_edges(times, clock, VDD)


# energy and the two readings of the clock's charge that must not be used

def clock_current(times, clock, capacitance):
    """The current that charges a gate capacitance from the clock: +C dV/dt on the rise, - on the fall."""
    current = [0.0]
    for i in range(1, len(times)):
        current.append(capacitance * (clock[i] - clock[i - 1]) / (times[i] - times[i - 1]))
    return current


def test_energy_counts_supply_and_delivered_clock_charge(post):
    times = timeline()
    clock = clock_wave(times)
    capacitance = 20e-15
    iclk = clock_current(times, clock, capacitance)
    # 10 uA from the supply during each evaluation half period
    supply = [10e-6 if v > VDD / 2 else 0.0 for v in clock]
    energy = post.decision_energy(times, clock, supply, iclk, VDD)
    expected = VDD * (10e-6 * PERIOD / 2) + capacitance * VDD ** 2
    assert energy == pytest.approx(expected, rel=0.01, abs=0)


def test_energy_shares_split_supply_from_clock(post):
    times = timeline()
    clock = clock_wave(times)
    iclk = clock_current(times, clock, 20e-15)
    supply = [10e-6 if v > VDD / 2 else 0.0 for v in clock]
    from_supply, from_clock = post.energy_shares(times, clock, supply, iclk, VDD)
    assert from_supply == pytest.approx(VDD * 10e-6 * PERIOD / 2, rel=0.01, abs=0)
    assert from_clock == pytest.approx(20e-15 * VDD ** 2, rel=0.01, abs=0)


def test_trap_readings_of_the_clock_charge_read_low(post):
    """Whole cycles with both signs and the window between the crossings both read far under C V."""
    times = timeline()
    clock = clock_wave(times)
    capacitance = 20e-15
    iclk = clock_current(times, clock, capacitance)
    true_charge = capacitance * VDD
    delivered = post.integral(times, post.positive_part(iclk), *post.clock_edges(times, clock, VDD)[0][1::2]) / 2
    both_signs = post.clock_charge_both_signs(times, clock, iclk, VDD)
    window = post.clock_charge_between_crossings(times, clock, iclk, VDD)
    assert delivered == pytest.approx(true_charge, rel=0.01, abs=0)
    assert abs(both_signs) < 0.05 * true_charge
    assert window < 0.6 * true_charge


# aperture

def aperture_rows(open_until, steps=10, high=1e-9):
    rows, low, top = [], 0.0, high
    for k in range(steps):
        t = 0.0 if k == 0 else high if k == 1 else (low + top) / 2
        follows = 1.0 if t < open_until else 0.0
        vp, vn = (0.0, 1.2) if follows else (1.2, 0.0)
        rows.append([k, t, vp, vn, follows])
        if k > 1:
            low, top = (t, top) if follows else (low, t)
    return rows


def test_aperture_replays_the_search(post):
    assert post.aperture(aperture_rows(237e-12)) == pytest.approx(237e-12, abs=4e-12)


def test_aperture_open_at_the_end_of_range_fails(post):
    with pytest.raises(post.FigureError, match="still open 1000 ps after the edge"):
        post.aperture(aperture_rows(1.2e-9))


def test_aperture_not_following_at_the_edge_fails(post):
    with pytest.raises(post.FigureError, match="reversal at the clock edge did not turn"):
        post.aperture(aperture_rows(-1e-12))


def test_aperture_step_off_the_midpoint_fails(post):
    rows = aperture_rows(237e-12)
    rows[4][1] *= 1.01
    with pytest.raises(post.FigureError, match="not the midpoint"):
        post.aperture(rows)


# offset

def offset_rows(trip, undecided_at=None):
    rows, low, high = [], -0.064, 0.064
    for k in range(9):
        middle = (low + high) / 2
        positive = 1.0 if middle > trip else 0.0
        vp, vn = (1.2, 0.0) if positive else (0.0, 1.2)
        if undecided_at == k:
            vp, vn = 0.6512, 0.6509
            positive = 1.0 if vn < vp else 0.0
        rows.append([k, middle, vp, vn, positive])
        low, high = (low, middle) if positive else (middle, high)
    return rows


@pytest.mark.parametrize("trip", [-0.0213, 0.0051, 0.0636, -0.0636])
def test_offset_within_a_quarter_millivolt(post, trip):
    assert post.offset(offset_rows(trip)) == pytest.approx(trip, abs=0.125e-3)


@pytest.mark.parametrize("trip", [0.0639, -0.0639, 0.5])
def test_offset_at_or_past_the_range_fails(post, trip):
    with pytest.raises(post.FigureError, match="range"):
        post.offset(offset_rows(trip))


def test_balanced_circuit_at_zero_is_read_either_way(post):
    assert abs(post.offset(offset_rows(1e-6, undecided_at=0))) <= 0.125e-3


def test_balanced_tie_printed_equal_is_accepted(post):
    rows = offset_rows(1e-6, undecided_at=0)
    rows[0][2] = rows[0][3] = 0.62391
    assert abs(post.offset(rows)) <= 0.125e-3


def test_no_decision_away_from_zero_fails(post):
    with pytest.raises(post.FigureError, match="no decision"):
        post.offset(offset_rows(0.0213, undecided_at=3))


@pytest.mark.parametrize("step", [1, 3, 6, 8])
def test_metastable_step_at_the_trip_point_is_accepted(post, step):
    middle = offset_rows(0.0213)[step][1]
    trip = middle + 1e-6
    rows = offset_rows(trip, undecided_at=step)
    assert rows[step][1] == middle
    # the metastable step may go either way, so the search ends within one last half step of its input
    assert post.offset(rows) == pytest.approx(middle, abs=0.125e-3 + 1e-9)


@pytest.mark.parametrize("step", [3, 5])
def test_metastable_step_away_from_the_trip_point_fails(post, step):
    with pytest.raises(post.FigureError, match=f"offset step {step}: no decision .* not within one last step"):
        post.offset(offset_rows(0.0213, undecided_at=step))


@pytest.mark.parametrize("first, second", [(7, 8), (8, 7)])
def test_two_metastable_steps_fail(post, first, second):
    rows = offset_rows(0.0213, undecided_at=first)
    rows[second][2], rows[second][3] = (0.6512, 0.6509) if rows[second][4] else (0.6509, 0.6512)
    with pytest.raises(post.FigureError, match=f"offset step {max(first, second)}: no decision"):
        post.offset(rows)


def test_split_of_one_millivolt_is_a_decision(post):
    rows = offset_rows(0.0213)
    high = rows[8][4] == 1.0
    rows[8][2], rows[8][3] = (0.6515, 0.6505) if high else (0.6505, 0.6515)
    assert post.offset(rows) == pytest.approx(0.0213, abs=0.125e-3)
    rows[8][2] = rows[8][3] + (0.99e-3 if high else -0.99e-3)
    assert post.offset(rows) == pytest.approx(0.0213, abs=0.125e-3)


def test_offset_flag_against_outputs_fails(post):
    rows = offset_rows(0.0213)
    rows[2][4] = 1.0 - rows[2][4]
    with pytest.raises(post.FigureError, match="flag disagrees"):
        post.offset(rows)


# standby

def standby_waves(window_after_edge, current=3e-9):
    step = 1e-10
    last_edge = 14e-9
    stop = last_edge + 100e-9 + window_after_edge
    times = [i * step for i in range(int(round(stop / step)) + 1)]
    clock = [VDD if 10e-9 <= t < last_edge else 0.0 for t in times]
    supply = [current + (5e-6 if t < last_edge + 1e-9 else 0.0) for t in times]
    return times, clock, supply


def test_standby_mean_after_the_window_start(post):
    times, clock, supply = standby_waves(60e-9)
    assert post.standby_current(times, clock, supply, VDD) == pytest.approx(3e-9, rel=1e-6, abs=0)


def test_standby_window_just_under_the_least_fails(post):
    times, clock, supply = standby_waves(49e-9)
    with pytest.raises(post.FigureError, match="under 50 ns"):
        post.standby_current(times, clock, supply, VDD)


def test_standby_window_just_over_the_least_passes(post):
    times, clock, supply = standby_waves(51e-9)
    assert post.standby_current(times, clock, supply, VDD) == pytest.approx(3e-9, rel=1e-6, abs=0)


def test_standby_clock_that_never_moves_fails(post):
    times, _, supply = standby_waves(60e-9)
    with pytest.raises(post.FigureError, match="never crossed"):
        post.standby_current(times, [0.0] * len(times), supply, VDD)


# the command

def run_post(repository, bench, folder, vdd="1.2"):
    env = {"PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(repository / "benches" / "post.py"), bench, str(folder)],
                          capture_output=True, text=True, env=env, timeout=60)


def write_offset(folder, rows):
    (folder / "offset_steps.dat").write_text("\n".join(" ".join(f"{v:g}" for v in row) for row in rows) + "\n")
    (folder / "offset_mismatch.dat").write_text("mismatch 1\n")


def test_command_prints_the_offset(repository, tmp_path):
    write_offset(tmp_path, offset_rows(-0.0213))
    run = run_post(repository, "offset", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("offset_mv = -21.")


@pytest.mark.parametrize("case", ["empty", "missing", "no_vdd", "bad_vdd", "no_folder"])
def test_command_fails_without_printing_a_figure(repository, tmp_path, case):
    vdd = "1.2"
    folder = tmp_path
    if case == "empty":
        (tmp_path / "offset_mismatch.dat").write_text("mismatch 1\n")
        (tmp_path / "offset_steps.dat").write_text("")
    elif case == "no_vdd":
        write_offset(tmp_path, offset_rows(0.01))
        vdd = None
    elif case == "bad_vdd":
        write_offset(tmp_path, offset_rows(0.01))
        vdd = "1,2"
    elif case == "no_folder":
        folder = tmp_path / "nothing"
    run = run_post(repository, "offset", folder, vdd)
    assert run.returncode == 1
    assert "=" not in run.stdout
    assert run.stderr.startswith("post.py offset: ")


def test_command_without_a_run_folder_fails(repository, tmp_path):
    write_offset(tmp_path, offset_rows(0.01))
    run = subprocess.run([sys.executable, str(repository / "benches" / "post.py"), "offset"], cwd=tmp_path,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.2"},
                         timeout=60)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "no run folder ''" in run.stderr


def test_decision_command_on_a_synthetic_run(repository, tmp_path):
    times, clock, outp, outn = decision_waves([300e-12, 410e-12, 305e-12, 400e-12, 395e-12])
    iclk = clock_current(times, clock, 20e-15)
    supply = [0.0] * len(times)
    write_wave(tmp_path / "decision_wave.dat", times, [clock, outp, outn, supply, iclk])
    rows = aperture_rows(237e-12)
    (tmp_path / "decision_aperture.dat").write_text("\n".join(" ".join(f"{v:.6g}" for v in row) for row in rows))
    run = run_post(repository, "decision", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["delay_ps"]) == pytest.approx(410, abs=0.5)
    # the outputs fall at 30 mV/ps, so 0.12 V comes 16 ps after half supply
    assert float(figures["settled_ps"]) == pytest.approx(426, abs=0.5)
    assert float(figures["energy_fj"]) == pytest.approx(20e-15 * 1.44 * 1e15, rel=0.01, abs=0)
    assert float(figures["aperture_ps"]) == pytest.approx(237, abs=4)


# named values

def test_named_values_positive_only_where_asked(post, tmp_path):
    path = tmp_path / "v.dat"
    path.write_text("gain -2\nfrequency 1e8\n")
    assert post.read_named_values(path, ("gain", "frequency"), positive=("frequency",)) == {
        "gain": -2.0, "frequency": 1e8}
    with pytest.raises(post.FigureError, match="gain -2 is not positive"):
        post.read_named_values(path, ("gain", "frequency"), positive=("gain",))


@pytest.mark.parametrize("text, message", [
    ("gain 1\ngain 2\n", "a second row for gain"),
    ("gain 1\nwidth 2\n", "unknown name 'width'"),
    ("gain 1 2\n", "gain holds 2 values, expected 1"),
    ("gain inf\n", "gain is not finite"),
    ("", "lacks gain"),
])
def test_named_values_garbled_fail(post, tmp_path, text, message):
    path = tmp_path / "v.dat"
    path.write_text(text)
    with pytest.raises(post.FigureError, match=message):
        post.read_named_values(path, ("gain",))
