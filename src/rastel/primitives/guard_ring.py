"""Tap rings that tie the body of everything they enclose."""

from .. import parameters, tech
from ..errors import ParameterError
from ..layout import Layout
from ..mos import FingerRow, RowStack, Slot
from ..schematic import Pin
from . import Primitive


# contacts of two sides stop this far short of a corner, to keep licon.2 and mcon.2
CORNER_CLEARANCE = 100


class GuardRing:
    """A tap ring of one kind around an inner box, tied on metal1 to its net.

    `ptap` is a p+ tap ring in the substrate; `ntap` an n+ tap ring in an n-well that also holds
    the inner box.
    """

    def __init__(self, kind, inner, net, width=tech.RING_WIDTH):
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

    @property
    def outer(self):
        x0, y0, x1, y1 = self.inner
        w = self.width
        return x0 - w, y0 - w, x1 + w, y1 + w

    def check_encloses(self, bbox, clearance=tech.RING_CLEARANCE):
        x0, y0, x1, y1 = self.inner
        need = (bbox[0] - clearance, bbox[1] - clearance, bbox[2] + clearance, bbox[3] + clearance)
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
        ix0, iy0, ix1, iy1 = self.inner
        ox0, oy0, ox1, oy1 = self.outer
        w = self.width
        add = layout.add

        if well:
            grow = tech.NWELL_ENCLOSE_TAP
            add(well, ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)

        # tap diffusion on four sides
        add(tap, ox0, oy0, ox1, iy0)
        add(tap, ox0, iy1, ox1, oy1)
        add(tap, ox0, iy0, ix0, iy1)
        add(tap, ix1, iy0, ox1, iy1)

        # contacts stay clear of the corners; li and metal1 run all round
        inset = (w - tech.LICON) // 2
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


class GuardedDevice(Primitive):
    """One transistor of a few fingers with a dummy at each end, inside a tap ring."""

    kinds = {"nets": parameters.nets(("d", "g", "s"))}

    def __init__(self, name, kind, device_type="nfet_01v8_lvt", w=1.0, l=0.35, fingers=2,
                 dummies=1, nets=None, inner=None):
        super().__init__(name)
        device = tech.DEVICES.get(device_type)
        self.body = "VSS" if kind == "ptap" else "VDD"
        self.ring_kind = kind
        if kind not in tech.RING_KINDS:
            raise ParameterError(f"ring kind {kind!r} is not one of {', '.join(sorted(tech.RING_KINDS))}")
        if device is not None and (device.polarity == "n") != (kind == "ptap"):
            raise ParameterError(f"ring kind {kind} cannot tie the body of {device_type}")
        nets = {"d": "D", "g": "G", "s": "S", **(nets or {})}
        self.nets = nets
        self.row = FingerRow(device_type, tech.on_grid(w, "w"), tech.on_grid(l, "l"),
                             [Slot("M", fingers, nets["g"], nets["s"], nets["d"])],
                             dummy_gate=self.body, dummies=dummies)
        self.inner = inner

    def pins(self):
        return [Pin(self.nets["d"], "inout"), Pin(self.nets["g"], "in"),
                Pin(self.nets["s"], "inout"), Pin(self.body, "inout")]

    def stack(self):
        nets = self.nets
        sd = [n for n in (nets["d"], nets["s"]) if n in self.row.columns]
        return RowStack([self.row], [sd], [[nets["g"], self.body]], self.body)

    def devices(self):
        return self.devices_of([self.row])
