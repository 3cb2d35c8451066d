import math
import os
import re
import sys
from pathlib import Path

QUANTITIES = ("id", "ibd", "ibs", "isub", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd")
TERMINALS = ("drain", "gate", "source", "bulk")
SUPPLY_NET = "vdd"
GROUND_NET = "0"
SUPPLY_NAMES = ("window_start", "window_stop", "window_supply", "window_inputs", "window_clock",
                "end_supply", "end_tail", "mean_tail", "op_supply", "op_tail", "low_gmin", "low_gmin_supply")
BALANCE = 1e-3  # part of the source's own current that the devices' sum may miss at the operating point
LISTED = 5
POLARITY = {"nmos": 1, "pmos": -1}
HELD_COPY = "m.xcap."

MOVING = ("tail", "p", "q", "outp", "outn")
HELD = MOVING + ("inp", "inn", "clk", "vdd", "vss")
OUTSIDE = ("inp", "inn", "clk", "vss")  # neighbours whose charge does not come back to the VDD source
NODE_FIELDS = ("node", "start", "stop", "change")
CAPACITANCE_FIELDS = ("driven", "tail_level") + tuple(f"c_{node}" for node in HELD)
TAIL_LEVELS = 5
LEVEL_MATCH = 1e-5  # V, ngspice's echo prints six digits
ROW_BALANCE = 1e-3  # part of a node's own capacitance that its neighbours' charges may fail to account for

NUMBERED = re.compile(r"^\s*\d+\s*:(.*)$")
BINNED = re.compile(r"^(.+)\.\d+$")


class FigureError(Exception):
    """The run's files cannot give the figure; the message says why, in one line."""


# reading

def read_listing(path: Path):
    """Nets (drain, gate, source, bulk) and polarity of every transistor in ngspice's expanded listing."""
    if not path.is_file():
        raise FigureError(f"no file {path}")
    transistors, models = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = NUMBERED.match(line)
        if not match:
            raise FigureError(f"{path}:{number}: not a line of ngspice's listing: {text[:60]!r}")
        words = match.group(1).split()
        if not words:
            raise FigureError(f"{path}:{number}: a numbered line holds nothing")
        head = words[0].lower()
        if head == ".model":
            if len(words) < 3:
                raise FigureError(f"{path}:{number}: a model card without its type")
            models[words[1].lower()] = words[2].lower()
        elif head.startswith("."):
            continue
        elif head.startswith(HELD_COPY):
            continue
        elif head.startswith("m"):
            if len(words) < 6:
                raise FigureError(f"{path}:{number}: {words[0]} lacks its four nets and model")
            if head in transistors:
                raise FigureError(f"{path}:{number}: {words[0]} is listed twice")
            transistors[head] = (tuple(net.lower() for net in words[1:5]), words[5].lower())
        elif "." in head:
            raise FigureError(f"{path}:{number}: {words[0]} sits in a subcircuit and is not a transistor, "
                              f"so its current is not summed")
    if not transistors:
        raise FigureError(f"{path} lists no transistor")

    for name, binned in list(models.items()):
        match = BINNED.match(name)
        if match:
            models.setdefault(match.group(1), binned)
    devices = {}
    for name, (nets, model) in transistors.items():
        kind = models.get(model)
        if kind not in POLARITY:
            raise FigureError(f"{path}: the model {model} of {name} is {kind or 'missing'}, not nmos or pmos")
        devices[name] = (nets, POLARITY[kind])
    return devices


def read_devices(path: Path):
    """Each device's model quantities, keyed by the element's name."""
    if not path.is_file():
        raise FigureError(f"no file {path}")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise FigureError(f"{path} is empty")
    number, header = lines[0]
    if tuple(header) != ("device",) + QUANTITIES:
        raise FigureError(f"{path}:{number}: the header is {' '.join(header)!r}, expected "
                          f"{' '.join(('device',) + QUANTITIES)!r}")
    devices = {}
    for number, words in lines[1:]:
        if len(words) != 1 + len(QUANTITIES):
            raise FigureError(f"{path}:{number}: {len(words)} fields, expected {1 + len(QUANTITIES)}")
        name = words[0].lower()
        if name in devices:
            raise FigureError(f"{path}:{number}: {words[0]} appears twice")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in {' '.join(words[1:])!r}") from None
        if any(not math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: a value is not finite")
        devices[name] = dict(zip(QUANTITIES, values))
    if not devices:
        raise FigureError(f"{path} holds no device")
    return devices


def read_supply(path: Path):
    if not path.is_file():
        raise FigureError(f"no file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in SUPPLY_NAMES:
            raise FigureError(f"{path}:{number}: expected a name of {', '.join(SUPPLY_NAMES)} and one "
                              f"number, read {line.strip()!r}")
        if words[0] in values:
            raise FigureError(f"{path}:{number}: {words[0]} appears twice")
        try:
            value = float(words[1])
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {words[0]} is not finite")
        values[words[0]] = value
    missing = [name for name in SUPPLY_NAMES if name not in values]
    if missing:
        raise FigureError(f"{path} lacks {', '.join(missing)}")
    return values


def read_table(path: Path, fields):
    """Rows of a file whose first line names its fields, the first field a word and the rest numbers."""
    if not path.is_file():
        raise FigureError(f"no file {path}")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise FigureError(f"{path} is empty")
    number, header = lines[0]
    if tuple(header) != fields:
        raise FigureError(f"{path}:{number}: the header is {' '.join(header)!r}, expected {' '.join(fields)!r}")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(fields):
            raise FigureError(f"{path}:{number}: {len(words)} fields, expected {len(fields)}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in {' '.join(words[1:])!r}") from None
        if any(not math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: a value is not finite")
        rows.append((number, words[0].lower(), values))
    return rows


def read_nodes(path: Path):
    """Each switching node's level at the window's start and stop, and its change."""
    nodes = {}
    for number, node, (start, stop, change) in read_table(path, NODE_FIELDS):
        if node not in MOVING:
            raise FigureError(f"{path}:{number}: unknown node {node!r}")
        if node in nodes:
            raise FigureError(f"{path}:{number}: {node} appears twice")
        if abs(change - (stop - start)) > LEVEL_MATCH:
            raise FigureError(f"{path}:{number}: {node} changes by {change:.6g} V but moves from {start:.6g} "
                              f"to {stop:.6g} V")
        nodes[node] = {"start": start, "stop": stop, "change": change}
    missing = [node for node in MOVING if node not in nodes]
    if missing:
        raise FigureError(f"{path} has no row for {', '.join(missing)}")
    return nodes


def read_capacitances(path: Path):
    """TAIL's rows in the order of the file, and one row for every other switching node.

    A row holds the TAIL level and the charge per volt of the driven node that each held node takes, in F.
    """
    tail_rows, others = [], {}
    for number, driven, values in read_table(path, CAPACITANCE_FIELDS):
        if driven not in MOVING:
            raise FigureError(f"{path}:{number}: unknown node {driven!r}")
        charges = dict(zip(HELD, values[1:]))
        if not charges[driven] > 0:
            raise FigureError(f"{path}:{number}: {driven} has a capacitance of {charges[driven]:g} F")
        if abs(sum(charges.values())) > ROW_BALANCE * charges[driven]:
            raise FigureError(f"{path}:{number}: the charges of the row add to {sum(charges.values()):.4g} F against "
                              f"{charges[driven]:.4g} F of {driven} itself, so a neighbour is missing")
        if driven == "tail":
            tail_rows.append((values[0], charges))
        elif driven in others:
            raise FigureError(f"{path}:{number}: {driven} appears twice")
        else:
            others[driven] = (values[0], charges)
    if len(tail_rows) != TAIL_LEVELS:
        raise FigureError(f"{path} has {len(tail_rows)} rows for tail, expected {TAIL_LEVELS}")
    missing = [node for node in MOVING[1:] if node not in others]
    if missing:
        raise FigureError(f"{path} has no row for {', '.join(missing)}")
    return tail_rows, others


# currents

def terminal_currents(polarity, quantities):
    """Currents flowing into the drain, gate, source and bulk.

    ngspice reports BSIM4's channel, junction, substrate, GIDL and gate currents apart and with the
    polarity of an NMOS, so a PMOS turns every sign.
    """
    q = quantities
    drain = q["id"] - q["ibd"] + q["isub"] + q["igidl"] - q["igd"] - q["igcd"]
    gate = q["igs"] + q["igd"] + q["igcs"] + q["igcd"] + q["igb"]
    source = -q["id"] - q["ibs"] + q["igisl"] - q["igs"] - q["igcs"]
    bulk = q["ibd"] + q["ibs"] - q["isub"] - q["igidl"] - q["igisl"] - q["igb"]
    return tuple(polarity * current for current in (drain, gate, source, bulk))


def matched(listing, devices, path: Path):
    """The listing's transistors with their currents; every transistor must have exactly one row."""
    unread = sorted(set(listing) - set(devices))
    if unread:
        raise FigureError(f"{path} has no row for {', '.join(unread)}")
    unknown = sorted(set(devices) - set(listing))
    if unknown:
        raise FigureError(f"{path} has rows for {', '.join(unknown)}, which the listing does not hold")
    return {name: (nets, terminal_currents(polarity, devices[name])) for name, (nets, polarity) in listing.items()}


def crossing(currents, net):
    """(current, device, terminal) for every terminal on net, the current flowing from the net into the device."""
    entries = []
    for name, (nets, flows) in currents.items():
        for terminal, node, flow in zip(TERMINALS, nets, flows):
            if node == net:
                entries.append((flow, name, terminal))
    return entries


def largest(entries, count=LISTED):
    return sorted(entries, key=lambda entry: (-abs(entry[0]), entry[1], entry[2]))[:count]


def drawn(name):
    """The drawn device of a kit element: m.xdut.xtail.xmt.msky130_... reads xdut.xtail.xmt."""
    path = name[2:] if name.startswith("m.") else name
    return path.rsplit(".", 1)[0] if path.count(".") >= 2 else path


def balanced(devices_sum, supply):
    return abs(devices_sum - supply) <= BALANCE * abs(supply)


# settling

def tail_levels_match(tail_rows, nodes):
    start, stop = nodes["tail"]["start"], nodes["tail"]["stop"]
    for k, (level, _) in enumerate(tail_rows):
        expected = start + k * (stop - start) / (len(tail_rows) - 1)
        if abs(level - expected) > LEVEL_MATCH:
            raise FigureError(f"TAIL's capacitance row {k} was taken at {level:.6g} V, expected {expected:.6g} V "
                              f"on the window's range from {start:.6g} to {stop:.6g} V")


def range_average(tail_rows):
    """Trapezoid average of each held node's charge per volt over equally spaced TAIL levels."""
    weights = [0.5 if k in (0, len(tail_rows) - 1) else 1.0 for k in range(len(tail_rows))]
    return {node: sum(weight * charges[node] for weight, (_, charges) in zip(weights, tail_rows)) / sum(weights)
            for node in HELD}


def from_supply(charges):
    """Charge per volt that the VDD source delivers when the driven node moves.

    The charge taken by P, Q, OUTP, OUTN and VDD stays on the supply's side of the circuit, so only
    the charge that leaves into INP, INN, CLK and VSS has to be drawn from VDD.
    """
    return -sum(charges[node] for node in OUTSIDE)


def node_capacitances(tail_rows, others, nodes, mean_tail):
    """Each switching node's row, TAIL's averaged over the window's range, the others' at TAIL's mean."""
    tail_levels_match(tail_rows, nodes)
    rows = {"tail": range_average(tail_rows)}
    for node, (level, charges) in others.items():
        if abs(level - mean_tail) > LEVEL_MATCH:
            raise FigureError(f"the capacitance of {node} was taken with TAIL at {level:.6g} V, "
                              f"not at its mean of {mean_tail:.6g} V")
        rows[node] = charges
    return rows


def window_length(supply):
    length = supply["window_stop"] - supply["window_start"]
    if not length > 0:
        raise FigureError(f"the window runs from {supply['window_start']:.6g} to {supply['window_stop']:.6g} s")
    return length


def settling_terms(rows, nodes, length):
    """Current that each switching node's change over the window draws from VDD, in A."""
    return {node: from_supply(rows[node]) * nodes[node]["change"] / length for node in MOVING}


def taken_by(rows, nodes, length, neighbours):
    """Mean current into the held neighbours over the window as every switching node moves."""
    return -sum(rows[node][neighbour] * nodes[node]["change"] for node in MOVING for neighbour in neighbours) / length


# report

def amps(current):
    if abs(current) >= 1e-9:
        return f"{current * 1e9:.4g} nA"
    return f"{current * 1e12:.4g} pA"


def farads(capacitance):
    return f"{capacitance * 1e15:.4g} fF"


def volts(voltage):
    if abs(voltage) >= 1e-3:
        return f"{voltage * 1e3:.4g} mV"
    return f"{voltage * 1e6:.4g} uV"


def settling_report(tail_rows, rows, nodes, supply, terms, device_sum, estimate):
    length = window_length(supply)
    tail = nodes["tail"]
    lines = [
        f"settling over the bench window of {length * 1e9:.4g} ns: TAIL from {tail['start']:.4g} to "
        f"{tail['stop']:.4g} V, mean {supply['mean_tail']:.4g} V",
        "  TAIL's capacitance at each level, from its own source and from VDD",
    ]
    for level, charges in tail_rows:
        lines.append(f"    {level:.4g} V  {farads(charges['tail']):10} {farads(from_supply(charges))}")
    average = rows["tail"]
    lines += [
        f"    average {farads(average['tail']):10} {farads(from_supply(average))}",
        f"  INP and INN take {farads(-average['inp'] - average['inn'])} of it, CLK {farads(-average['clk'])} "
        f"and VSS {farads(-average['vss'])}",
        f"  P and Q draw {farads(average['p'] + average['q'])} from VDD beside what TAIL's own source delivers",
        "  term of each node: capacitance from VDD times its change over the window length",
    ]
    for node in MOVING:
        lines.append(f"    {node:5} {farads(from_supply(rows[node])):10} {volts(nodes[node]['change']):12} "
                     f"{amps(terms[node])}")
    lines += [
        f"  leakage at the operating point {amps(device_sum)}",
        f"  settling estimate {amps(estimate)}, {estimate / supply['window_supply']:.4g} times the deck's own "
        f"window mean of {amps(supply['window_supply'])}",
        f"  predicted into INP and INN {amps(taken_by(rows, nodes, length, ('inp', 'inn')))}, "
        f"read {amps(-supply['window_inputs'])}",
        f"  predicted into CLK {amps(taken_by(rows, nodes, length, ('clk',)))}, read {amps(-supply['window_clock'])}",
    ]
    return lines


def contributors(title, entries, sign):
    lines = [f"  {title}"]
    for flow, name, terminal in largest([(sign * flow, name, terminal) for flow, name, terminal in entries]):
        lines.append(f"    {drawn(name):28} {terminal:7} {amps(flow)}")
    return lines


def evaluate(folder: Path):
    listing = read_listing(folder / "standby_devices_listing.txt")
    supply = read_supply(folder / "standby_devices_supply.dat")
    settled = matched(listing, read_devices(folder / "standby_devices_op.dat"), folder / "standby_devices_op.dat")
    end = matched(listing, read_devices(folder / "standby_devices_end.dat"), folder / "standby_devices_end.dat")
    nodes = read_nodes(folder / "standby_devices_nodes.dat")
    tail_rows, others = read_capacitances(folder / "standby_devices_caps.dat")

    drawn_from_supply = crossing(settled, SUPPLY_NET)
    if not drawn_from_supply:
        raise FigureError(f"no transistor terminal sits on {SUPPLY_NET}")
    device_sum = sum(flow for flow, _, _ in drawn_from_supply)
    if not balanced(device_sum, supply["op_supply"]):
        raise FigureError(f"the devices draw {amps(device_sum)} from {SUPPLY_NET} but the source delivers "
                          f"{amps(supply['op_supply'])}, so a current is missing from the sum")
    into_ground = crossing(settled, GROUND_NET)
    ground_sum = -sum(flow for flow, _, _ in into_ground)
    end_sum = sum(flow for flow, _, _ in crossing(end, SUPPLY_NET))

    report = [
        f"settled, clock low: TAIL at {supply['op_tail']:.4g} V",
        f"  drawn from VDD by the devices {amps(device_sum)}, delivered by the source {amps(supply['op_supply'])}",
        f"  into VSS from the devices {amps(ground_sum)}",
        f"  with gmin at {supply['low_gmin']:.3g} S the source delivers {amps(supply['low_gmin_supply'])}",
    ]
    report += contributors("largest currents drawn from VDD", drawn_from_supply, 1)
    report += contributors("largest currents into VSS", into_ground, -1)
    report += [
        f"end of the standby run at {supply['window_stop'] * 1e9:.4g} ns: TAIL at {supply['end_tail']:.4g} V",
        f"  drawn from VDD by the devices {amps(end_sum)}, delivered by the source {amps(supply['end_supply'])}",
        f"bench window from {supply['window_start'] * 1e9:.4g} to {supply['window_stop'] * 1e9:.4g} ns: "
        f"the source delivers {amps(supply['window_supply'])} on average",
        f"  INP and INN take {amps(-supply['window_inputs'])} of it and CLK {amps(-supply['window_clock'])}",
    ]

    rows = node_capacitances(tail_rows, others, nodes, supply["mean_tail"])
    terms = settling_terms(rows, nodes, window_length(supply))
    estimate = device_sum + sum(terms.values())
    report += settling_report(tail_rows, rows, nodes, supply, terms, device_sum, estimate)
    return report, {"device_sum_na": device_sum * 1e9, "settling_estimate_na": estimate * 1e9}


def main(argv):
    if len(argv) > 2:
        print("usage: standby_devices_post.py [RUN_DIR]", file=sys.stderr)
        return 1
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder or not Path(folder).is_dir():
            raise FigureError(f"no run folder {folder!r}")
        report, figures = evaluate(Path(folder))
    except FigureError as error:
        print(f"standby_devices_post.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
