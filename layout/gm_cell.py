import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import build
import gm_rows


def mirrored(names):
    """Names of half a, then the same names of half b in mirror order."""
    return " ".join(names + [name[:2] + "b" + name[3:] for name in reversed(names)])


def bank(kind, number):
    return mirrored(gm_rows.bank(netlist, "gm_cell", kind, number))


# Rows fold to at least 100 um, the narrowest width we found that packs the tails best, unless a row that
# never folds is wider.
build(netlist, out, gm_rows.LOGIC + [
    # PMOS TAILS
    # A row holds one bank of both halves, half b mirrored, and folds where it is too wide.
    ("pmos", bank("P", 3)),
    ("pmos", bank("P", 2)),
    ("pmos", bank("P", 1)),
    ("pmos", bank("P", 0)),
    # INPUTS AND LOADS
    # Each device sits next to its twin of the other half, so that the halves share their surroundings and
    # a gradient curved about the centre still meets them alike. The inverters fill two rows of each kind,
    # the inner one with the halves swapped. These rows never fold, and the nmos pair sets the cell's width.
    # The tail links sit in the inner rows, whose neighbours across the channel carry the rails that their
    # gates take. The CM-load devices have rows of their own.
    ("pmos", "LXaP LDaP LDbP LXbP"),
    ("pmos", "dummy M3a:1of4 M3b:1of4 M1a:1of4 M1b:1of4 M1b:2of4 M1a:2of4 M3b:2of4 M3a:2of4 dummy"),
    ("pmos", "dummy M3b:3of4 M3a:3of4 M1b:3of4 M1a:3of4 MC1 M1a:4of4 M1b:4of4 M3a:4of4 M3b:4of4 dummy"),
    ("nmos", "dummy M4b:3of4 M4a:3of4 M2b:3of4 M2a:3of4 MC2 M2a:4of4 M2b:4of4 M4a:4of4 M4b:4of4 dummy"),
    ("nmos", "dummy M4a:1of4 M4b:1of4 M2a:1of4 M2b:1of4 M2b:2of4 M2a:2of4 M4b:2of4 M4a:2of4 dummy"),
    ("nmos", "LXaN LDaN LDbN LXbN"),
    # NMOS TAILS
    ("nmos", bank("N", 0)),
    ("nmos", bank("N", 1)),
    ("nmos", bank("N", 2)),
    ("nmos", bank("N", 3)),
], width=100000)
