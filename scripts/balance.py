import argparse
import math
import re
import sys
from decimal import Decimal
from pathlib import Path

GROUND = "VSS"
LIMIT = Decimal("0.1e-15")  # F; a difference equal to the limit passes
FEMTO = Decimal("1e-15")
MIRROR = "P:Q,OUTP:OUTN,INP:INN"
COMPARED = "P:Q,OUTP:OUTN"
ALLOWANCE = "P=4,Q=4,OUTP=4,OUTN=4,CLK=5,TAIL=2"
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(MEG|MIL|[TGKMUNPFA])?(.*)", re.IGNORECASE)
FACTORS = {
    "T": Decimal("1e12"), "G": Decimal("1e9"), "MEG": Decimal("1e6"), "K": Decimal("1e3"),
    "M": Decimal("1e-3"), "MIL": Decimal("25.4e-6"), "U": Decimal("1e-6"), "N": Decimal("1e-9"),
    "P": Decimal("1e-12"), "F": Decimal("1e-15"), "A": Decimal("1e-18"),
}
UNITS = {"capacitance": "F", "resistance": "OHM"}
SIMULATOR_GROUND = "0"
OVER = 1  # a partner difference over the limit, or a node over its wiring allowance
UNREAD = 2  # the netlist or the options cannot be read


class BalanceError(Exception):
    """The netlist or the options cannot give the figures; the message says why, in one line."""


# reading

def logical_lines(path: Path):
    """Numbered lines with SPICE continuations joined, leaving out comments and blank lines."""
    if not path.is_file():
        raise BalanceError(f"no file {path}")
    try:
        content = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BalanceError(f"cannot read {path}: {error}") from None
    joined = []
    for number, line in enumerate(content.splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise BalanceError(f"{path}:{number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
            continue
        joined.append((number, text))
    if not joined:
        raise BalanceError(f"{path} holds no netlist")
    return joined


def scaled(text, unit):
    """The value of a SPICE number with an optional scale factor, or None where the text is no such number.

    The factors are read as ngspice reads them, in either case, so M is milli and MEG is mega. After the
    factor only the element's own unit may follow (F, OHM), so 1pF is 1e-12. ngspice ignores any letters
    there (2.5x reads as 2.5), but a garbled value is refused here. Note that F straight after the number
    is the femto factor, so 1e-12F reads as 1e-27, as in ngspice.
    """
    match = VALUE.fullmatch(text)
    if not match or match[3].upper() not in ("", unit):
        return None
    value = Decimal(match[1])
    if match[2]:
        value *= FACTORS[match[2].upper()]
    return value


def value_of(path, number, words, name):
    text = words[3]
    value = scaled(text, UNITS[name])
    if value is None:
        raise BalanceError(f"{path}:{number}: {words[0]} has the value {text!r}, not a number "
                           f"with an optional SPICE scale factor and unit {UNITS[name]}")
    # a value beyond the range of a double is refused, as a simulator could not read it either
    if not math.isfinite(float(value)) or not float(value) > 0:
        raise BalanceError(f"{path}:{number}: {words[0]} has the value {text}, not a positive finite {name}")
    return value


def device_terminals(path, number, words):
    """Every word between the device name and its model, which is the last word before the first key=value."""
    plain = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if plain < 3:
        raise BalanceError(f"{path}:{number}: device {words[0]} has no terminals and model")
    return words[1:plain - 1]


def read_subckt(path: Path, cell: str):
    """Every node name, the capacitors (node, node, F) and the wire resistors (node, node) of the one .subckt.

    SPICE names are not case-sensitive, and signoff writes the nets inside a block in lower case
    (p, q, tail), so every node name is read in upper case.
    """
    lines = logical_lines(path)
    nodes, capacitors, resistors = set(), [], []
    state = "before"
    for number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        if state == "after":
            raise BalanceError(f"{path}:{number}: a line after .ends: {text!r}")
        if state == "before":
            if keyword != ".subckt" or len(words) < 2:
                raise BalanceError(f"{path}:{number}: expected .subckt, found {text!r}")
            if words[1] != cell:
                raise BalanceError(f"{path} holds the cell {words[1]}, not {cell}")
            nodes.update(name.upper() for name in words[2:])
            state = "inside"
            continue
        if keyword == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1] != cell):
                raise BalanceError(f"{path}:{number}: {text!r} does not end {cell}")
            state = "after"
        elif keyword[0] == "c":
            if len(words) != 4:
                raise BalanceError(f"{path}:{number}: capacitor {words[0]} has {len(words)} fields, expected 4")
            a, b = words[1].upper(), words[2].upper()
            if a == b:
                raise BalanceError(f"{path}:{number}: capacitor {words[0]} has both ends on {a}")
            capacitors.append((a, b, value_of(path, number, words, "capacitance")))
            nodes.update((a, b))
        elif keyword[0] == "r":
            if len(words) != 4:
                raise BalanceError(f"{path}:{number}: resistor {words[0]} has {len(words)} fields, expected 4")
            value_of(path, number, words, "resistance")
            ends = (words[1].upper(), words[2].upper())
            # a resistor to node 0 ties its net to the simulator's ground and joins no two nets; signoff
            # writes two (Rsubstrate, Rfloat0) for a substrate that has no port
            if SIMULATOR_GROUND not in ends:
                resistors.append(ends)
            nodes.update(ends)
        elif keyword[0] == "x":
            nodes.update(name.upper() for name in device_terminals(path, number, words))
        else:
            raise BalanceError(f"{path}:{number}: cannot read {text!r}")
    if state == "before":
        raise BalanceError(f"{path} has no .subckt")
    if state == "inside":
        raise BalanceError(f"{path} has no .ends for {cell}")
    return nodes, capacitors, resistors


