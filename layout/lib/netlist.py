import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PASSIVE_TERMINALS = {"cap_cmim": 2, "rppd": 3}


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError("not a number: %s" % text)
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


class Device:
    def __init__(self, name, model, nets, params, line):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params
        self.line = line

    @property
    def kind(self):
        if self.model.lower() in PASSIVE_TERMINALS:
            return "passive"
        return MOS_MODELS.get(self.model.lower())

    def terminal(self, which):
        return self.nets["dgsb".index(which)]

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError("line %d: %s has no %s" % (self.line, self.name, key))
            return default
        return value(self.params[key])

    @property
    def width_nm(self):
        return round(self.number("w") * 1e9)

    @property
    def length_nm(self):
        return round(self.number("l") * 1e9)

    @property
    def fingers(self):
        return int(round(self.number("ng", 1)))

    def __repr__(self):
        return "Device(%s %s %s)" % (self.name, self.model, " ".join(self.nets))


class Subcircuit:
    def __init__(self, name, ports, line):
        self.name = name
        self.ports = ports
        self.line = line
        self.devices = {}
        self.spelling = {}
        for port in ports:
            self.spelled(port)

    def spelled(self, net):
        """SPICE names are blind to case: keep the first spelling of each net."""
        return self.spelling.setdefault(net.lower(), net)

    @property
    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices.values():
            found.update(dict.fromkeys(device.nets))
        return list(found)

    def device(self, name):
        if name in self.devices:
            return self.devices[name]
        folded = {key.lower(): device for key, device in self.devices.items()}
        for key in (name.lower(), "x" + name.lower()):
            if key in folded:
                return folded[key]
        raise NetlistError("%s has no device %s" % (self.name, name))


# READING
def logical_lines(text):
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
                raise NetlistError("line %d: continuation with nothing to continue" % number)
            lines[-1][1].extend(line[1:].split())
            continue
        lines.append((number, line.split()))
    return lines


def split_parameters(tokens):
    words, params = [], {}
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    for token in joined.split():
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, _, text = token.partition("=")
            params[key.lower()] = text
        else:
            words.append(token)
    return words, params


def parse(text, cell=None):
    circuits, current = [], None
    for number, tokens in logical_lines(text):
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError("line %d: nested .subckt" % number)
            words, _ = split_parameters(tokens[1:])
            if not words:
                raise NetlistError("line %d: .subckt without a name" % number)
            current = Subcircuit(words[0], words[1:], number)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError("line %d: .ends without .subckt" % number)
            circuits.append(current)
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            add_device(current, number, tokens)
    if current is not None:
        raise NetlistError("line %d: .subckt %s has no .ends" % (current.line, current.name))
    if not circuits:
        raise NetlistError("no subcircuit")
    if cell is None and len(circuits) == 1:
        return circuits[0]
    chosen = [circuit for circuit in circuits if cell is not None and circuit.name.lower() == cell.lower()]
    if not chosen:
        raise NetlistError("no subcircuit %s among %s" % (cell, " ".join(circuit.name for circuit in circuits)))
    return chosen[0]


def add_device(circuit, number, tokens):
    words, params = split_parameters(tokens)
    name = words[0]
    letter = name[0].lower()
    if letter in "xm":
        if len(words) < 3:
            raise NetlistError("line %d: %s has too few fields" % (number, name))
        model, nets = words[-1], words[1:-1]
    elif letter in "rc":
        model, nets = {"r": "resistor", "c": "capacitor"}[letter], words[1:3]
        if len(words) > 3:
            params.setdefault("value", words[3])
    else:
        raise NetlistError("line %d: device %s is of a kind we do not read" % (number, name))
    if "m" in params and value(params["m"]) != 1:
        raise NetlistError("line %d: %s has m=%s; repeat the instance instead" % (number, name, params["m"]))
    device = Device(name, model, [circuit.spelled(net) for net in nets], params, number)
    if device.kind in ("nmos", "pmos") and len(nets) != 4:
        raise NetlistError("line %d: %s needs d g s b" % (number, name))
    if device.kind == "passive" and len(nets) != PASSIVE_TERMINALS[model.lower()]:
        raise NetlistError("line %d: %s needs %d terminals" % (number, name, PASSIVE_TERMINALS[model.lower()]))
    if name in circuit.devices:
        raise NetlistError("line %d: %s appears twice" % (number, name))
    circuit.devices[name] = device


def read(path, cell=None):
    with open(path) as stream:
        return parse(stream.read(), cell)
