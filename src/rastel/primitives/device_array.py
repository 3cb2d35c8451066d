"""Device array: several devices of one type in one dummy-flanked finger row."""

from .. import parameters, tech
from ..errors import ParameterError
from ..mos import FingerRow, RowStack, Slot, matched_band
from ..schematic import Pin
from . import Primitive


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


class DeviceArray(Primitive):
    """Devices in the given order on one shared diffusion, each with its own fingers and nets.

    Neighbours share their border diffusion where its net is the same, and an off dummy
    separates them where it is not. A net that is both a gate and a diffusion net of the row
    (a diode-connected device) is joined by a metal1 jumper on the left.
    """

    kinds = {"devices": parameters.device_list}

    def __init__(self, name, device_type="nfet_01v8_lvt", w=1.0, l=0.35, devices=None, dummies=1,
                 ring=None, inner=None, well=None):
        super().__init__(name)
        self.take_ring(ring, device_type)
        if well is not None and self.ring_kind != "dnw":
            raise ParameterError(f"well is a deep n-well box, which a {self.ring_kind} ring has none of")
        names = [device["name"] for device in devices]
        for device_name in names:
            if names.count(device_name) > 1:
                raise ParameterError(f"device name {device_name!r} is listed twice")
            if device_name.upper().startswith("DUMMY"):
                raise ParameterError(f"device name {device_name!r} is kept for dummies")
        body_nets = {self.body, self.well_net}
        for device in devices:
            if device["d"] == device["s"]:
                raise ParameterError(f"device {device['name']} has its drain and source on one net {device['d']}")
            if self.well_net in (device["d"], device["g"], device["s"]):
                raise ParameterError(f"device {device['name']} is wired to the deep n-well's net {self.well_net}")
        slots = [Slot(d["name"], d["fingers"], d["g"], d["s"], d["d"], d["flip"]) for d in devices]
        self.specs = devices
        self.row = FingerRow(device_type, parameters.on_grid(w, "w"), parameters.on_grid(l, "l"), slots, self.body, dummies)
        self.rows = [self.row]
        self.inner = inner
        self.well = well
        self.signal_nets = [net for net in ordered(n for d in devices for n in (d["d"], d["g"], d["s"]))
                            if net not in body_nets]

    def pins(self):
        gates = {d["g"] for d in self.specs} - {d["d"] for d in self.specs} - {d["s"] for d in self.specs}
        return [Pin(net, "in" if net in gates else "inout") for net in self.signal_nets] + self.ring_pins()

    def matched_pairs(self):
        """Drain nets of two like devices that meet across one finger, as (left, right) pairs.

        Like devices have the same finger count, gate and source, as the comparator's reset
        switches do, which are placed drain to drain so that each node's partner sees the same
        diffusion. The finger between them is an off dummy or a device from one drain to the other.
        """
        row = self.row
        specs = {device["name"]: device for device in self.specs}
        pairs = []
        for index in range(row.dummies, len(row.gates) - row.dummies):
            between = row.gates[index][1]
            if between is not None and (specs[between]["fingers"] != 1 or {specs[between]["d"], specs[between]["s"]}
                                        != {row.columns[index], row.columns[index + 1]}):
                continue
            if row.gates[index - 1][1] is None or row.gates[index + 1][1] is None:
                continue
            left, right = specs[row.gates[index - 1][1]], specs[row.gates[index + 1][1]]
            if ((left["fingers"], left["g"], left["s"]) == (right["fingers"], right["g"], right["s"])
                    and (left["d"], right["d"]) == (row.columns[index], row.columns[index + 1])):
                pairs.append((left["d"], right["d"]))
        return pairs

    def stack(self):
        row = self.row
        sd = ordered(row.strapped_nets())
        gates = ordered(gate for gate, _ in row.gates if gate != self.body) + [self.body]
        both = [net for net in sd if net in gates and net != self.body]
        pairs = self.matched_pairs()
        if not pairs:
            return RowStack([row], [sd], [gates], self.body, jumpers_left=both)
        # the pairs' tracks read the same from both ends of the band once each pair is swapped, and
        # the pairs' strips all reach the farthest of them, so that partners cross the same tracks;
        # the first pair lies at the middle, where the comparator's stubs meet
        paired = {net for pair in pairs for net in pair}
        sd = matched_band(pairs, self.body, inner=[net for net in sd if net not in paired | {self.body}])
        return RowStack([row], [sd], [gates], self.body, jumpers_left=both, common_reach=paired)

    def devices(self):
        return self.devices_of(self.rows)
