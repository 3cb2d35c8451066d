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
        self.pattern = pattern
        self.rows = [FingerRow(device_type, parameters.on_grid(w, "w"), parameters.on_grid(l, "l"), [slot[c] for c in pattern],
                               self.body, dummies)]
        self.inner = inner

    def pins(self):
        n = self.nets
        pins = [Pin(n["da"], "inout"), Pin(n["db"], "inout"), Pin(n["sa"], "inout")]
        if n["sb"] != n["sa"]:
            pins.append(Pin(n["sb"], "inout"))
        return pins + self.ring_pins()

    def stack(self):
        n, body = self.nets, self.body
        if self.halves():
            return self.split_stack()
        # both bands read the same from either end with A and B swapped, and every strip, stub and
        # jumper runs over the pairs' tracks, so that DA and DB (and SA and SB) cross the same tracks
        if n["sa"] == n["sb"]:
            sd = matched_band([(n["da"], n["db"])], body, centre=[n["sa"]])
        else:
            sd = matched_band([(n["da"], n["db"]), (n["sa"], n["sb"])], body)
        gates = matched_band([(n["db"], n["da"])], body)
        return RowStack(self.rows, [sd], [gates], body, jumpers_left=[n["da"]], jumpers_right=[n["db"]],
                        full_height=[n["da"], n["db"]], common_reach=set(sd) | set(gates))

    def halves(self):
        """True when the sources differ and all of one side's fingers lie left of the other's."""
        pattern = self.pattern
        return self.nets["sa"] != self.nets["sb"] and pattern.count("AB") + pattern.count("BA") == 1

    def split_stack(self):
        """Each side's tracks leave on its own side of the row, so partners share a diffusion line.

        The gate tracks of DA and DB both cross the row, so they take two lines three pitches apart,
        each two pitches from a body track. Their stubs and jumpers all reach the farther line, so
        that each crosses the other's track alike. The right side's drain takes the farther line,
        which offsets the comparator's own lean towards OUTN.
        """
        n, body = self.nets, self.body
        left, right = ("a", "b") if self.pattern[0] == "A" else ("b", "a")
        sd = [(n["s" + left], n["s" + right]), None, (n["d" + left], n["d" + right])]
        gates = [body, None, n["d" + left], None, None, n["d" + right], None, body]
        exits = {n["d" + left]: "left", n["s" + left]: "left", n["d" + right]: "right", n["s" + right]: "right"}
        return RowStack(self.rows, [sd], [gates], body, jumpers_left=[n["d" + left]],
                        jumpers_right=[n["d" + right]], full_height=[n["da"], n["db"]], exits=exits,
                        common_reach=[n["da"], n["db"]])

    def devices(self):
        return self.devices_of(self.rows)
