import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import sympy as sp

ROOT = Path(__file__).resolve().parents[2]
TOLERANCE = 0.10

# SMALL-SIGNAL CIRCUIT
# One half of a stage: the input inverter M1/M2 drives the bias node, the output inverter M3/M4
# drives the output, and the tails M5/M6 have their gates on the bias node. Every transistor
# carries i_ds = gm v_gs + gds v_ds + gmb v_bs, with its bulk on its rail, which is AC ground.
# link_top and link_bottom are conductances from the tail nodes to ground, which the links MC1 and
# MC2 of the parallel stage become for a differential signal, and load adds the CM load on the output.
DEVICES = ["M1", "M2", "M3", "M4", "M5", "M6", "LDP", "LDN", "LXP", "LXN"]
GM = {name: sp.Symbol(f"g_m{name[1:] if name[0] == 'M' else name}", positive=True) for name in DEVICES}
GD = {name: sp.Symbol(f"g_d{name[1:] if name[0] == 'M' else name}", positive=True) for name in DEVICES}
GB = {name: sp.Symbol(f"g_b{name[1:] if name[0] == 'M' else name}", positive=True) for name in DEVICES}
LINK_TOP = sp.Symbol("g_linkp", positive=True)
LINK_BOTTOM = sp.Symbol("g_linkn", positive=True)
EPSILON = sp.Symbol("epsilon", positive=True)


def half_output(inputs, link_top, link_bottom, load, bulk, values=None):
    """Output voltage of one half for the two input voltages, from the node equations by Cramer's
    rule, with the device figures in values put in before the solve where given."""
    nodes = ["bias", "t", "b", "o"]
    v = {name: sp.Symbol(f"v_{name}") for name in nodes}
    v.update({"in1": inputs[0], "in2": inputs[1], "rail": 0})
    # The cross-coupled load takes its gate from the other output, which a differential signal
    # holds at minus this one.
    v["other"] = -v["o"]
    wiring = [("M1", "bias", "in1", "t"), ("M2", "bias", "in1", "b"),
              ("M3", "o", "in2", "t"), ("M4", "o", "in2", "b"),
              ("M5", "t", "bias", "rail"), ("M6", "b", "bias", "rail")]
    if load:
        wiring += [("LDP", "o", "o", "t"), ("LDN", "o", "o", "b"),
                   ("LXP", "o", "other", "t"), ("LXN", "o", "other", "b")]
    currents = {name: 0 for name in nodes}
    for name, drain, gate, source in wiring:
        current = GM[name] * (v[gate] - v[source]) + GD[name] * (v[drain] - v[source])
        if bulk:
            current -= GB[name] * v[source]
        if drain in currents:
            currents[drain] -= current
        if source in currents:
            currents[source] += current
    currents["t"] -= link_top * v["t"]
    currents["b"] -= link_bottom * v["b"]
    equations = list(currents.values())
    if values is not None:
        equations = [equation.subs(values) for equation in equations]
    matrix, vector = sp.linear_eq_to_matrix(equations, [v[name] for name in nodes])
    determinant = sp.expand(matrix.det(method="berkowitz"))
    if determinant == 0:
        raise RuntimeError("the node equations of the half have no single solution")
    matrix[:, nodes.index("o")] = vector
    return sp.expand(matrix.det(method="berkowitz")) / determinant


def single_gain(values=None, bench=False):
    """Gain of the single stage: differential, or from inp alone with inn at AC ground as the gain bench drives it."""
    inputs = (1, 0) if bench else (sp.Rational(1, 2), -sp.Rational(1, 2))
    return half_output(inputs, 0, 0, False, values is not None, values)


def parallel_gain(values=None, load=True):
    """Differential gain of the parallel stage. A differential signal moves the halves in opposite
    senses, so each link carries twice its conductance to a virtual ground at its middle."""
    inputs = (sp.Rational(1, 2), -sp.Rational(1, 2))
    return 2 * half_output(inputs, 2 * LINK_TOP, 2 * LINK_BOTTOM, load and values is not None, values is not None, values)


