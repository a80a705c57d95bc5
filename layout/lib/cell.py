import os
import re

from .kit import db, LAYERS, TECHNOLOGY, CONT, VIA, METAL_AREA, GRID, snap
from .netlist import read, NetlistError
from .devices import Transistor, Passive, box, square, horizontal, vertical, RISER, RISER_PITCH, VIA_REACH
from .route import Router, LayoutError, CLEAR, clusters

# SCHEME
# Rows are centred on the cell's vertical centre line, and the right half of each row is drawn mirrored, so
# a row listed symmetrically is drawn symmetric. A PMOS row faces the channel below it and an NMOS row the
# channel above it: its strap risers run to that channel, and its rail terminals drop onto its own ring on
# that side. A PMOS row right above an NMOS row with as many entries shares slots with it, so that their
# gate columns line up. Every ring ties to a spine of its rail at each side of the cell. A port is labelled
# on its topmost track, so that ports enter at the edge of the first rows listed.
#
# A row wider than the narrowest width to which every row can fold is folded into rows of that width,
# unless it is less than a tenth wider, since a row saved is worth more. A row with a dummy at each end is
# an array and never folds. A symmetric row, whose widths read the same from both ends, folds so that each
# part keeps entries of the left half with their mirror partners.
#
# A passive row holds MIM capacitors and poly resistors. It has no ring and no rail, and it faces the
# channel above it unless it is the first row.
SLOT_GAP = 500
RING = 360
RING_METAL = 260
RING_MARGIN = 500
RING_PITCH = 400
IMPLANT_OVER_RING = 100
WELL_OVER_RING = 300
TIE_PAD = 400
JUMPER = 260
SPINE_GAP = 600
FOLD_SLACK = 1.1
INNER = RING + RING_MARGIN
RAILS = {"nmos": "vssa", "pmos": "vdda"}
PASSIVE = "passive"
PART = re.compile(r"^(.+):(\d+)of(\d+)$")


class Row:
    def __init__(self, kind, entries):
        if kind not in RAILS and kind != PASSIVE:
            raise LayoutError("a row is nmos, pmos or %s, not %s" % (PASSIVE, kind))
        self.kind = kind
        self.entries = entries.split() if isinstance(entries, str) else list(entries)
        self.facing = "down" if kind == "pmos" else "up"
        self.margin = RING_MARGIN if kind == PASSIVE else INNER
        self.items = []
        self.rail = None
        self.columns = []
        self.taps = []
        self.pads = {"down": [], "up": []}

    @property
    def array(self):
        return len(self.entries) > 2 and self.entries[0].lower() == self.entries[-1].lower() == "dummy"

    def mirrored(self, index):
        return index >= (len(self.entries) + 1) // 2

    def ring_y(self, side):
        return self.outer.bottom + RING // 2 if side == "down" else self.outer.top - RING // 2


