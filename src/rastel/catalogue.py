"""The signed-off cells, each a name bound to a primitive and its parameters."""

from .blocks import gated_comparator
from .blocks.gated_comparator import Size, Sizes
from .primitives.current_mirror import CurrentMirror
from .primitives.device_array import DeviceArray
from .primitives.diff_pair import DiffPair
from .primitives.guard_ring import GuardedDevice
from .primitives.latch_pair import LatchPair
from .primitives.row_group import RowGroup


def device(name, fingers, d, g, s):
    return {"name": name, "fingers": fingers, "d": d, "g": g, "s": s}


# three devices: two on one source, one on its own source behind an off dummy
ARRAY = [device("A", 2, "DA", "GA", "S"), device("B", 4, "DB", "GB", "S"), device("C", 2, "DC", "GC", "SC")]
# odd finger counts, which turn source and drain over, and a diode-connected device
ARRAY_ODD = [device("A", 1, "DA", "GA", "S"), device("B", 3, "DB", "GB", "S"), device("C", 2, "DC", "DC", "S")]

# the comparator's sizes, settled by the sizing study (doc/sizing.md)
COMPARATOR = Sizes(
    tail=Size(w=2.5, l=0.35, fingers=7),
    pair=Size(w=3.0, l=0.35, fingers=8),
    latch_n=Size(w=1.0, l=0.35, fingers=2),
    latch_p=Size(w=0.42, l=0.35, fingers=2),
    reset=Size(w=0.84, l=0.35, fingers=1),
)


def comparator_cell(role):
    return lambda: gated_comparator.subcells(COMPARATOR)[role]


def comparator_group(name):
    return lambda: gated_comparator.groups(gated_comparator.subcells(COMPARATOR))[name]


CELLS = {
    "guard_ring_ptap": lambda: GuardedDevice("guard_ring_ptap", "ptap", "nfet_01v8_lvt", w=1.0, l=0.35, fingers=2),
    "guard_ring_ntap": lambda: GuardedDevice("guard_ring_ntap", "ntap", "pfet_01v8_lvt", w=1.0, l=0.35, fingers=2),
    "diff_pair_n": comparator_cell("diff_pair_n"),
    "latch_pair_n": comparator_cell("latch_pair_n"),
    "latch_pair_p": comparator_cell("latch_pair_p"),
    "guard_ring_dnw": lambda: DeviceArray(
        "guard_ring_dnw", "nfet_01v8_lvt", w=1.0, l=0.35, ring="dnw",
        devices=[device("A", 2, "DA", "GA", "S"), device("B", 2, "DB", "GB", "S")]),
    "device_array_n": lambda: DeviceArray("device_array_n", "nfet_01v8_lvt", w=1.0, l=0.35, devices=ARRAY),
    "device_array_p": lambda: DeviceArray("device_array_p", "pfet_01v8_lvt", w=1.0, l=0.35, devices=ARRAY),
    "current_mirror_n": lambda: CurrentMirror("current_mirror_n", "nfet_01v8_lvt", w=1.0, l=1.0, fingers=2,
                                              ratios=[1, 2]),
    "current_mirror_p": lambda: CurrentMirror("current_mirror_p", "pfet_01v8_lvt", w=1.0, l=1.0, fingers=2,
                                              ratios=[1, 2]),
    "tail_switch": comparator_cell("tail_switch"),
    "reset_switches": comparator_cell("reset_switches"),
    "gated_comparator_n": comparator_group("gated_comparator_n"),
    "gated_comparator_p": comparator_group("gated_comparator_p"),
    # further sizes of every primitive
    "guard_ring_ptap_w2": lambda: GuardedDevice("guard_ring_ptap_w2", "ptap", "nfet_01v8_lvt", w=2.0, l=0.5,
                                                fingers=4),
    "guard_ring_dnw_odd": lambda: DeviceArray("guard_ring_dnw_odd", "nfet_01v8_lvt", w=2.0, l=0.5, ring="dnw",
                                              devices=ARRAY_ODD),
    "device_array_n_long": lambda: DeviceArray("device_array_n_long", "nfet_01v8_lvt", w=0.5, l=1.0,
                                               devices=ARRAY_ODD, dummies=2),
    "current_mirror_n_1to4": lambda: CurrentMirror("current_mirror_n_1to4", "nfet_01v8_lvt", w=1.0, l=1.0,
                                                   fingers=2, ratios=[1, 4]),
    "current_mirror_p_1to1to2": lambda: CurrentMirror("current_mirror_p_1to1to2", "pfet_01v8_lvt", w=1.0, l=1.0,
                                                      fingers=4, ratios=[1, 1, 2]),
    "diff_pair_n_single_row": lambda: DiffPair("diff_pair_n_single_row", "nfet_01v8_lvt", w=1.0, l=0.35,
                                               fingers=4, rows=1, pattern="ABBA"),
    "diff_pair_p": lambda: DiffPair("diff_pair_p", "pfet_01v8_lvt", w=1.0, l=0.35, fingers=8, rows=2, pattern="ABBA"),
    "latch_pair_p_w1": lambda: LatchPair("latch_pair_p_w1", "pfet_01v8_lvt", w=1.0, l=0.35, fingers=2, pattern="AB"),
    "latch_pair_n_wide": lambda: LatchPair("latch_pair_n_wide", "nfet_01v8_lvt", w=2.0, l=0.35, fingers=4,
                                           pattern="ABBA"),
    # groups of catalogued cells in one shared ring
    "row_group_n": lambda: RowGroup(
        "row_group_n", [cell("current_mirror_n_1to4"), cell("device_array_n"), cell("latch_pair_n_wide")],
        nets={"current_mirror_n_1to4": {"REF": "IBIAS", "OUT1": "TAIL", "S": "SRC"},
              "device_array_n": {"S": "TAIL", "SC": "SRC", "DA": "XA", "DB": "XB"},
              "latch_pair_n_wide": {"SA": "XA", "SB": "XB", "DA": "OUTA", "DB": "OUTB"}},
        turned=["device_array_n"]),
    "row_group_p": lambda: RowGroup(
        "row_group_p", [cell("current_mirror_p_1to1to2"), cell("diff_pair_p")],
        nets={"current_mirror_p_1to1to2": {"OUT1": "TAIL"}, "diff_pair_p": {"S": "TAIL"}}),
}


# blocks of catalogued cells, placed and routed from their sub-cells
BLOCKS = {
    "gated_comparator": lambda: {name: cell(name) for name in gated_comparator.GROUPS},
}


def cell(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise KeyError(f"no cell {name!r} in the catalogue") from None
