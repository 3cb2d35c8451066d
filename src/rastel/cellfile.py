"""Cells of a team's own sizes, listed in a TOML file as a name, a primitive kind and parameters."""

import tomllib
from pathlib import Path

from .errors import ParameterError
from .primitives.current_mirror import CurrentMirror
from .primitives.device_array import DeviceArray
from .primitives.diff_pair import DiffPair
from .primitives.guard_ring import GuardedDevice
from .primitives.latch_pair import LatchPair

PRIMITIVES = {
    "guard_ring": GuardedDevice,
    "diff_pair": DiffPair,
    "latch_pair": LatchPair,
    "device_array": DeviceArray,
    "current_mirror": CurrentMirror,
}


class CellFileError(ValueError):
    """A cells file that cannot be read as a list of cells; the message is one line."""


def read(path):
    """The primitive objects that a cells file lists, in its order; nothing is drawn or written."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellFileError(f"cells file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CellFileError(f"cells file {path} cannot be read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CellFileError(f"cells file {path} is not TOML: {error}") from None

    extra = sorted(set(data) - {"cell"})
    if extra:
        raise CellFileError(f"cells file {path} holds {extra[0]!r}; it holds only [[cell]] tables")
    tables = data.get("cell")
    if not isinstance(tables, list) or not tables or not all(isinstance(t, dict) for t in tables):
        raise CellFileError(f"cells file {path} lists no [[cell]] table")

    cells, names = [], set()
    for index, table in enumerate(tables, start=1):
        where = f"cell {index} of {path}"
        if "name" not in table:
            raise CellFileError(f"{where} has no name")
        if "primitive" not in table:
            raise CellFileError(f"{where} names no primitive; give one of {', '.join(PRIMITIVES)}")
        kind = table["primitive"]
        if not isinstance(kind, str) or kind not in PRIMITIVES:
            raise CellFileError(f"{where}: primitive {kind!r} is not one of {', '.join(PRIMITIVES)}")
        parameters = {key: value for key, value in table.items() if key != "primitive"}
        try:
            cell = PRIMITIVES[kind](**parameters)
        except ParameterError as error:
            raise ParameterError(f"{where}: {error}") from None
        if cell.name in names:
            raise CellFileError(f"{where}: name {cell.name!r} is listed twice")
        names.add(cell.name)
        cells.append(cell)
    return cells
