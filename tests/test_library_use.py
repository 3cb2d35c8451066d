import inspect
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import rastel
from rastel import DiffPair, GuardedDevice, LatchPair, ParameterError, parameters
from rastel.mos import END_COLUMN, INNER_COLUMN, FingerRow

CLI = [sys.executable, "-m", "rastel"]


def run_cli(arguments, cwd, repository):
    env = {**os.environ, "PYTHONPATH": str(repository / "src")}
    return subprocess.run(CLI + arguments, cwd=cwd, capture_output=True, text=True, timeout=600, env=env)


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


# row length bound

def guarded_row_nm(fingers, l=350):
    # one slot between one dummy at each end: fingers + 2 gates, fingers + 3 columns
    return 2 * END_COLUMN + (fingers + 1) * INNER_COLUMN + (fingers + 2) * l


def test_longest_row_hand_count():
    # 0.58 + 0.28 (n + 1) + 0.35 (n + 2) um; 1584 fingers give 999.48 um, 1585 give 1000.11 um
    assert guarded_row_nm(1584) == 999_480
    assert guarded_row_nm(1585) == 1_000_110


def test_row_just_inside_limit_is_drawn():
    cell = GuardedDevice("long_row", "ptap", "nfet_01v8_lvt", w=0.42, l=0.35, fingers=1584)
    layout = cell.layout()
    assert cell.row.width() == guarded_row_nm(1584) <= parameters.ROW_LIMIT
    assert len(layout.ports) == 4


def test_row_just_past_limit_is_refused():
    with pytest.raises(ParameterError, match=r"^a row of 1585 fingers would be 1000\.11 um long, over the 1000 um limit$"):
        GuardedDevice("long_row", "ptap", "nfet_01v8_lvt", w=0.42, l=0.35, fingers=1585)


def test_mistyped_finger_count_refused_before_layout(monkeypatch):
    def laid_out(self):
        raise AssertionError("fingers were laid out")

    monkeypatch.setattr(FingerRow, "_sequence", laid_out)
    with pytest.raises(ParameterError, match="over the 1000 um limit"):
        DiffPair("x", fingers=80_000_000, rows=2, pattern="ABBA")
    with pytest.raises(ParameterError, match="over the 1000 um limit"):
        GuardedDevice("x", "ptap", dummies=10_000_000)


@pytest.mark.parametrize("make", [
    lambda: DiffPair("x", fingers=8, rows=1, pattern="ABBA"),
    lambda: LatchPair("x", fingers=4, pattern="ABBA"),
    lambda: LatchPair("x", fingers=2, pattern="AB", nets={"sb": "SA"}),
    lambda: GuardedDevice("x", "ptap", fingers=3, dummies=2),
], ids=["shared_source", "split_sources_abba", "joined_sources", "odd_fingers"])
def test_length_estimate_equals_drawn_row(make):
    cell = make()
    row = cell.rows[0] if hasattr(cell, "rows") else cell.row
    shared = [a.nets()[-1] == b.nets()[0] for a, b in zip(row.slots, row.slots[1:])]
    estimate = parameters.row_length([s.fingers for s in row.slots], shared, row.dummies, row.l)
    assert estimate == row.width()


# parameters of the wrong type

WRONG_TYPES = {
    "number_text": (dict(w="0.75"), "w '0.75' must be a length in um, not text"),
    "number_boolean": (dict(l=True), "l True must be a length in um, not a boolean"),
    "number_list": (dict(w=[1.0]), "w [1.0] must be a length in um"),
    "count_fraction": (dict(fingers=2.5), "fingers 2.5 must be a whole count, not a fraction"),
    "count_float": (dict(fingers=8.0), "fingers 8.0 must be a whole count"),
    "count_boolean": (dict(dummies=True), "dummies True must be a whole count, not a boolean"),
    "count_text": (dict(rows="2"), "rows '2' must be a whole count, not text"),
    "text_number": (dict(device_type=5), "device_type 5 must be text, not a whole number"),
    "text_list": (dict(pattern=["A", "B"]), "pattern ['A', 'B'] must be text"),
    "name_number": (dict(name=7), "name 7 must be text"),
    "name_characters": (dict(name="pair n"), "name 'pair n' must be letters, digits and underscores"),
    "nets_text": (dict(nets="GA"), "nets 'GA' must map terminals"),
    "nets_terminal": (dict(nets={"gate": "X"}), "nets has no terminal 'gate'"),
    "nets_value": (dict(nets={"ga": 3}), "nets ga = 3 must be a net name"),
    "box_three": (dict(inner=[0, 0, 1]), "inner [0, 0, 1] must be four lengths in um"),
    "box_text": (dict(inner="0 0 1 1"), "inner '0 0 1 1' must be four lengths in um"),
    "box_item": (dict(inner=[0, 0, "1", 1]), "inner '1' must be a length in um, not text"),
    "unknown_key": (dict(wdith=1.0), "DiffPair has no parameter 'wdith'"),
}


