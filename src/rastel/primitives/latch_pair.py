"""Cross-coupled pair: each gate strap crosses to the other side's drain inside the cell."""

from .. import parameters, tech
from ..errors import ParameterError
from ..mos import FingerRow, RowStack, Slot, matched_band
from ..schematic import Pin
from . import Primitive
from .diff_pair import pattern_slots


class LatchPair(Primitive):
    """Devices A and B with the gate of each on the drain of the other.

    Each side has its own source port, because the NMOS pair of a StrongARM stands on the input
    pair's two drains. Where the sources differ, an off dummy separates the A and B fingers.
    """

    kinds = {"nets": parameters.nets(("da", "db", "sa", "sb"))}

    def __init__(self, name, device_type="nfet_01v8_lvt", w=1.0, l=0.35, fingers=2, pattern="AB",
                 dummies=1, nets=None, inner=None):
        super().__init__(name)
        self.take_polarity(device_type)
        per_slot = pattern_slots(pattern, 1, fingers, "so that each slot has its source at both ends")
        self.nets = {"da": "DA", "db": "DB", "sa": "SA", "sb": "SB", **(nets or {})}
        n = self.nets
        if n["da"] == n["db"]:
            raise ParameterError("nets da and db must differ in a cross-coupled pair")
        slot = {
            "A": Slot("A", per_slot, n["db"], n["sa"], n["da"]),
            "B": Slot("B", per_slot, n["da"], n["sb"], n["db"]),
        }
        self.rows = [FingerRow(device_type, tech.on_grid(w, "w"), tech.on_grid(l, "l"), [slot[c] for c in pattern],
                               self.body, dummies)]
        self.inner = inner

    def pins(self):
        n = self.nets
        pins = [Pin(n["da"], "inout"), Pin(n["db"], "inout"), Pin(n["sa"], "inout")]
        if n["sb"] != n["sa"]:
            pins.append(Pin(n["sb"], "inout"))
        return pins + self.ring_pins()

    def stack(self):
        # both bands read the same from either end with A and B swapped, and the jumpers run over
        # the whole stack, so that DA and DB (and SA and SB) see the same tracks at the same distances
        n, body = self.nets, self.body
        if n["sa"] == n["sb"]:
            sd = matched_band([(n["da"], n["db"])], body, centre=[n["sa"]])
        else:
            sd = matched_band([(n["da"], n["db"]), (n["sa"], n["sb"])], body)
        return RowStack(
            self.rows,
            [sd],
            [matched_band([(n["db"], n["da"])], body)],
            body,
            jumpers_left=[n["da"]],
            jumpers_right=[n["db"]],
            full_height=[n["da"], n["db"]],
        )

    def devices(self):
        return self.devices_of(self.rows)
