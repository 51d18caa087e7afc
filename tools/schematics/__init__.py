"""Generators of the xschem leaf cells."""

from . import ctle, demux, frontend, slicer, vga

MODULES = (frontend, vga, ctle, slicer, demux)
CELLS = {name: module for module in MODULES for name in module.CELLS}


def build(name):
    if name not in CELLS:
        raise ValueError(f"unknown cell {name!r}, the generated cells are {', '.join(CELLS)}")
    return CELLS[name].build(name)
