import argparse
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = (("ad", "as"), ("pd", "ps"))
KNOWN = "bcdefghijklmqrvx"


class InputError(Exception):
    pass


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        raise InputError("line %d: not a number: %s" % (line, text))
    return float(match.group(1)) * (SCALE[match.group(2).lower()] if match.group(2) else 1.0)


# READING
def statements(text):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise InputError("line %d: a continuation with nothing before it" % number)
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


class Finger:
    def __init__(self, number, words):
        self.line = number
        self.name = words[0]
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) != 5:
            raise InputError("line %d: %s needs d g s b and a model" % (number, self.name))
        self.drain, self.gate, self.source, self.bulk, self.model = nets
        self.params = {}
        for word in words[1:]:
            if "=" in word:
                key, text = word.split("=", 1)
                self.params[key.lower()] = text
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in self.params:
                raise InputError("line %d: %s has no %s" % (number, self.name, key))
            value(self.params[key], number)
        if value(self.params.get("ng", "1"), number) != 1 or value(self.params.get("m", "1"), number) != 1:
            raise InputError("line %d: %s is not a single finger" % (number, self.name))

    @property
    def dummy(self):
        return self.drain == self.gate == self.source == self.bulk

    def key(self):
        return (self.model.lower(), self.gate, self.bulk, tuple(sorted((self.drain, self.source))),
                self.params["w"], self.params["l"])

    def number(self, key):
        return value(self.params[key], self.line)


class Turned:
    def __init__(self, finger):
        self.finger = finger
        self.drain, self.source = finger.source, finger.drain
        self.gate, self.bulk, self.model, self.params = finger.gate, finger.bulk, finger.model, finger.params

    def number(self, key):
        return self.finger.number(key)


# SCHEMATIC NAMES
# Each merged device takes the name and the drain and source of the one schematic device on the same
# nets, so that benches read its operating point by the schematic's name.
def schematic_devices(text, cell):
    devices = []
    inside = False
    for number, line in statements(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = len(line.split()) > 1 and line.split()[1].lower() == cell.lower()
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        words = line.split()
        if not inside or not words or lower[0] != "x":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) == 5 and nets[-1].lower() in MOS_MODELS:
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if "l" not in params:
                raise InputError("schematic line %d: %s has no l" % (number, words[0]))
            devices.append({"name": words[0], "drain": nets[0], "gate": nets[1], "source": nets[2], "bulk": nets[3],
                            "model": nets[4].lower(), "length": value(params["l"], number)})
    if not devices:
        raise InputError("the schematic has no MOS device in %s" % cell)
    return devices


def named(group, devices):
    first = group[0]
    matches = [device for device in devices
               if device["model"] == first.model.lower() and device["gate"] == first.gate
               and device["bulk"] == first.bulk and {device["drain"], device["source"]} == {first.drain, first.source}
               and abs(device["length"] - first.number("l")) <= 1e-9 * device["length"]]
    if len(matches) != 1:
        return None
    return matches[0]


# MERGING
def merged(fingers, device=None):
    first = fingers[0]
    if device is not None and device["drain"] != first.drain:
        first = Turned(first)
    sums = {key: 0.0 for pair in AREAS for key in pair}
    for finger in fingers:
        for drain_key, source_key in AREAS:
            if finger.drain == first.drain:
                sums[drain_key] += finger.number(drain_key)
                sums[source_key] += finger.number(source_key)
            else:
                sums[drain_key] += finger.number(source_key)
                sums[source_key] += finger.number(drain_key)
    width = first.number("w") * len(fingers)
    name = device["name"] if device is not None else first.name
    return ("%s %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g pre_layout=0"
            % (name, first.drain, first.gate, first.source, first.bulk, first.model, width,
               first.params["l"], len(fingers), sums["ad"], sums["as"], sums["pd"], sums["ps"]))


def merge(text, cell, devices=None):
    lines = statements(text)
    out = []
    inside = False
    found = False
    groups = {}
    order = []
    counts = {"fingers": 0, "dummies": 0, "capacitors": 0, "others": 0, "named": 0}
    for number, line in lines:
        lower = line.lower()
        if not inside:
            if lower.startswith(".subckt") and len(line.split()) > 1 and line.split()[1].lower() == cell.lower():
                inside = True
                found = True
            out.append(line)
            continue
        if lower.startswith(".ends"):
            for key in order:
                device = named(groups[key], devices) if devices is not None else None
                if device is not None:
                    counts["named"] += 1
                out.append(merged(groups[key], device))
            out.append(line)
            inside = False
            continue
        if not line or line.startswith("*"):
            out.append(line)
            continue
        letter = lower[0]
        if letter == ".":
            raise InputError("line %d: a control line inside %s: %s" % (number, cell, line.split()[0]))
        if letter not in KNOWN:
            raise InputError("line %d: an element of a kind we do not read: %s" % (number, line.split()[0]))
        words = line.split()
        models = [word for word in words[1:] if "=" not in word]
        if letter == "x" and models and models[-1].lower() in MOS_MODELS:
            finger = Finger(number, words)
            counts["fingers"] += 1
            if finger.dummy:
                counts["dummies"] += 1
                continue
            key = finger.key()
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(finger)
            continue
        if letter == "c":
            if len(words) < 4:
                raise InputError("line %d: %s needs two nets and a value" % (number, words[0]))
            value(words[3], number)
            counts["capacitors"] += 1
        else:
            counts["others"] += 1
        out.append(line)
    if not found:
        raise InputError("no subcircuit %s" % cell)
    if inside:
        raise InputError("subcircuit %s has no .ends" % cell)
    if not counts["fingers"]:
        raise InputError("subcircuit %s holds no MOS finger" % cell)
    summary = ("%s: %d MOS fingers merged into %d devices, %d dummies dropped, %d capacitors and %d other devices kept"
               % (cell, counts["fingers"], len(order), counts["dummies"], counts["capacitors"], counts["others"]))
    if devices is not None:
        summary += ", %d devices named after the schematic" % counts["named"]
    return "\n".join(out) + "\n", summary


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise InputError("cannot read %s: %s" % (path, error.strerror))


def main(arguments):
    parser = argparse.ArgumentParser(prog="merge_fingers.py")
    parser.add_argument("extracted")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--schematic")
    options = parser.parse_args(arguments)
    try:
        devices = None
        if options.schematic:
            devices = schematic_devices(read(options.schematic), options.cell)
        netlist, summary = merge(read(options.extracted), options.cell, devices)
    except InputError as error:
        print("merge_fingers: %s" % error, file=sys.stderr)
        return 2
    header = "* Written by layout/merge_fingers.py from %s. Do not edit.\n" % options.extracted
    with open(options.out, "w") as stream:
        stream.write(header + netlist)
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
