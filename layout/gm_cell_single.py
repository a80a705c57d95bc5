import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import build
import gm_rows


def mains(kind):
    return " ".join(gm_rows.mains(kind))


def segments(kind, bit):
    return " ".join(gm_rows.segments(kind, bit))


build(netlist, out, gm_rows.LOGIC + [
    # PMOS TAILS
    # A row holds one segment of every bank, so that the banks line up from row to row and each fine bit
    # stays in one row.
    ("pmos", segments("P", 4)),
    ("pmos", segments("P", 3)),
    ("pmos", segments("P", 2)),
    ("pmos", segments("P", 1)),
    ("pmos", segments("P", 0)),
    ("pmos", mains("P")),
    # INPUTS
    ("pmos", "dummy M1a:1of2 M3a:1of2 M3a:2of2 M1a:2of2 dummy"),
    ("nmos", "dummy M2a:1of2 M4a:1of2 M4a:2of2 M2a:2of2 dummy"),
    # NMOS TAILS
    ("nmos", mains("N")),
    ("nmos", segments("N", 0)),
    ("nmos", segments("N", 1)),
    ("nmos", segments("N", 2)),
    ("nmos", segments("N", 3)),
    ("nmos", segments("N", 4)),
])
