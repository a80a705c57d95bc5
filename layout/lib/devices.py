from .kit import db, LAYERS, LIBRARY, CONT, CONT_IN_POLY, VIA, VIA1_IN_METAL1, VIA_END, METAL1_SPACE, \
    METAL1_AREA, METAL_AREA, snap

# SCHEME
# A transistor's Metal2 straps, from the top of its Metal1 fingers: the gate
# strap above them over the poly strap, the drain strap and then the source
# strap below, the fingers running down to reach the source strap.
STRAP = 240
STRAP_SPACE = 220
DRAIN_TOP = -40
SOURCE_TOP = DRAIN_TOP - STRAP - STRAP_SPACE
GATE_BOTTOM = METAL1_SPACE
POLY_STRAP = CONT + 2 * CONT_IN_POLY
POLY_OVERLAP = 50
POLY_TO_ACTIV = 70
RISER = 200
RISER_PITCH = 440
VIA_REACH = VIA // 2 + VIA_END
PAD = VIA + 2 * VIA1_IN_METAL1
SPREAD_PITCH = 4000


def um(nm):
    return "%gu" % (nm / 1000.0)


def box(left, bottom, right, top):
    return db.Box(int(left), int(bottom), int(right), int(top))


def square(x, y, size):
    half = size // 2
    return box(x - half, y - half, x - half + size, y - half + size)