def leading(expression, small):
    """Leading term of a gain of order 1/epsilon when every conductance in small is scaled by epsilon."""
    scaled = sp.together(expression.subs({symbol: EPSILON * symbol for symbol in small}, simultaneous=True))
    numerator, denominator = sp.fraction(scaled)
    terms = []
    for part in (numerator, denominator):
        polynomial = sp.Poly(sp.expand(part), EPSILON)
        lowest = min(degree for (degree,), _ in polynomial.terms())
        terms.append((lowest, polynomial.coeff_monomial(EPSILON ** lowest)))
    (top, upper), (bottom, lower) = terms
    if bottom - top != 1:
        raise RuntimeError(f"the gain is of order epsilon^{top - bottom}, not 1/epsilon")
    return sp.factor(upper / lower)


def strong(expression, links):
    """The gain in the limit of links far stronger than every other conductance."""
    scale = sp.Symbol("lambda", positive=True)
    scaled = sp.together(expression.subs({link: scale * link for link in links}, simultaneous=True))
    numerator, denominator = sp.fraction(scaled)
    top = sp.Poly(sp.expand(numerator), scale)
    bottom = sp.Poly(sp.expand(denominator), scale)
    if top.degree() != bottom.degree():
        raise RuntimeError("the gain does not settle as the links grow")
    return top.coeff_monomial(scale ** top.degree()) / bottom.coeff_monomial(scale ** bottom.degree())


def paper_check():
    """The reference paper's assumptions: equal input and output inverters, output conductances
    and links small against every gm, no body effect and no CM load."""
    equal = {GM["M3"]: GM["M1"], GM["M4"]: GM["M2"]}
    small = [GD[name] for name in ("M1", "M2", "M3", "M4", "M5", "M6")] + [LINK_TOP, LINK_BOTTOM]
    single = sp.factor(leading(single_gain(), small).subs(equal))
    parallel = sp.factor(leading(parallel_gain(), small).subs(equal))
    equation_7 = (GM["M1"] + GM["M2"]) / (GD["M3"] + GD["M4"])
    equation_3 = 2 * equation_7
    # Links far stronger than the output conductances tie the tails of the two halves.
    tied = sp.factor(leading(strong(parallel_gain(), [LINK_TOP, LINK_BOTTOM]), small[:-2]).subs(equal))
    return {
        "single": single, "parallel": parallel, "tied": tied,
        "single_is_equation_7": sp.simplify(single - equation_7) == 0,
        "parallel_is_equation_3": sp.simplify(parallel - equation_3) == 0,
        "ratio": sp.simplify(parallel / single),
        "tied_ratio": sp.simplify(tied / single),
    }


# OPERATING POINT
MOS = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\s")


def devices(path, subcircuit):
    """Transistors of a subcircuit as name: (drain, gate, source, bulk, kind)."""
    found = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if inside:
            match = MOS.match(line)
            if match:
                name, drain, gate, source, bulk, kind = match.groups()
                found[name] = (drain, gate, source, bulk, kind)
    if not found:
        raise RuntimeError(f"{path} has no transistor in {subcircuit}")
    return found


def deck(cells):
    lines = ["* gm and gds of every device of gm_cell and gm_cell_single at the code nearest target, and both gains",
             ".lib cornerMOSlv.lib mos_tt",
             ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ",
             f".include {ROOT / 'cells' / 'gm_cell.spice'}",
             f".include {ROOT / 'cells' / 'gm_cell_single.spice'}",
             f".include {ROOT / 'cells' / 'tune_dac.spice'}",
             ".param vdd=1.2"]
    text = (ROOT / "benches" / "gain.sp").read_text()
    body = text.split(".param vdd=1.2\n", 1)[1].split(".control", 1)[0]
    lines.append(body.rstrip())
    lines += [".control", "let target = 50", "let search_ports = 0", ".endc",
              (ROOT / "benches" / "code_search.inc").read_text().rstrip(), ".control",
              "alter vcode dc = target_code", "alter rshort = 1e15", "op"]
    for prefix, cell in (("xdut", "gm_cell"), ("xsingle", "gm_cell_single")):
        for name, (_, _, _, _, kind) in cells[cell].items():
            probe = f"@n.{prefix}.x{name.lower()}.nsg13_lv_{kind}"
            for parameter in ("gm", "gds", "gmb"):
                lines.append(f"let value = {probe}[{parameter}]")
                lines.append(f'echo "point {cell} {name} {parameter} $&value"')
    lines += ["ac lin 1 10 10",
              "let parallel_gain = real(v(outp) - v(outn))",
              "let single_gain = real(v(single_out))",
              'echo "gain gm_cell $&parallel_gain"',
              'echo "gain gm_cell_single $&single_gain"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, cells):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("PDK_ROOT is not set")
    init = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise RuntimeError(f"no ngspice start-up file at {init}")
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck(cells))
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    # ngspice writes its notes to stderr, which would break the lines of figures if merged.
    with open(folder / "run.log", "w") as log, open(folder / "notes.log", "w") as notes:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=notes).returncode
    if status:
        raise RuntimeError(f"ngspice failed, see {folder / 'run.log'}")
    return folder / "run.log"


