from .netlist import read, NetlistError
from .cell import build, Drawing, LayoutError
