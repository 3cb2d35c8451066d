import subprocess
import sys

import pytest

VDD = 1.2
PERIOD = 4e-9
EDGE = 62.5e-12
STOP = 1e-6
LEVEL = 0.1 * VDD
RISES = [PERIOD / 2 + k * PERIOD for k in range(4)] + [4 * PERIOD + STOP + PERIOD / 2]
MUST_FALL = ("outn", "outp", "outn", "outp", "outp")


def interpolate(corners, times):
    values, i = [], 0
    for t in times:
        while i + 1 < len(corners) and corners[i + 1][0] <= t:
            i += 1
        if i + 1 == len(corners) or t <= corners[i][0]:
            values.append(corners[i][1])
        else:
            (t0, v0), (t1, v1) = corners[i], corners[i + 1]
            values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values


def decision_run(delays, settles, lowest=None, rises=RISES, supply=None, dips=None):
    """Clock and outputs of the decision run as straight segments between corners.

    In cycle k the output that must fall crosses half supply delays[k] after the clock's rise and
    0.12 V settles[k] after it, then goes on down to lowest[k] (0 V unless given) and stays there
    until the clock's fall has ended. An output whose lowest level is at or above 0.12 V reaches it
    at settles[k] and never crosses 0.12 V. dips maps a cycle to a time after the rise at which the
    output touches 0.11 V and comes back to 0.3 V before it settles, and supply maps a cycle to a
    supply current drawn while the clock is high. Returns the times and the five columns that the
    deck writes.
    """
    clock = [(0.0, 0.0)]
    outputs = {"outp": [(0.0, VDD)], "outn": [(0.0, VDD)]}
    current = [(0.0, 0.0)]
    for k, rise in enumerate(rises):
        fall = rise + PERIOD / 2
        clock += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
        bottom = 0.0 if lowest is None else lowest[k]
        wave = outputs[MUST_FALL[k] if k < len(MUST_FALL) else "outn"]
        wave += [(rise + delays[k] - 20e-12, VDD), (rise + delays[k], VDD / 2)]
        if dips and k in dips:
            wave += [(rise + dips[k], 0.11), (rise + dips[k] + 10e-12, 0.3)]
        if bottom < LEVEL:
            wave += [(rise + settles[k], LEVEL), (rise + settles[k] + 20e-12, bottom)]
        else:
            wave += [(rise + settles[k], bottom)]
        wave += [(fall + EDGE / 2, bottom), (fall + EDGE / 2 + 20e-12, VDD)]
        if supply and k in supply:
            current += [(rise, 0.0), (rise + 1e-12, supply[k]), (fall - 1e-12, supply[k]), (fall, 0.0)]
    end = rises[-1] + PERIOD
    corners = [clock, outputs["outp"], outputs["outn"], current]
    times = sorted({t for series in corners for t, _ in series} | {end})
    columns = [interpolate(series, times) for series in corners]
    return times, [columns[0], columns[1], columns[2], columns[3], [0.0] * len(times)]


def write_run(folder, times, columns, aperture=True):
    lines = [" ".join(f"{t:.12e} {column[i]:.10e}" for column in columns) for i, t in enumerate(times)]
    (folder / "decision_wave.dat").write_text("\n".join(lines) + "\n")
    if aperture:
        # a search that closes on 250 ps: open at the edge, shut at 1000 ps, then halving
        low, high, rows = 0.0, 1e-9, [[0, 0.0, 0.1, 1.1, 1], [1, 1e-9, 1.1, 0.1, 0]]
        for step in range(2, 10):
            middle = (low + high) / 2
            follows = middle < 250e-12
            rows.append([step, middle, 0.1 if follows else 1.1, 1.1 if follows else 0.1, int(follows)])
            low, high = (middle, high) if follows else (low, middle)
        (folder / "decision_aperture.dat").write_text(
            "\n".join(" ".join(f"{value:.6g}" for value in row) for row in rows) + "\n")