def read_log(path, cells):
    """Device figures and gains from a run's log; a missing, repeated or unreadable figure is an error."""
    points = {}
    gains = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            if len(words) != 5:
                raise RuntimeError(f"{path}: cannot read '{line}'")
            _, cell, name, parameter, text = words
            key = (cell, name, parameter)
            if key in points:
                raise RuntimeError(f"{path}: {cell} {name} {parameter} is given twice")
            points[key] = number(path, line, text)
        elif words[:1] == ["gain"]:
            if len(words) != 3:
                raise RuntimeError(f"{path}: cannot read '{line}'")
            gains[words[1]] = number(path, line, words[2])
    for cell, found in cells.items():
        for name in found:
            for parameter in ("gm", "gds", "gmb"):
                if (cell, name, parameter) not in points:
                    raise RuntimeError(f"{path}: no {parameter} of {name} in {cell}")
        if cell not in gains:
            raise RuntimeError(f"{path}: no gain of {cell}")
        if gains[cell] <= 0:
            raise RuntimeError(f"{path}: the gain of {cell} is not positive")
    return points, gains


def number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise RuntimeError(f"{path}: cannot read '{line}'") from None
    if not math.isfinite(value):
        raise RuntimeError(f"{path}: cannot read '{line}'")
    return value


# LUMPED TAILS
def tail(points, cell, found, members, port, bias):
    """gm and gds of a tail seen as one device from the port to its rail, with its gate on bias.
    The rail, every bulk and every gate other than bias are AC ground, as the line vtune_n is."""
    grounded = {found[name][1] for name in members} - {bias}
    inner = sorted({node for name in members for node in (found[name][0], found[name][2])} - {port, bias} - grounded
                   - {found[name][3] for name in members})
    index = {node: i for i, node in enumerate(inner)}

    def current_into_bank(v_port, v_bias):
        fixed = {port: v_port, bias: v_bias}
        matrix = numpy.zeros((len(inner), len(inner)))
        vector = numpy.zeros(len(inner))
        for name in members:
            drain, gate, source, _, _ = found[name]
            gm, gds, gmb = (points[(cell, name, p)] for p in ("gm", "gds", "gmb"))
            weights = [(gate, gm), (drain, gds), (source, -gm - gds - gmb)]
            for node, sign in ((drain, -1.0), (source, 1.0)):
                if node not in index:
                    continue
                for other, weight in weights:
                    if other in index:
                        matrix[index[node], index[other]] += sign * weight
                    else:
                        vector[index[node]] -= sign * weight * fixed.get(other, 0.0)
        solved = numpy.linalg.solve(matrix, vector) if inner else numpy.zeros(0)

        def voltage(node):
            return solved[index[node]] if node in index else fixed.get(node, 0.0)
        total = 0.0
        for name in members:
            drain, gate, source, _, _ = found[name]
            gm, gds, gmb = (points[(cell, name, p)] for p in ("gm", "gds", "gmb"))
            current = (gm * (voltage(gate) - voltage(source)) + gds * (voltage(drain) - voltage(source))
                       - gmb * voltage(source))
            if drain == port:
                total += current
            if source == port:
                total -= current
        return total

    return current_into_bank(0.0, 1.0), current_into_bank(1.0, 0.0)


