import pytest

from rastel.catalogue import CELLS
from rastel.layout import Layout
from rastel.primitives.diff_pair import DiffPair
from rastel.primitives.latch_pair import LatchPair


def gates_of(row, device):
    return [index for index, (_, owner) in enumerate(row.gates) if owner == device]


def sides(row, gate):
    return {row.columns[gate], row.columns[gate + 1]}


def stack_of(primitive):
    layout = Layout(primitive.name)
    tracks, _ = primitive.stack().draw(layout)
    return layout, tracks


def jumpers(layout, tracks, net, width):
    bands = {(track.y0, track.y1) for track in tracks if track.net == net}
    columns = {(rect.x0, rect.x1) for rect in layout.rects
               if rect.layer == "via1" and (rect.y0, rect.y1) in bands and (rect.x1 < 0 or rect.x0 > width)}
    return [rect for rect in layout.rects if rect.layer == "metal1" and (rect.x0, rect.x1) in columns]


# diff pair

def test_diff_pair_columns():
    row = DiffPair("x", fingers=4, rows=1, pattern="ABBA").rows[0]
    assert row.columns == ["VSS", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "VSS"]


def test_diff_pair_slots_end_on_source():
    row = DiffPair("x", fingers=4, rows=1, pattern="ABBA").rows[0]
    start = row.dummies
    for slot in row.slots:
        end = start + slot.fingers
        assert row.columns[start] == row.columns[end] == "S"
        assert {owner for _, owner in row.gates[start:end]} == {slot.device}
        start = end


def test_diff_pair_end_dummies_border_source_and_body():
    row = DiffPair("x", fingers=4, rows=1, pattern="ABBA").rows[0]
    ends = list(range(row.dummies)) + list(range(len(row.gates) - row.dummies, len(row.gates)))
    for gate in ends:
        assert row.gates[gate] == ("VSS", None)
        assert sides(row, gate) == {"S", "VSS"}


# latch pair

def test_latch_sides_split_by_one_body_dummy():
    pair = LatchPair("x", "nfet_01v8_lvt", pattern="AB", nets={"sa": "P", "sb": "Q"})
    row = pair.rows[0]
    a, b = gates_of(row, "A"), gates_of(row, "B")
    assert row.gates[a[-1] + 1:b[0]] == [(pair.body, None)]


def test_latch_sources_stay_apart():
    row = LatchPair("x", "nfet_01v8_lvt", pattern="AB", nets={"sa": "P", "sb": "Q"}).rows[0]
    for gate in gates_of(row, "A"):
        assert sides(row, gate) == {"P", "DA"}
    for gate in gates_of(row, "B"):
        assert sides(row, gate) == {"Q", "DB"}


def test_latch_gates_cross():
    pair = LatchPair("x", "nfet_01v8_lvt", pattern="AB", nets={"sa": "P", "sb": "Q"})
    devices = {device.name: device for device in pair.devices()}
    assert (devices["A"].g, devices["A"].d, devices["A"].s) == ("DB", "DA", "P")
    assert (devices["B"].g, devices["B"].d, devices["B"].s) == ("DA", "DB", "Q")


def test_latch_shared_source_has_no_split():
    row = LatchPair("x", "nfet_01v8_lvt", pattern="AB", nets={"sb": "SA"}).rows[0]
    inner = row.gates[row.dummies:-row.dummies]
    assert all(owner is not None for _, owner in inner)


# geometry

@pytest.mark.parametrize("name", CELLS)
def test_rects_on_grid_and_not_empty(name):
    layout = CELLS[name]().layout()
    for rect in layout.rects + [port.rect for port in layout.ports]:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1)), rect
        assert rect.x1 > rect.x0 and rect.y1 > rect.y0, rect


def test_diff_pair_tracks_mirror_each_other_half_a_turn_round():
    pair = CELLS["diff_pair_n"]()
    layout = Layout(pair.name)
    tracks, (x_min, x_max) = pair.stack().draw(layout)
    bottom = min(track.y0 for track in tracks)
    top = max(track.y1 for track in tracks)

    def turned(net):
        return {(bottom + top - track.y1, x_min + x_max - track.x1, x_min + x_max - track.x0)
                for track in tracks if track.net == net}

    def drawn(net):
        return {(track.y0, track.x0, track.x1) for track in tracks if track.net == net}

    assert len(drawn("DA")) == 2
    assert drawn("DA") == turned("DB")
    assert drawn("GA") == turned("GB")
    assert drawn("S") == turned("S")
    for track in tracks:
        assert ("metal2", track.x0, track.y0, track.x1, track.y1) in [
            (r.layer, r.x0, r.y0, r.x1, r.y1) for r in layout.rects]


def test_diff_pair_drains_leave_on_their_own_sides():
    pair = CELLS["diff_pair_n"]()
    tracks, (x_min, x_max) = pair.stack().draw(Layout(pair.name))
    for track in tracks:
        if track.net in ("DA", "GA"):
            assert track.x0 == x_min and track.x1 < x_max
        if track.net in ("DB", "GB"):
            assert track.x0 > x_min and track.x1 == x_max
        if track.net in ("S", "VSS"):
            assert (track.x0, track.x1) == (x_min, x_max)


def test_diff_pair_jumpers_of_one_height():
    pair = CELLS["diff_pair_n"]()
    layout, tracks = stack_of(pair)
    width = pair.rows[0].width()
    da, db = (jumpers(layout, tracks, net, width) for net in ("DA", "DB"))
    assert len(da) == len(db) == 1
    assert da[0].y1 - da[0].y0 == db[0].y1 - db[0].y0


# devices

def test_diff_pair_devices():
    devices = {device.name: device for device in CELLS["diff_pair_n"]().devices()}
    for name in ("A", "B"):
        assert (devices[name].m, devices[name].w, devices[name].l) == (8, 3000, 350)


def test_diff_pair_dummy_count():
    pair = CELLS["diff_pair_n"]()
    fingers = sum(owner is None for row in pair.rows for _, owner in row.gates)
    assert sum(device.m for device in pair.devices() if device.name.startswith("DUMMY")) == fingers


def test_no_dummy_has_both_terminals_on_one_signal_net():
    from rastel.catalogue import CELLS, cell

    for name in CELLS:
        primitive = cell(name)
        for device in primitive.devices():
            if device.name.startswith("DUMMY") and device.d == device.s:
                assert device.d == primitive.body, (name, device)


def test_end_columns_are_tied_to_the_dummy_gates_by_li():
    from rastel.catalogue import cell
    from rastel import tech

    row = cell("latch_pair_n").rows[0]
    assert row.columns[0] == row.columns[-1] == "VSS"
    assert row.tied() == {0, len(row.columns) - 1}
    assert "VSS" not in row.strapped_nets()
    rects = row.draw(sd_reach=[None if i in row.tied() else 1000 for i in range(len(row.columns))],
                     gate_reach=[2000] * len(row.gates))
    pad0, pad1 = row.gate_pad_y()
    centres = row.column_centres()
    gates = [(x0 + x1) // 2 for x0, x1 in row.gate_spans()]
    li = [r for r in rects if r[0] == "locali" and r[2] < pad0 and r[4] > pad1]
    assert any(r[1] <= centres[0] and r[3] >= gates[0] for r in li)
    assert any(r[1] <= gates[-1] and r[3] >= centres[-1] for r in li)
    strips = [r for r in rects if r[0] == "metal1" and r[2] < 0]
    assert not any(r[1] <= centres[0] <= r[3] for r in strips)
    assert not any(r[1] <= centres[-1] <= r[3] for r in strips)