class Drawing:
    def __init__(self, circuit, rails=None, width=0):
        self.circuit = circuit
        self.least_width = width
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = TECHNOLOGY
        self.top = self.layout.create_cell(circuit.name)
        self.rail_names = dict(RAILS, **(rails or {}))
        self.rails = {}
        self.rows = []
        self.parts = {}
        self.tracks = {}
        self.spines = {}

    def net(self, name):
        for net in self.circuit.nets:
            if net.lower() == name.lower():
                return net
        raise LayoutError("%s has no net %s" % (self.circuit.name, name))

    def shape(self, layer, shape):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    # ROWS
    def row(self, kind, entries):
        row = Row(kind, entries)
        if all(entry.lower() == "dummy" for entry in row.entries):
            raise LayoutError("a %s row needs at least one device" % kind)
        if kind == PASSIVE:
            row.items = [self.passive(entry) for entry in row.entries]
            self.rows.append(row)
            return row
        row.rail = self.rails.setdefault(kind, self.net(self.rail_names[kind]))
        for index, entry in enumerate(row.entries):
            if entry.lower() == "dummy":
                row.items.append(self.dummy(row, index))
            else:
                row.items.append(self.transistor(row, entry))
        self.rows.append(row)
        return row

    def passive(self, entry):
        if entry.lower() == "dummy":
            raise LayoutError("a %s row has no dummies" % PASSIVE)
        device = self.circuit.device(entry)
        if device.kind != PASSIVE:
            raise LayoutError("%s is a %s, placed in a %s row" % (device.name, device.model, PASSIVE))
        if device.name in self.parts:
            raise LayoutError("%s is placed twice" % entry)
        if device.model.lower() == "rppd":
            substrate = self.net(self.rail_names["nmos"])
            if device.nets[2] != substrate:
                raise LayoutError("%s has its bulk on %s, but the substrate is %s"
                                  % (device.name, device.nets[2], substrate))
            if device.number("b", 0) != 0:
                raise LayoutError("%s is bent; we draw resistors of one segment" % device.name)
        self.parts[device.name] = [(1, 1)]
        nets = {"plus": device.nets[0], "minus": device.nets[1]}
        return Passive(self.layout, device.model.lower(), device.width_nm, device.length_nm, nets, entry)

    def transistor(self, row, entry):
        match = PART.match(entry)
        name, part, parts = (match.group(1), int(match.group(2)), int(match.group(3))) if match else (entry, 1, 1)
        device = self.circuit.device(name)
        if device.kind is None:
            raise LayoutError("%s is a %s; rows hold only sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd"
                              % (device.name, device.model))
        if device.kind != row.kind:
            raise LayoutError("%s is %s, placed in a %s row" % (device.name, device.kind, row.kind))
        if device.terminal("b") != self.rails[row.kind]:
            raise LayoutError("%s has its bulk on %s, but a %s row sits on %s"
                              % (device.name, device.terminal("b"), row.kind, self.rails[row.kind]))
        if not 1 <= part <= parts or device.fingers % parts or device.width_nm % parts:
            raise LayoutError("%s cannot be cut into %d parts of whole fingers (w=%gu ng=%d)"
                              % (entry, parts, device.width_nm / 1000.0, device.fingers))
        seen = self.parts.setdefault(device.name, [])
        if (part, parts) in seen:
            raise LayoutError("%s is placed twice" % entry)
        seen.append((part, parts))
        nets = {terminal: device.terminal(terminal) for terminal in "dgs"}
        return Transistor(self.layout, row.kind, device.width_nm // parts, device.length_nm,
                          device.fingers // parts, nets, entry)

    def dummy(self, row, index):
        neighbours = sorted((abs(other - index), entry) for other, entry in enumerate(row.entries)
                            if entry.lower() != "dummy")
        entry = neighbours[0][1]
        match = PART.match(entry)
        device = self.circuit.device(match.group(1) if match else entry)
        rail = self.rails[row.kind]
        width = device.width_nm // device.fingers // 10 * 10
        return Transistor(self.layout, row.kind, width, device.length_nm, 1, dict(d=rail, g=rail, s=rail), "dummy")

    def check_complete(self):
        missing, undrawn = [], []
        for device in self.circuit.devices.values():
            seen = self.parts.get(device.name, [])
            if not seen:
                (missing if device.kind else undrawn).append(device.name)
                continue
            parts = seen[0][1]
            if sorted(seen) != [(part, parts) for part in range(1, parts + 1)]:
                placed = " ".join("%dof%d" % pair for pair in sorted(seen))
                raise LayoutError("%s is placed as %s; give every part 1of%d to %dof%d once"
                                  % (device.name, placed, parts, parts, parts))
        if undrawn:
            raise LayoutError("we draw only sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd so far, not %s"
                              % " ".join(undrawn))
        if missing:
            raise LayoutError("devices in no row: %s" % " ".join(missing))

    # PLACEMENT
    def finish(self):
        if not self.rows:
            raise LayoutError("no rows")
        self.check_complete()
        self.fold()
        for index, row in enumerate(self.rows):
            if row.kind == PASSIVE:
                row.facing = "up" if index else "down"
        self.arrange()
        router = Router(self)
        self.stack(router)
        for row in self.rows:
            self.place(row)
            if row.kind != PASSIVE:
                self.ring(row)
        # Neighbouring PMOS rows share one well, so that the narrow gap between them needs no well space.
        for upper, lower in zip(self.rows, self.rows[1:]):
            if upper.kind == lower.kind == "pmos":
                self.shape("NWell", box(min(upper.left, lower.left) - WELL_OVER_RING, lower.outer.top,
                                        max(upper.right, lower.right) + WELL_OVER_RING, upper.outer.bottom))
        router.draw()
        self.tracks = router.tracks
        self.tie()

    def fold(self):
        width = max(span(row.items) if row.array else narrowest(row.items) for row in self.rows)
        width = max(width, self.least_width)
        width = max([width] + [span(row.items) for row in self.rows if span(row.items) <= width * FOLD_SLACK])
        rows = []
        for row in self.rows:
            if row.array or span(row.items) <= width:
                rows.append(row)
                continue
            for indexes in folds(row.items, width):
                part = Row(row.kind, [row.entries[index] for index in indexes])
                part.rail = row.rail
                part.items = [row.items[index] for index in indexes]
                rows.append(part)
        self.rows = rows

    def arrange(self):
        reaches = [[item.reach(row.mirrored(index)) for index, item in enumerate(row.items)] for row in self.rows]
        for index, (upper, lower) in enumerate(zip(self.rows, self.rows[1:])):
            if (upper.kind, lower.kind) == ("pmos", "nmos") and len(upper.entries) == len(lower.entries):
                shared = [(max(a[0], b[0]), max(a[1], b[1])) for a, b in zip(reaches[index], reaches[index + 1])]
                reaches[index] = reaches[index + 1] = shared
        for row, reach in zip(self.rows, reaches):
            columns, width = slots(reach)
            row.width = width + 2 * row.margin
            row.left, row.right = -width // 2 - row.margin, width // 2 + row.margin
            for index, (item, x) in enumerate(zip(row.items, columns)):
                item.place(x, row.mirrored(index), row.facing == "down")
            row.height = max(item.box.height() for item in row.items) + 2 * row.margin
        inner = max(row.right for row in self.rows) + WELL_OVER_RING + SPINE_GAP
        self.spine_x = {self.rails[kind]: inner + (RISER_PITCH if kind == "pmos" else 0) for kind in self.rails}

    def stack(self, router):
        y = router.channels[-1].height()
        for index in reversed(range(len(self.rows))):
            row = self.rows[index]
            row.outer = box(row.left, y, row.right, y + row.height)
            y = row.outer.top + router.channels[index].height()

    def place(self, row):
        implants = db.Box()
        for item in row.items:
            if row.facing == "down":
                item.lift(row.outer.bottom + row.margin - item.box.bottom)
            else:
                item.lift(row.outer.top - row.margin - item.box.top)
            item.draw(self.top)
            implants += item.implant_box()
        if row.kind == "pmos" and not implants.empty():
            self.shape("pSD", implants)
        y = row.ring_y(row.facing)
        for item, index in row.taps:
            riser = item.placed_risers()[index]
            self.shape("Metal3", vertical(riser.x, min(riser.y, y) - VIA_REACH, max(riser.y, y) + VIA_REACH, RISER))
            row.pads[row.facing].append(riser.x)

    def ring(self, row):
        outer = row.outer
        inner = outer.enlarged(-RING, -RING)
        for side in frame(outer, inner):
            self.shape("Activ", side)
        middle = outer.enlarged(-RING // 2, -RING // 2)
        half = RING_METAL // 2
        for side in frame(middle.enlarged(half, half), middle.enlarged(-half, -half)):
            self.shape("Metal1", side)
        for x, y in ring_contacts(middle):
            self.shape("Cont", square(x, y, CONT))
        if row.kind == "nmos":
            for side in frame(outer.enlarged(IMPLANT_OVER_RING, IMPLANT_OVER_RING),
                              inner.enlarged(-IMPLANT_OVER_RING, -IMPLANT_OVER_RING)):
                self.shape("pSD", side)
        else:
            self.shape("NWell", outer.enlarged(WELL_OVER_RING, WELL_OVER_RING))
        # Pads closer than a metal space merge into one bar, so that no gap between them is too narrow.
        for side, xs in row.pads.items():
            y = row.ring_y(side)
            for group in clusters(sorted(set(xs)), TIE_PAD + CLEAR - RISER):
                self.shape("Metal2", horizontal(group[0] - TIE_PAD // 2, group[-1] + TIE_PAD // 2, y, TIE_PAD))
                for x in group:
                    self.shape("Via1", square(x, y, VIA))
                    self.shape("Via2", square(x, y, VIA))

    # RAILS
    def tie(self):
        """Tie every ring from the middle of both its sides to the spines of its rail, one at each side of the cell."""
        reach = {}
        for row in self.rows:
            if row.kind == PASSIVE:
                continue
            y = snap(row.outer.center().y)
            for sign, x in ((-1, row.outer.left + RING // 2), (1, row.outer.right - RING // 2)):
                spine = sign * self.spine_x[row.rail]
                self.shape("Via1", square(x, y, VIA))
                self.shape("Metal2", square(x, y, TIE_PAD))
                self.shape("Metal2", horizontal(min(x, spine) - VIA_REACH, max(x, spine) + VIA_REACH, y, JUMPER))
                self.shape("Via2", square(spine, y, VIA))
                reach.setdefault(row.rail, []).append(y)
        for rail, ys in reach.items():
            # A spine that ties a single ring grows to the least area of its metal.
            grow = snap(max(0, METAL_AREA / RISER - (max(ys) - min(ys)) - 2 * VIA_REACH) / 2 + GRID)
            low, high = min(ys) - VIA_REACH - grow, max(ys) + VIA_REACH + grow
            for sign in (-1, 1):
                spine = vertical(sign * self.spine_x[rail], low, high, RISER)
                self.shape("Metal3", spine)
                self.spines.setdefault(rail, spine)

    # PORTS
    def label(self):
        for port in self.circuit.ports:
            if port in self.spines:
                spine = self.spines[port]
                layer, point = "Metal3.text", db.Point(spine.center().x, spine.center().y)
            elif port in self.tracks:
                track = max(self.tracks[port], key=lambda shape: (shape.center().y, shape.width()))
                layer, point = "Metal4.text", db.Point(track.left + RISER // 2, track.center().y)
            else:
                raise LayoutError("port %s meets no device, so it has no track to label" % port)
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(port, db.Trans(point.x, point.y)))

    def write(self, path):
        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        self.layout.write(path)


def span(items):
    return sum(item.extent.width() for item in items) + SLOT_GAP * (len(items) - 1) + 2 * INNER


def symmetric(items):
    widths = [item.extent.width() for item in items]
    return widths == widths[::-1]


def narrowest(items):
    count = len(items)
    if not symmetric(items):
        return max(span([item]) for item in items)
    return max(span([items[index], items[count - 1 - index]]) if index != count - 1 - index else span([items[index]])
               for index in range((count + 1) // 2))


def folds(items, width):
    """Index lists of the rows a row folds into: outermost pairs first if it is symmetric, else in order."""
    count = len(items)
    if not symmetric(items):
        rows = [[0]]
        for index in range(1, count):
            if span([items[other] for other in rows[-1] + [index]]) <= width:
                rows[-1].append(index)
            else:
                rows.append([index])
        return rows
    half = count // 2
    pick = lambda start, end: list(range(start, end)) + list(range(count - end, count - start))
    rows, start = [], 0
    while start < half:
        end = start + 1
        while end < half and span([items[index] for index in pick(start, end + 1)]) <= width:
            end += 1
        rows.append(pick(start, end))
        start = end
    if count % 2:
        middle = rows[-1][:len(rows[-1]) // 2] + [half] + rows[-1][len(rows[-1]) // 2:] if rows else [half]
        if not rows or span([items[index] for index in middle]) > width:
            rows.append([half])
        else:
            rows[-1] = middle
    return rows


def slots(reaches):
    """Gate columns of a row's entries, centred on x = 0, with the right half laid from the right end."""
    total = sum(left + right for left, right in reaches) + SLOT_GAP * (len(reaches) - 1)
    width = -(-total // 10) * 10
    count = len(reaches)
    columns = [0] * count
    x = -width // 2
    for index in range(count // 2):
        columns[index] = x + reaches[index][0]
        x = columns[index] + reaches[index][1] + SLOT_GAP
    start = x
    x = width // 2
    for index in reversed(range(count - count // 2, count)):
        columns[index] = x - reaches[index][1]
        x = columns[index] - reaches[index][0] - SLOT_GAP
    if count % 2:
        left, right = reaches[count // 2]
        columns[count // 2] = snap((start + x - right + left) / 2)
    return columns, width


def frame(outer, inner):
    return [box(outer.left, outer.bottom, outer.right, inner.bottom),
            box(outer.left, inner.top, outer.right, outer.top),
            box(outer.left, inner.bottom, inner.left, inner.top),
            box(inner.right, inner.bottom, outer.right, inner.top)]


def spread(start, end, pitch):
    count = max(1, (end - start) // pitch)
    return [snap(start + (end - start) * index / count) for index in range(count + 1)]


def ring_contacts(middle):
    points = set()
    for x in spread(middle.left, middle.right, RING_PITCH):
        points.update({(x, middle.bottom), (x, middle.top)})
    for y in spread(middle.bottom, middle.top, RING_PITCH):
        points.update({(middle.left, y), (middle.right, y)})
    return sorted(points)


def build(netlist, out, rows, cell=None, rails=None, width=0):
    """Draw the subcircuit in the given rows, listed top to bottom, and write it to out. Rows fold to
    width nm or to the narrowest width every row can fold to, whichever is wider."""
    try:
        circuit = read(netlist, cell)
    except NetlistError:
        if cell is not None:
            raise
        circuit = read(netlist, os.path.splitext(os.path.basename(out))[0])
    drawing = Drawing(circuit, rails, width)
    for kind, entries in rows:
        drawing.row(kind, entries)
    drawing.finish()
    drawing.label()
    drawing.write(out)
    size = drawing.top.dbbox()
    print("%s: %d devices in %d rows, %.2f x %.2f um" % (circuit.name, len(circuit.devices), len(drawing.rows),
                                                         size.width(), size.height()))
    return drawing