def run_post(repository, folder):
    return subprocess.run([sys.executable, str(repository / "benches" / "post.py"), "decision", str(folder)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.2"},
                          timeout=60)


DELAYS = [300e-12, 410e-12, 305e-12, 400e-12, 395e-12]
SETTLES = [500e-12, 620e-12, 480e-12, 610e-12, 650e-12]


# settled time of each cycle

def test_settled_time_read_in_every_cycle(post):
    times, (clock, outp, outn, _, _) = decision_run(DELAYS, SETTLES)
    settled, unsettled = post.settled_times(times, clock, outp, outn, VDD)
    assert [round(value * 1e15) for value in settled] == [round(value * 1e15) for value in SETTLES]
    assert unsettled == []


def test_delay_read_in_every_cycle(post):
    times, (clock, outp, outn, _, _) = decision_run(DELAYS, SETTLES)
    delays = post.decision_delays(times, clock, outp, outn, VDD)
    assert [round(value * 1e15) for value in delays] == [round(value * 1e15) for value in DELAYS]


def test_output_just_past_the_level_is_not_settled(post):
    lowest = [0.0, 0.0, 0.1201, 0.0, 0.0]
    times, (clock, outp, outn, _, _) = decision_run(DELAYS, SETTLES, lowest=lowest)
    settled, unsettled = post.settled_times(times, clock, outp, outn, VDD)
    assert unsettled == [2]
    # the figure of that cycle is the lower bound from the rise to the clock's fall
    assert settled[2] == pytest.approx(PERIOD / 2, rel=0, abs=1e-15)
    assert max(settled) == settled[2]


def test_settled_time_is_the_last_fall_under_the_level(post):
    times, (clock, outp, outn, _, _) = decision_run(DELAYS, SETTLES, dips={3: 450e-12})
    settled, unsettled = post.settled_times(times, clock, outp, outn, VDD)
    assert unsettled == []
    assert settled[3] == pytest.approx(SETTLES[3], rel=0, abs=1e-15)


def test_output_just_under_the_level_is_settled(post):
    lowest = [0.0, 0.0, 0.1199, 0.0, 0.0]
    times, (clock, outp, outn, _, _) = decision_run(DELAYS, SETTLES, lowest=lowest)
    settled, unsettled = post.settled_times(times, clock, outp, outn, VDD)
    assert unsettled == []
    assert settled[2] == pytest.approx(SETTLES[2], rel=0, abs=1e-15)


def test_output_that_settles_only_after_the_clock_falls_is_not_settled(post):
    late = list(SETTLES)
    late[4] = PERIOD / 2 + 10e-12
    times, (clock, outp, outn, _, _) = decision_run(DELAYS, late)
    settled, unsettled = post.settled_times(times, clock, outp, outn, VDD)
    assert unsettled == [4]
    assert settled[4] == pytest.approx(PERIOD / 2, rel=0, abs=1e-15)


# worst over the cycles, in either place

@pytest.mark.parametrize("cycle", [0, 4])
def test_worst_delay_and_settled_time_picked_in_either_place(post, tmp_path, cycle):
    delays, settles = [300e-12] * 5, [500e-12] * 5
    delays[cycle], settles[cycle] = 450e-12, 900e-12
    # the other place holds the second worst, so that a pick of the wrong one shows
    other = 4 - cycle
    delays[other], settles[other] = 440e-12, 880e-12
    write_run(tmp_path, *decision_run(delays, settles))
    figures = post.decision_figures(tmp_path, VDD)
    assert figures["delay_ps"] == pytest.approx(450, rel=0, abs=1e-3)
    assert figures["settled_ps"] == pytest.approx(900, rel=0, abs=1e-3)


def test_worst_delay_and_settled_time_in_different_cycles(post, tmp_path):
    delays, settles = [300e-12] * 5, [500e-12] * 5
    delays[0], settles[4] = 460e-12, 700e-12
    write_run(tmp_path, *decision_run(delays, settles))
    figures = post.decision_figures(tmp_path, VDD)
    assert figures["delay_ps"] == pytest.approx(460, rel=0, abs=1e-3)
    assert figures["settled_ps"] == pytest.approx(700, rel=0, abs=1e-3)


# the energy still counts the 2nd and 3rd cycles

def test_energy_counts_neither_the_first_cycle_nor_the_one_after_the_stop(post):
    times, (clock, _, _, supply, iclk) = decision_run(DELAYS, SETTLES, supply={0: 1e-3, 4: 1e-3})
    assert post.decision_energy(times, clock, supply, iclk, VDD) == 0.0


def test_energy_counts_the_second_and_third_cycles(post):
    times, (clock, _, _, supply, iclk) = decision_run(DELAYS, SETTLES, supply={1: 10e-6, 2: 10e-6})
    expected = VDD * 10e-6 * (PERIOD / 2 - 1e-12)
    assert post.decision_energy(times, clock, supply, iclk, VDD) == pytest.approx(expected, rel=1e-9, abs=0)


# the command

def test_command_prints_the_settled_time(repository, tmp_path):
    write_run(tmp_path, *decision_run(DELAYS, SETTLES))
    run = run_post(repository, tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(figures) == {"delay_ps", "settled_ps", "energy_fj", "aperture_ps"}
    assert float(figures["delay_ps"]) == pytest.approx(410, abs=1e-3)
    assert float(figures["settled_ps"]) == pytest.approx(650, abs=1e-3)
    assert float(figures["aperture_ps"]) == pytest.approx(250, abs=4)


def test_command_names_the_cycle_that_did_not_settle(repository, tmp_path):
    write_run(tmp_path, *decision_run(DELAYS, SETTLES, lowest=[0.0, 0.0, 0.0, 0.0, 0.1201]))
    run = run_post(repository, tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stderr.splitlines() == [
        "post.py decision: cycle 4 did not settle: its falling output was not under 0.12 V when the clock fell, "
        "so settled_ps is a lower bound"]
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["settled_ps"]) == pytest.approx(2000, abs=1e-3)


def test_four_rises_only_fail(repository, tmp_path):
    times, columns = decision_run(DELAYS[:4], SETTLES[:4], rises=RISES[:4])
    write_run(tmp_path, times, columns)
    run = run_post(repository, tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr == "post.py decision: the clock rose 4 and fell 4 times, expected 5 each\n"


def test_six_rises_fail(post, tmp_path):
    rises = RISES + [RISES[-1] + PERIOD]
    write_run(tmp_path, *decision_run(DELAYS + [300e-12], SETTLES + [500e-12], rises=rises))
    with pytest.raises(post.FigureError, match="rose 6 and fell 6 times, expected 5 each"):
        post.decision_figures(tmp_path, VDD)


@pytest.mark.parametrize("damage, message", [
    (lambda words: words[:3] + ["0.6x"] + words[4:], "not a number"),
    (lambda words: words[:-1], "9 columns, expected 10"),
])
def test_garbled_wave_line_fails(repository, tmp_path, damage, message):
    write_run(tmp_path, *decision_run(DELAYS, SETTLES))
    path = tmp_path / "decision_wave.dat"
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = " ".join(damage(lines[middle].split()))
    path.write_text("\n".join(lines) + "\n")
    run = run_post(repository, tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith(f"post.py decision: {path}:{middle + 1}: ")
    assert message in run.stderr


def test_missing_wave_file_fails(repository, tmp_path):
    write_run(tmp_path, *decision_run(DELAYS, SETTLES))
    (tmp_path / "decision_wave.dat").unlink()
    run = run_post(repository, tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "no file" in run.stderr


def test_wrong_output_after_the_stop_fails(post):
    times, (clock, outp, outn, _, _) = decision_run(DELAYS, SETTLES)
    # in the fifth cycle OUTN falls as well, where only OUTP must
    for i, t in enumerate(times):
        if RISES[4] < t < RISES[4] + PERIOD / 2:
            outn[i] = max(0.0, VDD - VDD * (t - RISES[4]) / 1e-9)
    with pytest.raises(post.FigureError, match="cycle 4: OUTN fell where OUTP had to"):
        post.decision_delays(times, clock, outp, outn, VDD)
