"""SKY130 rule values used by the drawing code, in nanometres on the 5 nm grid."""

from dataclasses import dataclass

GRID = 5

# poly
POLY_WIDTH = 150
POLY_SPACE = 210
POLY_ENDCAP = 130  # poly past diffusion at a gate end

# diffusion and contacts
DIFF_PAST_GATE = 250
LICON = 170
LICON_TO_GATE = 55
DIFF_ENCLOSE_LICON = 40
DIFF_ENCLOSE_LICON_ONE_SIDE = 60
POLY_ENCLOSE_LICON = 50
POLY_ENCLOSE_LICON_ONE_SIDE = 80
POLY_LICON_TO_DIFF = 190
TAP_ENCLOSE_LICON = 60

# local interconnect
LI_WIDTH = 170
LI_SPACE = 170
LI_ENCLOSE_LICON_ONE_SIDE = 80
LI_MIN_AREA = 56100  # nm2

# mcon and metal1
MCON = 170
M1_WIDTH = 140
M1_SPACE = 140
M1_ENCLOSE_MCON = 30
M1_ENCLOSE_MCON_ONE_SIDE = 60
M1_MIN_AREA = 83000  # nm2

# via1 as Magic draws it: the 150 nm cut with its 55 nm border of metal1 and metal2
VIA1 = 260
VIA1_EXTRA_ONE_SIDE = 30  # to reach 85 nm of enclosure on one side
M2_WIDTH = 140
M2_SPACE = 140

# via stacks between metal1, metal2 and metal3, from the VIA1, METAL2, VIA2 and METAL3 rules of the
# kit's Magic technology file ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech); a one-side value
# is Magic's directional surround, met on both ends of one axis
VIA1_M1_ONE_SIDE = 30  # via.5a - via.4a
VIA1_M2_ONE_SIDE = 30  # met2.5 - met2.4
M2_MIN_AREA = 67600  # nm2, met2.6
VIA2 = 280  # via2.1a + 2 * via2.4, the 200 nm cut with its metal2 border
VIA2_M2_ONE_SIDE = 45  # via2.4a - via2.4
VIA2_M3_ENCLOSE = 25  # met3.4, on every side
M3_WIDTH = 300  # met3.1
M3_SPACE = 300  # met3.2
M3_MIN_AREA = 240000  # nm2, met3.6

# wells and taps
NWELL_ENCLOSE_DIFF = 180
NWELL_ENCLOSE_TAP = 180
# the latch-up rules (LU.2, LU.3) measure from the centre of a tap contact; Magic passes a diffusion at
# exactly this distance and fails one 5 nm farther
TAP_REACH = 15000
RING_CLEARANCE = 400  # from the devices' bounding box to the ring, wider than any rule

# deep n-well
DNW_WIDTH = 3000
NWELL_OVER_DNW_INSIDE = 1030  # n-well ring over the deep n-well's edge, inside and outside
NWELL_OVER_DNW_OUTSIDE = 400
PTAP_TO_NWELL = 130
DNW_GAP = 500  # undrawn p region between the inner p-tap ring and the n-well ring


@dataclass(frozen=True)
class DeviceKind:
    """A kit device that a signed-off cell may hold, with the Magic types that draw it."""

    name: str
    polarity: str  # "n" or "p"
    min_l: int
    min_w: int
    channel: str
    diff: str
    diff_contact: str
    thick_oxide: bool = False


DEVICES = {
    "nfet_01v8_lvt": DeviceKind("nfet_01v8_lvt", "n", 350, 420, "nfetlvt", "ndiff", "ndiffc"),
    "pfet_01v8_lvt": DeviceKind("pfet_01v8_lvt", "p", 350, 420, "pfetlvt", "pdiff", "pdiffc"),
    "nfet_03v3_nvt": DeviceKind(
        "nfet_03v3_nvt", "n", 500, 420, "nnfet", "mvndiff", "mvndiffc", thick_oxide=True
    ),
}

# ring taps by kind: tap diffusion, its contact, the well it needs
RING_KINDS = {
    "ptap": ("psubdiff", "psubdiffcont", None),
    "ntap": ("nsubdiff", "nsubdiffcont", "nwell"),
    "dnw": ("psubdiff", "psubdiffcont", "dnwell"),  # inner ring; the n-well ring around it is an ntap's
}

RING_WIDTH = LICON + 2 * TAP_ENCLOSE_LICON

# finger row columns: an end column over DIFF_PAST_GATE with room for the contact and its enclosure,
# and an inner column of one contact between two gates
END_COLUMN = 290
INNER_COLUMN = LICON + 2 * LICON_TO_GATE


def kit_file(*parts: str):
    """A set-up file of the sky130A kit under $PDK_ROOT; a missing root or file is an error."""
    import os
    from pathlib import Path

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's set-up files cannot be found")
    path = Path(root, "sky130A", "libs.tech", *parts)
    if not path.is_file():
        raise RuntimeError(f"no kit file {path}")
    return path


def snap(value_nm: float) -> int:
    """Round a length to the manufacturing grid."""
    return int(round(value_nm / GRID)) * GRID


def um(value: float) -> int:
    """Micrometres to grid-snapped nanometres."""
    return snap(value * 1000)
