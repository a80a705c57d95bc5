import os
import sys

import klayout.db as db

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL2_PIN, METAL3_TEXT = (10, 2), (30, 25)

# RULES
# Widths in um, as the layout library draws its rings.
RING = 0.36
RING_METAL = 0.26
IMPLANT_OVER_RING = 0.1
WELL_OVER_RING = 0.3
CONT_SIZE = 0.16
VIA_SIZE = 0.19
TIE_PAD = 0.4
TIE_LENGTH = 2.0
GAP = 0.2

# A ring is 6 by 4 um with its device in the middle. The NMOS ring lies at the origin, the PMOS ring above it.
NMOS_RING = (0.0, 0.0, 6.0, 4.0)
PMOS_RING = (0.0, 8.0, 6.0, 12.0)
CELL = "rings_cell"


def centre(frame):
    left, bottom, right, top = frame
    return (left + right) / 2, (bottom + top) / 2


def square(x, y, size):
    return db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.cells = {}

    def draw(self, layer, shape, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, layer, text, x, y, cell=None):
        self.draw(layer, db.DText(text, db.DTrans(x, y)), cell)

    # DEVICES
    # Each kind is a subcell placed by instance, as the kit's PCells are.
    def device(self, kind, x, y):
        if kind not in self.cells:
            cell = self.layout.create_cell(kind + "_device")
            self.draw(ACTIV, db.DBox(-1.0, -0.5, 1.0, 0.5), cell)
            self.draw(GATPOLY, db.DBox(-0.065, -0.7, 0.065, 0.7), cell)
            if kind == "pmos":
                self.draw(PSD, db.DBox(-1.2, -0.7, 1.2, 0.7), cell)
            self.cells[kind] = cell
        self.top.insert(db.DCellInstArray(self.cells[kind].cell_index(), db.DTrans(x, y)))

    def well(self, x, y):
        self.draw(NWELL, db.DBox(x - 1.5, y - 1.0, x + 1.5, y + 1.0))

    # RINGS
    def frame(self, outer, inner):
        return db.Region(outer.to_itype(self.layout.dbu)) - db.Region(inner.to_itype(self.layout.dbu))

    def ring(self, kind, frame, tap_gap=False, metal_gap=False, contacts=True, well=True):
        outer = db.DBox(*frame)
        inner = outer.enlarged(-RING, -RING)
        middle = outer.enlarged(-RING / 2, -RING / 2)
        x, y = centre(frame)
        activ = self.frame(outer, inner)
        half = RING_METAL / 2
        metal = self.frame(middle.enlarged(half, half), middle.enlarged(-half, -half))
        cut = db.Region(db.DBox(x - GAP / 2, inner.top - RING, x + GAP / 2, outer.top + RING).to_itype(self.layout.dbu))
        if tap_gap:
            activ -= cut
        if metal_gap:
            metal -= cut
        self.draw(ACTIV, activ)
        self.draw(METAL1, metal)
        if contacts:
            for point in ((middle.left, y), (middle.right, y), (middle.left + 1.0, middle.bottom),
                          (middle.right - 1.0, middle.top)):
                self.draw(CONT, square(point[0], point[1], CONT_SIZE))
        if kind == "p+":
            self.draw(PSD, self.frame(outer.enlarged(IMPLANT_OVER_RING, IMPLANT_OVER_RING),
                                      inner.enlarged(-IMPLANT_OVER_RING, -IMPLANT_OVER_RING)))
        elif well:
            self.draw(NWELL, outer.enlarged(WELL_OVER_RING, WELL_OVER_RING))
        else:
            self.draw(NWELL, self.frame(outer.enlarged(WELL_OVER_RING, WELL_OVER_RING),
                                        inner.enlarged(-WELL_OVER_RING, -WELL_OVER_RING)))

    # TIES
    # A tie runs from the middle of a ring's left or right side through Via1 and Metal2 to its label,
    # on Metal3 over Via2 for vssa and on a Metal2 pin for vdda.
    def tie(self, frame, supply, side="left", label_cell=None):
        left, bottom, right, top = frame
        y = centre(frame)[1]
        x = left + RING / 2 if side == "left" else right - RING / 2
        end = x - TIE_LENGTH if side == "left" else x + TIE_LENGTH
        self.draw(VIA1, square(x, y, VIA_SIZE))
        half = TIE_PAD / 2
        self.draw(METAL2, db.DBox(min(x, end) - half, y - half, max(x, end) + half, y + half))
        if supply == "vssa":
            self.draw(VIA2, square(end, y, VIA_SIZE))
            self.draw(METAL3, square(end, y, 2 * TIE_PAD))
            layer = METAL3_TEXT
        else:
            self.draw(METAL2_PIN, square(end, y, TIE_PAD))
            layer = METAL2_PIN
        if label_cell is not None:
            cell = self.layout.create_cell(label_cell)
            self.label(layer, supply, 0.0, 0.0, cell)
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(end, y)))
        else:
            self.label(layer, supply, end, y)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# CASES
