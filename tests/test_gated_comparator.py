import re

import pytest

from rastel.blocks import gated_comparator as block
from rastel.blocks.gated_comparator import Size, Sizes
from rastel.catalogue import BLOCKS, CELLS, COMPARATOR, cell
from rastel.cli import build

PINS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]
# each group's instance line: instance, nets in the group's port order, group
INSTANCES = {
    "xnmos": ("TAIL CLK INP INN P Q OUTN OUTP VSS", "gated_comparator_n"),
    "xpmos": ("P CLK Q OUTN OUTP VDD", "gated_comparator_p"),
}
# the StrongARM's devices as (drain, gate, source, body), by group and device
STRONGARM = {
    "tail_switch_T": ("TAIL", "CLK", "VSS", "VSS"),
    "diff_pair_n_A": ("P", "INP", "TAIL", "VSS"),
    "diff_pair_n_B": ("Q", "INN", "TAIL", "VSS"),
    "latch_pair_n_A": ("OUTN", "OUTP", "P", "VSS"),
    "latch_pair_n_B": ("OUTP", "OUTN", "Q", "VSS"),
    "latch_pair_p_A": ("OUTN", "OUTP", "VDD", "VDD"),
    "latch_pair_p_B": ("OUTP", "OUTN", "VDD", "VDD"),
    "reset_switches_RP": ("P", "CLK", "VDD", "VDD"),
    "reset_switches_RQ": ("Q", "CLK", "VDD", "VDD"),
    "reset_switches_RN": ("OUTN", "CLK", "VDD", "VDD"),
    "reset_switches_RO": ("OUTP", "CLK", "VDD", "VDD"),
    "reset_switches_EPQ": ("Q", "CLK", "P", "VDD"),
    "reset_switches_EOUT": ("OUTP", "CLK", "OUTN", "VDD"),
}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build(["gated_comparator"], out, jobs=4) == []
    return out, (out / "netlist" / "gated_comparator.spice").read_text()


def top_lines(text):
    lines = text.replace("\n+", " ").splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt gated_comparator ")))
    end = lines.index(".ends", start)
    return lines[start:end]


def test_pins_follow_the_pin_table(netlist):
    _, text = netlist
    assert top_lines(text)[0].split()[2:] == PINS


def test_core_is_wired_as_a_strongarm(netlist):
    _, text = netlist
    found = {words[0]: (" ".join(words[1:-1]), words[-1]) for words in (line.split() for line in top_lines(text))
             if words and words[0].startswith("x")}
    assert found == INSTANCES


def test_groups_hold_the_strongarm_devices():
    groups = BLOCKS["gated_comparator"]()
    found = {d.name: (d.d, d.g, d.s, d.b) for group in groups.values() for d in group.devices()
             if "DUMMY" not in d.name}
    assert found == STRONGARM


def test_group_dummies_are_tied_to_their_ring():
    for group in BLOCKS["gated_comparator"]().values():
        for d in group.devices():
            if "DUMMY" in d.name:
                assert d.g == group.body, d


def test_block_holds_only_group_symbols(netlist):
    out, _ = netlist
    schematic = (out / "xschem" / "gated_comparator.sch").read_text()
    symbols = set(re.findall(r"^C \{([^}]*)\}", schematic, flags=re.MULTILINE))
    assert symbols - {"ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym"} == {
        f"{name}.sym" for _, name in INSTANCES.values()}


def test_simulation_netlist_scales_mismatch_and_carries_junctions(netlist):
    _, text = netlist
    device_lines = [line for line in text.replace("\n+", " ").splitlines() if line.startswith("XM")]
    assert device_lines
    for line in device_lines:
        m = re.search(r"\bm=(\d+)", line).group(1)
        assert f"mult={m}" in line, line
        assert re.search(r"\bad=[\d.]+ ", line), line


