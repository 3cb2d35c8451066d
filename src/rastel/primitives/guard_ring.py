"""Tap rings that tie the body of everything they enclose."""

from .. import parameters, tech
from ..errors import ParameterError
from ..layout import Layout
from ..mos import FingerRow, RowStack, Slot
from ..schematic import Pin
from . import Primitive


# contacts of two sides stop this far short of a corner, to keep licon.2 and mcon.2
CORNER_CLEARANCE = 100


def grown(box, by):
    x0, y0, x1, y1 = box
    return x0 - by, y0 - by, x1 + by, y1 + by


def _tap_ring(layout: Layout, tap, contact, inner, outer):
    """Tap diffusion between two boxes, with contacts clear of the corners and li and metal1 all round."""
    ix0, iy0, ix1, iy1 = inner
    ox0, oy0, ox1, oy1 = outer
    add = layout.add
    add(tap, ox0, oy0, ox1, iy0)
    add(tap, ox0, iy1, ox1, oy1)
    add(tap, ox0, iy0, ix0, iy1)
    add(tap, ix1, iy0, ox1, iy1)

    inset = (ix0 - ox0 - tech.LICON) // 2
    back = CORNER_CLEARANCE
    for layer in (contact, "viali"):
        add(layer, ix0 + back, oy0 + inset, ix1 - back, iy0 - inset)
        add(layer, ix0 + back, iy1 + inset, ix1 - back, oy1 - inset)
        add(layer, ox0 + inset, iy0 + back, ix0 - inset, iy1 - back)
        add(layer, ix1 + inset, iy0 + back, ox1 - inset, iy1 - back)
    add("locali", ox0 + inset, oy0 + inset, ox1 - inset, iy0 - inset)
    add("locali", ox0 + inset, iy1 + inset, ox1 - inset, oy1 - inset)
    add("locali", ox0 + inset, iy0 - inset, ix0 - inset, iy1 + inset)
    add("locali", ix1 + inset, iy0 - inset, ox1 - inset, iy1 + inset)
    add("metal1", ox0, oy0, ox1, iy0)
    add("metal1", ox0, iy1, ox1, oy1)
    add("metal1", ox0, iy0, ix0, iy1)
    add("metal1", ix1, iy0, ox1, iy1)


