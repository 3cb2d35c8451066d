from functools import partial

import pytest
from conftest import refused_in_one_line

from rastel import parameters, tech
from rastel.catalogue import CELLS, cell
from rastel.errors import ParameterError
from rastel.primitives.current_mirror import CurrentMirror, default_pattern
from rastel.primitives.device_array import DeviceArray
from rastel.primitives.guard_ring import GuardRing, grown


def device(name, fingers, d, g, s):
    return {"name": name, "fingers": fingers, "d": d, "g": g, "s": s}


TWO = [device("A", 2, "DA", "GA", "S"), device("B", 2, "DB", "GB", "S")]

REFUSED = {
    "array_no_devices": (partial(DeviceArray, "x"), "devices must be a list of one or more devices"),
    "array_devices_text": (partial(DeviceArray, "x", devices="A"), "devices must be a list"),
    "array_device_lacks_key": (partial(DeviceArray, "x", devices=[{"name": "A", "fingers": 2, "d": "D", "g": "G"}]),
                               "devices 1 lacks 's'"),
    "array_device_unknown_key": (partial(DeviceArray, "x", devices=[{**TWO[0], "m": 2}]), "devices 1 has no key 'm'"),
    "array_fingers_fraction": (partial(DeviceArray, "x", devices=[{**TWO[0], "fingers": 1.5}]),
                               "devices 1 fingers 1.5 must be a whole count"),
    "array_fingers_zero": (partial(DeviceArray, "x", devices=[{**TWO[0], "fingers": 0}]), "fingers 0 of device A"),
    "array_name_twice": (partial(DeviceArray, "x", devices=[TWO[0], TWO[0]]), "device name 'A' is listed twice"),
    "array_dummy_name": (partial(DeviceArray, "x", devices=[{**TWO[0], "name": "DUMMY1"}]), "kept for dummies"),
    "array_drain_is_source": (partial(DeviceArray, "x", devices=[{**TWO[0], "d": "S"}]),
                              "drain and source on one net S"),
    "array_ring_polarity": (partial(DeviceArray, "x", "nfet_01v8_lvt", devices=TWO, ring="ntap"),
                            "ring kind ntap cannot tie the body of nfet_01v8_lvt"),
    "array_pfet_in_dnw": (partial(DeviceArray, "x", "pfet_01v8_lvt", devices=TWO, ring="dnw"),
                          "ring kind dnw cannot tie the body of pfet_01v8_lvt"),
    "array_ring_kind": (partial(DeviceArray, "x", devices=TWO, ring="pwell"), "ring kind 'pwell' is not one of"),
    "array_well_without_dnw": (partial(DeviceArray, "x", devices=TWO, well=(0, 0, 10, 10)),
                               "a ptap ring has none of"),
    "array_wired_to_dnw": (partial(DeviceArray, "x", devices=[{**TWO[0], "s": "VDNW"}], ring="dnw"),
                           "wired to the deep n-well's net VDNW"),
    "array_ring_number": (partial(DeviceArray, "x", devices=TWO, ring=5), "ring 5 must be text, not a whole number"),
    "array_well_text": (partial(DeviceArray, "x", devices=TWO, ring="dnw", well="big"),
                        "well 'big' must be four lengths in um"),
    "mirror_ratios_fraction": (partial(CurrentMirror, "x", ratios=[1, 2.5]), "ratios 2.5 must be a whole count"),
    "mirror_pattern_number": (partial(CurrentMirror, "x", pattern=121), "pattern 121 must be text"),
    "mirror_ratio_fingers": (partial(CurrentMirror, "x", fingers=2, ratios="1:1:2"),
                             "ratio 1:1:2 does not fit fingers 2 per unit; it needs a multiple of 4"),
    "mirror_odd_fingers": (partial(CurrentMirror, "x", fingers=3, ratios="1:2"),
                           "ratio 1:2 does not fit fingers 3 per unit; it needs a multiple of 2"),
    "mirror_ratio_text": (partial(CurrentMirror, "x", ratios="1:two"), "ratios '1:two' must be whole counts"),
    "mirror_ratio_one": (partial(CurrentMirror, "x", ratios=[1]), "must list the reference and at least one output"),
    "mirror_ratio_zero": (partial(CurrentMirror, "x", ratios=[1, 0]), "holds a count under 1"),
    "mirror_common_factor": (partial(CurrentMirror, "x", ratios=[2, 4]), "share the factor 2; give 1:2 with 4 fingers"),
    "mirror_pattern_letters": (partial(CurrentMirror, "x", ratios="1:2", pattern="BAC"), "letters AB"),
    "mirror_pattern_ratio": (partial(CurrentMirror, "x", ratios="1:2", pattern="AB"), "out of ratio 1:2"),
    "mirror_pattern_centroid": (partial(CurrentMirror, "x", ratios="1:2", pattern="ABB"),
                                "puts the centroid of B at slot 1.5, off the reference's 0"),
    "mirror_nets_output": (partial(CurrentMirror, "x", ratios="1:2", nets={"out2": "X"}),
                           "nets has no terminal 'out2' for 1 output(s)"),
    "mirror_nets_equal": (partial(CurrentMirror, "x", ratios="1:2", nets={"out1": "REF"}), "must all differ"),
}