@pytest.mark.parametrize("change, message", WRONG_TYPES.values(), ids=list(WRONG_TYPES))
def test_wrong_type_is_one_parameter_error(change, message):
    arguments = {"name": "x", "device_type": "nfet_01v8_lvt", "w": 0.75, "l": 0.35, "fingers": 8,
                 "rows": 2, "pattern": "ABBA", **change}
    with pytest.raises(ParameterError) as caught:
        DiffPair(**arguments)
    assert message in str(caught.value)
    assert "\n" not in str(caught.value)


def test_primitive_with_a_parameter_of_no_kind_is_refused_when_defined():
    from rastel.primitives import Primitive

    with pytest.raises(TypeError, match="gives no kind for its parameters spacing"):
        class Spaced(Primitive):
            def __init__(self, name, spacing=1.0):
                super().__init__(name)


@pytest.mark.parametrize("primitive", [GuardedDevice, DiffPair, LatchPair])
def test_signature_survives_the_checks(primitive):
    names = list(inspect.signature(primitive.__init__).parameters)
    assert names[:2] == ["self", "name"]


def test_build_refuses_an_object_that_is_no_primitive(tmp_path):
    with pytest.raises(TypeError):
        rastel.build("diff_pair_n", tmp_path)
    assert written(tmp_path) == []


# cells files that must fail with one line and no file

GOOD_CELL = '[[cell]]\nname = "own_pair"\nprimitive = "diff_pair"\nfingers = 8\n'

BAD_FILES = {
    "missing": (None, "does not exist"),
    "not_toml": ("[[cell]\nname = own_pair\n", "is not TOML"),
    "empty": ("", "lists no [[cell]] table"),
    "unknown_primitive": ('[[cell]]\nname = "x"\nprimitive = "mirror"\n', "primitive 'mirror' is not one of"),
    "primitive_not_text": ('[[cell]]\nname = "x"\nprimitive = 3\n', "primitive 3 is not one of"),
    "no_name": ('[[cell]]\nprimitive = "diff_pair"\n', "has no name"),
    "no_primitive": ('[[cell]]\nname = "x"\n', "names no primitive"),
    "unknown_key": ('[[cell]]\nname = "x"\nprimitive = "latch_pair"\nwidth = 1.0\n',
                    "LatchPair has no parameter 'width'"),
    "top_level_key": ('w = 1.0\n' + GOOD_CELL, "holds 'w'"),
    "twice": (GOOD_CELL + GOOD_CELL, "name 'own_pair' is listed twice"),
    "text_width": (GOOD_CELL + 'w = "1.0"\n', "w '1.0' must be a length in um, not text"),
    "fraction_count": (GOOD_CELL.replace("fingers = 8", "fingers = 7.5"), "fingers 7.5 must be a whole count"),
    "boolean_count": (GOOD_CELL + "rows = true\n", "rows True must be a whole count, not a boolean"),
    "number_type": (GOOD_CELL + "device_type = 1\n", "device_type 1 must be text"),
    "bad_nets": (GOOD_CELL + 'nets = {ga = 1}\n', "nets ga = 1 must be a net name"),
    "bad_box": (GOOD_CELL + 'inner = [0, 0, 1]\n', "inner [0, 0, 1] must be four lengths"),
    "too_long": (GOOD_CELL.replace("fingers = 8", "fingers = 1600") + "rows = 1\n", "over the 1000 um limit"),
    "second_cell_bad": (GOOD_CELL + '[[cell]]\nname = "b"\nprimitive = "latch_pair"\nw = 0.41\n',
                        "cell 2 of"),
}


