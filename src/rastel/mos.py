"""The finger row: fingers on shared diffusion, their straps, dummies, and stacks of rows."""

from dataclasses import dataclass

from . import tech
from .errors import ParameterError
from .layout import Layout
from .parameters import check_row_length, count, row_length
from .schematic import Device

# vertical plan of a row, in its own coordinates with the gates pointing up
SD_CONTACT_Y0 = tech.DIFF_ENCLOSE_LICON_ONE_SIDE
LI_PAST_CONTACT = tech.LI_ENCLOSE_LICON_ONE_SIDE
GATE_LI_GAP = tech.LI_SPACE  # from the top of the diffusion contacts' li to the gate pad's li
END_COLUMN = tech.END_COLUMN
INNER_COLUMN = tech.INNER_COLUMN
STRIP = tech.VIA1  # as wide as a via, so that metal1 runs past the via along its whole edge
TRACK = tech.VIA1
TRACK_PITCH = tech.VIA1 + tech.M2_SPACE
JUMPER_PITCH = tech.VIA1 + tech.M1_SPACE
JUMPER_GAP = tech.M1_SPACE + 30  # from the outermost diffusion strip
LI_AREA_MARGIN = 10  # lifts the gate pad's li above the least area
GROUP_GAP = 300


@dataclass(frozen=True)
class Slot:
    """A run of fingers of one device, with its source at both ends when the count is even.

    A flipped slot starts with its drain instead, so that a one-finger device can share its
    source with the next slot.
    """

    device: str
    fingers: int
    gate: str
    source: str
    drain: str
    flipped: bool = False

    def nets(self):
        first, second = (self.drain, self.source) if self.flipped else (self.source, self.drain)
        return [first if k % 2 == 0 else second for k in range(self.fingers + 1)]


def _border_nets(slot):
    first, second = (slot.drain, slot.source) if slot.flipped else (slot.source, slot.drain)
    return first, (first if slot.fingers % 2 == 0 else second)


def check_device(device_type: str, w: int, l: int):
    kind = tech.DEVICES.get(device_type)
    if kind is None:
        raise ParameterError(
            f"device type {device_type!r} is not one of {', '.join(sorted(tech.DEVICES))}"
        )
    if w < kind.min_w:
        raise ParameterError(f"w {w / 1000:g} um is under the least width {kind.min_w / 1000:g} um of {device_type}")
    if l < kind.min_l:
        raise ParameterError(f"l {l / 1000:g} um is under the least length {kind.min_l / 1000:g} um of {device_type}")
    if w % tech.GRID or l % tech.GRID:
        raise ParameterError(f"w and l must lie on the {tech.GRID} nm grid")
    return kind


