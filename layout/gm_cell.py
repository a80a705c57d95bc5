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


# Rows fold to at least 100 um, the narrowest width we found that packs the tails best.
build(netlist, out, gm_rows.LOGIC + [
    # PMOS TAILS
    # A row holds one bank of both halves, half b mirrored, and folds where it is too wide.
    ("pmos", bank("P", 3)),
    ("pmos", bank("P", 2)),
    ("pmos", bank("P", 1)),
    ("pmos", bank("P", 0)),
    # INPUTS AND LOADS
    # Each device sits next to its twin of the other half, so that the halves share their surroundings and
    # a gradient curved about the centre still meets them alike. The long CM-load devices have rows of
    # their own, so that the input rows, which never fold, stay narrower than the tail rows.
    ("pmos", "LXaP LDaP LDbP LXbP"),
    ("pmos", "dummy M3a:1of2 M3b:1of2 M1a:1of2 M1b:1of2 MC1 M1b:2of2 M1a:2of2 M3b:2of2 M3a:2of2 dummy"),
    ("nmos", "dummy M4a:1of2 M4b:1of2 M2a:1of2 M2b:1of2 MC2 M2b:2of2 M2a:2of2 M4b:2of2 M4a:2of2 dummy"),
    ("nmos", "LXaN LDaN LDbN LXbN"),
    # NMOS TAILS
    ("nmos", bank("N", 0)),
    ("nmos", bank("N", 1)),
    ("nmos", bank("N", 2)),
    ("nmos", bank("N", 3)),
], width=100000)