class GuardRing:
    """A tap ring of one kind around an inner box, tied on metal1 to its net.

    `ptap` is a p+ tap ring in the substrate; `ntap` an n+ tap ring in an n-well that also holds
    the inner box. `dnw` is a p+ tap ring on the p-well that a deep n-well isolates, inside an
    n-well ring over the deep n-well's edge, which an n+ tap ring ties to well_net. The gap between
    the p-tap ring and the n-well ring holds no diffusion or well.
    """

    def __init__(self, kind, inner, net, width=tech.RING_WIDTH, well_net=None, gap=tech.DNW_GAP, well=None):
        if kind not in tech.RING_KINDS:
            raise ParameterError(f"ring kind {kind!r} is not one of {', '.join(sorted(tech.RING_KINDS))}")
        if width < tech.RING_WIDTH:
            raise ParameterError(f"ring width {width / 1000:g} um is under the least {tech.RING_WIDTH / 1000:g} um")
        x0, y0, x1, y1 = inner
        if x1 <= x0 or y1 <= y0:
            raise ParameterError("ring inner box is empty")
        self.kind = kind
        self.inner = tuple(inner)
        self.net = net
        self.width = width
        if kind != "dnw":
            if well is not None:
                raise ParameterError(f"a deep n-well box is given for a {kind} ring, which has none")
            return
        if not well_net or well_net == net:
            raise ParameterError("a dnw ring needs a well net of its own")
        if gap < tech.PTAP_TO_NWELL:
            raise ParameterError(
                f"dnw gap {gap / 1000:g} um is under the least {tech.PTAP_TO_NWELL / 1000:g} um from p-tap to n-well"
            )
        self.well_net = well_net
        least = grown(self.outer, tech.PTAP_TO_NWELL + tech.NWELL_OVER_DNW_INSIDE)
        if well is None:
            well = grown(self.outer, gap + tech.NWELL_OVER_DNW_INSIDE)
        elif well[0] > least[0] or well[1] > least[1] or well[2] < least[2] or well[3] < least[3]:
            raise ParameterError(
                "deep n-well box ({}) is too small for its rings; it must hold at least ({})".format(
                    ", ".join(f"{v / 1000:g}" for v in well), ", ".join(f"{v / 1000:g}" for v in least)
                )
            )
        if min(well[2] - well[0], well[3] - well[1]) < tech.DNW_WIDTH:
            raise ParameterError(f"deep n-well is under the least width {tech.DNW_WIDTH / 1000:g} um")
        self.well = tuple(well)

    @property
    def outer(self):
        """Outer edge of the ring that ties the body of the inner box."""
        return grown(self.inner, self.width)

    @property
    def nwell_ring(self):
        """Inner and outer edges of a dnw ring's n-well ring."""
        return grown(self.well, -tech.NWELL_OVER_DNW_INSIDE), grown(self.well, tech.NWELL_OVER_DNW_OUTSIDE)

    @property
    def well_tap(self):
        """Inner and outer edges of a dnw ring's n-tap ring, centred in the n-well ring."""
        inside, outside = self.nwell_ring
        margin = tech.snap((inside[0] - outside[0] - tech.RING_WIDTH) / 2)
        return grown(inside, margin), grown(inside, margin + tech.RING_WIDTH)

    def check_encloses(self, bbox, clearance=tech.RING_CLEARANCE):
        x0, y0, x1, y1 = self.inner
        need = grown(bbox, clearance)
        if x0 > need[0] or y0 > need[1] or x1 < need[2] or y1 < need[3]:
            raise ParameterError(
                "ring inner box ({}) does not enclose its devices with {:g} um clearance; "
                "it must hold at least ({})".format(
                    ", ".join(f"{v / 1000:g}" for v in self.inner),
                    clearance / 1000,
                    ", ".join(f"{v / 1000:g}" for v in need),
                )
            )

    def draw(self, layout: Layout):
        tap, contact, well = tech.RING_KINDS[self.kind]
        if well == "nwell":
            layout.add(well, *grown(self.outer, tech.NWELL_ENCLOSE_TAP))
        _tap_ring(layout, tap, contact, self.inner, self.outer)
        if self.kind != "dnw":
            return

        layout.add("dnwell", *self.well)
        inside, outside = self.nwell_ring
        ix0, iy0, ix1, iy1 = inside
        ox0, oy0, ox1, oy1 = outside
        for rect in ((ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)):
            layout.add("nwell", *rect)
        ntap, ntap_contact, _ = tech.RING_KINDS["ntap"]
        _tap_ring(layout, ntap, ntap_contact, *self.well_tap)

    def connect(self, layout: Layout, track):
        """Carry a metal2 track of the ring's net out to both sides of the ring and drop vias."""
        ox0, _, ox1, _ = self.outer
        ix0, _, ix1, _ = self.inner
        extra = tech.VIA1_EXTRA_ONE_SIDE
        half = tech.VIA1 // 2
        left, right = (ox0 + ix0) // 2, (ix1 + ox1) // 2
        layout.add("metal2", left - half - extra, track.y0, right + half + extra, track.y1)
        for centre in (left, right):
            layout.add("via1", centre - half, track.y0, centre + half, track.y1)

    def port_rect(self):
        """A piece of the ring's lower side, where its net's port label sits."""
        x0 = self.inner[0]
        return x0, self.outer[1], x0 + tech.VIA1, self.inner[1]

    def well_port_rect(self):
        """A piece of a dnw ring's n-tap ring, on its lower side, for the well net's label."""
        inside, outside = self.well_tap
        return inside[0], outside[1], inside[0] + tech.VIA1, inside[1]


class GuardedDevice(Primitive):
    """One transistor of a few fingers with a dummy at each end, inside a tap ring."""

    kinds = {"nets": parameters.nets(("d", "g", "s"))}

    def __init__(self, name, kind, device_type="nfet_01v8_lvt", w=1.0, l=0.35, fingers=2,
                 dummies=1, nets=None, inner=None):
        super().__init__(name)
        self.take_ring(kind, device_type)
        nets = {"d": "D", "g": "G", "s": "S", **(nets or {})}
        self.nets = nets
        self.row = FingerRow(device_type, parameters.on_grid(w, "w"), parameters.on_grid(l, "l"),
                             [Slot("M", fingers, nets["g"], nets["s"], nets["d"])],
                             dummy_gate=self.body, dummies=dummies)
        self.rows = [self.row]
        self.inner = inner

    def pins(self):
        return [Pin(self.nets["d"], "inout"), Pin(self.nets["g"], "in"),
                Pin(self.nets["s"], "inout")] + self.ring_pins()

    def stack(self):
        nets = self.nets
        sd = [n for n in (nets["d"], nets["s"]) if n in self.row.columns]
        return RowStack([self.row], [sd], [[nets["g"], self.body]], self.body)

    def devices(self):
        return self.devices_of([self.row])