def net_names(path, nodes, resistors):
    """The net of each node: its own name, or for a node of a resistor network the one name in it without '__'.

    Magic's resistance extraction splits a net into nodes named NET__label..., joined to NET by wire resistors.
    """
    if not resistors:
        return {node: node for node in nodes}
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in resistors:
        parent[root(a)] = root(b)
    groups = {}
    for node in nodes:
        groups.setdefault(root(node), []).append(node)
    net = {}
    for members in groups.values():
        whole = sorted(member for member in members if "__" not in member)
        if not whole:
            raise BalanceError(f"{path}: the node {sorted(members)[0]} is joined by resistors to no net")
        if len(whole) > 1:
            raise BalanceError(f"{path}: the nets {', '.join(whole)} are joined by resistors")
        strays = [member for member in members if member != whole[0] and not member.startswith(whole[0] + "__")]
        if strays:
            raise BalanceError(f"{path}: the node {strays[0]} is joined by resistors to the net {whole[0]}")
        for member in members:
            net[member] = whole[0]
    return net


def read_netlist(path: Path, cell: str):
    """Every net of the cell, and the capacitance between each pair of nets in F, keyed by a frozenset."""
    nodes, capacitors, resistors = read_subckt(path, cell)
    net = net_names(path, nodes, resistors)
    coupling = {}
    for a, b, value in capacitors:
        key = frozenset((net[a], net[b]))
        # a capacitor between two nodes of one net charges nothing outside it
        if len(key) == 2:
            coupling[key] = coupling.get(key, Decimal(0)) + value
    return set(net.values()), coupling


# options

def once_and_not_ground(named, option, what):
    """Refuse a net named twice in one option, and the ground, which has no partner or allowance."""
    twice = sorted({name for name in named if named.count(name) > 1})
    if twice:
        raise BalanceError(f"{option}: {', '.join(twice)} named twice")
    if GROUND in named:
        raise BalanceError(f"{option}: the ground {GROUND} has no {what}")


