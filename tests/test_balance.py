import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from decimal import Decimal

import pytest

from rastel.cli import build


@pytest.fixture(scope="module")
def balance(repository):
    spec = importlib.util.spec_from_file_location("balance", repository / "scripts" / "balance.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cases(repository):
    return repository / "tests" / "cases" / "balance"


def run_balance(repository, *arguments):
    command = [sys.executable, str(repository / "scripts" / "balance.py"), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def comparator(repository, path, *arguments):
    return run_balance(repository, path, "--cell", "gated_comparator", *arguments)


def table_rows(stdout):
    """The capacitance table as {row net: {column: fF}}."""
    lines = stdout.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("net "))
    columns = lines[start].split()[1:]
    rows = {}
    for line in lines[start + 1:]:
        if not line.strip():
            break
        words = line.split()
        rows[words[0]] = {column: None if word == "-" else float(word) for column, word in zip(columns, words[1:])}
    return rows


def wiring_rows(stdout):
    """The wiring table as {node: (wiring fF, allowance fF, margin fF, over)}."""
    lines = stdout.splitlines()
    start = lines.index("wiring against its allowance, in fF") + 2
    rows = {}
    for line in lines[start:]:
        words = line.split()
        assert len(words) in (4, 5) and words[4:] in ([], ["over"]), line
        rows[words[0]] = (float(words[1]), float(words[2]), float(words[3]), len(words) == 5)
    return rows


def compared(stdout):
    """Each comparison line as {coupling: (fF, partner, fF, difference, over)}."""
    found = {}
    for line in stdout.splitlines():
        match = re.match(r"^  (\S+(?: total)?) +([\d.]+)  (\S+(?: total)?) +([\d.]+) +([\d.]+)( +over)?$", line)
        if match:
            found[match[1]] = (float(match[2]), match[3], float(match[4]), float(match[5]), bool(match[6]))
    return found


# the balanced comparator

def test_balanced_comparator_passes(repository, cases):
    run = comparator(repository, cases / "balanced.spice")
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    rows = table_rows(run.stdout)
    assert list(rows) == ["P", "Q", "OUTP", "OUTN"]
    assert rows["P"]["VSS"] == 2.5 and rows["Q"]["VSS"] == 2.5
    assert rows["OUTP"]["VSS"] == 1.8 and rows["OUTN"]["VSS"] == 1.8
    assert rows["P"]["Q"] == 0.1 and rows["OUTP"]["OUTN"] == 0.4
    assert rows["P"]["OUTN"] == 0.8 and rows["Q"]["OUTP"] == 0.8
    assert rows["P"]["INP"] == 0.2 and rows["P"]["INN"] == 0.03
    assert rows["P"]["total"] == 3.85 and rows["OUTN"]["total"] == 3.45
    assert rows["P"]["P"] is None
    assert wiring_rows(run.stdout) == {
        "P": (3.85, 4.0, 0.15, False), "Q": (3.85, 4.0, 0.15, False), "OUTP": (3.45, 4.0, 0.55, False),
        "OUTN": (3.45, 4.0, 0.55, False), "CLK": (1.84, 5.0, 3.16, False), "TAIL": (1.4, 2.0, 0.6, False),
    }


def test_every_third_net_is_compared_under_the_mirror(repository, cases):
    lines = compared(comparator(repository, cases / "balanced.spice").stdout)
    assert {name: line[1] for name, line in lines.items()} == {
        "P-VSS": "Q-VSS", "P total": "Q total", "P-CLK": "Q-CLK", "P-INN": "Q-INP", "P-INP": "Q-INN",
        "P-OUTN": "Q-OUTP", "P-OUTP": "Q-OUTN", "P-TAIL": "Q-TAIL",
        "OUTP-VSS": "OUTN-VSS", "OUTP total": "OUTN total", "OUTP-CLK": "OUTN-CLK", "OUTP-P": "OUTN-Q",
        "OUTP-Q": "OUTN-P", "OUTP-VDD": "OUTN-VDD",
    }


def test_split_nets_read_as_their_whole_nets(repository, cases):
    whole = comparator(repository, cases / "balanced.spice")
    split = comparator(repository, cases / "rc_split.spice")
    assert split.returncode == 0, split.stderr
    assert split.stdout.splitlines()[1:] == whole.stdout.splitlines()[1:]


def test_lower_case_nets_read_as_upper_case(repository, cases, tmp_path):
    # signoff writes a block's inner nets in lower case, as in p, q and tail
    whole = comparator(repository, cases / "balanced.spice")
    text = (cases / "balanced.spice").read_text()
    lower = re.sub(r"\b(P|Q|TAIL)\b", lambda match: match[1].lower(), text)
    assert " p " in lower and " q " in lower
    path = tmp_path / "gated_comparator.spice"
    path.write_text(lower)
    run = comparator(repository, path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[1:] == whole.stdout.splitlines()[1:]
    given = comparator(repository, path, "--nets", "p:q,outp:outn,inp:inn", "--compare", "p:q,outp:outn")
    assert given.stdout.splitlines()[1:] == whole.stdout.splitlines()[1:]


def test_one_net_in_two_cases_is_one_node(balance, cases, tmp_path):
    path = tmp_path / "gated_comparator.spice"
    path.write_text(edit(cases, "Cw0 P VSS 2.5e-15", "Cw0 P p 2.5e-15"))
    with pytest.raises(balance.BalanceError, match="capacitor Cw0 has both ends on P"):
        balance.read_netlist(path, "gated_comparator")


# limits, in both orders

@pytest.mark.parametrize("case, coupling, values", [
    ("ground_over_p", "P-VSS", (2.601, 2.5)),
    ("ground_over_q", "P-VSS", (2.5, 2.601)),
    ("outputs_over_outp", "OUTP-VSS", (1.901, 1.8)),
    ("outputs_over_outn", "OUTP-VSS", (1.8, 1.901)),
    ("cross_over_p", "P-OUTN", (0.901, 0.8)),
    ("cross_over_q", "P-OUTN", (0.8, 0.901)),
    ("one_sided_p", "P-VDD", (0.101, 0.0)),
    ("one_sided_q", "P-VDD", (0.0, 0.101)),
])
def test_difference_past_the_limit_fails(repository, cases, case, coupling, values):
    run = comparator(repository, cases / f"{case}.spice")
    assert run.returncode == 1
    line = compared(run.stdout)[coupling]
    assert (line[0], line[2]) == values
    assert line[3] == 0.101 and line[4]
    partner = line[1]
    assert (f"balance.py: gated_comparator: {coupling} {values[0]:.3f} fF against {partner} {values[1]:.3f} fF, "
            "over 0.100 fF") in run.stderr.splitlines()


@pytest.mark.parametrize("case", ["ground_over_p", "ground_over_q", "cross_over_p", "cross_over_q"])
def test_total_past_the_limit_is_named(repository, cases, case):
    run = comparator(repository, cases / f"{case}.spice")
    pair = "OUTP total" if case.startswith("cross") else "P total"
    assert compared(run.stdout)[pair][4]
    assert any(f": {pair} " in line for line in run.stderr.splitlines())


@pytest.mark.parametrize("case, coupling, difference", [
    ("ground_inside", "P-VSS", 0.099),
    ("ground_at_limit", "P-VSS", 0.1),
    ("cross_inside", "P-OUTN", 0.099),
])
def test_difference_within_the_limit_passes(repository, cases, case, coupling, difference):
    run = comparator(repository, cases / f"{case}.spice")
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    line = compared(run.stdout)[coupling]
    assert line[3] == difference and not line[4]
    assert " over" not in run.stdout


def test_limit_is_held_exactly(balance):
    # 2.6e-15 - 2.5e-15 is over 0.1e-15 in binary floating point
    assert 2.6e-15 - 2.5e-15 > 0.1e-15
    assert Decimal("2.6e-15") - Decimal("2.5e-15") <= balance.LIMIT


def test_worse_side_does_not_matter(balance, cases):
    _, coupling = balance.read_netlist(cases / "cross_over_q.spice", "gated_comparator")
    mirror = balance.mirror_map([("P", "Q"), ("OUTP", "OUTN"), ("INP", "INN")])
    forward = {row[0]: row for row in balance.comparisons(coupling, ("P", "Q"), mirror)}
    backward = {row[0]: row for row in balance.comparisons(coupling, ("Q", "P"), mirror)}
    assert forward["P-OUTN"][1] == backward["Q-OUTP"][3] == Decimal("8e-16")
    assert forward["P-OUTN"][3] == backward["Q-OUTP"][1] == Decimal("9.01e-16")


# sub-cells

def test_other_partner_pairs(repository, cases):
    run = comparator(repository, cases / "balanced.spice", "--nets", "P:Q,INP:INN", "--compare", "INP:INN")
    assert run.returncode == 0, run.stderr
    assert list(table_rows(run.stdout)) == ["INP", "INN"]
    assert compared(run.stdout)["INP-P"][1] == "INN-Q"


def test_compared_pairs_follow_nets(repository, cases):
    run = comparator(repository, cases / "ground_over_q.spice", "--nets", "INP:INN,P:Q")
    assert run.returncode == 1
    assert list(table_rows(run.stdout)) == ["INP", "INN", "P", "Q"]


# inputs that must fail

@pytest.mark.parametrize("case, arguments, message", [
    ("nothing", (), "no file"),
    ("empty", (), "holds no netlist"),
    ("garbled", (), "garbled.spice:23: capacitor Cw9 has 3 fields, expected 4"),
    ("no_outn", (), "no net OUTN in gated_comparator"),
    ("balanced", ("--nets", "DA:DB,SA:SB"), "no net DA, DB, SA, SB in gated_comparator"),
    ("balanced", ("--compare", "P:OUTP"), "P:OUTP is not a pair of the mirror map"),
    ("balanced", ("--nets", "P:Q,Q:OUTN"), "--nets: Q named twice"),
    ("balanced", ("--nets", "P"), "--nets: 'P' is not a pair of two nets"),
    ("balanced", ("--nets", ""), "--nets: '' is not a pair of two nets"),
    ("balanced", ("--compare", "VSS:P"), "--compare: the ground VSS has no partner"),
])
def test_command_fails_without_printing_a_figure(repository, cases, case, arguments, message):
    run = comparator(repository, cases / f"{case}.spice", *arguments)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.startswith("balance.py: ")
    assert message in run.stderr


def test_cell_not_in_the_file_fails(repository, cases):
    run = run_balance(repository, cases / "balanced.spice", "--cell", "latch_pair_n")
    assert run.returncode == 2
    assert run.stdout == ""
    assert "holds the cell gated_comparator, not latch_pair_n" in run.stderr


def test_cell_name_defaults_to_the_file_name(repository, cases):
    run = run_balance(repository, cases / "balanced.spice")
    assert run.returncode == 2
    assert "not balanced" in run.stderr


def edit(cases, old, new):
    text = (cases / "balanced.spice").read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    (".subckt gated_comparator INP", "X99 gated_comparator INP", "expected .subckt"),
    (".ends gated_comparator", "", "no .ends for gated_comparator"),
    (".ends gated_comparator", ".ends latch_pair_n", "does not end gated_comparator"),
    (".ends gated_comparator", ".ends gated_comparator\nCw99 P VSS 1e-15", "a line after .ends"),
    ("Cw26 VDD VSS 5e-15", "Cw26 VDD VSS 5e-15\n.subckt inner A B", "cannot read '.subckt inner A B'"),
    ("Cw26 VDD VSS 5e-15", "Cw26 VDD VSS 5e-15\nM1 P INP TAIL VSS nfet", "cannot read 'M1 P INP TAIL VSS nfet'"),
    ("Cw26 VDD VSS 5e-15", "Cw26 VDD VSS 5e-15\n.include other.spice", "cannot read"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 2.5e-15 m=2", "capacitor Cw0 has 5 fields"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 0", "Cw0 has the value 0, not a positive finite capacitance"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS -2.5e-15", "not a positive finite capacitance"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 1e400", "not a positive finite capacitance"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 1e-400", "not a positive finite capacitance"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS nan", "Cw0 has the value 'nan', not a number"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS inf", "not a number"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 2.5x", "Cw0 has the value '2.5x', not a number"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 2.5pFarad", "not a number"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 1.2.3f", "not a number"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS f", "not a number"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 2.5ohm", "not a number"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 1e-400f", "not a positive finite capacitance"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 1e300t", "not a positive finite capacitance"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS -2.5f", "not a positive finite capacitance"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 2,5e-15", "not a number"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P VSS 2_5e-15", "not a number"),
    ("Cw0 P VSS 2.5e-15", "Cw0 P P 2.5e-15", "both ends on P"),
    ("X0 TAIL CLK VSS VSS", "X0", "device X0 has no terminals and model"),
    ("* gated_comparator: every partner capacitance equal", "+ w=1", "a continuation with no line before it"),
    ("Cw0 P VSS 2.5e-15", "Rw0 P Q 10.5", "the nets P, Q are joined by resistors"),
    ("Cw0 P VSS 2.5e-15", "Rw0 P P__1 abc", "Rw0 has the value 'abc', not a number"),
    ("Cw0 P VSS 2.5e-15", "Rw0 P P__1 10\nCw0 Q__1 VSS 2.5e-15", "the node Q__1 is joined by resistors to no net"),
    ("Cw0 P VSS 2.5e-15", "Rw0 P P__1 10pF\nCw0 P__1 VSS 2.5e-15", "Rw0 has the value '10pF', not a number"),
    ("Cw0 P VSS 2.5e-15", "Rw0 P Q 1m", "the nets P, Q are joined by resistors"),
    ("Cw0 P VSS 2.5e-15", "Rw0 P Q__1 10\nCw0 P VSS 2.5e-15", "the node Q__1 is joined by resistors to the net P"),
])
def test_unreadable_netlist_fails(balance, cases, tmp_path, old, new, message):
    path = tmp_path / "gated_comparator.spice"
    path.write_text(edit(cases, old, new))
    with pytest.raises(balance.BalanceError, match=re.escape(message)):
        balance.report(path, "gated_comparator", [("P", "Q"), ("OUTP", "OUTN"), ("INP", "INN")],
                       [("P", "Q"), ("OUTP", "OUTN")], balance.read_allowance(balance.ALLOWANCE, "--allowance"))


# a compared net (OUTN) and a net that only the allowance names (CLK)
@pytest.mark.parametrize("net", ["OUTN", "CLK"])
def test_net_with_no_capacitance_fails(repository, cases, tmp_path, net):
    path = tmp_path / "gated_comparator.spice"
    text = "".join(line + "\n" for line in (cases / "balanced.spice").read_text().splitlines()
                   if not (line.startswith("Cw") and f" {net} " in line))
    path.write_text(text)
    run = comparator(repository, path)
    assert run.returncode == 2
    assert run.stdout == ""
    assert f"no capacitance on {net} in gated_comparator" in run.stderr


def test_continuation_lines_are_joined(balance, cases, tmp_path):
    path = tmp_path / "gated_comparator.spice"
    path.write_text(edit(cases, "Cw0 P VSS 2.5e-15", "Cw0 P VSS\n+ 2.5e-15"))
    _, coupling = balance.read_netlist(path, "gated_comparator")
    assert balance.capacitance(coupling, "P", "VSS") == Decimal("2.5e-15")


def test_binary_file_fails(repository, tmp_path):
    path = tmp_path / "gated_comparator.spice"
    path.write_bytes(b"\xff\xfe\x00\x81")
    run = comparator(repository, path)
    assert run.returncode == 2
    assert run.stderr.startswith("balance.py: cannot read")


# scale factors

@pytest.mark.parametrize("text, expected", [
    ("2.5T", "2.5e12"), ("2.5t", "2.5e12"),
    ("2.5G", "2.5e9"), ("2.5g", "2.5e9"),
    ("2.5MEG", "2.5e6"), ("2.5meg", "2.5e6"), ("2.5Meg", "2.5e6"),
    ("2.5K", "2.5e3"), ("2.5k", "2.5e3"),
    ("2.5M", "2.5e-3"), ("2.5m", "2.5e-3"),
    ("2.5MIL", "63.5e-6"), ("2.5mil", "63.5e-6"),
    ("2.5U", "2.5e-6"), ("2.5u", "2.5e-6"),
    ("2.5N", "2.5e-9"), ("2.5n", "2.5e-9"),
    ("2.5P", "2.5e-12"), ("2.5p", "2.5e-12"),
    ("2.5F", "2.5e-15"), ("2.5f", "2.5e-15"),
    ("2.5A", "2.5e-18"), ("2.5a", "2.5e-18"),
    ("2.5", "2.5"), (".5f", "5e-16"), ("2.5e-3k", "2.5"), ("+2.5E2f", "2.5e-13"),
])
def test_scale_factor_is_read(balance, text, expected):
    assert balance.scaled(text, "F") == Decimal(expected)
    assert balance.scaled(text, "OHM") == Decimal(expected)


def test_m_is_milli_and_meg_is_mega(balance):
    assert balance.scaled("1M", "OHM") == Decimal("1e-3")
    assert balance.scaled("1MEG", "OHM") == Decimal("1e6")
    assert balance.scaled("1Mohm", "OHM") == Decimal("1e-3")
    assert balance.scaled("1MEGohm", "OHM") == Decimal("1e6")


@pytest.mark.parametrize("text, unit, expected", [
    ("1pF", "F", "1e-12"), ("1pf", "F", "1e-12"), ("2.5fF", "F", "2.5e-15"), ("1mF", "F", "1e-3"),
    ("10kohm", "OHM", "1e4"), ("10KOhm", "OHM", "1e4"), ("10ohm", "OHM", "10"), ("1milohm", "OHM", "25.4e-6"),
    # F straight after the number is the femto factor, never the farad, as in ngspice
    ("1F", "F", "1e-15"), ("1e-12F", "F", "1e-27"),
])
def test_only_the_unit_may_follow_a_factor(balance, text, unit, expected):
    assert balance.scaled(text, unit) == Decimal(expected)


@pytest.mark.parametrize("text, unit", [
    ("1x", "F"), ("2.5x", "OHM"), ("1.2.3f", "F"), ("f", "F"), ("", "F"), ("meg", "OHM"), ("1e", "F"),
    ("1pX", "F"), ("1pFF", "F"), ("1pFarad", "F"), ("1pF", "OHM"), ("10kohm", "F"), ("1meg5", "OHM"),
    ("1f ", "F"), ("1f\n", "F"), ("1,5f", "F"), ("nan", "F"), ("inf", "F"), ("1.5e3.2", "F"), ("--1f", "F"),
])
def test_garbled_value_is_no_number(balance, text, unit):
    assert balance.scaled(text, unit) is None


@pytest.mark.parametrize("text", ["1x", "1.2.3f", "f", ""])
def test_garbled_value_fails_in_one_line(balance, tmp_path, text):
    with pytest.raises(balance.BalanceError) as caught:
        balance.value_of(tmp_path / "cell.spice", 7, ["Cw3", "P", "VSS", text], "capacitance")
    assert str(caught.value) == (f"{tmp_path / 'cell.spice'}:7: Cw3 has the value {text!r}, not a number with "
                                 "an optional SPICE scale factor and unit F")


def test_garbled_value_stops_the_command(repository, cases, tmp_path):
    path = tmp_path / "gated_comparator.spice"
    path.write_text(edit(cases, "Cw0 P VSS 2.5e-15", "Cw0 P VSS 1.2.3f"))
    run = comparator(repository, path)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.splitlines() == [f"balance.py: {path}:14: Cw0 has the value '1.2.3f', not a number with "
                                       "an optional SPICE scale factor and unit F"]


def test_every_scale_factor_reads_as_the_plain_numbers(repository, balance, cases):
    plain = comparator(repository, cases / "balanced.spice")
    scaled = comparator(repository, cases / "scaled.spice")
    assert scaled.returncode == 0, scaled.stderr
    assert scaled.stdout.splitlines()[1:] == plain.stdout.splitlines()[1:]
    _, coupling = balance.read_netlist(cases / "scaled.spice", "gated_comparator")
    assert balance.capacitance(coupling, "VDD", "VSS") == Decimal("5.08e-15")
    assert balance.capacitance(coupling, "OUTP", "OUTN") == Decimal("4e-16")


# ties to the simulator's ground

def test_substrate_tie_joins_no_nets(balance, cases):
    nets, coupling = balance.read_netlist(cases / "reset_switches.spice", "reset_switches")
    assert nets == {"P", "CLK", "Q", "OUTN", "OUTP", "VDD", "UNTIED_SUBSTRATE", "0"}
    assert balance.capacitance(coupling, "P", "UNTIED_SUBSTRATE") == Decimal("1.4e-17")
    assert balance.capacitance(coupling, "VDD", "UNTIED_SUBSTRATE") == Decimal("7.36e-15")
    assert balance.total(coupling, "0") == 0
    assert balance.total(coupling, "P") == Decimal("2.08e-15")


def test_tie_to_ground_is_no_wire_of_a_split_net(balance, cases, tmp_path):
    path = tmp_path / "gated_comparator.spice"
    path.write_text(edit(cases, "Cw0 P VSS 2.5e-15", "Rw0 P__1 0 10\nCw0 P__1 VSS 2.5e-15\nRw1 Q Q__1 10"))
    with pytest.raises(balance.BalanceError, match="the node P__1 is joined by resistors to no net"):
        balance.read_netlist(path, "gated_comparator")


# wiring allowance

ALLOWED = {"P": 4.0, "Q": 4.0, "OUTP": 4.0, "OUTN": 4.0, "CLK": 5.0, "TAIL": 2.0}


@pytest.mark.parametrize("net", ["P", "Q", "OUTP", "OUTN", "CLK", "TAIL"])
def test_wiring_just_past_its_allowance_fails(repository, cases, net):
    run = comparator(repository, cases / f"wiring_over_{net.lower()}.spice")
    assert run.returncode == 1
    rows = wiring_rows(run.stdout)
    assert list(rows) == list(ALLOWED)
    assert rows[net] == (ALLOWED[net] + 0.001, ALLOWED[net], -0.001, True)
    assert [other for other, row in rows.items() if row[3]] == [net]
    assert not any(line[4] for line in compared(run.stdout).values())
    assert run.stderr.splitlines() == [f"balance.py: gated_comparator: {net} wiring {ALLOWED[net] + 0.001:.3f} fF, "
                                       f"over its allowance of {ALLOWED[net]:.3f} fF"]


def test_wiring_at_its_allowance_passes(repository, cases):
    run = comparator(repository, cases / "wiring_at_allowance.spice")
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert wiring_rows(run.stdout) == {net: (limit, limit, 0.0, False) for net, limit in ALLOWED.items()}


def test_allowance_is_held_exactly(balance, cases):
    _, coupling = balance.read_netlist(cases / "wiring_at_allowance.spice", "gated_comparator")
    allowance = balance.read_allowance(balance.ALLOWANCE, "--allowance")
    assert all(balance.total(coupling, net) == limit for net, limit in allowance.items())
    assert balance.wiring_table(coupling, allowance)[1] == []


@pytest.mark.parametrize("case, worse", [("wiring_over_tail_most", "TAIL"), ("wiring_over_clk_most", "CLK")])
@pytest.mark.parametrize("allowance", ["P=4,Q=4,OUTP=4,OUTN=4,CLK=5,TAIL=2", "TAIL=2,CLK=5,OUTN=4,OUTP=4,Q=4,P=4"])
def test_two_nets_over_are_both_named(repository, cases, case, worse, allowance):
    run = comparator(repository, cases / f"{case}.spice", "--allowance", allowance)
    assert run.returncode == 1
    rows = wiring_rows(run.stdout)
    assert list(rows) == [item.split("=")[0] for item in allowance.split(",")]
    assert sorted(net for net, row in rows.items() if row[3]) == ["CLK", "TAIL"]
    assert rows[worse][2] == -0.5
    named = [line.split()[2] for line in run.stderr.splitlines()]
    assert named == [net for net in rows if net in ("CLK", "TAIL")]


@pytest.mark.parametrize("allowance, code", [("P=3.85", 0), ("P=3.849", 1), ("p=3.85,tail=1.4", 0),
                                             ("TAIL=1.399", 1), ("TAIL=1.4e0", 0), ("CLK=0", 1)])
def test_allowance_given(repository, cases, allowance, code):
    run = comparator(repository, cases / "balanced.spice", "--allowance", allowance)
    assert run.returncode == code, run.stderr
    assert [net for net, row in wiring_rows(run.stdout).items() if row[3]] == (
        [allowance.split("=")[0].upper()] if code else [])


def test_no_allowance_judges_no_net(repository, cases):
    run = comparator(repository, cases / "wiring_over_tail.spice", "--allowance", "none")
    assert run.returncode == 0, run.stderr
    assert "wiring allowance: none judged (--allowance none)" in run.stdout.splitlines()
    assert "wiring against its allowance, in fF" not in run.stdout


def test_net_of_the_allowance_missing_fails(repository, cases, tmp_path):
    path = tmp_path / "gated_comparator.spice"
    path.write_text((cases / "balanced.spice").read_text().replace("TAIL", "SOURCE"))
    run = comparator(repository, path)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr == f"balance.py: {path}: no net TAIL in gated_comparator\n"
    given = comparator(repository, cases / "balanced.spice", "--allowance", "P=4,CLKB=2")
    assert given.returncode == 2
    assert given.stdout == ""
    assert "no net CLKB in gated_comparator" in given.stderr


@pytest.mark.parametrize("allowance, message", [
    ("", "'' is not a net and its allowance in fF, as P=4"),
    ("P", "'P' is not a net and its allowance in fF, as P=4"),
    ("P:4", "'P:4' is not a net and its allowance in fF, as P=4"),
    ("=4", "'=4' is not a net and its allowance in fF, as P=4"),
    ("P=4,,Q=4", "'' is not a net and its allowance in fF, as P=4"),
    ("P Q=4", "'P Q=4' is not a net and its allowance in fF, as P=4"),
    ("P=", "P has the allowance '', not a number of fF"),
    ("P=abc", "P has the allowance 'abc', not a number of fF"),
    ("P=4f", "P has the allowance '4f', not a number of fF"),
    ("P=nan", "P has the allowance 'nan', not a number of fF"),
    ("P=4=5", "P has the allowance '4=5', not a number of fF"),
    ("P=-0.001", "P has the negative allowance -0.001 fF"),
    ("P=-0", "P has the negative allowance -0 fF"),
    ("P=4,Q=4,p=3", "P named twice"),
    ("VSS=10", "the ground VSS has no allowance"),
    ("None", "'None' is not a net and its allowance in fF, as P=4"),
])
def test_garbled_allowance_fails(repository, cases, allowance, message):
    run = comparator(repository, cases / "balanced.spice", "--allowance", allowance)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr == f"balance.py: --allowance: {message}\n"


# a real extraction

def extracted_sums(path):
    """Capacitance in fF between each pair of nets, summed from the Cw lines of a netlist with no resistors."""
    sums = {}
    for line in path.read_text().splitlines():
        if line.startswith("Cw"):
            _, a, b, value = line.split()
            key = frozenset((a, b))
            sums[key] = sums.get(key, 0.0) + float(value) * 1e15
    return sums


@pytest.fixture(scope="module")
def latch_extractions(repository, tmp_path_factory):
    """latch_pair_n extracted by signoff with parasitics "c" and "rc", each in its own copy of the project."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    paths = {}
    for parasitics in ("c", "rc"):
        copy = tmp_path_factory.mktemp(f"extract_{parasitics}")
        shutil.copytree(repository / "signoff", copy / "signoff")
        assert build(["latch_pair_n"], copy / "build", jobs=1) == []
        (copy / "signoff" / "balance.toml").write_text(
            'include = "signoff/gated_comparator.limits.toml"\n\n[library]\ncells = ["latch_pair_n"]\n'
            'layout = "build/gds/{cell}.gds"\nschematic = "build/netlist/{cell}.spice"\n'
            f'parasitics = "{parasitics}"\n')
        run = subprocess.run(["signoff", "extract", "signoff/balance.toml", "latch_pair_n"], cwd=copy,
                             capture_output=True, text=True, timeout=600)
        assert run.returncode == 0, run.stdout + run.stderr
        paths[parasitics] = copy / "build" / "extracted" / "latch_pair_n.spice"
    return paths


def test_real_extraction_is_read(repository, latch_extractions):
    path = latch_extractions["c"]
    run = run_balance(repository, path, "--nets", "DA:DB,SA:SB", "--allowance", "none")
    assert run.returncode in (0, 1), run.stderr
    sums = extracted_sums(path)
    rows = table_rows(run.stdout)
    assert list(rows) == ["DA", "DB", "SA", "SB"]
    for net, row in rows.items():
        for column, value in row.items():
            if column == "total":
                expected = sum(v for key, v in sums.items() if net in key)
            elif column == net:
                continue
            else:
                expected = sums.get(frozenset((net, column)), 0.0)
            assert value == pytest.approx(expected, abs=0.0005), (net, column)
    lines = compared(run.stdout)
    ground = lines["DA-VSS"]
    assert ground[1] == "DB-VSS"
    assert ground[4] == (abs(sums[frozenset(("DA", "VSS"))] - sums[frozenset(("DB", "VSS"))]) > 0.1)
    assert lines["DA-SB"][1] == "DB-SA"
    assert (run.returncode == 1) == any(line[4] for line in lines.values())


def test_real_resistance_extraction_reads_as_the_capacitance_one(repository, latch_extractions):
    assert "Rw" in latch_extractions["rc"].read_text()
    c = run_balance(repository, latch_extractions["c"], "--nets", "DA:DB,SA:SB", "--allowance", "none")
    rc = run_balance(repository, latch_extractions["rc"], "--nets", "DA:DB,SA:SB", "--allowance", "none")
    assert rc.returncode == c.returncode
    assert rc.stdout.splitlines()[1:] == c.stdout.splitlines()[1:]


@pytest.fixture(scope="module")
def library_extractions(repository, tmp_path_factory):
    """Every library cell of the configuration, built and extracted by signoff in a copy of the project."""
    from concurrent.futures import ThreadPoolExecutor

    assert shutil.which("signoff"), "signoff is not on PATH"
    cells = tomllib.loads((repository / "signoff" / "gated_comparator.toml").read_text())["library"]["cells"]
    copy = tmp_path_factory.mktemp("extract_library")
    shutil.copytree(repository / "signoff", copy / "signoff")
    assert build(cells, copy / "build", jobs=4) == []

    def extract(cell):
        run = subprocess.run(["signoff", "extract", "signoff/gated_comparator.toml", cell], cwd=copy,
                             capture_output=True, text=True, timeout=600)
        assert run.returncode == 0, cell + ": " + run.stdout + run.stderr
        return cell, copy / "build" / "extracted" / f"{cell}.spice"

    with ThreadPoolExecutor(max_workers=4) as pool:
        return dict(pool.map(extract, cells))


def test_extracted_library_cells_are_read(balance, library_extractions):
    for cell, path in library_extractions.items():
        nets, coupling = balance.read_netlist(path, cell)
        lines = path.read_text().splitlines()
        ports = next(line.split()[2:] for line in lines if line.lower().startswith(".subckt "))
        assert {port.upper() for port in ports} <= nets, cell
        written = sum(balance.scaled(line.split()[3], "F") for line in lines if line[:1] in "Cc")
        assert 0 < sum(coupling.values()) <= written, cell
        if "__" not in path.read_text():
            assert sum(coupling.values()) == written, cell


def test_library_extractions_hold_the_kit_scale_factor(library_extractions):
    # the substrate ties of the cells in an n-well read "1m", which the script once refused
    assert any(" 1m" in path.read_text() for path in library_extractions.values())


@pytest.fixture(scope="module")
def extracted_comparator(repository, tmp_path_factory):
    """gated_comparator built and extracted by signoff in a copy of the project."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    copy = tmp_path_factory.mktemp("extract_comparator")
    shutil.copytree(repository / "signoff", copy / "signoff")
    assert build(["gated_comparator"], copy / "build", jobs=2) == []
    (copy / "signoff" / "balance.toml").write_text(
        'include = "signoff/gated_comparator.limits.toml"\n\n[[cell]]\nname = "gated_comparator"\n'
        'layout = "build/gds/gated_comparator.gds"\nschematic = "build/netlist/gated_comparator.spice"\n')
    run = subprocess.run(["signoff", "extract", "signoff/balance.toml", "gated_comparator"], cwd=copy,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return copy / "build" / "extracted" / "gated_comparator.spice"


def test_extracted_comparator_is_balanced(repository, extracted_comparator):
    run = run_balance(repository, extracted_comparator)
    assert run.returncode in (0, 1), run.stderr
    assert list(table_rows(run.stdout)) == ["P", "Q", "OUTP", "OUTN"]
    assert not any(line[4] for line in compared(run.stdout).values()), run.stdout
    assert not any(" against " in line for line in run.stderr.splitlines()), run.stderr
    assert list(wiring_rows(run.stdout)) == ["P", "Q", "OUTP", "OUTN", "CLK", "TAIL"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the layout's wiring is over the allowance on every allowed node: the block of "
                          "commit 7c07223 reads 13.2 fF to 13.7 fF on P, Q, OUTP and OUTN, 10.8 fF on CLK and "
                          "16.6 fF on TAIL")
def test_extracted_comparator_is_within_its_wiring_allowance(repository, extracted_comparator):
    run = run_balance(repository, extracted_comparator)
    assert run.returncode == 0, run.stdout + run.stderr


# hand sum of two metal2 wires

M2_AREA = 17.5e-3  # fF/um2, metal2 to substrate, defaultareacap of sky130A.tech's nominal extract style
M2_EDGE = 37.76e-3  # fF/um, defaultperimeter there


def wire(length, width):
    return M2_AREA * length * width + M2_EDGE * 2 * (length + width)


def test_wire_totals_match_the_hand_sum(repository):
    """tests/fixtures/balance/wires.spice is what `signoff extract` wrote on 2026-12-20 for the cell that
    tests/cases/balance/wires.tcl draws: P a metal2 wire of 20 x 0.28 um, Q one of 10 x 0.28 um, 4.72 um above."""
    result = run_balance(repository, repository / "tests" / "fixtures" / "balance" / "wires.spice",
                         "--nets", "P:Q", "--compare", "P:Q", "--allowance", "P=4,Q=4")
    assert result.returncode == 1, result.stderr
    rows = table_rows(result.stdout)
    for net, expected in (("P", wire(20, 0.28)), ("Q", wire(10, 0.28))):
        # the coupling between the wires takes a little of each one's edge capacitance to the substrate
        assert 0.9 * expected < rows[net]["total"] < 1.02 * expected
    assert "P-VSS 1.499 fF against Q-VSS 0.694 fF" in result.stderr
    assert not any(line[3] for line in wiring_rows(result.stdout).values())