class FingerRow:
    """One row of fingers on a shared diffusion, with dummies at both ends.

    Adjacent slots share their border diffusion where its net is the same; elsewhere an off
    dummy finger separates them.
    """

    def __init__(self, device_type, w, l, slots, dummy_gate, dummies=1):
        self.kind = check_device(device_type, w, l)
        if count(dummies, "dummies") < 1:
            raise ParameterError(f"dummies {dummies} is under the least count 1 per end")
        if not slots:
            raise ParameterError("slots must hold at least one slot")
        for slot in slots:
            if count(slot.fingers, f"fingers of device {slot.device}") < 1:
                raise ParameterError(f"fingers {slot.fingers} of device {slot.device} is under 1")
        shared = [_border_nets(a)[1] == _border_nets(b)[0] for a, b in zip(slots, slots[1:])]
        check_row_length(row_length([s.fingers for s in slots], shared, dummies, l),
                         f"a row of {sum(s.fingers for s in slots)} fingers")
        self.device_type = device_type
        self.w, self.l = w, l
        self.slots = list(slots)
        self.dummy_gate = dummy_gate
        self.dummies = dummies
        self.columns, self.gates = self._sequence()

    def _sequence(self):
        columns: list[str] = []
        gates: list[tuple[str, str | None]] = []  # (gate net, device or None for a dummy)
        for slot in self.slots:
            nets = slot.nets()
            if columns and columns[-1] != nets[0]:
                gates.append((self.dummy_gate, None))
                columns.append(nets[0])
            elif not columns:
                columns.append(nets[0])
            for net in nets[1:]:
                gates.append((slot.gate, slot.device))
                columns.append(net)
        # the outer columns of the end dummies are tied to their gates, so that no dummy has both
        # terminals on a signal net; the extraction counted such a net's whole diffusion twice
        columns = [self.dummy_gate] * self.dummies + columns + [self.dummy_gate] * self.dummies
        gates = [(self.dummy_gate, None)] * self.dummies + gates + [(self.dummy_gate, None)] * self.dummies
        return columns, gates

    def tied(self):
        """Indices of the end columns that li joins to the end dummies' gates, and that have no strip."""
        last = len(self.columns)
        return set(range(self.dummies)) | set(range(last - self.dummies, last))

    def strapped_nets(self):
        tied = self.tied()
        return [net for index, net in enumerate(self.columns) if index not in tied]

    # geometry, x from the left end of the diffusion

    def column_spans(self):
        spans = []
        x = 0
        for index in range(len(self.columns)):
            width = END_COLUMN if index in (0, len(self.columns) - 1) else INNER_COLUMN
            spans.append((x, x + width))
            x += width + (self.l if index < len(self.gates) else 0)
        return spans

    def gate_spans(self):
        return [(x1, x1 + self.l) for (_, x1) in self.column_spans()[:-1]]

    def width(self):
        return self.column_spans()[-1][1]

    def column_centres(self):
        spans = self.column_spans()
        centres = []
        for index, (x0, x1) in enumerate(spans):
            if index == 0:
                centres.append(x1 - tech.LICON_TO_GATE - tech.LICON // 2)
            elif index == len(spans) - 1:
                centres.append(x0 + tech.LICON_TO_GATE + tech.LICON // 2)
            else:
                centres.append((x0 + x1) // 2)
        return centres

    def gate_pad_y(self):
        """Bottom and top of the gate contact, above the diffusion."""
        li_top = self.w - SD_CONTACT_Y0 + LI_PAST_CONTACT
        y0 = li_top + GATE_LI_GAP + LI_PAST_CONTACT
        return y0, y0 + tech.LICON

    def height_above(self):
        """Top of the gate pad's li, the highest shape of the row itself."""
        return self.gate_pad_y()[1] + LI_PAST_CONTACT + LI_AREA_MARGIN

    def draw(self, sd_reach, gate_reach):
        """Shapes with the gates pointing up; strip i runs down to -sd_reach[i], stub i up to gate_reach[i]."""
        kind = self.kind
        if kind.thick_oxide:
            raise ParameterError(
                f"device type {kind.name} needs the thick-oxide rules, which the drawing code does not hold yet"
            )
        w = self.w
        rects = []
        add = lambda layer, x0, y0, x1, y1: rects.append((layer, x0, y0, x1, y1))
        width = self.width()
        add(kind.diff, 0, 0, width, w)

        pad0, pad1 = self.gate_pad_y()
        for (gx0, gx1), reach in zip(self.gate_spans(), gate_reach):
            add("poly", gx0, -tech.POLY_ENDCAP, gx1, pad1 + tech.POLY_ENCLOSE_LICON_ONE_SIDE)
            add(kind.channel, gx0, 0, gx1, w)
            cx = (gx0 + gx1) // 2
            h = tech.LICON // 2
            add("polycont", cx - h, pad0, cx + h, pad1)
            add("locali", cx - h, pad0 - LI_PAST_CONTACT, cx + h, self.height_above())
            add("viali", cx - h, pad0, cx + h, pad1)
            s = STRIP // 2
            add("metal1", cx - s, pad0 - tech.M1_ENCLOSE_MCON_ONE_SIDE, cx + s, reach)

        tied = self.tied()
        for index, (cx, reach) in enumerate(zip(self.column_centres(), sd_reach)):
            h = tech.LICON // 2
            c0, c1 = SD_CONTACT_Y0, w - SD_CONTACT_Y0
            add(kind.diff_contact, cx - h, c0, cx + h, c1)
            if index in tied:
                add("locali", cx - h, c0 - LI_PAST_CONTACT, cx + h, pad1 + LI_PAST_CONTACT)
                continue
            add("locali", cx - h, c0 - LI_PAST_CONTACT, cx + h, c1 + LI_PAST_CONTACT)
            # one mcon at the end nearest the tracks; metal1 over the whole column would couple to
            # the neighbouring columns' strips along the diffusion
            add("viali", cx - h, c0, cx + h, c0 + tech.MCON)
            s = STRIP // 2
            add("metal1", cx - s, -reach, cx + s, c0 + tech.MCON + tech.M1_ENCLOSE_MCON_ONE_SIDE)

        # li bars at the gate pads' height from the tied columns to the end dummies' gates
        h = tech.LICON // 2
        centres = self.column_centres()
        gates = [(gx0 + gx1) // 2 for gx0, gx1 in self.gate_spans()]
        y0, y1 = pad0 - LI_PAST_CONTACT, pad1 + LI_PAST_CONTACT
        add("locali", centres[0] - h, y0, gates[self.dummies - 1] + h, y1)
        add("locali", gates[len(gates) - self.dummies] - h, y0, centres[-1] + h, y1)
        return rects

    def junction_shares(self):
        """For each gate, its share of the diffusion on its left and right: (area nm2, perimeter nm).

        A column between two gates is split evenly between them; an end column belongs to its one
        gate. The perimeter is the column's whole outline, as the kit's own estimate counts it.
        """
        spans = self.column_spans()
        shares = []
        for index in range(len(self.gates)):
            sides = []
            for column in (index, index + 1):
                x0, x1 = spans[column]
                gates = 1 if column in (0, len(spans) - 1) else 2
                sides.append((self.w * (x1 - x0) // gates, 2 * (self.w + x1 - x0) // gates))
            shares.append(sides)
        return shares

    def devices(self, body):
        """Schematic devices, one per device name, and the dummies grouped by their nets.

        Each carries its junctions as drawn. The dummy groups map (drain, gate, source) to their
        finger count and junctions.
        """
        shares = self.junction_shares()
        drains = {slot.device: slot.drain for slot in self.slots}
        fingers, junctions, dummies = {}, {}, {}
        for index, (gate, device) in enumerate(self.gates):
            left, right = self.columns[index], self.columns[index + 1]
            if device is None:
                key = (min(left, right), gate, max(left, right))
                count, total = dummies.get(key, (0, (0, 0, 0, 0)))
                drain_first = left == key[0]
            else:
                key = device
                count, total = fingers.get(key, 0), junctions.get(key, (0, 0, 0, 0))
                drain_first = left == drains[device]
            (left_area, left_edge), (right_area, right_edge) = shares[index]
            if drain_first:
                added = (left_area, right_area, left_edge, right_edge)
            else:
                added = (right_area, left_area, right_edge, left_edge)
            total = tuple(a + b for a, b in zip(total, added))
            if device is None:
                dummies[key] = (count + 1, total)
            else:
                fingers[key], junctions[key] = count + 1, total
        found = []
        for slot in self.slots:
            if any(d.name == slot.device for d in found):
                continue
            found.append(Device(slot.device, self.device_type, self.w, self.l, fingers[slot.device],
                                slot.drain, slot.gate, slot.source, body, junctions[slot.device]))
        return found, dummies


def merge_devices(devices, dummy_groups, device_type, w, l, body):
    """Devices of several rows: fingers of one device added, dummies named in net order."""
    merged: dict[str, Device] = {}
    for device in devices:
        if device.name in merged:
            old = merged[device.name]
            if (old.d, old.g, old.s) != (device.d, device.g, device.s):
                raise ParameterError(f"device {device.name} has different nets in two rows")
            junctions = None
            if old.junctions is not None and device.junctions is not None:
                junctions = tuple(a + b for a, b in zip(old.junctions, device.junctions))
            merged[device.name] = Device(old.name, old.model, old.w, old.l, old.m + device.m,
                                         old.d, old.g, old.s, old.b, junctions)
        else:
            merged[device.name] = device
    totals = {}
    for group in dummy_groups:
        for key, (count, junctions) in group.items():
            old_count, old_junctions = totals.get(key, (0, (0, 0, 0, 0)))
            totals[key] = (old_count + count, tuple(a + b for a, b in zip(old_junctions, junctions)))
    result = list(merged.values())
    for index, key in enumerate(sorted(totals), start=1):
        d, g, s = key
        count, junctions = totals[key]
        result.append(Device(f"DUMMY{index}", device_type, w, l, count, d, g, s, body, junctions))
    return result


@dataclass
class Track:
    net: str
    group: int
    y0: int
    y1: int
    x0: int = 0
    x1: int = 0


SIDES = {"left": ("left",), "right": ("right",), "both": ("left", "right")}


def line_nets(entry):
    """The nets of one entry of a track order: a net, a tuple of nets sharing one line from left to right, or None."""
    if entry is None:
        return ()
    return tuple(entry) if isinstance(entry, tuple) else (entry,)


class RowStack:
    """One row with its gates up, or two rows with their gates or their diffusions facing each other.

    Diffusion tracks lie beyond each row and gate tracks between the rows, each row with its own
    bands, all on metal2. A track runs from its first via to its last, and on to the stack's edge
    on each side that `exits` names for its net (both sides unless named). A net on more than one
    band is joined by a metal1 jumper beside the rows, except the tied net, which the guard ring
    joins. A strip or stub ends at its own track, except those of the nets in `common_reach`, which
    all reach the farthest track of any of those nets in their band.

    With `facing` "diffusion" the first row's gates point down and the second row's up, and both
    rows' diffusion tracks lie between them, each row's order from its row outwards; where both
    orders end on the same net, they share that last line, which both rows' strips reach.
    """

    def __init__(self, rows, sd_orders, gate_orders, tied, jumpers_left=(), jumpers_right=(), full_height=(),
                 exits=None, common_reach=(), facing="gates"):
        if len(rows) not in (1, 2):
            raise ParameterError(f"rows {len(rows)} is not 1 or 2")
        widths = {row.width() for row in rows}
        if len(widths) != 1:
            raise ParameterError("rows of a stack must be of one width")
        if len(sd_orders) != len(rows) or len(gate_orders) != len(rows):
            raise ParameterError("a stack needs one diffusion and one gate track order for each row")
        self.rows = rows
        self.sd_orders = [list(order) for order in sd_orders]
        self.gate_orders = [list(order) for order in gate_orders]
        self.tied = tied
        self.jumpers_left = list(jumpers_left)
        self.jumpers_right = list(jumpers_right)
        self.full_height = set(full_height)
        self.exits = dict(exits or {})
        self.common_reach = set(common_reach)
        if facing not in ("gates", "diffusion"):
            raise ParameterError(f"facing {facing!r} is not gates or diffusion")
        if facing == "diffusion" and len(rows) != 2:
            raise ParameterError("rows face with their diffusions only in a stack of two")
        self.facing = facing
        unknown = self.full_height - set(self.jumpers_left) - set(self.jumpers_right)
        if unknown:
            raise ParameterError(f"full-height nets {sorted(unknown)} have no jumper")
        for net, sides in self.exits.items():
            if sides not in SIDES:
                raise ParameterError(f"exit {sides!r} of net {net} is not one of {', '.join(SIDES)}")
        for index, row in enumerate(rows):
            missing = set(row.strapped_nets()) - set(self._nets(self.sd_orders[index]))
            if missing:
                raise ParameterError(f"diffusion nets {sorted(missing)} of row {index} have no track")
            missing = {g for g, _ in row.gates} - set(self._nets(self.gate_orders[index]))
            if missing:
                raise ParameterError(f"gate nets {sorted(missing)} of row {index} have no track")

    @staticmethod
    def _nets(order):
        return [net for entry in order for net in line_nets(entry)]

    def sides(self, net):
        if net == self.tied:
            return SIDES["both"]
        return SIDES[self.exits.get(net, "both")]

    def draw(self, layout: Layout):
        """Paint the stack with the first row's diffusion starting at y = 0; return the tracks.

        Bands are numbered upwards: with the gates facing, 0 diffusion and 1 gates of the first row,
        then 2 gates and 3 diffusion of the second, mirrored row. An order's None leaves its pitch empty.
        """
        tracks: list[Track] = []

        def band(order, group, start, upward):
            for index, entry in enumerate(order):
                if upward:
                    y0 = start + index * TRACK_PITCH
                else:
                    y0 = start - TRACK - index * TRACK_PITCH
                for net in line_nets(entry):
                    tracks.append(Track(net, group, y0, y0 + TRACK))

        def reach(group, net, upward):
            nets = self.common_reach if net in self.common_reach else {net}
            own = [t for t in tracks if t.group == group and t.net in nets]
            return max(t.y1 for t in own) if upward else min(t.y0 for t in own)

        if self.facing == "diffusion":
            placements = self._draw_facing_diffusions(layout, tracks, band, reach)
        else:
            placements = self._draw_facing_gates(layout, tracks, band, reach)
        return self._route(layout, tracks, placements)

    def _draw_facing_gates(self, layout, tracks, band, reach):
        rows = self.rows
        extra = tech.VIA1_EXTRA_ONE_SIDE
        band(self.sd_orders[0], 0, -GROUP_GAP, upward=False)
        band(self.gate_orders[0], 1, rows[0].height_above() + GROUP_GAP, upward=True)
        row0 = rows[0].draw(sd_reach=[None if i in rows[0].tied() else -reach(0, net, False) + extra
                                      for i, net in enumerate(rows[0].columns)],
                            gate_reach=[reach(1, net, True) + extra for net, _ in rows[0].gates])
        for rect in row0:
            layout.add(*rect)
        placements = [(rows[0], 0, 1)]

        if len(rows) == 2:
            gates_top = (rows[0].height_above() + 2 * GROUP_GAP
                         + (len(self.gate_orders[0]) + len(self.gate_orders[1]) - 2) * TRACK_PITCH + 2 * TRACK)
            band(self.gate_orders[1], 2, gates_top, upward=False)
            # the second row is mirrored: its own y maps to top - y
            top = gates_top + GROUP_GAP + rows[1].height_above()
            band(self.sd_orders[1], 3, top + GROUP_GAP, upward=True)
            row1 = rows[1].draw(sd_reach=[None if i in rows[1].tied() else reach(3, net, True) + extra - top
                                          for i, net in enumerate(rows[1].columns)],
                                gate_reach=[top - reach(2, net, False) + extra for net, _ in rows[1].gates])
            for layer, x0, y0, x1, y1 in row1:
                layout.add(layer, x0, top - y1, x1, top - y0)
            placements.append((rows[1], 3, 2))
        return placements

    def _draw_facing_diffusions(self, layout, tracks, band, reach):
        """Bands 0 below the first row (its gates), 1 and 2 between the rows (the first and the second
        row's diffusion tracks) and 3 above the second row (its gates)."""
        rows = self.rows
        extra = tech.VIA1_EXTRA_ONE_SIDE
        lower, upper = self.sd_orders
        shared = bool(lower) and bool(upper) and line_nets(lower[-1]) == line_nets(upper[-1])
        lines = len(lower) + len(upper) - shared
        band(lower, 1, GROUP_GAP, upward=True)
        for index, entry in enumerate(upper):
            y0 = GROUP_GAP + (lines - 1 - index) * TRACK_PITCH
            for net in line_nets(entry):
                tracks.append(Track(net, 2, y0, y0 + TRACK))
        band(self.gate_orders[0], 0, -rows[0].height_above() - GROUP_GAP, upward=False)
        # the first row is turned over, so its own y maps to -y
        row0 = rows[0].draw(sd_reach=[None if i in rows[0].tied() else reach(1, net, True) + extra
                                      for i, net in enumerate(rows[0].columns)],
                            gate_reach=[-reach(0, net, False) + extra for net, _ in rows[0].gates])
        for layer, x0, y0, x1, y1 in row0:
            layout.add(layer, x0, -y1, x1, -y0)
        base = GROUP_GAP + (lines - 1) * TRACK_PITCH + TRACK + GROUP_GAP
        band(self.gate_orders[1], 3, base + rows[1].height_above() + GROUP_GAP, upward=True)
        row1 = rows[1].draw(sd_reach=[None if i in rows[1].tied() else base - reach(2, net, False) + extra
                                      for i, net in enumerate(rows[1].columns)],
                            gate_reach=[reach(3, net, True) + extra - base for net, _ in rows[1].gates])
        for layer, x0, y0, x1, y1 in row1:
            layout.add(layer, x0, base + y0, x1, base + y1)
        return [(rows[0], 1, 0), (rows[1], 2, 3)]

    def _route(self, layout, tracks, placements):
        rows = self.rows
        extra = tech.VIA1_EXTRA_ONE_SIDE

        # jumper columns beside the rows
        width = rows[0].width()
        jumper_x = {}
        for index, net in enumerate(self.jumpers_left):
            x1 = -JUMPER_GAP - index * JUMPER_PITCH
            jumper_x.setdefault(net, []).append((x1 - tech.VIA1, x1))
        for index, net in enumerate(self.jumpers_right):
            x0 = width + JUMPER_GAP + index * JUMPER_PITCH
            jumper_x.setdefault(net, []).append((x0, x0 + tech.VIA1))
        spans = [span for net_spans in jumper_x.values() for span in net_spans]
        strip_half = STRIP // 2
        x_min = min([rows[0].column_centres()[0] - strip_half] + [s[0] for s in spans]) - extra
        x_max = max([rows[0].column_centres()[-1] + strip_half] + [s[1] for s in spans]) + extra

        # vias from strips and stubs onto their own tracks
        half = tech.VIA1 // 2
        vias = {id(track): [] for track in tracks}
        for row, sd_group, gate_group in placements:
            tied = row.tied()
            for index, (net, cx) in enumerate(zip(row.columns, row.column_centres())):
                if index in tied:
                    continue
                for track in tracks:
                    if track.group == sd_group and track.net == net:
                        vias[id(track)].append((cx - half, cx + half))
            for (net, _), (gx0, gx1) in zip(row.gates, row.gate_spans()):
                for track in tracks:
                    if track.group == gate_group and track.net == net:
                        cx = (gx0 + gx1) // 2
                        vias[id(track)].append((cx - half, cx + half))
        for net, net_spans in jumper_x.items():
            for track in tracks:
                if track.net == net:
                    vias[id(track)].extend(net_spans)

        # each track from its first via to its last, and out to the edges of its exits
        for track in tracks:
            own = vias[id(track)]
            sides = self.sides(track.net)
            if not own and len(sides) < 2:
                raise ParameterError(f"track of net {track.net} in band {track.group} has no via")
            x0 = x_min if "left" in sides or not own else min(v[0] for v in own) - extra
            x1 = x_max if "right" in sides or not own else max(v[1] for v in own) + extra
            track.x0, track.x1 = x0, x1
            for x, _ in own:
                layout.add("via1", x, track.y0, x + tech.VIA1, track.y1)
            layout.add("metal2", x0, track.y0, x1, track.y1)
        lines = {}
        for track in tracks:
            lines.setdefault((track.group, track.y0), []).append(track)
        for line in lines.values():
            line.sort(key=lambda t: t.x0)
            for left, right in zip(line, line[1:]):
                if right.x0 - left.x1 < tech.M2_SPACE:
                    raise ParameterError(f"tracks of nets {left.net} and {right.net} share a line "
                                         f"but lie {right.x0 - left.x1} nm apart")

        for net, net_spans in jumper_x.items():
            own = [t for t in tracks if t.net == net]
            if len({t.group for t in own}) < 2:
                raise ParameterError(f"jumper for net {net} joins fewer than two bands")
            reach_tracks = [t for t in tracks if t.net in self.full_height] if net in self.full_height else own
            y0 = min(t.y0 for t in reach_tracks) - extra
            y1 = max(t.y1 for t in reach_tracks) + extra
            for x0, x1 in net_spans:
                layout.add("metal1", x0, y0, x1, y1)

        bands = {}
        for track in tracks:
            bands.setdefault(track.net, set()).add(track.group)
        lines = {}
        for track in tracks:
            lines.setdefault(track.net, set()).add(track.y0)
        for net, groups in bands.items():
            if len(groups) > 1 and len(lines[net]) > 1 and net not in jumper_x and net != self.tied:
                raise ParameterError(f"net {net} lies on {len(groups)} bands and has no jumper")
        return tracks, (x_min, x_max)


def matched_band(pairs, shield, centre=(), inner=()):
    """A track order that reads the same from both ends once each pair is swapped.

    The first pair lies at the middle of the band around the centre nets and each further pair
    around it, with a shield track of the body net at both ends, so that every net of a pair has
    its partner's neighbours at the same distance. Unpaired nets come first, nearest the row.
    """
    order = list(centre)
    for a, b in pairs:
        order = [a] + order + [b]
    return list(inner) + [shield] + order + [shield]