def read_pairs(text, option):
    pairs = []
    for item in text.split(","):
        names = [name.strip().upper() for name in item.split(":")]
        if len(names) != 2 or not all(names) or names[0] == names[1]:
            raise BalanceError(f"{option}: {item!r} is not a pair of two nets, as P:Q")
        pairs.append(tuple(names))
    once_and_not_ground([name for pair in pairs for name in pair], option, "partner")
    return pairs


def read_allowance(text, option):
    """The wiring allowance of each named net in F, in the order given; "none" judges no net."""
    if text.strip() == "none":
        return {}
    items = []
    for item in text.split(","):
        name, sign, value = item.partition("=")
        name, value = name.strip().upper(), value.strip()
        if not sign or not re.fullmatch(r"[^\s=:]+", name):
            raise BalanceError(f"{option}: {item!r} is not a net and its allowance in fF, as P=4")
        if not NUMBER.match(value):
            raise BalanceError(f"{option}: {name} has the allowance {value!r}, not a number of fF")
        if value.startswith("-"):
            raise BalanceError(f"{option}: {name} has the negative allowance {value} fF")
        items.append((name, Decimal(value) * FEMTO))
    once_and_not_ground([name for name, _ in items], option, "allowance")
    return dict(items)


def mirror_map(pairs):
    mirror = {}
    for a, b in pairs:
        mirror[a], mirror[b] = b, a
    return mirror


# figures

def capacitance(coupling, a, b):
    return coupling.get(frozenset((a, b)), Decimal(0))


def total(coupling, a):
    return sum((value for key, value in coupling.items() if a in key), Decimal(0))


def comparisons(coupling, pair, mirror):
    """Rows (name of A, C of A, name of B, C of B) for the ground, the totals and every third net."""
    a, b = pair
    rows = [(f"{a}-{GROUND}", capacitance(coupling, a, GROUND), f"{b}-{GROUND}", capacitance(coupling, b, GROUND)),
            (f"{a} total", total(coupling, a), f"{b} total", total(coupling, b))]
    thirds = set()
    for key in coupling:
        if a in key:
            thirds.update(key - {a})
        if b in key:
            thirds.update(mirror.get(other, other) for other in key - {b})
    thirds -= {a, b, GROUND}
    for third in sorted(thirds):
        image = mirror.get(third, third)
        rows.append((f"{a}-{third}", capacitance(coupling, a, third),
                     f"{b}-{image}", capacitance(coupling, b, image)))
    return rows


def femto(value):
    return f"{value / FEMTO:.3f}"


def table(coupling, nets, named, mirror):
    others = [net for net in mirror if net not in named and net in nets]
    touching = {net for key in coupling for net in key if key & set(named)}
    others += sorted(touching - set(named) - set(others) - {GROUND})
    columns = [GROUND] + named + others
    width = max(8, max(len(name) for name in columns) + 2)
    lines = [f"{'net':<{width}}" + "".join(f"{name:>{width}}" for name in columns) + f"{'total':>{width}}"]
    for row in named:
        cells = ["-" if column == row else femto(capacitance(coupling, row, column)) for column in columns]
        lines.append(f"{row:<{width}}" + "".join(f"{cell:>{width}}" for cell in cells)
                     + f"{femto(total(coupling, row)):>{width}}")
    return lines


def wiring_table(coupling, allowance):
    """The lines of the wiring of each allowed net against its allowance, and the nets over it."""
    if not allowance:
        return ["", "wiring allowance: none judged (--allowance none)"], []
    width = max(8, max(len(net) for net in allowance) + 2)
    lines = ["", "wiring against its allowance, in fF",
             f"{'node':<{width}}{'wiring':>10}{'allowance':>11}{'margin':>10}"]
    misses = []
    for net, limit in allowance.items():
        wiring = total(coupling, net)
        verdict = "over" if wiring > limit else ""
        lines.append(f"{net:<{width}}{femto(wiring):>10}{femto(limit):>11}{femto(limit - wiring):>10}"
                     f"  {verdict}".rstrip())
        if verdict:
            misses.append(f"{net} wiring {femto(wiring)} fF, over its allowance of {femto(limit)} fF")
    return lines, misses


