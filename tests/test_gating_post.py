import importlib.util
import math
import subprocess
import sys

import pytest


@pytest.fixture(scope="module")
def gating(repository):
    spec = importlib.util.spec_from_file_location("gating_post", repository / "benches" / "gating_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


VDD = 1.2
VREF = 0.7
FIRE = 1.3e-9
TAU = 50e-12  # 1 kohm on 50 fF
CROSSING = TAU * math.log(2)  # from the firing to the node's fall through vref
# latest firing after the edge whose fall still turns the decision low, midway between two edges of the
# sweep's 2.5 ps grid, so that no edge of the synthetic sweep is sampled within 10 mV of vref
LAG = 61.25e-12
APERTURE = LAG + CROSSING


def node(t):
    """The SPAD's cathode, precharged to VDD and falling towards 0.2 V from FIRE."""
    if t <= FIRE:
        return VDD
    return VDD - 1.0 + math.exp(-(t - FIRE) / TAU)


def printed(row):
    return " ".join(f"{value:.6g}" for value in row)


def write_rows(path, rows):
    path.write_text("\n".join(printed(row) for row in rows) + "\n")


def reread(rows):
    """The rows as the post reads them back from ngspice's six digits."""
    return [[float(word) for word in printed(row).split()] for row in rows]


# aperture search

def search_rows(lag=LAG, crossing=lambda step: CROSSING, low=-100e-12, high=800e-12, steps=12):
    rows = []
    for step in range(steps):
        if step == 0:
            tried = low
        elif step == 1:
            tried = high
        else:
            tried = (low + high) / 2
        follows = tried < lag
        edge = FIRE - tried
        outp, outn = (0.0, VDD) if follows else (VDD, 0.0)
        rows.append([step, tried, edge, FIRE, FIRE + crossing(step), outp, outn, float(follows)])
        if step > 1:
            if follows:
                low = tried
            else:
                high = tried
    return rows


def test_aperture_is_the_crossing_at_the_last_bracket(gating):
    assert gating.aperture(reread(search_rows())) == pytest.approx(APERTURE, rel=1e-2, abs=0)


def test_aperture_within_the_search_resolution(gating):
    resolution = 900e-12 / 2 ** 10
    assert abs(gating.aperture(reread(search_rows())) - APERTURE) < resolution


def bracket(rows):
    """Steps of the last firing that followed the fall and of the last that did not."""
    return (max(row[0] for row in rows if row[7] == 1.0), max(row[0] for row in rows if row[7] == 0.0))


@pytest.mark.parametrize("order", [(30e-12, 40e-12), (40e-12, 30e-12)])
def test_aperture_takes_the_crossings_of_the_bracketing_steps(gating, order):
    # every other step crossed vref later, and the first step that followed crossed it earliest
    low, high = bracket(search_rows())
    crossings = {low: order[0], high: order[1], 0: 10e-12}
    rows = reread(search_rows(crossing=lambda step: crossings.get(step, 50e-12)))
    expected = ((rows[low][4] - rows[low][2]) + (rows[high][4] - rows[high][2])) / 2
    assert gating.aperture(rows) == pytest.approx(expected, rel=1e-9, abs=0)


def test_search_that_never_follows_did_not_bracket(gating):
    rows = search_rows(lag=-200e-12)
    with pytest.raises(gating.FigureError, match="did not bracket, because a firing -100 ps after"):
        gating.aperture(reread(rows))


def test_search_that_follows_at_the_far_end_did_not_bracket(gating):
    rows = search_rows(lag=900e-12)
    with pytest.raises(gating.FigureError, match="did not bracket, because a firing 800 ps after"):
        gating.aperture(reread(rows))


def test_search_step_off_the_midpoint_fails(gating):
    rows = reread(search_rows())
    rows[5][1] += 1e-12
    rows[5][2] -= 1e-12
    with pytest.raises(gating.FigureError, match="aperture step 5 tried"):
        gating.aperture(rows)


@pytest.mark.parametrize("shift, fails", [(0.04e-12, False), (0.06e-12, True)])
def test_firing_away_from_the_tried_lag(gating, shift, fails):
    rows = reread(search_rows())
    rows[3][3] += shift
    if fails:
        with pytest.raises(gating.FigureError, match="aperture step 3: the SPAD fired"):
            gating.aperture(rows)
    else:
        gating.aperture(rows)


def test_search_flag_against_outputs_fails(gating):
    rows = reread(search_rows())
    rows[4][5], rows[4][6] = rows[4][6], rows[4][5]
    with pytest.raises(gating.FigureError, match="aperture step 4: the flag disagrees"):
        gating.aperture(rows)


# judging

def offsets():
    """The deck's 60 gate edges about the firing."""
    return ([-800e-12 + 50e-12 * i for i in range(14)] + [-120e-12 + 2.5e-12 * i for i in range(41)]
            + [50e-12 * i for i in range(5)])


def edge_row(step, edge, aperture=APERTURE, level=None, high=None, outputs=None):
    sample = edge + aperture
    level = node(sample) if level is None else level
    high = (node(edge + APERTURE) > VREF) if high is None else high
    outp, outn = ((VDD, 0.0) if high else (0.0, VDD)) if outputs is None else outputs
    return [step, edge, FIRE, sample, level, outp, outn, float(high)]


def edge_rows(aperture=APERTURE):
    return [edge_row(step, FIRE + offset, aperture) for step, offset in enumerate(offsets())]


def test_a_sweep_that_follows_the_node_has_no_errors(gating):
    verdicts = gating.judge(reread(edge_rows()), APERTURE, VREF)
    assert gating.counts(verdicts) == {"judged": 60, "left_out": 0, "gate_errors": 0}


def test_a_decision_that_disagrees_is_an_error(gating):
    # the firing 200 ps after the edge leaves the node high at the sampling instant, yet OUTP fell
    rows = [edge_row(0, FIRE - 200e-12, high=False), edge_row(1, FIRE - 400e-12)]
    assert gating.judge(reread(rows), APERTURE, VREF) == [gating.WRONG, gating.RIGHT]
    assert gating.counts(gating.judge(reread(rows), APERTURE, VREF))["gate_errors"] == 1


@pytest.mark.parametrize("level, verdict", [
    (0.71, "left out"), (0.69, "left out"), (0.7101, "right"), (0.6899, "right"),
])
def test_edge_exactly_10_mv_from_vref_is_left_out_and_just_outside_is_judged(gating, level, verdict):
    rows = [edge_row(0, FIRE - 400e-12, level=level, high=level > VREF), edge_row(1, FIRE - 400e-12)]
    assert gating.judge(reread(rows), APERTURE, VREF)[0] == verdict


def test_edge_just_outside_the_window_on_the_wrong_side_is_an_error(gating):
    rows = [edge_row(0, FIRE - 400e-12, level=0.6899, high=True), edge_row(1, FIRE - 400e-12)]
    assert gating.judge(reread(rows), APERTURE, VREF)[0] == gating.WRONG


def test_firing_20_ps_after_the_edge_is_judged(gating):
    # 130 ps after the firing the node is near 0.27 V, far below vref
    aperture = 150e-12
    rows = [edge_row(0, FIRE - 20e-12, aperture, high=False), edge_row(1, FIRE - 400e-12, aperture)]
    rows = reread(rows)
    verdicts = gating.judge(rows, aperture, VREF)
    level, verdict = gating.firing_case(rows, verdicts)
    assert level == pytest.approx(0.2 + math.exp(-130e-12 / TAU), rel=1e-5, abs=0)
    assert verdict == gating.RIGHT


def test_firing_case_left_out_fails(gating):
    rows = reread([edge_row(0, FIRE - 20e-12, level=0.705, high=False), edge_row(1, FIRE - 400e-12)])
    verdicts = gating.judge(rows, APERTURE, VREF)
    with pytest.raises(gating.FigureError, match="was left out at 0.705 V"):
        gating.firing_case(rows, verdicts)


@pytest.mark.parametrize("edges, found", [([-400e-12], 0), ([-20e-12, -20e-12], 2)])
def test_firing_case_needs_exactly_one_edge(gating, edges, found):
    rows = reread([edge_row(step, FIRE + offset) for step, offset in enumerate(edges)])
    verdicts = gating.judge(rows, APERTURE, VREF)
    with pytest.raises(gating.FigureError, match=f"{found} edges fired 20 ps after the edge, expected 1"):
        gating.firing_case(rows, verdicts)


def test_all_edges_left_out_fails(gating):
    rows = reread([edge_row(0, FIRE - 400e-12, level=0.705), edge_row(1, FIRE - 300e-12, level=0.695)])
    with pytest.raises(gating.FigureError, match="no edge was judged: all 2 were within 10 mV"):
        gating.judge(rows, APERTURE, VREF)


@pytest.mark.parametrize("split, verdict", [(0.9e-3, "wrong"), (1.1e-3, "right")])
def test_a_split_under_1_mv_is_no_decision(gating, split, verdict):
    rows = reread([edge_row(0, FIRE - 400e-12, outputs=(0.6 + split, 0.6), high=True)])
    assert gating.judge(rows, APERTURE, VREF) == [verdict]


@pytest.mark.parametrize("shift, fails", [(0.04e-12, False), (0.06e-12, True)])
def test_sampling_away_from_the_aperture(gating, shift, fails):
    rows = reread(edge_rows())
    rows[7][3] += shift
    if fails:
        with pytest.raises(gating.FigureError, match="edge 7 was sampled"):
            gating.judge(rows, APERTURE, VREF)
    else:
        gating.judge(rows, APERTURE, VREF)


def test_edge_flag_against_outputs_fails(gating):
    rows = reread(edge_rows())
    rows[2][7] = 0.0
    with pytest.raises(gating.FigureError, match="edge 2: the flag disagrees"):
        gating.judge(rows, APERTURE, VREF)


@pytest.mark.parametrize("outputs, high, count", [
    ((0.95, 0.61), True, 1), ((0.95, 0.59), True, 0), ((0.61, 0.95), False, 1), ((0.59, 0.95), False, 0),
    ((0.59, 0.55), True, 1), ((0.55, 0.59), False, 1),
])
def test_outputs_short_of_half_supply_are_unresolved(gating, outputs, high, count):
    level = 0.9 if high else 0.5
    rows = reread([edge_row(0, FIRE - 400e-12, level=level, high=high, outputs=outputs)])
    verdicts = gating.judge(rows, APERTURE, VREF)
    assert verdicts == [gating.RIGHT]
    assert gating.unresolved(rows, verdicts, VDD) == count


def test_left_out_edges_are_not_unresolved(gating):
    rows = reread([edge_row(0, FIRE - 400e-12, level=0.705, high=True, outputs=(0.95, 0.61)),
                   edge_row(1, FIRE - 400e-12)])
    verdicts = gating.judge(rows, APERTURE, VREF)
    assert gating.unresolved(rows, verdicts, VDD) == 0


# the longer aperture

def test_longer_aperture_leaves_out_no_more_edges(gating):
    short = gating.counts(gating.judge(reread(edge_rows()), APERTURE, VREF))
    longer = gating.counts(gating.judge(reread(edge_rows(APERTURE + 100e-12)), APERTURE + 100e-12, VREF))
    assert longer["left_out"] <= short["left_out"]
    # decisions taken at the edge plus the real aperture disagree with the node 100 ps later
    assert longer["gate_errors"] > 0


# the command

def run_post(repository, folder, mode=None, vref="0.7", vdd="1.2"):
    env = {"PATH": "/usr/bin:/bin"}
    if vref is not None:
        env["SIGNOFF_VREF"] = vref
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    command = [sys.executable, str(repository / "benches" / "gating_post.py")] + ([mode] if mode else [])
    return subprocess.run(command + [str(folder)], capture_output=True, text=True, env=env, timeout=60)


def figures_of(run):
    return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}