def lumped(points, cells, cell, half):
    found = cells[cell]
    values = {}
    for device, name in (("M1", f"M1{half}"), ("M2", f"M2{half}"), ("M3", f"M3{half}"), ("M4", f"M4{half}")):
        for parameter, table in (("gm", GM), ("gds", GD), ("gmb", GB)):
            values[table[device]] = points[(cell, name, parameter)]
    # The nmos tail is M6 over M8, whose gate is on the line.
    for device, members, port in (("M5", [f"M5{half}"], f"top{half}"),
                                  ("M6", [f"M6{half}", f"M8{half}"], f"bottom{half}")):
        if any(name not in found for name in members):
            raise RuntimeError(f"{cell} has no tail {' over '.join(members)} in half {half}")
        gm, gds = tail(points, cell, found, members, port, f"bias{half}")
        values[GM[device]] = gm
        values[GD[device]] = gds
        values[GB[device]] = 0.0
    if cell == "gm_cell":
        # A differential signal holds the far end of each link at minus its near end.
        for symbol, name in ((LINK_TOP, "MC1"), (LINK_BOTTOM, "MC2")):
            gm, gds, gmb = (points[(cell, name, p)] for p in ("gm", "gds", "gmb"))
            values[symbol] = (gm + gmb + 2 * gds) / 2
        for device, name in (("LDP", f"LD{half}P"), ("LDN", f"LD{half}N"), ("LXP", f"LX{half}P"), ("LXN", f"LX{half}N")):
            for parameter, table in (("gm", GM), ("gds", GD), ("gmb", GB)):
                values[table[device]] = points[(cell, name, parameter)]
    return values


def compare(predicted, simulated, tolerance=TOLERANCE):
    """True where a predicted gain lies within the tolerance of the simulated one."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0:
        raise RuntimeError("a gain to compare is not a positive number")
    return abs(predicted / simulated - 1.0) <= tolerance


# REPORT
def main(arguments):
    parser = argparse.ArgumentParser(prog="gain_equations.py")
    parser.add_argument("--folder", default=str(ROOT / "build" / "gain_equations"))
    parser.add_argument("--log", help="read this log in place of a new run")
    parser.add_argument("--compare", nargs=2, type=float, metavar=("PREDICTED", "SIMULATED"))
    options = parser.parse_args(arguments)
    if options.compare:
        print("within" if compare(*options.compare) else "outside")
        return 0

    paper = paper_check()
    print(f"single stage, paper's limit: {paper['single']}")
    print(f"parallel stage, paper's limit: {paper['parallel']}")
    print(f"ratio in the paper's limit: {paper['ratio']}")
    print(f"parallel stage with tied tails: {paper['tied']}, ratio {paper['tied_ratio']}")
    failures = []
    if not paper["single_is_equation_7"]:
        failures.append("the single stage in the paper's limit is not equation (7)")
    if not paper["parallel_is_equation_3"]:
        failures.append("the parallel stage in the paper's limit is not equation (3)")
    if paper["ratio"] != 2:
        failures.append("the ratio in the paper's limit is not 2")

    cells = {"gm_cell": devices(ROOT / "cells" / "gm_cell.spice", "gm_cell"),
             "gm_cell_single": devices(ROOT / "cells" / "gm_cell_single.spice", "gm_cell_single")}
    log = Path(options.log) if options.log else simulate(Path(options.folder), cells)
    points, simulated = read_log(log, cells)
    rows = []
    for cell, half in (("gm_cell_single", "a"), ("gm_cell", "a")):
        values = lumped(points, cells, cell, half)
        if cell == "gm_cell":
            predicted = float(parallel_gain(values))
        else:
            predicted = float(single_gain(values, bench=True))
        paper_value = float(((GM["M1"] + GM["M2"]) / (GD["M3"] + GD["M4"])).subs(values))
        if cell == "gm_cell":
            paper_value *= 2
        rows.append((cell, simulated[cell], predicted, paper_value))
        if not compare(predicted, simulated[cell]):
            failures.append(f"the derived gain of {cell} is {predicted:.1f} against {simulated[cell]:.1f} simulated")
    print(f"{'cell':16} {'simulated':>10} {'derived':>10} {'paper':>10} {'derived/sim':>12} {'paper/sim':>10}")
    for cell, sim, predicted, paper_value in rows:
        print(f"{cell:16} {sim:10.2f} {predicted:10.2f} {paper_value:10.2f} {predicted / sim:12.4f} {paper_value / sim:10.4f}")
    ratio = rows[1][1] / rows[0][1]
    print(f"simulated ratio {ratio:.3f} ({20 * math.log10(ratio):.2f} dB), derived {rows[1][2] / rows[0][2]:.3f}")
    for failure in failures:
        print(f"error: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuntimeError as error:
        print(f"error: {error}")
        sys.exit(2)
