import shutil
import subprocess
import sys

import pytest

HISTORIES = ("fired1", "fired2", "fired4", "armed4", "same", "other")
FIXTURES = "tests/fixtures/offset_history"


def search_rows(trip):
    rows, low, high = [], -0.064, 0.064
    for k in range(9):
        middle = (low + high) / 2
        positive = middle > trip
        vp, vn = (1.2, 0.0) if positive else (0.0, 1.2)
        rows.append([k, middle, vp, vn, 1.0 if positive else 0.0])
        low, high = (low, middle) if positive else (middle, high)
    return rows


def write_search(path, rows):
    path.write_text("".join(" ".join(f"{v:g}" for v in row) + "\n" for row in rows))


def write_run(folder, trips, mismatch="0"):
    """trips maps 'op' and history names to the trip point of each search written."""
    (folder / "offset_mismatch.dat").write_text(f"mismatch {mismatch}\n")
    for name, trip in trips.items():
        write_search(folder / ("offset_steps.dat" if name == "op" else f"offset_{name}.dat"), search_rows(trip))


def trips_with(**changed):
    trips = dict.fromkeys(("op",) + HISTORIES, 0.0001)
    trips.update(changed)
    return trips


# choosing the worst

@pytest.mark.parametrize("offsets, worst", [
    ([3e-3, 1e-3, -2e-3], 3e-3),
    ([1e-3, -2e-3, 3e-3], 3e-3),
    ([0.5e-3, -1.5e-3], -1.5e-3),
    ([-1.5e-3, 0.5e-3], -1.5e-3),
    ([1.125e-3, -1.126e-3], -1.126e-3),
    ([-1.126e-3, 1.125e-3], -1.126e-3),
    ([-1.125e-3, 1.126e-3], 1.126e-3),
    ([0.125e-3, -0.125e-3], 0.125e-3),
    ([-0.125e-3, 0.125e-3], -0.125e-3),
])
def test_worst_is_largest_magnitude_with_sign(post, offsets, worst):
    assert post.worst_offset(offsets) == worst


def test_worst_of_nothing_fails(post):
    with pytest.raises(post.FigureError, match="no offset"):
        post.worst_offset([])


@pytest.mark.parametrize("name", ["op", "fired1", "armed4", "other"])
def test_worst_history_is_the_figure(post, tmp_path, name):
    write_run(tmp_path, trips_with(**{name: -0.0031, "same": 0.0029}))
    figures = post.offset_figures(tmp_path, 1.2)
    assert figures["offset_mv"] == pytest.approx(-3.1, abs=0.125)
    assert figures[f"offset_{name}_mv"] == figures["offset_mv"]
    assert figures["offset_same_mv"] == pytest.approx(2.9, abs=0.125)


def test_every_search_is_printed_under_its_own_name(post, tmp_path):
    trips = {name: (k - 3) * 0.001 + 0.0001 for k, name in enumerate(("op",) + HISTORIES)}
    write_run(tmp_path, trips)
    figures = post.offset_figures(tmp_path, 1.2)
    assert list(figures) == ["offset_mv"] + [f"offset_{name}_mv" for name in ("op",) + HISTORIES]
    for name, trip in trips.items():
        assert figures[f"offset_{name}_mv"] == pytest.approx(trip * 1e3, abs=0.125)
    assert figures["offset_mv"] == figures["offset_other_mv"]


def test_searches_one_step_apart_keep_the_operating_point(post, tmp_path):
    write_run(tmp_path, trips_with(op=0.0001, fired1=-0.0001))
    figures = post.offset_figures(tmp_path, 1.2)
    assert figures["offset_op_mv"] == pytest.approx(0.125)
    assert figures["offset_fired1_mv"] == pytest.approx(-0.125)
    assert figures["offset_mv"] == figures["offset_op_mv"]


# with mismatch

def test_mismatch_run_reads_the_operating_point_alone(post, tmp_path):
    write_run(tmp_path, {"op": -0.0047}, mismatch="1")
    (tmp_path / "offset_other.dat").write_text("garbled\n")
    assert post.offset_figures(tmp_path, 1.2) == {"offset_mv": pytest.approx(-4.7, abs=0.125)}


# broken runs

