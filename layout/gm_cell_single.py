import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import build


# M8 ROWS
# A part of whole fingers a row.
def tails(rows):
    return [("nmos", "M8a:%dof%d" % (part, rows)) for part in range(1, rows + 1)]


build(netlist, out, [
    # PMOS TAIL
    ("pmos", "M5a:1of2 M5a:2of2"),
    # PMOS INPUTS
    # Each device has a part at both ends of the centre in each row, and the devices swap places from one
    # row to the next.
    ("pmos", "dummy M3a:1of4 M1a:1of4 M1a:2of4 M3a:2of4 dummy"),
    ("pmos", "dummy M1a:3of4 M3a:3of4 M3a:4of4 M1a:4of4 dummy"),
    # NMOS INPUTS
    # Each device lies left of the centre in the outer rows and right of it in the inner rows.
    ("nmos", "dummy M2a:1of4 M4a:1of4 dummy"),
    ("nmos", "dummy M4a:2of4 M2a:2of4 dummy"),
    ("nmos", "dummy M4a:3of4 M2a:3of4 dummy"),
    ("nmos", "dummy M2a:4of4 M4a:4of4 dummy"),
    # NMOS TAIL
    ("nmos", "M6a:1of2 M6a:2of2"),
] + tails(3))