def write_run(gating, folder):
    searched = search_rows()
    aperture = gating.aperture(reread(searched))
    write_rows(folder / "gating_aperture.dat", searched)
    write_rows(folder / "gating_edges.dat", edge_rows(aperture))
    write_rows(folder / "gating_edges_long.dat", edge_rows(aperture + 100e-12))
    return aperture


def test_command_prints_the_figures(gating, repository, tmp_path):
    write_run(gating, tmp_path)
    run = run_post(repository, tmp_path)
    assert run.returncode == 0, run.stderr
    figures = figures_of(run)
    assert list(figures) == ["aperture_ps", "judged", "left_out", "gate_errors", "unresolved"]
    assert figures["gate_errors"] == 0
    assert figures["judged"] + figures["left_out"] == 60


def test_command_counts_an_error(gating, repository, tmp_path):
    aperture = write_run(gating, tmp_path)
    rows = edge_rows(aperture)
    rows[3] = edge_row(3, rows[3][1], aperture, high=False)
    write_rows(tmp_path / "gating_edges.dat", rows)
    run = run_post(repository, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures_of(run)["gate_errors"] == 1


def test_cases_command_prints_the_cases(gating, repository, tmp_path):
    write_run(gating, tmp_path)
    run = run_post(repository, tmp_path, "cases")
    assert run.returncode == 0, run.stderr
    figures = figures_of(run)
    assert figures["left_out_long"] <= figures["left_out"]
    assert figures["fire_20ps_errors"] == 0
    assert figures["fire_20ps_level_v"] < VREF - 0.2


def sweep_with_left_out(aperture, count):
    """The sweep with its first count edges moved to within 10 mV of vref at the sampling instant."""
    rows = edge_rows(aperture)
    for step in range(count):
        rows[step][4] = VREF + 0.005
    return rows


@pytest.mark.parametrize("short, longer, passes", [(2, 1, True), (1, 2, False), (2, 2, True)])
def test_cases_command_compares_the_two_judgings(gating, repository, tmp_path, short, longer, passes):
    aperture = write_run(gating, tmp_path)
    write_rows(tmp_path / "gating_edges.dat", sweep_with_left_out(aperture, short))
    write_rows(tmp_path / "gating_edges_long.dat", sweep_with_left_out(aperture + 100e-12, longer))
    run = run_post(repository, tmp_path, "cases")
    if passes:
        assert run.returncode == 0, run.stderr
        assert (figures_of(run)["left_out"], figures_of(run)["left_out_long"]) == (short, longer)
    else:
        assert run.returncode == 1
        assert run.stdout == ""
        assert "100 ps longer left out" in run.stderr


def test_cases_command_fails_on_two_different_sweeps(gating, repository, tmp_path):
    aperture = write_run(gating, tmp_path)
    longer = edge_rows(aperture + 100e-12)
    longer[5][6] = 0.5
    write_rows(tmp_path / "gating_edges_long.dat", longer)
    run = run_post(repository, tmp_path, "cases")
    assert run.returncode == 1
    assert run.stdout == ""
    assert "edge 5 differs" in run.stderr


@pytest.mark.parametrize("case, message", [
    ("no_aperture", "no file"),
    ("empty_edges", "holds 0 steps, expected 60"),
    ("no_edges", "no file"),
    ("garbled_edges", "not a number"),
    ("short_search", "holds 11 steps, expected 12"),
    ("not_bracketed", "did not bracket"),
    ("all_left_out", "no edge was judged"),
    ("no_vref", "SIGNOFF_VREF is not set"),
    ("bad_vref", "SIGNOFF_VREF '0,7' is not a number"),
    ("no_vdd", "SIGNOFF_VDD is not set"),
    ("no_folder", "no run folder"),
])
@pytest.mark.parametrize("mode", [None, "cases"])
def test_command_fails_without_printing_a_figure(gating, repository, tmp_path, case, message, mode):
    aperture = write_run(gating, tmp_path)
    folder, vref, vdd = tmp_path, "0.7", "1.2"
    if case == "no_aperture":
        (tmp_path / "gating_aperture.dat").unlink()
    elif case == "empty_edges":
        (tmp_path / "gating_edges.dat").write_text("")
    elif case == "no_edges":
        (tmp_path / "gating_edges.dat").unlink()
    elif case == "garbled_edges":
        lines = (tmp_path / "gating_edges.dat").read_text().splitlines()
        lines[4] = "4 1.2e-9 1.3e-9 x 0.9 1.2 0 1"
        (tmp_path / "gating_edges.dat").write_text("\n".join(lines) + "\n")
    elif case == "short_search":
        write_rows(tmp_path / "gating_aperture.dat", search_rows()[:11])
    elif case == "not_bracketed":
        write_rows(tmp_path / "gating_aperture.dat", search_rows(lag=900e-12))
    elif case == "all_left_out":
        rows = edge_rows(aperture)
        for row in rows:
            row[4] = VREF
        write_rows(tmp_path / "gating_edges.dat", rows)
        write_rows(tmp_path / "gating_edges_long.dat", rows)
    elif case == "no_vref":
        vref = None
    elif case == "bad_vref":
        vref = "0,7"
    elif case == "no_vdd":
        vdd = None
    elif case == "no_folder":
        folder = tmp_path / "nothing"
    run = run_post(repository, folder, mode, vref, vdd)
    assert run.returncode == 1
    assert run.stdout == ""
    assert message in run.stderr


def test_command_with_two_folders_fails(gating, repository, tmp_path):
    write_run(gating, tmp_path)
    run = subprocess.run([sys.executable, str(repository / "benches" / "gating_post.py"), str(tmp_path), str(tmp_path)],
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert run.returncode == 1
    assert run.stdout == ""
