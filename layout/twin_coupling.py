import re
import sys
import traceback
from decimal import Decimal, InvalidOperation, ROUND_HALF_UP, localcontext

USAGE = "usage: twin_coupling.py EXTRACTED.spice CELL [--count N]"

HELP = USAGE + """

Lists the pairs of nets of subcircuit CELL whose coupling capacitance differs from
that of their twin pair, the N of largest difference (default 10), in fF.

A net ending in a and the same name ending in b are twins where both exist, and so
are outp and outn, and inp and inn. Names are compared without case. Every other net
is its own twin. Capacitors to 0, gnd, gnd!, sub!, vsubs or substrate are counted
but left out of the pairs. The nodes net.nK and net.tK of a resistive extraction are
read as net.

Each pair's total is rounded to 0.001 fF before pairs are compared. Of a pair and
its twin, the larger is listed first. Equal differences are listed in alphabetical
order of that first pair.

Exits 2 with a message on a netlist it cannot read, a cell it cannot find, and a
cell with no coupling capacitor or no pair to compare."""

GROUNDS = {"0", "gnd", "gnd!", "sub!", "vsubs", "substrate"}
TWINS = {"outp": "outn", "outn": "outp", "inp": "inn", "inn": "inp"}

# Transmission lines, switches and code models (A, N, O, P, S, T, U, W, Y, Z) fail, as no extraction
# writes them and one could couple nets without any C element.
NODE_COUNTS = {
    "B": 2, "C": 2, "D": 2, "E": 4, "F": 2, "G": 4, "H": 2, "I": 2,
    "J": 3, "K": 0, "L": 2, "M": 4, "Q": 3, "R": 2, "V": 2, "X": None,
}

# SPICE reads the first letters after a number as its scale, so 1.5F is 1.5 fF and 1e-15F is 1e-30 F.
SCALES = {
    "t": Decimal("1e27"), "g": Decimal("1e24"), "k": Decimal("1e18"), "m": Decimal("1e12"),
    "u": Decimal("1e9"), "n": Decimal("1e6"), "p": Decimal("1e3"), "f": Decimal("1"),
    "a": Decimal("1e-3"),
}
MEGA = Decimal("1e21")
MIL = Decimal("25.4e9")
UNIT = Decimal("1e15")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")

# Magic's extresist splits a net into nodes net.nK and net.tK, so they fold back into their net.
FRAGMENT = re.compile(r"^(.+)\.[nt]\d+$")

RESOLUTION = Decimal("0.001")


class InputError(Exception):
    pass


class Subcircuit:
    def __init__(self, number, name, ports):
        self.number = number
        self.name = name
        self.ports = ports
        self.elements = []


# NETLIST
def read_text(path):
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise InputError("cannot read netlist %s: %s" % (path, error.strerror))
    if b"\0" in data:
        raise InputError("netlist %s is garbled: it holds NUL bytes" % path)
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise InputError("netlist %s is garbled: not UTF-8 text at byte %d" % (path, error.start))


