"""Differential pair: A and B interdigitated on one shared source."""

from .. import parameters, tech
from ..errors import ParameterError
from ..mos import FingerRow, RowStack, Slot
from ..schematic import Pin
from . import Primitive

OTHER = {"A": "B", "B": "A"}


def pattern_slots(pattern, rows, fingers, what):
    """Fingers of each slot when a side's fingers are spread evenly over its letters in all rows."""
    if not pattern or set(pattern) - {"A", "B"}:
        raise ParameterError(f"pattern {pattern!r} must be made of the letters A and B")
    if pattern.count("A") != pattern.count("B"):
        raise ParameterError(f"pattern {pattern!r} must hold as many A as B")
    slots = pattern.count("A") * rows
    if fingers < 1:
        raise ParameterError(f"fingers {fingers} per side is under 1")
    if fingers % slots or (fingers // slots) % 2:
        raise ParameterError(
            f"fingers {fingers} per side must be an even count for each of the {slots} A slots "
            f"of pattern {pattern} over {rows} row(s) ({what})"
        )
    return fingers // slots


def mirrored(pattern):
    return "".join(OTHER[letter] for letter in pattern)


class DiffPair(Primitive):
    """Two matched devices on one source; with two rows the second row swaps A and B."""

    kinds = {"nets": parameters.nets(("ga", "gb", "da", "db", "s"))}

    def __init__(self, name, device_type="nfet_01v8_lvt", w=0.75, l=0.35, fingers=8, rows=2,
                 pattern="ABBA", dummies=1, nets=None, inner=None, ring=None):
        super().__init__(name)
        self.take_ring(ring, device_type)
        if rows not in (1, 2):
            raise ParameterError(f"rows {rows} is not 1 or 2")
        per_slot = pattern_slots(pattern, rows, fingers, "so that each slot has its source at both ends")
        self.nets = {"ga": "GA", "gb": "GB", "da": "DA", "db": "DB", "s": "S", **(nets or {})}
        n = self.nets
        slot = {
            "A": Slot("A", per_slot, n["ga"], n["s"], n["da"]),
            "B": Slot("B", per_slot, n["gb"], n["s"], n["db"]),
        }
        patterns = [pattern] if rows == 1 else [pattern, mirrored(pattern)]
        self.rows = [
            FingerRow(device_type, parameters.on_grid(w, "w"), parameters.on_grid(l, "l"), [slot[c] for c in p], self.body, dummies)
            for p in patterns
        ]
        self.inner = inner

    def pins(self):
        n = self.nets
        return [Pin(n["ga"], "in"), Pin(n["gb"], "in"), Pin(n["da"], "inout"), Pin(n["db"], "inout"),
                Pin(n["s"], "inout")] + self.ring_pins()

    def stack(self):
        n, body = self.nets, self.body
        if len(self.rows) == 1:
            return RowStack(self.rows, [[n["da"], n["db"], n["s"]]], [[n["ga"], n["gb"], body]], body,
                            common_reach=[n["da"], n["db"]])
        # the rows face each other with their diffusions, and each row's drain tracks lie nearest it,
        # the row's own side first, so that every drain strip crosses at most one partner's track; the
        # stack turned half a turn is its own image with the partners swapped, and both rows' source
        # strips meet on the middle line; the body track lies outermost in each gate band, where it
        # keeps the inputs from the rows beside the pair
        sd = [n["da"], n["db"], n["s"]]
        gates = [n["ga"], n["gb"], body]
        swap = {n["da"]: n["db"], n["db"]: n["da"], n["ga"]: n["gb"], n["gb"]: n["ga"]}
        return RowStack(
            self.rows,
            [sd, [swap.get(net, net) for net in sd]],
            [gates, [swap.get(net, net) for net in gates]],
            body,
            jumpers_left=[n["da"], n["ga"]],
            jumpers_right=[n["db"], n["gb"]],
            exits={n["da"]: "left", n["ga"]: "left", n["db"]: "right", n["gb"]: "right"},
            facing="diffusion",
        )

    def devices(self):
        return self.devices_of(self.rows)
