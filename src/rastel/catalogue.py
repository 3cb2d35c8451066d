"""The signed-off cells, each a name bound to a primitive and its parameters."""

from .primitives.diff_pair import DiffPair
from .primitives.guard_ring import GuardedDevice
from .primitives.latch_pair import LatchPair

CELLS = {
    "guard_ring_ptap": lambda: GuardedDevice("guard_ring_ptap", "ptap", "nfet_01v8_lvt", w=1.0, l=0.35, fingers=2),
    "guard_ring_ntap": lambda: GuardedDevice("guard_ring_ntap", "ntap", "pfet_01v8_lvt", w=1.0, l=0.35, fingers=2),
    "diff_pair_n": lambda: DiffPair("diff_pair_n", "nfet_01v8_lvt", w=0.75, l=0.35, fingers=8, rows=2, pattern="ABBA"),
    "latch_pair_n": lambda: LatchPair("latch_pair_n", "nfet_01v8_lvt", w=1.0, l=0.35, fingers=2, pattern="AB"),
    "latch_pair_p": lambda: LatchPair("latch_pair_p", "pfet_01v8_lvt", w=1.0, l=0.35, fingers=2, pattern="AB"),
}


def cell(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise KeyError(f"no cell {name!r} in the catalogue") from None
