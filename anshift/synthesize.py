"""Synthesis step: lay a cell out from its schematic."""

from anshift import generator


def main(cell, template, root):
    """Lay the cell out with the gdstk generator; return the raw GDS path."""
    return generator.generate(cell, template, root)
