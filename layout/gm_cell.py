import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import build


def mirrored(names):
    """Names of half a, then the same names of half b in mirror order."""
    return " ".join(names + [name[:2] + "b" + name[3:] for name in reversed(names)])


def mains(kind, banks):
    return mirrored([name % (kind, bank) for bank in banks for name in ("T%sa%d", "S%sa%d")])


def segments(kind, bit):
    return mirrored([name % (kind, bank, bit) for bank in range(4) for name in ("T%sa%dF%d", "S%sa%dF%d")])


build(netlist, out, [
    # LOGIC
    ("pmos", "Ifine4P Ifine3P Ifine2P D0IP D0PB D0PA D1PA D1PB D1IP Icoarse0P Icoarse1P "
             "D2IP D2PB D2PA D3PA D3PB D3IP Ifine1P Ifine0P"),
    ("nmos", "Ifine4N Ifine3N Ifine2N D0IN D0NB D0NA D1NA D1NB D1IN Icoarse0N Icoarse1N "
             "D2IN D2NB D2NA D3NA D3NB D3IN Ifine1N Ifine0N"),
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
