import sys
import traceback

from gds_input import InputError, read_layout

# KIT LAYERS
METALS = [
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
DRAWING = 0
PIN = 2
TEXT = 25
LABEL_PURPOSES = {PIN: "pin", TEXT: "text"}
METAL_NAMES = dict((number, name) for name, number in METALS)

USAGE = "usage: check_ports.py GDS NETLIST CELL"



# NETLIST
def logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0]
        for marker in (" $", "\t$"):
            line = line.split(marker, 1)[0]
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError("%s:%d: continuation line with nothing to continue" % (path, number))
            lines[-1][1].extend(line[1:].split())
            continue
        lines.append((number, line.split()))
    return lines


def subcircuit_ports(path, cell):
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise InputError("cannot read netlist %s: %s" % (path, error.strerror))
    if b"\0" in data:
        raise InputError("netlist %s is garbled: it holds NUL bytes" % path)
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise InputError("netlist %s is garbled: not UTF-8 text at byte %d" % (path, error.start))

    open_subcircuits = []
    found = []
    for number, tokens in logical_lines(path, text):
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise InputError("%s:%d: .subckt without a name" % (path, number))
            name = tokens[1]
            open_subcircuits.append((number, name))
            if name.lower() == cell.lower():
                found.append((number, tokens[2:]))
        elif keyword == ".ends":
            if not open_subcircuits:
                raise InputError("%s:%d: .ends without .subckt" % (path, number))
            start, name = open_subcircuits.pop()
            if len(tokens) > 1 and tokens[1].lower() != name.lower():
                raise InputError("%s:%d: .ends %s closes .subckt %s of line %d"
                                 % (path, number, tokens[1], name, start))
    if open_subcircuits:
        start, name = open_subcircuits[-1]
        raise InputError("%s:%d: .subckt %s has no .ends" % (path, start, name))
    if not found:
        raise InputError("netlist %s has no subcircuit %s" % (path, cell))
    if len(found) > 1:
        raise InputError("%s: subcircuit %s is defined %d times, on lines %s"
                         % (path, cell, len(found), ", ".join(str(number) for number, _ in found)))

    number, tokens = found[0]
    ports = []
    for token in tokens:
        if token.lower() == "params:" or "=" in token:
            break
        if token in ports:
            raise InputError("%s:%d: port %s appears twice in subcircuit %s" % (path, number, token, cell))
        ports.append(token)
    if not ports:
        raise InputError("%s:%d: subcircuit %s has no ports" % (path, number, cell))
    return ports


def layer_name(info):
    if info.layer in METAL_NAMES and info.datatype in LABEL_PURPOSES:
        return "%s.%s" % (METAL_NAMES[info.layer], LABEL_PURPOSES[info.datatype])
    return "%d/%d" % (info.layer, info.datatype)


def labels_in(db, layout, cell):
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.setdefault(shape.text_string, []).append((info, shape.text_pos))
    return labels


def metal_region(db, layout, top, number):
    index = layout.find_layer(db.LayerInfo(number, DRAWING))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def over(db, region, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not (region & probe).is_empty()


# CHECK
def check(gds, netlist, cell):
    ports = subcircuit_ports(netlist, cell)
    db, layout = read_layout(gds)

    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        return ["no cell %s in %s (top cells: %s)" % (cell, gds, names)]
    if top.parent_cells() > 0:
        return ["cell %s in %s is not a top cell" % (cell, gds)]

    top_labels = labels_in(db, layout, top)
    sub_labels = {}
    for index in sorted(top.called_cells()):
        subcell = layout.cell(index)
        for name in labels_in(db, layout, subcell):
            sub_labels.setdefault(name, []).append(subcell.name)

    regions = {}
    failures = []
    for port in ports:
        misplaced = []
        wrong_layer = []
        placed = False
        for info, point in top_labels.get(port, []):
            if info.layer not in METAL_NAMES or info.datatype not in LABEL_PURPOSES:
                wrong_layer.append(info)
                continue
            if info.layer not in regions:
                regions[info.layer] = metal_region(db, layout, top, info.layer)
            if over(db, regions[info.layer], point):
                placed = True
                break
            misplaced.append((info, point))
        if placed:
            continue
        if misplaced:
            info, point = misplaced[0]
            failures.append("misplaced %s: label on %s at (%g, %g) is not over %s"
                            % (port, layer_name(info), point.x * layout.dbu, point.y * layout.dbu,
                               METAL_NAMES[info.layer]))
        elif wrong_layer:
            failures.append("misplaced %s: label on layer %s, which is not a metal pin or text layer"
                            % (port, layer_name(wrong_layer[0])))
        elif port in sub_labels:
            failures.append("misplaced %s: labelled only in subcell %s, not in top cell %s"
                            % (port, ", ".join(sorted(set(sub_labels[port]))), cell))
        else:
            others = sorted(name for name in top_labels if name != port and name.lower() == port.lower())
            hint = " (a label %s differs in case)" % others[0] if others else ""
            failures.append("missing %s: no label in top cell %s%s" % (port, cell, hint))
    if not failures:
        print("%s: all %d ports labelled on metal" % (cell, len(ports)))
    return failures


def main(arguments):
    if len(arguments) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    gds, netlist, cell = arguments
    try:
        failures = check(gds, netlist, cell)
    except InputError as error:
        print("check_ports: %s" % error, file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("check_ports: could not check %s" % cell, file=sys.stderr)
        return 2
    for line in failures:
        print(line)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
