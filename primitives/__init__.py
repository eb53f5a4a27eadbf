from .devices import guard_ring, injector_strip, mosfet
from .magic import Cell, LayoutError, write_gds
from .rules import LAYERS, MIN_WIDTH, RULES
