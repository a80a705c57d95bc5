import functools
import re

from lib import read

# LOGIC
# Code complements, bank gates and segment enables, the same in gm_cell and gm_cell_single. Each pmos row has
# as many entries as the nmos row below it, so that their gate columns line up.
def gate(name, pmos, nmos):
    return ["%sP%s" % (name, part) for part in pmos], ["%sN%s" % (name, part) for part in nmos]


def logic():
    groups = [gate("Ifine4", [""], [""]), gate("Ifine3", [""], [""]), gate("Ifine2", [""], [""]),
              (["G0IP", "G0PB", "G0PA"], ["G0IN", "G0NB", "G0NA"]), (["G1P", "G1IP"], ["G1N", "G1IN"]),
              gate("Icoarse0", [""], [""]), gate("Icoarse1", [""], [""]),
              (["G2PA", "G2PB", "G2IP"], ["G2NA", "G2NB", "G2IN"]),
              gate("Ifine1", [""], [""]), gate("Ifine0", [""], [""])]
    rows = [sum((pmos for pmos, _ in groups), []), sum((nmos for _, nmos in groups), [])]
    for bit in range(5):
        pmos, nmos = [], []
        for bank, parts in ((0, "AB"), (1, "ABC"), (2, "ABC"), (3, "AB")):
            name = "E%d%d" % (bank, bit)
            pmos += ["%sP%s" % (name, part) for part in parts] + [name + "IP"]
            nmos += ["%sN%s" % (name, part) for part in parts] + [name + "IN"]
        rows[0] += pmos
        rows[1] += nmos
    return [("pmos", " ".join(rows[0])), ("nmos", " ".join(rows[1]))]


LOGIC = logic()


# TAILS OF HALF A
@functools.lru_cache(maxsize=None)
def circuit(netlist, cell):
    return read(netlist, cell)


# A bank's devices in netlist order, each tail finger its own entry, so that a long bank folds between any two
# fingers.
def bank(netlist, cell, kind, number):
    pattern = re.compile(r"^[TS]%sa%d(F\d)?(K\d+)?$" % (kind, number))
    names = []
    for key, device in circuit(netlist, cell).devices.items():
        name = key[1:] if key[0] in "Xx" else key
        if not pattern.match(name):
            continue
        if name.startswith("T") and device.fingers > 1:
            names += ["%s:%dof%d" % (name, part, device.fingers) for part in range(1, device.fingers + 1)]
        else:
            names.append(name)
    if not names:
        raise ValueError("%s has no tail devices of %s bank %d" % (cell, kind, number))
    return names
