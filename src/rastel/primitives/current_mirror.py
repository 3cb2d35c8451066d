"""Current mirror: a diode-connected reference and its outputs interdigitated in one row."""

from math import gcd

from .. import parameters, tech
from ..errors import ParameterError
from ..mos import FingerRow, RowStack, Slot
from ..schematic import Pin
from . import Primitive

LETTERS = "ABCDEFGHI"  # A is the reference, B onwards the outputs
MAX_OUTPUTS = len(LETTERS) - 1


def output_keys(count):
    return [f"out{index}" for index in range(1, count + 1)]


def spread(counts):
    """An order of slots in which each device's slots are spread evenly (smooth weighted round robin)."""
    total = sum(counts.values())
    credit = {letter: 0 for letter in counts}
    order = []
    for _ in range(total):
        for letter in counts:
            credit[letter] += counts[letter]
        chosen = max(counts, key=lambda letter: (credit[letter], -LETTERS.index(letter)))
        credit[chosen] -= total
        order.append(chosen)
    return "".join(order)


def default_pattern(ratios, fingers):
    """A palindrome of slots, so that every device's centroid lies on the row's centre.

    A unit is one slot when at most one device has an odd unit count, which then takes the
    centre; otherwise every unit is split into two slots of half its fingers.
    """
    odd = [index for index, ratio in enumerate(ratios) if ratio % 2]
    split = 2 if len(odd) > 1 else 1
    counts = {LETTERS[index]: ratio * split for index, ratio in enumerate(ratios)}
    per_slot = fingers // split
    if fingers % split or per_slot % 2:
        need = 2 * split
        raise ParameterError(
            f"ratio {':'.join(map(str, ratios))} does not fit fingers {fingers} per unit; "
            f"it needs a multiple of {need}, so that every slot has an even count with its source at both ends"
        )
    half = spread({letter: count // 2 for letter, count in counts.items() if count // 2})
    centre = "".join(letter for letter, count in counts.items() if count % 2)
    return half + centre + half[::-1]


def check_pattern(pattern, ratios, fingers):
    """Fingers per slot of a given pattern; refuses counts out of ratio and centroids off the reference's."""
    letters = LETTERS[: len(ratios)]
    if not pattern or set(pattern) - set(letters):
        raise ParameterError(f"pattern {pattern!r} must be made of the letters {letters}")
    counts = [pattern.count(letter) for letter in letters]
    if 0 in counts:
        raise ParameterError(f"pattern {pattern!r} gives device {letters[counts.index(0)]} no slot")
    # every slot carries the same fingers, so each device's slots must stand in its ratio
    for index, (count, ratio) in enumerate(zip(counts, ratios)):
        if count * ratios[0] != counts[0] * ratio:
            raise ParameterError(
                f"pattern {pattern!r} gives {letters[index]} {count} slots against {counts[0]} of the reference, "
                f"out of ratio {':'.join(map(str, ratios))}"
            )
    total_fingers = fingers * ratios[0]
    if total_fingers % counts[0] or (total_fingers // counts[0]) % 2:
        raise ParameterError(
            f"pattern {pattern!r} splits the reference's {total_fingers} fingers into {counts[0]} slots, "
            f"which is not an even count for each slot"
        )
    positions = {letter: [i for i, c in enumerate(pattern) if c == letter] for letter in letters}
    reference = positions["A"]
    for letter in letters[1:]:
        own = positions[letter]
        # centroids compared as fractions: sum(own)/len(own) against sum(ref)/len(ref)
        if sum(own) * len(reference) != sum(reference) * len(own):
            raise ParameterError(
                f"pattern {pattern!r} puts the centroid of {letter} at slot {sum(own) / len(own):g}, "
                f"off the reference's {sum(reference) / len(reference):g}"
            )
    return total_fingers // counts[0]


class CurrentMirror(Primitive):
    """A diode-connected reference A and outputs B, C, ... of whole-unit ratios on one source.

    Every slot holds an even number of fingers with the source at both ends, so that the whole
    row shares one source diffusion and needs no dummy inside it.
    """

    kinds = {
        "ratios": parameters.ratios,
        "pattern": parameters.optional_text,
        "nets": parameters.nets(["ref", "s"] + output_keys(MAX_OUTPUTS)),
    }

    def __init__(self, name, device_type="nfet_01v8_lvt", w=1.0, l=1.0, fingers=2, ratios="1:2", pattern=None,
                 dummies=1, ring=None, nets=None, inner=None):
        super().__init__(name)
        self.take_ring(ring, device_type)
        if fingers < 1:
            raise ParameterError(f"fingers {fingers} per unit is under 1")
        outputs = len(ratios) - 1
        if outputs > MAX_OUTPUTS:
            raise ParameterError(f"ratios {':'.join(map(str, ratios))} hold over {MAX_OUTPUTS} outputs")
        common = 0
        for ratio in ratios:
            common = gcd(common, ratio)
        if common > 1:
            raise ParameterError(
                f"ratios {':'.join(map(str, ratios))} share the factor {common}; "
                f"give {':'.join(str(r // common) for r in ratios)} with {fingers * common} fingers per unit"
            )
        keys = output_keys(outputs)
        unknown = set(nets or {}) - {"ref", "s", *keys}
        if unknown:
            raise ParameterError(f"nets has no terminal {sorted(unknown)[0]!r} for {outputs} output(s)")
        self.nets = {"ref": "REF", "s": "S", **{key: key.upper() for key in keys}, **(nets or {})}
        n = self.nets
        names = [n["ref"], n["s"]] + [n[key] for key in keys]
        if len(set(names)) != len(names):
            raise ParameterError(f"nets {', '.join(names)} must all differ")
        if {self.body, self.well_net} & set(names):
            raise ParameterError(f"nets must differ from the ring's {self.body}")

        if pattern is None:
            pattern = default_pattern(ratios, fingers)
        per_slot = check_pattern(pattern, ratios, fingers)
        drains = [n["ref"]] + [n[key] for key in keys]
        slot = {LETTERS[i]: Slot(("REF" if i == 0 else f"OUT{i}"), per_slot, n["ref"], n["s"], drains[i])
                for i in range(len(ratios))}
        self.ratios = ratios
        self.pattern = pattern
        self.row = FingerRow(device_type, parameters.on_grid(w, "w"), parameters.on_grid(l, "l"),
                             [slot[letter] for letter in pattern], self.body, dummies)
        self.rows = [self.row]
        self.inner = inner
        self.drains = drains

    def pins(self):
        n = self.nets
        return ([Pin(n["ref"], "inout")] + [Pin(net, "inout") for net in self.drains[1:]]
                + [Pin(n["s"], "inout")] + self.ring_pins())

    def stack(self):
        n = self.nets
        return RowStack(self.rows, [self.drains + [n["s"]]], [[n["ref"], self.body]], self.body,
                        jumpers_left=[n["ref"]])

    def devices(self):
        order = ["REF"] + [f"OUT{index}" for index in range(1, len(self.ratios))]
        found = self.devices_of(self.rows)
        return sorted(found, key=lambda d: order.index(d.name) if d.name in order else len(order))
