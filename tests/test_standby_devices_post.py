import importlib.util
import subprocess
import sys

import pytest


@pytest.fixture(scope="module")
def post(repository):
    spec = importlib.util.spec_from_file_location("standby_devices_post",
                                                  repository / "benches" / "checks" / "standby_devices_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SWITCH = "m.xdut.xs.msky130_fd_pr__pfet_01v8_lvt"
OTHER_SWITCH = "m.xdut.xr.msky130_fd_pr__pfet_01v8_lvt"
TAIL = "m.xdut.xt.msky130_fd_pr__nfet_01v8_lvt"

LISTING = """\t* synthetic standby run

  2284 : m.xdut.xs.msky130_fd_pr__pfet_01v8_lvt xdut.p clk vdd vdd xdut.xs:plowvt_model l=    3.5e-01
  2931 : .model xdut.xs:plowvt_model.42 pmos level=54 lmin=3.5e-7
  2284 : m.xdut.xr.msky130_fd_pr__pfet_01v8_lvt xdut.p clk vdd vdd xdut.xr:plowvt_model l=    3.5e-01
  2931 : .model xdut.xr:plowvt_model.42 pmos level=54 lmin=3.5e-7
  2284 : m.xdut.xt.msky130_fd_pr__nfet_01v8_lvt xdut.p clk 0 0 xdut.xt:nlowvt_model l=    3.5e-01
  2374 : .model xdut.xt:nlowvt_model.30 nmos level=54 lmin=2.5e-7
  7492 : vvdd vdd 0    1.2
  7497 : cp outp 0    5e-15
  2284 : m.xcap.xs.msky130_fd_pr__pfet_01v8_lvt xcap.p hclk vdd vdd xcap.xs:plowvt_model l=    3.5e-01
  7585 : vhtail xcap.tail 0 0 ac 0
  7423 : .option seed=1
  7762 : .end
"""

HEADER = "device id ibd ibs isub igidl igisl igs igd igb igcs igcd"


def row(name, id=0.0, ibd=0.0, ibs=0.0):
    return f"{name} {id:.6g} {ibd:.6g} {ibs:.6g} 0 0 0 0 0 0 0 0"


# both switches feed P, where the tail's channel and drain junction take their sum to VSS
SETTLED = [row(SWITCH, id=105e-12, ibd=-1e-18), row(OTHER_SWITCH, id=20e-12), row(TAIL, id=100e-12, ibd=-25e-12)]
SETTLED_SUM = 125e-12


def supply_lines(op_supply=SETTLED_SUM, start=1.1e-7, stop=2.6e-7):
    return (f"window_start {start:.10g}\nwindow_stop {stop:.10g}\nwindow_supply 2.2E-09\nwindow_inputs -1.0E-09\n"
            f"window_clock -1.2E-10\nend_supply 2.0E-09\nend_tail 0.52\nmean_tail 0.51\n"
            f"op_supply {op_supply:.6g}\nop_tail 0.622225\nlow_gmin 1E-18\nlow_gmin_supply 1.14874E-10\n")


# the window lasts 150 ns, TAIL rises by 20 mV and P and Q sag back by 30 uV
WINDOW = 150e-9
NODE_HEADER = "node start stop change"
NODES = {"tail": (0.5, 0.52, 0.02), "p": (1.19997, 1.2, 3e-5), "q": (1.19997, 1.2, 3e-5),
         "outp": (1.2, 1.2, -3e-8), "outn": (1.2, 1.2, -3e-8)}
CAPACITANCE_HEADER = "driven tail_level c_tail c_p c_q c_outp c_outn c_inp c_inn c_clk c_vdd c_vss"
HELD = ("tail", "p", "q", "outp", "outn", "inp", "inn", "clk", "vdd", "vss")
MEAN_TAIL = 0.51


def tail_charges(supplied):
    """A TAIL row whose neighbours outside the supply's side take supplied F per volt, and P and Q a tenth of it."""
    return {"tail": 0.9 * supplied, "p": 0.05 * supplied, "q": 0.05 * supplied, "inp": -0.25 * supplied,
            "inn": -0.25 * supplied, "clk": -0.0625 * supplied, "vss": -0.4375 * supplied}


# P and Q each give 5 fF per volt to INP or INN, CLK and VSS, the outputs 7 fF to CLK and VSS
OTHER_CHARGES = {
    "p": {"p": 6e-15, "outp": -0.5e-15, "inp": -2e-15, "clk": -1e-15, "vdd": -0.5e-15, "vss": -2e-15},
    "q": {"q": 6e-15, "outn": -0.5e-15, "inn": -2e-15, "clk": -1e-15, "vdd": -0.5e-15, "vss": -2e-15},
    "outp": {"outp": 10e-15, "outn": -1e-15, "clk": -1e-15, "vdd": -2e-15, "vss": -6e-15},
    "outn": {"outn": 10e-15, "outp": -1e-15, "clk": -1e-15, "vdd": -2e-15, "vss": -6e-15},
}
TAIL_SUPPLIED = [16e-15, 15.5e-15, 15e-15, 14.5e-15, 14e-15]
TAIL_TERM = 15e-15 * 0.02 / WINDOW
OTHER_TERMS = 5e-15 * 3e-5 / WINDOW * 2 + 7e-15 * -3e-8 / WINDOW * 2
ESTIMATE = SETTLED_SUM + TAIL_TERM + OTHER_TERMS


def capacitance_row(driven, level, charges):
    return " ".join([driven, f"{level:.10g}"] + [f"{charges.get(node, 0.0):.10g}" for node in HELD])


def node_lines(nodes=None):
    nodes = nodes if nodes is not None else NODES
    return "\n".join([NODE_HEADER] + [f"{node} {start:.10g} {stop:.10g} {change:.10g}"
                                      for node, (start, stop, change) in nodes.items()]) + "\n"


def capacitance_lines(tail=None, others=None):
    if tail is None:
        start, stop, _ = NODES["tail"]
        tail = [(start + k * (stop - start) / 4, tail_charges(supplied)) for k, supplied in enumerate(TAIL_SUPPLIED)]
    others = others if others is not None else [(node, MEAN_TAIL, charges) for node, charges in OTHER_CHARGES.items()]
    rows = [capacitance_row("tail", level, charges) for level, charges in tail]
    rows += [capacitance_row(node, level, charges) for node, level, charges in others]
    return "\n".join([CAPACITANCE_HEADER] + rows) + "\n"


def write_run(folder, settled=SETTLED, end=None, listing=LISTING, supply=None, nodes=None, capacitances=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standby_devices_listing.txt").write_text(listing)
    (folder / "standby_devices_op.dat").write_text("\n".join([HEADER] + settled) + "\n")
    end = end if end is not None else [row(SWITCH, id=2.2e-9), row(OTHER_SWITCH), row(TAIL, id=1e-10)]
    (folder / "standby_devices_end.dat").write_text("\n".join([HEADER] + end) + "\n")
    (folder / "standby_devices_supply.dat").write_text(supply if supply is not None else supply_lines())
    (folder / "standby_devices_nodes.dat").write_text(nodes if nodes is not None else node_lines())
    (folder / "standby_devices_caps.dat").write_text(capacitances if capacitances is not None
                                                      else capacitance_lines())
    return folder


def run_post(repository, folder=None, env_folder=None):
    env = {"PATH": "/usr/bin:/bin"}
    if env_folder is not None:
        env["SIGNOFF_DIR"] = str(env_folder)
    command = [sys.executable, str(repository / "benches" / "checks" / "standby_devices_post.py")]
    if folder is not None:
        command.append(str(folder))
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=60)


def figures(run):
    lines = [line.split(" = ") for line in run.stdout.splitlines() if " = " in line]
    assert [name for name, _ in lines] == ["device_sum_na", "settling_estimate_na"], run.stdout
    return {name: float(value) for name, value in lines}


# terminal currents, against ngspice's own source currents with a voltage source on every terminal:
# the kit's lvt devices at ff, 85 C, then a BSIM4 card with gate, GIDL and substrate currents switched on

@pytest.mark.parametrize("polarity, quantities, into", [
    (1, [8.789653e-15, -2.75566e-12, -1.35566e-12, 2.310876e-26, 0, 0, 0, 0, 0, 0, 0],
     [2.76445e-12, 0.0, 1.34687e-12, -4.111328e-12]),
    (-1, [1.159900e-09, -2.02800e-12, -6.27982e-13, 8.929081e-20, 0, 0, 0, 0, 0, 0, 0],
     [-1.161928e-09, 0.0, 1.15927e-09, 2.65599e-12]),
    (1, [0.0026116, -3.6002e-12, -1.0002e-12, 2.15473e-05, 0, 0, 0, 0, 4.91842e-09, 4.1423e-08, 4.1423e-08],
     [2.6331e-3, 8.77645e-8, -2.61164e-3, -2.15523e-5]),
    (-1, [0.00227451, -3.6002e-12, -4.002e-13, 3.48463e-05, 0, 0, 0, 0, 1.39926e-08, 6.15745e-09, 6.15745e-09],
     [-2.30936e-3, -2.63075e-8, 2.27452e-3, 3.48603e-5]),
    (1, [5.46298e-18, -3.6002e-12, -1.0002e-12, 2.34448e-18, 0.0115524, 0, 0, 0, -4.39043e-16, 0, 0],
     [0.0115524, -4.39043e-16, 1.00019e-12, -0.0115524]),
    (-1, [3.05122e-18, -3.0002e-12, -4.002e-13, 1.27732e-18, 0.0109244, 0, 0, 0, -7.53169e-16, 0, 0],
     [-0.0109244, 7.53169e-16, -4.00197e-13, 0.0109244]),
])
def test_terminal_currents_match_the_simulator(post, polarity, quantities, into):
    currents = post.terminal_currents(polarity, dict(zip(post.QUANTITIES, quantities)))
    for got, expected in zip(currents, into):
        assert got == pytest.approx(expected, rel=1e-4, abs=0)


def test_terminal_currents_add_to_zero(post):
    quantities = dict(zip(post.QUANTITIES, [3e-9, -2e-12, -1e-12, 4e-15, 5e-15, 6e-15, 7e-15, 8e-15, 9e-15, 1e-14, 2e-14]))
    for polarity in (1, -1):
        assert abs(sum(post.terminal_currents(polarity, quantities))) <= 1e-24


# the sum

def test_sum_takes_the_terminals_on_the_supply_only(post, tmp_path):
    write_run(tmp_path)
    report, figures = post.evaluate(tmp_path)
    # the tail's own channel current reaches VDD through the switch and is not added again
    assert figures["device_sum_na"] == pytest.approx(SETTLED_SUM * 1e9, rel=1e-6, abs=0)
    assert "into VSS from the devices 125 pA" in "\n".join(report)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_first_in_either_order(post, order):
    entries = [(2e-12, "m.xdut.xa.m1", "source"), (3e-12, "m.xdut.xb.m1", "source")]
    ranked = post.largest([entries[i] for i in order])
    assert [entry[0] for entry in ranked] == [3e-12, 2e-12]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_by_magnitude_in_either_order(post, order):
    entries = [(2e-12, "m.xdut.xa.m1", "source"), (-3e-12, "m.xdut.xb.m1", "bulk")]
    ranked = post.largest([entries[i] for i in order])
    assert [entry[0] for entry in ranked] == [-3e-12, 2e-12]


def test_largest_keeps_the_count(post):
    entries = [(i * 1e-12, f"m.xdut.x{i}.m1", "source") for i in range(8)]
    assert [entry[0] for entry in post.largest(entries)] == [7e-12, 6e-12, 5e-12, 4e-12, 3e-12]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_lists_the_larger_switch_first_in_either_order(post, tmp_path, order):
    settled = [row(SWITCH, id=105e-12), row(OTHER_SWITCH, id=20e-12)]
    settled = [settled[i] for i in order] + [row(TAIL, id=100e-12, ibd=-25e-12)]
    write_run(tmp_path, settled=settled)
    report, _ = post.evaluate(tmp_path)
    start = report.index("  largest currents drawn from VDD")
    assert report[start + 1].split()[:3] == ["xdut.xs", "source", "105"]
    assert report[start + 2].split()[:3] == ["xdut.xr", "source", "20"]


def test_drawn_device_names(post):
    assert post.drawn("m.xdut.xtail.xmt.msky130_fd_pr__nfet_01v8_lvt") == "xdut.xtail.xmt"
    assert post.drawn("m1") == "m1"


# the balance against the source's own current

@pytest.mark.parametrize("factor, passes", [(1 + 0.99e-3, True), (1 + 1.01e-3, False),
                                            (1 - 0.99e-3, True), (1 - 1.01e-3, False)])
def test_balance_limit(post, tmp_path, factor, passes):
    write_run(tmp_path, supply=supply_lines(SETTLED_SUM * factor))
    if passes:
        post.evaluate(tmp_path)
    else:
        with pytest.raises(post.FigureError, match="a current is missing from the sum"):
            post.evaluate(tmp_path)


# the settling estimate

def test_estimate_adds_the_leakage_and_the_term_of_every_node(post, tmp_path):
    write_run(tmp_path)
    report, figures = post.evaluate(tmp_path)
    assert figures["settling_estimate_na"] == pytest.approx(ESTIMATE * 1e9, rel=1e-7, abs=0)
    assert figures["device_sum_na"] == pytest.approx(SETTLED_SUM * 1e9, rel=1e-6, abs=0)
    terms = report[report.index("  term of each node: capacitance from VDD times its change over the window length") + 1:]
    assert [line.split()[0] for line in terms[:5]] == ["tail", "p", "q", "outp", "outn"]
    assert terms[0].split()[1:] == ["15", "fF", "20", "mV", "2", "nA"]
    assert terms[1].split()[1:] == ["5", "fF", "30", "uV", "1", "pA"]


def test_only_the_charge_leaving_the_supply_side_counts(post):
    charges = dict.fromkeys(HELD, 0.0)
    charges.update({"tail": 13e-15, "p": 1e-15, "q": 0.5e-15, "vdd": 0.25e-15, "outp": 0.125e-15,
                    "inp": -3e-15, "inn": -4e-15, "clk": -1e-15, "vss": -6.875e-15})
    assert post.from_supply(charges) == pytest.approx(14.875e-15, rel=1e-12, abs=0)


def test_tail_capacitance_is_averaged_over_the_range(post, tmp_path):
    # a step at the end of the range: the middle level reads 16 fF and the plain mean 14.8 fF
    start, stop, _ = NODES["tail"]
    supplied = [16e-15, 16e-15, 16e-15, 16e-15, 10e-15]
    tail = [(start + k * (stop - start) / 4, tail_charges(value)) for k, value in enumerate(supplied)]
    write_run(tmp_path, capacitances=capacitance_lines(tail=tail))
    _, figures = post.evaluate(tmp_path)
    expected = SETTLED_SUM + 15.25e-15 * 0.02 / WINDOW + OTHER_TERMS
    assert figures["settling_estimate_na"] == pytest.approx(expected * 1e9, rel=1e-7, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_tail_term_follows_the_direction_of_the_window(post, tmp_path, rising):
    # the same capacitance against level, read with TAIL rising and with the window's ends swapped
    low, high = 0.5, 0.52
    start, stop = (low, high) if rising else (high, low)
    nodes = dict(NODES, tail=(start, stop, stop - start))
    levels = [start + k * (stop - start) / 4 for k in range(5)]
    tail = [(level, tail_charges(16e-15 - (level - low) / (high - low) * 2e-15)) for level in levels]
    write_run(tmp_path, nodes=node_lines(nodes), capacitances=capacitance_lines(tail=tail))
    _, figures = post.evaluate(tmp_path)
    sign = 1 if rising else -1
    expected = SETTLED_SUM + sign * TAIL_TERM + OTHER_TERMS
    assert figures["settling_estimate_na"] == pytest.approx(expected * 1e9, rel=1e-7, abs=0)


def test_report_compares_the_predicted_and_read_input_currents(post, tmp_path):
    write_run(tmp_path)
    report, _ = post.evaluate(tmp_path)
    # TAIL gives half its 15 fF to INP and INN, P and Q 2 fF each
    into_inputs = (7.5e-15 * 0.02 + 2 * 2e-15 * 3e-5) / WINDOW
    line = next(line for line in report if line.startswith("  predicted into INP and INN"))
    assert line == f"  predicted into INP and INN {into_inputs * 1e9:.4g} nA, read 1 nA"


@pytest.mark.parametrize("factor, passes", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
@pytest.mark.parametrize("driven", ["tail", "p"])
def test_row_balance_limit(post, tmp_path, driven, factor, passes):
    start, stop, _ = NODES["tail"]
    tail = [(start + k * (stop - start) / 4, tail_charges(supplied)) for k, supplied in enumerate(TAIL_SUPPLIED)]
    others = [(node, MEAN_TAIL, dict(charges)) for node, charges in OTHER_CHARGES.items()]
    charges = tail[2][1] if driven == "tail" else others[0][2]
    # the driven node's own entry grows so that the row adds to factor times it
    charges[driven] = -sum(value for node, value in charges.items() if node != driven) / (1 - factor)
    write_run(tmp_path, capacitances=capacitance_lines(tail=tail, others=others))
    if passes:
        post.evaluate(tmp_path)
    else:
        with pytest.raises(post.FigureError, match="so a neighbour is missing"):
            post.evaluate(tmp_path)


@pytest.mark.parametrize("offset, passes", [(0.99e-5, True), (1.01e-5, False), (-0.99e-5, True), (-1.01e-5, False)])
def test_tail_level_limit(post, tmp_path, offset, passes):
    start, stop, _ = NODES["tail"]
    tail = [(start + k * (stop - start) / 4, tail_charges(supplied)) for k, supplied in enumerate(TAIL_SUPPLIED)]
    tail[3] = (tail[3][0] + offset, tail[3][1])
    write_run(tmp_path, capacitances=capacitance_lines(tail=tail))
    if passes:
        post.evaluate(tmp_path)
    else:
        with pytest.raises(post.FigureError, match="capacitance row 3 was taken at"):
            post.evaluate(tmp_path)


@pytest.mark.parametrize("offset, passes", [(0.99e-5, True), (1.01e-5, False), (-0.99e-5, True), (-1.01e-5, False)])
def test_level_of_the_other_rows_limit(post, tmp_path, offset, passes):
    others = [(node, MEAN_TAIL + (offset if node == "q" else 0.0), charges) for node, charges in OTHER_CHARGES.items()]
    write_run(tmp_path, capacitances=capacitance_lines(others=others))
    if passes:
        post.evaluate(tmp_path)
    else:
        with pytest.raises(post.FigureError, match="the capacitance of q was taken with TAIL at"):
            post.evaluate(tmp_path)


@pytest.mark.parametrize("offset, passes", [(0.99e-5, True), (1.01e-5, False), (-0.99e-5, True), (-1.01e-5, False)])
def test_node_change_limit(post, tmp_path, offset, passes):
    start, stop, change = NODES["p"]
    write_run(tmp_path, nodes=node_lines(dict(NODES, p=(start, stop, change + offset))))
    if passes:
        post.evaluate(tmp_path)
    else:
        with pytest.raises(post.FigureError, match="p changes by"):
            post.evaluate(tmp_path)


@pytest.mark.parametrize("stop, passes", [(1.1e-7 + 1e-12, True), (1.1e-7, False), (1.1e-7 - 1e-12, False)])
def test_window_must_have_a_length(post, tmp_path, stop, passes):
    write_run(tmp_path, supply=supply_lines(stop=stop))
    if passes:
        post.evaluate(tmp_path)
    else:
        with pytest.raises(post.FigureError, match="the window runs from"):
            post.evaluate(tmp_path)


def test_held_copy_is_left_out_of_the_sum(post, tmp_path):
    # the listing's m.xcap transistor sits on vdd and has no row, so it would stop the script if it were read
    write_run(tmp_path)
    _, figures = post.evaluate(tmp_path)
    assert figures["device_sum_na"] == pytest.approx(SETTLED_SUM * 1e9, rel=1e-6, abs=0)


# the command

def test_command_prints_the_figures_and_the_terms(repository, tmp_path):
    write_run(tmp_path)
    run = run_post(repository, tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run)
    assert printed["device_sum_na"] == pytest.approx(0.125, rel=1e-6, abs=0)
    assert printed["settling_estimate_na"] == pytest.approx(ESTIMATE * 1e9, rel=1e-5, abs=0)
    assert "largest currents drawn from VDD" in run.stdout
    assert "largest currents into VSS" in run.stdout
    assert "term of each node" in run.stdout
    assert run.stdout.rstrip().splitlines()[-2:] == ["device_sum_na = 0.125", "settling_estimate_na = 2.127"]


def test_command_reads_the_signoff_folder(repository, tmp_path):
    write_run(tmp_path)
    run = run_post(repository, env_folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run)["settling_estimate_na"] == pytest.approx(ESTIMATE * 1e9, rel=1e-5, abs=0)


def replace_line(text, old, new):
    assert old in text
    return text.replace(old, new)


FILES = ["standby_devices_listing.txt", "standby_devices_op.dat", "standby_devices_end.dat",
         "standby_devices_supply.dat", "standby_devices_nodes.dat", "standby_devices_caps.dat"]


@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(repository, tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    run = run_post(repository, tmp_path)
    assert run.returncode == 1
    assert "=" not in run.stdout
    assert run.stderr.startswith("standby_devices_post.py: no file ")


@pytest.mark.parametrize("name", FILES)
def test_empty_file_fails(repository, tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).write_text("")
    run = run_post(repository, tmp_path)
    assert run.returncode == 1
    assert "=" not in run.stdout
    assert run.stderr.startswith("standby_devices_post.py: ")


GARBLED = {
    "number": ("standby_devices_op.dat", "1.05e-10", "1.O5e-10", "not a number"),
    "nan": ("standby_devices_op.dat", "1.05e-10", "nan", "not finite"),
    "fields": ("standby_devices_op.dat", " 0 0 0 0 0 0 0 0\n", " 0 0 0 0 0 0 0\n", "11 fields, expected 12"),
    "header": ("standby_devices_op.dat", "device id ibd", "device ibd id", "the header is"),
    "duplicate": ("standby_devices_op.dat", HEADER + "\n", HEADER + "\n" + row(TAIL) + "\n", "appears twice"),
    "no_row": ("standby_devices_end.dat", row(OTHER_SWITCH) + "\n", "", "has no row for m.xdut.xr"),
    "unknown_row": ("standby_devices_op.dat", HEADER + "\n", HEADER + "\n" + row("m.xdut.xu.m1") + "\n",
                    "which the listing does not hold"),
    "unparsed_listing": ("standby_devices_listing.txt", "  7762 : .end", "this is not ngspice", "not a line"),
    "short_transistor": ("standby_devices_listing.txt", "xdut.p clk vdd vdd xdut.xr:plowvt_model l=    3.5e-01",
                         "xdut.p clk", "lacks its four nets"),
    "not_a_transistor": ("standby_devices_listing.txt", "  7492 : vvdd", "  7491 : c.xdut.c1 xdut.p 0 1e-15\n  7492 : vvdd",
                         "is not a transistor"),
    "model_type": ("standby_devices_listing.txt", "nlowvt_model.30 nmos", "nlowvt_model.30 npn", "not nmos or pmos"),
    "model_missing": ("standby_devices_listing.txt", "  2374 : .model xdut.xt:nlowvt_model.30 nmos level=54 lmin=2.5e-7\n",
                      "", "is missing"),
    "supply_number": ("standby_devices_supply.dat", "op_tail 0.622225", "op_tail 0.6.2", "not a number"),
    "supply_name": ("standby_devices_supply.dat", "op_tail 0.622225", "tail 0.622225", "expected a name"),
    "supply_missing": ("standby_devices_supply.dat", "op_tail 0.622225\n", "", "lacks op_tail"),
    "supply_vector": ("standby_devices_supply.dat", "op_tail 0.622225", "op_tail 0.62 0.63", "expected a name"),
    "supply_twice": ("standby_devices_supply.dat", "op_tail 0.622225\n", "op_tail 0.622225\nop_tail 0.6\n",
                     "appears twice"),
    "supply_inf": ("standby_devices_supply.dat", "op_tail 0.622225", "op_tail inf", "not finite"),
    "nodes_header": ("standby_devices_nodes.dat", NODE_HEADER, "node stop start change", "the header is"),
    "nodes_number": ("standby_devices_nodes.dat", "tail 0.5 ", "tail O.5 ", "not a number"),
    "nodes_nan": ("standby_devices_nodes.dat", "tail 0.5 ", "tail nan ", "not finite"),
    "nodes_fields": ("standby_devices_nodes.dat", "tail 0.5 0.52 0.02", "tail 0.5 0.52", "3 fields, expected 4"),
    "nodes_missing": ("standby_devices_nodes.dat", "outn 1.2 1.2 -3e-08\n", "", "has no row for outn"),
    "nodes_twice": ("standby_devices_nodes.dat", "outn 1.2 1.2 -3e-08\n", "outn 1.2 1.2 -3e-08\noutn 1.2 1.2 0\n",
                    "outn appears twice"),
    "nodes_unknown": ("standby_devices_nodes.dat", "outn 1.2 1.2 -3e-08\n", "outn 1.2 1.2 -3e-08\nclk 0 0 0\n",
                      "unknown node 'clk'"),
    "caps_header": ("standby_devices_caps.dat", "c_inp c_inn", "c_inn c_inp", "the header is"),
    "caps_number": ("standby_devices_caps.dat", "p 0.51 ", "p 0.51x ", "not a number"),
    "caps_inf": ("standby_devices_caps.dat", "p 0.51 ", "p inf ", "not finite"),
    "caps_fields": ("standby_devices_caps.dat", "p 0.51 0 ", "p 0.51 ", "11 fields, expected 12"),
    "caps_tail_rows": ("standby_devices_caps.dat", capacitance_row("tail", 0.52, tail_charges(14e-15)) + "\n", "",
                       "4 rows for tail, expected 5"),
    "caps_unknown": ("standby_devices_caps.dat", "\noutn 0.51 ", "\nclk 0.51 ", "unknown node 'clk'"),
    "caps_missing": ("standby_devices_caps.dat", capacitance_row("outn", MEAN_TAIL, OTHER_CHARGES["outn"]) + "\n", "",
                     "has no row for outn"),
    "caps_twice": ("standby_devices_caps.dat", capacitance_row("p", MEAN_TAIL, OTHER_CHARGES["p"]) + "\n",
                   capacitance_row("p", MEAN_TAIL, OTHER_CHARGES["p"]) + "\n" * 2
                   + capacitance_row("p", MEAN_TAIL, OTHER_CHARGES["p"]) + "\n", "p appears twice"),
    "caps_own": ("standby_devices_caps.dat", "p 0.51 0 6e-15", "p 0.51 0 -6e-15", "has a capacitance of"),
    "off_the_supply": ("standby_devices_listing.txt", "clk vdd vdd", "clk vcc vcc", "no transistor terminal sits on vdd"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_input_fails_without_a_figure(repository, tmp_path, case):
    name, old, new, message = GARBLED[case]
    write_run(tmp_path)
    path = tmp_path / name
    path.write_text(replace_line(path.read_text(), old, new))
    run = run_post(repository, tmp_path)
    assert run.returncode == 1
    assert "=" not in run.stdout
    assert run.stderr.startswith("standby_devices_post.py: ")
    assert message in run.stderr


def test_listing_without_transistors_fails(repository, tmp_path):
    write_run(tmp_path, listing="\t* synthetic standby run\n  7492 : vvdd vdd 0    1.2\n  7762 : .end\n")
    run = run_post(repository, tmp_path)
    assert run.returncode == 1
    assert "=" not in run.stdout
    assert "lists no transistor" in run.stderr


@pytest.mark.parametrize("case", ["no_folder", "no_variable", "extra_argument"])
def test_command_without_a_run_folder_fails(repository, tmp_path, case):
    write_run(tmp_path)
    if case == "no_folder":
        run = run_post(repository, tmp_path / "nothing")
    elif case == "no_variable":
        run = run_post(repository)
    else:
        run = subprocess.run([sys.executable, str(repository / "benches" / "checks" / "standby_devices_post.py"),
                              str(tmp_path), str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stdout == ""
