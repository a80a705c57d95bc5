import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import build

build(netlist, out, [
    ("pmos", "dummy M5:1of2 M1 M8 M7 M3 M5:2of2 dummy"),
    ("nmos", "dummy M4:1of2 M2 M4:2of2 M6 M9 M10 dummy"),
])
