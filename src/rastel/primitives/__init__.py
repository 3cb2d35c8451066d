"""Primitives: each writes its layout, symbol and schematic from one set of parameters."""

from .. import tech
from ..errors import ParameterError
from ..layout import Layout
from ..mos import merge_devices


class Primitive:
    """A cell drawn inside its own guard ring; subclasses give the rows, pins and ring."""

    ring_kind = "ptap"
    body = "VSS"
    inner = None  # ring inner box in um, or None to fit the devices

    def __init__(self, name):
        if not name or not name.replace("_", "").isalnum():
            raise ParameterError(f"cell name {name!r} must be letters, digits and underscores")
        self.name = name

    def take_polarity(self, device_type):
        """A PMOS sits in an n-well tied to VDD by an ntap ring; an NMOS in a ptap ring on VSS."""
        kind = tech.DEVICES.get(device_type)
        if kind is not None and kind.polarity == "p":
            self.ring_kind, self.body = "ntap", "VDD"

    def stack(self):
        raise NotImplementedError

    def pins(self):
        raise NotImplementedError

    def devices(self):
        raise NotImplementedError

    def devices_of(self, rows):
        found, dummies = [], []
        for row in rows:
            devices, groups = row.devices(self.body)
            found += devices
            dummies.append(groups)
        first = rows[0]
        return merge_devices(found, dummies, first.device_type, first.w, first.l, self.body)

    def layout(self) -> Layout:
        from .guard_ring import GuardRing

        layout = Layout(self.name)
        tracks, (x_min, _) = self.stack().draw(layout)
        bbox = layout.bbox()
        clearance = tech.RING_CLEARANCE
        if self.inner is None:
            inner = (bbox[0] - clearance, bbox[1] - clearance, bbox[2] + clearance, bbox[3] + clearance)
        else:
            inner = tuple(tech.on_grid(v, "ring inner box") for v in self.inner)
        ring = GuardRing(self.ring_kind, inner, self.body)
        ring.check_encloses(bbox, clearance)
        ring.draw(layout)
        for track in tracks:
            if track.net == self.body:
                ring.connect(layout, track)

        for pin in self.pins():
            if pin.name == self.body:
                x0, y0, x1, y1 = ring.port_rect()
                layout.add_port(pin.name, "metal1", x0, y0, x1, y1, pin.direction,
                                "ground" if self.body == "VSS" else "power")
                continue
            own = [t for t in tracks if t.net == pin.name]
            if not own:
                raise ParameterError(f"pin {pin.name} of {self.name} has no track")
            track = own[0]
            layout.add_port(pin.name, "metal2", x_min, track.y0, x_min + tech.VIA1, track.y1, pin.direction)
        return layout
