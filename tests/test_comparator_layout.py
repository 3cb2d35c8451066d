import re
import struct
from types import SimpleNamespace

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
    return block.draw(block.subcells(COMPARATOR))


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


def test_sub_cells_are_placed_with_getcell_and_not_painted(built, drawn):
    mag = (built / "mag" / "gated_comparator.mag").read_text()
    uses = re.findall(r"^use (\S+) +(\S+)$", mag, flags=re.MULTILINE)
    assert sorted(uses) == sorted((role, block.WIRING[role][0]) for role in block.ROLES)
    script = (built / "tcl" / "gated_comparator.tcl").read_text()
    assert sorted(re.findall(r"^getcell (\S+) ", script, flags=re.MULTILINE)) == sorted(block.ROLES)
    painted = {rect.layer for rect in drawn.layout.rects}
    assert painted <= {"metal1", "via1", "metal2", "via2", "metal3"}
    assert not painted & DEVICE_LAYERS
    assert not re.search(r"^<< (ndiff|pdiff|poly|nwell|locali) >>", mag, flags=re.MULTILINE)
    assert set(gds_structures(built / "gds" / "gated_comparator.gds")) == {"gated_comparator", *block.ROLES}


def test_sub_cells_are_stacked_in_the_floorplan_order(drawn):
    tops = [cell.y + cell.outline[3] for cell in drawn.placed.values()]
    bottoms = [cell.y + cell.outline[1] for cell in drawn.placed.values()]
    assert list(drawn.placed) == list(block.ROLES)
    assert all(bottom - top >= block.CELL_GAP for top, bottom in zip(tops, bottoms[1:]))


def test_placed_origins_are_mirrored_about_the_axis(drawn):
    pair = drawn.placed["diff_pair_n"]
    axis = pair.x + pair.primitive.rows[0].width() // 2
    assert axis == 0
    for instance in drawn.layout.instances:
        cell = next(c for c in drawn.placed.values() if c.primitive.name == instance.cell)
        width = cell.primitive.rows[0].width()
        assert instance.x + (instance.x + width) == 2 * axis, instance
        x0, _, x1, _ = cell.outline
        assert (instance.x + x0) + (instance.x + x1) == 2 * axis, instance


@pytest.mark.parametrize("a, b", block.PARTNERS)
def test_partner_routes_are_of_equal_length_and_crossings(drawn, a, b):
    assert block.route_length(drawn.wires, a) == block.route_length(drawn.wires, b)
    assert block.crossings(drawn.wires, a) == block.crossings(drawn.wires, b)
    assert block.crossings(drawn.wires, a) > 0


def test_partner_routes_mirror_each_other_outside_the_sub_cells(drawn):
    def mirrored(rects):
        return sorted((r.layer, -r.x1, -r.x0, r.x1 - r.x0) for r in rects)

    for a, b in (("P", "Q"), ("OUTN", "OUTP")):
        widths_a = sorted((r.layer, r.x0, r.x1, r.x1 - r.x0) for r in drawn.wires[a])
        assert mirrored(drawn.wires[b]) == widths_a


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


def test_stubs_closer_than_metal3_allows_are_found():
    least = block.STUB + tech.M3_SPACE
    inside = [("P", -1, "cell", 0, 0), ("OUTN", -1, "cell", 0, least)]
    past = [("P", -1, "cell", 0, 0), ("OUTN", -1, "cell", 0, least - tech.GRID)]
    assert block.crowded(inside) == []
    assert block.crowded(past) == [("P", "OUTN", "cell", least - tech.GRID)]
    assert block.crowded(list(reversed(past))) == [("OUTN", "P", "cell", least - tech.GRID)]
    # one net, the other side or another sub-cell never clash
    assert block.crowded([("VDD", 1, "cell", 0, 0), ("VDD", 1, "cell", 0, 400)]) == []
    assert block.crowded([("P", -1, "cell", 0, 0), ("Q", 1, "cell", 0, 0)]) == []
    assert block.crowded([("P", -1, "cell", 0, 0), ("Q", -1, "other", 0, 0)]) == []