def report(path: Path, cell: str, mirror_pairs, compared_pairs, allowance):
    """The printed lines, and the partner differences and wiring totals over their limits."""
    nets, coupling = read_netlist(path, cell)
    mirror = mirror_map(mirror_pairs)
    for pair in compared_pairs:
        if mirror.get(pair[0]) != pair[1]:
            raise BalanceError(f"the compared pair {pair[0]}:{pair[1]} is not a pair of the mirror map")
    wanted = list(mirror) + [GROUND] + [net for net in allowance if net not in mirror]
    absent = [net for net in wanted if net not in nets]
    if absent:
        raise BalanceError(f"{path}: no net {', '.join(absent)} in {cell}")
    named = [net for pair in compared_pairs for net in pair]
    judged = named + [net for net in allowance if net not in named]
    bare = [net for net in judged if total(coupling, net) == 0]
    if bare:
        raise BalanceError(f"{path}: no capacitance on {', '.join(bare)} in {cell}")

    lines = [f"{cell}: capacitance in fF, from {path}", ""] + table(coupling, nets, named, mirror)
    rows = {pair: comparisons(coupling, pair, mirror) for pair in compared_pairs}
    width = max(16, max(len(row[0]) for pair_rows in rows.values() for row in pair_rows) + 2,
                max(len(row[2]) for pair_rows in rows.values() for row in pair_rows) + 2)
    misses = []
    for pair in compared_pairs:
        lines += ["", f"{pair[0]} against {pair[1]}, limit {femto(LIMIT)} fF",
                  f"  {'coupling':<{width}}{'fF':>9}  {'partner':<{width}}{'fF':>9}{'difference':>12}"]
        for name_a, value_a, name_b, value_b in rows[pair]:
            difference = abs(value_a - value_b)
            verdict = "over" if difference > LIMIT else ""
            lines.append(f"  {name_a:<{width}}{femto(value_a):>9}  {name_b:<{width}}{femto(value_b):>9}"
                         f"{femto(difference):>12}  {verdict}".rstrip())
            if verdict:
                misses.append(f"{name_a} {femto(value_a)} fF against {name_b} {femto(value_b)} fF, "
                              f"over {femto(LIMIT)} fF")

    wiring_lines, wiring_misses = wiring_table(coupling, allowance)
    return lines + wiring_lines, misses + wiring_misses


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="balance.py",
        description="Capacitance of the matched nets of an extracted cell, their partner differences "
                    "and the wiring of each net against its allowance.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/gated_comparator.spice",
                        help="the netlist that signoff extract writes (default %(default)s)")
    parser.add_argument("--cell", help="the .subckt to read (default: the netlist's file name)")
    parser.add_argument("--nets", default=None,
                        help=f"partner pairs of the mirror map (default {MIRROR}); every other net maps to itself")
    parser.add_argument("--compare", default=None,
                        help=f"pairs to compare (default {COMPARED}, or every pair of --nets when that is given)")
    parser.add_argument("--allowance", default=ALLOWANCE,
                        help="the most wiring capacitance of each named net in fF, a total equal to it passing "
                             "(default %(default)s); 'none' judges no net")
    options = parser.parse_args(argv)
    path = Path(options.netlist)
    cell = options.cell or path.stem

    nets = MIRROR if options.nets is None else options.nets
    compared = options.compare
    if compared is None:
        compared = COMPARED if options.nets is None else options.nets

    try:
        mirror_pairs = read_pairs(nets, "--nets")
        compared_pairs = read_pairs(compared, "--compare")
        allowance = read_allowance(options.allowance, "--allowance")
        lines, misses = report(path, cell, mirror_pairs, compared_pairs, allowance)
    except BalanceError as error:
        print(f"balance.py: {error}", file=sys.stderr)
        return UNREAD
    print("\n".join(lines))
    for miss in misses:
        print(f"balance.py: {cell}: {miss}", file=sys.stderr)
    return OVER if misses else 0


if __name__ == "__main__":
    sys.exit(main())
