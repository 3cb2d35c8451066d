"""Primitives: each writes its layout, symbol and schematic from one set of parameters."""

from .. import parameters, tech
from ..errors import ParameterError
from ..layout import Layout
from ..mos import merge_devices
from ..schematic import Pin

# kinds of the parameters that several primitives share
COMMON_KINDS = {
    "name": parameters.cell_name,
    "device_type": parameters.text,
    "w": parameters.number,
    "l": parameters.number,
    "fingers": parameters.count,
    "rows": parameters.count,
    "dummies": parameters.count,
    "pattern": parameters.text,
    "kind": parameters.text,
    "inner": parameters.box,
    "well": parameters.box,
    "ring": parameters.optional_text,
}


RING_BODY = {"ptap": "VSS", "ntap": "VDD", "dnw": "VPW"}
DNW_NET = "VDNW"


class Primitive:
    """A cell drawn inside its own guard ring; subclasses give the rows, pins and ring.

    Every argument of a subclass's constructor is checked by the kind that `kinds` (or
    COMMON_KINDS) gives it before the constructor's body runs, so a new primitive inherits the
    type checks by naming its parameters.
    """

    ring_kind = "ptap"
    body = "VSS"
    well_net = None  # the deep n-well's net of a dnw ring
    inner = None  # ring inner box in um, or None to fit the devices
    well = None  # deep n-well box in um of a dnw ring, or None to fit the rings
    kinds = {}

    def __init_subclass__(cls, **keywords):
        super().__init_subclass__(**keywords)
        init = cls.__dict__.get("__init__")
        if init is not None:
            cls.__init__ = parameters.checked(init, {**COMMON_KINDS, **cls.kinds}, cls.__name__)

    def __init__(self, name):
        self.name = parameters.cell_name(name, "cell name")

    def take_ring(self, kind, device_type):
        """Choose the ring and the body nets; with no kind, the device's polarity chooses.

        A PMOS sits in an n-well tied to VDD by an ntap ring, an NMOS in a ptap ring on VSS or,
        in a dnw ring, on the isolated p-well VPW inside the deep n-well VDNW.
        """
        device = tech.DEVICES.get(device_type)
        polarity = device.polarity if device is not None else "n"
        if kind is None:
            kind = "ntap" if polarity == "p" else "ptap"
        if kind not in tech.RING_KINDS:
            raise ParameterError(f"ring kind {kind!r} is not one of {', '.join(sorted(tech.RING_KINDS))}")
        if (polarity == "p") != (kind == "ntap"):
            raise ParameterError(f"ring kind {kind} cannot tie the body of {device_type}")
        self.ring_kind = kind
        self.body = RING_BODY[kind]
        self.well_net = DNW_NET if kind == "dnw" else None

    def take_polarity(self, device_type):
        self.take_ring(None, device_type)

    def ring_pins(self):
        pins = [Pin(self.body, "inout")]
        if self.well_net:
            pins.append(Pin(self.well_net, "inout"))
        return pins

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
            inner = tuple(parameters.on_grid(v, "ring inner box") for v in self.inner)
        well = None if self.well is None else tuple(parameters.on_grid(v, "well") for v in self.well)
        ring = GuardRing(self.ring_kind, inner, self.body, well_net=self.well_net, well=well)
        ring.check_encloses(bbox, clearance)
        ring.draw(layout)
        for track in tracks:
            if track.net == self.body:
                ring.connect(layout, track)

        for pin in self.pins():
            if pin.name == self.body:
                x0, y0, x1, y1 = ring.port_rect()
                layout.add_port(pin.name, "metal1", x0, y0, x1, y1, pin.direction,
                                "power" if self.body == "VDD" else "ground")
                continue
            if pin.name == self.well_net:
                layout.add_port(pin.name, "metal1", *ring.well_port_rect(), pin.direction, "power")
                continue
            own = [t for t in tracks if t.net == pin.name]
            if not own:
                raise ParameterError(f"pin {pin.name} of {self.name} has no track")
            # on the end where the track leaves the stack, the left end when it leaves on both
            track = own[0]
            x0 = track.x0 if track.x0 == x_min else track.x1 - tech.VIA1
            layout.add_port(pin.name, "metal2", x0, track.y0, x0 + tech.VIA1, track.y1, pin.direction)
        return layout
