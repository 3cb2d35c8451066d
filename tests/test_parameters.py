import re
from functools import partial

import pytest

from rastel import build
from rastel.errors import ParameterError
from rastel.primitives.diff_pair import DiffPair
from rastel.primitives.guard_ring import GuardedDevice
from rastel.primitives.latch_pair import LatchPair

# constructor call, the parameter as the message names it, the bound it gives
REFUSED = {
    "w_diff_pair": (partial(DiffPair, "x", "nfet_01v8_lvt", w=0.41), "w 0.41 um", "least width 0.42 um"),
    "w_guarded_device": (partial(GuardedDevice, "x", "ptap", "nfet_01v8_lvt", w=0.41),
                         "w 0.41 um", "least width 0.42 um"),
    "l_pfet": (partial(LatchPair, "x", "pfet_01v8_lvt", l=0.34), "l 0.34 um", "least length 0.35 um"),
    "device_type": (partial(DiffPair, "x", "nokit"), "device type 'nokit'", "nfet_01v8_lvt"),
    "odd_fingers_one_row": (partial(DiffPair, "x", fingers=7, rows=1, pattern="ABBA"),
                            "fingers 7", "even count for each of the 2 A slots"),
    "odd_fingers_two_rows": (partial(DiffPair, "x", fingers=7, rows=2, pattern="ABBA"),
                             "fingers 7", "even count for each of the 4 A slots"),
    "odd_fingers_per_slot": (partial(DiffPair, "x", fingers=6, rows=2, pattern="ABBA"),
                             "fingers 6", "even count for each of the 4 A slots"),
    "pattern_letters": (partial(DiffPair, "x", pattern="ABCA"), "pattern 'ABCA'", "letters A and B"),
    "pattern_counts": (partial(DiffPair, "x", rows=1, pattern="AAB"), "pattern 'AAB'", "as many A as B"),
    "ring_polarity": (partial(GuardedDevice, "x", "ptap", "pfet_01v8_lvt"),
                      "ring kind ptap", "cannot tie the body of pfet_01v8_lvt"),
    "dummies": (partial(DiffPair, "x", dummies=0), "dummies 0", "least count 1"),
}

RINGED = {
    "diff_pair": partial(DiffPair, "x", "nfet_01v8_lvt"),
    "guarded_device": partial(GuardedDevice, "x", "ptap", "nfet_01v8_lvt"),
}

NEEDED = re.compile(r"must hold at least \(([^)]*)\)")


def build_primitive(primitive, folder):
    """The refusal that rastel.build gives, as a list of its one line."""
    with pytest.raises(ParameterError) as caught:
        build(primitive, folder)
    return [str(caught.value)]


def refusal(make):
    with pytest.raises(ParameterError) as caught:
        make()
    return str(caught.value)


def accepted(primitive):
    layout = primitive.layout()
    assert [port.name for port in layout.ports] == [pin.name for pin in primitive.pins()]
    return primitive.devices()


def needed_box(make, folder):
    problems = build_primitive(make(inner=(0, 0, 1, 1)), folder)
    return tuple(float(value) for value in NEEDED.search(problems[0]).group(1).split(","))


@pytest.mark.parametrize("make, name, bound", REFUSED.values(), ids=list(REFUSED))
def test_refusal_gives_bound(make, name, bound):
    assert bound in refusal(make)


@pytest.mark.parametrize("make, name, bound", REFUSED.values(), ids=list(REFUSED))
def test_refusal_is_one_line_naming_parameter(make, name, bound):
    message = refusal(make)
    assert "\n" not in message
    assert name in message


@pytest.mark.parametrize("make", [partial(DiffPair, "x", "nfet_01v8_lvt", w=0.42),
                                  partial(GuardedDevice, "x", "ptap", "nfet_01v8_lvt", w=0.42)],
                         ids=["diff_pair", "guarded_device"])
def test_least_width_accepted(make):
    assert {device.w for device in accepted(make())} == {420}


def test_least_pfet_length_accepted():
    assert {device.l for device in accepted(LatchPair("x", "pfet_01v8_lvt", l=0.35))} == {350}


@pytest.mark.parametrize("make", RINGED.values(), ids=list(RINGED))
def test_small_ring_refused_before_writing(make, tmp_path):
    problems = build_primitive(make(inner=(0, 0, 1, 1)), tmp_path)

    assert len(problems) == 1
    assert "\n" not in problems[0]
    assert "inner box" in problems[0]
    assert "does not enclose its devices" in problems[0]
    assert NEEDED.search(problems[0])
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("make", RINGED.values(), ids=list(RINGED))
def test_needed_ring_box_accepted(make, tmp_path):
    accepted(make(inner=needed_box(make, tmp_path)))


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_ring_one_grid_step_short_refused(side, tmp_path):
    make = RINGED["diff_pair"]
    box = list(needed_box(make, tmp_path))
    index = ["left", "bottom", "right", "top"].index(side)
    box[index] += 0.005 if index < 2 else -0.005

    problems = build_primitive(make(inner=tuple(box)), tmp_path)

    assert len(problems) == 1
    assert "does not enclose its devices" in problems[0]
    assert list(tmp_path.iterdir()) == []


def test_width_off_the_grid_is_refused_not_rounded():
    with pytest.raises(ParameterError, match=r"^w 0\.418 um is off the 5 nm grid$"):
        DiffPair("x", "nfet_01v8_lvt", w=0.418)


def test_length_off_the_grid_is_refused():
    with pytest.raises(ParameterError, match=r"^l 0\.352 um is off the 5 nm grid$"):
        LatchPair("x", "pfet_01v8_lvt", l=0.352)


def test_nvt_layout_is_refused_before_any_file(tmp_path):
    pair = DiffPair("nvt_pair", "nfet_03v3_nvt", w=1.0, l=0.5, fingers=4, rows=1)
    problems = build_primitive(pair, tmp_path)
    assert len(problems) == 1 and "thick-oxide" in problems[0] and "\n" not in problems[0]
    assert list(tmp_path.iterdir()) == []