@pytest.mark.parametrize("name", HISTORIES)
def test_missing_history_fails(post, tmp_path, name):
    write_run(tmp_path, trips_with())
    (tmp_path / f"offset_{name}.dat").unlink()
    with pytest.raises(post.FigureError, match=f"no file .*offset_{name}.dat"):
        post.offset_figures(tmp_path, 1.2)


@pytest.mark.parametrize("count", [8, 10])
def test_history_with_wrong_step_count_fails(post, tmp_path, count):
    write_run(tmp_path, trips_with())
    rows = search_rows(0.0001)
    rows = rows[:count] if count < 9 else rows + [[9, 0.0, 1.2, 0.0, 1.0]]
    write_search(tmp_path / "offset_fired4.dat", rows)
    with pytest.raises(post.FigureError, match=f"offset_fired4.dat.*{count}"):
        post.offset_figures(tmp_path, 1.2)


def test_history_search_that_does_not_replay_fails_with_its_name(post, tmp_path):
    write_run(tmp_path, trips_with())
    rows = search_rows(0.0001)
    rows[4][4] = 1.0 - rows[4][4]
    write_search(tmp_path / "offset_same.dat", rows)
    with pytest.raises(post.FigureError, match="offset_same.dat: offset step 4"):
        post.offset_figures(tmp_path, 1.2)


@pytest.mark.parametrize("text, message", [
    (None, "no file .*offset_mismatch.dat"),
    ("", "lacks mismatch"),
    ("mismatch 0.5\n", "mismatch 0.5 is neither 0 nor 1"),
    ("mismatch -1\n", "mismatch -1 is neither 0 nor 1"),
    ("mismatch 1e-9\n", "mismatch 1e-09 is neither 0 nor 1"),
    ("mismatch one\n", "not a number"),
    ("mismatch 0\nmismatch 1\n", "a second row for mismatch"),
    ("switch 0\n", "unknown name 'switch'"),
])
def test_garbled_mismatch_switch_fails(post, tmp_path, text, message):
    write_run(tmp_path, trips_with())
    if text is None:
        (tmp_path / "offset_mismatch.dat").unlink()
    else:
        (tmp_path / "offset_mismatch.dat").write_text(text)
    with pytest.raises(post.FigureError, match=message):
        post.offset_figures(tmp_path, 1.2)


# files of a real run

# the .dat files of the ss_m40 run folders of signoff sim on the schematic of attempt a7, 2026-12-21,
# without mismatch and with its first mismatch sample

def test_run_at_ss_m40_reads_as_recorded(post, repository, tmp_path):
    for path in (repository / FIXTURES / "ss_m40").iterdir():
        shutil.copy(path, tmp_path)
    figures = post.offset_figures(tmp_path, 1.2)
    assert set(figures) == {"offset_mv"} | {f"offset_{name}_mv" for name in ("op",) + HISTORIES}
    assert all(abs(value) == pytest.approx(0.125) for value in figures.values())
    assert figures["offset_mv"] == figures["offset_op_mv"]


def test_mismatch_sample_reads_as_recorded(post, repository):
    figures = post.offset_figures(repository / FIXTURES / "ss_m40_sample_1", 1.2)
    assert figures == {"offset_mv": pytest.approx(-5.125)}


def test_deck_writes_the_histories_that_post_reads(post, repository):
    deck = (repository / "benches" / "offset.sp").read_text().splitlines()
    names = [line.split()[2:] for line in deck if line.strip().startswith("foreach name ")]
    gates = [line.split()[3:] for line in deck if line.strip().startswith("compose gatelist values ")]
    assert names == [["steps", *post.OFFSET_HISTORIES]]
    assert gates == [["0", "1", "2", "4", "4", "1", "1"]]


# the command

def test_command_prints_every_search(repository, tmp_path):
    write_run(tmp_path, trips_with(armed4=0.0213))
    run = subprocess.run([sys.executable, str(repository / "benches" / "post.py"), "offset", str(tmp_path)],
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.2"},
                         timeout=60)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].startswith("offset_mv = 21.")
    assert len(lines) == 8


def test_command_without_a_history_prints_nothing(repository, tmp_path):
    write_run(tmp_path, trips_with())
    (tmp_path / "offset_other.dat").unlink()
    run = subprocess.run([sys.executable, str(repository / "benches" / "post.py"), "offset", str(tmp_path)],
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.2"},
                         timeout=60)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "offset_other.dat" in run.stderr
