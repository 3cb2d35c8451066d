from functools import partial

import pytest
from conftest import refused_in_one_line

from rastel import tech
from rastel.catalogue import CELLS, cell
from rastel.cli import build
from rastel.errors import ParameterError
from rastel.layout import Layout, Rect
from rastel.primitives.device_array import DeviceArray
from rastel.primitives.diff_pair import DiffPair
from rastel.primitives.guard_ring import GuardedDevice, grown
from rastel.primitives.latch_pair import LatchPair
from rastel.primitives.row_group import MEMBER_GAP, RowGroup
from rastel.views import prepare

LATCH_UP = 15_000  # LU.2, from any diffusion to the centre of the nearest tap contact
DIFFUSION = {kind.diff for kind in tech.DEVICES.values()} | {kind.channel for kind in tech.DEVICES.values()}
GROUPS = [name for name in CELLS if isinstance(cell(name), RowGroup)]


def device(name, fingers, d, g, s):
    return {"name": name, "fingers": fingers, "d": d, "g": g, "s": s}


def array(name, *devices, device_type="nfet_01v8_lvt", w=1.0):
    return DeviceArray(name, device_type, w=w, l=0.35, devices=list(devices))


def narrow(name="narrow", device_type="nfet_01v8_lvt"):
    return array(name, device("M", 2, "D", "G", "S"), device_type=device_type)


def wide(name="wide"):
    return array(name, device("N", 8, "E", "H", "S"), device("K", 2, "F", "H", "S"))


# drawn group in memory

