"""Parameterised SKY130 analog primitives drawn as Magic Tcl, with xschem views."""

__version__ = "0.1.0"

from .errors import ParameterError
from .primitives.current_mirror import CurrentMirror
from .primitives.device_array import DeviceArray
from .primitives.diff_pair import DiffPair
from .primitives.guard_ring import GuardedDevice, GuardRing
from .primitives.latch_pair import LatchPair
from .primitives.row_group import RowGroup
from .views import BuildError, build

__all__ = ["BuildError", "CurrentMirror", "DeviceArray", "DiffPair", "GuardRing", "GuardedDevice", "LatchPair",
           "ParameterError", "RowGroup", "build"]
