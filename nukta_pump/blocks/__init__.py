"""Blocks of the pump, each a schematic writer over the primitives and, later, a layout."""