@pytest.mark.parametrize("make, message", REFUSED.values(), ids=list(REFUSED))
def test_refusal_is_one_line(make, message):
    refused_in_one_line(make, message)


# deep n-well boxes

def dnw_array(well=None):
    return DeviceArray("x", devices=TWO, ring="dnw", well=well)


def least_well():
    with pytest.raises(ParameterError) as caught:
        dnw_array(well=(0, 0, 3, 3)).layout()
    message = str(caught.value)
    assert "deep n-well box (0, 0, 3, 3) is too small for its rings" in message
    least = message.split("must hold at least (")[1].rstrip(")")
    return tuple(float(value) for value in least.split(","))


def test_small_deep_n_well_refused():
    least_well()


def test_least_deep_n_well_accepted():
    layout = dnw_array(well=least_well()).layout()
    assert layout.bbox(["dnwell"]) == tuple(tech.um(v) for v in least_well())


@pytest.mark.parametrize("side", range(4))
def test_deep_n_well_one_step_short_refused(side):
    box = list(least_well())
    box[side] += 0.005 if side < 2 else -0.005
    with pytest.raises(ParameterError, match="too small for its rings"):
        dnw_array(well=tuple(box)).layout()


def test_dnw_gap_under_least_refused():
    with pytest.raises(ParameterError, match="dnw gap 0.125 um is under the least 0.13 um"):
        GuardRing("dnw", (0, 0, 5000, 5000), "VPW", well_net="VDNW", gap=125)
    GuardRing("dnw", (0, 0, 5000, 5000), "VPW", well_net="VDNW", gap=130)


def test_dnw_ring_geometry():
    """The n-well ring stands 1.03 um inside and 0.4 um outside the deep n-well's edge."""
    layout = cell("guard_ring_dnw").layout()
    well = layout.bbox(["dnwell"])
    nwell = layout.bbox(["nwell"])
    assert nwell == grown(well, tech.NWELL_OVER_DNW_OUTSIDE)
    left = [r for r in layout.rects if r.layer == "nwell" and r.x0 == nwell[0] and r.x1 < nwell[2]]
    assert len(left) == 1
    hole_left = left[0].x1
    assert hole_left == well[0] + tech.NWELL_OVER_DNW_INSIDE
    # no diffusion between the p-tap ring and the n-well ring
    ptap = layout.bbox(["psubdiff"])
    assert ptap[0] - hole_left == tech.DNW_GAP
    assert not [r for r in layout.rects if r.layer.endswith("diff") and hole_left <= r.x0 < ptap[0]]


# rows as drawn

