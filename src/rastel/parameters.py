"""Kinds of primitive parameters, each checked for its type before anything is drawn."""

import functools
import inspect
import math
import re

from . import tech
from .errors import ParameterError

ROW_LIMIT = 1_000_000  # nm; a longer row is refused before its fingers are laid out
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def _what(value):
    if isinstance(value, bool):
        return "a boolean"
    if isinstance(value, str):
        return "text"
    if isinstance(value, float):
        return "a fraction" if value != int(value) else "a number with a decimal point"
    if isinstance(value, int):
        return "a whole number"
    return f"a {type(value).__name__}"


def number(value, name):
    """A length in um: an int or a float, never a boolean or text."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} {value!r} must be a length in um, not {_what(value)}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} {value!r} must be a finite length in um")
    return value


def on_grid(value, name):
    """A parameter in micrometres as nanometres; a value off the grid is refused, never rounded."""
    nanometres = number(value, name) * 1000
    snapped = tech.snap(nanometres)
    if abs(nanometres - snapped) > 1e-6:
        raise ParameterError(f"{name} {value:g} um is off the {tech.GRID} nm grid")
    return snapped


def count(value, name):
    """A whole count: an int, never a fraction, a float, a boolean or text."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} {value!r} must be a whole count, not {_what(value)}")
    return value


def text(value, name):
    if not isinstance(value, str):
        raise ParameterError(f"{name} {value!r} must be text, not {_what(value)}")
    return value


def optional_text(value, name):
    return None if value is None else text(value, name)


def cell_name(value, name):
    text(value, name)
    if not NAME.match(value):
        raise ParameterError(f"{name} {value!r} must be letters, digits and underscores, not starting with a digit")
    return value


def box(value, name):
    """None, or four lengths in um (x0, y0, x1, y1)."""
    if value is None:
        return None
    if isinstance(value, (str, bytes)) or not isinstance(value, (list, tuple)) or len(value) != 4:
        raise ParameterError(f"{name} {value!r} must be four lengths in um (x0, y0, x1, y1)")
    return tuple(number(item, name) for item in value)


def nets(keys):
    """A checker of a mapping from some of the given terminal keys to net names."""

    def check(value, name):
        if value is None:
            return {}
        if not isinstance(value, dict):
            raise ParameterError(f"{name} {value!r} must map terminals ({', '.join(keys)}) to net names")
        for key, net in value.items():
            if key not in keys:
                raise ParameterError(f"{name} has no terminal {key!r}; it takes {', '.join(keys)}")
            if not isinstance(net, str) or not NAME.match(net):
                raise ParameterError(f"{name} {key} = {net!r} must be a net name of letters, digits and underscores")
        return dict(value)

    check.keys = tuple(keys)
    return check


def checked(init, kinds, label):
    """Wrap a constructor so that every argument is bound and checked by its kind first."""
    signature = inspect.signature(init)
    names = [p for p in signature.parameters if p != "self"]
    unkinded = [p for p in names if p not in kinds]
    if unkinded:
        raise TypeError(f"{label} gives no kind for its parameters {', '.join(unkinded)}")

    @functools.wraps(init)
    def wrapper(self, *args, **keywords):
        try:
            bound = signature.bind(self, *args, **keywords)
        except TypeError as error:
            unknown = [key for key in keywords if key not in names]
            if unknown:
                raise ParameterError(
                    f"{label} has no parameter {unknown[0]!r}; it takes {', '.join(names)}"
                ) from None
            raise ParameterError(f"{label}: {error}") from None
        bound.apply_defaults()
        for key in names:
            bound.arguments[key] = kinds[key](bound.arguments[key], key)
        return init(*bound.args, **bound.kwargs)

    return wrapper


def row_length(fingers, borders_shared, dummies, l):
    """Length in nm of a finger row before it is laid out.

    fingers lists each slot's finger count, borders_shared tells for each pair of neighbouring
    slots whether they share their border diffusion (otherwise an off dummy separates them).
    """
    gates = sum(fingers) + 2 * dummies + sum(1 for shared in borders_shared if not shared)
    columns = gates + 1
    return 2 * tech.END_COLUMN + (columns - 2) * tech.INNER_COLUMN + gates * l


def check_row_length(length, what="row"):
    if length > ROW_LIMIT:
        raise ParameterError(
            f"{what} would be {length / 1000:g} um long, over the {ROW_LIMIT / 1000:g} um limit"
        )