def nmos_part(case, **ring):
    case.device("nmos", *centre(NMOS_RING))
    case.ring("p+", NMOS_RING, **ring)


def pmos_part(case):
    case.device("pmos", *centre(PMOS_RING))
    case.ring("n+", PMOS_RING)
    case.tie(PMOS_RING, "vdda")


def main(folder):
    os.makedirs(folder, exist_ok=True)

    case = Case()
    nmos_part(case)
    case.tie(NMOS_RING, "vssa")
    pmos_part(case)
    case.write(folder, "good")

    for name, ring in (("tap_gap", dict(tap_gap=True)), ("metal_gap", dict(metal_gap=True)),
                       ("no_contact", dict(contacts=False))):
        case = Case()
        nmos_part(case, **ring)
        case.tie(NMOS_RING, "vssa")
        pmos_part(case)
        case.write(folder, name)

    # Each device sits in a ring of the other kind, and each ring is tied to its own supply.
    case = Case()
    case.device("nmos", *centre(PMOS_RING))
    case.ring("n+", PMOS_RING, well=False)
    case.tie(PMOS_RING, "vdda")
    case.device("pmos", *centre(NMOS_RING))
    case.well(*centre(NMOS_RING))
    case.ring("p+", NMOS_RING)
    case.tie(NMOS_RING, "vssa")
    case.write(folder, "wrong_kind")

    case = Case()
    nmos_part(case)
    case.tie(NMOS_RING, "vdda")
    case.device("pmos", *centre(PMOS_RING))
    case.ring("n+", PMOS_RING)
    case.tie(PMOS_RING, "vssa")
    case.write(folder, "wrong_supply")

    case = Case()
    nmos_part(case)
    case.tie(NMOS_RING, "vssa")
    case.tie(NMOS_RING, "vdda", side="right")
    pmos_part(case)
    case.write(folder, "both_supplies")

    # The vssa label stands on a tie of its own, cut off from the ring.
    case = Case()
    nmos_part(case)
    case.tie((-4.0, 0.0, 2.0, 4.0), "vssa")
    pmos_part(case)
    case.write(folder, "untied")

    case = Case()
    nmos_part(case)
    case.tie(NMOS_RING, "vssa", label_cell="rings_label")
    pmos_part(case)
    case.write(folder, "subcell_label")

    case = Case()
    case.device("nmos", *centre(NMOS_RING))
    pmos_part(case)
    case.write(folder, "no_ring")

    case = Case()
    case.write(folder, "empty")

    case = Case()
    case.ring("p+", NMOS_RING)
    case.tie(NMOS_RING, "vssa")
    case.write(folder, "no_device")

    with open(os.path.join(folder, "good.gds"), "rb") as stream:
        data = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(data[: len(data) // 2])
    open(os.path.join(folder, "zero_bytes.gds"), "wb").close()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_cases.py FOLDER")
    main(sys.argv[1])