def test_sub_cells_are_catalogued_at_the_settled_sizes():
    groups = BLOCKS["gated_comparator"]()
    assert [g.name for g in groups.values()] == list(block.GROUPS)
    assert all(name in CELLS for name in block.GROUPS)
    assert all(name in CELLS for name in block.ROLES)
    for group in groups.values():
        for member in group.members:
            assert member.name in CELLS
            assert [(r.w, r.l, r.columns) for r in member.rows] == [(r.w, r.l, r.columns) for r in cell(member.name).rows]
    pair = cell("diff_pair_n")
    assert (pair.rows[0].w, pair.rows[0].l) == (3000, 350)
    assert COMPARATOR.pair.fingers == 8


def test_reset_row_gives_each_partner_the_same_diffusion():
    row = cell("reset_switches").row
    junctions = {d.name: d.junctions for d in cell("reset_switches").devices()}
    assert row.columns[0] == row.columns[-1] == "VDD"
    assert junctions["RP"] == junctions["RQ"]
    assert junctions["RN"] == junctions["RO"]
    groups = {(d.d, d.s) for d in cell("reset_switches").devices() if d.name.startswith("DUMMY")}
    assert groups == {("VDD", "VDD")}


def test_reset_row_shorts_each_pair_of_nodes_while_the_clock_is_low():
    devices = {d.name: d for d in cell("reset_switches").devices()}
    shorts = {name: ({d.d, d.s}, d.g, d.m) for name, d in devices.items() if "VDD" not in (d.d, d.s)}
    assert shorts == {"EPQ": ({"P", "Q"}, "CLK", 1), "EOUT": ({"OUTN", "OUTP"}, "CLK", 1)}
    assert devices["EPQ"].junctions == devices["EOUT"].junctions


@pytest.mark.parametrize("fingers", [1, 3])
def test_reset_partners_meet_across_an_equaliser_at_odd_finger_counts(fingers):
    sizes = Sizes(COMPARATOR.tail, COMPARATOR.pair, COMPARATOR.latch_n, COMPARATOR.latch_p,
                  Size(w=0.42, l=0.35, fingers=fingers))
    switches = block.subcells(sizes)["reset_switches"]
    assert switches.matched_pairs() == [("P", "Q"), ("OUTN", "OUTP")]
    assert switches.row.columns[0] == switches.row.columns[-1] == "VDD"


def test_junctions_against_a_hand_count():
    # d M M d on 1 um fingers: each finger's drain is half of the 0.28 um column between the two
    # gates, so 2 x 0.14 um2 in all, and the perimeter is half the column's outline, 2 x 1.28 um
    device = next(d for d in cell("guard_ring_ptap").devices() if d.name == "M")
    area_d, area_s, perimeter_d, perimeter_s = device.junctions
    assert area_d == 280_000 and perimeter_d == 2_560
    assert area_s == 280_000 and perimeter_s == 2_560


def test_block_views_rebuilt_alongside_cells(tmp_path):
    assert build(["gated_comparator"], tmp_path, jobs=2) == []
    for name in block.GROUPS:
        assert (tmp_path / "netlist" / f"{name}.spice").is_file()


def test_shrunk_copy_narrows_one_latch_device(sizing, tmp_path):
    netlist, _ = sizing.write_netlists(COMPARATOR, tmp_path / "study", {"wiring": False})
    text = netlist.read_text()
    shrunk = sizing.shrink_latch(netlist, tmp_path / "shrunk").read_text()
    changed = [(a, b) for a, b in zip(text.splitlines(), shrunk.splitlines()) if a != b]
    assert len(changed) == 1
    assert changed[0][0].startswith("XMA ") and "W=0.42" in changed[0][1]


def test_shrinking_a_netlist_without_the_latch_fails(sizing, tmp_path):
    source = tmp_path / "plain.spice"
    source.write_text(".subckt other A B\nXMA A B A B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35\n.ends\n")
    with pytest.raises(SystemExit, match="found 0 latch_pair_n device A lines"):
        sizing.shrink_latch(source, tmp_path / "out")