@pytest.mark.parametrize("text, message", BAD_FILES.values(), ids=list(BAD_FILES))
def test_bad_cells_file_exits_1_with_one_line_and_writes_nothing(text, message, tmp_path, repository):
    cells = tmp_path / "cells.toml"
    if text is not None:
        cells.write_text(text)
    out = tmp_path / "out"

    result = run_cli(["build", "--cells", str(cells), "-o", str(out)], tmp_path, repository)

    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("rastel: ")
    assert message in lines[0]
    assert result.stdout == ""
    assert not out.exists()
    assert sorted(p.name for p in tmp_path.iterdir()) == (["cells.toml"] if text is not None else [])


def test_cells_file_and_cell_names_together_refused(tmp_path, repository):
    cells = tmp_path / "cells.toml"
    cells.write_text(GOOD_CELL)
    result = run_cli(["build", "diff_pair_n", "--cells", str(cells), "-o", str(tmp_path / "out")],
                     tmp_path, repository)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert not (tmp_path / "out").exists()


# the README's cells file, built

def readme_block(repository, opening):
    text = (repository / "README.md").read_text()
    blocks = re.findall(r"```(?:toml)?\n(.*?)```", text, flags=re.DOTALL)
    found = [block for block in blocks if block.startswith(opening)]
    assert len(found) == 1, f"README has {len(found)} blocks opening with {opening!r}"
    return found[0]


def test_readme_shows_the_example_cells_file(repository):
    example = repository / "examples" / "cells.toml"
    assert readme_block(repository, "# two cells of a team's own sizes") == example.read_text()


def test_readme_command_builds_the_example(repository, tmp_path):
    command = readme_block(repository, "rastel build --cells").split()
    assert command[:4] == ["rastel", "build", "--cells", "examples/cells.toml"]
    result = run_cli(command[1:] + ["-o", str(tmp_path)], repository, repository)
    assert result.returncode == 0, result.stderr
    for cell in ("team_pair_n", "team_latch_p"):
        netlist = (tmp_path / "netlist" / f"{cell}.spice").read_text()
        assert f".subckt {cell} " in netlist
        assert (tmp_path / "gds" / f"{cell}.gds").stat().st_size > 0
    pair = (tmp_path / "netlist" / "team_pair_n.spice").read_text()
    assert ".subckt team_pair_n INP INN P Q TAIL VSS" in pair
    assert "W=1 " in pair and "L=0.5 " in pair


def test_public_build_writes_every_view(tmp_path):
    paths = rastel.build(LatchPair("own_latch", "nfet_01v8_lvt", w=1.5, l=0.35, fingers=2), tmp_path)
    assert sorted(paths) == ["gds", "mag", "netlist", "schematic", "symbol", "tcl"]
    for path in paths.values():
        assert path.is_file() and path.stat().st_size > 0
    assert ".subckt own_latch DA DB SA SB VSS" in paths["netlist"].read_text()


# two whole builds into one folder at once

RACE_ROUNDS = 3


def test_two_whole_builds_into_one_folder_find_every_netlist(tmp_path, repository):
    from rastel.catalogue import CELLS

    out = tmp_path / "build"
    env = {**os.environ, "PYTHONPATH": str(repository / "src")}
    for round_number in range(RACE_ROUNDS):
        runs = [subprocess.Popen(CLI + ["build", "-j", "2", "-o", str(out)], cwd=tmp_path, env=env,
                                 stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
                for _ in range(2)]
        results = [run.communicate(timeout=600) for run in runs]
        for run, (stdout, stderr) in zip(runs, results):
            assert run.returncode == 0, f"round {round_number}: {stderr}"
        for cell in CELLS:
            netlist = (out / "netlist" / f"{cell}.spice").read_text()
            assert f".subckt {cell} " in netlist, f"round {round_number}: {cell}"
