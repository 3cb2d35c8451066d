"""A double-tail comparator of signed-off primitives, a candidate of the comparator's topology study.

The first stage is an NMOS input pair on an NMOS tail switched by CLK. Its drains DIP (the INP
device's drain) and DIN are precharged to VDD by PMOS switches while CLK is low. The second
stage is a cross-coupled latch whose PMOS pair is fed from a PMOS tail switched by CLKB, which a
clock inverter makes from CLK. NMOS hold switches driven by DIP and DIN hold OUTP and OUTN low
in reset and release them as the first stage discharges.

The outputs have the opposite sense to the StrongARM core of gated_comparator. Both are low
while CLK is low, and one rises at the decision: OUTP rises when INP is above INN, because DIP
falls first and releases OUTP, otherwise OUTN rises.

With CLK stopped low, the PMOS tail and the two end dummies of the PMOS latch pair are off with
the supply across them, because the hold switches keep TAILP near ground through the latch. Their
lengths set the standby current, so both need more than the least length.
"""

from dataclasses import dataclass, fields
from pathlib import Path

from .. import schematic
from ..errors import ParameterError
from ..primitives.device_array import DeviceArray
from ..primitives.diff_pair import DiffPair
from ..primitives.latch_pair import LatchPair
from ..schematic import Instance
from .gated_comparator import PINS, Size

NAME = "gated_comparator"
NOTE = "generated from src/rastel/blocks/double_tail.py for the topology study; edits here are overwritten"
ROLES = ("tail_switch", "diff_pair_n", "precharge_switches", "hold_switches", "latch_pair_n", "latch_pair_p",
         "tail_switch_p", "clock_inverter_n", "clock_inverter_p")
# the wiring allowance's net for each net of this core that has a counterpart in the StrongARM's
COUNTERPARTS = {"DIP": "P", "DIN": "Q", "OUTP": "OUTP", "OUTN": "OUTN", "CLK": "CLK", "CLKB": "CLKB",
                "TAIL": "TAIL", "TAILP": "TAIL"}


@dataclass(frozen=True)
class Sizes:
    """W per finger and L in um, and fingers (per side for the pairs), of each sub-cell."""

    tail: Size
    pair: Size
    precharge: Size
    hold: Size
    latch_n: Size
    latch_p: Size
    tail_p: Size
    inverter_n: Size
    inverter_p: Size

    def __post_init__(self):
        for field in fields(self):
            size = getattr(self, field.name)
            if not isinstance(size, Size):
                raise ParameterError(f"{field.name} {size!r} is not a Size")
            for label, value in (("w", size.w), ("l", size.l)):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                    raise ParameterError(f"{field.name} {label} {value!r} is not a positive number of um")
            if isinstance(size.fingers, bool) or not isinstance(size.fingers, int) or size.fingers < 1:
                raise ParameterError(f"{field.name} fingers {size.fingers!r} is not a whole count of 1 or more")
        # an odd count ends the row on TAILP, and its end dummy would then hold the supply in standby
        if self.tail_p.fingers % 2:
            raise ParameterError(f"tail_p fingers {self.tail_p.fingers} is odd, so that a dummy of the "
                                 f"PMOS tail would stand across the supply with the clock low")


def _switches(name, device_type, size, drains, gates, source):
    """Two like switches from source to each of two drains, which meet drain to drain when odd."""
    odd = size.fingers % 2 == 1
    return DeviceArray(name, device_type, w=size.w, l=size.l, devices=[
        {"name": "A", "fingers": size.fingers, "d": drains[0], "g": gates[0], "s": source},
        {"name": "B", "fingers": size.fingers, "d": drains[1], "g": gates[1], "s": source, "flip": odd}])


def _single(name, device_type, size, source):
    return DeviceArray(name, device_type, w=size.w, l=size.l, devices=[
        {"name": "T", "fingers": size.fingers, "d": "D", "g": "G", "s": source}])


