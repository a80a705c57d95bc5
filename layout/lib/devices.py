from .kit import db, LAYERS, LIBRARY, CONT, CONT_IN_POLY, VIA, VIA1_IN_METAL1, VIA_END, METAL1_SPACE, \
    METAL1_AREA, METAL_AREA, GRID, TOP_VIA, TOP_VIA_IN_METAL5, TOP_VIA_IN_TOP_METAL, TOP_METAL_WIDTH, \
    WIDE_METAL_SPACE, snap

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

# A passive device's terminal reaches its riser through a stack of vias and square pads, from its own metal
# to the Metal2 pad under the riser. The MIM's risers lie at either side of its middle, above its plates.
PASSIVES = {"cap_cmim": "cmim", "rppd": "rppd"}
LADDER = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
STACK_PAD = 400
ISLAND = snap(TOP_VIA + 2 * TOP_VIA_IN_METAL5 + 2 * GRID)
PLATE_RISER = 2000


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


class Item:
    """A PCell of the kit in a row, with the straps or via stacks that bring its terminals to risers."""

    def __init__(self, layout, pcell, params, nets, name):
        self.layout = layout
        self.name = name
        self.nets = nets
        self.cell = layout.create_cell(pcell, LIBRARY, params)
        if self.cell is None:
            raise RuntimeError("the kit's library %s gave no %s PCell; is KLAYOUT_PATH set?" % (LIBRARY, pcell))
        self.shapes = {}
        self.risers = []
        self.turn = db.Trans()
        self.trans = db.Trans()
        self.implant = db.Box()

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged().transformed(self.turn)

    def add(self, layer, shape):
        self.shapes.setdefault(layer, []).append(shape)

    def outline(self, *boxes):
        extent = db.Box()
        for shape in boxes:
            extent += shape
        for shapes in self.shapes.values():
            for shape in shapes:
                extent += shape
        for riser in self.risers:
            extent += vertical(riser.x, riser.y, riser.y, RISER)
        return extent

    # PLACEMENT
    def reach(self, mirror):
        """Extent left and right of the middle column, as drawn mirrored or not."""
        left, right = self.middle - self.extent.left, self.extent.right - self.middle
        return (right, left) if mirror else (left, right)

    def place(self, column, mirror, flip):
        """Put the middle column at x = column and the extent's bottom at y = 0, mirrored left to right and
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
        target.insert(db.CellInstArray(self.cell.cell_index(), self.trans * self.turn))
        for layer, shapes in self.shapes.items():
            index = self.layout.layer(*LAYERS[layer])
            for shape in shapes:
                target.shapes(index).insert(shape.transformed(self.trans))


class Transistor(Item):
    def __init__(self, layout, kind, width, length, fingers, nets, name):
        Item.__init__(self, layout, kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, nets, name)
        self.kind = kind
        self.measure()
        self.strap()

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

        self.extent = self.outline(self.activ, self.poly, self.implant)


class Passive(Item):
    """A MIM capacitor or a poly resistor of one segment. The resistor is turned to lie along its row, with a
    riser at each end. The capacitor's risers lie above its plates, on the side where a transistor's straps lie."""

    def __init__(self, layout, model, width, length, nets, name):
        Item.__init__(self, layout, PASSIVES[model], {"w": um(width), "l": um(length)}, nets, name)
        self.model = model
        if model == "rppd":
            self.turn = db.Trans(db.Trans.R90)
            self.heads()
        else:
            self.plates()
        body = self.cell.bbox().transformed(self.turn)
        self.middle = snap(body.center().x)
        self.extent = self.outline(body)

    def stack(self, net, x, y, metal):
        low = min(LADDER.index(metal), LADDER.index("Metal2"))
        high = max(LADDER.index(metal), LADDER.index("Via2"))
        for layer in LADDER[low:high + 1]:
            if layer != metal:
                self.add(layer, square(x, y, VIA if layer.startswith("Via") else STACK_PAD))
        self.risers.append(Riser(net, x, y))

    # RESISTOR
    def heads(self):
        for head, net in zip(sorted((polygon.bbox() for polygon in self.region("Metal1").each()),
                                    key=lambda shape: shape.left), (self.nets["plus"], self.nets["minus"])):
            centre = head.center()
            self.stack(net, snap(centre.x), snap(centre.y), "Metal1")

    # CAPACITOR
    def plates(self):
        bottom, top = self.region("Metal5").bbox(), self.region("TopMetal1").bbox()
        y = bottom.top + WIDE_METAL_SPACE + ISLAND // 2
        x = snap(bottom.center().x)
        left, right = x - PLATE_RISER, x + PLATE_RISER
        self.add("Metal5", box(right - ISLAND // 2, bottom.top - GRID, right + ISLAND // 2, y + ISLAND // 2))
        self.stack(self.nets["minus"], right, y, "Metal5")
        # The top plate has no Metal5 of its own, so a tab of TopMetal1 takes it out past the bottom plate to
        # an island of Metal5 a wide metal's space away.
        self.add("TopMetal1", box(left - TOP_METAL_WIDTH // 2, top.top - GRID, left + TOP_METAL_WIDTH // 2,
                                  y + TOP_VIA // 2 + TOP_VIA_IN_TOP_METAL))
        self.add("TopVia1", square(left, y, TOP_VIA))
        self.add("Metal5", square(left, y, ISLAND))
        self.stack(self.nets["plus"], left, y, "Metal5")
