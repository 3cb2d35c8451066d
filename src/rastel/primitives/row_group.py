"""Rows of several primitives of one polarity inside one shared guard ring."""

from dataclasses import replace

from .. import tech
from ..errors import ParameterError
from ..layout import Layout
from ..mos import JUMPER_PITCH
from ..parameters import name_list, net_maps, pair_list, side_map
from ..schematic import Pin
from . import Primitive

# between the outlines of two members' stacks; over the poly, diffusion, li, metal1 and metal2
# spacings, so that any two stacks may stand one above the other
MEMBER_GAP = 300
LATCH_UP_RULES = {"ptap": "LU.2", "ntap": "LU.3", "dnw": "LU.2.1"}


def member_list(value, name):
    """A list of two or more primitives, none of them a group."""
    if isinstance(value, (str, bytes, dict)) or not isinstance(value, (list, tuple)) or len(value) < 2:
        raise ParameterError(f"{name} must be a list of two or more primitives")
    for index, member in enumerate(value, start=1):
        if not isinstance(member, Primitive) or not hasattr(member, "stack"):
            raise ParameterError(f"{name} {index} {member!r} is not a rastel primitive")
        if isinstance(member, RowGroup):
            raise ParameterError(f"{name} {index} {member.name} is a group, which a group cannot hold")
    names = [member.name for member in value]
    for member_name in names:
        if names.count(member_name) > 1:
            raise ParameterError(f"{name} holds {member_name} twice")
    return list(value)