def horizontal(low, high, y, width):
    return box(low, y - width // 2, high, y - width // 2 + width)


def vertical(x, low, high, width):
    return box(x - width // 2, low, x - width // 2 + width, high)


def at_least(shape, length, area):
    """Lengthen a horizontal bar about its centre to the given length and area."""
    needed = max(length, -(-area // shape.height()))
    if shape.width() >= needed:
        return shape
    grow = snap((needed - shape.width()) / 2 + 2)
    return box(shape.left - grow, shape.bottom, shape.right + grow, shape.top)


ORIENTATIONS = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.M0, (True, True): db.Trans.R180}


class Riser:
    def __init__(self, net, x, y):
        self.net = net
        self.x = x
        self.y = y


class Transistor:
    def __init__(self, layout, kind, width, length, fingers, nets, name):
        self.layout = layout
        self.kind = kind
        self.name = name
        self.nets = nets
        self.cell = layout.create_cell(kind, LIBRARY, {"w": um(width), "l": um(length), "ng": str(fingers)})
        if self.cell is None:
            raise RuntimeError("the kit's library %s gave no %s PCell; is KLAYOUT_PATH set?" % (LIBRARY, kind))
        self.shapes = {}
        self.risers = []
        self.trans = db.Trans()
        self.measure()
        self.strap()

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def add(self, layer, shape):
        self.shapes.setdefault(layer, []).append(shape)

    # PCELL GEOMETRY
    def measure(self):
        self.activ = self.region("Activ").bbox()
        gates = self.region("GatPoly") & self.region("Activ")
        self.gates = sorted((polygon.bbox() for polygon in gates.each()), key=lambda shape: shape.left)
        self.poly = self.region("GatPoly").bbox()
        fingers = self.region("Metal1").each()
        self.fingers = sorted((polygon.bbox() for polygon in fingers), key=lambda shape: shape.left)
        if len(self.fingers) != len(self.gates) + 1:
            raise RuntimeError("%s: the PCell drew %d Metal1 fingers for %d gates"
                               % (self.name, len(self.fingers), len(self.gates)))
        if not self.region("Cont").interacting(self.region("Metal1")).count() >= len(self.fingers):
            raise RuntimeError("%s: the PCell drew fingers without contacts; give a finger width on a 10 nm grid"
                               % self.name)
        self.finger_top = max(shape.top for shape in self.fingers)
        self.implant = self.region("pSD").bbox()

    # STRAPS
    def strap(self):
        top = self.finger_top
        middle = snap(self.activ.center().x)
        self.middle = middle
        rows = {"s": top + SOURCE_TOP - STRAP // 2, "d": top + DRAIN_TOP - STRAP // 2,
                "g": top + GATE_BOTTOM + STRAP // 2}
        bottom = rows["s"] - VIA_REACH
        contacts = [snap(gate.center().x) for gate in self.gates]
        fingers = {terminal: [finger.center().x for index, finger in enumerate(self.fingers)
                              if "sd"[index % 2] == terminal] for terminal in "sd"}
        pitch = min(right.center().x - left.center().x for left, right in zip(self.fingers, self.fingers[1:]))
        # A long channel puts its fingers and gate contacts far apart. Straps across them would run over the
        # gates for the whole length, so each finger and contact gets a column of its own instead, and the
        # channel track joins them.
        spread = pitch >= SPREAD_PITCH
        if spread:
            columns = dict(fingers, g=contacts)
        else:
            columns = {"s": [middle - RISER_PITCH], "g": [middle], "d": [middle + RISER_PITCH]}

        # FINGERS
        for index, finger in enumerate(self.fingers):
            x = finger.center().x
            terminal = "sd"[index % 2]
            self.add("Metal1", box(finger.left, bottom, finger.right, top))
            self.add("Metal1", box(x - PAD // 2, rows[terminal] - VIA_REACH, x + PAD // 2, rows[terminal] + VIA_REACH))
            self.add("Via1", square(x, rows[terminal], VIA))

        # GATE
        y = rows["g"]
        half = CONT // 2 + CONT_IN_POLY
        # Under 0.3 um the PCell centres a narrow finger on taller contact pads, and its gates stop short of
        # the strap; the strap then reaches down to them, clear of the pads.
        low = min(y - POLY_STRAP // 2, max(self.poly.top - POLY_OVERLAP, self.activ.top + POLY_TO_ACTIV))
        if spread:
            for x in contacts:
                self.add("GatPoly", box(x - half, low, x + half, y + POLY_STRAP // 2))
                self.add("Metal1", at_least(horizontal(x - VIA_REACH, x + VIA_REACH, y, STRAP), 0, METAL1_AREA))
        else:
            self.add("GatPoly", box(min(self.gates[0].left, contacts[0] - half), low,
                                    max(self.gates[-1].right, contacts[-1] + half), y + POLY_STRAP // 2))
            reach = min(contacts + [middle]) - VIA_REACH, max(contacts + [middle]) + VIA_REACH
            self.add("Metal1", at_least(horizontal(reach[0], reach[1], y, STRAP), 0, METAL1_AREA))
        for x in contacts:
            self.add("Cont", square(x, y, CONT))
            self.add("Via1", square(x, y, VIA))

        # METAL2 STRAPS
        for terminal in "sdg":
            xs = contacts if terminal == "g" else fingers[terminal]
            for column in columns[terminal]:
                reach = [column] if spread else xs + [column]
                bar = horizontal(min(reach) - VIA_REACH, max(reach) + VIA_REACH, rows[terminal], STRAP)
                self.add("Metal2", at_least(bar, 0, METAL_AREA))
                self.add("Via2", square(column, rows[terminal], VIA))
                self.risers.append(Riser(self.nets[terminal], column, rows[terminal]))

        # EXTENT
        extent = self.activ + self.poly
        if not self.implant.empty():
            extent += self.implant
        for shapes in self.shapes.values():
            for shape in shapes:
                extent += shape
        for riser in self.risers:
            extent += vertical(riser.x, riser.y, riser.y, RISER)
        self.extent = extent

    # PLACEMENT
    def reach(self, mirror):
        """Extent left and right of the gate column, as drawn mirrored or not."""
        left, right = self.middle - self.extent.left, self.extent.right - self.middle
        return (right, left) if mirror else (left, right)

    def place(self, column, mirror, flip):
        """Put the gate column at x = column and the extent's bottom at y = 0, mirrored left to right and
        flipped upside down as asked."""
        turn = ORIENTATIONS[(mirror, flip)]
        middle = turn * db.Point(self.middle, 0)
        self.trans = db.Trans(column - middle.x, -self.extent.transformed(turn).bottom) * turn

    def lift(self, dy):
        self.trans = db.Trans(0, dy) * self.trans

    @property
    def box(self):
        return self.extent.transformed(self.trans)

    def placed_risers(self):
        placed = []
        for riser in self.risers:
            point = self.trans * db.Point(riser.x, riser.y)
            placed.append(Riser(riser.net, point.x, point.y))
        return placed

    def implant_box(self):
        return self.implant.transformed(self.trans) if not self.implant.empty() else db.Box()

    # DRAWING
    def draw(self, target):
        target.insert(db.CellInstArray(self.cell.cell_index(), self.trans))
        for layer, shapes in self.shapes.items():
            index = self.layout.layer(*LAYERS[layer])
            for shape in shapes:
                target.shapes(index).insert(shape.transformed(self.trans))
