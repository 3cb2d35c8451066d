"""Parameterised SKY130 analog primitives drawn as Magic Tcl, with xschem views."""

__version__ = "0.1.0"