def gate_letters(row):
    names = {}
    letters = []
    for _, device_name in row.gates:
        if device_name is None:
            letters.append("d")
        else:
            letters.append(names.setdefault(device_name, device_name[0] if len(device_name) == 1 else device_name))
    return letters


def test_device_array_order_and_off_dummy():
    row = cell("device_array_n").row
    assert gate_letters(row) == ["d", "A", "A", "B", "B", "B", "B", "d", "C", "C", "d"]
    assert row.columns[7:9] == ["S", "SC"]


def test_device_array_odd_fingers_and_two_dummies():
    row = cell("device_array_n_long").row
    # A has one finger, so B starts on A's drain and an off dummy separates them
    assert gate_letters(row)[:3] == ["d", "d", "A"]
    assert gate_letters(row)[-2:] == ["d", "d"]


def test_diode_jumper():
    stack = cell("device_array_n_long").stack()
    assert stack.jumpers_left == ["DC"]
    assert cell("current_mirror_n").stack().jumpers_left == ["REF"]


def centroids(row):
    """Each device's centroid in nm, from the drawn gate positions."""
    sums = {}
    for (_, device_name), (x0, x1) in zip(row.gates, row.gate_spans()):
        if device_name is not None:
            total, count = sums.get(device_name, (0, 0))
            sums[device_name] = (total + x0 + x1, count + 1)
    return {name: total / (2 * count) for name, (total, count) in sums.items()}


@pytest.mark.parametrize("name", [n for n in CELLS if n.startswith("current_mirror")])
def test_mirror_centroids_on_reference(name):
    mirror = cell(name)
    found = centroids(mirror.row)
    for device_name, x in found.items():
        assert x == found["REF"], f"{device_name} at {x} nm, REF at {found['REF']} nm"
    counts = {n: sum(1 for _, d in mirror.row.gates if d == n) for n in found}
    unit = counts["REF"] // mirror.ratios[0]
    assert [counts["REF"]] + [counts[f"OUT{i}"] for i in range(1, len(mirror.ratios))] == [
        r * unit for r in mirror.ratios]


def test_mirror_centroid_check_catches_a_shifted_pattern():
    # the same counts as the default BAB, with the reference moved to one end
    assert default_pattern([1, 2], 2) == "BAB"
    with pytest.raises(ParameterError, match="centroid"):
        CurrentMirror("x", ratios="1:2", pattern="ABB")
    with pytest.raises(ParameterError, match="centroid"):
        CurrentMirror("x", ratios="1:2", pattern="BBA")


@pytest.mark.parametrize("ratios, fingers, pattern", [
    ([1, 2], 2, "BAB"), ([1, 4], 2, "BBABB"), ([1, 1], 4, "ABBA"), ([2, 3], 2, "ABBBA"),
    ([1, 1, 2], 4, "CABCCBAC"),
])
def test_default_patterns(ratios, fingers, pattern):
    assert default_pattern(ratios, fingers) == pattern
    CurrentMirror("x", ratios=ratios, fingers=fingers)


def test_mirror_row_has_no_inner_dummy():
    for name in ("current_mirror_n", "current_mirror_p_1to1to2"):
        letters = gate_letters(cell(name).row)
        dummies = cell(name).row.dummies
        assert "d" not in letters[dummies:-dummies]


def test_mirror_devices_listed_reference_first():
    names = [d.name for d in cell("current_mirror_p_1to1to2").devices()]
    assert names[:3] == ["REF", "OUT1", "OUT2"]


def test_dnw_cell_pins():
    assert [p.name for p in cell("guard_ring_dnw").pins()] == ["DA", "GA", "S", "DB", "GB", "VPW", "VDNW"]


def test_row_length_bound_holds_for_arrays():
    fingers = 1600
    with pytest.raises(ParameterError, match="over the 1000 um limit"):
        DeviceArray("x", devices=[device("A", fingers, "D", "G", "S")])
    assert parameters.ROW_LIMIT == 1_000_000
