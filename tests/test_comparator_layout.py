import re
import struct

import pytest

from rastel import tech
from rastel.blocks import gated_comparator as block
from rastel.catalogue import COMPARATOR
from rastel.cli import build
from rastel.layout import Instance, Layout, Rect, via_stack
from rastel.mos import Track

DEVICE_LAYERS = {"ndiff", "pdiff", "poly", "nfetlvt", "pfetlvt", "psubdiff", "nsubdiff", "nwell", "locali"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build(["gated_comparator"], out, jobs=2) == []
    return out


@pytest.fixture(scope="module")
def drawn():
    return block.draw(block.groups(block.subcells(COMPARATOR)))


def mag_ports(text):
    labels = re.findall(r"^rlabel \S+ (?:-?\d+ ){5}(\S+)\nport (\d+) ", text, flags=re.MULTILINE)
    return [name for name, _ in sorted(labels, key=lambda label: int(label[1]))]


def gds_structures(path):
    data, names, offset = path.read_bytes(), [], 0
    while offset + 4 <= len(data):
        length, kind = struct.unpack(">HH", data[offset:offset + 4])
        if length < 4:
            break
        if kind == 0x0606:
            names.append(data[offset + 4:offset + length].rstrip(b"\0").decode())
        offset += length
    return names


# via stacks

def pads(rects, layer):
    return [r for r in rects if r.layer == layer]


def encloses(outer, inner, one_side, every_side):
    sides = (inner.x0 - outer.x0, outer.x1 - inner.x1, inner.y0 - outer.y0, outer.y1 - inner.y1)
    if min(sides) < every_side:
        return False
    return min(sides[:2]) >= every_side + one_side or min(sides[2:]) >= every_side + one_side


@pytest.mark.parametrize("bottom, top, cuts, metals", [
    ("metal1", "metal2", ["via1"], ["metal1", "metal2"]),
    ("metal2", "metal3", ["via2"], ["metal2", "metal3"]),
    ("metal1", "metal3", ["via1", "via2"], ["metal1", "metal2", "metal3"]),
    ("metal3", "metal1", ["via1", "via2"], ["metal1", "metal2", "metal3"]),
])
@pytest.mark.parametrize("along", ["x", "y"])
def test_via_stack_meets_the_kit_rules(bottom, top, cuts, metals, along):
    layout = Layout("stack")
    rects = via_stack(layout, bottom, top, 1005, -2005, along)
    assert rects == layout.rects
    assert sorted({r.layer for r in rects}) == sorted(cuts + metals)
    sizes = {"via1": tech.VIA1, "via2": tech.VIA2}
    rules = {("via1", "metal1"): (tech.VIA1_M1_ONE_SIDE, 0), ("via1", "metal2"): (tech.VIA1_M2_ONE_SIDE, 0),
             ("via2", "metal2"): (tech.VIA2_M2_ONE_SIDE, 0), ("via2", "metal3"): (0, tech.VIA2_M3_ENCLOSE)}
    areas = {"metal1": tech.M1_MIN_AREA, "metal2": tech.M2_MIN_AREA, "metal3": tech.M3_MIN_AREA}
    for cut in cuts:
        (via,) = pads(rects, cut)
        assert (via.x1 - via.x0, via.y1 - via.y0) == (sizes[cut], sizes[cut])
        assert ((via.x0 + via.x1) // 2, (via.y0 + via.y1) // 2) == (1005, -2005)
        for metal in metals:
            if (cut, metal) in rules:
                (pad,) = pads(rects, metal)
                assert encloses(pad, via, *rules[(cut, metal)]), (cut, metal, pad)
    for metal in metals:
        (pad,) = pads(rects, metal)
        width, height = pad.x1 - pad.x0, pad.y1 - pad.y0
        assert width * height >= areas[metal]
        assert (width >= height) if along == "x" else (height >= width)


def test_via_stack_metal3_pad_is_grown_to_the_least_area():
    (pad,) = pads(via_stack(Layout("stack"), "metal2", "metal3", 0, 0), "metal3")
    assert (pad.x1 - pad.x0, pad.y1 - pad.y0) == (730, 330)
    # one grid step of 10 nm shorter would fall under met3.6
    assert 720 * 330 < tech.M3_MIN_AREA <= 730 * 330


@pytest.mark.parametrize("bottom, top, message", [
    ("metal1", "metal1", "two different metals"),
    ("metal3", "metal3", "two different metals"),
    ("metal1", "metal4", "not one of"),
    ("poly", "metal2", "not one of"),
    ("", "metal2", "not one of"),
])
def test_via_stack_refuses_a_wrong_pair(bottom, top, message):
    layout = Layout("stack")
    with pytest.raises(ValueError, match=message):
        via_stack(layout, bottom, top, 0, 0)
    assert layout.rects == []


def test_via_stack_refuses_an_off_grid_centre_or_axis():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        via_stack(Layout("stack"), "metal1", "metal2", 2, 0)
    with pytest.raises(ValueError, match="axis"):
        via_stack(Layout("stack"), "metal1", "metal2", 0, 0, along="z")


# placed cells in the Magic writer

def test_writer_places_cells_with_getcell():
    layout = Layout("top")
    layout.place("leaf", "xleaf", 1000, -2500, "v")
    text = layout.to_tcl(mag_dir="out/mag", gds_dir="out/gds")
    assert "getcell leaf v child 0 0 parent 1.000um -2.500um\nidentify xleaf\n" in text
    assert text.index("cd out/mag") < text.index("getcell") < text.index("cd $top")


def test_instance_refuses_a_wrong_orientation_off_grid_place_or_reused_name():
    with pytest.raises(ValueError, match="orientation"):
        Instance("leaf", "xleaf", 0, 0, "45")
    with pytest.raises(ValueError, match="grid"):
        Instance("leaf", "xleaf", 3, 0)
    layout = Layout("top")
    layout.place("leaf", "xleaf", 0, 0)
    with pytest.raises(ValueError, match="used twice"):
        layout.place("other", "xleaf", 0, 5000)


# the built block

def test_block_mag_ports_follow_the_subckt_line(built):
    mag = (built / "mag" / "gated_comparator.mag").read_text()
    netlist = (built / "netlist" / "gated_comparator.spice").read_text().replace("\n+", " ")
    subckt = next(line for line in netlist.splitlines() if line.startswith(".subckt gated_comparator "))
    assert mag_ports(mag) == subckt.split()[2:] == ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]


def test_port_reader_refuses_a_garbled_label():
    assert mag_ports("rlabel metal2 0 0 10 10 0 INP\nport 1 nsew signal input\n") == ["INP"]
    assert mag_ports("rlabel metal2 0 0 10 10 INP\nport 1 nsew signal input\n") == []


def test_groups_are_placed_with_getcell_and_not_painted(built, drawn):
    mag = (built / "mag" / "gated_comparator.mag").read_text()
    uses = re.findall(r"^use (\S+) +(\S+)$", mag, flags=re.MULTILINE)
    assert sorted(uses) == sorted((name, instance) for name, (instance, _) in block.GROUPS.items())
    script = (built / "tcl" / "gated_comparator.tcl").read_text()
    assert sorted(re.findall(r"^getcell (\S+) ", script, flags=re.MULTILINE)) == sorted(block.GROUPS)
    painted = {rect.layer for rect in drawn.layout.rects}
    assert painted <= {"metal1", "via1", "metal2", "via2", "metal3"}
    assert not painted & DEVICE_LAYERS
    assert not re.search(r"^<< (ndiff|pdiff|poly|nwell|locali) >>", mag, flags=re.MULTILINE)
    assert set(gds_structures(built / "gds" / "gated_comparator.gds")) == {"gated_comparator", *block.GROUPS}


def test_each_group_holds_its_sub_cells_in_one_ring():
    groups = block.groups(block.subcells(COMPARATOR))
    for name, (_, roles) in block.GROUPS.items():
        assert [member.name for member in groups[name].members] == list(roles)
    assert groups["gated_comparator_n"].ring_kind == "ptap"
    assert groups["gated_comparator_p"].ring_kind == "ntap"
    assert groups["gated_comparator_n"].turned == ["tail_switch"]


def test_pmos_group_stands_above_the_nmos_group_on_the_axis(drawn):
    nmos, pmos = drawn.placed["gated_comparator_n"], drawn.placed["gated_comparator_p"]
    assert pmos.ring[1] - nmos.ring[3] >= block.GROUP_GAP
    assert [instance.x for instance in drawn.layout.instances] == [0, 0]
    for cell in (nmos, pmos):
        assert cell.ring[0] == -cell.ring[2]


@pytest.mark.parametrize("a, b", block.PARTNERS)
def test_partner_routes_are_of_equal_length_and_crossings(drawn, a, b):
    assert block.route_length(drawn.wires, a) == block.route_length(drawn.wires, b)
    assert block.crossings(drawn.wires, a) == block.crossings(drawn.wires, b)


@pytest.mark.parametrize("a, b", [("P", "Q"), ("OUTN", "OUTP")])
def test_each_inner_column_crosses_its_neighbour_stub_once(drawn, a, b):
    assert block.crossings(drawn.wires, a) > 0


def test_partner_routes_mirror_each_other_outside_the_groups(drawn):
    def mirrored(rects):
        return sorted((r.layer, -r.x1, -r.x0, r.y1 - r.y0 if r.layer == "metal3" else 0) for r in rects)

    for a, b in block.PARTNERS:
        assert mirrored(drawn.wires[b]) == sorted(
            (r.layer, r.x0, r.x1, r.y1 - r.y0 if r.layer == "metal3" else 0) for r in drawn.wires[a])


def test_clock_runs_up_the_axis_on_one_metal3_track(drawn):
    clock = drawn.wires["CLK"]
    assert [(r.layer, r.x0 + r.x1) for r in clock] == [("metal3", 0)]
    bottom = min(r.y0 for r in drawn.layout.rects)
    assert clock[0].y0 == bottom
    cuts = [r for r in drawn.pads["CLK"] if r.layer == "via2"]
    assert len(cuts) == len(block.CLOCK) and all(r.x0 + r.x1 == 0 for r in cuts)


def test_inputs_enter_from_the_bottom_and_outputs_leave_from_the_top(drawn):
    bottom = min(r.y0 for r in drawn.layout.rects)
    top = max(r.y1 for r in drawn.layout.rects)
    ports = {port.name: port.rect for port in drawn.layout.ports}
    for name in ("INP", "INN", "CLK"):
        assert ports[name].y0 == bottom, name
    for name in ("OUTN", "OUTP"):
        assert ports[name].y1 == top, name
    assert ports["INP"].x0 == -ports["INN"].x1 and ports["OUTN"].x0 == -ports["OUTP"].x1


# the measurements of the routes

def wires_of(**nets):
    return {net: [Rect(*rect) for rect in rects] for net, rects in nets.items()}


def test_route_length_sums_the_long_sides():
    wires = wires_of(A=[("metal2", 0, 0, 280, 5000), ("metal3", 0, 0, 1200, 330)])
    assert block.route_length(wires, "A") == 6200


def test_crossing_needs_an_overlap_on_the_other_metal():
    spine = ("metal2", 0, 0, 280, 5000)
    touching = wires_of(A=[spine], B=[("metal3", 280, 100, 1000, 430)])
    overlapping = wires_of(A=[spine], B=[("metal3", 275, 100, 1000, 430)])
    same_metal = wires_of(A=[spine], B=[("metal2", 100, 100, 1000, 430)])
    assert block.crossings(touching, "A") == block.crossings(touching, "B") == 0
    assert block.crossings(overlapping, "A") == block.crossings(overlapping, "B") == 1
    assert block.crossings(same_metal, "A") == 0


def test_route_measures_refuse_a_missing_net_or_a_foreign_layer():
    wires = wires_of(A=[("metal2", 0, 0, 280, 5000)], B=[], C=[("metal1", 0, 0, 280, 280)])
    for measure in (block.route_length, block.crossings):
        with pytest.raises(ValueError, match="no drawn wires"):
            measure(wires, "Z")
        with pytest.raises(ValueError, match="no drawn wires"):
            measure(wires, "B")
        with pytest.raises(ValueError, match="metal1"):
            measure(wires, "C")
