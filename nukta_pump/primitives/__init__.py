"""Layout primitives of nukta-pump, each a generator of a layout cell and its own SPICE subcircuit."""

from .base import Component, Port
from .mosfet import mosfet
from .guard_ring import guard_ring
from .dnw_wrap import dnw_wrap
from .bd_pair import bd_pair

__all__ = ["Component", "Port", "mosfet", "guard_ring", "dnw_wrap", "bd_pair"]
