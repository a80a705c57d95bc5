import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import build
import gm_rows


def mirrored(names):
    """Names of half a, then the same names of half b in mirror order."""
    return " ".join(names + [name[:2] + "b" + name[3:] for name in reversed(names)])


def mains(kind, banks):
    return mirrored(gm_rows.mains(kind, banks))


def segments(kind, bit):
    return mirrored(gm_rows.segments(kind, bit))


build(netlist, out, gm_rows.LOGIC + [
    # PMOS TAILS
    # A row holds one segment of every bank, so that the banks line up from row to row and each fine bit
    # stays in one row.
    ("pmos", segments("P", 4)),
    ("pmos", segments("P", 3)),
    ("pmos", segments("P", 2)),
    ("pmos", segments("P", 1)),
    ("pmos", segments("P", 0)),
    ("pmos", mains("P", range(4))),
    # INPUTS AND LOADS
    # Each device sits next to its twin of the other half, so that the halves share their surroundings and
    # a gradient curved about the centre still meets them alike.
    ("pmos", "dummy M3a:1of2 M3b:1of2 M1a:1of2 M1b:1of2 LXaP LDaP MC1 LDbP LXbP "
             "M1b:2of2 M1a:2of2 M3b:2of2 M3a:2of2 dummy"),
    ("nmos", "dummy M4a:1of2 M4b:1of2 M2a:1of2 M2b:1of2 LXaN LDaN MC2 LDbN LXbN "
             "M2b:2of2 M2a:2of2 M4b:2of2 M4a:2of2 dummy"),
    # NMOS TAILS
    ("nmos", mains("N", range(1, 4))),
    ("nmos", mains("N", [0])),
    ("nmos", segments("N", 0)),
    ("nmos", segments("N", 1)),
    ("nmos", segments("N", 2)),
    ("nmos", segments("N", 3)),
    ("nmos", segments("N", 4)),
])
