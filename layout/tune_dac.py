import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import build, read
from lib.cell import SLOT_GAP, INNER
from lib.devices import Transistor
from lib.kit import db
from lib.route import CHANNEL_GUESS

circuit = read(netlist, "tune_dac")


# DEVICES
def named(pattern):
    """Names without the leading X, and devices, of those whose names match the pattern, in netlist order."""
    found = []
    for key, device in circuit.devices.items():
        name = key[1:] if key[0] in "Xx" else key
        if re.match(pattern + "$", name):
            found.append((name, device))
    if not found:
        raise ValueError("tune_dac has no device matching %s" % pattern)
    return found


def parts(name, count):
    return ["%s:%dof%d" % (name, part, count) for part in range(1, count + 1)]


# COMMON CENTROID
# Units fill rows of a grid whose first and last rows are shortened alike, so that every row stays centred
# and the grid is symmetric about its centre point. Each unit and its image through that point belong to one
# device. Pairs are dealt from the centre outwards, each device taking its next pair where it is furthest
# behind its share, so that every device spreads over all distances from the centre like the others.
def grid(total, centred, columns):
    """Lengths of the rows for so many units, nearest the given columns, with a centre slot if centred."""
    for width in sorted(range(1, 2 * columns), key=lambda width: (abs(width - columns), width)):
        for rows in (-(-total // width), -(-total // width) + 1):
            spare = rows * width - total
            lengths = [width - spare // 2 if row in (0, rows - 1) else width for row in range(rows)]
            centre = rows % 2 == 1 and lengths[rows // 2] % 2 == 1
            if rows > 1 and spare % 2 == 0 and spare // 2 < width and centre == centred:
                return lengths
    raise ValueError("%d units fill no symmetric grid" % total)


def pitch(device, fingers):
    """Distance in nm between neighbouring slots of units of so many fingers, across and down."""
    unit = Transistor(db.Layout(), device.kind, device.width_nm * fingers // device.fingers, device.length_nm,
                      fingers, dict(d="d", g="g", s="s"), device.name)
    return unit.extent.width() + SLOT_GAP, unit.extent.height() + 2 * INNER + CHANNEL_GUESS


def centroid(devices, columns, fingers):
    """Rows of entries for the devices, given as (name, device), cut into units of so many fingers."""
    across, down = pitch(devices[0][1], fingers)
    units = {name: device.fingers // fingers for name, device in devices}
    singles = [name for name, count in units.items() if count % 2]
    if len(singles) > 1:
        raise ValueError("%s cannot all take the centre slot" % " ".join(singles))
    lengths = grid(sum(units.values()), bool(singles), columns)
    slots = [(row, column) for row, length in enumerate(lengths) for column in range(length)]
    middle = (len(lengths) - 1) / 2.0

    def image(slot):
        row = len(lengths) - 1 - slot[0]
        return row, lengths[row] - 1 - slot[1]

    def distance(slot):
        row, column = slot
        x = (column - (lengths[row] - 1) / 2.0) * across
        y = (row - middle) * down
        return math.hypot(x, y), math.atan2(y, x)

    chosen = dict(zip([slot for slot in slots if image(slot) == slot], singles))
    pairs = {name: count // 2 for name, count in units.items()}
    dealt = dict.fromkeys(pairs, 0)
    for slot in sorted((slot for slot in slots if slot < image(slot)), key=distance):
        name = min((name for name in pairs if dealt[name] < pairs[name]),
                   key=lambda name: ((dealt[name] + 0.5) / pairs[name], pairs[name]))
        dealt[name] += 1
        chosen[slot] = chosen[image(slot)] = name
    numbers = {name: iter(parts(name, count)) for name, count in units.items()}
    return [" ".join(["dummy"] + [next(numbers[chosen[(row, column)]]) for column in range(length)] + ["dummy"])
            for row, length in enumerate(lengths)]


# GROUPS
buffers = [name for name, _ in named(r"B\w+P")]
sources = named(r"F\d*")
switches = [name for name, _ in named(r"S\d+")]
base = [name for name, _ in named(r"SF")]
mirror = [name for name, _ in named(r"RP\d+")]
loads = [name for name, _ in named(r"RN\d+")]
start = [name for name, _ in named(r"RS")]
resistor = [name for name, _ in named(r"RR")]
capacitor = [name for name, _ in named(r"CD")]
selects = [name for name, _ in named(r"E\d+[AB]")]
diodes = named(r"D\d+")

# LOGIC
# Each inverter has its PMOS right above its NMOS, so that both rows share gate columns. The first stages
# take the code bits at the cell's edge, and the second stages follow.
order = [name[:-1] for name in buffers if not name.endswith("TP")]
order += [name[:-1] for name in buffers if name.endswith("TP")]
rows = [("pmos", " ".join(name + "P" for name in order)), ("nmos", " ".join(name + "N" for name in order))]

# FINE SOURCES
# The binary sources and the base source F are cut into single fingers on one grid.
rows += [("pmos", row) for row in centroid(sources, 23, 1)]

# REFERENCE
# The mirror pair is cut in four, ABBA over BAAB.
one, other = parts(mirror[0], 4), parts(mirror[1], 4)
rows.append(("pmos", " ".join(["dummy", one[0], other[0], other[1], one[1], "dummy"])))
rows.append(("pmos", " ".join(["dummy", other[2], one[2], one[3], other[3], "dummy"])))

# SWITCHES
# The switches and the start-up device sit right above an NMOS row, whose ring feeds their gates on VSSA.
# That ring is narrow, so the devices with such gates lie about the centre.
switches.sort(key=lambda name: int(name[1:]))
halves = parts(base[0], 2)
rows.append(("pmos", " ".join(halves[:1] + switches[0::2][::-1] + start + switches[1::2] + halves[1:])))

# DEGENERATED PAIR
connected, degenerated = parts(loads[0], 2), parts(loads[1], 4)
rows.append(("nmos", " ".join(["dummy", degenerated[0], connected[0], degenerated[1], degenerated[2], connected[1],
                               degenerated[3], "dummy"])))

# PASSIVES
# The resistor lies by the pair it degenerates and the decoupling by the diode copies. The row faces the
# NMOS row above, whose ring feeds their VSSA ends.
rows.append(("passive", " ".join(resistor + capacitor)))

# DIODE COPIES
# The selects lie right above the copies, which are cut into pairs of fingers on one grid.
rows.append(("nmos", " ".join(selects)))
rows += [("nmos", row) for row in centroid(diodes, 12, 2)]

build(netlist, out, rows)