def test_every_sub_cell_pin_is_tapped():
    taps = {(role, pin) for entries in block.TAPS.values() for role, pin, _ in entries}
    wired = {(role, pin) for role, (_, nets) in block.WIRING.items() for pin in nets}
    assert taps == wired
    for net, entries in block.TAPS.items():
        for role, pin, _ in entries:
            assert block.WIRING[role][1][pin] == net


def ring_cell(body_tracks=()):
    primitive = SimpleNamespace(name="ringed", body="VSS")
    tracks = [Track("VSS", 1, y - 130, y + 130) for y in body_tracks]
    ring = (0, -3000, 5000, 3000)
    return block.Placed("ringed", primitive, 0, 0, ring, ring, tracks, (0, 5000))


def test_ring_tap_keeps_farthest_from_the_other_stubs():
    # the ring's free side runs from -2380 to 2380 nm
    assert block.ring_tap_y(ring_cell(), [-2000, 1000]) == -500
    assert block.ring_tap_y(ring_cell(), [1000, -2000]) == -500
    assert block.ring_tap_y(ring_cell(), [0]) == -2380
    assert block.ring_tap_y(ring_cell(), [2000, -2000]) == 0


def test_ring_tap_keeps_clear_of_the_ring_own_vias():
    clear = tech.VIA1 + tech.VIA2 // 2 + tech.M2_SPACE
    y = block.ring_tap_y(ring_cell(body_tracks=[0]), [2300, -2300])
    assert abs(y) >= clear
    assert abs(y) - clear < 2 * tech.GRID


def test_ring_tap_without_room_fails():
    crowded_ring = ring_cell(body_tracks=range(-2400, 2401, 400))
    with pytest.raises(ValueError, match="no room"):
        block.ring_tap_y(crowded_ring, [])


# the reset switches' stubs

def stub_lines(drawn, net, role):
    cell = drawn.placed[role]
    low, high = cell.y + cell.outline[1], cell.y + cell.outline[3]
    return sorted(((r.y0 + r.y1) // 2, 1 if r.x0 >= 0 else -1) for r in drawn.wires[net]
                  if r.layer == "metal3" and r.y1 - r.y0 == block.STUB and low <= r.y0 and r.y1 <= high)


def test_reset_pairs_fan_out_from_one_middle(drawn):
    pitch = block.STUB + tech.M3_SPACE
    ((p, p_side),) = stub_lines(drawn, "P", "reset_switches")
    ((q, q_side),) = stub_lines(drawn, "Q", "reset_switches")
    ((outn, outn_side),) = stub_lines(drawn, "OUTN", "reset_switches")
    ((outp, outp_side),) = stub_lines(drawn, "OUTP", "reset_switches")
    assert (p_side, q_side, outn_side, outp_side) == (-1, 1, -1, 1)
    assert p == q
    assert (outn - p, outp - q) == (pitch, -pitch)


def test_clock_runs_up_the_axis_on_one_trunk(drawn):
    assert not any(stub_lines(drawn, "CLK", role) for role in block.ROLES)
    (trunk,) = [r for r in drawn.wires["CLK"] if r.layer == "metal3"]
    assert not [r for r in drawn.wires["CLK"] if r.layer == "metal2"]
    assert trunk.x0 + trunk.x1 == 0
    assert trunk.y0 < min(cell.y + cell.outline[1] for cell in drawn.placed.values())
    reset = drawn.placed["reset_switches"]
    assert reset.y + reset.outline[1] < trunk.y1 < reset.y + reset.outline[3]
    assert all(left != "CLK" for left, _ in block.COLUMNS)


def test_supply_bar_above_the_reset_switches(drawn):
    cell = drawn.placed["reset_switches"]
    top = cell.y + cell.outline[3]
    bars = [r for r in drawn.wires["VDD"] if r.layer == "metal3" and r.y0 > top and r.x0 < 0 < r.x1]
    assert len(bars) == 1
