import os
import re

from .kit import db, LAYERS, TECHNOLOGY, CONT, VIA, METAL_AREA, snap
from .netlist import read, NetlistError
from .devices import Transistor, Riser, box, square, horizontal, vertical, at_least, RISER, RISER_PITCH, VIA_REACH

# SCHEME
SLOT_GAP = 500
RING = 360
RING_METAL = 260
RING_MARGIN = 500
RING_PITCH = 400
IMPLANT_OVER_RING = 100
WELL_OVER_RING = 300
TRACK = 260
TRACK_PITCH = 500
TRACK_SPACE = 300
TRACK_LENGTH = 1000
CHANNEL_GAP = 500
SPINE_GAP = 600
TIE_PAD = 400
RAILS = {"nmos": "vssa", "pmos": "vdda"}
PART = re.compile(r"^(.+):(\d+)of(\d+)$")


class LayoutError(Exception):
    pass


class Row:
    def __init__(self, kind, entries):
        if kind not in RAILS:
            raise LayoutError("a row is nmos or pmos, not %s" % kind)
        self.kind = kind
        self.entries = entries.split() if isinstance(entries, str) else list(entries)
        self.transistors = []
        self.risers = []
        self.implants = db.Box()


class Drawing:
    def __init__(self, circuit, rails=None):
        self.circuit = circuit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = TECHNOLOGY
        self.top = self.layout.create_cell(circuit.name)
        self.rail_names = dict(RAILS, **(rails or {}))
        self.rails = {}
        self.rows = []
        self.parts = {}
        self.tracks = {}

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
        self.rails.setdefault(kind, self.net(self.rail_names[kind]))
        for index, entry in enumerate(row.entries):
            if entry.lower() == "dummy":
                row.transistors.append(self.dummy(row, index))
            else:
                row.transistors.append(self.transistor(row, entry))
        self.rows.append(row)
        return row

    def transistor(self, row, entry):
        match = PART.match(entry)
        name, part, parts = (match.group(1), int(match.group(2)), int(match.group(3))) if match else (entry, 1, 1)
        device = self.circuit.device(name)
        if device.kind is None:
            raise LayoutError("%s is a %s; rows hold only sg13_lv_nmos and sg13_lv_pmos" % (device.name, device.model))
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
            raise LayoutError("we draw only sg13_lv_nmos and sg13_lv_pmos so far, not %s" % " ".join(undrawn))
        if missing:
            raise LayoutError("devices in no row: %s" % " ".join(missing))

    # PLACEMENT
    def finish(self):
        if not self.rows:
            raise LayoutError("no rows")
        self.check_complete()
        inner = RING + RING_MARGIN
        for row in self.rows:
            row.offsets, x = [], inner
            for item in row.transistors:
                row.offsets.append(x)
                x += item.extent.width() + SLOT_GAP
            row.width = x - SLOT_GAP + inner
            row.height = max(item.extent.height() for item in row.transistors) + 2 * inner
            row.columns = [(riser.net, riser.x - item.extent.left + offset)
                           for item, offset in zip(row.transistors, row.offsets) for riser in item.risers]
            row.columns += [(self.rails[row.kind], x) for x in self.tie_columns(row.width)]
        spines = self.spines()
        for row in self.rows:
            row.levels = self.pack(row, spines)
        y = 0
        for row in reversed(self.rows):
            well = WELL_OVER_RING if row.kind == "pmos" else 0
            count = max(row.levels.values()) + 1
            row.tracks = {net: y + (count - 1 - level) * TRACK_PITCH + TRACK_PITCH // 2
                          for net, level in row.levels.items()}
            y += count * TRACK_PITCH + CHANNEL_GAP + well
            outer = box(0, y, row.width, y + row.height)
            self.place(row, outer.bottom + inner)
            self.ring(row, outer)
            y = outer.top + CHANNEL_GAP + well
        self.route(spines)

    def tie_columns(self, width):
        return [RING // 2, width - RING // 2]

    def spines(self):
        """Give each net that meets more than one row a spine on the side nearer its risers."""
        rows, xs = {}, {}
        for row in self.rows:
            for net, x in row.columns:
                rows.setdefault(net, set()).add(id(row))
                xs.setdefault(net, []).append(x)
        middle = max(row.width for row in self.rows) / 2.0
        shared = sorted(net for net in rows if len(rows[net]) > 1)
        left = [net for net in shared if sum(xs[net]) / len(xs[net]) < middle]
        right = [net for net in shared if net not in left]
        start = WELL_OVER_RING + SPINE_GAP
        spines = {net: -start - index * RISER_PITCH for index, net in enumerate(left)}
        edge = max(row.width for row in self.rows) + start
        spines.update({net: edge + index * RISER_PITCH for index, net in enumerate(right)})
        return spines

    def pack(self, row, spines):
        """Share channel levels between nets whose tracks do not overlap, the rail on the level next to the ring."""
        spans = {}
        for net, x in row.columns:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in spines:
                spans[net] = (min(spans[net][0], spines[net]), max(spans[net][1], spines[net]))
        rail = self.rails[row.kind]
        ends, levels = [], {}
        for net in [rail] + sorted((net for net in spans if net != rail), key=lambda net: (spans[net], net)):
            track = self.track(spans[net][0], spans[net][1], 0)
            for level, end in enumerate(ends):
                if end + TRACK_SPACE <= track.left and net != rail:
                    break
            else:
                level = len(ends)
                ends.append(None)
            ends[level] = track.right
            levels[net] = level
        return levels

    def track(self, low, high, y):
        return at_least(horizontal(low - VIA_REACH, high + VIA_REACH, y, TRACK), TRACK_LENGTH, METAL_AREA)

    def place(self, row, y):
        row.risers = []
        for item, x in zip(row.transistors, row.offsets):
            risers, implant = item.draw(self.top, x, y)
            row.risers.extend(risers)
            if not implant.empty():
                row.implants += implant
        if row.kind == "pmos":
            self.shape("pSD", row.implants)

    def ring(self, row, outer):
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
        # Via1 at a corner of the Metal1 frame has no endcap (V1.c1), so the ties sit up the sides.
        for x in self.tie_columns(row.width):
            y = middle.bottom + TIE_PAD
            self.shape("Via1", square(x, y, VIA))
            self.shape("Metal2", square(x, y, TIE_PAD))
            self.shape("Via2", square(x, y, VIA))
            row.risers.append(Riser(self.rails[row.kind], x, y))

    # ROUTING
    def route(self, spines):
        reach = {}
        for row in self.rows:
            xs = {net: [] for net in row.tracks}
            for riser in row.risers:
                y = row.tracks[riser.net]
                self.shape("Metal3", vertical(riser.x, y - VIA_REACH, riser.y + VIA_REACH, RISER))
                self.shape("Via3", square(riser.x, y, VIA))
                xs[riser.net].append(riser.x)
            for net, y in row.tracks.items():
                if net in spines:
                    xs[net].append(spines[net])
                    self.shape("Via3", square(spines[net], y, VIA))
                    reach.setdefault(net, []).append(y)
                track = self.track(min(xs[net]), max(xs[net]), y)
                self.shape("Metal4", track)
                self.tracks.setdefault(net, track)
        for net, x in spines.items():
            self.shape("Metal3", vertical(x, min(reach[net]) - VIA_REACH, max(reach[net]) + VIA_REACH, RISER))

    # PORTS
    def label(self):
        index = self.layout.layer(*LAYERS["Metal4.text"])
        for port in self.circuit.ports:
            if port not in self.tracks:
                raise LayoutError("port %s meets no device, so it has no track to label" % port)
            track = self.tracks[port]
            self.top.shapes(index).insert(db.Text(port, db.Trans(track.left + TRACK // 2, track.center().y)))

    def write(self, path):
        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        self.layout.write(path)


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


def build(netlist, out, rows, cell=None, rails=None):
    """Draw the subcircuit in the given rows, listed top to bottom, and write it to out."""
    try:
        circuit = read(netlist, cell)
    except NetlistError:
        if cell is not None:
            raise
        circuit = read(netlist, os.path.splitext(os.path.basename(out))[0])
    drawing = Drawing(circuit, rails)
    for kind, entries in rows:
        drawing.row(kind, entries)
    drawing.finish()
    drawing.label()
    drawing.write(out)
    size = drawing.top.dbbox()
    print("%s: %d devices in %d rows, %.2f x %.2f um" % (circuit.name, len(circuit.devices), len(drawing.rows),
                                                         size.width(), size.height()))
    return drawing