def deepest(low, high, inner_low, inner_high):
    """The largest distance from a point of [low, high] to the nearer end of [inner_low, inner_high]."""
    point = max(low, min((inner_low + inner_high) // 2, high))
    return min(point - inner_low, inner_high - point)


class GroupStack:
    """The members' stacks one above the other, centred on x = 0, with their shared nets joined.

    A net of more than one member is joined by a metal1 column beside the stacks on each side
    where every member's tracks of that net reach the edge; each member's track of that net
    nearest the others runs out to the column on metal2.
    """

    def __init__(self, members, turned, body, nets, exits=None, partners=()):
        self.exits = exits or {}
        self.partners = [tuple(pair) for pair in partners]
        self.members = members
        self.turned = set(turned)
        self.body = body
        self.nets = nets

    def draw(self, layout: Layout):
        placed = []  # (member, tracks, (x0, x1)), with the tracks moved into place
        cursor = None
        for member in self.members:
            scratch = Layout(member.name)
            tracks, (x0, x1) = member.stack().draw(scratch)
            own = self.nets.get(member.name, {})
            tracks = [replace(t, net=own.get(t.net, t.net)) for t in tracks]
            width = member.rows[0].width()
            dx = -(width // 2)
            if dx % tech.GRID:
                raise ParameterError(f"{member.name} is {width} nm wide, so its centre is off the {tech.GRID} nm grid")
            rects = scratch.rects
            if member.name in self.turned:
                rects = [rect.flipped_y() for rect in rects]
                tracks = [replace(t, y0=-t.y1, y1=-t.y0) for t in tracks]
            bottom = min(rect.y0 for rect in rects)
            top = max(rect.y1 for rect in rects)
            dy = 0 if cursor is None else cursor - bottom
            for rect in rects:
                layout.rects.append(rect.moved(dx, dy))
            moved = [replace(t, y0=t.y0 + dy, y1=t.y1 + dy, x0=t.x0 + dx, x1=t.x1 + dx) for t in tracks]
            placed.append((member, moved, (x0 + dx, x1 + dx)))
            cursor = top + dy + MEMBER_GAP
        self.placed = placed

        x_min = min(span[0] for _, _, span in placed)
        x_max = max(span[1] for _, _, span in placed)
        joins = self.joins()
        extra = tech.VIA1_EXTRA_ONE_SIDE
        columns = {"left": 0, "right": 0}
        edges = [x_min, x_max]
        # partners' columns run over the union of their spans, the shorter one with a dummy length
        chosen = {(net, side): self.chosen(net, side) for net, sides in joins.items() for side in sides}
        spans = {key: (min(t.y0 for t in tracks), max(t.y1 for t in tracks)) for key, tracks in chosen.items()}
        for a, b in self.partners:
            keys = [key for key in spans if key[0] in (a, b)]
            if keys:
                union = (min(spans[key][0] for key in keys), max(spans[key][1] for key in keys))
                for key in keys:
                    spans[key] = union
        for net, sides in joins.items():
            for side in sides:
                index = columns[side]
                columns[side] += 1
                if side == "left":
                    x1 = x_min - tech.M1_SPACE - index * JUMPER_PITCH
                    x0 = x1 - tech.VIA1
                else:
                    x0 = x_max + tech.M1_SPACE + index * JUMPER_PITCH
                    x1 = x0 + tech.VIA1
                for track in chosen[(net, side)]:
                    if side == "left":
                        layout.add("metal2", x0 - extra, track.y0, track.x0, track.y1)
                        track.x0 = x0 - extra
                    else:
                        layout.add("metal2", track.x1, track.y0, x1 + extra, track.y1)
                        track.x1 = x1 + extra
                    layout.add("via1", x0, track.y0, x1, track.y1)
                y0, y1 = spans[(net, side)]
                layout.add("metal1", x0, y0 - extra, x1, y1 + extra)
                edges = [min(edges[0], x0 - extra), max(edges[1], x1 + extra)]
        tracks = [track for _, member_tracks, _ in placed for track in member_tracks]
        return tracks, (edges[0], edges[1])

    def reaches(self, track, span, side):
        return track.x0 == span[0] if side == "left" else track.x1 == span[1]

    def joins(self):
        """The nets of more than one member, each with the sides on which it is joined."""
        found = {}
        for member, tracks, _ in self.placed:
            for net in dict.fromkeys(t.net for t in tracks):
                if net != self.body:
                    found.setdefault(net, []).append(member.name)
        joins = {}
        for net, names in found.items():
            if len(names) < 2:
                continue
            allowed = {"left": ("left",), "right": ("right",), "both": ("left", "right")}[self.exits.get(net, "both")]
            sides = [side for side in allowed
                     if all(any(t.net == net and self.reaches(t, span, side) for t in tracks)
                            for member, tracks, span in self.placed if member.name in names)]
            if not sides:
                raise ParameterError(f"net {net} of members {', '.join(names)} leaves no side of all of them")
            joins[net] = sides
        return joins

    def chosen(self, net, side):
        """Each member's track of the net that reaches the side, the one nearest the other members."""
        holders = [(member, tracks, span) for member, tracks, span in self.placed if any(t.net == net for t in tracks)]
        centres = {member.name: sum((t.y0 + t.y1) // 2 for t in tracks) // len(tracks)
                   for member, tracks, _ in holders}
        chosen = []
        for member, tracks, span in holders:
            others = [centre for name, centre in centres.items() if name != member.name]
            target = sum(others) // len(others)
            reaching = [t for t in tracks if t.net == net and self.reaches(t, span, side)]
            chosen.append(min(reaching, key=lambda t: abs((t.y0 + t.y1) // 2 - target)))
        return chosen


class RowGroup(Primitive):
    """Primitives of one polarity, each drawn without its own ring, stacked inside one guard ring.

    Members stand from the bottom up in the order given, each centred on one vertical axis; a
    member named in `turned` stands with its gates down. Nets of the same name in several members
    are one net of the group.
    """

    kinds = {"members": member_list, "turned": name_list, "nets": net_maps, "exits": side_map,
             "partners": pair_list}

    def __init__(self, name, members, nets=None, ring=None, turned=None, exits=None, partners=None, inner=None):
        super().__init__(name)
        device_types = {member.rows[0].device_type for member in members}
        polarities = {tech.DEVICES[device_type].polarity for device_type in device_types}
        if len(polarities) > 1:
            raise ParameterError(f"members of one group must be of one polarity, not {', '.join(sorted(device_types))}")
        self.take_ring(ring, members[0].rows[0].device_type)
        for member in members:
            if member.body != self.body:
                raise ParameterError(
                    f"member {member.name} has its body on {member.body}, which a {self.ring_kind} ring does not tie")
        self.nets = nets
        names = {member.name for member in members}
        unknown = [item for item in list(turned) + list(nets) if item not in names]
        if unknown:
            raise ParameterError(f"{unknown[0]} is named in turned or nets but is no member")
        for member in members:
            own = {pin.name for pin in member.pins()}
            for pin, net in nets.get(member.name, {}).items():
                if pin not in own:
                    raise ParameterError(f"nets: member {member.name} has no pin {pin}")
                if pin in (member.body, member.well_net) and pin != net:
                    raise ParameterError(f"nets: pin {pin} of member {member.name} is a ring net and stays one")
            # the group joins one track of each member to a shared net, so two pins of one member
            # on one signal net would stay apart in the layout
            seen = {}
            for pin in member.pins():
                net = self.net(member, pin.name)
                if net in (self.body, self.well_net):
                    continue
                if net in seen:
                    raise ParameterError(
                        f"nets: member {member.name} has pins {seen[net]} and {pin.name} on one net {net}")
                seen[net] = pin.name
        known = {self.net(member, pin.name) for member in members for pin in member.pins()}
        for net in exits:
            if net not in known:
                raise ParameterError(f"exits: {net} is no net of any member")
        self.exits = exits
        self.partners = partners
        self.members = members
        self.turned = turned
        self.rows = [row for member in members for row in member.rows]
        self.inner = inner

    def stack(self):
        return GroupStack(self.members, self.turned, self.body, self.nets, self.exits, self.partners)

    def layout(self):
        """The group in its ring, refused where a diffusion lies beyond the reach of the ring's taps."""
        layout = super().layout()
        half = tech.LICON // 2
        x0, y0, x1, y1 = layout.bbox([tech.RING_KINDS[self.ring_kind][1]])
        x0, y0, x1, y1 = x0 + half, y0 + half, x1 - half, y1 - half
        diffusion = {kind.diff for kind in tech.DEVICES.values()}
        for rect in layout.rects:
            if rect.layer not in diffusion:
                continue
            distance = min(deepest(rect.x0, rect.x1, x0, x1), deepest(rect.y0, rect.y1, y0, y1))
            if distance > tech.TAP_REACH:
                raise ParameterError(
                    f"diffusion at ({rect.x0 / 1000:g}, {rect.y0 / 1000:g}) um lies {distance / 1000:g} um from "
                    f"the ring's taps, over the {tech.TAP_REACH / 1000:g} um of {LATCH_UP_RULES[self.ring_kind]}; "
                    "the group is too large for one ring")
        return layout

    def net(self, member, pin):
        return self.nets.get(member.name, {}).get(pin, pin)

    def pins(self):
        directions = {}
        for member in self.members:
            for pin in member.pins():
                net = self.net(member, pin.name)
                if net in (self.body, self.well_net):
                    continue
                directions.setdefault(net, []).append(pin.direction)
        pins = [Pin(net, "in" if all(d == "in" for d in found) else "inout") for net, found in directions.items()]
        return pins + self.ring_pins()

    def devices(self):
        """Every member's devices and dummies, each named after its member."""
        found = []
        for member in self.members:
            for device in member.devices():
                found.append(replace(device, name=f"{member.name}_{device.name}", d=self.net(member, device.d),
                                     g=self.net(member, device.g), s=self.net(member, device.s)))
        return found
