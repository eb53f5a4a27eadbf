from .devices import diode_pair, guard_ring, injector_strip, matched_pair, mirror, mosfet, via
from .magic import Cell, LayoutError, layout_main, write_gds
from .rules import LAYERS, MIN_WIDTH, RULES
from .passives import mim_array, xhigh_resistor
from .place import Board, drawn, place
from .trigger import trigger_inverter
from .taps import tap_row
from .logic import inverter, nand, nor, switch