# The first line is read as a statement, not as a title, as extractions begin with .subckt or a comment.
def statements(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0]
        for marker in (" $", "\t$"):
            line = line.split(marker, 1)[0]
        line = re.sub(r"\s*=\s*", "=", line.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError("%s:%d: continuation line with nothing to continue" % (path, number))
            lines[-1][1].extend(line[1:].split())
            continue
        lines.append((number, line.split()))
    return lines


def femtofarads(text):
    match = NUMBER.match(text.lower())
    if not match:
        return None
    number, suffix = match.groups()
    if not suffix:
        scale = UNIT
    elif suffix.startswith("meg"):
        scale = MEGA
    elif suffix.startswith("mil"):
        scale = MIL
    elif suffix[0] in SCALES:
        scale = SCALES[suffix[0]]
    else:
        return None
    try:
        return Decimal(number) * scale
    except InvalidOperation:
        return None


def capacitor(path, number, tokens):
    name = tokens[0]
    if len(tokens) < 4 or any("=" in token for token in tokens[1:4]):
        raise InputError("%s:%d: capacitor %s needs two nets and a value" % (path, number, name))
    value = femtofarads(tokens[3])
    if value is None:
        raise InputError("%s:%d: value %s of capacitor %s is not a number" % (path, number, tokens[3], name))
    for token in tokens[4:]:
        if "=" not in token:
            raise InputError("%s:%d: capacitor %s has %s after its value" % (path, number, name, token))
        key, text = token.split("=", 1)
        if key.lower() == "m":
            multiplier = femtofarads(text)
            if multiplier is None:
                raise InputError("%s:%d: multiplier %s of capacitor %s is not a number"
                                 % (path, number, text, name))
            value *= multiplier / UNIT
    return {"kind": "C", "name": name, "number": number, "nodes": tokens[1:3], "value": value}


def element(path, number, tokens):
    letter = tokens[0][0].upper()
    if letter not in NODE_COUNTS:
        raise InputError("%s:%d: unknown element letter %s in %s" % (path, number, tokens[0][0], tokens[0]))
    if letter == "C":
        return capacitor(path, number, tokens)
    fields = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        fields.append(token)
    if letter == "X":
        if not fields:
            raise InputError("%s:%d: instance %s names no subcircuit" % (path, number, tokens[0]))
        return {"kind": "X", "name": tokens[0], "number": number, "nodes": fields[:-1], "cell": fields[-1]}
    return {"kind": letter, "name": tokens[0], "number": number, "nodes": fields[:NODE_COUNTS[letter]]}


def read_netlist(path):
    text = read_text(path)
    definitions = {}
    includes = []
    open_subcircuits = []
    control = False
    for number, tokens in statements(path, text):
        keyword = tokens[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".subckt":
            if len(tokens) < 2:
                raise InputError("%s:%d: .subckt without a name" % (path, number))
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token)
            subcircuit = Subcircuit(number, tokens[1], ports)
            definitions.setdefault(tokens[1].lower(), []).append(subcircuit)
            open_subcircuits.append(subcircuit)
        elif keyword == ".ends":
            if not open_subcircuits:
                raise InputError("%s:%d: .ends without .subckt" % (path, number))
            subcircuit = open_subcircuits.pop()
            if len(tokens) > 1 and tokens[1].lower() != subcircuit.name.lower():
                raise InputError("%s:%d: .ends %s closes .subckt %s of line %d"
                                 % (path, number, tokens[1], subcircuit.name, subcircuit.number))
        elif keyword == ".end":
            break
        elif keyword in (".include", ".inc", ".lib"):
            includes.append(number)
        elif keyword.startswith("."):
            continue
        else:
            item = element(path, number, tokens)
            if open_subcircuits:
                open_subcircuits[-1].elements.append(item)
    if open_subcircuits:
        subcircuit = open_subcircuits[-1]
        raise InputError("%s:%d: .subckt %s has no .ends" % (path, subcircuit.number, subcircuit.name))
    return definitions, includes


def find_cell(path, cell, definitions, includes):
    found = definitions.get(cell.lower(), [])
    if not found:
        hint = ""
        if includes:
            hint = " (this tool does not follow the .include and .lib statements on %s %s)" \
                   % ("line" if len(includes) == 1 else "lines", ", ".join(str(number) for number in includes))
        raise InputError("netlist %s has no subcircuit %s%s" % (path, cell, hint))
    if len(found) > 1:
        raise InputError("%s: subcircuit %s is defined %d times, on lines %s"
                         % (path, cell, len(found), ", ".join(str(item.number) for item in found)))
    return found[0]


# A capacitor inside a subcircuit that the cell instantiates would couple nets this tool cannot name.
def holds_capacitors(name, definitions, visiting):
    key = name.lower()
    if key not in definitions or key in visiting:
        return False
    visiting.add(key)
    for subcircuit in definitions[key]:
        for item in subcircuit.elements:
            if item["kind"] == "C":
                return True
            if item["kind"] == "X" and holds_capacitors(item["cell"], definitions, visiting):
                return True
    return False


# NETS
def net_key(name):
    key = name.lower()
    match = FRAGMENT.match(key)
    return match.group(1) if match else key


def twin_of(key, nets):
    if key in TWINS:
        other = TWINS[key]
    elif key.endswith("a"):
        other = key[:-1] + "b"
    elif key.endswith("b"):
        other = key[:-1] + "a"
    else:
        return key
    return other if other in nets else key


def rounded(value):
    value = value.quantize(RESOLUTION, rounding=ROUND_HALF_UP)
    return value if value != 0 else Decimal(0)


def plural(count, one, many):
    return "%d %s" % (count, one if count == 1 else many)


# MEASURE
def measure(path, cell, count):
    # Sums stay exact at sixty digits, so twin pairs of equal capacitors tie exactly.
    with localcontext() as context:
        context.prec = 60
        definitions, includes = read_netlist(path)
        subcircuit = find_cell(path, cell, definitions, includes)

        # NETS AND PAIRS
        spelling = {}

        def register(name):
            key = net_key(name)
            if key not in spelling:
                spelling[key] = name[:len(key)]
            return key

        for port in subcircuit.ports:
            register(port)
        pairs = {}
        grounded = 0
        within = 0
        coupling = 0
        for item in subcircuit.elements:
            if item["kind"] == "X" and holds_capacitors(item["cell"], definitions, set()):
                raise InputError("%s:%d: instance %s of subcircuit %s holds capacitors, which this tool does "
                                 "not flatten" % (path, item["number"], item["name"], item["cell"]))
            keys = [register(node) for node in item["nodes"] if net_key(node) not in GROUNDS]
            if item["kind"] != "C":
                continue
            if len(keys) < 2:
                grounded += 1
            elif keys[0] == keys[1]:
                within += 1
            else:
                coupling += 1
                pair = tuple(sorted(keys))
                pairs[pair] = pairs.get(pair, Decimal(0)) + item["value"]

        summary = "%s: %s" % (subcircuit.name, plural(coupling, "coupling capacitor", "coupling capacitors"))
        if not pairs:
            raise InputError("subcircuit %s in %s has no coupling capacitor (%s to ground)"
                             % (subcircuit.name, path, plural(grounded, "capacitor", "capacitors")))
        summary += " between %s, %d to ground left out" % (plural(len(pairs), "pair of nets", "pairs of nets"),
                                                           grounded)
        if within:
            summary += ", %d within one net left out" % within

        # TWIN PAIRS
        twin = dict((key, twin_of(key, spelling)) for key in spelling)
        entries = {}
        for pair in pairs:
            twin_pair = tuple(sorted((twin[pair[0]], twin[pair[1]])))
            if twin_pair == pair:
                continue
            sides = []
            for side in (pair, twin_pair):
                sides.append((rounded(pairs.get(side, Decimal(0))), side))
            sides.sort(key=lambda side: (-side[0], side[1]))
            (value, first), (twin_value, _) = sides
            entries[first] = (value - twin_value, first, value, twin_value)
        if not entries:
            raise InputError("subcircuit %s in %s has no pair of nets whose twins form another pair, so there "
                             "is nothing to compare" % (subcircuit.name, path))
        ordered = sorted(entries.values(), key=lambda entry: (-entry[0], entry[1]))

    # TABLE
    rows = [("pair", "fF", "twin pair", "fF", "difference fF")]
    for difference, first, value, twin_value in ordered[:count]:
        rows.append((" ".join(spelling[key] for key in first), format(value, ".3f"),
                     " ".join(spelling[twin[key]] for key in first), format(twin_value, ".3f"),
                     format(difference, ".3f")))
    widths = [max(len(row[column]) for row in rows) for column in range(5)]
    lines = [summary]
    if count >= len(ordered):
        lines.append("%s, all listed" % plural(len(ordered), "twin pair", "twin pairs"))
    else:
        lines.append("%d twin pairs, the %d of largest difference listed" % (len(ordered), count))
    for row in rows:
        cells = []
        for column, text in enumerate(row):
            if column in (0, 2):
                cells.append(text.ljust(widths[column]))
            else:
                cells.append(text.rjust(widths[column]))
        lines.append("  ".join(cells).rstrip())
    return lines


def parse_arguments(arguments):
    if any(argument in ("-h", "--help") for argument in arguments):
        return None
    count = 10
    names = []
    index = 0
    while index < len(arguments):
        argument = arguments[index]
        if argument == "--count" or argument.startswith("--count="):
            if argument == "--count":
                index += 1
                if index == len(arguments):
                    raise InputError("--count takes a whole number of 1 or more")
                text = arguments[index]
            else:
                text = argument.split("=", 1)[1]
            if not re.match(r"^\d+$", text) or int(text) < 1:
                raise InputError("--count takes a whole number of 1 or more, not %s" % text)
            count = int(text)
        elif argument.startswith("-") and argument != "-":
            raise InputError("unknown option %s\n%s" % (argument, USAGE))
        else:
            names.append(argument)
        index += 1
    if len(names) != 2:
        raise InputError(USAGE)
    return names[0], names[1], count


def main(arguments):
    try:
        parsed = parse_arguments(arguments)
    except InputError as error:
        text = str(error)
        print(text if text == USAGE else "twin_coupling: %s" % text, file=sys.stderr)
        return 2
    if parsed is None:
        print(HELP)
        return 0
    path, cell, count = parsed
    try:
        lines = measure(path, cell, count)
    except InputError as error:
        print("twin_coupling: %s" % error, file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("twin_coupling: could not measure %s" % cell, file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
