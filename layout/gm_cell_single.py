import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import build
import gm_rows


def bank(kind, number):
    return " ".join(gm_rows.bank(netlist, "gm_cell_single", kind, number))


# Half a alone folds to one tail device a row at its narrowest, so its rows fold to about the width of gm_cell.
build(netlist, out, gm_rows.LOGIC + [
    # PMOS TAILS
    ("pmos", bank("P", 3)),
    ("pmos", bank("P", 2)),
    ("pmos", bank("P", 1)),
    ("pmos", bank("P", 0)),
    # INPUTS
    ("pmos", "dummy M1a:1of2 M3a:1of2 M3a:2of2 M1a:2of2 dummy"),
    ("nmos", "dummy M2a:1of2 M4a:1of2 M4a:2of2 M2a:2of2 dummy"),
    # NMOS TAILS
    ("nmos", bank("N", 0)),
    ("nmos", bank("N", 1)),
    ("nmos", bank("N", 2)),
    ("nmos", bank("N", 3)),
], width=105000)