DEVICE_KEYS = ("name", "fingers", "d", "g", "s")
OPTIONAL_DEVICE_KEYS = ("flip",)  # true starts the device's fingers on its drain


def device_list(value, name):
    """A list of devices, each a table of a name, a finger count and its d, g and s nets."""
    if isinstance(value, (str, bytes, dict)) or not isinstance(value, (list, tuple)) or not value:
        raise ParameterError(f"{name} must be a list of one or more devices, each with {', '.join(DEVICE_KEYS)}")
    devices = []
    for index, device in enumerate(value, start=1):
        where = f"{name} {index}"
        if not isinstance(device, dict):
            raise ParameterError(f"{where} {device!r} must be a table of {', '.join(DEVICE_KEYS)}")
        missing = [key for key in DEVICE_KEYS if key not in device]
        unknown = [key for key in device if key not in DEVICE_KEYS + OPTIONAL_DEVICE_KEYS]
        if missing or unknown:
            wrong = f"lacks {missing[0]!r}" if missing else f"has no key {unknown[0]!r}"
            raise ParameterError(f"{where} {wrong}; a device takes {', '.join(DEVICE_KEYS)}")
        for key in ("name", "d", "g", "s"):
            text(device[key], f"{where} {key}")
            if not NAME.match(device[key]):
                raise ParameterError(f"{where} {key} {device[key]!r} must be letters, digits and underscores")
        count(device["fingers"], f"{where} fingers")
        if not isinstance(device.get("flip", False), bool):
            raise ParameterError(f"{where} flip {device['flip']!r} must be true or false")
        devices.append({"flip": False, **device})
    return devices


def ratios(value, name):
    """Mirror ratios as a list of whole counts or as text such as '1:1:2'."""
    if isinstance(value, str):
        parts = value.split(":")
        if len(parts) < 2 or not all(part.isdigit() for part in parts):
            raise ParameterError(f"{name} {value!r} must be whole counts joined by colons, such as '1:2'")
        value = [int(part) for part in parts]
    if not isinstance(value, (list, tuple)) or len(value) < 2:
        raise ParameterError(f"{name} {value!r} must list the reference and at least one output")
    counts = [count(item, name) for item in value]
    if min(counts) < 1:
        raise ParameterError(f"{name} {':'.join(map(str, counts))} holds a count under 1")
    return counts


def net_maps(value, name):
    """For some members, a map from their own pin names to the group's nets."""
    if value is None:
        return {}
    if not isinstance(value, dict):
        raise ParameterError(f"{name} {value!r} must map member names to tables of pin = net")
    for member, pins in value.items():
        if not isinstance(pins, dict):
            raise ParameterError(f"{name} {member} {pins!r} must be a table of pin = net")
        for pin, net in pins.items():
            if not isinstance(pin, str) or not isinstance(net, str) or not NAME.match(net):
                raise ParameterError(f"{name} {member} {pin} = {net!r} must name a net of letters, digits and underscores")
    return {member: dict(pins) for member, pins in value.items()}



def side_map(value, name):
    """For some nets, the side of the stacks on which they are joined: left, right or both."""
    if value is None:
        return {}
    if not isinstance(value, dict):
        raise ParameterError(f"{name} {value!r} must map nets to left, right or both")
    for net, side in value.items():
        if side not in ("left", "right", "both"):
            raise ParameterError(f"{name} {net} = {side!r} is not left, right or both")
    return dict(value)



def pair_list(value, name):
    """Pairs of nets whose joining columns are drawn to one length."""
    if value is None:
        return []
    if isinstance(value, (str, bytes)) or not isinstance(value, (list, tuple)):
        raise ParameterError(f"{name} {value!r} must be a list of pairs of nets")
    for pair in value:
        if isinstance(pair, (str, bytes)) or not isinstance(pair, (list, tuple)) or len(pair) != 2 \
                or not all(isinstance(net, str) for net in pair) or pair[0] == pair[1]:
            raise ParameterError(f"{name} {pair!r} must be two different nets")
    return [tuple(pair) for pair in value]



def name_list(value, name):
    if value is None:
        return []
    if isinstance(value, (str, bytes)) or not isinstance(value, (list, tuple)):
        raise ParameterError(f"{name} {value!r} must be a list of member names")
    for item in value:
        if not isinstance(item, str):
            raise ParameterError(f"{name} {item!r} must be a member name")
    return list(value)

