import sys
import traceback

from gds_input import InputError, read_layout

# KIT LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
# Metals and the vias between them, bottom up, so that neighbours in the list connect.
STACK = [
    ("Metal1", 8),
    ("Via1", 19),
    ("Metal2", 10),
    ("Via2", 29),
    ("Metal3", 30),
    ("Via3", 49),
    ("Metal4", 50),
    ("Via4", 66),
    ("Metal5", 67),
    ("TopVia1", 125),
    ("TopMetal1", 126),
    ("TopVia2", 133),
    ("TopMetal2", 134),
]
DRAWING = 0
LABEL_PURPOSES = (DRAWING, 2, 25)

# Each kind of device needs a ring of this kind, tied to this supply.
RINGS = {"NMOS": ("p+", "vssa"), "PMOS": ("n+", "vdda")}
OTHER = {"NMOS": "PMOS", "PMOS": "NMOS"}
ARTICLES = {"p+": "a", "n+": "an"}
SUPPLIES = ("vdda", "vssa")

USAGE = "usage: check_rings.py GDS CELL"



class Flat:
    def __init__(self, db, layout, top):
        self.db = db
        self.layout = layout
        self.top = top

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return self.db.Region()
        return self.db.Region(self.top.begin_shapes_rec(index)).merged()

    def where(self, shape):
        centre = shape.bbox().center()
        return "(%g, %g)" % (round(centre.x * self.layout.dbu, 3), round(centre.y * self.layout.dbu, 3))

    def labels(self):
        numbers = dict((number, index) for index, (name, number) in enumerate(STACK) if "Metal" in name)
        found = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.layer not in numbers or info.datatype not in LABEL_PURPOSES:
                continue
            for shape in self.top.shapes(index).each(self.db.Shapes.STexts):
                found.setdefault(shape.text_string, []).append((numbers[info.layer], shape.text_pos))
        return found


# NETS
def trace(db, stack, seeds):
    """The polygons of each layer of the stack that connect to the seeds."""
    net = [db.Region() for _ in stack]
    for index, region in seeds:
        net[index] += region
    grown = True
    while grown:
        grown = False
        for index, layer in enumerate(stack):
            reach = net[index].dup()
            if index > 0:
                reach += net[index - 1]
            if index + 1 < len(stack):
                reach += net[index + 1]
            found = layer.interacting(reach)
            if found.count() > net[index].count():
                net[index] = found
                grown = True
    return net


def supply_nets(flat, stack):
    labels = flat.labels()
    nets = {}
    for supply in SUPPLIES:
        seeds = []
        for index, point in labels.get(supply, []):
            probe = flat.db.Region(flat.db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            seeds.append((index, stack[index].interacting(probe)))
        if any(not region.is_empty() for _, region in seeds):
            nets[supply] = trace(flat.db, stack, seeds)[0]
    return nets


# CHECK
def check(gds, name):
    db, layout = read_layout(gds)
    top = layout.cell(name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise InputError("no cell %s in %s (top cells: %s)" % (name, gds, names))
    if top.parent_cells() > 0:
        raise InputError("cell %s in %s is not a top cell" % (name, gds))
    flat = Flat(db, layout, top)

    # DEVICES
    activ, poly, psd, nwell = (flat.region(layer) for layer in (ACTIV, GATPOLY, PSD, NWELL))
    gates = activ & poly
    islands = activ.interacting(gates)
    if islands.is_empty():
        raise InputError("cell %s in %s has no MOS device" % (name, gds))
    pmos_gates = gates.inside(nwell & psd)
    devices = {"NMOS": islands.not_interacting(pmos_gates), "PMOS": islands.interacting(pmos_gates)}

    # RINGS
    # Where GatPoly crosses Activ there is channel, not tap, so it cuts a ring.
    diffusion = activ - poly
    stack = [flat.region((number, DRAWING)) for _, number in STACK]
    metal1 = stack[0]
    taps = {"p+": (diffusion & psd) - nwell, "n+": (diffusion & nwell) - psd}
    rings, holes = {}, {}
    for kind, tap in taps.items():
        loops = [polygon for polygon in (tap & metal1).each() if polygon.holes() > 0]
        rings[kind] = loops
        holes[kind] = db.Region(loops).holes()

    # Lines read from the top left, devices before rings.
    def line(polygon, text):
        centre = polygon.bbox().center()
        return -centre.y, centre.x, "%s: %s" % (name, text)

    misplaced = []
    for kind in ("NMOS", "PMOS"):
        ring, _ = RINGS[kind]
        wrong, _ = RINGS[OTHER[kind]]
        for polygon in devices[kind].not_inside(holes[ring]).each():
            where = flat.where(polygon)
            if db.Region(polygon).inside(holes[wrong]).is_empty():
                text = "%s at %s lies in no closed %s ring" % (kind, where, ring)
            else:
                text = "%s at %s lies in %s %s ring, not in %s %s ring" % (
                    kind, where, ARTICLES[wrong], wrong, ARTICLES[ring], ring)
            misplaced.append(line(polygon, text))

    # SUPPLIES
    cont = flat.region(CONT)
    nets = supply_nets(flat, stack)
    untied = []
    for kind in ("NMOS", "PMOS"):
        ring, supply = RINGS[kind]
        for polygon in rings[ring]:
            loop = db.Region(polygon)
            metal = metal1.interacting(loop)
            tied = [other for other in SUPPLIES if other in nets and not nets[other].interacting(metal).is_empty()]
            if loop.interacting(cont).is_empty():
                problem = "has no contact joining its Activ and Metal1"
            elif tied == [supply]:
                continue
            elif supply in tied:
                others = " and ".join(other for other in tied if other != supply)
                problem = "is tied to %s but also to %s" % (supply, others)
            elif tied:
                problem = "is tied to %s, not %s" % (" and ".join(tied), supply)
            elif supply not in nets:
                problem = "is tied to no %s label, as top cell %s has none on metal" % (supply, name)
            else:
                problem = "is tied to no %s label" % supply
            untied.append(line(polygon, "%s ring at %s %s" % (ring, flat.where(polygon), problem)))

    if not misplaced and not untied:
        count = sum(len(loops) for loops in rings.values())
        print("%s: %d MOS devices in closed rings of their kind, %d rings tied to their supplies"
              % (name, islands.count(), count))
    return [text for _, _, text in sorted(misplaced) + sorted(untied)]


def main(arguments):
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    gds, name = arguments
    try:
        failures = check(gds, name)
    except InputError as error:
        print("check_rings: %s" % error, file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("check_rings: could not check %s" % name, file=sys.stderr)
        return 2
    for line in failures:
        print(line)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
