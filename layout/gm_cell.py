import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import build, read

circuit = read(netlist, "gm_cell")


# M8 ROWS
# Each finger of M8 is a part of its own, so that the fingers of the two halves alternate along every row.
# A row reads the same from both ends with the halves swapped, and every other row starts with half b.
def tails(rows):
    fingers = circuit.device("M8a").fingers
    parts = {half: ["M8%s:%dof%d" % (half, part, fingers) for part in range(fingers, 0, -1)] for half in "ab"}
    listed = []
    for row in range(rows):
        count = 2 * (fingers // rows + (row < fingers % rows))
        first, second = "ab" if row % 2 == 0 else "ba"
        listed.append(("nmos", " ".join(parts[first if index % 2 == 0 else second].pop()
                                        for index in range(count))))
    return listed


build(netlist, out, [
    # PMOS TAILS AND LOADS
    ("pmos", "M5a:1of2 M5b:1of2 LXaP LDaP LDbP LXbP M5a:2of2 M5b:2of2"),
    # PMOS INPUTS
    # Each device has two parts in each row, and its twin of the other half lies at the mirror places. The
    # twins swap places from one row to the next, so that each device has its centroid on the centre line.
    # The tail link sits in the lower row, whose neighbour across the channel carries the rail its gate takes.
    ("pmos", "dummy M3a:1of4 M1a:1of4 M3b:1of4 M1b:1of4 M1a:2of4 M3a:2of4 M1b:2of4 M3b:2of4 dummy"),
    ("pmos", "dummy M3b:3of4 M1b:3of4 M3a:3of4 M1a:3of4 MC1 M1b:4of4 M3b:4of4 M1a:4of4 M3a:4of4 dummy"),
    # NMOS INPUTS
    # The parts form a Latin square of four rows, each device once in every row and once in every column,
    # with its twin at the mirror place. The other tail link sits in the upper row, across from the PMOS rows.
    ("nmos", "dummy M2a:1of4 M4a:1of4 MC2 M4b:1of4 M2b:1of4 dummy"),
    ("nmos", "dummy M4b:2of4 M2b:2of4 M2a:2of4 M4a:2of4 dummy"),
    ("nmos", "dummy M2b:3of4 M4b:3of4 M4a:3of4 M2a:3of4 dummy"),
    ("nmos", "dummy M4a:4of4 M2a:4of4 M2b:4of4 M4b:4of4 dummy"),
    # NMOS TAILS AND LOADS
    ("nmos", "M6a:1of2 M6b:1of2 LXaN LDaN LDbN LXbN M6a:2of2 M6b:2of2"),
] + tails(3) + [
    # BIAS CAPACITOR
    ("passive", "CB"),
])