def subcells(sizes: Sizes, prefix=""):
    """The sub-cells as primitive objects, by role; prefix names them apart for a study."""
    shared = {"sa": "S", "sb": "S"}
    cells = {
        "tail_switch": _single(prefix + "tail_switch", "nfet_01v8_lvt", sizes.tail, "VSS"),
        "diff_pair_n": DiffPair(prefix + "diff_pair_n", "nfet_01v8_lvt", w=sizes.pair.w, l=sizes.pair.l,
                                fingers=sizes.pair.fingers, rows=2, pattern="ABBA"),
        "precharge_switches": _switches(prefix + "precharge_switches", "pfet_01v8_lvt", sizes.precharge,
                                        ("DIP", "DIN"), ("CLK", "CLK"), "VDD"),
        "hold_switches": _switches(prefix + "hold_switches", "nfet_01v8_lvt", sizes.hold,
                                   ("OUTP", "OUTN"), ("DIP", "DIN"), "VSS"),
        "latch_pair_n": LatchPair(prefix + "latch_pair_n", "nfet_01v8_lvt", w=sizes.latch_n.w, l=sizes.latch_n.l,
                                  fingers=sizes.latch_n.fingers, pattern="AB", nets=shared),
        "latch_pair_p": LatchPair(prefix + "latch_pair_p", "pfet_01v8_lvt", w=sizes.latch_p.w, l=sizes.latch_p.l,
                                  fingers=sizes.latch_p.fingers, pattern="AB", nets=shared),
        "tail_switch_p": _single(prefix + "tail_switch_p", "pfet_01v8_lvt", sizes.tail_p, "VDD"),
        "clock_inverter_n": _single(prefix + "clock_inverter_n", "nfet_01v8_lvt", sizes.inverter_n, "VSS"),
        "clock_inverter_p": _single(prefix + "clock_inverter_p", "pfet_01v8_lvt", sizes.inverter_p, "VDD"),
    }
    return cells


# the nets of each sub-cell's pins; the hold switch on OUTP is driven by DIP, the drain of the INP
# device, so that OUTP rises when INP is above INN
WIRING = {
    "tail_switch": ("xtail", {"D": "TAIL", "G": "CLK", "VSS": "VSS"}),
    "diff_pair_n": ("xpair", {"GA": "INP", "GB": "INN", "DA": "DIP", "DB": "DIN", "S": "TAIL", "VSS": "VSS"}),
    "precharge_switches": ("xpre", {"DIP": "DIP", "CLK": "CLK", "DIN": "DIN", "VDD": "VDD"}),
    "hold_switches": ("xhold", {"OUTP": "OUTP", "DIP": "DIP", "OUTN": "OUTN", "DIN": "DIN", "VSS": "VSS"}),
    "latch_pair_n": ("xlatn", {"DA": "OUTN", "DB": "OUTP", "S": "VSS", "VSS": "VSS"}),
    "latch_pair_p": ("xlatp", {"DA": "OUTN", "DB": "OUTP", "S": "TAILP", "VDD": "VDD"}),
    "tail_switch_p": ("xtailp", {"D": "TAILP", "G": "CLKB", "VDD": "VDD"}),
    "clock_inverter_n": ("xinvn", {"D": "CLKB", "G": "CLK", "VSS": "VSS"}),
    "clock_inverter_p": ("xinvp", {"D": "CLKB", "G": "CLK", "VDD": "VDD"}),
}


def instances(cells):
    if set(cells) != set(ROLES):
        raise ValueError(f"the double-tail core takes the roles {', '.join(ROLES)}, not {', '.join(cells)}")
    return [Instance(WIRING[role][0], cells[role].name, tuple(cells[role].pins()), WIRING[role][1])
            for role in ROLES]


def nets(cells):
    return {net for instance in instances(cells) for net in instance.nets.values()}


def wiring(cells, allowance):
    """Capacitors in fF by net, each net taking the allowance of its StrongARM counterpart."""
    present = nets(cells)
    return {net: allowance[counterpart] for net, counterpart in COUNTERPARTS.items() if net in present}


def write(cells, out: Path, name=NAME):
    """Write the sub-cells' and the block's symbols and schematics and netlist the block; returns the netlist.

    The netlist takes the simulation format, whose mult scales each device's mismatch by its fingers.
    """
    out = Path(out)
    directory = out / "xschem"
    for cell in cells.values():
        schematic.write_views(cell.name, cell.pins(), cell.devices(), directory)
    placed = instances(cells)
    (directory / f"{name}.sym").write_text(schematic.symbol_text(name, PINS, note=NOTE))
    (directory / f"{name}.sch").write_text(schematic.block_schematic_text(name, PINS, placed, NOTE))
    return schematic.netlist(name, directory, out / "netlist", lvs=False)
