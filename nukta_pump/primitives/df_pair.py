"""Matched pair with dummy fingers at both ends."""

# cell name: generator of the cell in a given layout, for nukta_pump.library
CELLS = {}
