"""Rectangles in integer nanometres, labels and ports, and the Magic Tcl writer."""

from dataclasses import dataclass, field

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


@dataclass
class Layout:
    name: str
    rects: list[Rect] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)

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
