"""Rectangles in integer nanometres, labels and ports, and the Magic Tcl writer."""

from dataclasses import dataclass, field

from . import tech
from .tech import GRID


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID:
                raise ValueError(f"rectangle on {self.layer} is off the {GRID} nm grid: {self}")

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def flipped_y(self) -> "Rect":
        return Rect(self.layer, self.x0, -self.y1, self.x1, -self.y0)


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    rect: Rect
    direction: str = "inout"
    use: str = "signal"


# Magic's names of the eight orientations of a placed cell
ORIENTATIONS = ("0", "90", "180", "270", "h", "v", "90h", "90v")


@dataclass(frozen=True)
class Instance:
    """A cell placed with getcell: its own origin lands on (x, y) of the parent after the turn."""

    cell: str
    name: str
    x: int
    y: int
    orientation: str = "0"

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise ValueError(f"orientation {self.orientation!r} of {self.name} is not one of {', '.join(ORIENTATIONS)}")
        if self.x % GRID or self.y % GRID:
            raise ValueError(f"instance {self.name} is placed off the {GRID} nm grid at ({self.x}, {self.y})")


@dataclass
class Layout:
    name: str
    rects: list[Rect] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def place(self, cell: str, name: str, x: int, y: int, orientation: str = "0") -> Instance:
        if any(instance.name == name for instance in self.instances):
            raise ValueError(f"instance name {name} is used twice in {self.name}")
        instance = Instance(cell, name, x, y, orientation)
        self.instances.append(instance)
        return instance

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        rect = Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.rects.append(rect)
        return rect

    def extend(self, rects):
        self.rects.extend(rects)

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r.layer in layers]
        if not chosen:
            return None
        return (
            min(r.x0 for r in chosen),
            min(r.y0 for r in chosen),
            max(r.x1 for r in chosen),
            max(r.y1 for r in chosen),
        )

    def add_port(self, name, layer, x0, y0, x1, y1, direction="inout", use="signal"):
        self.ports.append(Port(name, layer, Rect(layer, x0, y0, x1, y1), direction, use))

    def to_tcl(self, mag_dir="build/mag", gds_dir="build/gds") -> str:
        return magic_tcl(self, mag_dir, gds_dir)


METALS = ("metal1", "metal2", "metal3")
CUTS = {"metal1": ("via1", tech.VIA1), "metal2": ("via2", tech.VIA2)}  # the cut above each metal
# each cut's enclosure by the metal below and above: (one side, every side)
ENCLOSURES = {
    ("via1", "metal1"): (tech.VIA1_M1_ONE_SIDE, 0),
    ("via1", "metal2"): (tech.VIA1_M2_ONE_SIDE, 0),
    ("via2", "metal2"): (tech.VIA2_M2_ONE_SIDE, 0),
    ("via2", "metal3"): (0, tech.VIA2_M3_ENCLOSE),
}
MIN_AREAS = {"metal1": tech.M1_MIN_AREA, "metal2": tech.M2_MIN_AREA, "metal3": tech.M3_MIN_AREA}


def via_stack(layout: Layout, bottom: str, top: str, x: int, y: int, along: str = "x") -> list[Rect]:
    """Cuts and metal pads from one of metal1, metal2, metal3 to another, centred on (x, y).

    Each pad meets its cuts' enclosures, with the one-side enclosure and any growth to the least
    area taken along the given axis, the way the wire that meets the stack runs.
    """
    for layer in (bottom, top):
        if layer not in METALS:
            raise ValueError(f"via stack layer {layer!r} is not one of {', '.join(METALS)}")
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    if low == high:
        raise ValueError(f"a via stack needs two different metals, not {bottom} and {top}")
    if along not in ("x", "y"):
        raise ValueError(f"via stack axis {along!r} is not x or y")
    if x % GRID or y % GRID:
        raise ValueError(f"via stack centre ({x}, {y}) is off the {GRID} nm grid")

    cuts = [CUTS[METALS[level]] for level in range(low, high)]
    drawn = []

    def centred(layer, length, across):
        wide, tall = (length, across) if along == "x" else (across, length)
        drawn.append(layout.add(layer, x - wide // 2, y - tall // 2, x + wide // 2, y + tall // 2))

    for level in range(low, high + 1):
        metal = METALS[level]
        length = across = 0
        for cut, size in cuts:
            if (cut, metal) in ENCLOSURES:
                one_side, every_side = ENCLOSURES[(cut, metal)]
                length = max(length, size + 2 * (one_side + every_side))
                across = max(across, size + 2 * every_side)
        # grow the length to the least area, in steps that keep both halves on the grid
        step = 2 * GRID
        length = max(length, -(-MIN_AREAS[metal] // (across * step)) * step)
        centred(metal, length, across)
    for cut, size in cuts:
        centred(cut, size, size)
    return drawn


PAINT_ORDER = [
    "nwell", "dnwell",
    "ndiff", "pdiff", "mvndiff", "psubdiff", "nsubdiff",
    "poly",
    "nfetlvt", "pfetlvt", "nnfet",
    "ndiffc", "pdiffc", "mvndiffc", "psubdiffcont", "nsubdiffcont", "polycont",
    "locali", "viali", "metal1", "via1", "metal2", "via2", "metal3",
]

PORT_DIRECTIONS = {"in": "input", "out": "output", "inout": "bidirectional"}


def _um(value: int) -> str:
    return f"{value / 1000:.3f}um"


def _box(rect: Rect) -> str:
    return f"box {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}"


def magic_tcl(layout: Layout, mag_dir: str, gds_dir: str) -> str:
    """Magic commands that paint the layout, number its ports and write .mag and .gds."""
    order = {layer: index for index, layer in enumerate(PAINT_ORDER)}
    unknown = sorted({r.layer for r in layout.rects} - set(order))
    if unknown:
        raise ValueError(f"layers unknown to the Magic writer: {', '.join(unknown)}")

    lines = [
        f"# written by rastel for cell {layout.name}",
        "drc off",
        "snap internal",
        f"cellname rename (UNNAMED) {layout.name}",
    ]
    # sub-cells are read from inside the folder, so that the saved cell names no path for them
    if layout.instances:
        lines += ["set top [pwd]", f"cd {mag_dir}"]
    for instance in layout.instances:
        lines += [
            "box 0 0 0 0",
            f"getcell {instance.cell} {instance.orientation} child 0 0 parent {_um(instance.x)} {_um(instance.y)}",
            f"identify {instance.name}",
        ]
    if layout.instances:
        lines.append("cd $top")
    for rect in sorted(layout.rects, key=lambda r: (order[r.layer], r.x0, r.y0, r.x1, r.y1)):
        lines.append(f"{_box(rect)}; paint {rect.layer}")

    for index, port in enumerate(layout.ports, start=1):
        lines.append(_box(port.rect))
        lines.append(f"label {port.name} c {port.layer}")
        lines.append(f"port make {index}")
        lines.append(f"port {port.name} class {PORT_DIRECTIONS[port.direction]}")
        lines.append(f"port {port.name} use {port.use}")

    lines += [
        "box 0 0 0 0",
        "select top cell",
        f"file mkdir {mag_dir} {gds_dir}",
        "set top [pwd]",
        # save from inside the folder, because a path given to save becomes the cell's name
        f"cd {mag_dir}",
        f"save {layout.name}",
        "cd $top",
        f"gds write {gds_dir}/{layout.name}.gds",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"
