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
    assert row.columns == ["S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"]


def test_diff_pair_slots_end_on_source():
    row = DiffPair("x", fingers=4, rows=1, pattern="ABBA").rows[0]
    start = row.dummies
    for slot in row.slots:
        end = start + slot.fingers
        assert row.columns[start] == row.columns[end] == "S"
        assert {owner for _, owner in row.gates[start:end]} == {slot.device}
        start = end


def test_diff_pair_end_dummies_border_source():
    row = DiffPair("x", fingers=4, rows=1, pattern="ABBA").rows[0]
    ends = list(range(row.dummies)) + list(range(len(row.gates) - row.dummies, len(row.gates)))
    for gate in ends:
        assert row.gates[gate] == ("VSS", None)
        assert sides(row, gate) == {"S"}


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


def test_diff_pair_tracks_of_one_length():
    layout, tracks = stack_of(CELLS["diff_pair_n"]())
    spans = {}
    for track in tracks:
        spans.setdefault(track.net, set()).update(
            (rect.x0, rect.x1) for rect in layout.rects
            if rect.layer == "metal2" and (rect.y0, rect.y1) == (track.y0, track.y1))
    assert len(spans["DA"]) == 1
    assert spans["DA"] == spans["DB"]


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
        assert (devices[name].m, devices[name].w, devices[name].l) == (8, 750, 350)


def test_diff_pair_dummy_count():
    pair = CELLS["diff_pair_n"]()
    fingers = sum(owner is None for row in pair.rows for _, owner in row.gates)
    assert sum(device.m for device in pair.devices() if device.name.startswith("DUMMY")) == fingers
