from collections import Counter

import pytest

from rastel.catalogue import cell
from rastel.errors import ParameterError
from rastel.layout import Layout, Rect
from rastel.mos import RowStack, matched_band
from rastel.primitives.device_array import DeviceArray
from rastel.primitives.latch_pair import LatchPair

METALS = ("metal1", "metal2")


def touch(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def overlap(a, b):
    return max(0, min(a.x1, b.x1) - max(a.x0, b.x0)) * max(0, min(a.y1, b.y1) - max(a.y0, b.y0))


def nets_of(layout):
    """The net of every metal1 and metal2 rectangle, joined through via1 and named by the port labels."""
    rects = [r for r in layout.rects if r.layer in METALS + ("via1",)]
    parent = list(range(len(rects)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(rects):
        for j in range(i):
            b = rects[j]
            if a.layer == b.layer and a.layer != "via1":
                joined = touch(a, b)
            else:
                joined = "via1" in (a.layer, b.layer) and overlap(a, b) > 0
            if joined:
                parent[root(i)] = root(j)

    names = {}
    for port in layout.ports:
        found = [i for i, r in enumerate(rects) if r.layer == port.layer and overlap(r, port.rect) > 0]
        if not found:
            raise AssertionError(f"port {port.name} lies on no drawn {port.layer}")
        names[root(found[0])] = port.name
    return {r: names.get(root(i)) for i, r in enumerate(rects) if r.layer in METALS}


def straps(layout, net, partner_of=lambda name: name):
    """Each metal strap of a net as its size and the nets it crosses on the other metal, with their areas."""
    nets = nets_of(layout)
    if net not in nets.values():
        raise KeyError(f"no drawn strap of net {net}")
    found = Counter()
    for rect, owner in nets.items():
        if owner != net:
            continue
        crossed = sorted((partner_of(other), overlap(rect, o)) for o, other in nets.items()
                         if o.layer != rect.layer and other != net and overlap(rect, o) > 0)
        found[(rect.layer, rect.x1 - rect.x0, rect.y1 - rect.y0, tuple(crossed))] += 1
    return found


def assert_partners_alike(layout, pairs):
    swap = {}
    for a, b in pairs:
        swap[a], swap[b] = b, a
    partner_of = lambda name: swap.get(name, name)
    for a, b in pairs:
        assert straps(layout, a) == straps(layout, b, partner_of), f"{a} and {b} are drawn unlike"


# drawn cells

@pytest.mark.parametrize("name", ["latch_pair_n", "latch_pair_p", "latch_pair_p_w1"])
def test_latch_pair_partners_drawn_alike(name):
    assert_partners_alike(cell(name).layout(), [("DA", "DB"), ("SA", "SB")])


def test_latch_pair_shared_source_partners_drawn_alike():
    pair = LatchPair("x", "pfet_01v8_lvt", w=0.42, pattern="AB", nets={"sb": "SA"})
    assert_partners_alike(pair.layout(), [("DA", "DB")])


def test_reset_switches_partners_drawn_alike():
    switches = cell("reset_switches")
    assert switches.matched_pairs() == [("P", "Q"), ("OUTN", "OUTP")]
    assert_partners_alike(switches.layout(), switches.matched_pairs())


# the check itself

def test_old_track_order_is_caught():
    pair = cell("latch_pair_n")
    n, body = pair.nets, pair.body
    old = RowStack(pair.rows, [["DA", "DB", "SA", "SB"]], [["DB", "DA", body]], body,
                   jumpers_left=["DA"], jumpers_right=["DB"])
    pair.stack = lambda: old
    with pytest.raises(AssertionError, match="DA and DB are drawn unlike"):
        assert_partners_alike(pair.layout(), [(n["da"], n["db"]), (n["sa"], n["sb"])])


@pytest.mark.parametrize("grow, alike", [(0, True), (5, False)])
def test_one_jumper_five_nm_longer_is_caught(grow, alike):
    layout = cell("latch_pair_n").layout()
    nets = nets_of(layout)
    width = cell("latch_pair_n").rows[0].width()
    jumper = max((r for r, net in nets.items() if net == "DB" and r.layer == "metal1" and r.x0 > width),
                 key=lambda r: r.y1 - r.y0)
    layout.rects[layout.rects.index(jumper)] = Rect("metal1", jumper.x0, jumper.y0 - grow, jumper.x1, jumper.y1)
    # each drain's strip crosses its own side's source track, so both pairs are swapped
    if alike:
        assert_partners_alike(layout, [("DA", "DB"), ("SA", "SB")])
    else:
        with pytest.raises(AssertionError):
            assert_partners_alike(layout, [("DA", "DB"), ("SA", "SB")])


def test_net_without_straps_fails():
    with pytest.raises(KeyError, match="no drawn strap of net DC"):
        straps(cell("latch_pair_n").layout(), "DC")


def test_port_off_the_metal_fails():
    layout = Layout("x")
    layout.add("metal2", 0, 0, 1000, 260)
    layout.add_port("DA", "metal2", 2000, 0, 2260, 260)
    with pytest.raises(AssertionError, match="port DA lies on no drawn metal2"):
        nets_of(layout)


# track orders and pairs

def test_matched_band_reads_alike_from_both_ends():
    band = matched_band([("DA", "DB"), ("SA", "SB")], "VSS", inner=["X"])
    assert band == ["X", "VSS", "SA", "DA", "DB", "SB", "VSS"]
    swap = {"DA": "DB", "DB": "DA", "SA": "SB", "SB": "SA"}
    core = band[1:]
    assert [swap.get(net, net) for net in reversed(core)] == core


def test_matched_band_centre_net():
    assert matched_band([("DA", "DB")], "VSS", centre=["S"]) == ["VSS", "DA", "S", "DB", "VSS"]


def test_full_height_net_needs_a_jumper():
    pair = cell("latch_pair_n")
    with pytest.raises(ParameterError, match=r"full-height nets \['SA'\] have no jumper"):
        RowStack(pair.rows, [["DA", "DB", "SA", "SB"]], [["DB", "DA", "VSS"]], "VSS",
                 jumpers_left=["DA"], full_height=["SA"])


def switch(name, fingers, d, s="VDD", flip=False):
    return {"name": name, "fingers": fingers, "d": d, "g": "CLK", "s": s, "flip": flip}


@pytest.mark.parametrize("devices, pairs", [
    ([switch("RP", 1, "P"), switch("RQ", 1, "Q", flip=True)], [("P", "Q")]),
    ([switch("RP", 1, "P"), switch("RQ", 3, "Q", flip=True)], []),
    ([switch("RP", 1, "P"), switch("RQ", 1, "Q", s="VX", flip=True)], []),
    ([switch("RP", 2, "P"), switch("RQ", 2, "Q")], []),
    ([switch("RP", 1, "P"), switch("EPQ", 1, "Q", s="P"), switch("RQ", 1, "Q", flip=True)], [("P", "Q")]),
    ([switch("RP", 1, "P"), switch("EPQ", 1, "P", s="Q", flip=True), switch("RQ", 1, "Q", flip=True)], [("P", "Q")]),
    ([switch("RP", 1, "P"), switch("EPQ", 3, "Q", s="P"), switch("RQ", 1, "Q", flip=True)], []),
    ([switch("RP", 1, "P"), switch("EPX", 1, "X", s="P"), switch("RX", 1, "X", s="Q", flip=True)], []),
])
def test_pairs_are_like_devices_drain_to_drain(devices, pairs):
    array = DeviceArray("x", "pfet_01v8_lvt", w=0.42, devices=devices)
    assert array.matched_pairs() == pairs


def test_arrays_without_pairs_keep_their_order():
    assert cell("device_array_n").matched_pairs() == []
    assert cell("device_array_n").stack().sd_orders == [["S", "DA", "DB", "SC", "DC"]]