class Drawn:
    """A group's layout, with each member's own shapes, tracks and span as the group placed them."""

    def __init__(self, group):
        self.group = group
        self.layout = group.layout()
        stack = group.stack()
        stack.draw(Layout(group.name))
        self.tracks = {member.name: tracks for member, tracks, _ in stack.placed}
        self.spans = {member.name: span for member, _, span in stack.placed}
        # the group paints its members first, one after the other, and the columns and ring after them
        self.shapes = {}
        start = 0
        for member in group.members:
            count = len(member_shapes(member))
            self.shapes[member.name] = self.layout.rects[start:start + count]
            start += count
        self.x_min = min(span[0] for span in self.spans.values())
        self.x_max = max(span[1] for span in self.spans.values())

    def inner(self):
        tap = tech.RING_KINDS[self.group.ring_kind][0]
        return grown(self.layout.bbox([tap]), -tech.RING_WIDTH)

    def tap_centres(self):
        """The box on which the centres of the ring's tap contacts lie."""
        contact = tech.RING_KINDS[self.group.ring_kind][1]
        return grown(self.layout.bbox([contact]), -(tech.LICON // 2))

    def worst_reach(self):
        centres = self.tap_centres()
        return max(farthest_from_tap(rect, centres) for member in self.group.members
                   for rect in self.diffusion(member.name))

    def diffusion(self, member):
        return [rect for rect in self.shapes[member] if rect.layer in DIFFUSION]

    def outline(self, member):
        shapes = self.shapes[member]
        return min(r.y0 for r in shapes), max(r.y1 for r in shapes)

    def outside_vias(self, member, net, side):
        """Vias beside all the stacks on one side that land on the member's tracks of the net."""
        found = []
        for rect in self.layout.rects:
            if rect.layer != "via1":
                continue
            if (side == "left" and rect.x1 > self.x_min) or (side == "right" and rect.x0 < self.x_max):
                continue
            for track in self.tracks[member]:
                reaches = track.x0 <= rect.x0 if side == "left" else track.x1 >= rect.x1
                if track.net == net and (track.y0, track.y1) == (rect.y0, rect.y1) and reaches:
                    found.append(rect)
        return found

    def joined(self, net, side):
        """True when every member holding the net has a via on one metal1 column on that side."""
        holders = [name for name, tracks in self.tracks.items() if any(t.net == net for t in tracks)]
        vias = {name: self.outside_vias(name, net, side) for name in holders}
        if not all(vias.values()):
            return False
        spans = {(rect.x0, rect.x1) for found in vias.values() for rect in found}
        if len(spans) != 1:
            return False
        x0, x1 = spans.pop()
        y0 = min(rect.y0 for found in vias.values() for rect in found)
        y1 = max(rect.y1 for found in vias.values() for rect in found)
        return any(r.layer == "metal1" and r.x0 == x0 and r.x1 == x1 and r.y0 <= y0 and r.y1 >= y1
                   for r in self.layout.rects)


def member_shapes(member):
    scratch = Layout(member.name)
    member.stack().draw(scratch)
    return scratch.rects


def deepest(low, high, inner_low, inner_high):
    """The largest distance from a point of [low, high] to the nearer end of [inner_low, inner_high]."""
    point = max(low, min((inner_low + inner_high) // 2, high))
    return min(point - inner_low, inner_high - point)


def farthest_from_tap(rect, inner):
    """The largest distance from a point of the rectangle to the nearest side of a box inside the ring.

    The distances across and along depend on x and y alone, so the farthest point takes the largest of
    each, and its distance is the lesser of the two.
    """
    x0, y0, x1, y1 = inner
    return min(deepest(rect.x0, rect.x1, x0, x1), deepest(rect.y0, rect.y1, y0, y1))


# refusals

def two():
    return [narrow("a"), array("b", device("N", 2, "E", "G", "S"))]


REFUSED = {
    "members_text": (partial(RowGroup, "g", "ab"), "members must be a list of two or more primitives"),
    "members_table": (partial(RowGroup, "g", {"a": 1}), "members must be a list"),
    "members_missing": (partial(RowGroup, "g"), "missing a required argument: 'members'"),
    "members_empty": (partial(RowGroup, "g", []), "members must be a list of two or more"),
    "members_one": (lambda: RowGroup("g", [narrow("a")]), "members must be a list of two or more"),
    "member_number": (lambda: RowGroup("g", [narrow("a"), 5]), "members 2 5 is not a rastel primitive"),
    "member_text": (lambda: RowGroup("g", [narrow("a"), "b"]), "members 2 'b' is not a rastel primitive"),
    "member_group": (lambda: RowGroup("g", [narrow("a"), RowGroup("h", two())]),
                     "members 2 h is a group, which a group cannot hold"),
    "member_twice": (lambda: RowGroup("g", [narrow("a"), narrow("a")]), "members holds a twice"),
    "two_polarities": (lambda: RowGroup("g", [narrow("a"), narrow("b", "pfet_01v8_lvt")]),
                       "members of one group must be of one polarity, not nfet_01v8_lvt, pfet_01v8_lvt"),
    "two_polarities_pfet_first": (lambda: RowGroup("g", [narrow("b", "pfet_01v8_lvt"), narrow("a")]),
                                  "members of one group must be of one polarity"),
    "body_dnw_in_ptap": (lambda: RowGroup("g", [narrow("a"), DiffPair("p", ring="dnw")]),
                         "member p has its body on VPW, which a ptap ring does not tie"),
    "body_dnw_first": (lambda: RowGroup("g", [DiffPair("p", ring="dnw"), narrow("a")]),
                       "member p has its body on VPW, which a ptap ring does not tie"),
    "body_ptap_in_dnw": (lambda: RowGroup("g", [narrow("a"), DiffPair("p", ring="dnw")], ring="dnw"),
                         "member a has its body on VSS, which a dnw ring does not tie"),
    "ring_polarity": (lambda: RowGroup("g", two(), ring="ntap"), "ring kind ntap cannot tie the body of nfet_01v8_lvt"),
    "ring_number": (lambda: RowGroup("g", two(), ring=5), "ring 5 must be text"),
    "turned_no_member": (lambda: RowGroup("g", two(), turned=["c"]), "c is named in turned"),
    "turned_text": (lambda: RowGroup("g", two(), turned="a"), "turned 'a' must be a list of member names"),
    "turned_number": (lambda: RowGroup("g", two(), turned=[1]), "turned 1 must be a member name"),
    "nets_no_member": (lambda: RowGroup("g", two(), nets={"c": {"D": "X"}}), "c is named in turned or nets"),
    "nets_no_pin": (lambda: RowGroup("g", two(), nets={"a": {"Q": "X"}}), "nets: member a has no pin Q"),
    "nets_ring_pin": (lambda: RowGroup("g", two(), nets={"a": {"VSS": "X"}}),
                      "nets: pin VSS of member a is a ring net"),
    "nets_list": (lambda: RowGroup("g", two(), nets=["a"]), "nets ['a'] must map member names"),
    "nets_pin_text": (lambda: RowGroup("g", two(), nets={"a": "D"}), "nets a 'D' must be a table of pin = net"),
    "nets_net_number": (lambda: RowGroup("g", two(), nets={"a": {"D": 3}}), "nets a D = 3 must name a net"),
    "nets_net_space": (lambda: RowGroup("g", two(), nets={"a": {"D": "X Y"}}), "nets a D = 'X Y' must name a net"),
    "nets_two_pins_one_net": (lambda: RowGroup("g", two(), nets={"a": {"D": "S"}}),
                              "nets: member a has pins D and S on one net S"),
    "exits_side": (lambda: RowGroup("g", two(), exits={"S": "top"}), "exits S = 'top' is not left, right or both"),
    "exits_list": (lambda: RowGroup("g", two(), exits=["S"]), "exits ['S'] must map nets to left, right or both"),
    "exits_no_net": (lambda: RowGroup("g", two(), exits={"T": "left"}), "exits: T is no net of any member"),
    "unknown_parameter": (lambda: RowGroup("g", two(), flipped=["a"]), "RowGroup has no parameter 'flipped'"),
}


@pytest.mark.parametrize("make, message", REFUSED.values(), ids=list(REFUSED))
def test_refusal_is_one_line(make, message):
    refused_in_one_line(make, message)


def test_net_that_leaves_no_common_side_is_refused():
    # the diff pair's A drain leaves on the left only, so a right exit reaches no side of it
    members = [narrow("a"), DiffPair("p", w=1.0, fingers=8, rows=2)]
    group = RowGroup("g", members, nets={"a": {"D": "DA"}}, exits={"DA": "right"})
    with pytest.raises(ParameterError, match="^net DA of members a, p leaves no side of all of them$"):
        group.layout()
    RowGroup("g", members, nets={"a": {"D": "DA"}}, exits={"DA": "left"}).layout()


def test_guarded_device_is_a_member():
    group = RowGroup("g", [narrow("a"), GuardedDevice("q", "ptap")], nets={"q": {"D": "D"}})
    assert prepare(group).pins[-1].name == "VSS"
    assert Drawn(group).joined("D", "left")


def test_mapped_sources_on_the_body_net_are_accepted():
    group = RowGroup("g", [narrow("a"), LatchPair("l", "nfet_01v8_lvt")], nets={"l": {"SA": "VSS", "SB": "VSS"}})
    assert [pin.name for pin in group.pins()].count("VSS") == 1
    prepare(group)


# geometry of the drawn groups

@pytest.mark.parametrize("name", GROUPS)
def test_diffusion_inside_ring(name):
    drawn = Drawn(cell(name))
    x0, y0, x1, y1 = drawn.inner()
    for member in drawn.group.members:
        rects = drawn.diffusion(member.name)
        assert rects
        for rect in rects:
            assert x0 <= rect.x0 and rect.x1 <= x1 and y0 <= rect.y0 and rect.y1 <= y1, (member.name, rect)


@pytest.mark.parametrize("name", GROUPS)
def test_members_stand_in_order_without_overlap(name):
    drawn = Drawn(cell(name))
    outlines = [drawn.outline(member.name) for member in drawn.group.members]
    for (_, top), (bottom, _) in zip(outlines, outlines[1:]):
        assert bottom - top == MEMBER_GAP


@pytest.mark.parametrize("name", GROUPS)
def test_each_row_centred_on_axis(name):
    drawn = Drawn(cell(name))
    for member in drawn.group.members:
        diffusion = [r for r in drawn.diffusion(member.name) if r.layer in {k.diff for k in tech.DEVICES.values()}]
        assert len(diffusion) == len(member.rows)
        for rect in diffusion:
            assert rect.x0 == -rect.x1, (member.name, rect)


@pytest.mark.parametrize("name", GROUPS)
def test_every_diffusion_within_reach_of_tap(name):
    assert 0 < Drawn(cell(name)).worst_reach() <= LATCH_UP


def reach_group(grow=None):
    """Two small members in a ring grown on every side by grow nm, or fitted to them with None."""
    group = RowGroup("g", two())
    if grow is None:
        return group
    box = grown(Drawn(group).inner(), grow)
    return RowGroup("g", two(), inner=tuple(value / 1000 for value in box))


def test_ring_at_the_reach_of_its_taps_is_accepted():
    fitted = Drawn(reach_group()).worst_reach()
    assert Drawn(reach_group(LATCH_UP - fitted)).worst_reach() == LATCH_UP


def test_ring_past_the_reach_of_its_taps_is_refused():
    fitted = Drawn(reach_group()).worst_reach()
    group = reach_group(LATCH_UP - fitted + tech.GRID)
    with pytest.raises(ParameterError, match=r"lies 15\.005 um from the ring's taps, over the 15 um of LU\.2"):
        group.layout()


@pytest.mark.parametrize("device_type, rule", [("nfet_01v8_lvt", "LU.2"), ("pfet_01v8_lvt", "LU.3")])
def test_group_too_large_for_one_ring_is_refused(device_type, rule):
    # five rows about 40 um wide and 40 um high leave the middle row's centre 20 um from every tap
    members = [array(f"m{i}", device("M", 60, f"D{i}", f"G{i}", "S"), device_type=device_type, w=5.0)
               for i in range(5)]
    with pytest.raises(ParameterError) as caught:
        RowGroup("g", members).layout()
    assert f"lies 19.92 um from the ring's taps, over the 15 um of {rule}" in str(caught.value)
    assert str(caught.value).startswith("diffusion at (")


@pytest.mark.parametrize("inner, rect, distance", [
    ((0, 0, 30_010, 30_010), Rect("ndiff", 100, 100, 29_910, 29_910), 15_005),
    ((0, 0, 29_990, 29_990), Rect("ndiff", 100, 100, 29_890, 29_890), 14_995),
    ((0, 0, 30_010, 4_000), Rect("ndiff", 100, 100, 29_910, 3_900), 2_000),
    ((0, 0, 4_000, 30_010), Rect("ndiff", 100, 100, 3_900, 29_910), 2_000),
    ((0, 0, 40_000, 40_000), Rect("ndiff", 100, 100, 200, 39_900), 200),
    ((0, 0, 40_000, 40_000), Rect("ndiff", 100, 100, 39_900, 200), 200),
])
def test_farthest_from_tap(inner, rect, distance):
    assert farthest_from_tap(rect, inner) == distance


def single_rows(turned):
    return RowGroup("g", [narrow("a"), wide("b")], turned=turned)


@pytest.mark.parametrize("turned", [[], ["a"], ["b"], ["a", "b"]])
def test_turned_member_has_gate_pads_below(turned):
    drawn = Drawn(single_rows(turned))
    for member in ("a", "b"):
        diffusion = drawn.diffusion(member)
        pads = [r for r in drawn.shapes[member] if r.layer == "polycont"]
        assert pads
        if member in turned:
            assert max(r.y1 for r in pads) <= min(r.y0 for r in diffusion)
        else:
            assert min(r.y0 for r in pads) >= max(r.y1 for r in diffusion)


# joins of shared nets

def shared_group(exits=None, order=("a", "b")):
    members = {"a": narrow("a"), "b": wide("b")}
    return RowGroup("g", [members[name] for name in order], nets={"a": {"D": "X"}, "b": {"E": "X"}}, exits=exits)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_shared_net_joined_on_both_sides(order):
    drawn = Drawn(shared_group(order=order))
    for net in ("X", "S"):
        assert drawn.joined(net, "left")
        assert drawn.joined(net, "right")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_net_of_one_member_not_joined(order):
    drawn = Drawn(shared_group(order=order))
    for member, net in (("a", "G"), ("b", "H"), ("b", "F")):
        assert any(t.net == net for t in drawn.tracks[member])
        for side in ("left", "right"):
            assert drawn.outside_vias(member, net, side) == []


@pytest.mark.parametrize("side, other", [("left", "right"), ("right", "left")])
def test_exits_restrict_the_join_to_one_side(side, other):
    drawn = Drawn(shared_group(exits={"X": side}))
    assert drawn.joined("X", side)
    for member in ("a", "b"):
        assert drawn.outside_vias(member, "X", other) == []
    assert not drawn.joined("X", other)
    assert drawn.joined("S", other)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_columns_stand_beyond_the_widest_member(order):
    drawn = Drawn(shared_group(order=order))
    widest = drawn.spans["b"]
    assert drawn.x_min == widest[0] < drawn.spans["a"][0]
    assert drawn.x_max == widest[1] > drawn.spans["a"][1]
    for member in ("a", "b"):
        left = drawn.outside_vias(member, "X", "left")
        right = drawn.outside_vias(member, "X", "right")
        assert left and max(r.x1 for r in left) <= widest[0] - tech.M1_SPACE
        assert right and min(r.x0 for r in right) >= widest[1] + tech.M1_SPACE


def latch_group(order):
    members = {"a": array("a", device("M", 2, "DA", "G", "S")), "l": LatchPair("l", "nfet_01v8_lvt")}
    return RowGroup("g", [members[name] for name in order])


@pytest.mark.parametrize("order, nearer", [(("a", "l"), "lower"), (("l", "a"), "upper")])
def test_join_takes_the_track_nearest_the_other_member(order, nearer):
    drawn = Drawn(latch_group(order))
    own = sorted((t for t in drawn.tracks["l"] if t.net == "DA"), key=lambda t: t.y0)
    assert len(own) == 2
    assert drawn.joined("DA", "left")
    landed = {(r.y0, r.y1) for r in drawn.outside_vias("l", "DA", "left")}
    chosen, other = (own[0], own[1]) if nearer == "lower" else (own[1], own[0])
    assert landed == {(chosen.y0, chosen.y1)}
    assert (other.y0, other.y1) not in landed


# pins and devices

def mapped_pins(group):
    pins = []
    for member in group.members:
        for pin in member.pins():
            pins.append(group.nets.get(member.name, {}).get(pin.name, pin.name))
    return pins


@pytest.mark.parametrize("name", GROUPS)
def test_pins_are_union_of_members_with_ring_net_once(name):
    group = cell(name)
    pins = [pin.name for pin in group.pins()]
    assert len(pins) == len(set(pins))
    assert set(pins) == set(mapped_pins(group))
    assert pins[-1] == group.body
    assert [port.name for port in group.layout().ports] == pins


def test_row_group_n_pins_and_devices():
    group = cell("row_group_n")
    assert [pin.name for pin in group.pins()] == ["IBIAS", "TAIL", "SRC", "XA", "GA", "XB", "GB", "DC", "GC",
                                                  "OUTA", "OUTB", "VSS"]
    devices = {d.name: (d.d, d.g, d.s, d.b) for d in group.devices()}
    assert devices["current_mirror_n_1to4_REF"] == ("IBIAS", "IBIAS", "SRC", "VSS")
    assert devices["current_mirror_n_1to4_OUT1"] == ("TAIL", "IBIAS", "SRC", "VSS")
    assert devices["device_array_n_A"] == ("XA", "GA", "TAIL", "VSS")
    assert devices["device_array_n_C"] == ("DC", "GC", "SRC", "VSS")
    assert devices["latch_pair_n_wide_A"] == ("OUTA", "OUTB", "XA", "VSS")
    assert devices["latch_pair_n_wide_B"] == ("OUTB", "OUTA", "XB", "VSS")


@pytest.mark.parametrize("name", GROUPS)
def test_devices_are_the_members_devices_renamed_and_mapped(name):
    group = cell(name)
    expected = []
    for member in group.members:
        nets = group.nets.get(member.name, {})
        for d in member.devices():
            expected.append((f"{member.name}_{d.name}", d.model, d.w, d.l, d.m, nets.get(d.d, d.d),
                             nets.get(d.g, d.g), nets.get(d.s, d.s), d.b, d.junctions))
    found = [(d.name, d.model, d.w, d.l, d.m, d.d, d.g, d.s, d.b, d.junctions) for d in group.devices()]
    assert found == expected
    assert len({d.name for d in group.devices()}) == len(found)


# library cells

@pytest.mark.parametrize("name", GROUPS)
def test_members_are_catalogued_cells(name):
    for member in cell(name).members:
        assert member.name in CELLS
        alone = cell(member.name)
        assert type(alone) is type(member)
        assert member_shapes(alone) == member_shapes(member)
        assert alone.devices() == member.devices()
        assert alone.pins() == member.pins()


@pytest.mark.parametrize("name, kind, count", [("row_group_n", "ptap", 3), ("row_group_p", "ntap", 2)])
def test_library_groups(name, kind, count):
    group = cell(name)
    assert group.ring_kind == kind
    assert len(group.members) == count
    pins = mapped_pins(group)
    shared = {net for net in pins if pins.count(net) > 1 and net != group.body}
    assert shared
    assert any(net in mapped.values() for mapped in group.nets.values() for net in shared)
    if kind == "ptap":
        assert group.turned


def test_library_groups_build(tmp_path):
    names = ["row_group_n", "row_group_p"]
    assert build(names, tmp_path, jobs=2) == []
    for name in names:
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        netlist = (tmp_path / "netlist" / f"{name}.spice").read_text().replace("\n+", " ")
        subckt = next(line.split() for line in netlist.splitlines() if line.startswith(".subckt"))
        assert subckt[1:] == [name] + [pin.name for pin in cell(name).pins()]
        lines = [line for line in netlist.splitlines() if line.startswith("X") or line.startswith("x")]
        assert len(lines) == len(cell(name).devices())
